# ============================================================================
# mfe_ctrl.sdc  timing constraints of the trim register
# ============================================================================
current_design mfe_ctrl

# ----------------------------------------------------------------------------
# Bus timing at the pins
# ----------------------------------------------------------------------------
set sclk_period 20.0
set sdi_setup   5.0
set sdi_hold    5.0
set csn_lead    10.0
set csn_lag     10.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name sclk -period $sclk_period [get_ports sclk]

# csn clocks the holding stage. As a clock it gets the period of sclk, with
# its rising edge csn_lag after a rising edge of sclk, so that the transfer
# from the shift stage is timed against the shortest lag of a frame.
create_clock -name csn -period $sclk_period \
  -waveform [list $csn_lag [expr {$csn_lag + $sclk_period / 2}]] [get_ports csn]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock sclk -max [expr {$sclk_period - $sdi_setup}] [get_ports sdi]
set_input_delay -clock sclk -min $sdi_hold [get_ports sdi]

# csn is also the shift enable, a data input of the sclk registers. It falls
# csn_lead ahead of the first rising edge of sclk and rises csn_lag after the
# last one.
set_input_delay -clock sclk -max [expr {$sclk_period - $csn_lead}] [get_ports csn]
set_input_delay -clock sclk -min $csn_lag [get_ports csn]

# With propagated clocks the csn clock also reaches the shift enable as data,
# launched on the falling edge of its stand-in waveform. That launch is cut,
# because the input delays above time the enable against the real frame.
set_false_path -from [get_clocks csn] -to [get_clocks sclk]

# rst_n is asynchronous and released while the bus is idle, so only its
# delay to the registers is bounded, with no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# trim sets static analog trims. Only its settling after csn high is bounded.
set_max_delay 10.0 -to [get_ports {trim[*]}]

# ----------------------------------------------------------------------------
# Limits and derates
# ----------------------------------------------------------------------------
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
