.subckt mixer lo_ap lo_an lo_bp lo_bn rf_p rf_n bb_p bb_n vbt vrf pd g0 g1 g2 g3 g0b g1b g2b g3b vdd vss

* rf coupling and quad gate bias
XCRP rf_p qp cap_cmim w=36u l=36u ; 1.9 pF keeps the divider into the quad gates near 0.94
XCRN rf_n qn cap_cmim w=36u l=36u
XRRP vrf qp vss rppd w=0.5u l=9.5u ; 5 kohm, light load on the 50 ohm source
XRRN vrf qn vss rppd w=0.5u l=9.5u

* rf quad
XQ1 bb_n qp sa vss sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u ; wide for moderate inversion, where the gain tracks the tail current
XQ2 bb_p qn sa vss sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
XQ3 bb_p qp sb vss sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
XQ4 bb_n qn sb vss sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
XKSA sa vss cparasitic c=3f
XKSB sb vss cparasitic c=3f

* tail a coupling and bias
XCAP lo_ap tap cap_cmim w=20u l=20u ; 0.6 pF against about 40 fF of tail gate
XCAN lo_an tan cap_cmim w=20u l=20u
XRAP vbt tap vss rppd w=0.5u l=19u ; 10 kohm, far above the coupling cap reactance at 1.2 GHz, 6 ns with it for wake-up
XRAN vbt tan vss rppd w=0.5u l=19u
XKAP tap vss cparasitic c=2f
XKAN tan vss cparasitic c=2f

* tail a main pair
XMAP ma tap vss vss sg13_lv_nmos w=9.6u l=0.25u ng=24 as=1.944p ad=1.824p ps=20.12u pd=18.72u ; 24 units of 0.4/0.25 um, above minimum length for matching
XMAN ma tan vss vss sg13_lv_nmos w=9.6u l=0.25u ng=24 as=1.944p ad=1.824p ps=20.12u pd=18.72u
XWA sa vdd ma vss sg13_lv_nmos w=36u l=0.13u ng=24 as=7.29p ad=6.84p ps=48.72u pd=45.12u ; always on, so the main current sees the same switch delay as the segments
XKMA ma vss cparasitic c=3f

* tail a trim segments
XTAP0 da0 tap vss vss sg13_lv_nmos w=0.55u l=0.25u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u ; one unit, about 1/25 of the code 8 current, for 0.15 dB a code
XTAN0 da0 tan vss vss sg13_lv_nmos w=0.55u l=0.25u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
XTAP1 da1 tap vss vss sg13_lv_nmos w=1.1u l=0.25u ng=2 as=0.374p ad=0.209p ps=3.56u pd=1.86u
XTAN1 da1 tan vss vss sg13_lv_nmos w=1.1u l=0.25u ng=2 as=0.374p ad=0.209p ps=3.56u pd=1.86u
XTAP2 da2 tap vss vss sg13_lv_nmos w=2.2u l=0.25u ng=4 as=0.583p ad=0.418p ps=5.42u pd=3.72u
XTAN2 da2 tan vss vss sg13_lv_nmos w=2.2u l=0.25u ng=4 as=0.583p ad=0.418p ps=5.42u pd=3.72u
XTAP3 da3 tap vss vss sg13_lv_nmos w=4.4u l=0.25u ng=8 as=1.001p ad=0.836p ps=9.14u pd=7.44u
XTAN3 da3 tan vss vss sg13_lv_nmos w=4.4u l=0.25u ng=8 as=1.001p ad=0.836p ps=9.14u pd=7.44u

* tail a steering
XSA0 sa g0 da0 vss sg13_lv_nmos w=2.062u l=0.13u ng=1 as=0.7011p ad=0.7011p ps=4.804u pd=4.804u ; 3.75 um of switch a um of segment, as in the main switch, so every path has the same pole
XVA0 vdd g0b da0 vss sg13_lv_nmos w=2.062u l=0.13u ng=1 as=0.7011p ad=0.7011p ps=4.804u pd=4.804u
XSA1 sa g1 da1 vss sg13_lv_nmos w=4.125u l=0.13u ng=2 as=1.403p ad=0.7838p ps=9.61u pd=4.885u
XVA1 vdd g1b da1 vss sg13_lv_nmos w=4.125u l=0.13u ng=2 as=1.403p ad=0.7838p ps=9.61u pd=4.885u
XSA2 sa g2 da2 vss sg13_lv_nmos w=8.25u l=0.13u ng=4 as=2.186p ad=1.568p ps=14.49u pd=9.77u
XVA2 vdd g2b da2 vss sg13_lv_nmos w=8.25u l=0.13u ng=4 as=2.186p ad=1.568p ps=14.49u pd=9.77u
XSA3 sa g3 da3 vss sg13_lv_nmos w=16.5u l=0.13u ng=8 as=3.754p ad=3.135p ps=24.27u pd=19.54u
XVA3 vdd g3b da3 vss sg13_lv_nmos w=16.5u l=0.13u ng=8 as=3.754p ad=3.135p ps=24.27u pd=19.54u

* tail b coupling and bias
XCBP lo_bp tbp cap_cmim w=20u l=20u
XCBN lo_bn tbn cap_cmim w=20u l=20u
XRBP vbt tbp vss rppd w=0.5u l=19u
XRBN vbt tbn vss rppd w=0.5u l=19u
XKBP tbp vss cparasitic c=2f
XKBN tbn vss cparasitic c=2f

* tail b main pair
XMBP mb tbp vss vss sg13_lv_nmos w=9.6u l=0.25u ng=24 as=1.944p ad=1.824p ps=20.12u pd=18.72u
XMBN mb tbn vss vss sg13_lv_nmos w=9.6u l=0.25u ng=24 as=1.944p ad=1.824p ps=20.12u pd=18.72u
XWB sb vdd mb vss sg13_lv_nmos w=36u l=0.13u ng=24 as=7.29p ad=6.84p ps=48.72u pd=45.12u
XKMB mb vss cparasitic c=3f

* tail b trim segments
XTBP0 db0 tbp vss vss sg13_lv_nmos w=0.55u l=0.25u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
XTBN0 db0 tbn vss vss sg13_lv_nmos w=0.55u l=0.25u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
XTBP1 db1 tbp vss vss sg13_lv_nmos w=1.1u l=0.25u ng=2 as=0.374p ad=0.209p ps=3.56u pd=1.86u
XTBN1 db1 tbn vss vss sg13_lv_nmos w=1.1u l=0.25u ng=2 as=0.374p ad=0.209p ps=3.56u pd=1.86u
XTBP2 db2 tbp vss vss sg13_lv_nmos w=2.2u l=0.25u ng=4 as=0.583p ad=0.418p ps=5.42u pd=3.72u
XTBN2 db2 tbn vss vss sg13_lv_nmos w=2.2u l=0.25u ng=4 as=0.583p ad=0.418p ps=5.42u pd=3.72u
XTBP3 db3 tbp vss vss sg13_lv_nmos w=4.4u l=0.25u ng=8 as=1.001p ad=0.836p ps=9.14u pd=7.44u
XTBN3 db3 tbn vss vss sg13_lv_nmos w=4.4u l=0.25u ng=8 as=1.001p ad=0.836p ps=9.14u pd=7.44u

* tail b steering
XSB0 sb g0 db0 vss sg13_lv_nmos w=2.062u l=0.13u ng=1 as=0.7011p ad=0.7011p ps=4.804u pd=4.804u
XVB0 vdd g0b db0 vss sg13_lv_nmos w=2.062u l=0.13u ng=1 as=0.7011p ad=0.7011p ps=4.804u pd=4.804u
XSB1 sb g1 db1 vss sg13_lv_nmos w=4.125u l=0.13u ng=2 as=1.403p ad=0.7838p ps=9.61u pd=4.885u
XVB1 vdd g1b db1 vss sg13_lv_nmos w=4.125u l=0.13u ng=2 as=1.403p ad=0.7838p ps=9.61u pd=4.885u
XSB2 sb g2 db2 vss sg13_lv_nmos w=8.25u l=0.13u ng=4 as=2.186p ad=1.568p ps=14.49u pd=9.77u
XVB2 vdd g2b db2 vss sg13_lv_nmos w=8.25u l=0.13u ng=4 as=2.186p ad=1.568p ps=14.49u pd=9.77u
XSB3 sb g3 db3 vss sg13_lv_nmos w=16.5u l=0.13u ng=8 as=3.754p ad=3.135p ps=24.27u pd=19.54u
XVB3 vdd g3b db3 vss sg13_lv_nmos w=16.5u l=0.13u ng=8 as=3.754p ad=3.135p ps=24.27u pd=19.54u

* baseband loads
XPP lp pd vdd vdd sg13_lv_pmos w=60u l=0.2u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u ; 0.2 um leaks a quarter of 0.13 um at the fast corner, with the same drop
XPN ln pd vdd vdd sg13_lv_pmos w=60u l=0.2u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XLP lp bb_p vss rppd w=4u l=6.2u ; 420 ohm, with the tail bias 40 mV under its first cut the slow-corner drop stays near 0.30 V
XLN ln bb_n vss rppd w=4u l=6.2u
XKOP bb_p vss cparasitic c=5f
XKON bb_n vss cparasitic c=5f

.ends mixer
