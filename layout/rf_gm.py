from primitives import Drawing, HIGH_PO_W, finger_row, high_po_across, high_po_row, mim, strap_ring_side, tap_ring

# SIZES
GM_L = 0.18
GM_FINGER = 5.1
GM_QUARTER = 20  # fingers in each of the four quarters
SOURCE_W = 0.98  # three contact columns, since each source contact adds to RE
RE_L = 5.19
RE_STRIPES = 6  # a block; more stripes put more heads in parallel, which Magic counts twice
RT_L = 7.2
CC_AREA = 998.56  # 2 pF a plate, as a 31.6 um square

RING_W = 0.41
RING_GAP = 0.45
WELL_GAP = 0.6
SEPARATOR = 1.6


# RF TRANSCONDUCTOR
def rf_gm():
    d = Drawing("rf_gm")
    finger = GM_FINGER
    widths = {"src_p": SOURCE_W, "src_n": SOURCE_W}

    # PAIR
    # A B B A, one isolated p-well for each quarter, so both sources see the same well junction
    quarters = []
    for side in "pnnp":
        gates = [None] + [f"g_{side}"] * GM_QUARTER + [None]
        regions = [f"src_{side}"] + [f"src_{side}" if r % 2 == 0 else f"d_{side}" for r in range(GM_QUARTER + 1)] + [f"src_{side}"]
        quarters.append((side, gates, regions))
    margin = RING_GAP + RING_W + WELL_GAP
    row_w = sum(widths.get(net, 0.3) for net in quarters[0][2]) + len(quarters[0][1]) * GM_L
    x = -(4 * (row_w + 2 * margin) + 3 * SEPARATOR) / 2
    cc_w = round(row_w + 2 * margin + SEPARATOR - 1.9, 1)
    cc_l = round(CC_AREA / cc_w, 2)
    rows = []
    for side, gates, regions in quarters:
        x0 = x + margin
        centres, contacts, x1 = finger_row(d, x0, 0.0, GM_L, finger, gates, regions, {"src_p", "src_n"}, widths)
        rows.append((side, x0, x1, centres, regions, contacts))
        x = x1 + margin + SEPARATOR

    bottom_ring = (-1.0 - RING_W, -1.0)
    top_ring = (finger + 1.0, finger + 1.0 + RING_W)
    rail = {"bottom": (-2.0, -0.8), "top": (finger + 0.8, finger + 2.0)}
    source_plate = (-4.5, -2.4)
    drain_plate = (finger + 2.4, finger + 4.5)
    holes = []
    for side, x0, x1, centres, regions, contacts in rows:
        tap_ring(d, x0 - RING_GAP, bottom_ring[1], x1 + RING_GAP, top_ring[0], "p", RING_W)
        holes.append((x0 - margin, x1 + margin))

        # GATE RAILS
        # each bar contact drops to its rail
        for (cx, cy), level in [(point, "bottom") for point in contacts[0]] + [(point, "top") for point in contacts[1]]:
            r0, r1 = rail[level]
            d.box("m1", cx - 0.13, min(r0, cy - 0.15), cx + 0.13, max(r1, cy + 0.15))
            d.cuts("via1", cx - 0.075, r0 + 0.085, cx + 0.075, r1 - 0.085, 0.15, 0.17)
        rail_x = (x0 - RING_GAP - RING_W, x1 + RING_GAP + RING_W)
        for r0, r1 in rail.values():
            d.box("m2", rail_x[0], r0, rail_x[1], r1)

        # the rails meet at both ends and over every source strap, where metal 2 adds only gate to source capacitance
        joins = [rail_x[0] + 0.25, rail_x[1] - 0.25] + [cx for cx, net in zip(centres[1:-1], regions[1:-1]) if net.startswith("src")]
        for jx in joins:
            d.box("m2", jx - 0.25, rail["bottom"][0], jx + 0.25, rail["top"][1])

        # one gate line in metal 3 for each phase: g_p over the bottom rails, g_n over the top ones
        level = "bottom" if side == "p" else "top"
        r0, r1 = rail[level]
        d.stack(rail_x[0], r0, rail_x[1], r1, "m2", "m3")

        # SOURCE AND DRAIN STRAPS
        for cx, net in zip(centres, regions):
            if net.startswith("src"):
                d.box("m1", cx - SOURCE_W / 2 + 0.05, source_plate[0] + 0.1, cx + SOURCE_W / 2 - 0.05, finger - 0.04)
                d.cuts("via1", cx - 0.075, source_plate[0] + 0.185, cx + 0.075, source_plate[1] - 0.085, 0.15, 0.17)

                # the strap crosses the p-well ring, which ties the body to the source
                d.box("mcon", cx - 0.085, bottom_ring[0] + 0.12, cx + 0.085, bottom_ring[0] + 0.29)
            else:
                d.box("m1", cx - 0.13, 0.04, cx + 0.13, drain_plate[1] - 0.1)
                d.cuts("via1", cx - 0.075, drain_plate[0] + 0.085, cx + 0.075, drain_plate[1] - 0.185, 0.15, 0.17)
        plate_x = (x0 - RING_GAP, x1 + RING_GAP)
        for plate in (source_plate, drain_plate):
            d.stack(plate_x[0], plate[0], plate_x[1], plate[1], "m2", "m3")

    # DEEP N-WELL AND ITS RING
    hole_y = (bottom_ring[0] - WELL_GAP, top_ring[1] + WELL_GAP)
    dn = (holes[0][0] - 1.03, hole_y[0] - 1.03, holes[-1][1] + 1.03, hole_y[1] + 1.03)
    d.box("dnwell", *dn)
    out = (dn[0] - 0.4, dn[1] - 0.4, dn[2] + 0.4, dn[3] + 0.4)
    d.box("nwell", out[0], out[1], out[2], hole_y[0])
    d.box("nwell", out[0], hole_y[1], out[2], out[3])
    d.box("nwell", out[0], out[1], holes[0][0], out[3])
    d.box("nwell", holes[-1][1], out[1], out[2], out[3])
    for left, right in zip(holes, holes[1:]):
        d.box("nwell", left[1], out[1], right[0], out[3])
    tap_ring(d, dn[0] + 0.51, dn[1] + 0.51, dn[2] - 0.51, dn[3] - 0.51, "n", RING_W)
    for x in (dn[0] + 0.1, dn[2] - 0.51):
        strap_ring_side(d, x, dn[1] + 0.1, x + RING_W, dn[3] - 0.1)

    # gate lines across the row and down to the cell's lower edge, 2 um outside the n-well at each end
    gate_drop = {"p": out[0] - 1.5, "n": out[2] + 1.5}
    for side, level in (("p", "bottom"), ("n", "top")):
        r0, r1 = rail[level]
        gx = gate_drop[side]
        d.stack(min(gx - 0.5, holes[0][0]), r0, max(gx + 0.5, holes[-1][1]), r1, "m3", "m4")

    # DEGENERATION
    # 2RE is twelve res_high_po stripes between the sources, whose kit model holds their heads. Six
    # lie across each A to B boundary, so the signal current leaves a source plate straight into a head.
    re_top = out[1] - 1.2
    bottom = re_top - RE_STRIPES * HIGH_PO_W - (RE_STRIPES - 1) * 1.4
    for left, right in ((rows[0], rows[1]), (rows[2], rows[3])):
        boundary = (left[2] + right[1]) / 2
        heads = [high_po_across(d, boundary - 2.08 - RE_L / 2, re_top - HIGH_PO_W / 2 - k * (HIGH_PO_W + 1.4), RE_L)
                 for k in range(RE_STRIPES)]

        # each column of heads rises in a 6 um riser away from the boundary, onto its source plate
        for index, outward in ((0, -1), (1, 1)):
            for head in heads:
                d.stack(*head[index], "m1", "m2")
            x_in = heads[0][index][2 if index == 0 else 0]
            x0, x1 = sorted((x_in, x_in + outward * 6.0))
            d.stack(x0, bottom, x1, source_plate[0], "m2", "m3")
            d.box("m3", x0, bottom, x1, source_plate[1])

    # SOURCE NETS
    # the two B plates meet on the axis, and a metal 4 line joins the two A plates over the row
    b_plates = (rows[1][2] + RING_GAP, rows[2][1] - RING_GAP)
    d.stack(b_plates[0], source_plate[0], b_plates[1], source_plate[1], "m2", "m3")
    d.pin("m3", "src_n", -1.0, source_plate[0], 1.0, source_plate[1])
    a_span = (rows[0][1] - RING_GAP, rows[3][2] + RING_GAP)
    d.box("m4", a_span[0], source_plate[0], a_span[1], source_plate[1])
    for quarter in (rows[0], rows[3]):
        x0, x1 = quarter[1] - RING_GAP, quarter[2] + RING_GAP
        d.cuts("via3", x0 + 0.2, source_plate[0] + 0.2, x1 - 0.2, source_plate[1] - 0.2, 0.2, 0.2)
    d.pin("m4", "src_p", -1.0, source_plate[0], 1.0, source_plate[1])

    # LOADS RT
    # one leg above each quarter, dummies beside the outer legs; every drain plate rises in metal 3
    # to its leg's lower head and on to its own CC
    rt_y = out[3] + 1.6
    legs = [(sum(row[1:3]) / 2, f"d_{row[0]}") for row in rows]
    dummies = [legs[0][0] - HIGH_PO_W - 1.5, legs[-1][0] + HIGH_PO_W + 1.5]
    pads = {}
    for cx, role in [(dummies[0], "dummy")] + legs + [(dummies[1], "dummy")]:
        pads[cx] = (role, high_po_row(d, cx, rt_y, RT_L, [role]))
    poly_top = rt_y + RT_L + 4.16
    ring = (dummies[0] - HIGH_PO_W / 2 - 0.8, rt_y - 0.8, dummies[1] + HIGH_PO_W / 2 + 0.8, poly_top + 0.8)
    tap_ring(d, *ring, "p", RING_W)
    strap_ring_side(d, ring[0] - RING_W, ring[1], ring[0], ring[3])
    strap_ring_side(d, ring[2], ring[1], ring[2] + RING_W, ring[3])
    d.pin("m1", "vss", ring[0] - RING_W, ring[1], ring[0], ring[3])
    vdd_y = (rt_y + RT_L + 2.08, rt_y + RT_L + 4.08)
    for cx, (role, [(low, high)]) in pads.items():
        if role == "dummy":
            side = -1 if cx < 0 else 1
            for pad in (low, high):
                x_out = ring[0] - RING_W if side < 0 else ring[2] + RING_W
                d.box("m1", min(x_out, pad[0]), pad[1], max(x_out, pad[2]), pad[3])
            continue
        d.stack(*low, "m1", "m3")
        d.stack(*high, "m1", "m2")

    # deep n-well ring to vdd at both ends of the cell, in metal 2 over the load ring's straps
    for x in (dn[0] + 0.1, dn[2] - 0.51):
        d.stack(x, dn[3] - 1.0, x + RING_W, dn[3] - 0.1, "m1", "m2")
        d.box("m2", x, dn[3] - 1.0, x + RING_W, vdd_y[1])
    d.box("m2", dn[0] + 0.1, vdd_y[0], dn[2] - 0.1, vdd_y[1])
    d.pin("m2", "vdd", -1.0, vdd_y[0], 1.0, vdd_y[1])

    # FOLDING CAPACITORS CC
    # one 2 pF MIM above each quarter on a metal 3 sheet that runs down to the drain plate
    cc_y = ring[3] + RING_W + 1.5
    tops = []
    for side, x0, x1, *_ in rows:
        cx = (x0 + x1) / 2
        sheet = (cx - cc_w / 2 - 0.3, drain_plate[0], cx + cc_w / 2 + 0.3, cc_y + cc_l + 0.3)
        d.box("m3", *sheet)
        mim(d, cx - cc_w / 2, cc_y, cc_w, cc_l)
        tops.append(cx)

    # the two B sheets meet on the axis, and a metal 4 line joins the two A sheets over the drain plates
    d.box("m3", tops[1], drain_plate[0], tops[2], drain_plate[1])
    d.box("m4", tops[0] - cc_w / 2, drain_plate[0], tops[3] + cc_w / 2, drain_plate[1])
    for cx in (tops[0], tops[3]):
        d.cuts("via3", cx - cc_w / 2 + 0.2, drain_plate[0] + 0.2, cx + cc_w / 2 - 0.2, drain_plate[1] - 0.2, 0.2, 0.2)

    # outputs: out_n joins the two B plates on the axis, out_p the two A plates above the row
    d.box("m4", tops[1], cc_y + cc_l / 2 - 2.0, tops[2], cc_y + cc_l / 2 + 2.0)
    d.pin("m4", "out_n", -1.0, cc_y + cc_l / 2 - 2.0, 1.0, cc_y + cc_l / 2 + 2.0)
    line = (cc_y + cc_l + 1.5, cc_y + cc_l + 5.5)
    for cx in (tops[0], tops[3]):
        d.box("m4", cx - cc_w / 2 + 0.1, cc_y + cc_l - 1.0, cx + cc_w / 2 - 0.1, line[1])
    d.box("m4", tops[0], line[0], tops[3], line[1])
    d.pin("m4", "out_p", -1.0, line[0], 1.0, line[1])

    # GATE PINS
    # both gate lines drop to the cell's lower edge, where rf_input meets them
    pin_y = bottom - 1.5
    for side, level in (("p", "bottom"), ("n", "top")):
        gx = gate_drop[side]
        d.box("m3", gx - 0.5, pin_y, gx + 0.5, rail[level][1])
        d.pin("m3", f"g_{side}", gx - 0.5, pin_y, gx + 0.5, pin_y + 1.0)
    return d


if __name__ == "__main__":
    rf_gm().write()
