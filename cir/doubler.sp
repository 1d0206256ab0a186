* squaring-difference doubler: C = c^2 - s^2, S = ((c+s)^2 - (c-s)^2)/2, 600 MHz in, 1.2 GHz out
.subckt doubler cp cn sp sn ocp ocn osp osn vcm vbn en vdd vss

* sum and difference inputs, 49 fF over a gate and about 20 fF of wiring
XCS1 cp asxp cap_cmim w=5.7u l=5.7u
XCS2 cn asxn cap_cmim w=5.7u l=5.7u
XCS3 sp asyp cap_cmim w=5.7u l=5.7u
XCS4 sn asyn cap_cmim w=5.7u l=5.7u
XCD1 cp adxp cap_cmim w=5.7u l=5.7u
XCD2 cn adxn cap_cmim w=5.7u l=5.7u
XCD3 sn adyp cap_cmim w=5.7u l=5.7u
XCD4 sp adyn cap_cmim w=5.7u l=5.7u

* gain stage dividers, 44 fF over two gates and about 25 fF of wiring, trimmed for equal C and S
XCG1 cp agcp cap_cmim w=5.4u l=5.4u
XCG2 cn agcn cap_cmim w=5.4u l=5.4u
XCG3 sp agsp cap_cmim w=5.4u l=5.4u
XCG4 sn agsn cap_cmim w=5.4u l=5.4u

* first-rank gate bias, 40k for a 47 MHz corner
XRA1 vcm asxp vss rppd w=0.5u l=76u
XRA2 vcm asxn vss rppd w=0.5u l=76u
XRA3 vcm asyp vss rppd w=0.5u l=76u
XRA4 vcm asyn vss rppd w=0.5u l=76u
XRA5 vcm adxp vss rppd w=0.5u l=76u
XRA6 vcm adxn vss rppd w=0.5u l=76u
XRA7 vcm adyp vss rppd w=0.5u l=76u
XRA8 vcm adyn vss rppd w=0.5u l=76u
XRA9 vcm agcp vss rppd w=0.5u l=76u
XRA10 vcm agcn vss rppd w=0.5u l=76u
XRA11 vcm agsp vss rppd w=0.5u l=76u
XRA12 vcm agsn vss rppd w=0.5u l=76u

* first rank at half current: gain on c and s, sum c+s, difference c-s
Xgc agcp agcn agcp agcn c1n c1p c1n c1p c1p c1n vbn en vdd vss sch
Xgs agsp agsn agsp agsn s1n s1p s1n s1p s1p s1n vbn en vdd vss sch
Xsum asxp asxn asyp asyn a1n a1p a1n a1p a1p a1n vbn en vdd vss sch
Xdif adxp adxn adyp adyn d1n d1p d1n d1p d1p d1n vbn en vdd vss sch

* squarer coupling, 180 fF against one 14 fF gate and its wiring
XCQ1 c1p qcxp cap_cmim w=11u l=11u
XCQ2 c1n qcxn cap_cmim w=11u l=11u
XCQ3 s1p qcyp cap_cmim w=11u l=11u
XCQ4 s1n qcyn cap_cmim w=11u l=11u
XCQ5 a1p qsxp cap_cmim w=11u l=11u
XCQ6 a1n qsxn cap_cmim w=11u l=11u
XCQ7 d1p qsyp cap_cmim w=11u l=11u
XCQ8 d1n qsyn cap_cmim w=11u l=11u
XRQ1 vcm qcxp vss rppd w=0.5u l=76u
XRQ2 vcm qcxn vss rppd w=0.5u l=76u
XRQ3 vcm qcyp vss rppd w=0.5u l=76u
XRQ4 vcm qcyn vss rppd w=0.5u l=76u
XRQ5 vcm qsxp vss rppd w=0.5u l=76u
XRQ6 vcm qsxn vss rppd w=0.5u l=76u
XRQ7 vcm qsyp vss rppd w=0.5u l=76u
XRQ8 vcm qsyn vss rppd w=0.5u l=76u

* squarers: x drains to the negative output, y drains to the positive
Xsqc qcxp qcxn qcyp qcyn ocn ocn ocp ocp ocp ocn vbn en vdd vss sc
Xsqs qsxp qsxn qsyp qsyn osn osn osp osp osp osn vbn en vdd vss sc
.ends doubler
