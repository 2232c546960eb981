#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# flow.sh  sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
# Usage: scripts/flow.sh [WORK]      (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
config=$root/scripts/flow/config.mk
design=sky130hd/tanrota_sequencer
: "${FLOW_HOME:?FLOW_HOME is not set}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# fresh work folders
# ORFS rebuilds only what is older than its inputs, so results left from an
# earlier run would be taken as this run's.
for folder in logs objects reports results; do
    rm -rf "${work:?}/$folder/$design"
done
rm -f "$work/flow.log" "$work/flow.env"
mkdir -p "$work"
cd "$work"

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

# synthesis to GDS
if ! orfs > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# settings for the timing and antenna checks
orfs -s print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES print-SDC_FILE \
    print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR > "$work/flow.env"

results=$work/results/$design/base
for result in 1_2_yosys.v 6_final.odb 6_final.gds 6_final.spef; do
    if [ ! -s "$results/$result" ]; then
        echo "flow.sh: $results/$result is missing" >&2
        exit 1
    fi
done
echo "flow.sh: routed layout in $results"
