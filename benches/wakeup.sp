wakeup: phase settling after pd falls, windowed fits
.include $ROOT/cir/trim_reg_xspice.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.44g
.include $ROOT/benches/codes_idle.inc
.options num_threads=1 method=gear reltol=1e-4 klu

* pd falls at 10 ns, codes stay at 8
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

.control
* the xspice devices would cut trtol to 1 for the whole circuit
set xtrtol=7
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n)
tran 20p 285n
write wakeup.raw
.endc
.end
