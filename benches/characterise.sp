characterise: lo phasors at the mixer tail gates and mixer conversion at five code pairs
.include $ROOT/cir/trim_reg_xspice.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.44g
.options num_threads=1 method=gear reltol=1e-4 klu

* The rf tone sits 40 MHz above 4 f_lo, as in the transistor check, because the
* Q baseband response changes with the gain code and the I/Q balance with the tone.
* Codes (phase, gain): (4, 1) from 2 ns, then (4, 9), (4, 4), (12, 14) and (12, 6)
* from the strobes at 30.8, 43.7, 56.6 and 74.5 ns. Windows of 10 ns start at
* 20.4, 33.3, 46.2, 64.1 and 77 ns.
* A gain step settles within 2.5 ns. The phase-trim dac settles with a time
* constant of about 1.4 ns, so the one phase step is given 7.5 ns.
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 1.5n 0 1.6n {vdd})
Vpd pd 0 0
Vload load 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0
+ 30.8n 0 30.9n {vdd} 31.8n {vdd} 31.9n 0 43.7n 0 43.8n {vdd} 44.7n {vdd} 44.8n 0
+ 56.6n 0 56.7n {vdd} 57.6n {vdd} 57.7n 0 74.5n 0 74.6n {vdd} 75.5n {vdd} 75.6n 0)
Vph0 ph0 0 0
Vph1 ph1 0 0
Vph2 ph2 0 {vdd}
Vph3 ph3 0 pwl(0 0 55.6n 0 55.7n {vdd})
Vgn0 gn0 0 pwl(0 {vdd} 42.7n {vdd} 42.8n 0)
Vgn1 gn1 0 pwl(0 0 55.6n 0 55.7n {vdd})
Vgn2 gn2 0 pwl(0 0 42.7n 0 42.8n {vdd})
Vgn3 gn3 0 pwl(0 0 29.8n 0 29.9n {vdd} 42.7n {vdd} 42.8n 0 55.6n 0 55.7n {vdd} 73.5n {vdd} 73.6n 0)

.control
* the xspice devices would cut trtol to 1 for the whole circuit
set xtrtol=7
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) v(xdut.xmi.tap) v(xdut.xmi.tan) v(xdut.xmi.tbp) v(xdut.xmi.tbn) v(xdut.xmq.tap) v(xdut.xmq.tan) v(xdut.xmq.tbp) v(xdut.xmq.tbn)
tran 20p 87n
write characterise.raw
.endc
.end
