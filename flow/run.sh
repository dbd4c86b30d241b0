#!/usr/bin/env bash
# seq through the stock ORFS flow (sky130hd), then its violations and the worst setup or hold
# slack with the slow and the fast Liberty loaded one at a time. Writes only under build/flow.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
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

# routing violations: TritonRoute's final report lists each one with its type
drc_report=$reports/5_route_drc.rpt
if [ -f "$drc_report" ]; then
  drc=$(grep -c "violation type" "$drc_report" || true)
else
  echo "flow: no routing report $drc_report" >&2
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

python3 - "$drc" "$reports/6_finish.rpt" report_slow.log report_fast.log <<'PYTHON'
import re
import sys


def counts(path, pattern, names):
    """Figures named in a report; every one must be there."""
    found = dict(re.findall(pattern, open(path).read(), re.M))
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"flow: {path} has no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


drc = int(sys.argv[1])
finish = counts(sys.argv[2], r"^(max slew|max fanout|max cap|setup|hold) violation count (\d+)$",
                ["max slew", "max fanout", "max cap", "setup", "hold"])
corners = {corner: counts(path, r"^(\w+) = (-?[\d.]+(?:e-?\d+)?)$",
                          ["antenna", "max_slew", "max_capacitance", "setup_s", "hold_s"])
           for corner, path in (("slow", sys.argv[3]), ("fast", sys.argv[4]))}

antenna = int(corners["slow"]["antenna"])
electrical = int(sum(finish[name] for name in ("max slew", "max fanout", "max cap"))
                 + sum(corners[corner][name] for corner in corners
                       for name in ("max_slew", "max_capacitance")))
timing = int(finish["setup"] + finish["hold"])
print(f"drc = {drc}")
print(f"antenna = {antenna}")
print(f"electrical = {electrical}")
print(f"flow timing = {timing}")
print(f"violations = {drc + antenna + electrical + timing}")
for corner, figures in corners.items():
    setup, hold = figures["setup_s"] * 1e9, figures["hold_s"] * 1e9
    print(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"slack_{corner}_ns = {min(setup, hold):.3f}")
PYTHON
