Core gap at the slow, cold crossing with the high supply
========================================================

1. Failure
----------
The core driven by ideal quadrature phases overlapped its pulses at the crossing
ss_cold_high (ss, 1.32 V, -20 C). Magic's extraction as it is gave -0.89 ps against the 0 ps
of core_gap (``signoff run signoff/core.toml``, CI run of commit 209a2f4), and the loaded
extraction gave -2.94 ps in the core testbench (``make crossings`` on the tree of commit
80653e7). At the sign-off corner ss_cold, 1.08 V, the same row reads 0.59 ps.

2. Cause
--------
The gap of the chain falls as the supply rises at the slow process. In the lopath testbench
on the loaded extraction at ss_cold it is 4.15 ps with equal supplies and 1.84 ps with
vddlo 0.12 V high (CI run of commit 209a2f4). The whole LO path, with the divider and its
converters in place of the ideal phases, keeps 1.06 ps at ss_cold_high. The share of each
stage in the fall was not measured.

3. Fix and what is left
-----------------------
No fix was made. A wider nominal gap would take the window at ss_hot and ss_cold, 21.56%,
under the 21.5% of lo_window. The crossing is kept as a corner of core_gap and the row is
listed in signoff/pending. No trial against it has been run yet.
