Pulse collapse in a long driver chain
=====================================

The first cut formed each 25% pulse with a small NAND2 and inverter and then
carried it through a tapered chain of two and later four inverters to the
switch gate. At ss_cold the pulse shrank at every stage, because each stage
was slower to rise than to fall and its edges were comparable to the 131.6 ps
pulse. It reached the switch gate at 0.3 V or not at all. A skew added for a
positive gap at tt made it worse at ss_hot and ss_cold.

The phases are now tapered while they are still 50% square waves, and the AND
gate (a wide NAND2 and the last inverter) is placed one stage before the switch
gate. Only two stages carry the narrow pulse.

The collapse was shown by the pulse testbench at ss_cold on the first cut
(lo0 to lo3 peaked at 0.30 V, no gap could be measured).
