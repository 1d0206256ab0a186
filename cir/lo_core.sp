* lo core: doubler, the four combiner cells and one lane a phase, the common-centroid core
.subckt lo_core cp cn sp sn l0p l0n l45p l45n l90p l90n l135p l135n vcm vbn vbk vb45c vb45s en vdd vss
Xdbl cp cn sp sn ocp ocn osp osn vcm vbn en vdd vss doubler

* one coupled node each for C and S, shared by the four cells, 200 fF against about 250 fF of gates, a level the combiner takes without compressing
XCK1 ocp kcp cap_cmim w=11.3u l=11.3u
XCK2 ocn kcn cap_cmim w=11.3u l=11.3u
* the drawn S nodes carry about 10 fF more wiring than the C nodes, so their couplings are 10% larger
XCK3 osp ksp cap_cmim w=11.85u l=11.85u
XCK4 osn ksn cap_cmim w=11.85u l=11.85u

* gate bias, 10k: the 0.7 pF nodes must settle within the wake-up time
XRB1 vcm kcp vss rppd w=0.5u l=19u
XRB2 vcm kcn vss rppd w=0.5u l=19u
XRB3 vcm ksp vss rppd w=0.5u l=19u
XRB4 vcm ksn vss rppd w=0.5u l=19u

* combiner: P0 = C, P45 = C + S, P90 = S, P135 = S - C
* single-phase cells drive a + b (17 units, 0.707 of the current) and hold c on vcm
* the combiner tails take vbk, from a diode of their own long units
Xp0 kcp kcn kcp kcn vcm vcm s0 s0 q0 p0p p0n vbk vbk vbk en vdd vss comb
Xp90 ksp ksn ksp ksn vcm vcm s90 s90 q90 p90p p90n vbk vbk vbk en vdd vss comb
* sum cells drive a with C (inverted in P135) and b + c with S, 12 + 12 units at half the current each,
* so any difference between the groups turns both sum cells alike; the phase code splits the P45 tails
Xp45 kcp kcn ksp ksn ksp ksn t45 u45 u45 p45p p45n vb45c vb45s vb45s en vdd vss comb
Xp135 kcn kcp ksp ksn ksp ksn t135 u135 u135 p135p p135n vbk vbk vbk en vdd vss comb

* one lane a phase
Xl0 p0p p0n l0p l0n vcm vbn en vdd vss lane
Xl45 p45p p45n l45p l45n vcm vbn en vdd vss lane
Xl90 p90p p90n l90p l90n vcm vbn en vdd vss lane
Xl135 p135p p135n l135p l135n vcm vbn en vdd vss lane
.ends lo_core
