#!/usr/bin/env bash
# ============================================================================
# run.sh  tally digital top through the stock OpenROAD flow on sky130hd
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
stage=$run/results/sky130hd/tally/base
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

orfs=(make --no-print-directory --file="$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" FLOW_VARIANT=base
      NUM_CORES=2)

fail() {
    echo "run.sh: $1" >&2
    if [ -n "${2:-}" ] && [ -f "$2" ]; then tail -n 30 "$2" >&2; fi
    exit 1
}

# The corner's Liberty file, as the design configuration gives it
liberty() {
    local file
    file=$("${orfs[@]}" "print-$1_LIB_FILES" | sed -n "s/^$1_LIB_FILES: //p")
    [ -f "$file" ] || fail "no single Liberty file for the $1 corner"
    echo "$file"
}

# One OpenROAD session: report name, script, Liberty file if any
session() {
    TALLY_LIBERTY=${3:-} timeout 300 openroad -no_init -threads 2 -exit \
        "$root/flow/$2" > "$run/$1.rpt" 2>&1 \
        || fail "the $1 session failed" "$run/$1.rpt"
}

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
mkdir -p "$run"
rm -rf "$run"/{logs,objects,reports,results} "$run"/*.rpt "$run"/flow.log
cd "$run"

status=0
timeout --kill-after=30 1500 "${orfs[@]}" > flow.log 2>&1 || status=$?
[ "$status" -eq 124 ] && fail "stock flow timed out after 25 minutes" flow.log
[ "$status" -ne 0 ] && fail "stock flow failed with status $status" flow.log

# ----------------------------------------------------------------------------
# Timing at each corner alone, power at bench rates, isolation cells
# ----------------------------------------------------------------------------
export TALLY_ODB=$stage/6_final.odb
export TALLY_SPEF=$stage/6_final.spef
export TALLY_SDC=$root/flow/tally_digital.sdc
slow=$(liberty SLOW)
fast=$(liberty FAST)
typical=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

session timing_slow timing.tcl "$slow"
session timing_fast timing.tcl "$fast"
session power       power.tcl  "$typical"
session isolation   isolation.tcl

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
cd "$root"
SIGNOFF_DIR=$run python3 -m flow.report
