package ifneeded ondquad::rawfile 1.0 [list source [file join $dir rawfile.tcl]]
package ifneeded ondquad::sinefit 1.0 [list source [file join $dir sinefit.tcl]]
package ifneeded ondquad::iq 1.0 [list source [file join $dir iq.tcl]]
package ifneeded ondquad::trim 1.0 [list source [file join $dir trim.tcl]]
