# ============================================================================
# config.mk  ORFS design configuration of the tally digital top
# ============================================================================

TALLY_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TALLY_ROOT := $(abspath $(TALLY_FLOW)/..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = tally_digital
export DESIGN_NICKNAME    = tally
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(TALLY_ROOT)/rtl/tally_digital.sv \
                            $(TALLY_ROOT)/rtl/tally_iso.sv \
                            $(TALLY_ROOT)/rtl/tally_logic.sv
export SDC_FILE           = $(TALLY_FLOW)/tally_digital.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads a bare -period from the SDC as picoseconds, so 100 ns would
# become a 100 ps target for ABC. Give the period in picoseconds instead.
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA               = 1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# A sparse core lets detailed routing converge in about two thirds of the
# time that it takes at 40% utilization.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# ----------------------------------------------------------------------------
# Clock trees
# ----------------------------------------------------------------------------
# Build trees for the two rings only. A tree on the clock of the setting
# latches would put clock buffers between the ISO inverter and the latches.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {FSIG FWIN}

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# The cells are slowest cold at low supply (temperature inversion at 1.6 V)
# and fastest cold at high supply, so the two -40 C views bracket 1.62 to
# 1.98 V and 0 to 70 C on both sides.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns because the flow's own slack, with both corners
# in one session, can differ from a one-corner session by a few tens of ps.
export HOLD_SLACK_MARGIN = 0.1
