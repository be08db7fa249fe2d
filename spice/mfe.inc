* ============================================================================
* mfe.inc  every cell of the IP, for a user's own deck
* ============================================================================
* The kit's models are left to the deck, which picks the corner.
*
* ngspice looks for a relative .include in the current folder and in the
* deck's folder before the folder of this file. Keep files of these names
* out of both, or ngspice takes them in place of the IP's own.

* leaf cells
.include mfe_switch.spice
.include mfe_pulse.spice
.include mfe_divider.spice
.include mfe_bias.spice
.include mfe_tankcap.spice
.include mfe_coil.spice

* parents, mfe_core through mfe_top
.include mfe_top.spice
