* lo core: doubler and combiner, the common-centroid core
.subckt lo_core cp cn sp sn p0p p0n p45p p45n p90p p90n p135p p135n vcm vbn ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss
Xdbl cp cn sp sn ocp ocn osp osn vcm vbn vdd vss doubler
Xcmb ocp ocn osp osn p0p p0n p45p p45n p90p p90n p135p p135n vcm vbn ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss combiner

* wire loads on the 1.2 GHz lines
XW1 ocp vss cparasitic c=8f
XW2 ocn vss cparasitic c=8f
XW3 osp vss cparasitic c=8f
XW4 osn vss cparasitic c=8f
.ends lo_core
