* single-phase combiner cell for P0 and P90: the sct cell with its x pair widened and its y pair on a quiet node
* x takes 0.675 of the width, so the cell gives the sum cells' amplitude from one input
.subckt scw xp xn yp yn dxp dxn dyp dyn op on vbn en b0 b1 b2 b3 b0b b1b b2b b3b vdd vss

* main quad, same total width and length as sct, behind always-on switches
XM1 kdxp xp cs vss sg13_lv_nmos w=22.91u l=0.35u ng=2 as=7.7894p ad=4.3529p ps=47.18u pd=23.67u
XK1 dxp vdd kdxp vss sg13_lv_nmos w=36.45u l=0.13u ng=15 as=7.29p ad=7.29p ps=44.88u pd=44.88u
XM2 kdxn xn cs vss sg13_lv_nmos w=22.91u l=0.35u ng=2 as=7.7894p ad=4.3529p ps=47.18u pd=23.67u
XK2 dxn vdd kdxn vss sg13_lv_nmos w=36.45u l=0.13u ng=15 as=7.29p ad=7.29p ps=44.88u pd=44.88u
XM3 kdyp yp cs vss sg13_lv_nmos w=11.03u l=0.35u ng=2 as=3.7502p ad=2.0957p ps=23.42u pd=11.79u
XK3 dyp vdd kdyp vss sg13_lv_nmos w=17.55u l=0.13u ng=5 as=3.861p ad=3.861p ps=23.26u pd=23.26u
XM4 kdyn yn cs vss sg13_lv_nmos w=11.03u l=0.35u ng=2 as=3.7502p ad=2.0957p ps=23.42u pd=11.79u
XK4 dyn vdd kdyn vss sg13_lv_nmos w=17.55u l=0.13u ng=5 as=3.861p ad=3.861p ps=23.26u pd=23.26u

* fixed unit on the x pair
XMF1 fdxp xp cs vss sg13_lv_nmos w=0.29u l=0.45u ng=1 as=0.0986p ad=0.0986p ps=1.26u pd=1.26u
XKF1 dxp vdd fdxp vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XMF2 fdxn xn cs vss sg13_lv_nmos w=0.29u l=0.45u ng=1 as=0.0986p ad=0.0986p ps=1.26u pd=1.26u
XKF2 dxn vdd fdxn vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u

* segments as in sct, held at code 8
* bit 0
XSxp0 sxp0 xp cs vss sg13_lv_nmos w=0.29u l=0.45u ng=1 as=0.0986p ad=0.0986p ps=1.26u pd=1.26u
XWxp0a dxp b0b sxp0 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XWxp0b vdd b0 sxp0 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XSxn0 sxn0 xn cs vss sg13_lv_nmos w=0.29u l=0.45u ng=1 as=0.0986p ad=0.0986p ps=1.26u pd=1.26u
XWxn0a dxn b0b sxn0 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XWxn0b vdd b0 sxn0 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XSyp0 syp0 yp cs vss sg13_lv_nmos w=0.29u l=0.45u ng=1 as=0.0986p ad=0.0986p ps=1.26u pd=1.26u
XWyp0a dyp b0 syp0 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XWyp0b vdd b0b syp0 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XSyn0 syn0 yn cs vss sg13_lv_nmos w=0.29u l=0.45u ng=1 as=0.0986p ad=0.0986p ps=1.26u pd=1.26u
XWyn0a dyn b0 syn0 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XWyn0b vdd b0b syn0 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
* bit 1
XSxp1 sxp1 xp cs vss sg13_lv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWxp1a dxp b1b sxp1 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XWxp1b vdd b1 sxp1 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XSxn1 sxn1 xn cs vss sg13_lv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWxn1a dxn b1b sxn1 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XWxn1b vdd b1 sxn1 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XSyp1 syp1 yp cs vss sg13_lv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWyp1a dyp b1 syp1 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XWyp1b vdd b1b syp1 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XSyn1 syn1 yn cs vss sg13_lv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWyn1a dyn b1 syn1 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XWyn1b vdd b1b syn1 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
* bit 2
XSxp2 sxp2 xp cs vss sg13_lv_nmos w=1.15u l=0.45u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XWxp2a dxp b2b sxp2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XWxp2b vdd b2 sxp2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XSxn2 sxn2 xn cs vss sg13_lv_nmos w=1.15u l=0.45u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XWxn2a dxn b2b sxn2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XWxn2b vdd b2 sxn2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XSyp2 syp2 yp cs vss sg13_lv_nmos w=1.15u l=0.45u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XWyp2a dyp b2 syp2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XWyp2b vdd b2b syp2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XSyn2 syn2 yn cs vss sg13_lv_nmos w=1.15u l=0.45u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XWyn2a dyn b2 syn2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XWyn2b vdd b2b syn2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
* bit 3
XSxp3 sxp3 xp cs vss sg13_lv_nmos w=2.06u l=0.45u ng=1 as=0.7004p ad=0.7004p ps=4.8u pd=4.8u
XWxp3a dxp b3b sxp3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
XWxp3b vdd b3 sxp3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
XSxn3 sxn3 xn cs vss sg13_lv_nmos w=2.06u l=0.45u ng=1 as=0.7004p ad=0.7004p ps=4.8u pd=4.8u
XWxn3a dxn b3b sxn3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
XWxn3b vdd b3 sxn3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
XSyp3 syp3 yp cs vss sg13_lv_nmos w=2.06u l=0.45u ng=1 as=0.7004p ad=0.7004p ps=4.8u pd=4.8u
XWyp3a dyp b3 syp3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
XWyp3b vdd b3b syp3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
XSyn3 syn3 yn cs vss sg13_lv_nmos w=2.06u l=0.45u ng=1 as=0.7004p ad=0.7004p ps=4.8u pd=4.8u
XWyn3a dyn b3 syn3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
XWyn3b vdd b3b syn3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u

* tail, same as the doubler cell
XM5 cs vbn cf vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* footer, opened in power-down: the long tail leaks more than a short switch at the fast corner
XM6 cf en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* loads, 2 kohm for gain into the mixer tails
XR1 vdd op vss rppd w=1u l=7.4u
XR2 vdd on vss rppd w=1u l=7.4u

* wire loads
XC1 op vss cparasitic c=5f
XC2 on vss cparasitic c=5f
XC3 cs vss cparasitic c=5f
.ends scw
