#!/usr/bin/env bash
# flow/flow.sh: uvula_ctrl (rtl/) through OpenROAD-flow-scripts at $FLOW_HOME, platform ihp-sg13g2,
# to the routed, finished block (6_final), with flow/config.mk and flow/constraint.sdc, on one thread.
# Everything is written under build/flow (WORK_HOME): results/, reports/, logs/, objects/ of
# ihp-sg13g2/uvula_ctrl/base, and flow.log (the flow's whole output). Prints the wall time.
# ORFS's make is incremental: remove build/flow first for a whole run (benches/flow.py does).
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
if [ -z "${FLOW_HOME:-}" ] && [ -d /opt/orfs/flow ]; then export FLOW_HOME=/opt/orfs/flow; fi
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME (OpenROAD-flow-scripts' flow folder) not found"; exit 1; }
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool: $tool"; exit 1; }
done
export PYTHON_EXE=${PYTHON_EXE:-$(command -v python3)}
work=$root/build/flow
mkdir -p "$work"
start=$(date +%s)
set +e
make -C "$work" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=1 all > "$work/flow.log" 2>&1
code=$?
set -e
end=$(date +%s)
echo "flow: wall time $((end - start)) s (build/flow/flow.log)"
if [ "$code" != 0 ]; then
  echo "flow: the OpenROAD flow stopped (make exit $code); the end of build/flow/flow.log:"
  tail -n 25 "$work/flow.log"
  exit "$code"
fi
test -s "$work/results/ihp-sg13g2/uvula_ctrl/base/6_final.odb" || { echo "flow: no 6_final.odb"; exit 1; }
