#!/usr/bin/env bash
# Counter through the stock flow
set -euo pipefail

usage="usage: flow/counter_flow.sh [synth]"
target=finish
case "${1:-}" in
  "") ;;
  synth) target=synth ;;
  *) echo "$usage" >&2; exit 2 ;;
esac

cd "$(dirname "$0")/.."
work=build/counter_flow
stages=$work/logs/sky130hd/counter/base
export NUM_CORES="${NUM_CORES:-2}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# keep Yosys's abc on a short temporary folder
# abc can hang where TERM is unset or dumb and TMPDIR is a long path, as it may be in CI.
export TMPDIR=/tmp

# check the tools
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "counter_flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi
for tool in yosys openroad klayout make python3; do
  command -v "$tool" > /dev/null || { echo "counter_flow: $tool is not on PATH" >&2; exit 1; }
done

# start afresh when the setup is newer than the last run
# The stock flow tracks the RTL and the SDC, but not its configuration or the report hook.
if [[ -f $stages/1_2_yosys.log ]]; then
  for setup in flow/config.mk flow/corner_report.tcl; do
    if [[ $setup -nt $stages/1_2_yosys.log ]]; then
      echo "counter_flow: $setup changed, so the flow starts again"
      rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
      break
    fi
  done
fi

# run the flow
mkdir -p "$work"
echo "counter_flow: running the stock flow to $target with $NUM_CORES cores, log in $work/flow.log"
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" "$target" 2>&1 \
    | tee "$work/flow.log" \
    | sed -un -e 's/^Running \(.*\)\.tcl, stage \(.*\)$/counter_flow: stage \2 (\1)/p' \
              -e 's/^.*synth\.sh .*\/\([a-z_]*\)\.tcl .*\/\([0-9a-z_]*\)\.log$/counter_flow: stage \2 (\1)/p'; then
  echo "counter_flow: the flow failed, see $work/flow.log" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
fi
echo "counter_flow: the flow took $((SECONDS - start)) s"

if [[ $target == synth ]]; then
  netlist=$work/results/sky130hd/counter/base/1_2_yosys.v
  [[ -s $netlist ]] || { echo "counter_flow: no netlist at $netlist" >&2; exit 1; }
  echo "counter_flow: synthesised netlist in $netlist"
  exit 0
fi

# read the figures
python3 -m vfc.flow_report "$work"
