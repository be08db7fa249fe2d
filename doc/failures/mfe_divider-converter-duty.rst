Converter duty cycle of 59%
===========================

The first CML-to-CMOS converter gave a duty cycle of 59.3% on all four phases
at tt, with 56 ps rising and 72 ps falling edges into the pulse-block load.

The converter was a self-biased inverter (0.5 um NMOS) followed by two
inverters of 1 um and 2 um NMOS. Neither inner node reached the rails, the
inner edges took about 100 ps, and the unequal rise and fall delays added up
along the chain. The feedback resistor only centres the first stage on the
mean of the CML waveform, which rises through its load resistor more slowly
than it falls.

Each converter now has four stages with a fan-out of about three into the
two NAND2 inputs, and weak cross-coupled inverters tie each phase to its
complement, so that a rising edge is pulled onto the falling edge of the
other line. The duty cycle at tt then came within 0.5% of 50%.

The failure was shown by a scratch run of the divider testbench at tt
(duty_i_pct = 59.32).
