Divider start-up after the supply ramp
======================================

A transient of the divider testbench with a 10 ns ramp on every supply and
the clock running from the start found the input common mode of the clock
buffer at only 0.84 V of its 0.96 V after 20 ns at tt, and at 0.83 V of
0.86 V after 40 ns at ss_cold. The resistive divider that sets it had about
3 kohm of source resistance against the two 1 pF DC blocks.

Its resistance was lowered to about 1 kohm, with 500 ohm per input side, which
costs 0.2 mA and 10% of the clock amplitude. The common mode is then within
3% by 20 ns at every corner.

Start-up is otherwise set by nbias. With a bench reference that settles by
10 ns, correct quadrature outputs (period within 2%, duty within 3%,
quadrature within 2 degrees, complements in place) follow from 10.5 ns at
ff_cold to 14.4 ns at ss_hot. With mfe_bias the same check gives 19.7 ns at
tt, 29.9 ns at ss_hot, 26.0 ns at ss_cold and 14.7 ns at ff_cold, which
leaves no margin at ss_hot against the 30 ns target of the divider. In each
case the outputs are correct within a few LO cycles of nbias settling, so a
faster bias start is the remedy, not a change in this cell.

These figures come from scratch copies of the divider testbench with a
supply ramp, outside sign-off.
