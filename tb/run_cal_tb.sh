#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/cal_tb}
mkdir -p "$work"
cd "$root"

for tool in iverilog vvp python3; do
    command -v "$tool" >/dev/null || { echo "run_cal_tb: $tool is not on PATH" >&2; exit 1; }
done

# EXPECTED CODES
# The committed cases must match what appiqo.calibration gives today.
python3 tools/cal_cases.py --output "$work/cal_tb_cases.svh"
if ! cmp -s "$work/cal_tb_cases.svh" tests/cases/cal_tb_cases.svh; then
    echo "run_cal_tb: tests/cases/cal_tb_cases.svh is stale, rerun python3 tools/cal_cases.py" >&2
    exit 1
fi

# BUILD AND RUN
iverilog -g2012 -Wall -Wno-timescale -o "$work/qlo_cal_tb.vvp" -I tests/cases \
    -s qlo_cal_tb rtl/qlo_cal.sv tb/qlo_ring_model.sv tb/qlo_cal_tb.sv
vvp -n "$work/qlo_cal_tb.vvp" | tee "$work/qlo_cal_tb.log"

# Both figures must be the last two lines, or the run did not finish.
tail -n 2 "$work/qlo_cal_tb.log" > "$work/figures.txt"
if ! sed -n 1p "$work/figures.txt" | grep -Eq '^failures = [0-9]+$' ||
   ! sed -n 2p "$work/figures.txt" | grep -Eq '^unknown_outputs = [0-9]+$'; then
    echo "run_cal_tb: the testbench did not print its figures" >&2
    exit 1
fi
