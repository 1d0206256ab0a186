* combiner cell: the matched source-coupled cell with drain-steered phase-trim segments
* bit k high moves 2^k units from the x pair to the y pair; a unit is about 1.3% of a pair's W/L
* every path to a drain goes through a switch scaled to its current, so all paths share one cascode pole
.subckt sct xp xn yp yn dxp dxn dyp dyn op on vbn en b0 b1 b2 b3 b0b b1b b2b b3b vdd vss

* main quad, 6 um2 each at the W/L of 3 um2, since 3 um2 gave 0.7 degree of phase sigma alone
XM1 kdxp xp cs vss sg13_lv_nmos w=16.97u l=0.35u ng=2 as=5.7698p ad=3.2243p ps=35.3u pd=17.73u
XK1 dxp vdd kdxp vss sg13_lv_nmos w=27u l=0.13u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u
XM2 kdxn xn cs vss sg13_lv_nmos w=16.97u l=0.35u ng=2 as=5.7698p ad=3.2243p ps=35.3u pd=17.73u
XK2 dxn vdd kdxn vss sg13_lv_nmos w=27u l=0.13u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u
XM3 kdyp yp cs vss sg13_lv_nmos w=16.97u l=0.35u ng=2 as=5.7698p ad=3.2243p ps=35.3u pd=17.73u
XK3 dyp vdd kdyp vss sg13_lv_nmos w=27u l=0.13u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u
XM4 kdyn yn cs vss sg13_lv_nmos w=16.97u l=0.35u ng=2 as=5.7698p ad=3.2243p ps=35.3u pd=17.73u
XK4 dyn vdd kdyn vss sg13_lv_nmos w=27u l=0.13u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u

* fixed weight on the x pair
* about 10 units rather than 1: the sum cells lag the single-phase cells at 1.2 GHz,
* and this offset brings the I/Q phase error at code 8 to zero at the typical corner
XMF1 fdxp xp cs vss sg13_lv_nmos w=3.06u l=0.45u ng=1 as=1.0404p ad=1.0404p ps=6.8u pd=6.8u
XKF1 dxp vdd fdxp vss sg13_lv_nmos w=3.83u l=0.13u ng=1 as=1.3022p ad=1.3022p ps=8.34u pd=8.34u
XMF2 fdxn xn cs vss sg13_lv_nmos w=3.06u l=0.45u ng=1 as=1.0404p ad=1.0404p ps=6.8u pd=6.8u
XKF2 dxn vdd fdxn vss sg13_lv_nmos w=3.83u l=0.13u ng=1 as=1.3022p ad=1.3022p ps=8.34u pd=8.34u

* binary segments, W/L 0.64 a unit against 48 for the main device, 0.36 um of switch a unit
* bits 1 to 3 are 0.60, 1.15 and 2.06 um rather than 2, 4 and 8 units of 0.29 um,
* because the 2.32 um segment moved the phase 9.2 units' worth at typical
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
.ends sct
