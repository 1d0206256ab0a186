core: the four lo core outputs at code 8, driven by the polyphase filter and loaded by the mixers
.include $ROOT/cir/ppf.sp
.include $ROOT/cir/bias.sp
.include $ROOT/cir/mixer.sp
.include $ROOT/cir/trim_reg_xspice.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.44g
.include $ROOT/benches/codes_idle.inc
.options num_threads=1 method=gear reltol=1e-4 klu

* reset pulsed low from 0.5 to 2 ns with no load strobe, so both codes stay at 8
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Vpd pd 0 0

.control
* the xspice devices would cut trtol to 1 for the whole circuit
set xtrtol=7
save v(xdut.p0p) v(xdut.p0n) v(xdut.p45p) v(xdut.p45n) v(xdut.p90p) v(xdut.p90n) v(xdut.p135p) v(xdut.p135n)
tran 20p 75n
let p0 = v(xdut.p0p) - v(xdut.p0n)
let p45 = v(xdut.p45p) - v(xdut.p45n)
let p90 = v(xdut.p90p) - v(xdut.p90n)
let p135 = v(xdut.p135p) - v(xdut.p135n)
write core.raw p0 p45 p90 p135
.endc
.end
