"""Draws the datasheet's tuning and I/Q plots from the run folders of a whole signoff run."""

import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^iq_error_deg = ([-+0-9.eE]+)$", re.M)
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def tuning(spec, png):
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        path = spec / "dac" / corner / "dac.csv"
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        if len(rows) != 128:
            raise SystemExit(f"{path} holds {len(rows)} codes, not 128")
        axis.plot([int(row["code"]) for row in rows], [float(row["f_mhz"]) for row in rows], label=corner)
    for level in (840, 960):
        axis.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("DAC code")
    axis.set_ylabel("free-running frequency (MHz)")
    axis.set_xlim(0, 127)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


def sample_number(log):
    return int(log.parent.name.rsplit("_", 1)[1])


def iq_errors(spec, png):
    values = {}
    for corner in CORNERS:
        logs = sorted((spec / "mismatch").glob(f"{corner}_sample_*/command.log"), key=sample_number)
        for log in logs:
            found = FIGURE.findall(log.read_text())
            if len(found) != 1:
                raise SystemExit(f"{log} holds {len(found)} I/Q errors, not one")
            values.setdefault(corner, []).append((sample_number(log), float(found[0])))
    if "tt" not in values:
        raise SystemExit(f"no mismatch samples at tt under {spec / 'mismatch'}")
    fig, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner, points in values.items():
        axis.plot([seed for seed, _ in points], [error for _, error in points], "o", markersize=4, label=corner)
    for level in (-4, 4):
        axis.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("mismatch sample (seed)")
    axis.set_ylabel("I/Q error (deg)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, ncol=4)
    fig.tight_layout()
    fig.savefig(png)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a whole run, build/signoff/qlo/spec")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    tuning(args.spec, args.out / "datasheet_tuning.png")
    for corner, points in iq_errors(args.spec, args.out / "datasheet_iq.png").items():
        errors = [error for _, error in points]
        print(f"{corner}: {len(errors)} samples, I/Q error {min(errors):+.2f} to {max(errors):+.2f} deg")


if __name__ == "__main__":
    main()
