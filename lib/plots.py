#!/usr/bin/env python3
# Model bench plots, the generator of doc/tuning_curves.png and doc/lock_transient.png

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from noise_budget import BudgetError, read_columns  # noqa: E402

BAND_COUNT = 16
DEFAULT_FINE = 4
F_TARGET = 4.0e9
TARGET_BAND = (3.92e9, 4.08e9)
VCTRL_RANGE = (0.35, 1.45)
LANDING_STEP = 0.1
LOGIC_HALF = 0.9
CODE_BITS = {
    "coarse": ("c3", "c2", "c1", "c0"),
    "fine": ("f2", "f1", "f0"),
    "bias": ("b5", "b4", "b3", "b2", "b1", "b0"),
}
FLAGS = ("ldo_en", "hold", "cp_en", "lock")
GENERATOR = "lib/plots.py"


class PlotError(Exception):
    pass


def say(text):
    print(f"plots: {text}", flush=True)


# Run folder

def read_log(path):
    """Corner, landing band and printed figures of a finished model bench log."""
    if not os.path.exists(path):
        raise PlotError(f"no bench log {path}")
    result = {"corner": None, "landing": None, "finished": False, "figures": {}}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            match = re.match(r"model bench: corner (\S+?):", text)
            if match:
                result["corner"] = match.group(1)
            match = re.match(r"model bench: landing on coarse (\d+)\b", text)
            if match:
                result["landing"] = int(match.group(1))
            if text.startswith("model bench: finished"):
                result["finished"] = True
            match = re.match(r"^([a-z][a-z0-9_]*) = (.*)$", text)
            if match:
                name, value = match.groups()
                try:
                    figure = float(value)
                except ValueError:
                    raise PlotError(f"{path} line {number}: {name} is not a number: {value}") from None
                if not math.isfinite(figure):
                    raise PlotError(f"{path} line {number}: {name} is not finite")
                result["figures"][name] = figure
    if result["corner"] is None:
        raise PlotError(f"{path} names no corner")
    if not result["finished"]:
        raise PlotError(f"{path} has no closing line, so the run did not finish")
    return result


def read_params(path, names):
    """Values of the named .param entries of a deck, each a plain number."""
    if not os.path.exists(path):
        raise PlotError(f"no deck {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            if not re.match(r"(?i)\.param\s", line):
                continue
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if name in names:
                    found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise PlotError(f"{path} has no .param {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise PlotError(f"{path}: .param {name} is not a plain number: {found[name]}") from None
        if not math.isfinite(values[name]):
            raise PlotError(f"{path}: .param {name} is not finite")
    return values


def read_fit(folder, log):
    """The model's oscillator fit from the lock deck, checked against the log."""
    names = [f"band{code}" for code in range(BAND_COUNT)] + ["kvco", "vc0", "fine_step"]
    params = read_params(os.path.join(folder, "model_lock.sp"), names)
    fit = {
        "bands": np.array([params[f"band{code}"] for code in range(BAND_COUNT)]),
        "kvco": params["kvco"],
        "vc0": params["vc0"],
        "fine_step": params["fine_step"],
    }
    if fit["kvco"] <= 0:
        raise PlotError(f"the model's Kvco is {fit['kvco']:.4g} Hz/V, not positive")
    logged = log["figures"].get("kvco_mhz_v")
    if logged is None:
        raise PlotError("the bench log has no kvco_mhz_v")
    if abs(fit["kvco"] / 1e6 - logged) > 1e-3 * abs(logged):
        raise PlotError(f"the deck's Kvco {fit['kvco'] / 1e6:.4g} MHz/V is not the log's {logged:.4g}")
    return fit


def run_command(folder, corner):
    """The signoff command that writes a model bench run to this folder."""
    parts = os.path.normpath(os.path.abspath(folder)).split(os.sep)
    if len(parts) >= 5 and parts[-5:-4] == ["signoff"] and parts[-3:-1] == ["spec", "model"]:
        # signoff run leaves a report beside the spec folder, and signoff sim does not
        if os.path.isfile(os.path.join(os.sep, *parts[:-3], "report.json")):
            return f"signoff run signoff/{parts[-4]}.toml"
        command = f"signoff sim signoff/benco.toml model --corner {corner}"
        if parts[-4] != "benco.sim.model":
            command += f" --out build/signoff/{parts[-4]}"
        return command
    return f"model bench run in {folder}"


def netlist_words(folder):
    """The runs' netlists, from the sign-off folder's netlist names (CELL.spice is a layout's extraction)."""
    netlists = os.path.join(os.path.abspath(folder), os.pardir, os.pardir, os.pardir, "netlists")
    if not os.path.isdir(netlists):
        return "transistor runs"
    extracted = sorted(name[:-len(".spice")] for name in os.listdir(netlists)
                       if name.endswith(".spice") and not name.endswith(".schematic.spice"))
    if not extracted:
        return "schematic runs"
    return f"runs with {', '.join(extracted)} extracted and the other blocks schematic"


# Measurement

def tuning_lines(bands, kvco, vc0, vctrl):
    """Frequency of each band over vctrl, as the model's oscillator gives it at the default fine code."""
    return np.asarray(bands, dtype=float)[:, None] + kvco * (np.asarray(vctrl, dtype=float)[None, :] - vc0)


def landing_points(kvco, v_lock, vc0, target=F_TARGET):
    """The landing band's two Kvco runs, one step below and above vc0, recovered from Kvco and the lock voltage."""
    low = vc0 - LANDING_STEP
    f_low = target - kvco * (v_lock - low)
    return [(low, f_low), (vc0 + LANDING_STEP, f_low + 2 * LANDING_STEP * kvco)]


def decode(data, bits):
    """Code from logic-level columns named v(bit), the most significant bit first."""
    value = np.zeros(len(data["time"]), dtype=int)
    for bit in bits:
        column = f"v({bit})"
        if column not in data:
            raise PlotError(f"the lock data has no column {column}")
        value = 2 * value + (data[column] > LOGIC_HALF)
    return value


def hold_release(t, hold):
    """Time at which hold first falls after it has been high, or None if it never does."""
    high = np.flatnonzero(hold > LOGIC_HALF)
    if len(high) == 0:
        return None
    low = np.flatnonzero(hold[high[0]:] <= LOGIC_HALF)
    if len(low) == 0:
        return None
    index = high[0] + low[0]
    fraction = (LOGIC_HALF - hold[index - 1]) / (hold[index] - hold[index - 1])
    return t[index - 1] + fraction * (t[index] - t[index - 1])


def read_lock(path):
    """Lock run columns, with every column the plot needs present."""
    try:
        data = read_columns(path)
    except BudgetError as problem:
        raise PlotError(str(problem)) from None
    needed = ["time", "v(vctrl)"] + [f"v({flag})" for flag in FLAGS]
    for column in needed:
        if column not in data:
            raise PlotError(f"{path} has no column {column}")
    if np.any(np.diff(data["time"]) <= 0):
        raise PlotError(f"{path}: time does not rise on every row")
    return data


# Figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.savefig(path, metadata={"Software": GENERATOR})
    say(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_tuning(fit, log, path, label, source):
    plt = pyplot()
    vctrl = np.linspace(*VCTRL_RANGE, 45)
    lines = tuning_lines(fit["bands"], fit["kvco"], fit["vc0"], vctrl)
    landing = log["landing"]
    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    axes.axhspan(TARGET_BAND[0] / 1e9, TARGET_BAND[1] / 1e9, color="tab:green", alpha=0.15, label="3.92 to 4.08 GHz")
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, BAND_COUNT))
    for code in range(BAND_COUNT):
        width = 2.2 if code == landing else 0.9
        axes.plot(vctrl, lines[code] / 1e9, color=colours[code], linewidth=width)
        axes.annotate(str(code), (VCTRL_RANGE[1], lines[code][-1] / 1e9), xytext=(3, 0),
                      textcoords="offset points", fontsize=6, va="center", color=colours[code])
    axes.plot(np.full(BAND_COUNT, fit["vc0"]), fit["bands"] / 1e9, "k.", markersize=5,
              label=f"band runs at {fit['vc0']:.1f} V")
    if landing is not None and "vctrl_lock_v" in log["figures"]:
        points = landing_points(fit["kvco"], log["figures"]["vctrl_lock_v"], fit["vc0"])
        axes.plot([v for v, f in points], [f / 1e9 for v, f in points], "kx", markersize=6,
                  label=f"Kvco runs on coarse {landing}")
    axes.set_xlim(VCTRL_RANGE[0], VCTRL_RANGE[1] + 0.06)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title(f"Coarse bands at fine code {DEFAULT_FINE}, {log['corner']}, as fitted lines\n"
                   f"with the landing band's Kvco of {fit['kvco'] / 1e6:.1f} MHz/V on every band", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, f"Points from {source}, lines the model's fit.\n{label}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)
    plt.close(figure)


def plot_lock(data, log, path, label, source):
    plt = pyplot()
    t = data["time"] * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.4), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": (3, 2, 2, 2)})
    axes[0].plot(t, data["v(vctrl)"], "k", linewidth=0.8)
    axes[0].set_ylabel("vctrl (V)")
    release = hold_release(data["time"], data["v(hold)"])
    if release is not None:
        window = (t > release * 1e6 - 0.5) & (t < release * 1e6 + 4.5)
        inset = axes[0].inset_axes((0.06, 0.25, 0.45, 0.6))
        inset.plot(t[window], data["v(vctrl)"][window], "k", linewidth=0.8)
        inset.text(0.98, 0.92, "after hold falls", transform=inset.transAxes, ha="right", va="top", fontsize=7)
        inset.tick_params(labelsize=6)
        inset.grid(True, alpha=0.3)
    lock_us = log["figures"].get("lock_us")
    if lock_us is not None:
        for axis in axes:
            axis.axvline(lock_us, color="tab:red", linewidth=0.8, linestyle="--")
        axes[0].annotate(f"lock_us {lock_us:.1f}", (lock_us, 0.95), xycoords=("data", "axes fraction"),
                         xytext=(-4, 0), textcoords="offset points", ha="right", va="top", fontsize=7,
                         color="tab:red")
    for name in ("coarse", "fine"):
        axes[1].plot(t, decode(data, CODE_BITS[name]), linewidth=0.9, label=name)
    axes[1].set_ylabel("Code")
    axes[1].legend(fontsize=7, loc="upper right")
    axes[2].plot(t, decode(data, CODE_BITS["bias"]), "tab:purple", linewidth=0.9)
    axes[2].set_ylabel("Bias code")
    for offset, flag in enumerate(FLAGS):
        axes[3].plot(t, 1.5 * offset + data[f"v({flag})"] / 1.8, linewidth=0.9)
    axes[3].set_yticks([1.5 * offset + 0.5 for offset in range(len(FLAGS))])
    axes[3].set_yticklabels(FLAGS, fontsize=7)
    axes[3].set_xlabel("Time from reset (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title(f"Lock from reset, {log['corner']}, loop model with the controller's RTL in Icarus", fontsize=9)
    figure.text(0.01, 0.01, f"Model fitted to {source}.\n{label}", fontsize=6)
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    save(figure, path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Tuning curves and lock transient from a model bench run")
    parser.add_argument("folder", help="a finished model bench run folder")
    parser.add_argument("--commit", required=True, help="the commit that the run was made at")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.folder
        say(f"reading {folder}")
        log = read_log(os.path.join(folder, "command.log"))
        name = os.path.basename(os.path.normpath(folder))
        if name in ("tt", "ss", "ff") and name != log["corner"]:
            raise PlotError(f"the folder is named {name} but the log's corner is {log['corner']}")
        fit = read_fit(folder, log)
        label = f"Model bench, {run_command(folder, log['corner'])}, commit {arguments.commit}. Drawn by {GENERATOR}."
        source = netlist_words(folder)
        plot_tuning(fit, log, os.path.join(arguments.out, "tuning_curves.png"), label, source)
        say("reading the lock run")
        data = read_lock(os.path.join(folder, "model_lock.txt"))
        plot_lock(data, log, os.path.join(arguments.out, "lock_transient.png"), label, source)
    except PlotError as problem:
        print(f"plots failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
