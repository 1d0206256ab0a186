* comb, extracted by Magic
.subckt pair ap an op on sa vss
X0 sa ap on vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.4u w=1.41u l=0.35u pre_layout=0
X1 on ap sa vss sg13_lv_nmos ad=0.1p pd=0.6u as=0.3p ps=1.8u w=1.41u l=0.35u pre_layout=0
X2 sa ap on vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.4u w=1.41u l=0.35u pre_layout=0
X3 sa an op vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.4u w=1.41u l=0.35u pre_layout=0
X4 sa ap on vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.4u w=1.41u l=0.5u pre_layout=0
X5 sa sa sa vss sg13_lv_nmos ad=0.2p pd=1.2u as=5.2p ps=43.8u w=1.41u l=0.35u pre_layout=0
X6 sa sa sa vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.1p ps=0.5u w=1.41u l=0.35u pre_layout=0
X7 op an sa vss sg13_lv_nmos ad=0.3p pd=1.8u as=0.2p ps=1.2u w=2.82u l=0.35u ng=2 pre_layout=0
X8 vss op vss vss rppd l=9.5u w=0.5u
C0 op on 4.6e-16
C1 ap vss 1.2e-15
.ends pair
