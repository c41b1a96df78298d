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
from plots import DRAWN_CELLS, mismatch_run, save  # noqa: E402

BENCH = "iq_mix"
IQ_CELLS = DRAWN_CELLS + ("lo_iq",)
LIMIT_DB = 35.0
NAMES = ("irr_db", "amplitude_ratio_db", "phase_error_deg", "gain_i_db", "gain_q_db")


def summary(view, matched, values, samples, folder):
    irr = np.array([value["irr_db"] for value in values])
    ratio = np.array([value["amplitude_ratio_db"] for value in values])
    phase = np.array([value["phase_error_deg"] for value in values])
    three_sigma = irr.mean() - 3 * irr.std(ddof=1)
    worst = int(np.argmin(irr))
    lines = [
        f"iq_mix bench at tt, {len(values)} mismatch samples, {view} ({folder})",
        f"matched circuit: {matched['irr_db']:.2f} dB, amplitude ratio {matched['amplitude_ratio_db']:+.4f} dB, "
        f"phase error {matched['phase_error_deg']:+.3f} deg",
        f"image rejection: mean {irr.mean():.2f} dB, sigma {irr.std(ddof=1):.2f} dB, "
        f"mean less 3 sigma {three_sigma:.2f} dB, median {np.median(irr):.2f} dB",
        f"worst sample {irr[worst]:.2f} dB ({samples[worst].name}), best {irr.max():.2f} dB, "
        f"under {LIMIT_DB:g} dB: {int(np.sum(irr < LIMIT_DB))}",
        f"amplitude ratio sigma {ratio.std(ddof=1):.4f} dB, phase error sigma {phase.std(ddof=1):.3f} deg",
    ]
    return "\n".join(lines) + "\n", three_sigma


def plot(view, matched, values, three_sigma, folder, picture):
    irr = np.array([value["irr_db"] for value in values])
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    bins = np.arange(math.floor(min(irr.min(), LIMIT_DB) / 2) * 2, math.ceil(irr.max() / 2) * 2 + 2, 2)
    axes.hist(irr, bins=bins, color="tab:blue", edgecolor="white")
    axes.axvline(LIMIT_DB, color="tab:red", label=f"{LIMIT_DB:g} dB row")
    axes.axvline(three_sigma, color="black", linestyle="--", label=f"mean less 3 sigma ({three_sigma:.1f} dB)")
    axes.set_xlabel("image rejection (dB)")
    axes.set_ylabel("samples")
    axes.set_title(f"IQ pair image rejection under mismatch at tt, {len(values)} samples, {view}\n"
                   f"matched {matched['irr_db']:.1f} dB, run {folder}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, picture)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="doc/iq_histogram.py",
        description="Draws doc/iq_histogram.png, the image rejection of the iq_mix mismatch samples of make iq-mismatch.",
    )
    parser.add_argument("run", type=Path, help="a signoff sim run of the iq_mix bench with mismatch samples")
    parser.add_argument("picture", type=Path)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        view, matched, values, samples = mismatch_run(arguments.run, BENCH, arguments.corner, NAMES, IQ_CELLS)
        text, three_sigma = summary(view, matched, values, samples, arguments.run)
        plot(view, matched, values, three_sigma, arguments.run, arguments.picture)
    except MeasureError as error:
        print(f"doc/iq_histogram.py: error: {error}", file=sys.stderr)
        return 1
    (arguments.run / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
