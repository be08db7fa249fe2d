Slow rising edge at ss_hot
==========================

With a 128 um PMOS in the last stage the rising edge at the switch gates met
30 ps in the pulse testbench (28.5 ps at ss_hot) but took 30.8 ps in the lopath
testbench at ss_hot. There the replica bias lowers vcm, which adds gate charge
to the switches, and the divider outputs give the phase buffers slower edges
than the bench sources.

The last-stage PMOS was widened to 136 um and the NAND2 pull-down to 44 um. The
buffer output NMOS was widened to 36 um to restore the gap that the stronger
pull-down took away. The lopath testbench at ss_hot then gives 29.9 ps, so the
margin at that corner stays small.

The failure was shown by the lopath testbench at ss_hot (edge_ps = 30.78).
