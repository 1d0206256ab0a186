* lo core: doubler, combiner and one lane a phase (two driver ranks and a limiter), the common-centroid core
.subckt lo_core cp cn sp sn l0p l0n l45p l45n l90p l90n l135p l135n vcm vbn en ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss
Xdbl cp cn sp sn ocp ocn osp osn vcm vbn en vdd vss doubler

* combiner: P0 = C, P45 = C + S (phase trim), P90 = S, P135 = S - C
* one coupled node each for C and S, shared by all four cells, 400 fF against about 220 fF of gates
XCK1 ocp kcp cap_cmim w=16u l=16u
XCK2 ocn kcn cap_cmim w=16u l=16u
XCK3 osp ksp cap_cmim w=16u l=16u
XCK4 osn ksn cap_cmim w=16u l=16u

* gate bias, 10k: the 0.6 pF nodes must settle within the wake-up time
XRB1 vcm kcp vss rppd w=0.5u l=19u
XRB2 vcm kcn vss rppd w=0.5u l=19u
XRB3 vcm ksp vss rppd w=0.5u l=19u
XRB4 vcm ksn vss rppd w=0.5u l=19u

* four cells, the three untrimmed ones held at code 8; P0 and P90 take one input and a quiet pair on vcm
Xp0 kcp kcn vcm vcm p0n p0p p0n p0p p0p p0n vbn en vss vss vss vdd vdd vdd vdd vss vdd vss scw
Xp45 kcp kcn ksp ksn p45n p45p p45n p45p p45p p45n vbn en ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss sct
Xp90 ksp ksn vcm vcm p90n p90p p90n p90p p90p p90n vbn en vss vss vss vdd vdd vdd vdd vss vdd vss scw
Xp135 ksp ksn kcn kcp p135n p135p p135n p135p p135p p135n vbn en vss vss vss vdd vdd vdd vdd vss vdd vss sct

* P0 lane: first driver rank, 150 fF coupling against a 28 fF gate and 20k of gate bias for wake-up
XC1p0 p0p k0p cap_cmim w=10u l=10u
XC1n0 p0n k0n cap_cmim w=10u l=10u
XR1p0 vcm k0p vss rppd w=0.5u l=38u
XR1n0 vcm k0n vss rppd w=0.5u l=38u
Xd0 k0p k0n e0p e0n vbn en vdd vss amp
* second rank, coupled again so each rank keeps its own gate bias
XC2p0 e0p j0p cap_cmim w=10u l=10u
XC2n0 e0n j0n cap_cmim w=10u l=10u
XR2p0 vcm j0p vss rppd w=0.5u l=38u
XR2n0 vcm j0n vss rppd w=0.5u l=38u
Xe0 j0p j0n d0p d0n vbn en vdd vss amp
* limiter, 150 fF against a 30 fF gate
XC3p0 d0p g0p cap_cmim w=10u l=10u
XC3n0 d0n g0n cap_cmim w=10u l=10u
XR3p0 vcm g0p vss rppd w=0.5u l=38u
XR3n0 vcm g0n vss rppd w=0.5u l=38u
Xl0 g0p g0n l0p l0n vbn en vdd vss lim

* P45 lane, as P0
XC1p45 p45p k45p cap_cmim w=10u l=10u
XC1n45 p45n k45n cap_cmim w=10u l=10u
XR1p45 vcm k45p vss rppd w=0.5u l=38u
XR1n45 vcm k45n vss rppd w=0.5u l=38u
Xd45 k45p k45n e45p e45n vbn en vdd vss amp
XC2p45 e45p j45p cap_cmim w=10u l=10u
XC2n45 e45n j45n cap_cmim w=10u l=10u
XR2p45 vcm j45p vss rppd w=0.5u l=38u
XR2n45 vcm j45n vss rppd w=0.5u l=38u
Xe45 j45p j45n d45p d45n vbn en vdd vss amp
XC3p45 d45p g45p cap_cmim w=10u l=10u
XC3n45 d45n g45n cap_cmim w=10u l=10u
XR3p45 vcm g45p vss rppd w=0.5u l=38u
XR3n45 vcm g45n vss rppd w=0.5u l=38u
Xl45 g45p g45n l45p l45n vbn en vdd vss lim

* P90 lane, as P0
XC1p90 p90p k90p cap_cmim w=10u l=10u
XC1n90 p90n k90n cap_cmim w=10u l=10u
XR1p90 vcm k90p vss rppd w=0.5u l=38u
XR1n90 vcm k90n vss rppd w=0.5u l=38u
Xd90 k90p k90n e90p e90n vbn en vdd vss amp
XC2p90 e90p j90p cap_cmim w=10u l=10u
XC2n90 e90n j90n cap_cmim w=10u l=10u
XR2p90 vcm j90p vss rppd w=0.5u l=38u
XR2n90 vcm j90n vss rppd w=0.5u l=38u
Xe90 j90p j90n d90p d90n vbn en vdd vss amp
XC3p90 d90p g90p cap_cmim w=10u l=10u
XC3n90 d90n g90n cap_cmim w=10u l=10u
XR3p90 vcm g90p vss rppd w=0.5u l=38u
XR3n90 vcm g90n vss rppd w=0.5u l=38u
Xl90 g90p g90n l90p l90n vbn en vdd vss lim

* P135 lane, as P0
XC1p135 p135p k135p cap_cmim w=10u l=10u
XC1n135 p135n k135n cap_cmim w=10u l=10u
XR1p135 vcm k135p vss rppd w=0.5u l=38u
XR1n135 vcm k135n vss rppd w=0.5u l=38u
Xd135 k135p k135n e135p e135n vbn en vdd vss amp
XC2p135 e135p j135p cap_cmim w=10u l=10u
XC2n135 e135n j135n cap_cmim w=10u l=10u
XR2p135 vcm j135p vss rppd w=0.5u l=38u
XR2n135 vcm j135n vss rppd w=0.5u l=38u
Xe135 j135p j135n d135p d135n vbn en vdd vss amp
XC3p135 d135p g135p cap_cmim w=10u l=10u
XC3n135 d135n g135n cap_cmim w=10u l=10u
XR3p135 vcm g135p vss rppd w=0.5u l=38u
XR3n135 vcm g135n vss rppd w=0.5u l=38u
Xl135 g135p g135n l135p l135n vbn en vdd vss lim

* wire loads on the 1.2 GHz lines
XW1 ocp vss cparasitic c=8f
XW2 ocn vss cparasitic c=8f
XW3 osp vss cparasitic c=8f
XW4 osn vss cparasitic c=8f
XW5 p0p vss cparasitic c=6f
XW6 p0n vss cparasitic c=6f
XW7 p45p vss cparasitic c=6f
XW8 p45n vss cparasitic c=6f
XW9 p90p vss cparasitic c=6f
XW10 p90n vss cparasitic c=6f
XW11 p135p vss cparasitic c=6f
XW12 p135n vss cparasitic c=6f
.ends lo_core
