* ============================================================================
* mfe_pulse.spice  LO AND gates and tapered switch drivers
* ============================================================================

* ----------------------------------------------------------------------------
* phase buffer
* ----------------------------------------------------------------------------
* The phases are tapered up while they are still 50% square waves, and the AND
* is placed one stage before the switch gate. A 25% pulse carried through a
* longer taper shrank to nothing at ss_hot and ss_cold, because the stages of a
* lean taper have 45 to 60 ps edges there.
.subckt mfe_pulse_buffer a y vdd vss
* 29.25 um on the converter output. The PMOS sets the duty of the buffered
* phase, and so the pulse gap, at about 3.7 ps per um at tt and 7.6 ps at
* ss_cold. The gap grows about twice as fast as the delays at the slow
* corners, so it is set for 21.5% of window at ss rather than 5 ps at tt.
Xp1 mid a vdd vdd sg13_lv_pmos w=18.25u  l=0.13u ng=10
Xn1 mid a vss vss sg13_lv_nmos w=11u     l=0.13u ng=5

* fan-out of about 3 into two NAND inputs and 80 fF of ring wire. The PMOS
* is the wider because its rise starts the pulse.
Xp2 y mid vdd vdd sg13_lv_pmos w=52u     l=0.13u ng=26
Xn2 y mid vss vss sg13_lv_nmos w=36u     l=0.13u ng=18
.ends mfe_pulse_buffer

* ----------------------------------------------------------------------------
* AND gate and last driver stage
* ----------------------------------------------------------------------------
* Input a is the phase whose rising edge starts the pulse. It sits at the top
* of the stack, next to the output. Input b ends the pulse by falling.
.subckt mfe_pulse_and a b y vdd vss
* NAND2. Only Xpb pulls the output up, when b falls at the end of the pulse.
* Input a falls a quarter period later, when the output is already high, so
* Xpa only holds that level. It is kept small to unload the phase buffers
* and the NAND output.
Xpa nand a vdd vdd sg13_lv_pmos w=6u      l=0.13u ng=3

* pulse end, about 50 ps at ss_hot into the driver
Xpb nand b vdd vdd sg13_lv_pmos w=84u     l=0.13u ng=42

* pulse start, 28 um effective
Xna nand a mid vss sg13_lv_nmos w=56u     l=0.13u ng=28
Xnb mid  b vss vss sg13_lv_nmos w=56u     l=0.13u ng=28

* switch gate driver, fan-out of about one into the 175 um gate with the
* PDK's layout allowance and 80 fF of gate line. The NMOS is wide for a sharp
* fall, which keeps the window at ss above 21.5% for the gap set above.
Xpy y nand vdd vdd sg13_lv_pmos w=112u    l=0.13u ng=56
Xny y nand vss vss sg13_lv_nmos w=72u     l=0.13u ng=36
.ends mfe_pulse_and

* ----------------------------------------------------------------------------
* four LO phases
* ----------------------------------------------------------------------------
.subckt mfe_pulse ip in qp qn lo0 lo1 lo2 lo3 vddlo vss
Xbip ip bip vddlo vss mfe_pulse_buffer
Xbin in bin vddlo vss mfe_pulse_buffer
Xbqp qp bqp vddlo vss mfe_pulse_buffer
Xbqn qn bqn vddlo vss mfe_pulse_buffer

* I leads Q by 90 degrees, so the pulses come in the order lo0, lo1, lo2, lo3
* (lo0 = I&Qb, lo1 = I&Q, lo2 = Ib&Q, lo3 = Ib&Qb).
Xand0 bip bqn lo0 vddlo vss mfe_pulse_and
Xand1 bqp bip lo1 vddlo vss mfe_pulse_and
Xand2 bin bqp lo2 vddlo vss mfe_pulse_and
Xand3 bqn bin lo3 vddlo vss mfe_pulse_and
.ends mfe_pulse
