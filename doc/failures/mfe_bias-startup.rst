Slow start-up of the replica bias
=================================

The startup testbench at tt first gave no correct four-phase LO within 52 ns
of the start of the supply ramp. The divider did not toggle because nbias
stayed near 0.2 V, and a copy of the deck run to 130 ns gave a ready time of
57.9 ns against the limit of 50 ns.

The Vgs-over-R loop of mfe_bias left its zero-current state only through a
3 uA rhigh leak into the 0.5 pF compensation node, so nbias reached 0.54 V
after about 80 ns. A second attempt, an NMOS that pulled the mirror gates
down while nbias was low, made a latched state of its own: the start-up held
the mirrors on while the reference device pulled ref to 0.12 V in triode.

The start-up now senses pgate, which floats high only in the zero-current
state. A PMOS then drives ref directly until the loop pulls pgate down, and
turns off after that. The compensation capacitor was raised to 1 pF, because
0.5 pF rang for about 15 ns after the start. A bias-only transient with the
10 ns ramp settles nbias within 2% by 25 ns at tt, ss_hot, ss_cold and
ff_cold, and the startup testbench at tt gives 18.6 ns.
