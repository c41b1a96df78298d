#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gmid"

# device: (kit model, polarity)
DEVICES = {"nfet": ("sky130_fd_pr__nfet_01v8", 1), "pfet": ("sky130_fd_pr__pfet_01v8", -1)}
# corner: (model section, temperature in C)
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}
LENGTHS = [0.15, 0.18, 0.25, 0.5, 1.0]
WIDTH = 5.0
DIFFUSION = 0.29  # source and drain extension, um
VDS = 0.6
VGS_STOP = 1.8
VGS_STEP = 0.01
DELTA = 0.005  # half step of the central differences
COLUMNS = ["vgs", "id_per_w", "gm_over_id", "gm_over_gds", "ft_hz", "cgg_per_w", "vth"]

# copies of each device: (gate offset, drain offset) in units of DELTA
VARIANTS = {"0": (0, 0), "gu": (1, 0), "gd": (-1, 0), "du": (0, 1), "dd": (0, -1)}

# The kit's cgg is the intrinsic part alone, so the overlap terms are added to get the terminal Cgg.
CAPACITANCES = ["cgg", "cgso", "cgdo", "cgbo"]

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"could not find a valid modelname|unknown subckt|no such command", re.I | re.M)


def label(length):
    text = f"{length:g}"
    return (text if "." in text else text + ".0").replace(".", "p")


def table_path(device, corner, length):
    return OUT / f"{device}_{corner}_{label(length)}.csv"


def instance(device, length, variant):
    return f"{device}_{label(length)}_{variant}"


def vectors(device, length):
    currents = [f"i(vd_{instance(device, length, variant)})" for variant in VARIANTS]
    probe = f"@m.x{instance(device, length, '0')}.m{DEVICES[device][0]}"
    return currents + [f"{probe}[{name}]" for name in CAPACITANCES + ["vth"]]


def deck(corner):
    process, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = [f"* gm/ID sweeps at {corner}", f".lib {models} {process}", f".temp {temp}", "", "vsweep sweep 0 0"]
    saves, writes = [], []

    for device, (model, sign) in DEVICES.items():
        gate = f"g{device}"
        lines.append(f"e{gate} {gate} 0 sweep 0 {sign}")
        lines.append(f"v{gate}_up {gate}_up {gate} {sign * DELTA}")
        lines.append(f"v{gate}_dn {gate}_dn {gate} {-sign * DELTA}")
        gates = {0: gate, 1: f"{gate}_up", -1: f"{gate}_dn"}

        for length in LENGTHS:
            for variant, (gate_step, drain_step) in VARIANTS.items():
                name = instance(device, length, variant)
                lines.append(f"vd_{name} d_{name} 0 {sign * (VDS + drain_step * DELTA):.4f}")
                lines.append(f"x{name} d_{name} {gates[gate_step]} 0 0 {model} w={WIDTH} l={length} nf=1 "
                             f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")
            saves += vectors(device, length)
            writes.append(f"wrdata {device}_{label(length)}.txt {' '.join(vectors(device, length))}")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {name}" for name in saves]
    lines += [f"dc vsweep 0 {VGS_STOP} {VGS_STEP}"]
    lines += writes
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner):
    folder = OUT / "ngspice" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "sweep.sp").write_text(deck(corner))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "sweep.log").write_text(done.stdout)
    problems = [line.strip() for line in done.stdout.splitlines() if ERROR.search(line)]
    if done.returncode != 0:
        problems.insert(0, f"ngspice exit code {done.returncode}")
    return folder, problems


def read_sweep(path, names):
    lines = path.read_text().splitlines()
    if not lines or [name.lower() for name in lines[0].split()[1:]] != [name.lower() for name in names]:
        raise ValueError(f"{path}: the header does not name the saved vectors")
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: no rows, or rows of the wrong width")
    return data


def table(device, length, path):
    sign = DEVICES[device][1]
    data = read_sweep(path, vectors(device, length))
    vgs = data[:, 0]
    expected = np.round(np.arange(0, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6)
    if len(vgs) != len(expected) or np.abs(vgs - expected).max() > 1e-6:
        raise ValueError(f"{path}: the sweep is not 0 to {VGS_STOP} V in {VGS_STEP} V steps")

    # drain current magnitudes of the five copies
    current = {variant: -sign * data[:, 1 + index] for index, variant in enumerate(VARIANTS)}
    first = 1 + len(VARIANTS)
    cgg = data[:, first:first + len(CAPACITANCES)].sum(axis=1)
    vth = np.abs(data[:, first + len(CAPACITANCES)])

    drain = current["0"]
    gm = (current["gu"] - current["gd"]) / (2 * DELTA)
    gds = (current["du"] - current["dd"]) / (2 * DELTA)
    rows = np.column_stack([vgs, drain / WIDTH, gm / drain, gm / gds, gm / (2 * math.pi * cgg), cgg / WIDTH, vth])

    if not np.isfinite(rows).all():
        raise ValueError(f"{path}: values that are not finite")
    if (drain <= 0).any() or (cgg <= 0).any():
        raise ValueError(f"{path}: a drain current or gate capacitance that is not positive")
    return rows


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the SKY130 1.8 V transistors from ngspice")
    parser.add_argument("--jobs", type=int, default=3, help="corners simulated at once (at most 3)")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("gmid: PDK_ROOT is not set")
    OUT.mkdir(parents=True, exist_ok=True)
    for old in OUT.glob("*.csv"):
        old.unlink()

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        runs = dict(zip(CORNERS, pool.map(simulate, CORNERS)))

    failed = False
    for corner, (folder, problems) in runs.items():
        if problems:
            failed = True
            print(f"gmid: ngspice failed at {corner} (see {folder / 'sweep.log'}):", file=sys.stderr)
            for line in problems[:5]:
                print(f"  {line}", file=sys.stderr)
            continue
        for device in DEVICES:
            for length in LENGTHS:
                try:
                    rows = table(device, length, folder / f"{device}_{label(length)}.txt")
                except (OSError, ValueError) as error:
                    failed = True
                    print(f"gmid: {device} {corner} L={length}: {error}", file=sys.stderr)
                    continue
                np.savetxt(table_path(device, corner, length), rows, delimiter=",", fmt="%.6e",
                           header=",".join(COLUMNS), comments="")
    if failed:
        sys.exit(1)
    print(f"gmid: {len(CORNERS) * len(DEVICES) * len(LENGTHS)} tables in {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
