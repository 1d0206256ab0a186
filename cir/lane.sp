* lo lane of one phase: three driver ranks and a limiter, each behind its own coupling caps and gate bias
.subckt lane ip in op on vcm vbn en vdd vss

* first rank, 300 fF coupling against about 20 fF of gate, 20k of gate bias for wake-up
XC1p ip g1p cap_cmim w=14u l=14u
XC1n in g1n cap_cmim w=14u l=14u
XR1p vcm g1p vss rppd w=0.5u l=38u
XR1n vcm g1n vss rppd w=0.5u l=38u
XM1p d1n g1p s1 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u ; narrow for its linear range, so the combiner harmonics reach it filtered, not mixed
XM1n d1p g1n s1 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XT1 s1 vbn f1 vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; 3x the reference diode for 0.15 mA
XF1 f1 en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XL1p vdd d1p vss rppd w=1u l=20.07u ; 5.3 kohm, 0.4 V of drop
XL1n vdd d1n vss rppd w=1u l=20.07u

* second and third ranks as the first
XC2p d1p g2p cap_cmim w=14u l=14u
XC2n d1n g2n cap_cmim w=14u l=14u
XR2p vcm g2p vss rppd w=0.5u l=38u
XR2n vcm g2n vss rppd w=0.5u l=38u
XM2p d2n g2p s2 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XM2n d2p g2n s2 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XT2 s2 vbn f2 vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XF2 f2 en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XL2p vdd d2p vss rppd w=1u l=20.07u
XL2n vdd d2n vss rppd w=1u l=20.07u
XC3p d2p g3p cap_cmim w=14u l=14u
XC3n d2n g3n cap_cmim w=14u l=14u
XR3p vcm g3p vss rppd w=0.5u l=38u
XR3n vcm g3n vss rppd w=0.5u l=38u
XM3p d3n g3p s3 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XM3n d3p g3n s3 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XT3 s3 vbn f3 vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XF3 f3 en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XL3p vdd d3p vss rppd w=1u l=20.07u
XL3n vdd d3n vss rppd w=1u l=20.07u

* limiter, 12.5 um2 inputs: its offset skews the lo duty cycle, which the mixer tails turn into phase
XC4p d3p glp cap_cmim w=14u l=14u
XC4n d3n gln cap_cmim w=14u l=14u
XR4p vcm glp vss rppd w=0.5u l=38u
XR4n vcm gln vss rppd w=0.5u l=38u
XM4p on glp s4 vss sg13_lv_nmos w=48u l=0.26u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XM4n op gln s4 vss sg13_lv_nmos w=48u l=0.26u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XT4 s4 vbn f4 vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XF4 f4 en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XL4p vdd op vss rppd w=1u l=5.88u ; 1.6 kohm: 0.2 mA gives about 0.3 V of lo at the mixer tail gates
XL4n vdd on vss rppd w=1u l=5.88u
.ends lane
