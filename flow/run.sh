#!/usr/bin/env bash
# seq through the stock ORFS flow (sky130hd), then its violations and the worst setup or hold
# slack with the slow and the fast Liberty loaded one at a time. Writes only under build/flow.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
work=$root/build/flow
results=$work/results/sky130hd/seq/base
reports=$work/reports/sky130hd/seq/base

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# the flow, from synthesis to the final database
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -20 flow.log
  echo "flow: the ORFS flow failed; see $work/flow.log" >&2
  exit 1
fi

# antenna and electrical violations and slack, one corner at a time
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/seq.sdc LIBERTY=$liberty \
    openroad -no_init -exit "$root/flow/report.tcl" > "report_$corner.log" 2>&1 || {
      tail -20 "report_$corner.log"; echo "flow: the $corner report failed" >&2; exit 1; }
done

python3 "$root/flow/figures.py" "$reports/5_route_drc.rpt" "$reports/6_finish.rpt" \
  report_slow.log report_fast.log
