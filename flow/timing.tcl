# ----------------------------------------------------------------------------
# timing.tcl   routed timing of ctrl at one Liberty corner
# ----------------------------------------------------------------------------

foreach name {CTRL_ODB CTRL_SPEF CTRL_SDC CTRL_LIB CTRL_REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}

# ---- design at one corner ------------------------------------------------------
foreach lib $::env(CTRL_LIB) {
  read_liberty $lib
}
read_db      $::env(CTRL_ODB)
read_sdc     $::env(CTRL_SDC)
read_spef    $::env(CTRL_SPEF)

# ---- report --------------------------------------------------------------------
sta::redirect_file_begin $::env(CTRL_REPORT)
puts "liberty $::env(CTRL_LIB)"
puts "spef $::env(CTRL_SPEF)"
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::redirect_file_end
