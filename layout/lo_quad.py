from primitives import HIGH_PO_PITCH, HIGH_PO_W, Drawing, high_po_row, mos_island, strap_ring_side, tap_ring

# SIZES
QUAD_L = 0.5
QUAD_FINGER = 12.0
QUAD_NF = 8
RC_L = 37.05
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
        gates, regions = [], [source]
        for gate, drain in order:
            gates += [gate, gate]
            regions += [drain, source]
        return gates, regions

    m3, m4, m5, m6 = ("lo_p", "out_p"), ("lo_n", "out_n"), ("lo_n", "out_p"), ("lo_p", "out_n")
    left = island([m3, m4, m4, m3] * (units // 4), "in_p")
    right = island([m4, m3, m3, m4] * (units // 4), "in_p")
    middle = island([m5, m6, m6, m5] * (units // 2), "in_n")
    width_outer = len(left[0]) * pitch + 0.3
    width_middle = len(middle[0]) * pitch + 0.3
    gap = QUAD_L + 2 * 0.075
    top = QUAD_FINGER + 0.5
    bus = {"lo_p": -2.1, "lo_n": -2.9, "in_p": -4.5, "in_n": -5.3, "out_p": top + 0.9, "out_n": top + 1.7}
    shield_y = -3.7
    up = {"out_p", "out_n"}
    ring_y = (-1.0 - 0.41, -1.0)
    starts = [-width_middle / 2 - gap - width_outer, -width_middle / 2, width_middle / 2 + gap]
    for x0, (gates, regions) in zip(starts, (left, middle, right)):
        mos_island(d, x0, 0.0, QUAD_L, QUAD_FINGER, gates, regions, up, bus, ring_y)

    # The dummy fingers stand on the field beside each island, tied to vss, and not on the diffusion.
    # Magic gives a shorted dummy transistor the whole area of its source node a second time, so dummies
    # on the diffusion nearly doubled the extracted junction of in_p and in_n.
    dummies = [x - gap + 0.075 for x in starts] + [-starts[0] + 0.075]
    for x in dummies:
        cx = x + QUAD_L / 2
        d.box("poly", x, -0.68, x + QUAD_L, QUAD_FINGER + 0.13)
        d.box("licon", cx - 0.085, -0.6, cx + 0.085, -0.43)
        d.box("li", cx - 0.085, ring_y[1] - 0.05, cx + 0.085, -0.35)
    row = (dummies[0] - 0.3, ring_y[1], dummies[-1] + QUAD_L + 0.3, top)
    d.box("npc", dummies[0] - 0.1, -0.7, dummies[-1] + QUAD_L + 0.1, -0.25)
    tap_ring(d, *row, "p")
    strap_ring_side(d, row[0] - 0.41, row[1], row[0], row[3])
    strap_ring_side(d, row[2], row[1], row[2] + 0.41, row[3])

    # LOADS RC
    # Eight stripes in p n n p p n n p order between two dummies. Each bottom head climbs to metal 3 and
    # drops onto its bus there, clear of the drain straps below.
    rc_y = bus["out_n"] + 1.4
    roles = ["dummy"] + ["out_p", "out_n", "out_n", "out_p"] * 2 + ["dummy"]
    pads = high_po_row(d, 0.0, rc_y, RC_L, roles)
    for role, (low, high) in zip(roles, pads):
        if role == "dummy":
            continue
        cx = (low[0] + low[2]) / 2
        d.stack(cx - 2.0, low[1], cx + 2.0, low[3], "m1", "m3")
        d.box("m3", cx - 2.0, bus[role] - 0.25, cx + 2.0, low[3])
        d.stack(cx - 2.0, bus[role] - 0.25, cx + 2.0, bus[role] + 0.25, "m2", "m3")
    poly_top = rc_y + RC_L + 4.16
    x_edge = (len(roles) - 1) / 2 * HIGH_PO_PITCH + HIGH_PO_W / 2
    ring = (-x_edge - 0.8, rc_y - 0.8, x_edge + 0.8, poly_top + 0.8)
    tap_ring(d, *ring, "p")
    for i in (0, len(roles) - 1):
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

    # BUSES
    # A grounded line between the LO and source buses. Without it lo_n, the nearer LO bus, couples
    # twice as much as lo_p into in_p, and the unbalanced LO current at the quad input mixes to an offset.
    route = ring[2] + 1.5
    reach = {net: route + 0.5 if net in up else row[2] + 1.0 for net in bus}
    for net, y in bus.items():
        d.pin("m2", net, -reach[net], y - 0.25, reach[net], y + 0.25)
    d.box("m2", -reach["in_p"], shield_y - 0.2, reach["in_p"], shield_y + 0.2)
    d.stack(row[0] - 0.41, shield_y - 0.2, row[0], shield_y + 0.2, "m1", "m2")
    d.box("m1", row[0] - 0.41, shield_y - 0.2, row[0], row[1])

    # A second grounded line over the ring's top side. The out_p bus lies nearer the poly finger ends than
    # the out_n bus, and without the line out_p takes more of both LO nets, which adds to the IM2.
    d.box("m2", row[0] - 0.41, top, row[2] + 0.41, top + 0.41)
    for x in (row[0] - 0.41, row[2]):
        d.stack(x, top, x + 0.41, top + 0.41, "m1", "m2")

    # SUPPLY AND IF TUNING
    vdd_bar = (pads[1][1][0], pads[1][1][1], pads[-2][1][2], pads[-2][1][3])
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
        route_x = side * route
        d.stack(route_x - 0.5, bus[net] - 0.25, route_x + 0.5, bus[net] + 0.25, "m2", "m4")
        d.box("m4", route_x - 0.5, bus[net] - 0.25, route_x + 0.5, ct_y + 1.5)
        d.box("m4", route_x, ct_y + 0.5, edge - side * 0.1, ct_y + 1.5)
    d.box("m3", -1.0 - CT_SIDE - 0.2, ct_y - 1.0, 1.0 + CT_SIDE + 0.2, ct_y + CT_SIDE + 0.2)
    return d


if __name__ == "__main__":
    lo_quad().write()
