margins: q mixer quad and tail vds - vdsat with the lo on, gain codes 0 and 15
.include $ROOT/cir/trim_reg_xspice.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.44g
.options num_threads=1 method=gear reltol=1e-4 klu

* reset pulse ends at 2 ns, then gain code 0 is loaded at 3 ns and code 15 at 23 ns
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Vpd pd 0 0
Vload load 0 pwl(0 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0 23n 0 23.1n {vdd} 24n {vdd} 24.1n 0)
Vgn0 gn0 0 pwl(0 0 15n 0 15.1n {vdd})
Vgn1 gn1 0 pwl(0 0 15n 0 15.1n {vdd})
Vgn2 gn2 0 pwl(0 0 15n 0 15.1n {vdd})
Vgn3 gn3 0 pwl(0 0 15n 0 15.1n {vdd})
Vph0 ph0 0 0
Vph1 ph1 0 0
Vph2 ph2 0 0
Vph3 ph3 0 0

.control
* the xspice devices would cut trtol to 1 for the whole circuit
set xtrtol=7
save @n.xdut.xmq.xq1.nsg13_lv_nmos[vds] @n.xdut.xmq.xq1.nsg13_lv_nmos[vdss] @n.xdut.xmq.xq3.nsg13_lv_nmos[vds] @n.xdut.xmq.xq3.nsg13_lv_nmos[vdss] @n.xdut.xmq.xmap.nsg13_lv_nmos[vds] @n.xdut.xmq.xmap.nsg13_lv_nmos[vdss] @n.xdut.xmq.xmbp.nsg13_lv_nmos[vds] @n.xdut.xmq.xmbp.nsg13_lv_nmos[vdss]
tran 20p 45n
let quad_a = @n.xdut.xmq.xq1.nsg13_lv_nmos[vds] - @n.xdut.xmq.xq1.nsg13_lv_nmos[vdss]
let quad_b = @n.xdut.xmq.xq3.nsg13_lv_nmos[vds] - @n.xdut.xmq.xq3.nsg13_lv_nmos[vdss]
let tail_a = @n.xdut.xmq.xmap.nsg13_lv_nmos[vds] - @n.xdut.xmq.xmap.nsg13_lv_nmos[vdss]
let tail_b = @n.xdut.xmq.xmbp.nsg13_lv_nmos[vds] - @n.xdut.xmq.xmbp.nsg13_lv_nmos[vdss]

* code 0
meas tran qa0 min quad_a from=13n to=22n
meas tran qb0 min quad_b from=13n to=22n
meas tran ta0 min tail_a from=13n to=22n
meas tran tb0 min tail_b from=13n to=22n

* code 15
meas tran qa15 min quad_a from=34n to=45n
meas tran qb15 min quad_b from=34n to=45n
meas tran ta15 min tail_a from=34n to=45n
meas tran tb15 min tail_b from=34n to=45n

let quad_margin_code0 = min(qa0, qb0)
let tail_margin_code0 = min(ta0, tb0)
let quad_margin_code15 = min(qa15, qb15)
let tail_margin_code15 = min(ta15, tb15)
echo "quad_margin_code0 = $&quad_margin_code0"
echo "tail_margin_code0 = $&tail_margin_code0"
echo "quad_margin_code15 = $&quad_margin_code15"
echo "tail_margin_code15 = $&tail_margin_code15"
.endc
.end
