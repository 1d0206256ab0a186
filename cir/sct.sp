* combiner cell: the matched source-coupled cell with drain-steered phase-trim segments
* bit k high moves 2^k units from the x pair to the y pair; a unit is about 1% of a pair's strength
* every path to a drain goes through a switch scaled to its current, so all paths share one cascode pole
.subckt sct xp xn yp yn dxp dxn dyp dyn op on vbn en b0 b1 b2 b3 b0b b1b b2b b3b vdd vss

* main quad, 3 um2 each for matching, 0.1 mA at balance, behind always-on switches
XM1 kdxp xp cs vss sg13_lv_nmos w=12u l=0.25u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XK1 dxp vdd kdxp vss sg13_lv_nmos w=27u l=0.13u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u
XM2 kdxn xn cs vss sg13_lv_nmos w=12u l=0.25u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XK2 dxn vdd kdxn vss sg13_lv_nmos w=27u l=0.13u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u
XM3 kdyp yp cs vss sg13_lv_nmos w=12u l=0.25u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XK3 dyp vdd kdyp vss sg13_lv_nmos w=27u l=0.13u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u
XM4 kdyn yn cs vss sg13_lv_nmos w=12u l=0.25u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XK4 dyn vdd kdyn vss sg13_lv_nmos w=27u l=0.13u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u

* fixed weight on the x pair
* 7.8 units rather than 1: the sum cells lag the single-phase cells by about 1 degree each at 1.2 GHz,
* and this offset brings the I/Q phase error at code 8 to zero at the typical corner
XMF1 fdxp xp cs vss sg13_lv_nmos w=1.88u l=0.45u ng=1 as=0.6392p ad=0.6392p ps=4.44u pd=4.44u
XKF1 dxp vdd fdxp vss sg13_lv_nmos w=2.35u l=0.13u ng=1 as=0.799p ad=0.799p ps=5.38u pd=5.38u
XMF2 fdxn xn cs vss sg13_lv_nmos w=1.88u l=0.45u ng=1 as=0.6392p ad=0.6392p ps=4.44u pd=4.44u
XKF2 dxn vdd fdxn vss sg13_lv_nmos w=2.35u l=0.13u ng=1 as=0.799p ad=0.799p ps=5.38u pd=5.38u

* binary segments, W/L 0.53 a unit against 48 for the main device, 0.3 um of switch a unit
* bit 0
XSxp0 sxp0 xp cs vss sg13_lv_nmos w=0.24u l=0.45u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u
XWxp0a dxp b0b sxp0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWxp0b vdd b0 sxp0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSxn0 sxn0 xn cs vss sg13_lv_nmos w=0.24u l=0.45u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u
XWxn0a dxn b0b sxn0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWxn0b vdd b0 sxn0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSyp0 syp0 yp cs vss sg13_lv_nmos w=0.24u l=0.45u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u
XWyp0a dyp b0 syp0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWyp0b vdd b0b syp0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSyn0 syn0 yn cs vss sg13_lv_nmos w=0.24u l=0.45u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u
XWyn0a dyn b0 syn0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWyn0b vdd b0b syn0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit 1
XSxp1 sxp1 xp cs vss sg13_lv_nmos w=0.48u l=0.45u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XWxp1a dxp b1b sxp1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWxp1b vdd b1 sxp1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSxn1 sxn1 xn cs vss sg13_lv_nmos w=0.48u l=0.45u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XWxn1a dxn b1b sxn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWxn1b vdd b1 sxn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSyp1 syp1 yp cs vss sg13_lv_nmos w=0.48u l=0.45u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XWyp1a dyp b1 syp1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWyp1b vdd b1b syp1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSyn1 syn1 yn cs vss sg13_lv_nmos w=0.48u l=0.45u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XWyn1a dyn b1 syn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWyn1b vdd b1b syn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* bit 2
XSxp2 sxp2 xp cs vss sg13_lv_nmos w=0.96u l=0.45u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
XWxp2a dxp b2b sxp2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XWxp2b vdd b2 sxp2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSxn2 sxn2 xn cs vss sg13_lv_nmos w=0.96u l=0.45u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
XWxn2a dxn b2b sxn2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XWxn2b vdd b2 sxn2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSyp2 syp2 yp cs vss sg13_lv_nmos w=0.96u l=0.45u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
XWyp2a dyp b2 syp2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XWyp2b vdd b2b syp2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSyn2 syn2 yn cs vss sg13_lv_nmos w=0.96u l=0.45u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
XWyn2a dyn b2 syn2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XWyn2b vdd b2b syn2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* bit 3
XSxp3 sxp3 xp cs vss sg13_lv_nmos w=1.92u l=0.45u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XWxp3a dxp b3b sxp3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XWxp3b vdd b3 sxp3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XSxn3 sxn3 xn cs vss sg13_lv_nmos w=1.92u l=0.45u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XWxn3a dxn b3b sxn3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XWxn3b vdd b3 sxn3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XSyp3 syp3 yp cs vss sg13_lv_nmos w=1.92u l=0.45u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XWyp3a dyp b3 syp3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XWyp3b vdd b3b syp3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XSyn3 syn3 yn cs vss sg13_lv_nmos w=1.92u l=0.45u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XWyn3a dyn b3 syn3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XWyn3b vdd b3b syn3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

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
