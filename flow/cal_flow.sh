#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/cal_flow}
cd "$root"

for name in FLOW_HOME PDK_ROOT; do
    [ -n "${!name:-}" ] || { echo "cal_flow: $name is not set" >&2; exit 1; }
done
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "cal_flow: $tool is not on PATH" >&2; exit 1; }
done

cores=$(nproc)
[ "$cores" -le 2 ] || cores=2

# FLOW
flow_home=$work/orfs
rm -rf "$flow_home"
mkdir -p "$flow_home" "$work/reports"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$flow_home" \
        NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "cal_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$flow_home/results/sky130hd/qlo_cal/base
reports=$flow_home/reports/sky130hd/qlo_cal/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || { echo "cal_flow: the flow left no $file" >&2; exit 1; }
done

# TIMING
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A libs=(
    [slow]=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for corner in slow fast; do
    if ! CAL_RESULTS=$results CAL_LIB=${libs[$corner]} CAL_CORNER=$corner CAL_REPORTS=$work/reports \
            openroad -no_init -no_splash -threads 1 -exit flow/cal_sta.tcl > "$work/reports/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/reports/sta_$corner.log" >&2
        echo "cal_flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# FIGURES
# Every figure must be read from its report, and the worst of the two corners is printed.
python3 - "$work/reports" "$reports/5_route_drc.rpt" <<'EOF'
import re
import sys
from pathlib import Path

reports, drc_report = Path(sys.argv[1]), Path(sys.argv[2])
number = r"(-?\d+(?:\.\d+)?)"


def figure(path, name):
    found = re.findall(rf"^{name} = {number}$", path.read_text(), re.M)
    if len(found) != 1:
        sys.exit(f"cal_flow: {path} holds {len(found)} lines of {name}, not one")
    return float(found[0])


setup = min(figure(reports / f"sta_{corner}.log", f"{corner}_setup_slack_ns") for corner in ("slow", "fast"))
hold = min(figure(reports / f"sta_{corner}.log", f"{corner}_hold_slack_ns") for corner in ("slow", "fast"))
antenna = figure(reports / "sta_slow.log", "antenna_violations")

drc_text = drc_report.read_text()
drc = len(re.findall(r"^\s*violation type:", drc_text, re.M))
if drc == 0 and drc_text.strip():
    sys.exit(f"cal_flow: {drc_report} is not empty but holds no violation the script can read")

print(f"route_drc_violations {drc}, antenna_violations {int(antenna)}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {drc + int(antenna)}")
EOF
