from primitives import (
    HIGH_PO_PITCH, HIGH_PO_W, Drawing, generic_po, hbus, high_po_row, mim_pair, mos_island,
    strap_ring_side, tap_ring, tapped_po,
)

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


if __name__ == "__main__":
    rf_gm().write()
