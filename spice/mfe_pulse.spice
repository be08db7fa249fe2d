* ============================================================================
* mfe_pulse.spice  LO AND gates and tapered switch drivers
* ============================================================================

* ----------------------------------------------------------------------------
* phase buffer
* ----------------------------------------------------------------------------
* The phases are tapered up while they are still 50% square waves, and the AND
* is placed one stage before the switch gate. A 25% pulse carried through a
* longer chain shrank to nothing at ss_hot and ss_cold.
.subckt mfe_pulse_buffer a y vdd vss
* 30 um, a fan-out of about four on the divider output
Xp1 mid a vdd vdd sg13_lv_pmos w=14.6u l=0.13u ng=7
Xn1 mid a vss vss sg13_lv_nmos w=15.1u l=0.13u ng=8

* fan-out of about four into two NAND inputs. Every pulse starts on a rising
* phase and ends on a falling one, so the rise-fall skew of this stage moves
* the pulse gap by about 2 ps per um of width at tt and 5 ps at ss_cold.
Xp2 y mid vdd vdd sg13_lv_pmos w=31.8u l=0.13u ng=16
Xn2 y mid vss vss sg13_lv_nmos w=28.2u l=0.13u ng=14
.ends mfe_pulse_buffer

* ----------------------------------------------------------------------------
* AND gate and last driver stage
* ----------------------------------------------------------------------------
* Input a is the phase whose rising edge starts the pulse. It sits at the top
* of the stack, next to the output.
.subckt mfe_pulse_and a b y vdd vss
* NAND2. The stack is the slow edge at ss and -20 C, where it alone grew the
* gap from 12 to 35 ps; at 56.5 um it matches the PMOS rise closely enough
* that the gap moves by only 5 ps between tt and ss_cold.
Xpa nand a vdd vdd sg13_lv_pmos w=85.5u l=0.13u ng=43
Xpb nand b vdd vdd sg13_lv_pmos w=85.5u l=0.13u ng=43
Xna nand a mid vss sg13_lv_nmos w=56.5u l=0.13u ng=28
Xnb mid  b vss vss sg13_lv_nmos w=56.5u l=0.13u ng=28

* switch gate driver, 0.45 pF of gate and about 85 fF of gate line. A wider
* PMOS shrinks the gap at tt more than twice as fast as at ss_cold, which
* sets its width for about 9 ps of gap at tt against the 30-sample mismatch.
Xpy y nand vdd vdd sg13_lv_pmos w=75u   l=0.13u ng=38
Xny y nand vss vss sg13_lv_nmos w=55.8u l=0.13u ng=28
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
