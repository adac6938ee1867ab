#!/usr/bin/env bash
# ==================================================================================================
# run.sh  The logic through the stock ORFS flow
# ==================================================================================================
# usage: flow/run.sh WORK_HOME
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
results=$work/results/ihp-sg13g2/gurmic_ctrl/base

: "${FLOW_HOME:?FLOW_HOME is not set}"

# ---- flow ----------------------------------------------------------------------------------------
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
# The flow is a make of its own: nothing of the calling make's flags or jobserver goes in.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "run.sh: error: the flow failed, log in $work/flow.log" >&2
    exit 1
fi

# ---- checks on the result ------------------------------------------------------------------------
for file in 6_final.def 6_final.v 6_final.spef; do
    [ -s "$results/$file" ] || { echo "run.sh: error: $results/$file is missing" >&2; exit 1; }
done

# The final netlist leaves out physical cells, so decaps are looked for in the DEF.
components=$(sed -n '/^COMPONENTS/,/^END COMPONENTS/p' "$results/6_final.def")
cells=$(grep -c ' sg13g2_' <<< "$components" || true)
decaps=$(grep -c ' sg13g2_decap_' <<< "$components" || true)
if [ "$cells" -eq 0 ]; then
    echo "run.sh: error: no cell in the COMPONENTS of $results/6_final.def" >&2
    exit 1
fi
if [ "$decaps" -ne 0 ]; then
    echo "run.sh: error: the routed result holds $decaps decap cells" >&2
    exit 1
fi
echo "run.sh: routed, $cells cells with fill, no decap, log in $work/flow.log"
