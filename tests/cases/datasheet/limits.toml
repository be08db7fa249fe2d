# ============================================================================
# limits.toml  locked rows of the datasheet test
# ============================================================================
[[spec]]
name   = "conv_loss"
figure = "frontend.conv_loss_db"
max    = 10
unit   = "dB"
about  = "Conversion loss, 3.5 GHz to the I output"

[[spec]]
name    = "quadrature_typical"
figure  = "frontend.iq_irr_db"
min     = 25
unit    = "dB"
corners = ["tt"]
about   = "I/Q quadrature of the converted tone"

[[spec]]
name   = "quadrature"
figure = "frontend.iq_irr_db"
min    = 25
unit   = "dB"
about  = "I/Q quadrature of the converted tone"

[[spec]]
name   = "nf_85c"
figure = "noise.nf_db"
max    = 11
unit   = "dB"
about  = "SSB noise figure at 85 C"

[[spec]]
name    = "blocker_65m"
figure  = "blocker65.b1db_dbm"
min     = -8
unit    = "dBm"
stretch = true
about   = "Blocker power for 1 dB desensitization, 65 MHz offset"

[[spec]]
name   = "ctrl_bench"
figure = "ctrl_bench.failures"
max    = 0
about  = "Failed checks of the logic bench"
