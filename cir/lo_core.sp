* lo core: doubler, combiner, driver and limiter, the common-centroid core
.subckt lo_core cp cn sp sn l0p l0n l45p l45n l90p l90n l135p l135n vcm vbn en ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss
Xdbl cp cn sp sn ocp ocn osp osn vcm vbn en vdd vss doubler
Xcmb ocp ocn osp osn p0p p0n p45p p45n p90p p90n p135p p135n vcm vbn en ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss combiner
Xdrv p0p p0n p45p p45n p90p p90n p135p p135n d0p d0n d45p d45n d90p d90n d135p d135n vcm vbn en vdd vss driver
Xlim d0p d0n d45p d45n d90p d90n d135p d135n l0p l0n l45p l45n l90p l90n l135p l135n vcm vbn en vdd vss limiter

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
