#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/flerm_sar/base
reports=$work/reports/ihp-sg13g2/flerm_sar/base

# start clean every time so that a run never reuses a stale step
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# the flow's own report loads both corners in one session, so time each corner alone
for corner in slow fast; do
  case $corner in
    slow) lib=$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIBERTY=$lib ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/flerm_sar.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/corner.tcl" > "$reports/corner_$corner.rpt" 2>&1
done

# user and system seconds of this shell, then of the tools it ran
times > "$work/cpu_time.txt"
