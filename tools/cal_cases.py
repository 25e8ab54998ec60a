"""Writes the cases of the qlo_cal testbench, with the SAR codes that appiqo.calibration expects."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from appiqo import calibration, measure  # noqa: E402

OUTPUT = ROOT / "tests" / "cases" / "cal_tb_cases.svh"

# Count fractions closer than this to a whole number could round either way in the simulator's femtosecond grid.
MIN_FRACTION_MARGIN = 1e-3


class Case:
    def __init__(self, name, step_mhz, f64_mhz, drift_mhz, gaps, gap_us=7.2, band=True):
        self.name = name
        self.step_mhz = step_mhz
        self.f0_mhz = f64_mhz - 64 * step_mhz
        self.drift_mhz = drift_mhz
        self.gaps = gaps
        self.gap_us = gap_us
        self.band = band

    def frequency_hz(self, code):
        return (self.f0_mhz + self.step_mhz * code) * 1e6


# CASES
# drift_mhz is reached in a straight ramp over the case's gaps. The last three cases pin the code at
# either end of the DAC, and end every gap before a tracking step can finish.
CASES = [
    Case("design", 3.4, 896.0, 1.5, 1000),
    Case("step_4p4", 4.4, 861.0, -1.5, 1000),
    Case("step_4p83", 4.83, 931.0, 1.5, 1000),
    Case("step_6", 6.0, 867.4, -1.5, 1000),
    Case("slow_ring", 4.2, 871.3 - 63 * 4.2, 0.0, 50, band=False),
    Case("fast_ring", 4.2, 921.7 + 64 * 4.2, 0.0, 50, band=False),
    Case("short_gaps", 4.2, 894.0, 0.0, 50, gap_us=2.0, band=False),
]


def sar_code(case, phase):
    tried = []

    def count(code):
        tried.append(code)
        return measure.lo_count(case.frequency_hz(code), phase)

    return calibration.sar_search(count), tried


def check_margin(case, codes):
    for code in codes:
        exact = case.frequency_hz(code) / measure.COUNT_LSB_HZ
        fraction = exact - math.floor(exact)
        if min(fraction, 1 - fraction) < MIN_FRACTION_MARGIN:
            raise SystemExit(f"case {case.name}: code {code} counts {exact:.6f}, too near a whole count")


def render():
    lines = [
        "// Written by tools/cal_cases.py from appiqo.calibration; do not edit.",
        f"localparam int EXPECTED_TARGET = {calibration.TARGET_COUNT};",
        f"localparam int CASE_COUNT = {len(CASES)};",
        "",
        "task automatic load_case(input int index);",
        "    case (index)",
    ]
    for index, case in enumerate(CASES):
        low, tried_low = sar_code(case, math.nextafter(1.0, 0.0))
        high, tried_high = sar_code(case, 0.0)
        check_margin(case, tried_low + tried_high)
        lines += [
            f"        {index}: begin",
            f'            case_name = "{case.name}";',
            f"            case_f0_mhz = {case.f0_mhz:.6f};",
            f"            case_step_mhz = {case.step_mhz:.6f};",
            f"            case_drift_mhz = {case.drift_mhz:.6f};",
            f"            case_gaps = {case.gaps};",
            f"            case_gap_ns = {case.gap_us * 1e3:.1f};",
            f"            case_band = {int(case.band)};",
            f"            case_sar_low = {low};",
            f"            case_sar_high = {high};",
            "        end",
        ]
    lines += [
        "        default: $fatal(1, \"no case %0d\", index);",
        "    endcase",
        "endtask",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    args.output.write_text(render())


if __name__ == "__main__":
    main()
