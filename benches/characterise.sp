characterise: lo phasors at the mixer tail gates and mixer conversion, code 0 and each code bit alone
.include $ROOT/cir/trim_reg_cosim.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.5g
.options num_threads=1 method=gear reltol=1e-4 klu

* One strobe sets the same bit of both codes, because the phase bits move
* only the Q lo phasors and the gain bits only the Q mixer's conversion.
* Code 0 from 2 ns, then bits 0 to 3 alone from 35.5, 48.5, 61.5 and 74.5 ns.
* A bit settles within 2.5 ns, so 10 ns windows start at 25, 38, 51, 64, 77 ns.
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 1.5n 0 1.6n {vdd})
Vpd pd 0 0
Vload load 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0
+ 35.4n 0 35.5n {vdd} 36.5n {vdd} 36.6n 0 48.4n 0 48.5n {vdd} 49.5n {vdd} 49.6n 0
+ 61.4n 0 61.5n {vdd} 62.5n {vdd} 62.6n 0 74.4n 0 74.5n {vdd} 75.5n {vdd} 75.6n 0)
Vph0 ph0 0 pwl(0 0 33n 0 33.1n {vdd} 46n {vdd} 46.1n 0)
Vph1 ph1 0 pwl(0 0 46n 0 46.1n {vdd} 59n {vdd} 59.1n 0)
Vph2 ph2 0 pwl(0 0 59n 0 59.1n {vdd} 72n {vdd} 72.1n 0)
Vph3 ph3 0 pwl(0 0 72n 0 72.1n {vdd})
Vgn0 gn0 0 pwl(0 0 33n 0 33.1n {vdd} 46n {vdd} 46.1n 0)
Vgn1 gn1 0 pwl(0 0 46n 0 46.1n {vdd} 59n {vdd} 59.1n 0)
Vgn2 gn2 0 pwl(0 0 59n 0 59.1n {vdd} 72n {vdd} 72.1n 0)
Vgn3 gn3 0 pwl(0 0 72n 0 72.1n {vdd})

.control
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) v(xdut.xmi.tap) v(xdut.xmi.tan) v(xdut.xmi.tbp) v(xdut.xmi.tbn) v(xdut.xmq.tap) v(xdut.xmq.tan) v(xdut.xmq.tbp) v(xdut.xmq.tbn)
tran 10p 87n
write characterise.raw
.endc
.end
