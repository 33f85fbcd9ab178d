# ============================================================================
# timing.tcl  slack of the routed logic at one corner
# ============================================================================

# Release of the synchronised resets
set sta_recovery_removal_checks_enabled 1

read_liberty $::env(TALLY_LIBERTY)
read_db      $::env(TALLY_ODB)
read_sdc     $::env(TALLY_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(TALLY_SPEF)

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
check_setup -verbose -no_clock -loops -generated_clocks
report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
