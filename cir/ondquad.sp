* ondquad: 2.4 GHz i/q down-converter with a 600 MHz lo, doubling 45 degree phase shifter and even-harmonic mixers
.subckt ondquad vdd vss lo_p lo_n rf_p rf_n bb_ip bb_in bb_qp bb_qn iref pd ph0 ph1 ph2 ph3 gn0 gn1 gn2 gn3 load rst_n

* trim register
Xreg load rst_n ph0 ph1 ph2 ph3 gn0 gn1 gn2 gn3 pc0 pc1 pc2 pc3 gc0 gc1 gc2 gc3 vdd vss trim_reg

* bias, power-down and code drivers
Xbias iref pd pc0 pc1 pc2 pc3 gc0 gc1 gc2 gc3 vbn vbk vcm vbt vrf vb45c vb45s pdi pdb g0 g1 g2 g3 g0b g1b g2b g3b vdd vss bias

* lo path
Xppf lo_p lo_n cp cn sp sn vcm vss ppf
Xcore cp cn sp sn p0p p0n p45p p45n p90p p90n p135p p135n vcm vbn vbk vb45c vb45s pdb vdd vss lo_core

* mixers, I on P0 and P90 at gain code 8, Q on P45 and P135 with the gain trim
Xmi p0p p0n p90p p90n rf_p rf_n bb_ip bb_in vbt vrf pdi vss vss vss vdd vdd vdd vdd vss vdd vss mixer
Xmq p45p p45n p135p p135n rf_p rf_n bb_qp bb_qn vbt vrf pdi g0 g1 g2 g3 g0b g1b g2b g3b vdd vss mixer

* wire loads, equal lengths on the four phases and the four baseband outputs
XW1 p0p vss cparasitic c=10f
XW2 p0n vss cparasitic c=10f
XW3 p45p vss cparasitic c=10f
XW4 p45n vss cparasitic c=10f
XW5 p90p vss cparasitic c=10f
XW6 p90n vss cparasitic c=10f
XW7 p135p vss cparasitic c=10f
XW8 p135n vss cparasitic c=10f
XW9 cp vss cparasitic c=8f
XW10 cn vss cparasitic c=8f
XW11 sp vss cparasitic c=8f
XW12 sn vss cparasitic c=8f
XW13 bb_ip vss cparasitic c=10f
XW14 bb_in vss cparasitic c=10f
XW15 bb_qp vss cparasitic c=10f
XW16 bb_qn vss cparasitic c=10f
.ends ondquad
