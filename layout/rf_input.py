from primitives import HIGH_PO_PITCH, HIGH_PO_W, Drawing, high_po_row, mim_pair, strap_ring_side, tap_ring

# SIZES
CIN_SIDE = 38.7
CIN_GAP = 1.0
RTERM_L = 1.36
RING_WIDTH = 0.41


# RF INPUT NETWORK
def rf_input():
    d = Drawing("rf_input")
    pair_width = 2 * CIN_SIDE + CIN_GAP

    # INPUT COUPLING
    for side, net in ((-1, "p"), (1, "n")):
        x0 = 1.0 if side > 0 else -1.0 - pair_width
        x1 = mim_pair(d, x0, 0.0, CIN_SIDE, CIN_GAP)
        d.pin("m3", f"rf_{net}", x0 - 0.2, -2.2, x1 + 0.2, -0.2)
    plate_top = CIN_SIDE - 0.1

    # TERMINATION
    # three stripes a side between dummies; the g ends face the capacitors, the v_rfcm ends join on the axis
    row_y = 41.0
    roles = ["dummy", "p", "p", "p", "n", "n", "n", "dummy"]
    pads = high_po_row(d, 0.0, row_y, RTERM_L, roles)
    poly_top = row_y + RTERM_L + 4.16
    x_edge = (len(roles) - 1) / 2 * HIGH_PO_PITCH + HIGH_PO_W / 2
    ring = (-x_edge - 0.8, row_y - 0.8, x_edge + 0.8, poly_top + 0.8)
    tap_ring(d, *ring, "p", RING_WIDTH)

    for net in ("p", "n"):
        low = [pads[i][0] for i, role in enumerate(roles) if role == net]
        bar = (min(p[0] for p in low), low[0][1], max(p[2] for p in low), low[0][3])
        d.stack(*bar, "m1", "m4")
        d.box("m4", bar[0], plate_top - 1.0, bar[2], bar[3])

    high = [pads[i][1] for i, role in enumerate(roles) if role != "dummy"]
    rfcm_bar = (high[0][0], high[0][1], high[-1][2], high[0][3])
    d.stack(*rfcm_bar, "m1", "m4")

    # DUMMIES AND RING
    for i in (0, len(roles) - 1):
        for pad in pads[i]:
            cx = (pad[0] + pad[2]) / 2
            outer = ring[0] - RING_WIDTH if i == 0 else ring[2] + RING_WIDTH
            d.box("m1", outer, pad[1], cx, pad[3])
    strap_ring_side(d, ring[0] - RING_WIDTH, ring[1], ring[0], ring[3])
    strap_ring_side(d, ring[2], ring[1], ring[2] + RING_WIDTH, ring[3])

    # PINS
    # the g pins rise from the top plates on metal 4 to the upper edge, where rf_gm's gate straps come down
    top = ring[3] + RING_WIDTH + 1.3
    for side, net in ((-1, "p"), (1, "n")):
        gate_x = side * 38.5
        d.box("m4", gate_x - 3.0, plate_top - 1.0, gate_x + 3.0, top)
        d.pin("m4", f"g_{net}", gate_x - 3.0, top - 2.0, gate_x + 3.0, top)
    d.box("m2", -1.0, rfcm_bar[1], 1.0, top)
    d.pin("m2", "v_rfcm", -1.0, top - 2.0, 1.0, top)
    d.box("m1", ring[0] - RING_WIDTH, ring[3], ring[0], top)
    d.pin("m1", "vss", ring[0] - 2.0, top - 2.0, ring[0], top)
    return d


if __name__ == "__main__":
    rf_input().write()
