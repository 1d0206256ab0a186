steps: i/q phase and gain at trim codes 0, 8 and 15, loaded through the register
.include $ROOT/cir/trim_reg_xspice.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.44g
.options num_threads=1 method=gear reltol=1e-4 klu

* reset leaves both codes at 8, then each load edge takes the pins set 6 ns before it
*   76 ns  phase 0, gain 8
*  151 ns  phase 15, gain 8
*  226 ns  phase 8, gain 0
*  301 ns  phase 8, gain 15
* and each code is fitted over 25 ns from 48 ns after its load edge, code 8 from 50 ns
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Vpd pd 0 0
Vload load 0 pwl(0 0 76n 0 76.1n {vdd} 77n {vdd} 77.1n 0 151n 0 151.1n {vdd} 152n {vdd} 152.1n 0 226n 0 226.1n {vdd} 227n {vdd} 227.1n 0 301n 0 301.1n {vdd} 302n {vdd} 302.1n 0)
Vph3 ph3 0 pwl(0 {vdd} 70n {vdd} 70.1n 0 145n 0 145.1n {vdd})
Vph2 ph2 0 pwl(0 0 145n 0 145.1n {vdd} 220n {vdd} 220.1n 0)
Vph1 ph1 0 pwl(0 0 145n 0 145.1n {vdd} 220n {vdd} 220.1n 0)
Vph0 ph0 0 pwl(0 0 145n 0 145.1n {vdd} 220n {vdd} 220.1n 0)
Vgn3 gn3 0 pwl(0 {vdd} 220n {vdd} 220.1n 0 295n 0 295.1n {vdd})
Vgn2 gn2 0 pwl(0 0 295n 0 295.1n {vdd})
Vgn1 gn1 0 pwl(0 0 295n 0 295.1n {vdd})
Vgn0 gn0 0 pwl(0 0 295n 0 295.1n {vdd})

.control
* the xspice devices would cut trtol to 1 for the whole circuit
set xtrtol=7
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n)
tran 20p 375n
write steps.raw
.endc
.end
