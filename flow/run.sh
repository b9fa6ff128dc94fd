#!/usr/bin/env bash
# dac_logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/dac_logic/base
logs=$work/logs/sky130hd/dac_logic/base
flow=(make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# Run the flow in a clean folder
# TMPDIR is kept short because Yosys's abc hangs under a long one.
export TMPDIR=/tmp
rm -rf "$work"
mkdir -p "$work"
echo "flow: make finish in $work" >&2
start=$(date +%s)
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the flow failed (build/flow/flow.log)" >&2
  exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s" >&2

# Time the routed block at each corner, one corner a session
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$liberty" ] || { echo "flow: no Liberty for the $corner corner" >&2; exit 1; }
  echo "flow: timing at $corner ($(basename "$liberty"))" >&2
  STA_CORNER=$corner STA_LIBERTY=$liberty STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
    STA_REPORT=$work/timing_$corner.txt \
    openroad -exit -no_init -threads 2 flow/sta.tcl > "$work/timing_$corner.log" 2>&1 ||
    { echo "flow: timing at $corner failed (build/flow/timing_$corner.log)" >&2; exit 1; }
done

# Print the figures
python3 scripts/flow_report.py --route "$logs/5_2_route.json" \
  "$work/timing_slow.txt" "$work/timing_fast.txt"
