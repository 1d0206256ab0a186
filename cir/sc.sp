* matched source-coupled cell: four inputs on one source node, one mirror tail, two rppd loads
* drains by polarity make a sum, drains by input a square difference (the parent wires dx*, dy* to op, on)
.subckt sc xp xn yp yn dxp dxn dyp dyn op on vbn en vdd vss

* input quad, 0.1 mA each at balance near 0.19 V overdrive, short L for 1.2 GHz
XM1 dxp xp cs vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XM2 dxn xn cs vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XM3 dyp yp cs vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XM4 dyn yn cs vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* tail, 8x the 4u/0.5u reference diode for 0.4 mA
XM5 cs vbn cf vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
* footer, opened in power-down: the long tail leaks more than a short switch at the fast corner
XM6 cf en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* loads, 2 kohm sets the squarer swing (0.4 V full scale)
XR1 vdd op vss rppd w=1u l=7.4u
XR2 vdd on vss rppd w=1u l=7.4u
.ends sc
