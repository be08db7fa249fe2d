* ============================================================================
* mfe_tankcap.spice  trimmed cap_cmim bank of one IF tank
* ============================================================================
.subckt mfe_tankcap p n t0 t1 t2 t3 t4 vss

* fixed part
* 2 x 310 fF, p to n, sets 1.6 GHz near code 16 with the 10 nH coil. Two
* caps in opposite sense keep the bottom plates balanced between p and n.
Xcfixp  p  n   cap_cmim w=14.38u l=14.38u
Xcfixn  n  p   cap_cmim w=14.38u l=14.38u

* bit 0
* 32 fF per side, about 14 fF differential step once the off-state
* residue is taken off. Switch width scales with the cap, so every bit
* has the same branch Q (60 at ss_hot, 89 at tt).
Xc0p    p  a0  cap_cmim w=4.58u l=4.58u
Xc0n    n  b0  cap_cmim w=4.58u l=4.58u
Xsw0    a0 t0  b0 vss sg13_lv_nmos w=9.2u l=0.13u ng=2

* bit 1, twice bit 0
Xc1p    p  a1  cap_cmim w=6.50u l=6.50u
Xc1n    n  b1  cap_cmim w=6.50u l=6.50u
Xsw1    a1 t1  b1 vss sg13_lv_nmos w=18.4u l=0.13u ng=4

* bit 2, four times bit 0
Xc2p    p  a2  cap_cmim w=9.21u l=9.21u
Xc2n    n  b2  cap_cmim w=9.21u l=9.21u
Xsw2    a2 t2  b2 vss sg13_lv_nmos w=36.8u l=0.13u ng=8

* bit 3, eight times bit 0
Xc3p    p  a3  cap_cmim w=13.05u l=13.05u
Xc3n    n  b3  cap_cmim w=13.05u l=13.05u
Xsw3    a3 t3  b3 vss sg13_lv_nmos w=73.6u l=0.13u ng=16

* bit 4, sixteen times bit 0
Xc4p    p  a4  cap_cmim w=18.48u l=18.48u
Xc4n    n  b4  cap_cmim w=18.48u l=18.48u
Xsw4    a4 t4  b4 vss sg13_lv_nmos w=147.2u l=0.13u ng=32

* switch node bias
* About 100 kohm each holds the switch nodes at vss, so an on switch sees
* the full vdd of gate drive. At that value the ten of them load the tank by
* under 2% of the coil loss.
Xra0    a0 vss vss rhigh w=0.5u l=30u b=0
Xrb0    b0 vss vss rhigh w=0.5u l=30u b=0
Xra1    a1 vss vss rhigh w=0.5u l=30u b=0
Xrb1    b1 vss vss rhigh w=0.5u l=30u b=0
Xra2    a2 vss vss rhigh w=0.5u l=30u b=0
Xrb2    b2 vss vss rhigh w=0.5u l=30u b=0
Xra3    a3 vss vss rhigh w=0.5u l=30u b=0
Xrb3    b3 vss vss rhigh w=0.5u l=30u b=0
Xra4    a4 vss vss rhigh w=0.5u l=30u b=0
Xrb4    b4 vss vss rhigh w=0.5u l=30u b=0
.ends mfe_tankcap
