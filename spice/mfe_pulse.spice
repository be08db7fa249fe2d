* ============================================================================
* mfe_pulse.spice  LO AND gates and tapered switch drivers
* ============================================================================

* ----------------------------------------------------------------------------
* AND gate, NAND2 and inverter
* ----------------------------------------------------------------------------
* Input a is the one whose rising edge starts the pulse. It drives the lower
* NMOS of the stack, so the pulse starts a little later than it ends.
.subckt mfe_pulse_and a b y vdd vss
* NAND2
Xpa nand a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xpb nand b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xnb nand b mid vss sg13_lv_nmos w=4u l=0.13u ng=2
Xna mid  a vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* inverter
Xpy y nand vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
Xny y nand vss vss sg13_lv_nmos w=5u l=0.13u ng=2
.ends mfe_pulse_and

* ----------------------------------------------------------------------------
* switch gate driver, two tapered inverters
* ----------------------------------------------------------------------------
.subckt mfe_pulse_driver a y vdd vss
Xp1 mid a vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
Xn1 mid a vss vss sg13_lv_nmos w=16u l=0.13u ng=8

Xp2 y mid vdd vdd sg13_lv_pmos w=72u l=0.13u ng=36
Xn2 y mid vss vss sg13_lv_nmos w=48u l=0.13u ng=24
.ends mfe_pulse_driver

* ----------------------------------------------------------------------------
* four LO phases
* ----------------------------------------------------------------------------
.subckt mfe_pulse ip in qp qn lo0 lo1 lo2 lo3 vddlo vss
* I leads Q by 90 degrees, so the pulses come in the order lo0, lo1, lo2, lo3.
* The first input of each gate is the edge that starts its pulse.
Xand0 ip qn and0 vddlo vss mfe_pulse_and
Xand1 qp ip and1 vddlo vss mfe_pulse_and
Xand2 in qp and2 vddlo vss mfe_pulse_and
Xand3 qn in and3 vddlo vss mfe_pulse_and

Xdrv0 and0 lo0 vddlo vss mfe_pulse_driver
Xdrv1 and1 lo1 vddlo vss mfe_pulse_driver
Xdrv2 and2 lo2 vddlo vss mfe_pulse_driver
Xdrv3 and3 lo3 vddlo vss mfe_pulse_driver
.ends mfe_pulse
