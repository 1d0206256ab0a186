* two-stage rc polyphase filter, 600 MHz quadrature from a differential lo
.subckt ppf lo_p lo_n cp cn sp sn vcm vss

* on-chip ac coupling, 133 ohm at 600 MHz against about 700 ohm into the filter
XCA1 lo_p ip cap_cmim w=36.5u l=36.5u
XCA2 lo_n in cap_cmim w=36.5u l=36.5u
* input common mode, 5k keeps the coupling tau near 10 ns for wake-up
XRB1 vcm ip vss rppd w=0.5u l=9.4u
XRB2 vcm in vss rppd w=0.5u l=9.4u

* stage 1, pole at 500 MHz (1k, 318 fF)
XR10 ip m0 vss rppd w=1u l=3.6u
XR11 ip m1 vss rppd w=1u l=3.6u
XR12 in m2 vss rppd w=1u l=3.6u
XR13 in m3 vss rppd w=1u l=3.6u
XC10 in m0 cap_cmim w=14.5u l=14.5u
XC11 ip m1 cap_cmim w=14.5u l=14.5u
XC12 ip m2 cap_cmim w=14.5u l=14.5u
XC13 in m3 cap_cmim w=14.5u l=14.5u

* stage 2, pole at 720 MHz (1k, 221 fF), staggered so a 20% rc spread keeps the order
* s is taken from the lagging pair, so that s = sin and c = cos
XR20 m0 cp vss rppd w=1u l=3.6u
XR21 m1 sn vss rppd w=1u l=3.6u
XR22 m2 cn vss rppd w=1u l=3.6u
XR23 m3 sp vss rppd w=1u l=3.6u
XC20 m3 cp cap_cmim w=12.1u l=12.1u
XC21 m0 sn cap_cmim w=12.1u l=12.1u
XC22 m1 cn cap_cmim w=12.1u l=12.1u
XC23 m2 sp cap_cmim w=12.1u l=12.1u

* wire loads
XW0 m0 vss cparasitic c=5f
XW1 m1 vss cparasitic c=5f
XW2 m2 vss cparasitic c=5f
XW3 m3 vss cparasitic c=5f
.ends ppf
