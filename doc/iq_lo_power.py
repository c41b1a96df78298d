#!/usr/bin/env python3
# Generates doc/iq_lo_power.png from the LO sweep of the iq_mix bench that `make iq-datasheet` runs.
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "doc"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from plots import CORNERS, DRAWN_CELLS, common_view, corner_list, figures, lo_runs, save  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

IQ_CELLS = DRAWN_CELLS + ("lo_iq",)
ROW_DB = 35.0


def sweep(runs):
    levels = np.array(sorted(runs))
    rejection = np.array([figures(runs[level], ("irr_db",))["irr_db"] for level in levels])
    return levels, rejection


def plot(folder, picture, corners, levels):
    runs = lo_runs(folder, corners, levels)
    folders = [path for sweep_runs in runs.values() for path in sweep_runs.values()]
    drawn = common_view(folders, IQ_CELLS, "drawn cells extracted")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    table = {}
    for corner in runs:
        levels_db, rejection = sweep(runs[corner])
        table[corner] = dict(zip(levels_db, rejection))
        axes.plot(levels_db, rejection, "o-", color=CORNERS[corner], markersize=4, label=corner)
    axes.axhline(ROW_DB, color="black", linewidth=0.8, linestyle="--", label="35 dB")
    axes.set_xlabel("available LO power, 100 ohm differential (dBm)")
    axes.set_ylabel("image rejection (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"Image rejection against LO power, no mismatch\niq_mix bench at {corner_list(table)}, "
                   f"{drawn}", fontsize=9)
    figure.tight_layout()
    return save(figure, picture), table


def main(argv=None):
    parser = argparse.ArgumentParser(description="image rejection of the IQ pair against LO power")
    parser.add_argument("folder", help="the signoff sim folder of the LO sweep (its spec/iq_mix)")
    parser.add_argument("picture")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--lo-dbm", required=True)
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    levels = [float(level) for level in arguments.lo_dbm.split(",")]
    try:
        picture, table = plot(arguments.folder, arguments.picture, corners, levels)
    except MeasureError as error:
        print(f"iq_lo_power: {error}", file=sys.stderr)
        return 1
    print(f"wrote {picture}")
    for corner, values in table.items():
        print(corner, " ".join(f"{level:g}:{value:.2f}" for level, value in sorted(values.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
