# puts the spec table of the last signoff run into README.md, between its two marker lines
package require fileutil

lassign $argv table readme
set begin "<!-- spec table: written by tools/readme_table.tcl from build/signoff/ondquad/spec/table.md -->"
set end "<!-- end of spec table -->"

set rows [string trim [fileutil::cat $table]]
if {![string match "| Row |*" $rows]} {
    puts stderr "readme_table.tcl: $table does not start with the spec table's header"
    exit 1
}
set text [fileutil::cat $readme]
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "readme_table.tcl: $readme lacks the marker lines"
    exit 1
}
set text [string replace $text $first [expr {$last - 1}] "$begin\n$rows\n"]
fileutil::writeFile $readme $text
