"""Draws the model's locking range against injection strength, with the transistor points of a whole run.

The phase response is fitted again from a block run of the model's own, on the header and netlist
that the whole run's model_fit and model benches used, so this plot comes from the model fitted at
each corner. Each transistor point is given on the command line with the run that measured it.
"""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from appiqo import blockbench, model  # noqa: E402

STRENGTHS = np.linspace(0.25, 1.5, 26)


def fitted(run_folder, temperature, vdig, work):
    os.environ["SIGNOFF_HEADER"] = str(run_folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(run_folder / "cells.spice")
    os.environ["SIGNOFF_VDIG"] = str(vdig)
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    # ngspice's settings of the signoff runs, numdgt among them: with its default of six digits the
    # session read the time of a stop as 1030.556 ns, short of the 1030.5561 ns that it had asked for
    blockbench.write_spiceinit(work)
    return model.block_fit(model.signoff_deck(work, "qlo model block run"), work, temperature)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a whole run, build/signoff/qlo/spec")
    parser.add_argument("--tt-mhz", type=float, required=True, help="transistor range at tt, from model")
    parser.add_argument("--ss-hot-mhz", type=float, required=True, help="transistor range at ss_hot, from lockrange")
    parser.add_argument("--png", type=Path, default=Path("doc/datasheet_lockrange.png"))
    args = parser.parse_args()

    cases = [("tt", args.spec / "model/tt", 27.0, 1.8, args.tt_mhz),
             ("ss_hot", args.spec / "model_fit/ss_hot", 85.0, 1.6, args.ss_hot_mhz)]
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for name, folder, temperature, vdig, transistor_mhz in cases:
        fit = fitted(folder, temperature, vdig, Path("build/datasheet") / name)
        ranges = []
        for strength in STRENGTHS:
            low, high = model.lock_edges(fit.prc, strength=strength)
            ranges.append((high - low) / 1e6)
        line, = axis.plot(STRENGTHS, ranges, label=f"{name}, model")
        axis.plot([1.0], [transistor_mhz], "o", color=line.get_color(), label=f"{name}, transistors")
        print(f"{name}: model {ranges[list(STRENGTHS).index(1.0)]:.2f} MHz at strength 1, transistors {transistor_mhz:.2f} MHz")
    axis.axhline(20, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("injection strength (1 = drawn switch)")
    axis.set_ylabel("locking range (MHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(args.png)


if __name__ == "__main__":
    main()
