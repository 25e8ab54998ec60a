"""Runs a block testbench over corners, supplies and parameters, one ngspice run a folder."""

import argparse
import itertools
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
RESCAP = {"high": "high", "low": "low", None: "typical"}
KIT_SWITCHES = {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0, "corner_factor": 1,
                "process_mc_factor": 1, "mismatch_factor": 1}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10"]


class BenchError(RuntimeError):
    pass


# CROSSED CORNERS
# Passives set against the transistors, and fast silicon when hot, within the specification's ranges.
# They are not signoff corners, so they are kept here instead of in the limits file.
CROSSED = [
    {"name": "ss_cold_rclow", "process": "ss", "temp": -40, "vdd": 1.62, "res": "low", "cap": "low",
     "params": {"vdig": 1.6}},
    {"name": "ss_hot_rclow", "process": "ss", "temp": 85, "vdd": 1.62, "res": "low", "cap": "low",
     "params": {"vdig": 1.6}},
    {"name": "ff_hot_rchigh", "process": "ff", "temp": 85, "vdd": 1.62, "res": "high", "cap": "high",
     "params": {"vdig": 1.6}},
    {"name": "ff_hot_rclow", "process": "ff", "temp": 85, "vdd": 1.62, "res": "low", "cap": "low",
     "params": {"vdig": 1.6}},
    {"name": "ff_cold_rchigh", "process": "ff", "temp": -40, "vdd": 1.98, "res": "high", "cap": "high",
     "params": {"vdig": 1.95}},
]


def corners():
    limits = tomllib.loads((ROOT / "signoff/qlo.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def crossed():
    return {c["name"]: c for c in CROSSED}


def pick(names):
    """Locked and crossed corners by name, in the order given."""
    locked = corners()
    table = dict(crossed(), **locked)
    if len(table) != len(locked) + len(CROSSED):
        raise BenchError("a crossed corner has the name of a locked corner")
    unknown = [name for name in names if name not in table]
    if unknown or not names:
        raise BenchError(f"unknown corner {', '.join(unknown) or '(none given)'}; known: {', '.join(table)}")
    return [table[name] for name in names]


def header(corner, vdd, params):
    process = corner["process"]
    res = RESCAP[corner.get("res")]
    cap = RESCAP[corner.get("cap")]
    res_file = "nom" if res == "typical" else res
    cap_file = "nom" if cap == "typical" else cap
    lines = [f"* {corner['name']}, {vdd} V, {corner['temp']} C"]
    for name in (
        "parameters_fet_" + process, "parameters_res_" + res_file, "parameters_cap_" + cap_file,
        "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
        "models_capacitors",
    ):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{res}__cap_{cap}.spice",
        f".temp {corner['temp']}",
        f".param vdd={vdd}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    for path in sorted((ROOT / "spice").glob("*.spice")):
        lines.append(f".include {path}")
    lines.append(f".include {ROOT / 'bench/mixer_load.spice'}")
    return lines


def write_spiceinit(folder):
    """ngspice's settings for a run outside signoff, read from the run's folder at start-up."""
    (Path(folder) / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


def run_one(deck, corner, vdd, params, folder):
    body = deck.read_text().splitlines()
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(params)
    seed = params.pop("seed", None)
    switches = dict(KIT_SWITCHES, MC_MM_SWITCH=0 if seed is None else 1)
    lines = [body[0]]
    lines += [f".param {name}={value}" for name, value in switches.items()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += header(corner, vdd, params) + body[1:]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    write_spiceinit(folder)
    proc = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, check=False
    )
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    errors = [line for line in proc.stdout.splitlines() + proc.stderr.splitlines()
              if line.lower().startswith("error") or "failed" in line.lower()]
    if proc.returncode != 0 or errors:
        raise BenchError(f"{folder}: ngspice failed: {errors[:3]}")
    figures = {}
    for line in proc.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise BenchError(f"{folder}: no figure printed")
    return figures


def output_root():
    """Run folders go under signoff's folder for a signoff bench, else under build/blocks."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build/blocks"


def sweep(name, corner_names, supplies, params, jobs):
    deck = ROOT / "bench/blocks" / f"{name}.sp"
    if not deck.exists():
        raise BenchError(f"no testbench {deck}")
    keys = sorted(params)
    cases = []
    for corner in pick(corner_names):
        corner_name = corner["name"]
        for vdd in supplies or [corner["vdd"]]:
            for values in itertools.product(*(params[key] for key in keys)):
                point = dict(zip(keys, values))
                point["vdig"] = corner["params"]["vdig"]
                label = "_".join([corner_name, f"{vdd}V"] + [f"{k}{v}" for k, v in zip(keys, values)])
                cases.append((corner, vdd, point, output_root() / name / label))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: attempt(deck, case), cases))
    return [(case[0]["name"], case[1], case[2], figures, error)
            for case, (figures, error) in zip(cases, results)]


def attempt(deck, case):
    """Figures of one run, or its error, so that one failed run does not hide the others."""
    try:
        return run_one(deck, *case), None
    except BenchError as error:
        return {}, str(error)


def print_figures(rows, names):
    """One line a run and figure, so that signoff judges every run. A failed run, or one that did not
    print a figure asked for, fails the command."""
    problems = []
    for corner, vdd, point, figures, error in rows:
        label = " ".join([corner, f"{vdd:g} V"] + [f"{key}={value}" for key, value in sorted(point.items())])
        if error:
            problems.append(f"{label}: {error}")
            continue
        for name in names:
            if name not in figures:
                problems.append(f"{label}: no {name}")
                continue
            print(label, file=sys.stderr)
            print(f"{name} = {figures[name]:.6g}")
    if problems:
        raise BenchError("; ".join(problems))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("--vdd", default="", help="supplies, default each corner's own")
    parser.add_argument("--at", action="append", default=[], help="param=v1,v2")
    parser.add_argument("--seeds", type=int, default=0, help="mismatch runs with seeds 1..N")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--rst", help="write the results as an RST table here")
    parser.add_argument("--figures", default="",
                        help="print only these figures, one 'name = value' line a run, for signoff")
    args = parser.parse_args(argv)

    supplies = [float(v) for v in args.vdd.split(",") if v]
    params = {}
    for item in args.at:
        key, values = item.split("=")
        params[key] = [float(v) if "." in v else int(v) for v in values.split(",")]
    if args.seeds:
        params["seed"] = list(range(1, args.seeds + 1))
    rows = sweep(args.bench, args.corners.split(","), supplies, params, args.jobs)
    if args.figures:
        return print_figures(rows, args.figures.split(","))

    names = sorted({key for _, _, _, figures, _ in rows for key in figures}) or ["figures"]
    heading = ["corner", "vdd"] + sorted(params) + names
    lines = []
    for corner, vdd, point, figures, error in rows:
        cells = [corner, f"{vdd:g}"] + [str(point[k]) for k in sorted(params)]
        if error:
            cells += ["failed"] * len(names)
        else:
            cells += [f"{figures[n]:.4g}" if n in figures else "-" for n in names]
        lines.append(cells)
    widths = [max(len(h), *(len(r[i]) for r in lines)) for i, h in enumerate(heading)]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(heading, widths)), rule]
    out += ["  ".join(c.ljust(w) for c, w in zip(r, widths)) for r in lines]
    if args.seeds:
        for label, statistic in (("mean", np.mean), ("sigma", np.std)):
            cells = [label, ""] + [""] * len(params)
            for n in names:
                values = [f[n] for _, _, _, f, _ in rows if n in f]
                cells.append(f"{statistic(values):.4g}" if values else "-")
            out.append("  ".join(c.ljust(w) for c, w in zip(cells, widths)))
    out.append(rule)

    # FAILED RUNS
    # A failed run stays in the table as a row of "failed", and the command still exits with an error.
    errors = [error.replace(f"{ROOT}/", "") for *_, error in rows if error]
    if errors:
        out += ["", f"{len(errors)} of {len(rows)} runs failed:", ""]
        out += [f"- {error}" for error in errors]
    print("\n".join(out))
    if args.rst:
        command = " ".join(["python3 -m appiqo.blockbench"] + (argv if argv is not None else sys.argv[1:]))
        note = [f".. Generated by ``{command}`` on the schematic netlists; do not edit.", ""]
        Path(args.rst).write_text("\n".join(note + out) + "\n")
    if errors:
        raise BenchError(f"{len(errors)} of {len(rows)} runs failed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"blockbench: {error}")
