#!/usr/bin/env python3
# Regulator rejection plot

import argparse
import math
import sys

REGULATORS = (("osc", "ldo A, vdd_osc"), ("clk", "ldo B, vdd_clk"), ("div", "ldo C, vdd_div"))
LOADS = (("full", "full load"), ("none", "no load"))
CORNERS = ("tt", "ss", "ff", "slow_cold", "fast_hot")
STYLES = {
    "tt": ("black", "-"),
    "ss": ("tab:blue", "--"),
    "ff": ("tab:red", ":"),
    "slow_cold": ("tab:cyan", "-."),
    "fast_hot": ("tab:orange", (0, (5, 1, 1, 1))),
}
LIMIT_DB = 30.0
LIMIT_HZ = 1e6


class PlotError(Exception):
    pass


def say(text):
    print(f"ldo plot: {text}", flush=True)


def read_curves(path):
    """Columns of the curves file by name, every value a finite number."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two data rows")
    names = lines[0]
    if names[0] != "frequency" or len(set(names)) != len(names):
        raise PlotError(f"{path} must start with a frequency column and name each column once")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise PlotError(f"{path} line {number} has a non-number '{field}'") from error
            if not math.isfinite(value):
                raise PlotError(f"{path} line {number} has a non-number '{field}'")
            columns[name].append(value)
    frequency = columns["frequency"]
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise PlotError(f"{path} has frequencies that are not positive and ascending")
    return columns


def corners_in(columns):
    """Corners that have every regulator at both loads, in the usual order."""
    found = []
    for corner in CORNERS:
        wanted = [f"{name}_{load}_{corner}" for name, _ in REGULATORS for load, _ in LOADS]
        present = [column in columns for column in wanted]
        if all(present):
            found.append(corner)
        elif any(present):
            missing = [column for column, there in zip(wanted, present) if not there]
            raise PlotError(f"corner {corner} lacks {', '.join(missing)}")
    known = {f"{name}_{load}_{corner}" for name, _ in REGULATORS for load, _ in LOADS for corner in CORNERS}
    unknown = [name for name in columns if name != "frequency" and name not in known]
    if unknown:
        raise PlotError(f"unknown columns {', '.join(unknown)}")
    if not found:
        raise PlotError("no corner has all six curves")
    return found


def plot(columns, corners, png, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(LOADS), len(REGULATORS), figsize=(9.6, 5.4), dpi=80,
                                sharex=True, sharey=True)
    frequency = columns["frequency"]
    for row, (load, load_title) in enumerate(LOADS):
        for column, (name, title) in enumerate(REGULATORS):
            axis = axes[row][column]
            for corner in corners:
                colour, style = STYLES[corner]
                axis.semilogx(frequency, columns[f"{name}_{load}_{corner}"], color=colour, linestyle=style,
                              linewidth=1.1, label=corner.replace("_", " "))
            axis.plot([LIMIT_HZ], [LIMIT_DB], marker="v", color="grey", markersize=6)
            axis.axhline(0, color="grey", linewidth=0.6)
            axis.set_title(f"{title}, {load_title}", fontsize=9)
            axis.grid(True, which="both", alpha=0.3)
            if row == len(LOADS) - 1:
                axis.set_xlabel("Frequency (Hz)", fontsize=8)
            if column == 0:
                axis.set_ylabel("Rejection from vdd (dB)", fontsize=8)
            axis.tick_params(labelsize=7)
    axes[0][0].legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, f"AC run with the bias block, schematic, {run}; the marker is 30 dB at 1 MHz",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Plot of the regulators' rejection from the vdd pin")
    parser.add_argument("curves", help="curves.txt written by benches/ldo_rejection.tcl")
    parser.add_argument("--png", required=True)
    parser.add_argument("--run", default="unnamed run")
    arguments = parser.parse_args(argv)
    try:
        say(f"reading {arguments.curves}")
        columns = read_curves(arguments.curves)
        corners = corners_in(columns)
        say(f"corners {', '.join(corners)}, {len(columns['frequency'])} frequencies")
        plot(columns, corners, arguments.png, arguments.run)
    except PlotError as error:
        print(f"ldo plot: {error}", file=sys.stderr)
        return 1
    say(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
