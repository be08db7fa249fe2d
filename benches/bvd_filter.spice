* ============================================================================
* bvd_filter.spice  balanced BVD ladder, acoustic filter bench model
* ============================================================================
* Four ladder positions for 200 ohm differential, shunt first at ip and in.
* Each series position is split into two equal halves, one in each line, with
* half the impedance of the unbalanced resonator. Series resonance 1.5999 GHz
* on the series positions and 1.4732 GHz on the shunt ones, Cm/C0 0.1795,
* Q 268.6.
*
* The shunt resonator faces the IF port on purpose. Near 1.6 GHz it looks like
* a parallel LC, so the phase of tank and filter together falls with frequency
* and the trim target moves the code in the expected sense.
.subckt bvd_filter ip in op on

* shunt 1
Lm1  ip  m1   34.72n
Cm1  m1  r1   336.1f
Rm1  r1  in   1.197
C01  ip  in   1.873p

* series 2, p line
Lm2p ip  m2p  408.6n
Cm2p m2p r2p  24.22f
Rm2p r2p a2p  15.29
C02p ip  a2p  135.0f

* series 2, n line
Lm2n in  m2n  408.6n
Cm2n m2n r2n  24.22f
Rm2n r2n a2n  15.29
C02n in  a2n  135.0f

* shunt 3
Lm3  a2p m3   22.40n
Cm3  m3  r3   521.0f
Rm3  r3  a2n  0.7721
C03  a2p a2n  2.903p

* series 4, p line
Lm4p a2p m4p  245.5n
Cm4p m4p r4p  40.31f
Rm4p r4p op   9.189
C04p a2p op   224.6f

* series 4, n line
Lm4n a2n m4n  245.5n
Cm4n m4n r4n  40.31f
Rm4n r4n on   9.189
C04n a2n on   224.6f

* DC paths for the floating inner nodes, far above every reactance here
Rdc4p a2p op  100meg
Rdc4n a2n on  100meg
.ends bvd_filter
