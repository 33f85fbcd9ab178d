# ============================================================================
# tally_logic.sdc  constraints of the tally logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# Both rings are timed at 100 ns, against at most about 30 kHz for FSIG and
# 1.5 kHz for FWIN, so every path inside a domain keeps a wide margin.
create_clock -name FSIG -period 100 [get_ports FSIG]
create_clock -name FWIN -period 100 [get_ports FWIN]

# The rings run free of each other. Only the Gray count, the ready flag and
# WLEN cross, each through a two-flop synchroniser.
set_clock_groups -asynchronous -group FSIG -group FWIN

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
# RST_N is asserted asynchronously and released through a two-flop synchroniser in each domain
set_false_path -from [get_ports RST_N]

# WLEN enters the window domain only through a two-flop synchroniser
set_false_path -from [get_ports {WLEN[*]}]

# NPOW is taken only at the release of RST_N, while the controller holds it still
set_false_path -from [get_ports {NPOW[*]}]

# ----------------------------------------------------------------------------
# Strobe-read outputs
# ----------------------------------------------------------------------------
# The controller synchronises COUNT_VALID into its own clock
set_false_path -to [get_ports COUNT_VALID]

# COUNT, ACC and ACC_OVF settle a whole FWIN cycle before COUNT_VALID rises and stay still while it is high
set_false_path -to [get_ports {COUNT[*]}]
set_false_path -to [get_ports {ACC[*]}]
set_false_path -to [get_ports ACC_OVF]
