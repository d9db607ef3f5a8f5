#!/usr/bin/env python3
"""VWL against the bitcell pull-up length at the slow-NMOS corners, 0.81 V, 0 and 85 C.

Each point runs the vwl bench on a copy of cells/bitcell.spice whose pull-up length is a
parameter, once for every mismatch seed, and reports mean, sigma and mean - 3 sigma."""
import argparse
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
CORNERS = {"sf": "cap_typ", "ss": "cap_wcs"}
TEMPERATURES = (0, 85)
PULL_UP_LENGTHS_UM = (0.13, 0.2, 0.3, 0.4, 0.5)
SUPPLY = 0.81
SAMPLES = 40
LIMIT_MV = 80
OPTIONS = "reltol=1e-4 method=gear"
FIGURE = re.compile(r"^vwl_mv = (\S+)\s*$", re.M)


class SweepError(RuntimeError):
    pass


def parametric_bitcell(text):
    """The bitcell with both pull-up lengths set by the global parameter lpu. The kit's MOS
    are subcircuits, so every device line becomes an instance."""
    lines = []
    replaced = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("mpu_"):
            line, count = re.subn(r"\bl=\S+", "l={lpu}", line)
            replaced += count
        if fields and fields[0][0] in "Mm":
            line = "X" + line
        lines.append(line)
    if replaced != 2:
        raise SweepError(f"expected two pull-up devices in the bitcell, found {replaced}")
    return "\n".join(lines) + "\n"


def bench_body(text):
    """The vwl bench without its title line and .end, so that a header can go first."""
    lines = text.splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def header(pdk, corner, temperature, seed):
    models = Path(pdk, MODELS)
    return "\n".join([
        f"* vwl sweep at {corner}, {SUPPLY} V, {temperature} C, seed {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{corner}_mismatch",
        f".lib {models}/cornerCAP.lib {CORNERS[corner]}",
        f".option seed={seed} {OPTIONS}",
        f".temp {temperature}",
        f".param vdd={SUPPLY}",
        f".param vdd_low={SUPPLY}",
    ]) + "\n"


def start_file(pdk, folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    osdi = sorted(Path(pdk, OSDI).glob("*.osdi"))
    if not osdi:
        raise SweepError(f"no OSDI models under {Path(pdk, OSDI)}")
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_point(folder, deck_text, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SweepError(f"ngspice exited with {done.returncode}; see {log}")
    found = FIGURE.findall(done.stdout)
    if len(found) != 1:
        raise SweepError(f"expected one vwl_mv line, found {len(found)}; see {log}")
    return float(found[0])


def summary(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, min(values)


def strength_ratio(length_um, cell):
    """Pull-up to access strength, (W/L) over (W/L), from the cell's own sizes."""
    sizes_by_device = {}
    for line in cell.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("mpu_t", "mpg_t"):
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            sizes_by_device[fields[0].lower()] = (float(sizes["w"].rstrip("u")),
                                                  float(sizes["l"].rstrip("u")))
    pull_up, access = sizes_by_device["mpu_t"], sizes_by_device["mpg_t"]
    return (pull_up[0] / length_um) / (access[0] / access[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/blocks/vwl_sweep.txt")
    parser.add_argument("--work", default="build/blocks/vwl_sweep")
    args = parser.parse_args()
    if args.samples < 2:
        raise SweepError("sigma needs at least two samples")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("PDK_ROOT is not set")

    cell_text = (ROOT / "cells/bitcell.spice").read_text()
    cell = parametric_bitcell(cell_text)
    body = bench_body((ROOT / "benches/vwl.sp").read_text())
    folder = ROOT / args.work
    folder.mkdir(parents=True, exist_ok=True)
    start_file(pdk, folder)

    rows = []
    for corner in args.corners.split(","):
        for temperature in TEMPERATURES:
            for length in PULL_UP_LENGTHS_UM:
                values = []
                for seed in range(1, args.samples + 1):
                    text = (header(pdk, corner, temperature, seed)
                            + f".param lpu={length}u\n" + cell + body + ".end\n")
                    values.append(run_point(folder, text, "point"))
                mean, sigma, low, worst = summary(values)
                rows.append((corner, temperature, length, strength_ratio(length, cell_text),
                             mean, sigma, low, worst))
                print(f"{corner} {temperature} C L={length} um: mean {mean:.1f} sigma {sigma:.1f} "
                      f"mean-3sigma {low:.1f} mV", flush=True)

    lines = ["Written by benches/vwl_sweep.py.",
             f"VWL at {SUPPLY} V, {args.samples} mismatch samples a point (seeds 1 to {args.samples}),",
             "pull-up length stepped on a copy of the bitcell, access and pull-down as drawn.",
             f"Limit of the specification: mean - 3 sigma at least {LIMIT_MV} mV.",
             "",
             "| corner | temp C | pull-up L um | pull-up/access strength | mean mV | sigma mV "
             "| mean-3sigma mV | worst sample mV | meets |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, temperature, length, ratio, mean, sigma, low, worst in rows:
        lines.append(f"| {corner} | {temperature} | {length:.2f} | {ratio:.2f} | {mean:.1f} | {sigma:.1f} "
                     f"| {low:.1f} | {worst:.1f} | {'yes' if low >= LIMIT_MV else 'no'} |")
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"vwl_sweep: {error}", file=sys.stderr)
        sys.exit(1)
