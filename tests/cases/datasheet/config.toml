# ============================================================================
# config.toml  project rows of the datasheet test
# ============================================================================
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name   = "r_sw_window"
figure = "switch.r_sw_ohm"
min    = 5.5
max    = 9
unit   = "ohm"
about  = "Switch on-resistance | supplies equal"

[[spec]]
name   = "conv_loss_supplies_apart"
figure = "frontend.conv_loss_db"
max    = 10
unit   = "dB"
at     = {vdd_offset = 0.12}
about  = "Conversion loss with vdd 0.12 V above vddlo"

[[spec]]
name    = "lo_gap_mismatch_ff"
figure  = "lopath.gap_ps"
min     = 0
unit    = "ps"
samples = 2
about   = "Least LO gap under mismatch"

[[spec]]
name   = "lo_window"
figure = "lopath.window_pct"
min    = 20.5
unit   = "%"
about  = "Share of the LO period above the conduction level"
