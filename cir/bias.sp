* bias and trim: reference mirrors, replica bias lines, the phase-trim current dac, power-down clamps, code drivers
.subckt bias iref pd pc0 pc1 pc2 pc3 gc0 gc1 gc2 gc3 vbn vbk vcm vbt vrf vb45c vb45s pdi pdb g0 g1 g2 g3 g0b g1b g2b g3b vdd vss

* reference diode on the iref pin, for the replica and dac mirrors
XMN0 iref iref fr0 vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* footers at the cell tails' density, so the ratio holds with the cells' own footers
XMF0 fr0 pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1 fr1 pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos mirror for the replica lines, 100 uA each on vcm, vrf and vbt: enough to charge their
* coupling caps within the wake-up time (95 to 110 ns on the extracted core, as at 200 uA),
* and 0.2 mA less in all than the 200 uA each that vcm and vrf took before: the 8.5 mA supply budget needs it
XMN1 vbp iref fr1 vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMP1 ncm vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP2 nbt vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP3 nrf vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* gate common mode: an sc input at its own density over 0.19 V of rppd, at half the width
* and twice the resistance (two resistors in series) for half the current
* At the slow corner the tails keep 0.27 V of vds and the combiner inputs 0.17 V under their
* cascode switches. Over 0.35 V the inputs had 0.08 V, in triode, and the phase followed the supply.
XMR1 ncm ncm scm vss sg13_lv_nmos w=8u l=0.2u ng=4 as=1.82p ad=1.52p ps=11.8u pd=9.5u
XRR1 scm mcm vss rppd w=1u l=3.6u
XRR1b mcm fcm vss rppd w=1u l=3.6u
XMF3 fcm pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; opened in power-down, when vcm is held at vdd
XRF1 ncm vcm vss rppd w=1u l=1.65u

* mixer tail gates: a tail replica at its own density plus i*r in rppd
XMR2 nbt nbt sbt vss sg13_lv_nmos w=78u l=0.25u ng=98 as=15.1p ad=14.8p ps=117u pd=115u
XRR2 sbt vss vss rppd w=1u l=3.2u
XRF2 nbt vbt vss rppd w=1u l=1.65u

* quad gate common mode: one quad finger at its density over 0.32 V of rppd, halved as vcm's
XMR3 nrf nrf srf vss sg13_lv_nmos w=12.5u l=0.13u ng=4 as=2.85p ad=2.38p ps=17.5u pd=14u
XRR3 srf mrf vss rppd w=1u l=5.9u
XRR3b mrf frf vss rppd w=1u l=5.9u
XMF4 frf pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRF3 nrf vrf vss rppd w=1u l=1.65u

* cell tail lines and phase-trim dac
* A copy of the reference diode sets a pMOS unit of 1/2 um near 0.68 uA. Every cell tail line
* takes its current from these units into an nMOS diode, so all lines see the same pMOS vds.
XMN2 vbd iref fr2 vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMF2 fr2 pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD0 vbd vbd vdd vdd sg13_lv_pmos w=74u l=2u ng=74 as=14.36p ad=14.06p ps=104.7u pd=102.1u

* vbn, every tail outside the combiner, 70 units
XMDN vbn vbd vdd vdd sg13_lv_pmos w=70u l=2u ng=70 as=13.6p ad=13.3p ps=99.2u pd=96.6u
XMRN vbn vbn frn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMFN frn pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vbk, the combiner tails, 70 units into a diode of their long units
XMDK vbk vbd vdd vdd sg13_lv_pmos w=70u l=2u ng=70 as=13.6p ad=13.3p ps=99.2u pd=96.6u
XMRK vbk vbk frk vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMFK frk pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vb45c and vb45s, the P45 tails: a code moves one unit of 140 between them, 0.6 degree
* the C base is 3.15 units above the S base, 1.7 codes, which centres the drawn core at code 8:
* its sum cells lag its single-phase cells by about 0.5 degree at 1.2 GHz
XMDC vb45c vbd vdd vdd sg13_lv_pmos w=64.2u l=2u ng=63 as=12.35p ad=12.35p ps=90.0u pd=90.0u
XMDS vb45s vbd vdd vdd sg13_lv_pmos w=61.05u l=2u ng=63 as=11.74p ad=11.74p ps=85.6u pd=85.6u
XMRC vb45c vb45c frc vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMRS vb45s vb45s frs vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMFC frc pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFS frs pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.3 pF on each line against the 2.4 GHz that the tails' drains couple back
XCC1 vb45c vss cap_cmim w=14u l=14u
XCS1 vb45s vss cap_cmim w=14u l=14u

* bit k: 2^k units, to the S diode when the bit is set
XMD1 d0 vbd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 d1 vbd vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMD3 d2 vbd vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD4 d3 vbd vdd vdd sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XSS0 vb45s ph0b d0 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSC0 vb45c ph0 d0 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSS1 vb45s ph1b d1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSC1 vb45c ph1 d1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSS2 vb45s ph2b d2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSC2 vb45c ph2 d2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSS3 vb45s ph3b d3 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSC3 vb45c ph3 d3 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* power-down clamps: iref held at vss (its source stays on), mirror lines cut, tail lines grounded
* vcm and vrf go to vdd instead, so every coupling cap rests with both plates near vdd and wakes charged
XMC0 iref pdi vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMC1 vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 vcm pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3 vbt pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4 vrf pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC9 vbk pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC8 vbn pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5 vbd pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC6 vb45c pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC7 vb45s pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down buffer
XNpd1 pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPpd1 pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNpd2 pdi pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPpd2 pdi pdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* code drivers, true and complement for the steering switches
XNp0a ph0b pc0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPp0a ph0b pc0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp0b ph0 ph0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPp0b ph0 ph0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp1a ph1b pc1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPp1a ph1b pc1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp1b ph1 ph1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPp1b ph1 ph1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp2a ph2b pc2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPp2a ph2b pc2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp2b ph2 ph2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPp2b ph2 ph2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp3a ph3b pc3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPp3a ph3b pc3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp3b ph3 ph3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPp3b ph3 ph3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg0a g0b gc0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg0a g0b gc0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg0b g0 g0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg0b g0 g0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg1a g1b gc1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg1a g1b gc1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg1b g1 g1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg1b g1 g1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg2a g2b gc2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg2a g2b gc2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg2b g2 g2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg2b g2 g2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg3a g3b gc3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg3a g3b gc3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg3b g3 g3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg3b g3 g3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XW1 iref vss cparasitic c=20f
XW2 vcm vss cparasitic c=20f
XW3 vbt vss cparasitic c=10f
XW4 vrf vss cparasitic c=10f
XW7 vbn vss cparasitic c=20f
XW8 vbk vss cparasitic c=10f
XW5 vb45c vss cparasitic c=10f
XW6 vb45s vss cparasitic c=10f
.ends bias
