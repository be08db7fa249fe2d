Simulation cost of the extracted core
=====================================

1. Failure
----------
Magic lists every gate finger of the drawn core as a device of its own, so the extracted
core holds 1,292 transistors against 44 in the schematic. The lopath testbench at tt took
about 13 minutes instead of 40 seconds, and the core testbench about 4 minutes per corner
instead of 6 seconds. The frontend, match and blocker testbenches would then have exceeded
the 20-minute longest run and the 150 CPU minutes of CI.

2. Fix
------
``make extract`` writes Magic's extraction and then merges, with ``python3 -m mfe.fingers``,
the fingers that share model, length, gate, bulk and channel nets into one device with the
summed width, junction areas and perimeters and ng set to the finger count. Every capacitor
is kept. The merged netlist has the 44 devices of the schematic, and signoff/mixer.toml names
it as the extracted view of mfe_core. The lopath testbench at tt then takes 42 seconds. Each
merged device takes a single mismatch draw, as in the schematic.

3. Wiring resistance of the core
--------------------------------
The extraction holds capacitance only. The resistance of the core's own signal wiring was
estimated from the drawn widths and lengths, with 0.110 ohm per square on Metal1, 0.088 on
Metal2 to Metal5 and 0.018 on TopMetal1, and is not simulated. From the rf pin to the far
switch unit and from the switch to its IF pin it is 0.12 ohm for the centre switch and
0.36 ohm for the outer one, against a switch of about 7 ohm. Each gate line is about
160 um of Metal4 and about 5 ohm from its driver to the far unit, which with 0.45 pF of gate
delays the far unit by about 2 ps.
