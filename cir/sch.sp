* first-rank cell of the doubler: the sc cell at half its tail current, with twice its load
* 600 MHz only, so the 4k load pole near 1.5 GHz costs little
.subckt sch xp xn yp yn dxp dxn dyp dyn op on vbn en vdd vss

* input quad as in sc
XM1 dxp xp cs vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM2 dxn xn cs vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM3 dyp yp cs vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM4 dyn yn cs vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* tail, 4x the reference diode for 0.2 mA
XM5 cs vbn cf vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM6 cf en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* loads, 4 kohm
XR1 vdd op vss rppd w=1u l=15u
XR2 vdd on vss rppd w=1u l=15u
.ends sch
