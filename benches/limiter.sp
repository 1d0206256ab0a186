limiter: 1.2 GHz swing at the limiter gates and lane outputs, whole macro at code 8, at the normal lo and at lo_scale of it
* The register is taken as kit cells, because the co-simulated RTL runs only once in an
* ngspice process. The reset pulse sets code 8 in both transients.
.include $ROOT/build/trim_reg_cells.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.44g
.param lo_scale=0.63
.csparam lo_scale={lo_scale}
.include $ROOT/benches/codes_idle.inc
.options num_threads=1 method=gear reltol=1e-4 klu

* reset pulsed low from 0.5 to 2 ns with no load strobe
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Vpd pd 0 0

* The gates are saved under their schematic names and under the flat names of an
* extracted core (xl0_glp), which signoff does not map below the schematic macro.
* ngspice skips the names that do not exist, and the post script takes the others.
.control
save v(xdut.xcore.xl0.glp) v(xdut.xcore.xl0.gln) v(xdut.xcore.xl45.glp) v(xdut.xcore.xl45.gln)
save v(xdut.xcore.xl90.glp) v(xdut.xcore.xl90.gln) v(xdut.xcore.xl135.glp) v(xdut.xcore.xl135.gln)
save v(xdut.xcore.xl0_glp) v(xdut.xcore.xl0_gln) v(xdut.xcore.xl45_glp) v(xdut.xcore.xl45_gln)
save v(xdut.xcore.xl90_glp) v(xdut.xcore.xl90_gln) v(xdut.xcore.xl135_glp) v(xdut.xcore.xl135_gln)
save v(xdut.p0p) v(xdut.p0n) v(xdut.p45p) v(xdut.p45n) v(xdut.p90p) v(xdut.p90n) v(xdut.p135p) v(xdut.p135n)
tran 10p 50n
write limiter_full.raw

* lo sources at lo_scale of their amplitude
let amplitude = 0.4472 * lo_scale
alter @vlop[sin] = [ 0 $&amplitude 600meg ]
let amplitude = -0.4472 * lo_scale
alter @vlon[sin] = [ 0 $&amplitude 600meg ]
tran 10p 50n
write limiter_low.raw
.endc
.end
