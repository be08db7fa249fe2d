* ============================================================================
* mfe_core.spice  switch-and-driver core with estimated wire loads
* ============================================================================
* The leaf cells mfe_switch and mfe_pulse are supplied by the sign-off
* configuration, so this file holds the parent alone.
.subckt mfe_core rf if0 if1 if2 if3 ip in qp qn vddlo vss
Xpulse ip in qp qn lo0 lo1 lo2 lo3 vddlo vss mfe_pulse
Xsw    rf if0 if1 if2 if3 lo0 lo1 lo2 lo3 vss mfe_switch

* wire loads
* Gate lines, 60 um of 2 um Metal2 from the last driver stage across the
* switch fingers, about 0.2 fF/um with fringe to the substrate and neighbours.
Cwlo0 lo0 vss 12f
Cwlo1 lo1 vss 12f
Cwlo2 lo2 vss 12f
Cwlo3 lo3 vss 12f
* Phase lines from the divider, 40 um of minimum Metal2 each.
Cwip  ip  vss 5f
Cwin  in  vss 5f
Cwqp  qp  vss 5f
Cwqn  qn  vss 5f
.ends mfe_core
