#!/usr/bin/env bash
# Sequencer through the stock sky130hd OpenROAD flow, then its slacks and routing violations
# Usage: bash flow/run.sh [--dir DIR]    (default: $SIGNOFF_DIR)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
dir=${SIGNOFF_DIR:-}
if [[ ${1:-} == --dir ]]; then
    dir=${2:?--dir needs a folder}
fi
if [[ -z $dir ]]; then
    echo "error: no run folder: give --dir or set SIGNOFF_DIR" >&2
    exit 2
fi
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

results=$dir/results/sky130hd/gielift_seq/base
logs=$dir/logs/sky130hd/gielift_seq/base

# flow
start=$SECONDS
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$dir")
cd "$dir"
if ! "${flow[@]}" NUM_CORES="$(nproc)" > flow.log 2>&1; then
    tail -30 flow.log
    echo "error: the flow failed, see $dir/flow.log" >&2
    exit 1
fi
echo "flow took $((SECONDS - start)) s"

# Worst slack on the routed design and its extracted parasitics, one corner loaded at a time,
# from our own SDC so that the derate is the one we wrote
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    if [[ ! -f $lib ]]; then
        echo "error: no Liberty file for the $corner corner" >&2
        exit 1
    fi
    cat > "sta_$corner.tcl" <<EOF
read_db $results/6_final.odb
read_liberty $lib
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
puts "setup_slack_${corner}_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.3f [worst_slack -min]]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
EOF
    if ! openroad -exit -no_init "sta_$corner.tcl" > "sta_$corner.log" 2>&1; then
        tail -20 "sta_$corner.log"
        echo "error: timing at the $corner corner failed" >&2
        exit 1
    fi
    figures=$(grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9.]+$" "sta_$corner.log" || true)
    if [[ $(wc -l <<< "$figures") -ne 2 ]]; then
        echo "error: no slack in $dir/sta_$corner.log" >&2
        exit 1
    fi
    echo "$figures"
done

# detailed router's final count
python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
EOF
