"""Plots of the datasheet from the folder of a whole signoff run of welltimed_sram.

    python3 doc/plot_datasheet.py [build/signoff/welltimed_sram/spec] [doc]
"""
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
MODES = {"1v2": "1.2 V mode", "0v9": "0.9 V mode"}
SUPPLY = {"1v2": {"tt": 1.20, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.08},
          "0v9": {"tt": 0.90, "ss": 0.81, "ff": 0.99, "sf": 0.81, "fs": 0.81}}
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$")
SIZE = (7.0, 3.2)


def rows(folder):
    values = defaultdict(lambda: defaultdict(list))
    with open(folder / "values.csv", newline="") as stream:
        for record in csv.DictReader(stream):
            values[record["row"]][record["where"]].append(float(record["value"]))
    return values


def model_figures(folder):
    figures = {}
    for corner in CORNERS:
        log = folder / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"{log} is missing")
        printed = {}
        for line in log.read_text().splitlines():
            if found := FIGURE.match(line.strip()):
                printed[found.group(1)] = float(found.group(2))
        figures[corner] = printed
    return figures


def samples(values, row, corner):
    found = [value for where, group in values[row].items() if where.split()[0] == corner for value in group]
    if len(found) != 40:
        raise SystemExit(f"row {row} holds {len(found)} samples at {corner}, not 40")
    return found


def pulse_margin(values, model, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, (mode, title) in zip(axes, MODES.items()):
        for position, corner in enumerate(CORNERS):
            pulse = model[corner][f"model_pulse_{mode}_ns"]
            tcrit = pulse / model[corner][f"model_pulse_margin_{mode}"]
            axis.plot(position - 0.15, pulse, "o", mfc="none", color="tab:blue")
            axis.plot(position + 0.15, tcrit, "s", mfc="none", color="tab:red")
            if corner in ("ss", "sf"):
                pulses = samples(values, f"pulse_{mode}_{corner}", corner)
                tcrits = samples(values, f"tcrit_raw_{mode}_{corner}", corner)
                axis.plot([position - 0.15] * 40, pulses, ".", color="tab:blue", alpha=0.4)
                axis.plot([position + 0.15] * 40, tcrits, ".", color="tab:red", alpha=0.4)
                axis.annotate(f"{min(pulses) / max(tcrits):.1f}x", (position, min(pulses)),
                              textcoords="offset points", xytext=(0, -16), ha="center", fontsize=8)
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_yscale("log")
        axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_title(title, fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("ns")
    axes[0].plot([], [], ".", color="tab:blue", label="P, 40 samples")
    axes[0].plot([], [], ".", color="tab:red", label="T_CRIT-RAW, 40 samples")
    axes[0].plot([], [], "o", mfc="none", color="tab:blue", label="P, model")
    axes[0].plot([], [], "s", mfc="none", color="tab:red", label="T_CRIT-RAW, model")
    axes[0].legend(fontsize=7, loc="center left")
    figure.tight_layout()
    figure.savefig(out / "pulse_margin.png", dpi=100)


def read_access(model, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, (mode, title) in zip(axes, MODES.items()):
        for corner in CORNERS:
            supply = SUPPLY[mode][corner]
            macro = model[corner][f"macro_access_{mode}_ns"]
            axis.plot(supply, macro, "o", color="tab:blue")
            axis.plot(supply, model[corner][f"model_access_{mode}_ns"], "x", color="tab:orange")
            axis.annotate(corner, (supply, macro), textcoords="offset points", xytext=(5, -3), fontsize=7)
        axis.set_xlabel("supply (V)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("read access (ns)")
    axes[0].plot([], [], "o", color="tab:blue", label="whole macro, extracted core")
    axes[0].plot([], [], "x", color="tab:orange", label="model")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "read_access.png", dpi=100)


def vwl(folder, out):
    groups = defaultdict(list)
    for log in sorted((folder / "vwl").glob("*_sample_*/run.log")):
        corner, _, temp = log.parent.name.split("_")[:3]
        found = [FIGURE.match(line.strip()) for line in log.read_text().splitlines()]
        found = [match for match in found if match and match.group(1) == "vwl_mv"]
        if len(found) != 1:
            raise SystemExit(f"{log} holds {len(found)} vwl_mv lines, not one")
        groups[(CORNERS.index(corner), int(temp))].append(float(found[0].group(2)))
    if not groups or any(len(group) != 40 for group in groups.values()):
        raise SystemExit(f"the vwl runs are not 40 samples at each corner and temperature: {dict(groups)}")

    figure, axis = plt.subplots(figsize=SIZE)
    labels = []
    for position, (key, group) in enumerate(sorted(groups.items())):
        mean = sum(group) / len(group)
        sigma = (sum((value - mean) ** 2 for value in group) / (len(group) - 1)) ** 0.5
        axis.plot([position] * len(group), group, "_", color="tab:green", alpha=0.6, ms=10)
        axis.plot(position, mean - 3 * sigma, "v", color="tab:purple")
        labels.append(f"{CORNERS[key[0]]} {key[1]} C")
    axis.axhline(80, color="tab:red", lw=1)
    axis.plot([], [], "_", color="tab:green", label="40 samples")
    axis.plot([], [], "v", color="tab:purple", label="mean - 3 sigma")
    axis.plot([], [], "-", color="tab:red", lw=1, label="limit")
    axis.legend(fontsize=7)
    axis.set_xticks(range(len(labels)), labels, fontsize=7)
    axis.set_ylabel("VWL at 0.81 V (mV)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "vwl.png", dpi=100)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/welltimed_sram/spec")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    values = rows(folder)
    model = model_figures(folder)
    pulse_margin(values, model, out)
    read_access(model, out)
    vwl(folder, out)


if __name__ == "__main__":
    main()
