Filter model without a DC path
==============================

1. Failure
----------
The operating point of the filter testbench did not converge. ngspice reported a singular
matrix at ``xbvd.m3p``, gmin and source stepping failed, and the run fell back to a transient
operating point.

2. Cause
--------
The inner nodes between the first series resonators and the shunt resonator (``a1p``, ``a1n``
and the nodes behind them) reach the rest of the circuit through capacitors only.

3. Fix
------
A 100 Mohm resistor is placed across each first series half (``Rdc1p``, ``Rdc1n``). It holds
those nodes at the DC level of the input and carries no current, because no other DC path
leaves them. Its admittance is far below that of every reactance in the passband.

4. Run
------
The first run of the filter testbench at tt, before the resistors were added. The same run
afterwards converges without a warning, with unchanged figures.
