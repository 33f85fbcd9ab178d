# ============================================================================
# power.tcl  logic power of the routed netlist at bench rates
# ============================================================================

read_liberty $::env(TALLY_LIBERTY)
read_db      $::env(TALLY_ODB)

# ----------------------------------------------------------------------------
# Bench clock rates
# ----------------------------------------------------------------------------
# The rings run at the rates of the power bench (50 meV setting, 27 C), not
# at the 100 ns of the timing constraints. No activity file is read, so the
# result is an estimate from OpenSTA's default switching activity.
create_clock -name FSIG -period 50000  [get_ports FSIG]
create_clock -name FWIN -period 714286 [get_ports FWIN]
set_clock_groups -asynchronous -group FSIG -group FWIN
set_propagated_clock [all_clocks]
read_spef $::env(TALLY_SPEF)

report_power -digits 4
