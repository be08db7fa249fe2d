Converter outputs stuck at the slow corners
===========================================

With the four-stage converter in place, the divider testbench found no
rising edge on ip after 10 ns at ss_hot and at ss_cold, although both latches
divided.

At ss_hot the complement ties sat on the outputs of the second inverter,
whose input swung only 0.17 V around its trip point. The ties, driven from
full-swing nodes, held both lines against it. The ties were moved to the
full-swing taper nodes and the self-biased stage was doubled to 1 um NMOS,
which restored its gain at 1.9 GHz.

At ss_cold the outputs toggled between 0.17 V and 1.11 V only. The latch
swing of 0.38 V, centred on a trip point near 0.54 V at 1.08 V, left both
devices of the self-biased inverters in weak inversion, because Vtn + |Vtp|
is close to the supply there. A CML output buffer with 0.55 V of swing
(5 x nbias, 1.5 kohm) was added between each latch and its two converters.
All four corners then pass, with duty cycles of 50.0 to 50.6%.

The failures were shown by scratch runs of the divider testbench at ss_hot
and ss_cold ("error: ip does not toggle").
