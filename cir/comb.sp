* combiner cell: three groups of unit input pairs, each on its own mirror tail, into one pair of rppd loads
* the parent joins the group sources into two pairs: a with b (17 + 7 units) or b with c (12 + 12 units)
.subckt comb ap an bp bn cp cn sa sb sc op on vba vbb vbc en vdd vss

* input groups, units of 1.41/0.35 um: 12 units hold the 6 um2 that the phase sigma needs
XMap on ap sa vss sg13_lv_nmos w=16.92u l=0.35u ng=12 as=3.638p ad=3.215p ps=24.9u pd=21.48u ; 12 units
XMan op an sa vss sg13_lv_nmos w=16.92u l=0.35u ng=12 as=3.638p ad=3.215p ps=24.9u pd=21.48u
XMbp on bp sb vss sg13_lv_nmos w=7.05u l=0.35u ng=5 as=1.551p ad=1.551p ps=10.66u pd=10.66u ; 5 units
XMbn op bn sb vss sg13_lv_nmos w=7.05u l=0.35u ng=5 as=1.551p ad=1.551p ps=10.66u pd=10.66u
XMcp on cp sc vss sg13_lv_nmos w=9.87u l=0.35u ng=7 as=2.087p ad=2.087p ps=14.24u pd=14.24u ; 7 units
XMcn op cn sc vss sg13_lv_nmos w=9.87u l=0.35u ng=7 as=2.087p ad=2.087p ps=14.24u pd=14.24u

* tails, units of 1.33/0.5 um at the 12.5 uA/um of the reference diode, 16.7 uA a unit
XTa sa vba cf vss sg13_lv_nmos w=31.92u l=1u ng=12 as=6.863p ad=6.065p ps=42.4u pd=36.48u
XTb sb vbb cf vss sg13_lv_nmos w=13.3u l=1u ng=5 as=2.926p ad=2.926p ps=18.16u pd=18.16u
XTc sc vbc cf vss sg13_lv_nmos w=18.62u l=1u ng=7 as=3.937p ad=3.937p ps=24.24u pd=24.24u
* footer, opened in power-down: the long tails leak more than a short switch at the fast corner
XF cf en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* loads, 1 kohm: the output swing sets how far the sum cells lag the single-phase cells
XR1 vdd op vss rppd w=1u l=3.6u
XR2 vdd on vss rppd w=1u l=3.6u
.ends comb
