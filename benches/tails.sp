tails: 2.4 GHz and dc current of the four mixer tails, whole macro at code 8
.include $ROOT/cir/trim_reg_xspice.sp
.include $ROOT/benches/harness.inc
.param f_rf=2.44g
.include $ROOT/benches/codes_idle.inc
.options num_threads=1 method=gear reltol=1e-4 klu

* reset pulsed low from 0.5 to 2 ns with no load strobe, so both codes stay at 8
Vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Vpd pd 0 0

* Device names are probed, so run with --schematic. Each tail is its always-on switch
* plus the four steering switches on the quad side, of which the code turns some off.
.control
* the xspice devices would cut trtol to 1 for the whole circuit
set xtrtol=7
save @n.xdut.xmi.xwa.nsg13_lv_nmos[ids] @n.xdut.xmi.xsa0.nsg13_lv_nmos[ids] @n.xdut.xmi.xsa1.nsg13_lv_nmos[ids] @n.xdut.xmi.xsa2.nsg13_lv_nmos[ids] @n.xdut.xmi.xsa3.nsg13_lv_nmos[ids]
save @n.xdut.xmi.xwb.nsg13_lv_nmos[ids] @n.xdut.xmi.xsb0.nsg13_lv_nmos[ids] @n.xdut.xmi.xsb1.nsg13_lv_nmos[ids] @n.xdut.xmi.xsb2.nsg13_lv_nmos[ids] @n.xdut.xmi.xsb3.nsg13_lv_nmos[ids]
save @n.xdut.xmq.xwa.nsg13_lv_nmos[ids] @n.xdut.xmq.xsa0.nsg13_lv_nmos[ids] @n.xdut.xmq.xsa1.nsg13_lv_nmos[ids] @n.xdut.xmq.xsa2.nsg13_lv_nmos[ids] @n.xdut.xmq.xsa3.nsg13_lv_nmos[ids]
save @n.xdut.xmq.xwb.nsg13_lv_nmos[ids] @n.xdut.xmq.xsb0.nsg13_lv_nmos[ids] @n.xdut.xmq.xsb1.nsg13_lv_nmos[ids] @n.xdut.xmq.xsb2.nsg13_lv_nmos[ids] @n.xdut.xmq.xsb3.nsg13_lv_nmos[ids]
tran 20p 75n
let tail_ia = @n.xdut.xmi.xwa.nsg13_lv_nmos[ids] + @n.xdut.xmi.xsa0.nsg13_lv_nmos[ids] + @n.xdut.xmi.xsa1.nsg13_lv_nmos[ids] + @n.xdut.xmi.xsa2.nsg13_lv_nmos[ids] + @n.xdut.xmi.xsa3.nsg13_lv_nmos[ids]
let tail_ib = @n.xdut.xmi.xwb.nsg13_lv_nmos[ids] + @n.xdut.xmi.xsb0.nsg13_lv_nmos[ids] + @n.xdut.xmi.xsb1.nsg13_lv_nmos[ids] + @n.xdut.xmi.xsb2.nsg13_lv_nmos[ids] + @n.xdut.xmi.xsb3.nsg13_lv_nmos[ids]
let tail_qa = @n.xdut.xmq.xwa.nsg13_lv_nmos[ids] + @n.xdut.xmq.xsa0.nsg13_lv_nmos[ids] + @n.xdut.xmq.xsa1.nsg13_lv_nmos[ids] + @n.xdut.xmq.xsa2.nsg13_lv_nmos[ids] + @n.xdut.xmq.xsa3.nsg13_lv_nmos[ids]
let tail_qb = @n.xdut.xmq.xwb.nsg13_lv_nmos[ids] + @n.xdut.xmq.xsb0.nsg13_lv_nmos[ids] + @n.xdut.xmq.xsb1.nsg13_lv_nmos[ids] + @n.xdut.xmq.xsb2.nsg13_lv_nmos[ids] + @n.xdut.xmq.xsb3.nsg13_lv_nmos[ids]
write tails.raw tail_ia tail_ib tail_qa tail_qb
.endc
.end
