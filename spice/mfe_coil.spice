* ============================================================================
* mfe_coil.spice  centre-tapped IF coil, lumped model
* ============================================================================
* Derived values
*   differential inductance  10 nH = 2 Lhalf (1 + k)
*   coupling k               0.8
*   half inductance          Lhalf = 10 nH / 3.6           = 2.7778 nH
*   half series resistance   2 pi 1.6 GHz x 5 nH / 13      = 3.8666 ohm
*   common-mode inductance   Lhalf (1 - k), seen per node  = 0.5556 nH
.subckt mfe_coil p n ct
* p half
Lhalfp p  rp 2.7778n
Rhalfp rp ct 3.8666

* n half
Lhalfn ct rn 2.7778n
Rhalfn rn n  3.8666

* Both halves are wound in the same sense, so a differential current adds
* the fluxes and a common-mode current cancels them.
Kcoil  Lhalfp Lhalfn 0.8
.ends mfe_coil
