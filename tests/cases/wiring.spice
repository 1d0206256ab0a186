* lo_core, hand-written: sums in fF are kcp 12.5, kcn 6.5, ksp 2.25, ksn 1.25,
* xl0_g1p 4.25 (with its piece xl0_g1p__1), xl0_g1n 4.25, l0p 2, ocp 2, l0n 6
.subckt lo_core cp cn l0p l0n vcm en vdd vss
X0 kcp vdd xl0_g1p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 ocp kcp cap_cmim l=11.3u w=11.3u
X2 vcm kcp vss rppd l=19u w=0.5u
Rfloat0 net_12_5_n3_2 0 1e15
Cw0 kcp vss 10f
Cw1 kcp kcn 2.5e-15
Cw2 kcn vss 0.004p
Cw3 ksp vss 1.5fF
Cw4 ksp ksn 0.75f
Cw5 ksn vss 500a
Cw6 xl0_g1p vss 3.25e-15
Cw7 xl0_g1p__1 vss 1e-15
Cw8 xl0_g1n vss
+ 4.25f
Cw9 l0p ocp 2.0e-15
CW10 L0N VSS 6F
.ends lo_core
