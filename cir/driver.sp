* lo driver: two ranks of four identical gain cells between the combiner and the limiter
.subckt driver p0p p0n p45p p45n p90p p90n p135p p135n l0p l0n l45p l45n l90p l90n l135p l135n vcm vbn en vdd vss

* first rank coupling, 150 fF against a 28 fF gate
XC1 p0p k0p cap_cmim w=10u l=10u
XC2 p0n k0n cap_cmim w=10u l=10u
XC3 p45p k45p cap_cmim w=10u l=10u
XC4 p45n k45n cap_cmim w=10u l=10u
XC5 p90p k90p cap_cmim w=10u l=10u
XC6 p90n k90n cap_cmim w=10u l=10u
XC7 p135p k135p cap_cmim w=10u l=10u
XC8 p135n k135n cap_cmim w=10u l=10u

* gate bias, 20k for wake-up
XR1 vcm k0p vss rppd w=0.5u l=38u
XR2 vcm k0n vss rppd w=0.5u l=38u
XR3 vcm k45p vss rppd w=0.5u l=38u
XR4 vcm k45n vss rppd w=0.5u l=38u
XR5 vcm k90p vss rppd w=0.5u l=38u
XR6 vcm k90n vss rppd w=0.5u l=38u
XR7 vcm k135p vss rppd w=0.5u l=38u
XR8 vcm k135n vss rppd w=0.5u l=38u

* first rank
Xd0 k0p k0n e0p e0n vbn en vdd vss amp
Xd45 k45p k45n e45p e45n vbn en vdd vss amp
Xd90 k90p k90n e90p e90n vbn en vdd vss amp
Xd135 k135p k135n e135p e135n vbn en vdd vss amp

* second rank coupling, so each rank keeps its own gate bias
XC9 e0p j0p cap_cmim w=10u l=10u
XC10 e0n j0n cap_cmim w=10u l=10u
XC11 e45p j45p cap_cmim w=10u l=10u
XC12 e45n j45n cap_cmim w=10u l=10u
XC13 e90p j90p cap_cmim w=10u l=10u
XC14 e90n j90n cap_cmim w=10u l=10u
XC15 e135p j135p cap_cmim w=10u l=10u
XC16 e135n j135n cap_cmim w=10u l=10u
XR9 vcm j0p vss rppd w=0.5u l=38u
XR10 vcm j0n vss rppd w=0.5u l=38u
XR11 vcm j45p vss rppd w=0.5u l=38u
XR12 vcm j45n vss rppd w=0.5u l=38u
XR13 vcm j90p vss rppd w=0.5u l=38u
XR14 vcm j90n vss rppd w=0.5u l=38u
XR15 vcm j135p vss rppd w=0.5u l=38u
XR16 vcm j135n vss rppd w=0.5u l=38u

* second rank
Xe0 j0p j0n l0p l0n vbn en vdd vss amp
Xe45 j45p j45n l45p l45n vbn en vdd vss amp
Xe90 j90p j90n l90p l90n vbn en vdd vss amp
Xe135 j135p j135n l135p l135n vbn en vdd vss amp
.ends driver
