from primitives import (
    HIGH_PO_PITCH, HIGH_PO_W, Drawing, high_po_row, mos_island, region_x, strap_ring_side, tap_ring,
)

# SIZES
QUAD_L = 0.15
QUAD_FINGER = 6.0
QUAD_NF = 8
RC_L = 8.3
CT_SIDE = 24.5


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
    lo_quad().write()
