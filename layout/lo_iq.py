import math
from pathlib import Path
from types import SimpleNamespace

from primitives import (HIGH_PO_PITCH, HIGH_PO_W, Drawing, finger_row, high_po, high_po_marks, high_po_row, mim,
                        strap_ring_side, tap_ring)

SCHEMATIC = Path(__file__).resolve().parents[1] / "ip" / "lo_iq.spice"

# FLOORPLAN
CHANNEL = 4.0  # half width of the channels between the four phase quarters
CAP_GAP = 1.7
LANES = {"c": -2.1, "a": -0.7, "d": 0.7, "b": 2.1}  # s3 trunk, each pair mirrored about the axis
SHIELDS = [-2.8, -1.4, 0.0, 1.4, 2.8]
QUARTER = {"d": 0, "a": 1, "b": 2, "c": 3}  # quarter turns from the drawn upper right quarter
TAP_W = 2.0  # taps and top plate wires, in series with the polyphase capacitors
STRAP_W = {2: 2.0, 1: 3.0}  # bottom plate straps of C2 and C1
BIAS_W = 1.41


# SIZES
def sizes():
    """Device sizes as the schematic gives them."""
    parts = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        params = {key: float(value) for key, value in (word.split("=") for word in words[model + 1:])}
        parts[words[0].lower()] = SimpleNamespace(nets=words[1:model], model=words[model], **params)

    def same(names, key):
        values = {getattr(parts[name], key) for name in names}
        if len(values) != 1:
            raise SystemExit(f"lo_iq: {', '.join(names)} differ in {key}")
        return values.pop()

    r = {k: same([f"xr{k}{p}" for p in "abcd"], "l") for k in (1, 2, 3)}
    c = {k: same([f"xc{k}{p}" for p in "abcd"], "w") for k in (1, 2, 3)}
    for k in (1, 2, 3):
        if same([f"xc{k}{p}" for p in "abcd"], "l") != c[k]:
            raise SystemExit("lo_iq: polyphase capacitors must be square")
    pair = ["xmi_p", "xmi_n", "xmq_p", "xmq_n"]
    loads = {net: sorted(name for name, part in parts.items() if name.startswith("xrl") and part.nets[1] == net)
             for net in ("i_p", "i_n", "q_p", "q_n")}
    if len({len(names) for names in loads.values()}) != 1:
        raise SystemExit("lo_iq: every output needs the same number of load stripes")
    nf = int(same(pair, "nf"))
    if nf % 4 or nf < 8:
        raise SystemExit("lo_iq: the gain stage needs runs of an even number of fingers, at least four, for its A C C A order")
    return SimpleNamespace(
        r=r, c=c, nf=nf, gate_l=same(pair, "l"), finger=same(pair, "w") / nf,
        load_l=same([name for names in loads.values() for name in names], "l"), loads=len(loads["i_p"]),
        cin=same(["xcin_p", "xcin_n"], "w"), cb=parts["xcb"].w,
        rb=same(["xrb_p", "xrb_n"], "l"), rtop=parts["xrtop"].l, rbot=parts["xrbot"].l)


# GEOMETRY
def turn(box, quarters):
    x0, y0, x1, y1 = box
    for _ in range(quarters % 4):
        x0, y0, x1, y1 = -y1, x0, -y0, x1
    return x0, y0, x1, y1


def add_turned(top, part, quarters):
    for polygon in part.cell.polygons:
        top.cell.add(polygon.copy().rotate(quarters * math.pi / 2))


def add_mirrored(top, part, dy):
    for polygon in part.cell.polygons:
        polygon = polygon.copy().translate(0, dy)
        top.cell.add(polygon)
        top.cell.add(polygon.copy().mirror((0, 0), (0, 1)))


# PHASE QUARTER
def phase_quarter(size):
    """One phase of the polyphase in the upper right quarter.

    The resistor chain climbs the left edge, stage 3 at the inner corner. Each node's tap leaves that edge
    into the channel towards the next phase, whose capacitors cross it. The capacitors lie along the lower
    edge, and each top plate drops straight across the channel onto the previous phase's tap.
    """
    d = Drawing("lo_iq_phase")
    g = CHANNEL
    hw = HIGH_PO_W / 2
    cx = g + 0.6 + hw
    y = g + 0.6
    pads, joins = {}, {}
    for k in (3, 2, 1):
        pads[k] = high_po(d, cx, y, size.r[k])
        top = y + size.r[k] + 4.16
        y = top + 0.8
    high_po_marks(d, cx - hw, g + 0.6, cx + hw, top)

    # NODES
    # s2 and s1 join two heads, s0 is the last head; each tap lies within its node's metal 1
    span = {3: (pads[3][0][1], pads[3][0][3])}
    for k, lower, upper in ((2, pads[3][1], pads[2][0]), (1, pads[2][1], pads[1][0])):
        d.box("m1", lower[0], lower[1], upper[2], upper[3])
        span[k] = (lower[1], upper[3])
        joins[k] = (lower[0], lower[1], upper[2], upper[3])
    span[0] = (pads[1][1][1], pads[1][1][3])

    # CAPACITORS
    cap_y = g + 3.5
    left = cx + hw + 1.5
    caps, taps = {}, {}
    for k in (3, 2, 1):
        side = size.c[k]
        low, high = span[k - 1][0] + TAP_W / 2, span[k - 1][1] - TAP_W / 2
        left = max(left, low - side + TAP_W / 2 + 0.3)
        tap = max(low, left + TAP_W / 2 + 0.3)
        if tap > min(high, left + side - TAP_W / 2 - 0.3):
            raise SystemExit(f"lo_iq: C{k} cannot reach the tap of s{k - 1}")
        caps[k], taps[k - 1] = left, tap
        mim(d, left, cap_y, side, side)
        d.box("m3", left - 0.2, cap_y - 0.2, left + side + 0.2, cap_y + side + 0.2)

        # top plate across the channel onto the previous phase's tap
        d.box("m4", tap - TAP_W / 2, -g, tap + TAP_W / 2, cap_y + 0.5)
        left += side + CAP_GAP

    # taps into the channel
    for k in (0, 1, 2):
        tap = taps[k]
        width = max(TAP_W, STRAP_W.get(k, 0.0))
        d.stack(cx - 2.5, tap - width / 2, cx + 2.5, tap + width / 2, "m1", "m4")
        d.box("m4", g - 0.5, tap - TAP_W / 2, cx + 2.5, tap + TAP_W / 2)

    # Metal 2 over both heads of s1 and s2 as well, since the extracted resistance of the metal 1 join
    # alone depends on the quarter's turn. Its vias keep clear of the tap's own.
    for k, (x0, y0, x1, y1) in joins.items():
        width = max(TAP_W, STRAP_W.get(k, 0.0))
        d.box("m2", x0, y0, x1, y1)
        for low, high in ((y0, taps[k] - width / 2 - 0.2), (taps[k] + width / 2 + 0.2, y1)):
            if high - low > 0.5:
                d.stack(x0, low, x1, high, "m1", "m2")

    # bottom plates to their own nodes, each strap as wide as its tap
    for k in (2, 1):
        x0 = caps[k]
        width = STRAP_W[k]
        plate_top = cap_y + size.c[k] + 0.2
        lower_top = cap_y + size.c[k + 1] + 0.2
        if taps[k] - width / 2 < lower_top + 1.0:
            raise SystemExit(f"lo_iq: the s{k} strap runs into C{k + 1}")
        d.box("m3", cx, taps[k] - width / 2, x0 + 2.0 + width, taps[k] + width / 2)
        d.box("m3", x0 + 2.0, plate_top - 0.5, x0 + 2.0 + width, taps[k] + width / 2)
    s3 = (cx - 2.5, pads[3][0][1], cx + 2.5, pads[3][0][3])
    d.stack(*s3, "m1", "m3")
    d.box("m3", cx, g + 0.8, caps[3] + 2.0, g + 2.0)
    d.box("m3", caps[3] + 1.0, g + 0.8, caps[3] + 2.0, cap_y)

    # INPUT TIE
    # Phases b and d tie their first head to their C1 top plate, which carries the same input. The line is
    # drawn in every phase, open at its end in a and c, so the four phases keep one shape.
    side = size.c[1]
    tie = caps[1] + side - 3.0
    d.box("m4", cx, taps[0] - 0.5, tie + 0.5, taps[0] + 0.5)
    d.box("m4", tie - 0.5, cap_y + side + 2.5, tie + 0.5, taps[0] + 0.5)
    d.box("m4", tie - 0.5, cap_y + side - 0.5, tie + 0.5, cap_y + side + 1.5)
    closure = (tie - 0.5, cap_y + side + 1.0, tie + 0.5, cap_y + side + 3.0)
    c1 = (caps[1], cap_y, caps[1] + side, cap_y + side)
    return d, SimpleNamespace(s3=s3, closure=closure, c1=c1)


# GAIN STAGE
def gain_half(size, bus):
    """The I stage, left of the axis; the Q stage is its mirror image.

    Runs of nf/2 fingers in A C C A order, every finger fed from a gate bar below and above the row.
    A is the device on s3a with its drain on i_n, C the one on s3c with i_p. Mirrored, A becomes D
    (s3d, q_p) and C becomes B (s3b, q_n).
    """
    d = Drawing("lo_iq_gain")
    length, finger = size.gate_l, size.finger
    pitch = length + 0.3
    unit = size.nf // 2
    order = ["g_a"] * unit + ["g_c"] * (2 * unit) + ["g_a"] * unit
    drain = {"g_a": "d_a", "g_c": "d_c"}
    regions = ["tail"]
    for k, gate in enumerate(order):
        regions.append(drain[gate] if k % 2 == 0 else "tail")
    width = len(order) * pitch + 0.3
    x0 = -2 * HIGH_PO_PITCH - width / 2
    centres, contacts, x1 = finger_row(d, x0, 0.0, length, finger, order, regions, {"tail"})
    d.box("npc", x0, finger + 0.17, x1, finger + 0.7)  # one block over the upper bars, as the row has below
    ring_y = (-1.41, -1.0)
    top = finger + 1.0

    # STRAPS
    # drains up and the tail down to their metal 2 buses; each bar contact to its gate's bus on its own side
    for cx, net in zip(centres, regions):
        if net == "tail":
            d.box("m1", cx - 0.13, bus[net] - 0.25, cx + 0.13, finger - 0.04)
        else:
            d.box("m1", cx - 0.13, 0.04, cx + 0.13, bus[net] + 0.25)
        d.cuts("via1", cx - 0.075, bus[net] - 0.165, cx + 0.075, bus[net] + 0.165, 0.15, 0.17)
    gate_at = {}
    for k, gate in enumerate(order):
        gate_at.setdefault(centres[k], gate)
        gate_at.setdefault(centres[k + 1], gate)
    for side, points in enumerate(contacts):
        for cx, cy in points:
            net = gate_at[cx] if side == 0 else gate_at[cx] + "_top"
            if side == 0:
                d.box("m1", cx - 0.13, bus[net] - 0.25, cx + 0.13, cy + 0.15)
            else:
                d.box("m1", cx - 0.13, cy - 0.15, cx + 0.13, bus[net] + 0.25)
            d.cuts("via1", cx - 0.075, bus[net] - 0.165, cx + 0.075, bus[net] + 0.165, 0.15, 0.17)

    # DUMMIES
    # on the field beside the island, tied to the ring through a poly pad
    dummies = [x0 - 0.075 - length, x1 + 0.075]
    for x in dummies:
        cx = x + length / 2
        d.box("poly", x, -0.68, x + length, finger + 0.13)
        d.box("poly", cx - 0.165, -0.68, cx + 0.165, -0.35)
        d.box("licon", cx - 0.085, -0.6, cx + 0.085, -0.43)
        d.box("li", cx - 0.085, ring_y[1] - 0.05, cx + 0.085, -0.35)
    d.box("npc", dummies[0] - 0.2, -0.78, dummies[1] + length + 0.2, -0.25)
    row = (dummies[0] - 0.3, ring_y[1], dummies[1] + length + 0.3, top)
    tap_ring(d, *row, "p")
    strap_ring_side(d, row[0] - 0.41, row[1], row[0], row[3])
    strap_ring_side(d, row[2], row[1], row[2] + 0.41, row[3])

    # BUSES
    # gate lines from the trunk lanes below and above the row, tail and drains out to the left edge
    edge = -(4.5 * HIGH_PO_PITCH + HIGH_PO_W / 2 + 0.8 + 0.41) - 1.5
    for net, lane in (("g_a", LANES["a"]), ("g_c", LANES["c"])):
        for name, half in ((net, 0.5), (net + "_top", 0.25)):
            y = bus[name]
            d.box("m2", x0, y - half, lane + 0.25, y + half)
            d.stack(lane - 0.2, y - half, lane + 0.2, y + half, "m2", "m3")
    d.box("m2", edge, bus["tail"] - 0.25, x1, bus["tail"] + 0.25)
    for net in ("d_a", "d_c"):
        d.box("m2", edge, bus[net] - 0.25, -0.5 * HIGH_PO_PITCH + 2.0, bus[net] + 0.25)

    # the lane shields meet a metal 1 line on the ring's inner side
    d.box("m1", 0.0, -1.5, row[2], -0.9)
    return d, SimpleNamespace(row=row, edge=edge, top=top)


# ASSEMBLY
def lo_iq():
    size = sizes()
    top = Drawing("lo_iq")
    g = CHANNEL

    # POLYPHASE
    quarter, marks = phase_quarter(size)
    for quarters in QUARTER.values():
        add_turned(top, quarter, quarters)
    for phase in "bd":
        top.box("m4", *turn(marks.closure, QUARTER[phase]))
    _, (qx1, qy1) = quarter.cell.bounding_box()
    reach = max(qx1, qy1) + 1.0
    guard = (-reach, -reach, reach, reach)
    tap_ring(top, *guard, "p")

    # the start of the input feed, drawn in every phase; only b and d go on to their input capacitor
    c1 = marks.c1
    centre = (c1[1] + c1[3]) / 2
    for quarters in QUARTER.values():
        top.box("m4", *turn((c1[2] - 0.6, centre - 2.0, reach + 1.5, centre + 2.0), quarters))
    for side in (guard[0] - 0.41, guard[2]):
        strap_ring_side(top, side, guard[1], side + 0.41, guard[3])

    # s3 links to the trunk; each crosses the whole trunk, so that all four cross the same lanes
    links = {"a": (g + 0.98, g + 1.48), "d": (g + 2.18, g + 2.68), "b": (-g - 2.68, -g - 2.18), "c": (-g - 1.48, -g - 0.98)}
    across = LANES["b"] + 0.25
    for phase, (y0, y1) in links.items():
        s3 = turn(marks.s3, QUARTER[phase])
        start = (s3[0] + s3[2]) / 2
        lane = LANES[phase]
        top.box("m2", min(start, -across), y0, max(start, across), y1)
        top.stack(lane - 0.2, y0, lane + 0.2, y1, "m2", "m3")

    # A grounded line between a's and d's links, and between b's and c's, since a coupling between
    # neighbouring phases acts as a polyphase branch and turns the outputs off quadrature.
    for y0, y1 in ((g + 1.63, g + 2.03), (-g - 2.03, -g - 1.63)):
        top.box("m2", SHIELDS[0] - 0.2, y0, SHIELDS[-1] + 0.2, y1)
        for x in SHIELDS:
            top.stack(x - 0.2, y0, x + 0.2, y1, "m2", "m3")

    # The crossings over the trunk load the taps of phase d alone, so the other three channels hold the
    # same stripes, grounded on the guard ring.
    for quarters in (1, 2, 3):
        for x in list(LANES.values()) + SHIELDS:
            top.box("m3", *turn((x - 0.2, g + 3.3, x + 0.2, reach - 1.1), quarters))
            top.stack(*turn((x - 0.2, reach - 1.5, x + 0.2, reach - 1.1), quarters), "m1", "m3")
        top.box("m1", *turn((SHIELDS[0] - 0.2, reach - 1.5, SHIELDS[-1] + 0.2, reach + 0.41), quarters))
        strap_ring_side(top, *turn((SHIELDS[0] - 0.2, reach, SHIELDS[-1] + 0.2, reach + 0.41), quarters))

    # GAIN STAGES
    finger = size.finger
    bus = {"g_a": -2.4, "g_c": -3.7, "tail": -5.3, "g_a_top": finger + 0.95, "g_c_top": finger + 1.65,
           "d_a": finger + 2.4, "d_c": finger + 3.1}
    half, gain = gain_half(size, bus)
    y_gain = reach + 0.41 + 6.5
    add_mirrored(top, half, y_gain)

    # trunk lanes and their shields, all of one length
    lane_y0 = -g - 2.8
    for lane in LANES.values():
        y1 = y_gain + (bus["g_c_top"] if lane in (LANES["c"], LANES["b"]) else bus["g_a_top"]) + 0.25
        top.box("m3", lane - 0.2, lane_y0, lane + 0.2, y1)
    for shield in SHIELDS:
        # the middle one goes on between the a and d gate lines above the row
        y1 = y_gain + bus["g_c_top"] + 0.25 if shield == 0.0 else y_gain - 1.1
        top.box("m3", shield - 0.2, lane_y0, shield + 0.2, y1)
        top.stack(shield - 0.2, y_gain - 1.5, shield + 0.2, y_gain - 1.1, "m1", "m3")

    # LOADS RL
    # p n n p for each stage between two dummies, the Q half the mirror image of the I half
    roles = ["dummy", "i_p", "i_n", "i_n", "i_p", "q_n", "q_p", "q_p", "q_n", "dummy"]
    if size.loads != 2:
        raise SystemExit("lo_iq: the load row is drawn for two stripes an output")
    rl_y = y_gain + bus["d_c"] + 1.4
    pads = high_po_row(top, 0.0, rl_y, size.load_l, roles)
    drain = {"i_n": "d_a", "i_p": "d_c", "q_p": "d_a", "q_n": "d_c"}
    for role, (low, high) in zip(roles, pads):
        if role == "dummy":
            continue
        cx = (low[0] + low[2]) / 2
        y = y_gain + bus[drain[role]]
        top.stack(cx - 2.0, low[1], cx + 2.0, low[3], "m1", "m3")
        top.box("m3", cx - 2.0, y - 0.25, cx + 2.0, low[3])
        top.stack(cx - 2.0, y - 0.25, cx + 2.0, y + 0.25, "m2", "m3")
    poly_top = rl_y + size.load_l + 4.16
    x_edge = (len(roles) - 1) / 2 * HIGH_PO_PITCH + HIGH_PO_W / 2
    ring = (-x_edge - 0.8, rl_y - 0.8, x_edge + 0.8, poly_top + 0.8)
    tap_ring(top, *ring, "p")
    for i in (0, len(roles) - 1):
        for pad in pads[i]:
            x_in, x_out = (pad[0], ring[0] - 0.41) if i == 0 else (pad[2], ring[2] + 0.41)
            top.box("m1", min(x_in, x_out), pad[1], max(x_in, x_out), pad[3])
    for x in (ring[0] - 0.41, ring[2]):
        strap_ring_side(top, x, ring[1], x + 0.41, ring[3])

        # down to the island rings and on to the polyphase guard ring
        top.box("m1", x, guard[3], x + 0.41, ring[1])
        strap_ring_side(top, x, guard[3], x + 0.41, guard[3] + 0.41)
    for sign in (-1, 1):
        row = gain.row
        outer = row[0] - 0.41 if sign < 0 else -row[0]
        wall = ring[0] - 0.41 if sign < 0 else ring[2]
        top.box("m1", min(outer, wall), y_gain + row[1] - 0.41, max(outer + 0.41, wall + 0.41), y_gain + row[1])
    top.pin("m1", "vss", ring[0] - 0.41, ring[1], ring[0], ring[3])
    vdd_bar = (pads[1][1][0], pads[1][1][1], pads[-2][1][2], pads[-2][1][3])
    top.pin("m1", "vdd", *vdd_bar)

    # OUTPUT AND TAIL PINS
    names = {"left": {"d_a": "i_n", "d_c": "i_p", "tail": "tail_i"}, "right": {"d_a": "q_p", "d_c": "q_n", "tail": "tail_q"}}
    for side, sign in (("left", -1), ("right", 1)):
        for net, name in names[side].items():
            y = y_gain + bus[net]
            x_out = sign * -gain.edge
            top.pin("m2", name, min(x_out, x_out - sign * 1.0), y - 0.25, max(x_out, x_out - sign * 1.0), y + 0.25)

    # INPUT NETWORK
    # drawn for in_p beside phase b and turned by half a turn for in_n beside phase d
    network, columns = input_network(size, marks, reach)
    add_turned(top, network, 0)
    add_turned(top, network, 2)
    bias(top, size, columns, reach, vdd_bar, ring)
    for name, quarters in (("lo_p", 0), ("lo_n", 2)):
        top.pin("m4", name, *turn(columns.lo_pin, quarters))
    return top


def input_network(size, marks, reach):
    """cin_p beside phase b's C1, whose top plate carries in_p, and rb_p to vb."""
    d = Drawing("lo_iq_input")
    c1 = turn(marks.c1, QUARTER["b"])
    side = size.cin
    centre = (c1[1] + c1[3]) / 2
    x1 = -reach - 0.41 - 4.0
    x0 = x1 - side
    y0 = centre - side / 2
    mim(d, x0, y0, side, side)
    d.box("m3", x0 - 0.2, y0 - 0.2, x1 + 3.0, y0 + side + 0.2)

    # in_p from C1's top plate over the guard ring onto the bottom plate
    d.box("m4", x1 + 0.6, centre - 2.0, c1[0] + 0.6, centre + 2.0)
    d.stack(x1 + 0.6, centre - 2.0, x1 + 2.8, centre + 2.0, "m3", "m4")

    # rb_p from the plate's left edge down to vb
    hw = BIAS_W / 2
    rx = x0 - 2.5 - hw
    head_y = y0 + side - 6.0
    # the low head stays under the coupling capacitor, so vb never crosses its lo_p plate
    rb_y0 = min(head_y + 2.1 - size.rb - 4.16, y0 - 3.0)
    pads = high_po(d, rx, rb_y0, size.rb, BIAS_W)
    high_po_marks(d, rx - hw, rb_y0, rx + hw, rb_y0 + size.rb + 4.16)
    high = pads[1]
    d.stack(*high, "m1", "m3")
    d.box("m3", high[0], high[1], x0, high[3])
    lo_pin = (x0 + 2.0, y0 + 2.0, x0 + 6.0, y0 + 6.0)
    return d, SimpleNamespace(rx=rx, rb_y0=rb_y0, rb_low=pads[0], cin=(x0, y0, x1, y0 + side), lo_pin=lo_pin)


def bias(top, size, columns, reach, vdd_bar, ring):
    """rtop and rbot beside rb_p, cb under cin_p, and vb round to rb_n."""
    hw = BIAS_W / 2
    pitch = BIAS_W + 1.3
    y0 = columns.rb_y0
    rtop_x, rbot_x = columns.rx - pitch, columns.rx - 2 * pitch
    rtop = high_po(top, rtop_x, y0, size.rtop, BIAS_W)
    rbot = high_po(top, rbot_x, y0, size.rbot, BIAS_W)
    for x, length in ((rtop_x, size.rtop), (rbot_x, size.rbot)):
        high_po_marks(top, x - hw, y0, x + hw, y0 + length + 4.16)

    # vb along the lower heads, to cb and round the cell to rb_n
    low = columns.rb_low
    vb = (rbot[0][0], low[1], low[2], low[3])
    top.box("m1", *vb)
    cin = columns.cin
    side = size.cb
    cb = (cin[0], cin[1] - 3.0 - side)
    mim(top, cb[0], cb[1], side, side)
    top.box("m3", cb[0] - 0.2, cb[1] - 0.2, cb[0] + side + 0.2, cb[1] + side + 0.2)
    top.stack(vb[2] - 1.0, vb[1], vb[2], vb[3], "m1", "m4")
    top.box("m4", vb[2] - 1.0, cb[1] + side - 2.0, cb[0] + 2.0, vb[3])
    far = turn(low, 2)
    bottom = cb[1] - 5.0
    right = far[2] + 3.0
    top.stack(vb[0], vb[1], vb[0] + 1.0, vb[3], "m1", "m2")
    top.box("m2", vb[0], bottom, vb[0] + 1.0, vb[3])
    top.box("m2", vb[0], bottom, right, bottom + 1.0)
    top.box("m2", right - 1.0, bottom, right, far[3])
    top.box("m2", far[0], far[1], right, far[3])
    top.stack(*far, "m1", "m2")

    # cb's lower plate and rbot's upper head to vss, rtop's upper head to vdd
    top.box("m3", cb[0] + side - 2.0, cb[1] - 2.6, cb[0] + side + 0.2, cb[1])
    top.stack(cb[0] + side - 2.0, cb[1] - 2.6, cb[0] + side + 0.2, cb[1] - 0.6, "m1", "m3")
    top.box("m1", cb[0] + side - 2.0, cb[1] - 2.6, -reach, cb[1] - 0.6)
    top.box("m1", -reach - 0.41, cb[1] - 2.6, -reach, -reach)
    # a short rbot's head rises in its own column to the ring's lower edge, clear of the polyphase
    vss_head = rbot[1]
    level = max(vss_head[1], ring[1])
    top.box("m1", vss_head[0], vss_head[1], vss_head[2], level + 0.41)
    top.box("m1", vss_head[0], level, ring[0] - 0.41, level + 0.41)
    vdd_head = rtop[1]
    top.stack(*vdd_head, "m1", "m2")
    top.box("m2", vdd_head[0], vdd_head[1], vdd_head[2], vdd_bar[3])
    top.box("m2", vdd_head[0], vdd_bar[1], vdd_bar[0] + 1.0, vdd_bar[3])
    top.stack(vdd_bar[0], vdd_bar[1], vdd_bar[0] + 1.0, vdd_bar[3], "m1", "m2")


if __name__ == "__main__":
    lo_iq().write()
