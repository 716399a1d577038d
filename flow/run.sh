#!/bin/bash
# Usage: flow/run.sh FOLDER [cts | route]
# cts takes the logic from an empty FOLDER through synthesis, placement and the clock tree; route
# takes what cts left in FOLDER through routing, the final report and the slack at each corner.
# With neither, both run. The flow runs on NUM_CORES threads, so the two parts can be given
# different counts: only the routers use many.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh FOLDER [cts | route]}")
part=${2:-all}
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
case "$part" in all|cts|route) ;; *) echo "run.sh: no part $part (cts or route)" >&2; exit 2 ;; esac

# Every run starts from an empty folder of its own, outside the repository.
case "$work/" in "$root"/build/*|"$root"/build/) ;; "$root"/*) echo "run.sh: $work is inside the repository" >&2; exit 2 ;; esac

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base)

# A smaller instance for trying settings, never set in CI
if [ -n "${KAYEM_FLOW_PARAMS:-}" ]; then
  flow+=(VERILOG_TOP_PARAMS="$KAYEM_FLOW_PARAMS")
fi

# SYNTHESIS THROUGH THE CLOCK TREE
if [ "$part" != route ]; then
  rm -rf "$work"
  mkdir -p "$work"
  "${flow[@]}" cts
fi
[ "$part" != cts ] || exit 0
[ -f "$work/results/asap7/kayem_logic/base/4_cts.odb" ] || { echo "run.sh: $work has no clock tree; run cts first" >&2; exit 2; }

# ROUTING AND THE FINAL REPORT
# The final report is the last step that sign-off needs, so the merged GDS is not made.
"${flow[@]}" "$work/logs/asap7/kayem_logic/base/6_report.log"

# SLACK AT EACH CORNER
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_kayem_report
