#!/usr/bin/env bash
# Athalf's logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts at $FLOW_HOME,
# platform sky130hd, flow/config.mk): synthesis (Yosys, read_slang), floorplan, placement,
# clock tree, routing and the flow's own final report (its SPEF), then the routed design
# timed at the slow and at the fast corner, each on the flow's parasitics and on the kit's
# minimum and maximum RC, one openroad process a timing corner (flow/sta.tcl).
#
#   flow/run.sh [BUILD]     BUILD: the build folder, default build/flow; its work/ and sta/
#                           are emptied first
#
# Everything the flow writes goes under BUILD (WORK_HOME): nothing into $FLOW_HOME and nothing
# into git. The flow's `make lvs` is left out: it fails as installed (its deck can't read a
# resistor of the cells' CDL). Exits non-zero, with a line starting `Error`, when a step fails.
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts)}"
mkdir -p "${1:-$root/build/flow}"
build="$(cd "${1:-$root/build/flow}" && pwd)"
case "$build/" in "$FLOW_HOME"/*) echo "Error: the build folder $build lies inside \$FLOW_HOME"; exit 2;; esac
rm -rf "$build/work" "$build/sta"
mkdir -p "$build/work" "$build/sta"
export TMPDIR=/tmp   # Yosys's abc hangs where TMPDIR is long
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build/work")
"${flow[@]}" finish >"$build/flow.log" 2>&1 \
    || { echo "Error: the flow failed (exit $?): $build/flow.log"; tail -20 "$build/flow.log"; exit 1; }
# One variable of the flow's configuration, as the flow itself gives it (make print-NAME).
flow_var() {
    local value
    value="$("${flow[@]}" -s "print-$1" | sed -n "s/^$1: *//p")"
    [ -n "$value" ] || { echo "Error: the flow's configuration gives no $1" >&2; return 1; }
    echo "$value"
}
# The flow's own folders, for the flow bench (athalf/flowbench.py reads this file).
: > "$build/flow_dirs"
for name in RESULTS_DIR REPORTS_DIR LOG_DIR; do
    dir="$(flow_var $name)"   # set -e ends the script here when the flow gives none
    echo "$name=$dir" >> "$build/flow_dirs"
done
results="$(flow_var RESULTS_DIR)"
# Timing corners: each Liberty corner on the flow's own parasitics (slow, fast) and on the
# kit's minimum and maximum RC (slow_rcmin, slow_rcmax, fast_rcmin, fast_rcmax): OpenRCX with
# the kit's calibre-derived rule sets, the min/max pair among its OpenRCX rules (the platform
# has one set, rcx_patterns.rules). athalf/flowbench.py says why these.
rcx="${PDK_ROOT:?PDK_ROOT is not set (the kit)}/sky130A/libs.tech/openlane/rules.openrcx.sky130A"
for corner in slow fast slow_rcmin slow_rcmax fast_rcmin fast_rcmax; do
    # the corner's Liberty as the flow read it (SLOW_LIB_FILES, FAST_LIB_FILES)
    liberty="$(flow_var "$(echo "${corner%%_*}" | tr a-z A-Z)_LIB_FILES")"
    case "$corner" in
        *_rcmin) parasitics=(ATHALF_RCX_RULES="$rcx.min.calibre" ATHALF_SPEF="$build/sta/$corner.spef");;
        *_rcmax) parasitics=(ATHALF_RCX_RULES="$rcx.max.calibre" ATHALF_SPEF="$build/sta/$corner.spef");;
        *) parasitics=(ATHALF_SPEF="$results/6_final.spef");;
    esac
    env ATHALF_ODB="$results/6_final.odb" "${parasitics[@]}" ATHALF_LIB="$liberty" \
        ATHALF_SDC="$root/flow/athalf_ctrl.sdc" ATHALF_CORNER=$corner \
        openroad -no_init -no_splash -exit "$root/flow/sta.tcl" >"$build/sta/$corner.log" 2>&1 \
        || { echo "Error: timing at the $corner corner failed: $build/sta/$corner.log"; tail -5 "$build/sta/$corner.log"; exit 1; }
done
echo "flow and timing done: $build"
