# ============================================================================
# timing.tcl  one-corner timing of the routed trim register
# ============================================================================
set corner $::env(MFE_CORNER)
set out    $::env(MFE_OUT)
set scale  $::env(MFE_RC_SCALE)

read_liberty $::env(MFE_LIB)
read_db      $::env(MFE_ODB)
read_sdc     $::env(MFE_SDC)
set_propagated_clock [all_clocks]

# parasitics
# The flow's RC rules hold one corner. They are scaled up at the slow corner
# and down at the fast one to stand in for max and min RC.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(MFE_RCX)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $out/mfe_ctrl_$corner.spef
read_spef  $out/mfe_ctrl_$corner.spef

# Driver pins left without a net, such as the dummy loads of the clock tree,
# have nothing to annotate. They are listed so that the report check can
# tell them from a missing net.
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output" && [$pin net] eq "NULL"} {
    puts "floating output [get_full_name $pin]"
  }
}
report_parasitic_annotation -report_unannotated

# slack and electrical limits
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
check_antennas

# paths for the record
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/paths_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $out/paths_$corner.rpt
