#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parents[1] / "build" / "gmid"


def label(length):
    if isinstance(length, str) and "p" in length:
        return length
    text = f"{float(length):g}"
    return (text if "." in text else text + ".0").replace(".", "p")


def load(device, corner, length):
    path = TABLES / f"{device}_{corner}_{label(length)}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing (run gmid/gmid.py, or pick another device, corner or length)")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size == 0:
        raise ValueError(f"{path} is empty")
    return table


def lookup(device, corner, length, gm_over_id, current):
    table = load(device, corner, length)
    ratio = table["gm_over_id"]

    # The highest-Vgs crossing is taken. The pfet curves have a second hump in weak inversion,
    # so a target can be met at more than one bias, and only this one is unique.
    above = np.nonzero(ratio >= gm_over_id)[0]
    if len(above) == 0:
        raise ValueError(f"gm/ID {gm_over_id:g} is above the table's peak of {ratio.max():.1f} 1/V")
    row = above[-1]
    if row == len(ratio) - 1:
        raise ValueError(f"gm/ID {gm_over_id:g} is below the table's {ratio[-1]:.2f} 1/V at the top of the sweep")
    fraction = (ratio[row] - gm_over_id) / (ratio[row] - ratio[row + 1])

    def between(name, log=False):
        low, high = table[name][row], table[name][row + 1]
        if log:
            return float(np.exp(np.log(low) + fraction * (np.log(high) - np.log(low))))
        return float(low + fraction * (high - low))

    id_per_w = between("id_per_w", log=True)
    width = current / id_per_w
    return {
        "w_um": width,
        "vgs": between("vgs"),
        "id_per_w": id_per_w,
        "ft_hz": between("ft_hz", log=True),
        "gm_over_gds": between("gm_over_gds"),
        "cgg_f": between("cgg_per_w") * width,
        "vth": between("vth"),
    }


def main():
    parser = argparse.ArgumentParser(description="Size a transistor from the gm/ID tables")
    parser.add_argument("device", choices=["nfet", "pfet"])
    parser.add_argument("corner", choices=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("length", help="um, one of the tabled lengths (0.15 0.18 0.25 0.5 1.0)")
    parser.add_argument("gm_over_id", type=float, help="1/V")
    parser.add_argument("current", type=float, help="drain current, A")
    args = parser.parse_args()
    try:
        point = lookup(args.device, args.corner, args.length, args.gm_over_id, args.current)
    except (OSError, ValueError) as error:
        sys.exit(f"lookup: {error}")

    # pfet voltages are magnitudes
    print(f"{args.device} {args.corner} L={args.length} um, gm/ID {args.gm_over_id:g} 1/V, ID {args.current * 1e3:g} mA")
    print(f"  W       {point['w_um']:9.3f} um")
    print(f"  |Vgs|   {point['vgs']:9.3f} V")
    print(f"  |Vth|   {point['vth']:9.3f} V")
    print(f"  ID/W    {point['id_per_w'] * 1e6:9.3f} uA/um")
    print(f"  fT      {point['ft_hz'] / 1e9:9.3f} GHz")
    print(f"  gm/gds  {point['gm_over_gds']:9.2f}")
    print(f"  Cgg     {point['cgg_f'] * 1e15:9.2f} fF")


if __name__ == "__main__":
    main()
