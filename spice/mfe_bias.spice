* ============================================================================
* mfe_bias.spice  replica bias for switch common mode and CML tails
* ============================================================================
.subckt mfe_bias vcm nbias vdd vddlo vss

* Vgs over R reference
* The loop holds the current of Xrvgs at one Vgs of Xmvgs over the resistor.
* rppd moves 234 to 286 ohm/sq between bcs and wcs where rhigh moves 1020 to
* 1700, so the tails and the replica are not starved at ss with wcs.
Xmvgs  ref   gate  vss  vss sg13_lv_nmos w=4u  l=0.5u ng=2
Xrvgs  gate  vss   vss      rppd w=1u l=36u b=0
Xmfb   pgate ref   vss  vss sg13_lv_nmos w=2u  l=0.5u ng=1
Xmpd   pgate pgate vdd  vdd sg13_lv_pmos w=8u  l=0.5u ng=4
Xmpr   gate  pgate vdd  vdd sg13_lv_pmos w=8u  l=0.5u ng=4
Xmpl   ref   pgate vdd  vdd sg13_lv_pmos w=8u  l=0.5u ng=4

* compensation
* 1 pF on the high-impedance node sets the dominant pole. The 580 ohm in
* series adds a zero near 270 MHz, just above the unity-gain frequency at
* the cold corners. It gives more phase margin than 2 pF, without the
* slower start-up of 2 pF.
Xccomp refc  vss   cap_cmim w=25.8u l=25.8u
Xrcomp ref   refc  vss      rppd w=1u l=2u b=0

* start-up
* In the zero-current state pgate floats high, so Xmsns is off, Xrst holds
* stb low and Xmst drives ref up until Xmfb pulls pgate down. Then Xmsns lifts
* stb and Xmst is off.
Xrst   stb   vss   vss      rhigh w=0.5u l=34u b=0
Xmsns  stb   pgate vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1
Xmst   ref   stb   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* CML tail reference, 1.9 units of the loop current
Xmpt   nbias pgate vdd  vdd sg13_lv_pmos w=15u l=0.5u ng=10
Xmref  nbias nbias vss  vss sg13_lv_nmos w=4u  l=0.5u ng=2

* replica current, 1.25 units into the mirror
Xmps   nrep    pgate vdd  vdd sg13_lv_pmos w=10u  l=0.5u  ng=5

* sink mirror, 2.1 to 1
* At the slow corners vcm is near 0.1 V and Xmsink is in triode, where a
* plain mirror loses current as vcm falls. Xmcopy, half of Xmrep at about
* half its current, holds the drain of Xmnr at a copy of vcm, so the ratio
* also holds in triode. The wide mirror keeps nrep low enough for Xmps to
* stay saturated at 1.08 V.
Xmcopy nrep    vddlo vcmcopy vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmnr   vcmcopy nrep  vss  vss sg13_lv_nmos w=16u  l=1u    ng=8
Xmsink vcm     nrep  vss  vss sg13_lv_nmos w=34u  l=1u    ng=17

* switch replica follower
* Gate at vddlo, source at vcm and bulk at vss, as each switch sees them, so
* vcm sits one replica Vgs below the pulse high level. 1 um in two fingers,
* the finger of Xmcopy, at about 145 uA holds R_sw within 5.6 to 6.7 ohm
* over the corners and the supplies apart, and above 5.5 ohm at the ss
* crossing with bcs resistors.
Xmrep  vdd     vddlo vcm  vss sg13_lv_nmos w=1u   l=0.13u ng=2
.ends mfe_bias
