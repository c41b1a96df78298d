from pathlib import Path

import gdstk

# SIZES
GM_L = 0.18
GM_FINGER = 6.0
GM_NF = 34
RE_W = 24.0
RE_L = 7.6
RE_GAP = 0.5
RT_L = 7.2
RTERM_W = 12.0
RTERM_L = 9.6
CIN_SIDE = 38.7
CC_SIDE = 31.6

QUAD_L = 0.15
QUAD_FINGER = 6.0
QUAD_NF = 8
RC_L = 8.3
CT_SIDE = 24.5

HIGH_PO_W = 5.73  # a kit width, so Magic extracts the fixed-width device
HIGH_PO_PITCH = HIGH_PO_W + 1.0

OUT = Path("build/gds")

# LAYERS
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
}
PIN = {"m1": 68, "m2": 69, "m3": 70, "m4": 71}

# cut size, cut space, enclosure by the metal below and above
CUT = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.2, 0.2, 0.085, 0.065),
    "via3": (0.2, 0.2, 0.09, 0.065),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centre an array of square cuts in a box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, x0, y0, x1, y1, low, high):
        """Metals low to high over one box, with cuts between them."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.box(metal, x0, y0, x1, y1)
        for lower, upper in zip(levels, levels[1:]):
            cut = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}[lower]
            size, space, enc_low, enc_high = CUT[cut]
            inset = max(enc_low, enc_high)
            self.cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)

    def pin(self, metal, name, x0, y0, x1, y1):
        self.box(metal, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=PIN[metal], datatype=16))
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=PIN[metal], texttype=5))

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(OUT / f"{self.cell.name}.gds")


# TAP RINGS
def tap_ring(d, x0, y0, x1, y1, kind, width=0.41):
    """Tap ring whose inner edge is the box; li over it, no metal 1."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        d.box("tap", sx0, sy0, sx1, sy1)
        d.box("li", sx0, sy0, sx1, sy1)
        d.cuts("licon", sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12, 0.17, 0.34)
    d.box(implant, x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y0 + 0.125)
    d.box(implant, x0 - width - 0.125, y1 - 0.125, x1 + width + 0.125, y1 + width + 0.125)
    d.box(implant, x0 - width - 0.125, y0, x0 + 0.125, y1)
    d.box(implant, x1 - 0.125, y0, x1 + width + 0.125, y1)


def strap_ring_side(d, x0, y0, x1, y1):
    """Metal 1 over one stretch of a ring's li."""
    d.box("m1", x0, y0, x1, y1)
    d.cuts("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.17, 0.19)


# TRANSISTOR ROWS
def mos_island(d, x0, y0, length, finger, gates, regions, up, bus, ring_y, body=None, widths=None):
    """One diffusion of fingers; regions go up or down to their met2 buses.

    gates: net of each poly finger, None for a dummy.
    regions: net of each diffusion between and beside the fingers.
    """
    pitch = length + 0.3
    x1 = x0 + len(gates) * pitch + 0.3
    half = {net: (widths or {}).get(net, 0.5) / 2 for net in bus}
    d.box("diff", x0, y0, x1, y0 + finger)
    bar = (y0 - 0.6, y0 - 0.27)

    # FINGERS
    for k, net in enumerate(gates):
        gx = x0 + 0.3 + k * pitch
        d.box("poly", gx, bar[1], gx + length, y0 + finger + 0.13)
        if net is None:
            cx = gx + length / 2
            d.box("poly", cx - 0.165, bar[0], cx + 0.165, bar[1])
            d.box("licon", cx - 0.085, bar[0] + 0.08, cx + 0.085, bar[1] - 0.08)

            # the gate joins the diffusion on both sides, so the dummy has one net on all three ends
            inner = k + 1 if k == 0 else k
            rx = x0 + 0.15 + inner * pitch
            d.box("li", min(rx, cx) - 0.085, bar[0], max(rx, cx) + 0.085, bar[1])
            d.box("li", rx - 0.085, bar[0], rx + 0.085, y0 + 0.2)

    # GATE BARS
    k = 0
    while k < len(gates):
        net = gates[k]
        if net is None:
            k += 1
            continue
        last = k
        while last + 1 < len(gates) and gates[last + 1] == net:
            last += 1
        gx0 = x0 + 0.3 + k * pitch
        gx1 = x0 + 0.3 + last * pitch + length
        d.box("poly", gx0, bar[0], gx1, bar[1])
        inner = [x0 + 0.15 + r * pitch for r in range(k + 1, last + 1) if regions[r] in up]
        d.box("li", inner[0] - 0.085, bar[0], inner[-1] + 0.085, bar[1])
        for cx in inner:
            d.box("licon", cx - 0.085, bar[0] + 0.08, cx + 0.085, bar[1] - 0.08)
            d.box("mcon", cx - 0.085, bar[0] + 0.08, cx + 0.085, bar[1] - 0.08)
            top = bar[1] - 0.02
            d.box("m1", cx - 0.13, bus[net] - 0.25, cx + 0.13, top)
            d.box("via1", cx - 0.075, bus[net] - 0.075, cx + 0.075, bus[net] + 0.075)
        k = last + 1
    d.box("npc", x0, bar[0] - 0.02, x1, bar[1] + 0.02)

    # SOURCE AND DRAIN
    rows = int((finger - 0.2 - 0.17) / 0.34) + 1
    span = (rows - 1) * 0.34 + 0.17
    ly0 = y0 + (finger - span) / 2
    for r, net in enumerate(regions):
        cx = x0 + 0.15 + r * pitch
        for j in range(rows):
            d.box("licon", cx - 0.085, ly0 + j * 0.34, cx + 0.085, ly0 + j * 0.34 + 0.17)
        d.box("li", cx - 0.085, ly0 - 0.08, cx + 0.085, ly0 + span + 0.08)
        d.cuts("mcon", cx - 0.085, ly0, cx + 0.085, ly0 + span, 0.17, 0.19)
        if net in up:
            d.box("m1", cx - 0.13, y0 + 0.04, cx + 0.13, bus[net] + half[net])
        else:
            d.box("m1", cx - 0.13, bus[net] - half[net], cx + 0.13, y0 + finger - 0.04)
            if net == body:
                d.box("mcon", cx - 0.085, ring_y[0] + 0.12, cx + 0.085, ring_y[0] + 0.29)
        d.cuts("via1", cx - 0.075, bus[net] - half[net] + 0.085, cx + 0.075, bus[net] + half[net] - 0.085, 0.15, 0.17)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + finger + 0.125)
    return x1


def region_x(x0, length, index):
    return x0 + 0.15 + index * (length + 0.3)


# RESISTORS
def high_po(d, cx, y0, length):
    """Vertical res_high_po stripe from y0; returns the two met1 pads."""
    hw = HIGH_PO_W / 2
    body = (y0 + 2.08, y0 + 2.08 + length)
    d.box("poly", cx - hw, y0, cx + hw, body[1] + 2.08)
    d.box("polyres", cx - hw, body[0], cx + hw, body[1])
    pads = []
    for lo, hi in ((body[0] - 2.0, body[0]), (body[1], body[1] + 2.0)):
        slots = int((HIGH_PO_W - 0.5) / 0.71) + 1
        first = cx - (slots - 1) * 0.71 / 2
        for i in range(slots):
            d.box("licon", first + i * 0.71 - 0.095, lo, first + i * 0.71 + 0.095, hi)
        d.box("li", cx - hw, lo - 0.08, cx + hw, hi + 0.08)
        d.cuts("mcon", cx - hw + 0.1, lo + 0.01, cx + hw - 0.1, hi - 0.01, 0.17, 0.19)
        d.box("m1", cx - hw + 0.02, lo - 0.025, cx + hw - 0.02, hi + 0.02)
        pads.append((cx - hw + 0.02, lo - 0.025, cx + hw - 0.02, hi + 0.02))
    return pads


def high_po_marks(d, x0, y0, x1, y1):
    """Implant, NPC and RPM over a block of high_po stripes given by its poly box."""
    d.box("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    d.box("psdm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    d.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def high_po_row(d, cx, y0, length, nets):
    """Stripes side by side, centred on cx; nets gives each stripe's role."""
    count = len(nets)
    first = cx - (count - 1) * HIGH_PO_PITCH / 2
    pads = [high_po(d, first + i * HIGH_PO_PITCH, y0, length) for i in range(count)]
    hw = HIGH_PO_W / 2
    high_po_marks(d, first - hw, y0, first + (count - 1) * HIGH_PO_PITCH + hw, y0 + length + 4.16)
    return pads


def po_stripe(d, cx, width, bodies, rows):
    """Vertical res_generic_po bodies in one poly stripe, contacted at both ends only.

    bodies: (bottom, top) of each marker, from the bottom up; plain poly joins them.
    Returns the bottom and top met1 pads. The kit's model leaves out the heads, and a poly
    contact is about 145 ohm, so a low value needs wide heads with several rows of contacts.
    """
    hw = width / 2
    span = 0.17 + (rows - 1) * 0.34
    d.box("poly", cx - hw, bodies[0][0] - 0.68 - span, cx + hw, bodies[-1][1] + 0.68 + span)
    for body in bodies:
        d.box("polyres", cx - hw, body[0], cx + hw, body[1])
    pads = []
    for c0 in (bodies[0][0] - 0.56 - span, bodies[-1][1] + 0.56):
        c1 = c0 + span
        d.cuts("licon", cx - hw + 0.1, c0, cx + hw - 0.1, c1, 0.17, 0.17)
        d.box("npc", cx - hw, c0 - 0.1, cx + hw, c1 + 0.1)
        d.box("li", cx - hw + 0.05, c0 - 0.08, cx + hw - 0.05, c1 + 0.08)
        d.cuts("mcon", cx - hw + 0.1, c0, cx + hw - 0.1, c1, 0.17, 0.19)
        d.box("m1", cx - hw + 0.05, c0 - 0.06, cx + hw - 0.05, c1 + 0.06)
        pads.append((cx - hw + 0.05, c0 - 0.06, cx + hw - 0.05, c1 + 0.06))
    return pads


def generic_po(d, cx, cy, width, length, rows=1):
    return po_stripe(d, cx, width, [(cy - length / 2, cy + length / 2)], rows)


def tapped_po(d, cx, top, width, length, gap, rows):
    """Two halves under one stripe, the plain poly between them as the tap, so they share no head."""
    lower = top - 2 * length - gap
    return po_stripe(d, cx, width, [(lower, lower + length), (top - length, top)], rows)


# CAPACITORS
def mim_pair(d, x0, y0, side, gap=1.0):
    """Two equal MIM capacitors side by side from (x0, y0) on one met3 plate, one met4 top plate."""
    for i in range(2):
        cx0 = x0 + i * (side + gap)
        d.box("capm", cx0, y0, cx0 + side, y0 + side)
        d.cuts("via3", cx0 + 0.3, y0 + 0.3, cx0 + side - 0.3, y0 + side - 0.3, 0.2, 0.8)
    x1 = x0 + 2 * side + gap
    d.box("m3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + side + 0.2)
    d.box("m4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + side - 0.1)
    return x1


def hbus(d, y, x0, x1, width=0.5):
    d.box("m2", x0, y - width / 2, x1, y + width / 2)


# RF TRANSCONDUCTOR
def rf_gm():
    d = Drawing("rf_gm")
    half = GM_NF // 2
    pitch = GM_L + 0.3

    # PAIR
    # A B B A, one isolated p-well for each quarter, so both sources see the same well junction
    ring_gap = 0.45
    ring_w = 0.41
    well_gap = 0.6
    separator = 1.6
    margin = ring_gap + ring_w + well_gap
    step = (half + 2) * pitch + 0.3 + 2 * margin + separator
    ring_y = (-1.0 - ring_w, -1.0)
    top_ring = (GM_FINGER + 0.5, GM_FINGER + 0.5 + ring_w)
    hole_y = (ring_y[0] - well_gap, top_ring[1] + well_gap)

    # the B drains stop under the lower drain bus, so the RT legs over them can drop to the upper one
    bus = {"g_p": -4.1, "g_n": -4.9, "src_p": -6.35, "src_n": -8.15, "d_n": 9.6, "d_p": 10.4}  # gap against gate to source coupling
    widths = {"src_p": 1.4, "src_n": 1.4}  # wide source buses, since any ohm there adds to RE
    band = {net: (bus[net] - width / 2, bus[net] + width / 2) for net, width in widths.items()}
    up = {"d_p", "d_n"}
    segments = []
    for i, side in enumerate("pnnp"):
        gates = [None] + [f"g_{side}"] * half + [None]
        regions = [f"src_{side}"] + [f"src_{side}" if r % 2 == 0 else f"d_{side}" for r in range(half + 1)] + [f"d_{side}"]
        if i >= 2:
            gates, regions = gates[::-1], regions[::-1]
        segments.append(((i - 2) * step + separator / 2 + margin, gates, regions, f"src_{side}"))
    holes = []
    for x0, gates, regions, body in segments:
        x1 = mos_island(d, x0, 0.0, GM_L, GM_FINGER, gates, regions, up, bus, ring_y, body, widths)
        tap_ring(d, x0 - ring_gap, ring_y[1], x1 + ring_gap, top_ring[0], "p", ring_w)
        holes.append((x0 - margin, x1 + margin))

    # DEEP N-WELL AND ITS RING
    hole_x0, hole_x1 = holes[0][0], holes[-1][1]
    dn = (hole_x0 - 1.03, hole_y[0] - 1.03, hole_x1 + 1.03, hole_y[1] + 1.03)
    d.box("dnwell", *dn)
    out = (dn[0] - 0.4, dn[1] - 0.4, dn[2] + 0.4, dn[3] + 0.4)
    d.box("nwell", out[0], out[1], out[2], hole_y[0])
    d.box("nwell", out[0], hole_y[1], out[2], out[3])
    d.box("nwell", out[0], out[1], hole_x0, out[3])
    d.box("nwell", hole_x1, out[1], out[2], out[3])
    for left, right in zip(holes, holes[1:]):
        d.box("nwell", left[1], out[1], right[0], out[3])
    tap_ring(d, dn[0] + 0.51, dn[1] + 0.51, dn[2] - 0.51, dn[3] - 0.51, "n", ring_w)
    for side in (-1, 1):
        x = dn[0] + 0.1 if side < 0 else dn[2] - 0.51
        strap_ring_side(d, x, 0.0, x + ring_w, GM_FINGER)

    # BUSES
    reach = 39.0
    for net, y in bus.items():
        hbus(d, y, -reach, reach, widths.get(net, 0.5))

    # the src_p bus carries metal 3 as well, since the far A quarters feed it
    d.stack(-reach, band["src_p"][0], reach, band["src_p"][1], "m2", "m3")

    # DEGENERATION
    # One stripe on the pair's axis: src_p head, the RE_p body, the tap src_c, the RE_n body and
    # the src_n head. The signal current then crosses no head at the tap, and the src_n head
    # returns to its bus up both sides.
    body_top = band["src_n"][0] - 0.35 - 1.13
    low, top = tapped_po(d, 0.0, body_top, RE_W, RE_L, RE_GAP, rows=2)
    d.stack(*top, "m1", "m3")
    d.box("m3", top[0], top[1], top[2], band["src_p"][0] + 0.5)
    d.stack(low[0] - 4.5, low[1], low[2] + 4.5, low[3], "m1", "m3")
    for side in (-1, 1):
        x0, x1 = sorted((side * (RE_W / 2 + 0.5), side * (RE_W / 2 + 4.4)))
        d.box("m2", x0, low[1], x1, band["src_n"][1])
        d.box("m3", x0, low[1], x1, band["src_n"][1])
        d.stack(x0, band["src_n"][0], x1, band["src_n"][1], "m2", "m3")
    re_bottom = low[1]

    # TERMINATION
    rfcm_y = min(body_top - RTERM_L - 1.13, re_bottom) - 0.6
    for side, p in ((-1, "p"), (1, "n")):
        rt_x = side * 35.0
        low, high = generic_po(d, rt_x, body_top - RTERM_L / 2, RTERM_W, RTERM_L, rows=2)
        d.box("m1", rt_x - 1.0, high[1], rt_x + 1.0, bus[f"g_{p}"] + 0.25)
        d.stack(rt_x - 1.0, bus[f"g_{p}"] - 0.25, rt_x + 1.0, bus[f"g_{p}"] + 0.25, "m1", "m2")
        d.stack(*low, "m1", "m2")
        d.box("m2", low[0], rfcm_y, low[2], low[3])
    d.pin("m2", "v_rfcm", -41.0, rfcm_y - 0.25, 41.0, rfcm_y + 0.25)
    for net in ("src_p", "src_n"):
        d.pin("m2", net, -reach, band[net][0], reach, band[net][1])

    # LOADS RT
    rt_y = 12.3
    roles = ["dummy", "d_p", "d_n", "d_n", "d_p", "dummy"]
    pads = high_po_row(d, 0.0, rt_y, RT_L, roles)
    for role, (low, high) in zip(roles, pads):
        cx = (low[0] + low[2]) / 2
        if role == "dummy":
            continue
        d.box("m1", cx - 0.5, bus[role] - 0.25, cx + 0.5, low[1])

        # the d_n legs stand over the B quarters and land on their drain strips, whose vias reach the bus
        if role == "d_p":
            d.stack(cx - 0.5, bus[role] - 0.25, cx + 0.5, bus[role] + 0.25, "m1", "m2")
    vdd_bar = pads[1][1]
    d.box("m1", pads[1][1][0], vdd_bar[1], pads[4][1][2], vdd_bar[3])
    poly_top = rt_y + RT_L + 4.16
    x_edge = 2.5 * HIGH_PO_PITCH + HIGH_PO_W / 2
    ring = (-x_edge - 0.8, rt_y - 0.8, x_edge + 0.8, poly_top + 0.8)
    tap_ring(d, *ring, "p", ring_w)
    for i in (0, 5):
        side = -1 if i == 0 else 1
        for pad in pads[i]:
            x_in = pad[0] if side < 0 else pad[2]
            x_out = ring[0] - ring_w if side < 0 else ring[2] + ring_w
            d.box("m1", x_out, pad[1], x_in, pad[3])
    d.pin("m1", "vss", ring[0] - ring_w, ring[1], ring[0], ring[3])
    strap_ring_side(d, ring[0] - ring_w, ring[1], ring[0], ring[3])
    strap_ring_side(d, ring[2], ring[1], ring[2] + ring_w, ring[3])

    # SUPPLY
    vdd_y = ring[3] + ring_w + 0.6
    d.box("m1", -0.6, vdd_bar[3], 0.6, vdd_y + 0.6)
    d.pin("m1", "vdd", dn[0] + 0.1, vdd_y, 0.6, vdd_y + 0.6)
    d.box("m1", dn[0] + 0.1, 0.0, dn[0] + 0.51, vdd_y + 0.6)
    d.box("m1", dn[2] - 0.51, 0.0, dn[2] - 0.1, vdd_y + 0.6)
    d.box("m1", -0.6, vdd_y, dn[2] - 0.1, vdd_y + 0.6)

    # FOLDING CAPACITORS CC
    cc_y = vdd_y + 3.0
    for side, net in ((-1, "p"), (1, "n")):
        x0 = 1.0 if side > 0 else -1.0 - 2 * CC_SIDE - 1.0
        mim_pair(d, x0, cc_y, CC_SIDE)
        strap_x = side * 31.0
        d.stack(strap_x - 0.5, bus[f"d_{net}"] - 0.25, strap_x + 0.5, bus[f"d_{net}"] + 0.25, "m2", "m3")
        d.box("m3", strap_x - 0.5, bus[f"d_{net}"] - 0.25, strap_x + 0.5, cc_y)
        mid = x0 + CC_SIDE + 0.5
        d.pin("m4", f"out_{net}", mid - 1.0, cc_y + CC_SIDE / 2 - 1.0, mid + 1.0, cc_y + CC_SIDE / 2 + 1.0)

    # INPUT COUPLING
    cin_top = rfcm_y - 1.5
    for side, net in ((-1, "p"), (1, "n")):
        x0 = 1.0 if side > 0 else -1.0 - 2 * CIN_SIDE - 1.0
        cin_y = cin_top - CIN_SIDE
        mim_pair(d, x0, cin_y, CIN_SIDE)
        gate_x = side * 38.5
        d.box("m4", gate_x - 0.5, cin_top - 1.0, gate_x + 0.5, bus[f"g_{net}"] + 0.25)
        d.stack(gate_x - 0.5, bus[f"g_{net}"] - 0.25, gate_x + 0.5, bus[f"g_{net}"] + 0.25, "m2", "m4")
        mid = x0 + CIN_SIDE + 0.5
        d.pin("m3", f"rf_{net}", mid - 0.3, cin_y + 1.0, mid + 0.3, cin_y + 3.0)
    return d


# LO QUAD
def lo_quad():
    d = Drawing("lo_quad")
    pitch = QUAD_L + 0.3
    units = QUAD_NF // 2

    # SWITCH ROW
    # Two-finger units S G D G S. The outer islands hold M3 M4 M4 M3 and M4 M3 M3 M4, and the middle
    # one M5 M6 M6 M5 twice. The outer orders differ so that the in_p strips cross one merged gate bar of each phase.
    def island(order, source):
        gates, regions = [None], [source, source]
        for gate, drain in order:
            gates += [gate, gate]
            regions += [drain, source]
        return gates + [None], regions + [source]

    m3, m4, m5, m6 = ("lo_p", "out_p"), ("lo_n", "out_n"), ("lo_n", "out_p"), ("lo_p", "out_n")
    left = island([m3, m4, m4, m3] * (units // 4), "in_p")
    right = island([m4, m3, m3, m4] * (units // 4), "in_p")
    middle = island([m5, m6, m6, m5] * (units // 2), "in_n")
    width_outer = len(left[0]) * pitch + 0.3
    width_middle = len(middle[0]) * pitch + 0.3
    gap = 0.65
    bus = {"lo_p": -2.1, "lo_n": -2.9, "in_p": -4.5, "in_n": -5.3, "out_p": 7.4, "out_n": 8.2}
    shield_y = -3.7
    up = {"out_p", "out_n"}
    ring_y = (-1.0 - 0.41, -1.0)
    starts = [-width_middle / 2 - gap - width_outer, -width_middle / 2, width_middle / 2 + gap]
    for x0, (gates, regions) in zip(starts, (left, middle, right)):
        mos_island(d, x0, 0.0, QUAD_L, QUAD_FINGER, gates, regions, up, bus, ring_y)
    row = (starts[0] - 0.45, ring_y[1], -starts[0] + 0.45, QUAD_FINGER + 0.5)
    tap_ring(d, *row, "p")
    strap_ring_side(d, row[0] - 0.41, row[1], row[0], row[3])
    strap_ring_side(d, row[2], row[1], row[2] + 0.41, row[3])

    # BUSES
    # A grounded line between the LO and source buses. Without it lo_n, the nearer LO bus, couples
    # twice as much as lo_p into in_p, and the unbalanced LO current at the quad input mixes to an offset.
    reach = CT_SIDE + 4.0
    for net, y in bus.items():
        d.pin("m2", net, -reach, y - 0.25, reach, y + 0.25)
    d.box("m2", -reach, shield_y - 0.2, reach, shield_y + 0.2)
    d.stack(row[0] - 0.41, shield_y - 0.2, row[0], shield_y + 0.2, "m1", "m2")
    d.box("m1", row[0] - 0.41, shield_y - 0.2, row[0], row[1])

    # LOADS RC
    # RC_p reaches the lower bus between the middle island's drains, over a source
    rc_y = 9.6
    roles = ["dummy", "out_p", "out_n", "dummy"]
    pads = high_po_row(d, 0.0, rc_y, RC_L, roles)
    source_x = [region_x(starts[1], QUAD_L, r) for r, net in enumerate(middle[1]) if net == "in_n"]
    for role, (low, high) in zip(roles, pads):
        if role == "dummy":
            continue
        cx = (low[0] + low[2]) / 2
        if role == "out_p":
            cx = min(source_x, key=lambda x: abs(x - cx))
            d.box("m1", cx - 0.13, bus[role] - 0.25, cx + 0.13, low[1] + 0.1)
            d.box("via1", cx - 0.075, bus[role] - 0.075, cx + 0.075, bus[role] + 0.075)
        else:
            d.box("m1", cx - 0.5, bus[role] - 0.25, cx + 0.5, low[1])
            d.stack(cx - 0.5, bus[role] - 0.25, cx + 0.5, bus[role] + 0.25, "m1", "m2")
    poly_top = rc_y + RC_L + 4.16
    x_edge = 1.5 * HIGH_PO_PITCH + HIGH_PO_W / 2
    ring = (-x_edge - 0.8, rc_y - 0.8, x_edge + 0.8, poly_top + 0.8)
    tap_ring(d, *ring, "p")
    for i in (0, 3):
        side = -1 if i == 0 else 1
        for pad in pads[i]:
            x_in = pad[0] if side < 0 else pad[2]
            x_out = ring[0] - 0.41 if side < 0 else ring[2] + 0.41
            d.box("m1", x_out, pad[1], x_in, pad[3])
    strap_ring_side(d, ring[0] - 0.41, ring[1], ring[0], ring[3])
    strap_ring_side(d, ring[2], ring[1], ring[2] + 0.41, ring[3])
    d.box("m1", ring[0] - 0.41, row[1], ring[0], ring[3])
    d.box("m1", row[0] - 0.41, row[1], ring[0], row[1] + 0.41)
    d.pin("m1", "vss", ring[0] - 0.41, ring[1], ring[0], ring[3])

    # SUPPLY AND IF TUNING
    vdd_bar = (pads[1][1][0], pads[1][1][1], pads[2][1][2], pads[2][1][3])
    d.pin("m1", "vdd", *vdd_bar)
    ct_y = ring[3] + 3.5
    d.box("m1", -0.5, vdd_bar[3], 0.5, ct_y - 1.0)
    d.stack(-0.5, ct_y - 1.0, 0.5, ct_y - 0.2, "m1", "m3")
    for side, net in ((-1, "out_p"), (1, "out_n")):
        x0 = 1.0 if side > 0 else -1.0 - CT_SIDE
        d.box("capm", x0, ct_y, x0 + CT_SIDE, ct_y + CT_SIDE)
        d.cuts("via3", x0 + 0.3, ct_y + 0.3, x0 + CT_SIDE - 0.3, ct_y + CT_SIDE - 0.3, 0.2, 0.8)
        d.box("m4", x0 + 0.1, ct_y + 0.1, x0 + CT_SIDE - 0.1, ct_y + CT_SIDE - 0.1)
        edge = side * (CT_SIDE + 1.0)
        route_x = side * (CT_SIDE + 3.2)
        d.stack(route_x - 0.5, bus[net] - 0.25, route_x + 0.5, bus[net] + 0.25, "m2", "m4")
        d.box("m4", route_x - 0.5, bus[net] - 0.25, route_x + 0.5, ct_y + 1.5)
        d.box("m4", route_x, ct_y + 0.5, edge - side * 0.1, ct_y + 1.5)
    d.box("m3", -1.0 - CT_SIDE - 0.2, ct_y - 1.0, 1.0 + CT_SIDE + 0.2, ct_y + CT_SIDE + 0.2)
    return d


if __name__ == "__main__":
    for drawing in (rf_gm(), lo_quad()):
        drawing.write()
