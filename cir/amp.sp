* driver cell: one wide pair on a 0.2 mA mirror tail, 4k loads
.subckt amp xp xn op on vbn en vdd vss

* input pair, the width of two sc inputs
XM1 on xp cs vss sg13_lv_nmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XM2 op xn cs vss sg13_lv_nmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* tail, 4x the reference diode
XM5 cs vbn cf vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM6 cf en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* loads, 4 kohm for 0.4 V of drop, as in the sc cell
XR1 vdd op vss rppd w=1u l=15u
XR2 vdd on vss rppd w=1u l=15u

* wire loads
XC1 op vss cparasitic c=4f
XC2 on vss cparasitic c=4f
XC3 cs vss cparasitic c=3f
.ends amp
