confirm: whole macro at one pair of codes, rf at 4 f_lo + 40 MHz unless the command sets f_rf and the run's length
.include $ROOT/cir/trim_reg_xspice.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.44g
.options num_threads=1 method=gear reltol=1e-4 klu

* code pins, one parameter a bit
.param ph_0=0 ph_1=0 ph_2=0 ph_3=1 gn_0=0 gn_1=0 gn_2=0 gn_3=1

* codes taken by one strobe at 2 ns, fitted over 25 to 50 ns
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 1.5n 0 1.6n {vdd})
Vpd pd 0 0
Vload load 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0)
Vph0 ph0 0 {ph_0*vdd}
Vph1 ph1 0 {ph_1*vdd}
Vph2 ph2 0 {ph_2*vdd}
Vph3 ph3 0 {ph_3*vdd}
Vgn0 gn0 0 {gn_0*vdd}
Vgn1 gn1 0 {gn_1*vdd}
Vgn2 gn2 0 {gn_2*vdd}
Vgn3 gn3 0 {gn_3*vdd}

.control
* the xspice devices would cut trtol to 1 for the whole circuit
set xtrtol=7
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n)
tran 20p 50n
write confirm.raw
.endc
.end
