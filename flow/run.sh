#!/usr/bin/env bash
# DWA pointer through OpenROAD-flow-scripts on sky130hd; --report prints the flow bench's figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

if [[ ${1:-} == --report ]]; then
    exec python3 -m loris.power --flow
fi

: "${FLOW_HOME:?set FLOW_HOME to the OpenROAD-flow-scripts flow folder}"
work=$root/build/flow
results=$work/results/sky130hd/dwa/base
reports=$work/reports/sky130hd/dwa/base
logs=$work/logs/sky130hd/dwa/base

# Yosys's abc hangs on a long TMPDIR when no terminal is attached.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# fresh build
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/dwa
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish

# typical power
RESULTS_DIR=$results REPORTS_DIR=$reports \
TYPICAL_LIB_FILE=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    openroad -no_init -no_splash -threads "$NUM_CORES" -exit flow/power.tcl > "$logs/7_power_typical.log" 2>&1 \
    || { tail -n 20 "$logs/7_power_typical.log" >&2; exit 1; }
test -s "$reports/6_power_typical.rpt"
test -s "$reports/6_power_typical_640khz.rpt"
