* limiter rank: four limiting cells, ac coupled from the driver rank
.subckt limiter p0p p0n p45p p45n p90p p90n p135p p135n l0p l0n l45p l45n l90p l90n l135p l135n vcm vbn en vdd vss

* coupling, 150 fF against a 30 fF gate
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

* limiting cells
Xl0 k0p k0n l0p l0n vbn en vdd vss lim
Xl45 k45p k45n l45p l45n vbn en vdd vss lim
Xl90 k90p k90n l90p l90n vbn en vdd vss lim
Xl135 k135p k135n l135p l135n vbn en vdd vss lim
.ends limiter
