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
* 21 um on the converter output. The P/N ratio of this stage sets the duty
* of the buffered phase, and so the pulse gap, at about 3.5 ps per um of
* PMOS at tt and 8 ps at ss_cold.
Xp1 mid a vdd vdd sg13_lv_pmos w=10.25u  l=0.13u ng=5
Xn1 mid a vss vss sg13_lv_nmos w=11u     l=0.13u ng=5

* fan-out of about 3.5 into two NAND inputs and 80 fF of ring wire
Xp2 y mid vdd vdd sg13_lv_pmos w=40u     l=0.13u ng=20
Xn2 y mid vss vss sg13_lv_nmos w=36u     l=0.13u ng=18
.ends mfe_pulse_buffer

* ----------------------------------------------------------------------------
* AND gate and last driver stage
* ----------------------------------------------------------------------------
* Input a is the phase whose rising edge starts the pulse. It sits at the top
* of the stack, next to the output.
.subckt mfe_pulse_and a b y vdd vss
* NAND2. The stack falls slower at ss and -20 C than the PMOS rises, so the
* gap grows with the slow corners. The wide PMOS and the PMOS-light buffer
* input share that tracking between them, and the gap moves by under 1 ps
* from tt to ss_cold on the loaded extraction.
Xpa nand a vdd vdd sg13_lv_pmos w=98u     l=0.13u ng=49
Xpb nand b vdd vdd sg13_lv_pmos w=98u     l=0.13u ng=49
Xna nand a mid vss sg13_lv_nmos w=40u     l=0.13u ng=20
Xnb mid  b vss vss sg13_lv_nmos w=40u     l=0.13u ng=20

* switch gate driver, fan-out of about one into the 175 um gate with the
* PDK's layout allowance and 80 fF of gate line, for 25 ps edges at tt.
* It is no wider because LO power at tt is spent, and 15% less let the
* pulse collapse at ss_cold.
Xpy y nand vdd vdd sg13_lv_pmos w=116u    l=0.13u ng=58
Xny y nand vss vss sg13_lv_nmos w=58u     l=0.13u ng=29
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
