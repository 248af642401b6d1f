# ============================================================================
# sta_corner.tcl  Routed logic timed at one Liberty corner
# ============================================================================
# OpenSTA reads one corner at a time, as sign-off does. The caller names the
# corner's Liberty files, the routed netlist, its parasitics and the SDC in
# the environment.

foreach name {CEDRIN_STA_CORNER CEDRIN_STA_LIBS CEDRIN_STA_NETLIST CEDRIN_STA_SPEF CEDRIN_STA_SDC CEDRIN_STA_SDC_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "sta_corner: $name is not set"
    exit 1
  }
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

foreach lib $::env(CEDRIN_STA_LIBS) {
  read_liberty $lib
}
read_verilog $::env(CEDRIN_STA_NETLIST)
link_design cedrin_ctrl
read_sdc $::env(CEDRIN_STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CEDRIN_STA_SPEF)

# The constraints as the timer holds them, derate included
write_sdc -no_timestamp $::env(CEDRIN_STA_SDC_OUT)

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

puts "corner $::env(CEDRIN_STA_CORNER)"
report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
# Every net toggles in one clock cycle of ten. Activity propagated from the
# inputs instead sums through the decoder's and PI filter's XOR trees with
# no glitch filtering, and reads about eighty times higher.

if {[info exists ::env(CEDRIN_STA_POWER)] && $::env(CEDRIN_STA_POWER)} {
  set_power_activity -global -activity 0.1
  report_power -digits 5
}

exit
