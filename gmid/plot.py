#!/usr/bin/env python3
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from lookup import load

ROOT = Path(__file__).resolve().parents[1]
PICTURE = ROOT / "doc" / "gmid.png"
CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LENGTHS = {"0.15": "-", "1.0": "--"}


def main():
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    for corner, colour in CORNERS.items():
        for length, style in LENGTHS.items():
            try:
                table = load("nfet", corner, length)
            except (OSError, ValueError) as error:
                sys.exit(f"plot: {error}")

            # strong-inversion side of the gm/ID peak only, which leaves out the junction leakage floor
            start = int(np.argmax(table["gm_over_id"]))
            part = table[start:]
            name = f"{corner}, L = {length} um"
            left.semilogx(part["id_per_w"] * 1e6, part["gm_over_id"], style, color=colour, label=name)
            right.semilogy(part["gm_over_id"], part["ft_hz"] / 1e9, style, color=colour, label=name)

    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    left.set_xlim(1e-3, 1e3)
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("fT (GHz)")
    right.set_xlim(0, 35)
    right.set_ylim(0.01, 100)
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    figure.suptitle("sky130 nfet_01v8, W = 5 um, Vds = 0.6 V", fontsize=10)
    figure.tight_layout()
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    # a palette image keeps the file well under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(PICTURE, optimize=True)
    print(f"plot: {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
