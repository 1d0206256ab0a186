mixdown: whole macro at code 8, rf at 4 f_lo + 40 MHz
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
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n)
tran 20p 75n
write mixdown.raw
.endc
.end
