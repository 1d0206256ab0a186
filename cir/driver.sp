* lo driver rank: four identical gain cells between the combiner and the mixer tails
.subckt driver p0p p0n p45p p45n p90p p90n p135p p135n l0p l0n l45p l45n l90p l90n l135p l135n vcm vbn en vdd vss

* coupling, 150 fF against two tied 14 fF gates
XC1 p0p k0p cap_cmim w=10u l=10u
XC2 p0n k0n cap_cmim w=10u l=10u
XC3 p45p k45p cap_cmim w=10u l=10u
XC4 p45n k45n cap_cmim w=10u l=10u
XC5 p90p k90p cap_cmim w=10u l=10u
XC6 p90n k90n cap_cmim w=10u l=10u
XC7 p135p k135p cap_cmim w=10u l=10u
XC8 p135n k135n cap_cmim w=10u l=10u

* gate bias, 40k
XR1 vcm k0p vss rppd w=0.5u l=76u
XR2 vcm k0n vss rppd w=0.5u l=76u
XR3 vcm k45p vss rppd w=0.5u l=76u
XR4 vcm k45n vss rppd w=0.5u l=76u
XR5 vcm k90p vss rppd w=0.5u l=76u
XR6 vcm k90n vss rppd w=0.5u l=76u
XR7 vcm k135p vss rppd w=0.5u l=76u
XR8 vcm k135n vss rppd w=0.5u l=76u

* gain cells, both pairs on one phase
Xd0 k0p k0n k0p k0n l0n l0p l0n l0p l0p l0n vbn en vdd vss sc
Xd45 k45p k45n k45p k45n l45n l45p l45n l45p l45p l45n vbn en vdd vss sc
Xd90 k90p k90n k90p k90n l90n l90p l90n l90p l90p l90n vbn en vdd vss sc
Xd135 k135p k135n k135p k135n l135n l135p l135n l135p l135p l135n vbn en vdd vss sc
.ends driver
