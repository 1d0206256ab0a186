* 45 degree combiner: P0 = C, P45 = C + S (phase trim), P90 = S, P135 = S - C
.subckt combiner ocp ocn osp osn p0p p0n p45p p45n p90p p90n p135p p135n vcm vbn en ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss

* shared coupling of C and S onto the P45 and P135 gates, 200 fF against two 28 fF gates
XCK1 ocp kcp cap_cmim w=11.5u l=11.5u
XCK2 ocn kcn cap_cmim w=11.5u l=11.5u
XCK3 osp ksp cap_cmim w=11.5u l=11.5u
XCK4 osn ksn cap_cmim w=11.5u l=11.5u

* gain dividers for P0 and P90, 141 fF over 59 fF plus two gates
XCG1 ocp g0p cap_cmim w=9.7u l=9.7u
XCG2 ocn g0n cap_cmim w=9.7u l=9.7u
XCG3 osp g90p cap_cmim w=9.7u l=9.7u
XCG4 osn g90n cap_cmim w=9.7u l=9.7u
XCH1 g0p vss cap_cmim w=6.2u l=6.2u
XCH2 g0n vss cap_cmim w=6.2u l=6.2u
XCH3 g90p vss cap_cmim w=6.2u l=6.2u
XCH4 g90n vss cap_cmim w=6.2u l=6.2u

* gate bias, 40k
XRB1 vcm kcp vss rppd w=0.5u l=76u
XRB2 vcm kcn vss rppd w=0.5u l=76u
XRB3 vcm ksp vss rppd w=0.5u l=76u
XRB4 vcm ksn vss rppd w=0.5u l=76u
XRB5 vcm g0p vss rppd w=0.5u l=76u
XRB6 vcm g0n vss rppd w=0.5u l=76u
XRB7 vcm g90p vss rppd w=0.5u l=76u
XRB8 vcm g90n vss rppd w=0.5u l=76u

* four cells, the three untrimmed ones held at code 8
Xp0 g0p g0n g0p g0n p0n p0p p0n p0p p0p p0n vbn en vss vss vss vdd vdd vdd vdd vss vdd vss sct
Xp45 kcp kcn ksp ksn p45n p45p p45n p45p p45p p45n vbn en ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss sct
Xp90 g90p g90n g90p g90n p90n p90p p90n p90p p90p p90n vbn en vss vss vss vdd vdd vdd vdd vss vdd vss sct
Xp135 ksp ksn kcn kcp p135n p135p p135n p135p p135p p135n vbn en vss vss vss vdd vdd vdd vdd vss vdd vss sct
.ends combiner
