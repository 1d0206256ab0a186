* 45 degree combiner: P0 = C, P45 = C + S (phase trim), P90 = S, P135 = S - C
.subckt combiner ocp ocn osp osn p0p p0n p45p p45n p90p p90n p135p p135n vcm vbn en ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss

* one coupled node each for C and S, shared by all four cells, 400 fF against about 110 fF of gates
XCK1 ocp kcp cap_cmim w=16u l=16u
XCK2 ocn kcn cap_cmim w=16u l=16u
XCK3 osp ksp cap_cmim w=16u l=16u
XCK4 osn ksn cap_cmim w=16u l=16u

* gate bias, 10k: the 0.5 pF nodes must settle within the wake-up time
XRB1 vcm kcp vss rppd w=0.5u l=19u
XRB2 vcm kcn vss rppd w=0.5u l=19u
XRB3 vcm ksp vss rppd w=0.5u l=19u
XRB4 vcm ksn vss rppd w=0.5u l=19u

* four cells, the three untrimmed ones held at code 8; P0 and P90 take one input and a quiet pair on vcm
Xp0 kcp kcn vcm vcm p0n p0p p0n p0p p0p p0n vbn en vss vss vss vdd vdd vdd vdd vss vdd vss scw
Xp45 kcp kcn ksp ksn p45n p45p p45n p45p p45p p45n vbn en ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss sct
Xp90 ksp ksn vcm vcm p90n p90p p90n p90p p90p p90n vbn en vss vss vss vdd vdd vdd vdd vss vdd vss scw
Xp135 ksp ksn kcn kcp p135n p135p p135n p135p p135p p135n vbn en vss vss vss vdd vdd vdd vdd vss vdd vss sct
.ends combiner
