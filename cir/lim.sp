* limiting cell: a wide pair that switches fully at every corner, so its swing is tail current times rppd
.subckt lim xp xn op on vbn en vdd vss

* input pair near weak inversion, so it switches on 0.2 V at ff, 1.08 V, 85 C
XM1 on xp cs vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XM2 op xn cs vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* tail, 4x the reference diode for 0.2 mA
XM5 cs vbn cf vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM6 cf en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* loads, 1.6 kohm: 0.2 mA gives about 0.3 V of lo at the mixer tail gates
XR1 vdd op vss rppd w=1u l=6u
XR2 vdd on vss rppd w=1u l=6u

* wire loads
XC1 op vss cparasitic c=4f
XC2 on vss cparasitic c=4f
XC3 cs vss cparasitic c=3f
.ends lim
