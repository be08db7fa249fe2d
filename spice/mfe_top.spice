* ============================================================================
* mfe_top.spice  mixer-first front end, whole IP
* ============================================================================
* The leaf cells are supplied by the sign-off configuration. This file holds
* the parents: mfe_core, the RF input, the bias, the IF ports and mfe_top.
.include mfe_core.spice

* ----------------------------------------------------------------------------
* RF input network
* ----------------------------------------------------------------------------
.subckt mfe_rfin rf rfc vcmw vss

* 18 pF DC block, 2.5 ohm at 3.5 GHz in series with the 50 ohm source. Its
* bottom plate faces the pad, so its 80 fF to the substrate (Metal5 under
* 110 um x 110 um) loads the source and not the switch node.
Xcrf   rfi   rf    cap_cmim w=110u l=110u
Cbrf   rf    vss   80f
* 20 kohm feed of vcm, 0.25% of the 50 ohm source in parallel
Xrrf   vcmw  rfi   vss rhigh w=0.5u l=6.8u b=0

* RF trunk, 60 um of 10 um TopMetal1 from the DC block to the core
Rwrf   rfi   rfc   0.11
Cwrf   rfc   vss   15f
.ends mfe_rfin

* ----------------------------------------------------------------------------
* Common-mode bias
* ----------------------------------------------------------------------------
.subckt mfe_vcm vcmw nbias vdd vddlo vss

Xbias  vcm   nbias vdd vddlo vss mfe_bias
* 10 pF on vcm keeps the follower's output quiet against the gate kick-back
Xcvcm  vcm   vss   cap_cmim w=81.6u l=81.6u

* vcm, 300 um of minimum Metal2 to the feed resistors
Rwvcm  vcm   vcmw  53
Cwvcm  vcmw  vss   30f
.ends mfe_vcm

* ----------------------------------------------------------------------------
* IF port: lines from the core and the tank
* ----------------------------------------------------------------------------
.subckt mfe_ifport corep coren p n t0 t1 t2 t3 t4 vcmw vss

* IF lines, 100 um of 6 um TopMetal2 from the core to the tank
Rwp    corep p     0.18
Rwn    coren n     0.18
Cwp    corep vss   12f
Cwn    coren vss   12f

* tank
* 34 pF on the centre tap keeps each node under 50 ohm of common-mode
* impedance at the n = 2 alias, 0.3 GHz. The 5 kohm feed sets the IF nodes
* to vcm.
Xbank  p     n     t0 t1 t2 t3 t4 vss mfe_tankcap
Xcoil  p     n     ct   mfe_coil
Xct    ct    vss   cap_cmim w=150u l=150u
Xrct   vcmw  ct    vss rhigh w=1u l=3.3u b=0
.ends mfe_ifport

* ----------------------------------------------------------------------------
* Whole IP
* ----------------------------------------------------------------------------
.subckt mfe_top rf ckp ckn ifip ifin ifqp ifqn t0 t1 t2 t3 t4 vdd vddlo vss

* RF input and bias
Xrfin  rf    rfc   vcmw vss mfe_rfin
Xvcm   vcmw  nbias vdd vddlo vss mfe_vcm

* clock input
* 1 pF DC blocks, 42 ohm at 3.8 GHz; the divider sets its own input level
Xcckp  ckp   ckpi  cap_cmim w=25.8u l=25.8u
Xcckn  ckn   ckni  cap_cmim w=25.8u l=25.8u

* LO path and switches
Xdiv   ckpi  ckni  ip in qp qn nbias vddlo vss mfe_divider
Xcore  rfc   if0   if1  if2  if3  ipc inc qpc qnc vddlo vss mfe_core

* phase lines, 40 um of 0.5 um Metal2 from the divider to the core
Rwip   ip    ipc   7
Rwin   in    inc   7
Rwqp   qp    qpc   7
Rwqn   qn    qnc   7
Cwip   ipc   vss   5f
Cwin   inc   vss   5f
Cwqp   qpc   vss   5f
Cwqn   qnc   vss   5f

* I and Q ports
Xifi   if0   if2   ifip ifin t0 t1 t2 t3 t4 vcmw vss mfe_ifport
Xifq   if1   if3   ifqp ifqn t0 t1 t2 t3 t4 vcmw vss mfe_ifport

* supply decoupling
* The drivers take about 8 pC from vddlo every LO cycle, which a bond wire
* can't deliver, so 200 pF holds each pulse's droop near 10 mV.
Xdlo1  vddlo vss   cap_cmim w=258u l=258u
Xdlo2  vddlo vss   cap_cmim w=258u l=258u
* 20 pF on vdd for the bias and the bank switch gates
Xdvdd  vdd   vss   cap_cmim w=115u l=115u
.ends mfe_top
