#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from measure.waveform import MeasureError  # noqa: E402
from plots import mismatch_run, save  # noqa: E402

BENCH = "iip2"
BLOCKER_DBM = -25.0
LIMIT_DBM = 45.0
STRETCH_DBM = 50.0
NAMES = ("im2_ppm", "iip2_dbm", "gain_db")


def intercept(ppm):
    return BLOCKER_DBM - 20 * math.log10(ppm * 1e-6)


def summary(view, matched, values, samples, folder):
    ppm = np.array([value["im2_ppm"] for value in values])
    dbm = np.array([value["iip2_dbm"] for value in values])
    three_sigma = ppm.mean() + 3 * ppm.std(ddof=1)
    worst = int(np.argmin(dbm))
    lines = [
        f"iip2 bench at tt, {len(values)} mismatch samples, {view} ({folder})",
        f"matched circuit: {matched['iip2_dbm']:.2f} dBm, gain {matched['gain_db']:.3f} dB",
        f"input-referred product: mean {ppm.mean():.1f} ppm, sigma {ppm.std(ddof=1):.1f} ppm, "
        f"mean plus 3 sigma {three_sigma:.1f} ppm (IIP2 {intercept(three_sigma):.2f} dBm)",
        f"IIP2 of the samples: median {np.median(dbm):.2f} dBm, mean {dbm.mean():.2f} dBm, "
        f"best {dbm.max():.2f} dBm, worst {dbm[worst]:.2f} dBm ({samples[worst].name})",
        f"samples under {LIMIT_DBM:g} dBm: {int(np.sum(dbm < LIMIT_DBM))}, under {STRETCH_DBM:g} dBm: "
        f"{int(np.sum(dbm < STRETCH_DBM))}",
    ]
    return "\n".join(lines) + "\n", three_sigma


def plot(view, matched, values, three_sigma, picture):
    dbm = np.array([value["iip2_dbm"] for value in values])
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    bins = np.arange(math.floor(dbm.min() / 2) * 2, math.ceil(dbm.max() / 2) * 2 + 2, 2)
    axes.hist(dbm, bins=bins, color="tab:blue", edgecolor="white")
    axes.axvline(LIMIT_DBM, color="tab:red", label=f"+{LIMIT_DBM:g} dBm row")
    axes.axvline(intercept(three_sigma), color="black", linestyle="--",
                 label=f"mean + 3 sigma of the product ({intercept(three_sigma):+.1f} dBm)")
    axes.set_xlabel("IIP2 (dBm)")
    axes.set_ylabel("samples")
    axes.set_title(f"IIP2 under mismatch at tt, {len(values)} samples, {view}\n"
                   f"matched {matched['iip2_dbm']:+.1f} dBm, blockers at 1.975 and 2.025 GHz, "
                   f"{BLOCKER_DBM:g} dBm each", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, picture)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/iip2_histogram.py")
    parser.add_argument("run", type=Path, help="a signoff sim run of the iip2 bench with mismatch samples")
    parser.add_argument("picture", type=Path)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        view, matched, values, samples = mismatch_run(arguments.run, BENCH, arguments.corner, NAMES)
        text, three_sigma = summary(view, matched, values, samples, arguments.run)
        plot(view, matched, values, three_sigma, arguments.picture)
    except MeasureError as error:
        print(f"doc/iip2_histogram.py: error: {error}", file=sys.stderr)
        return 1
    (arguments.run / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
