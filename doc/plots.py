#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: generates the datasheet's curves in doc/ from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SIZE    = (5.0, 3.2)
DPI     = 100


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def rows(run, name):
    """{corner: [values]} of one row in the run's values.csv."""
    found = {}
    with open(run / "spec" / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] == name:
                found.setdefault(row["where"], []).append(float(row["value"]))
    if not found:
        sys.exit(f"plots: no row {name} in {run / 'spec' / 'values.csv'}")
    return found


def save(figure, name, source):
    figure.text(0.99, 0.01, f"doc/plots.py, {source}", ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI, metadata={"Software": "doc/plots.py"})
    plt.close(figure)
    print(f"wrote doc/{name}")


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def differential(run, source):
    model, simulated = [], []
    for corner in CORNERS:
        found = figures(run / "spec" / "model" / corner / "command.log")
        model.append(found["dv_model"][0])
        simulated.append(found["dv_sim"][0])
    figure, axes = plt.subplots(figsize=SIZE)
    place = np.arange(len(CORNERS))
    axes.bar(place - 0.2, simulated, 0.4, label="transistors (macro read, extracted core)")
    axes.bar(place + 0.2, model, 0.4, label="model")
    axes.axhline(60, color="red", linewidth=1, label="limit 60 mV")
    axes.set_xticks(place, CORNERS)
    axes.set_ylabel("differential at SE (mV)")
    axes.legend(fontsize=7, loc="lower right")
    save(figure, "plot_dv_se.png", source)


def access(run, source):
    found = rows(run, "access_time")
    worst = [max(found[corner]) for corner in CORNERS]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(CORNERS, worst, 0.5, color="tab:green")
    axes.axhline(5.0, color="red", linewidth=1, label="limit 5 ns")
    axes.axhline(3.5, color="orange", linewidth=1, linestyle="--", label="stretch 3.5 ns")
    axes.set_ylabel("access time, slowest read (ns)")
    axes.set_ylim(0, 5.5)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, "plot_access_time.png", source)


def offset(run, source):
    samples = sorted((run / "spec" / "offset").glob("tt_sample_*"))
    values = [figures(folder / "run.log")["vos"][-1] for folder in samples]
    if not values:
        sys.exit("plots: no offset samples in the run")
    sigma = np.std(values, ddof=1)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=12, color="tab:purple")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(values)} mismatch samples at tt, sigma {sigma:.2f} mV", fontsize=9)
    save(figure, "plot_offset.png", source)


def butterfly(corner):
    config = "signoff/rt16x16.toml"
    subprocess.run(["signoff", "sim", config, "butterfly", "--corner", corner, "--samples", "0"],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    data = np.loadtxt(ROOT / "build" / "signoff" / "rt16x16.sim.butterfly" / "spec" / "butterfly" / corner
                      / "butterfly.txt")
    vdd = data[:, 1].max()
    forced = data[:, 0] * vdd
    figure, axes = plt.subplots(figsize=(3.6, 3.4))
    axes.plot(forced, data[:, 1], label="QB against Q")
    axes.plot(data[:, 3], forced, label="Q against QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(f"read butterfly at {corner} (schematic)", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, "plot_butterfly.png", f"signoff sim butterfly --corner {corner}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "rt16x16",
                        help="build folder of a whole 'signoff run signoff/rt16x16.toml'")
    parser.add_argument("--label", default="signoff run signoff/rt16x16.toml",
                        help="the run named in each plot's footer")
    parser.add_argument("--butterfly", default="sf")
    options = parser.parse_args()
    differential(options.run, options.label)
    access(options.run, options.label)
    offset(options.run, options.label)
    butterfly(options.butterfly)


if __name__ == "__main__":
    main()
