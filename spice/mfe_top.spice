* ============================================================================
* mfe_top.spice  mixer-first front end, whole IP
* ============================================================================
* The leaf cells are supplied by the sign-off configuration. This file holds
* the parents mfe_core and mfe_top.
.include spice/mfe_core.spice

.subckt mfe_top rf ckp ckn ifip ifin ifqp ifqn t0 t1 t2 t3 t4 vdd vddlo vss

* RF input
* 18 pF DC block, 2.5 ohm at 3.5 GHz in series with the 50 ohm source
Xcrf   rf    rfi   cap_cmim w=110u l=110u
* 20 kohm feed of vcm, 0.25% of the 50 ohm source in parallel
Xrrf   vcm   rfi   vss rhigh w=0.5u l=6.8u b=0

* clock input
* 1 pF DC blocks, 42 ohm at 3.8 GHz; the divider sets its own input level
Xcckp  ckp   ckpi  cap_cmim w=25.8u l=25.8u
Xcckn  ckn   ckni  cap_cmim w=25.8u l=25.8u

* bias
Xbias  vcm   nbias vdd vddlo vss mfe_bias
* 10 pF on vcm keeps the follower's output quiet against the gate kick-back
Xcvcm  vcm   vss   cap_cmim w=81.6u l=81.6u

* LO path and switches
Xdiv   ckpi  ckni  ip in qp qn nbias vddlo vss mfe_divider
Xcore  rfi   ifip  ifqp ifin ifqn ip in qp qn vddlo vss mfe_core

* I tank
* 34 pF on the centre tap keeps each node under 50 ohm of common-mode
* impedance at the n = 2 alias, 0.3 GHz. The 5 kohm feed sets the IF nodes
* to vcm.
Xbanki ifip  ifin  t0 t1 t2 t3 t4 vss mfe_tankcap
Xcoili ifip  ifin  cti  mfe_coil
Xcti   cti   vss   cap_cmim w=150u l=150u
Xrcti  vcm   cti   vss rhigh w=1u l=3.3u b=0

* Q tank
Xbankq ifqp  ifqn  t0 t1 t2 t3 t4 vss mfe_tankcap
Xcoilq ifqp  ifqn  ctq  mfe_coil
Xctq   ctq   vss   cap_cmim w=150u l=150u
Xrctq  vcm   ctq   vss rhigh w=1u l=3.3u b=0

* wire loads
* RF node, a 150 um trunk of 6 um Metal3 and Metal4 to the four switch drains,
* about 0.25 fF/um of area and fringe capacitance to the substrate
Cwrf   rfi   vss   40f
* IF nodes, 100 um of 4 um Metal3 from the switches to the tank, 0.3 fF/um
Cwifip ifip  vss   30f
Cwifin ifin  vss   30f
Cwifqp ifqp  vss   30f
Cwifqn ifqn  vss   30f
* vcm, 300 um of minimum Metal2 to the feed resistors
Cwvcm  vcm   vss   30f
.ends mfe_top
