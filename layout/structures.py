import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from networks import NetlistError, pin_resistances, read_netlist  # noqa: E402
from primitives import Drawing, generic_po, high_po_row, tapped_po  # noqa: E402

# SHEETS AND CONTACTS
# Magic's extraction values at tt, so that the hand count and Magic start from the same numbers
POLY = 48.2
DIFFUSION = 120.0
LI = 12.8
METAL1 = 0.125
POLY_CONTACT = 152.0
DIFFUSION_CONTACT = 185.0
MCON = 9.3

# SIZES
HEAD_BODY = 2.0
HEAD_NEAR = 0.56  # plain poly from the resistor marker to the first contact row
WIDE = 24.0
NARROW = 4.0
TAP_GAP = 0.5
HIGH_PO_L = 1.0
GATE_L = 0.18
FINGER = 6.0
GATE_NECK = 0.27  # poly from the diffusion edge to the contact pad
CONTACT_PITCH = 0.34


def contact_count(width):
    return int((width - 0.2 - 0.17) / CONTACT_PITCH + 1e-6) + 1


def pad_pin(d, name, pad):
    d.pin("m1", name, *pad)


def substrate_tap(d, x0, y0, x1, y1):
    d.box("tap", x0, y0, x1, y1)
    d.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.34)
    d.box("li", x0, y0, x1, y1)
    d.cuts("mcon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.19)
    d.pin("m1", "vss", x0, y0, x1, y1)


# RESISTOR HEADS
def head(name, width, rows):
    d = Drawing(name)
    low, high = generic_po(d, 0.0, 0.0, width, HEAD_BODY, rows)
    pad_pin(d, "a", low)
    pad_pin(d, "b", high)
    return d


def tapped(name):
    d = Drawing(name)
    low, high = tapped_po(d, 0.0, HEAD_BODY + TAP_GAP / 2, WIDE, HEAD_BODY, TAP_GAP, rows=2)
    pad_pin(d, "a", low)
    pad_pin(d, "b", high)
    return d


def high_po(name):
    d = Drawing(name)
    (low, high), = high_po_row(d, 0.0, 0.0, HIGH_PO_L, ["r"])
    pad_pin(d, "a", low)
    pad_pin(d, "b", high)
    substrate_tap(d, 5.0, 1.0, 5.8, 4.0)
    return d


# GATE FINGERS
def gate_pad(d, cx, y0, y1):
    """Poly pad with one contact, li, mcon and metal 1 over it."""
    d.box("poly", cx - 0.165, y0, cx + 0.165, y1)
    for layer in ("licon", "mcon"):
        d.box(layer, cx - 0.085, y0 + 0.08, cx + 0.085, y1 - 0.08)
    d.box("npc", cx - 0.265, y0 - 0.02, cx + 0.265, y1 + 0.02)
    d.box("li", cx - 0.085, y0, cx + 0.085, y1)
    d.box("m1", cx - 0.13, y0, cx + 0.13, y1)


def diffusion_strap(d, cx):
    """Contacts, li and metal 1 along one diffusion region of the finger."""
    rows = contact_count(FINGER)
    span = (rows - 1) * CONTACT_PITCH + 0.17
    ly0 = (FINGER - span) / 2
    for j in range(rows):
        d.box("licon", cx - 0.085, ly0 + j * CONTACT_PITCH, cx + 0.085, ly0 + j * CONTACT_PITCH + 0.17)
    d.box("li", cx - 0.085, ly0 - 0.08, cx + 0.085, ly0 + span + 0.08)
    d.cuts("mcon", cx - 0.085, ly0, cx + 0.085, ly0 + span, 0.17, 0.19)
    return (cx - 0.13, 0.04, cx + 0.13, FINGER - 0.04)


def finger(d, bottom, top):
    """One nfet_01v8 finger at x 0.3, diffusion from y 0; returns the gate's centre and the two straps."""
    gx = 0.3
    cx = gx + GATE_L / 2
    d.box("diff", 0.0, 0.0, 2 * 0.3 + GATE_L, FINGER)
    d.box("nsdm", -0.125, -0.125, 2 * 0.3 + GATE_L + 0.125, FINGER + 0.125)
    y0 = -GATE_NECK if bottom else -0.13
    y1 = FINGER + GATE_NECK if top else FINGER + 0.13
    d.box("poly", gx, y0, gx + GATE_L, y1)
    if bottom:
        gate_pad(d, cx, -GATE_NECK - 0.33, -GATE_NECK)
    if top:
        gate_pad(d, cx, FINGER + GATE_NECK, FINGER + GATE_NECK + 0.33)
    source = diffusion_strap(d, 0.15)
    drain = diffusion_strap(d, 0.3 + GATE_L + 0.15)
    substrate_tap(d, 2.0, 1.0, 2.8, 5.0)
    return cx, source, drain


def gate_single(name):
    d = Drawing(name)
    cx, source, drain = finger(d, bottom=True, top=False)
    d.pin("m1", "g", cx - 0.13, -1.5, cx + 0.13, -GATE_NECK)
    d.pin("m1", "s", *source)
    d.pin("m1", "d", *drain)
    return d


def gate_double(name):
    d = Drawing(name)
    cx, source, drain = finger(d, bottom=True, top=True)

    # a metal-1 loop round the source joins both pads, with the pin halfway
    low, high = -1.5, FINGER + 1.5
    d.box("m1", cx - 0.13, low, cx + 0.13, -GATE_NECK)
    d.box("m1", cx - 0.13, FINGER + GATE_NECK, cx + 0.13, high)
    d.box("m1", -1.5, low, cx + 0.13, low + 0.5)
    d.box("m1", -1.5, high - 0.5, cx + 0.13, high)
    d.pin("m1", "g", -1.5, low, -1.0, high)
    d.pin("m1", "s", *source)
    d.pin("m1", "d", *drain)
    return d


# SOURCE REGION
def source_region(name):
    """The finger with its source strap run down past the gate to a 1.4 um metal-2 bus, as in rf_gm."""
    d = Drawing(name)
    cx, source, drain = finger(d, bottom=False, top=True)
    bus = (-3.0, -1.6)
    d.box("m1", source[0], bus[0], source[2], source[3])
    d.cuts("via1", source[0] + 0.055, bus[0] + 0.085, source[2] - 0.055, bus[1] - 0.085, 0.15, 0.17)
    d.pin("m2", "s", -2.0, bus[0], 3.0, bus[1])
    d.pin("m1", "g", cx - 0.13, FINGER + GATE_NECK, cx + 0.13, FINGER + 1.5)
    d.pin("m1", "d", *drain)
    return d


CELLS = {
    "ts_head_wide": lambda name: head(name, WIDE, rows=2),
    "ts_head_wide_one_row": lambda name: head(name, WIDE, rows=1),
    "ts_head_narrow": lambda name: head(name, NARROW, rows=1),
    "ts_tapped": tapped,
    "ts_high_po": high_po,
    "ts_gate_single": gate_single,
    "ts_gate_double": gate_double,
    "ts_source": source_region,
}


# HAND COUNTS
def head_count(width, rows):
    span = 0.17 + (rows - 1) * CONTACT_PITCH
    mcons = int((width - 0.2 - 0.17) / 0.36 + 1e-6) + 1
    poly = POLY * HEAD_NEAR / width
    contacts = POLY_CONTACT / (contact_count(width) * rows)

    # the pin sits at the middle of the pad, so each half of the pad carries its current to it
    pad = METAL1 * (width / 2 - 0.05) / (span + 0.12) / 6
    return poly + contacts + MCON / mcons + pad


def gate_feed():
    """Contact, mcon and the poly from the contact to the diffusion edge."""
    pad = 0.165 / 0.33
    return POLY_CONTACT + MCON + POLY * (pad + GATE_NECK / GATE_L)


def finger_poly():
    return POLY * FINGER / GATE_L


def strap_count():
    """Contacts, mcons, the diffusion to the gate and the metal-1 strap fed at its middle."""
    contacts = DIFFUSION_CONTACT / contact_count(FINGER)
    mcons = MCON / (int((contact_count(FINGER) - 1) * CONTACT_PITCH / 0.36 + 1e-6) + 1)
    diffusion = DIFFUSION * 0.065 / FINGER
    strap = METAL1 * (FINGER / 2 - 0.04) / 0.26 / 6
    return contacts + mcons + diffusion + strap


def source_bus_count():
    """The source strap fed from one end through the bus's via1s, as in rf_gm."""
    contacts = DIFFUSION_CONTACT / contact_count(FINGER)
    mcons = MCON / (int((contact_count(FINGER) - 1) * CONTACT_PITCH / 0.36 + 1e-6) + 1)
    diffusion = DIFFUSION * 0.065 / FINGER
    vias = 4.5 / 4
    run = METAL1 * 2.34 / 0.26
    strap = METAL1 * (FINGER - 0.08) / 0.26 / 3
    return contacts + mcons + diffusion + vias + run + strap


# cell, pin (None for the network with no pin), what is measured, hand count, method
ROWS = [
    ("ts_head_wide", "a", "24 um head, two rows", head_count(WIDE, 2), "poly, 140 contacts, mcons, pad"),
    ("ts_head_wide_one_row", "a", "24 um head, one row", head_count(WIDE, 1), "poly, 70 contacts, mcons, pad"),
    ("ts_head_narrow", "a", "4 um head, one row", head_count(NARROW, 1), "poly, 11 contacts, mcons, pad"),
    ("ts_tapped", "a", "tapped stripe, end head", head_count(WIDE, 2), "as the 24 um head"),
    ("ts_tapped", None, "tapped stripe, body to body", POLY * TAP_GAP / WIDE, "0.5 um of plain poly"),
    ("ts_high_po", "a", "high_po, lower head", 0.0, "held in the model's rend"),
    ("ts_high_po", "b", "high_po, upper head", 0.0, "held in the model's rend"),
    ("ts_gate_single", "g", "gate, one end", gate_feed() + finger_poly() / 3, "feed + R/3"),
    ("ts_gate_double", "g", "gate, both ends", gate_feed() / 2 + finger_poly() / 12, "feed/2 + R/12"),
    ("ts_gate_single", "s", "source, strap pin", strap_count(), "17 contacts, diffusion, strap"),
    ("ts_source", "s", "source, from the bus", source_bus_count(), "as above, via1 and strap run"),
]


def magic_value(found, pin, cell):
    if pin is None:
        inner = [value for (start, _), value in found.items() if "." in start]
    else:
        inner = [value for (start, _), value in found.items() if start == pin]
    if len(inner) != 1:
        raise NetlistError(f"{cell}: expected one device terminal on {pin or 'the inner net'}, found {len(inner)}")
    return inner[0]


def table(folder):
    print(f"{'structure':<30} {'hand':>8} {'Magic':>8} {'ratio':>6}  hand count")
    cache = {}
    for cell, pin, what, hand, method in ROWS:
        if cell not in cache:
            cache[cell] = pin_resistances(read_netlist(Path(folder) / f"{cell}.spice"))
        magic = magic_value(cache[cell], pin, cell)
        ratio = f"{magic / hand:6.2f}" if hand > 0 else f"{'':>6}"
        print(f"{what:<30} {hand:8.2f} {magic:8.2f} {ratio}  {method}")


def main():
    parser = argparse.ArgumentParser(description="resistance test structures: draw them, or read their extraction")
    parser.add_argument("--table", metavar="FOLDER", help="read FOLDER/CELL.spice and print hand count against Magic")
    arguments = parser.parse_args()
    if arguments.table:
        try:
            table(arguments.table)
        except NetlistError as error:
            sys.exit(f"error: {error}")
        return
    for name, make in CELLS.items():
        make(name).write()


if __name__ == "__main__":
    main()
