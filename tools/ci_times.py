"""Sums each bench's simulation time over its runs in a whole signoff run's folder, for the README.

A session run counts from its first command to its last (appiqo.session logs both), a deck run by
ngspice's own transient analysis time, and a run with neither by the spread of its files' times.
"""

import re
import sys
from pathlib import Path

STAMP = re.compile(r"^@@ ([0-9.]+) s: ", re.M)
ANALYSIS = re.compile(r"Transient analysis time = ([0-9.]+)")


def run_seconds(folder):
    sessions = list(folder.rglob("session.log"))
    if sessions:
        return sum(max(float(value) for value in STAMP.findall(log.read_text())) for log in sessions), len(sessions)
    log = folder / "run.log"
    if log.exists():
        found = ANALYSIS.findall(log.read_text())
        if found:
            return float(found[-1]), 1
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return (max(times) - min(times)) if times else 0.0, 1


def main():
    spec = Path(sys.argv[1])
    print("| Bench | Runs | Minutes, summed over runs |")
    print("|---|---|---|")
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in sorted(bench.iterdir()) if path.is_dir()]
        seconds = 0.0
        sessions = 0
        for run in runs:
            value, count = run_seconds(run)
            seconds += value
            sessions += count
        total += seconds
        label = f"{len(runs)}" if sessions == len(runs) else f"{len(runs)} ({sessions} sessions)"
        print(f"| `{bench.name}` | {label} | {seconds / 60:.1f} |")
    print(f"| all | | {total / 60:.1f} |")


if __name__ == "__main__":
    main()
