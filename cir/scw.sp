* single-phase combiner cell for P0 and P90: the sct cell with its x pair widened and its y pair on a quiet node
* x takes 0.675 of the width, so the cell gives the sum cells' amplitude from one input
.subckt scw xp xn yp yn dxp dxn dyp dyn op on vbn en b0 b1 b2 b3 b0b b1b b2b b3b vdd vss

* main quad, same total width as sct, behind always-on switches
XM1 kdxp xp cs vss sg13_lv_nmos w=16.2u l=0.25u ng=2 as=5.508p ad=3.078p ps=33.76u pd=16.96u
XK1 dxp vdd kdxp vss sg13_lv_nmos w=36.45u l=0.13u ng=15 as=7.29p ad=7.29p ps=44.88u pd=44.88u
XM2 kdxn xn cs vss sg13_lv_nmos w=16.2u l=0.25u ng=2 as=5.508p ad=3.078p ps=33.76u pd=16.96u
XK2 dxn vdd kdxn vss sg13_lv_nmos w=36.45u l=0.13u ng=15 as=7.29p ad=7.29p ps=44.88u pd=44.88u
XM3 kdyp yp cs vss sg13_lv_nmos w=7.8u l=0.25u ng=2 as=2.652p ad=1.482p ps=16.96u pd=8.56u
XK3 dyp vdd kdyp vss sg13_lv_nmos w=17.55u l=0.13u ng=5 as=3.861p ad=3.861p ps=23.26u pd=23.26u
XM4 kdyn yn cs vss sg13_lv_nmos w=7.8u l=0.25u ng=2 as=2.652p ad=1.482p ps=16.96u pd=8.56u
XK4 dyn vdd kdyn vss sg13_lv_nmos w=17.55u l=0.13u ng=5 as=3.861p ad=3.861p ps=23.26u pd=23.26u

* fixed unit on the x pair
XMF1 fdxp xp cs vss sg13_lv_nmos w=0.24u l=0.45u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u
XKF1 dxp vdd fdxp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF2 fdxn xn cs vss sg13_lv_nmos w=0.24u l=0.45u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u
XKF2 dxn vdd fdxn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segments as in sct, held at code 8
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
.ends scw
