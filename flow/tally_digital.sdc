# ============================================================================
# tally_digital.sdc  constraints of the tally digital top
# ============================================================================

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# Both rings are timed at 100 ns, against at most about 30 kHz for FSIG and
# 1.5 kHz for FWIN, so every path inside a domain keeps a wide margin.
create_clock -name FSIG -period 100 [get_ports FSIG]
create_clock -name FWIN -period 100 [get_ports FWIN]

# Clock the SLEEP_B enables of the setting latches, because STA reports a
# latch without a clock as unclocked. The clock is defined on the enables and
# not on ISO, because from ISO the flow would clone the ISO inverter once per
# latch and build a clock tree on the reset of the logic.
create_clock -name ISO -period 100 [get_pins -hierarchical */SLEEP_B]

# The rings run free of each other, and ISO changes only while the controller
# is quiet and both rings run. Only the Gray count, the ready flag and WLEN
# cross between the rings, each through a two-flop synchroniser.
set_clock_groups -asynchronous -group FSIG -group FWIN -group ISO

# ----------------------------------------------------------------------------
# Derates and port loads
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# ISO reaches the logic only as a release of RST_N, which goes through the reset synchronisers
set_false_path -from [get_ports ISO]

# RST_N is asserted asynchronously and released through a two-flop synchroniser in each domain
set_false_path -from [get_ports RST_N]

# WLEN enters the window domain only through a two-flop synchroniser
set_false_path -from [get_ports {WLEN[*]}]

# NPOW is taken only at the release of RST_N, while the controller holds it still
set_false_path -from [get_ports {NPOW[*]}]

# SEL and TRIM pass the latches only to the analog string
set_false_path -from [get_ports {SEL[*]}]
set_false_path -from [get_ports {TRIM[*]}]

# ----------------------------------------------------------------------------
# Static and strobe-read outputs
# ----------------------------------------------------------------------------
# SEL_HELD and TRIM_HELD are static levels for the analog string
set_false_path -to [get_ports {SEL_HELD[*]}]
set_false_path -to [get_ports {TRIM_HELD[*]}]

# The controller synchronises COUNT_VALID into its own clock
set_false_path -to [get_ports COUNT_VALID]

# COUNT, ACC and ACC_OVF settle a whole FWIN cycle before COUNT_VALID rises and stay still while it is high
set_false_path -to [get_ports {COUNT[*]}]
set_false_path -to [get_ports {ACC[*]}]
set_false_path -to [get_ports ACC_OVF]
