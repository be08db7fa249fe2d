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
* 24 um, a fan-out of four on the divider output
Xp1 mid a vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
Xn1 mid a vss vss sg13_lv_nmos w=10u l=0.13u ng=5

* fan-out of about three into two NAND inputs. The NMOS is the wider, so the
* output rises later than it falls. That skew sets the pulse gap, because each
* pulse starts on a rising phase and ends on a falling one.
Xp2 y mid vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16
Xn2 y mid vss vss sg13_lv_nmos w=36u l=0.13u ng=18
.ends mfe_pulse_buffer

* ----------------------------------------------------------------------------
* AND gate and last driver stage
* ----------------------------------------------------------------------------
* Input a is the phase whose rising edge starts the pulse.
.subckt mfe_pulse_and a b y vdd vss
* NAND2, stack twice the width for the pull-down into 200 um; the wide PMOS
* raise the trip point above mid-supply, which trims the pulse ends
Xpa nand a vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28
Xpb nand b vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28
Xna nand a mid vss sg13_lv_nmos w=44u l=0.13u ng=22
Xnb mid  b vss vss sg13_lv_nmos w=44u l=0.13u ng=22

* switch gate driver, 0.45 pF of gate and 12 fF of line within 30 ps at
* ss_hot; the PMOS is twice the NMOS and more because the rise is the slower
* edge once the replica bias lowers vcm
Xpy y nand vdd vdd sg13_lv_pmos w=136u l=0.13u ng=68
Xny y nand vss vss sg13_lv_nmos w=64u  l=0.13u ng=32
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
