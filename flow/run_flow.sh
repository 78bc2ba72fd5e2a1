#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  --  stock ORFS flow of papwin_logic, RTL to GDS
# ==============================================================================
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "${1:-$flow/../build/flow/flow}" && cd "${1:-$flow/../build/flow/flow}" && pwd)
cores=${PAPWIN_FLOW_CORES:-1}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

# Every run starts from an empty work folder, so nothing is reused.
rm -rf "$work/objects" "$work/logs" "$work/reports" "$work/results"

orfs=(make --no-print-directory -C "$FLOW_HOME"
      DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; exit 1; }

# Kit rule deck on the final GDS, one thread
# The global density and fill-coverage rules are left to the finished chip,
# because this block is placed inside the analog top and carries no fill.
design=ihp-sg13g2/papwin_logic/base
klayout -b -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
    -rd in_gds="$work/results/$design/6_final.gds" \
    -rd report_file="$work/reports/$design/6_drc.lyrdb" \
    -rd densityRules=false -rd threads=1 \
    > "$work/drc.log" 2>&1 || { tail -30 "$work/drc.log" >&2; exit 1; }
