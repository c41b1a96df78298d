import argparse
import sys
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet, resistance, spread_resistance  # noqa: E402

LAYERS = {"poly": (66, 20), "licon": (66, 44)}

# WINDOWS OF rf_gm
# the RE stripe, the p-side termination stripe, and the gate bar of one quarter of the p-side fingers
RE_WINDOW = (-12.5, -28.0, 12.5, -9.0)
TERMINATION_WINDOW = (-41.5, -28.0, -28.5, -9.0)
GATE_BAR_WINDOW = (-24.9, -0.65, -16.9, -0.2)
FINGER_LENGTH = 6.0


def boxes(cell, layer, window):
    found = []
    for polygon in cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x1 > window[0] and x0 < window[2] and y1 > window[1] and y0 < window[3]:
            found.append((x0, y0, x1, y1))
    return found


def stripe(cell, window, step, sheet_ohms, contact_ohms):
    """End-to-end resistance of one poly stripe contacted at both heads."""
    poly = boxes(cell, "poly", window)
    if len(poly) != 1:
        raise ValueError(f"expected one poly stripe in {window}, found {len(poly)}")
    frame = poly[0]
    sheet = Sheet(frame, step, sheet_ohms)
    sheet.conductor(frame)
    middle = (frame[1] + frame[3]) / 2
    cuts = boxes(cell, "licon", window)
    for cut in cuts:
        sheet.contact("top" if cut[1] > middle else "bottom", cut, contact_ohms)
    return resistance(sheet, "top", "bottom"), len(cuts)


def gate_quarter(cell, step, sheet_ohms, contact_ohms):
    """Series resistance of one gate bar and its fingers, each finger drawing an equal share."""
    bars = [box for box in boxes(cell, "poly", GATE_BAR_WINDOW) if box[2] - box[0] > 5]
    if len(bars) != 1:
        raise ValueError(f"expected one gate bar in {GATE_BAR_WINDOW}, found {len(bars)}")
    bar = bars[0]
    fingers = [box for box in boxes(cell, "poly", (bar[0], bar[1], bar[2], FINGER_LENGTH + 0.2))
               if box[1] > bar[1] and box[0] >= bar[0] - 1e-6 and box[2] <= bar[2] + 1e-6]
    sheet = Sheet((bar[0], bar[1], bar[2], max(finger[3] for finger in fingers)), step, sheet_ohms)
    sheet.conductor(bar)
    for finger in fingers:
        sheet.conductor(finger)
    cuts = [cut for cut in boxes(cell, "licon", bar)
            if cut[0] >= bar[0] and cut[2] <= bar[2] and cut[1] >= bar[1] and cut[3] <= bar[3]]
    for cut in cuts:
        sheet.contact("bus", cut, contact_ohms)
    channel = np.zeros_like(sheet.metal)
    for finger in fingers:
        channel |= sheet.cells((finger[0], 0.0, finger[2], FINGER_LENGTH))
    return spread_resistance(sheet, "bus", channel), len(fingers), len(cuts)


def main():
    parser = argparse.ArgumentParser(description="resistance of the drawn poly heads and gates of rf_gm")
    parser.add_argument("--gds", default="build/gds/rf_gm.gds")
    parser.add_argument("--step", type=float, default=0.03, help="grid step in um")
    parser.add_argument("--sheet", type=float, default=48.2, help="poly sheet resistance in ohm, tt")
    parser.add_argument("--contact", type=float, default=145.28, help="poly contact in ohm, tt")
    parser.add_argument("--gate-contact", type=float, default=160.8,
                        help="gate contact with its mcon, strap and via1, in ohm, tt")
    arguments = parser.parse_args()

    cell = gdstk.read_gds(arguments.gds).top_level()[0]
    for name, window in (("RE stripe, head to head", RE_WINDOW), ("termination stripe", TERMINATION_WINDOW)):
        value, count = stripe(cell, window, arguments.step, arguments.sheet, arguments.contact)
        print(f"{name}: {value:.2f} ohm through {count} contacts")
    value, fingers, cuts = gate_quarter(cell, arguments.step, arguments.sheet, arguments.gate_contact)
    print(f"gate quarter: {value:.2f} ohm for {fingers} fingers and {cuts} contacts")


if __name__ == "__main__":
    main()
