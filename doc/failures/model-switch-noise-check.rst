Switch noise check read nine times the thermal noise
====================================================

1. Failure
----------
The model's network deck checks each noise source against the thermal noise of its own
impedance before the model uses it. On the first network run at tt, on the schematic cells and
the extracted core, the switch check read 8.9 times 4kT g of the on switch at 1.6 GHz, while
the rhigh feed, the coil and the network at the I output all read 1.00.

2. Cause
--------
The checked switch took its source voltage from vcm through a voltage-controlled source. That
source copies the noise of the replica bias on vcm as well as its DC level, so the bias noise
appeared across the 6.5 ohm switch and was counted as channel noise. The same switch with its
source on an ideal 0.3 V supply read 1.03.

3. Fix
------
The copied vcm reaches the switch source through a noiseless 1 kohm resistor and 1 F to
ground, which keeps the DC level and removes the noise. In the sign-off run of commit 46bdce1
the check read 1.026 to 1.035 in the model and noise benches at every corner. The model scales the switch noise by this ratio, and the network deck fails its
run if any check leaves 0.8 to 1.25.
