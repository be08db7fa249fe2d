* ============================================================================
* mfe_core.spice  switch-and-driver core, the drawn cell
* ============================================================================
* The leaf cells mfe_switch and mfe_pulse are supplied by the sign-off
* configuration, so this file holds the parent alone.
.subckt mfe_core rf if0 if1 if2 if3 ip in qp qn vddlo vss
Xpulse ip in qp qn lo0 lo1 lo2 lo3 vddlo vss mfe_pulse
Xsw    rf if0 if1 if2 if3 lo0 lo1 lo2 lo3 vss mfe_switch

.ends mfe_core
