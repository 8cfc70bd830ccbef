from canvas import RES_HEAD, SD, Canvas, draw, snap

# DEVICE SIZES (um), as in cells/gmr_amp.sp
PAIR_W, PAIR_L = 12.0, 0.3
DEGEN_W, DEGEN_L = 1.0, 3.3       # each half of R_S in two parallel pieces
LOAD_W, LOAD_L = 1.0, 44.2        # each load in two parallel pieces
NEUTRAL_W, NEUTRAL_L = 45.0, 0.15
NEUTRAL_FINGERS = 5
SWITCH_W, SWITCH_L = 10.0, 0.15
CASCODE_W, CASCODE_L = 20.0, 0.3
TAIL_W, TAIL_L = 4.0, 0.5
TAIL_UNITS = 10                  # a side, even: units share drains in pairs
RESET_W, RESET_L = 2.0, 0.15
INVERTER_L = 0.15
INVERTERS = {                    # output: (nmos w, pmos w)
    "phi1b": (1.0, 2.0),
    "phi2b": (1.0, 2.0),
    "phi2d": (2.0, 4.0),
}

# PLACEMENT (um)
PAIR_GAP = 0.72                  # between pair islands
CHANNEL = 2.1                    # between pair rows, holds the gate buses
RING_CLEAR = 0.9                 # pair diffusion to guard ring
RES_GAP = 0.5                    # poly gap inside a resistor group
TRUNK = 0.5                      # met3 trunk width

def build():
    cv = Canvas("gmr_amp")
    island = PAIR_L + 2 * SD
    pitch = island + PAIR_GAP
    ring_in = 2.5 * pitch + island / 2 + RING_CLEAR
    ring_out = ring_in + 0.5
    trunk_s = ring_out + 0.6 + TRUNK / 2                  # sp, sn
    trunk_o = trunk_s + TRUNK + 0.6                       # outp, outn
    finger_w = NEUTRAL_W / NEUTRAL_FINGERS
    neutral_in = trunk_o + TRUNK / 2 + 1.2                # gate bar of each neutralising device
    neutral_x = neutral_in + 0.6                          # its diffusion, inner edge
    neutral_out = neutral_x + finger_w + 0.5 + 0.5        # outer edge of its substrate tap
    tail_count = 2 * TAIL_UNITS + 2
    tail_width = tail_count * (TAIL_L + SD) + SD
    half = snap(max(LOAD_L / 2 + RES_HEAD + 1.5, neutral_out + 1.0, CASCODE_W / 2 + 2.0, tail_width / 2 + 2.0,
               SWITCH_W + 2.5))
    edge_left, edge_right = -half + 0.5, half - 0.5       # phi2d down the left, vss strap on the right
    assert TAIL_UNITS % 2 == 0, "tail units pair up on shared drains"

    # VSS RAIL
    cv.tap(-half, 0.0, half, 0.6)
    cv.label("met1", "vss", 0.0, 0.3)
    cv.via("met1", "met2", edge_right, 0.3)

    # TAILS
    # Units pair up on shared drains in the order a b b a a b b a ..., with a dummy at each end.
    yt = 1.5
    sd_x, gate_x = cv.fet(-tail_width / 2, yt, TAIL_W, TAIL_L, tail_count)
    sides = ["a" if ((k + 1) // 2) % 2 == 0 else "b" for k in range(TAIL_UNITS)]
    bus_y = {"b": yt + 0.3 * TAIL_W, "a": yt + 0.7 * TAIL_W}
    for k, sx in enumerate(sd_x):
        if k % 2 == 1 or k in (0, tail_count):
            cv.box("met1", sx - 0.115, 0.3, sx + 0.115, yt + 0.05)
        else:
            side = sides[k // 2 - 1]
            cv.via("met1", "met2", sx, bus_y[side])
    for gx in gate_x[1:-1]:
        head_y = cv.gate_head(gx, TAIL_L, yt + TAIL_W, True, metal_x=gx)
    cv.box("met1", gate_x[1] - 0.165, head_y - 0.145, gate_x[-2] + 0.165, head_y + 0.145)
    cv.label("met1", "vbn", gate_x[1], head_y)
    for k in (0, tail_count - 1):
        cv.gate_head(gate_x[k], TAIL_L, yt, False, metal_x=gate_x[k])
        cv.box("met1", sd_x[k] - 0.115, 0.3, sd_x[k + 1] + 0.115, yt - 0.13)
    reach = min(CASCODE_W, tail_width) / 2 - 0.6
    drains = {side: [sd_x[2 * j + 2] for j in range(TAIL_UNITS) if sides[j] == side] for side in "ab"}
    cv.wire("met2", min(drains["a"] + [-reach]), bus_y["a"], max(drains["a"]), bus_y["a"], 0.5)
    cv.wire("met2", min(drains["b"]), bus_y["b"], max(drains["b"] + [reach]), bus_y["b"], 0.5)

    # CASCODES
    # Turned on their side and stacked, cascode b below a; the source is the lower strip.
    top_tails = head_y + 0.145
    casc_h = 2 * SD + CASCODE_L
    y_cb = top_tails + 0.9
    y_ca = y_cb + casc_h + 0.8
    strips = {}
    heads = []
    for side, y0 in (("b", y_cb), ("a", y_ca)):
        cv.frame(0.0, y0, turned=True)
        sd, gx = cv.fet(0.0, -CASCODE_W / 2, CASCODE_W, CASCODE_L, 1)
        yc = cv.gate_head(gx[0], CASCODE_L, CASCODE_W / 2, True, metal_x=gx[0])
        heads.append(cv.at(gx[0], yc))
        strips[side] = (y0 + sd[0], y0 + sd[1])
    cv.frame()
    cv.wire("met1", heads[0][0], heads[0][1], heads[1][0], heads[1][1], 0.3)
    cv.label("met1", "vbc", *heads[0])
    cv.wire("met2", -reach, bus_y["a"], -reach, strips["a"][0], 0.5)
    cv.via("met1", "met2", -reach, strips["a"][0])
    cv.via("met2", "met3", reach, bus_y["b"])
    cv.wire("met3", reach, bus_y["b"], reach, strips["b"][0], 0.5)
    cv.via("met1", "met3", reach, strips["b"][0])

    # SERIES SWITCHES
    # One poly gate runs through both switches, fed with phi2d at each end.
    y_sw = y_ca + casc_h + 1.6
    middle = 1.0
    cv.frame(0.0, y_sw, turned=True)
    sd_a, gx = cv.fet(0.0, middle / 2, SWITCH_W, SWITCH_L, 1)
    cv.fet(0.0, -middle / 2 - SWITCH_W, SWITCH_W, SWITCH_L, 1)
    cv.box("poly", gx[0] - SWITCH_L / 2, -middle / 2, gx[0] + SWITCH_L / 2, middle / 2)
    ends = [cv.at(gx[0], cv.gate_head(gx[0], SWITCH_L, middle / 2 + SWITCH_W, True, metal_x=gx[0])),
            cv.at(gx[0], cv.gate_head(gx[0], SWITCH_L, -middle / 2 - SWITCH_W, False, metal_x=gx[0]))]
    cv.frame()
    sw_bottom, sw_top = y_sw + sd_a[0], y_sw + sd_a[1]
    x_swa, x_swb = -(middle + SWITCH_W) / 2, (middle + SWITCH_W) / 2
    for x, cascode in ((x_swa, strips["a"][1]), (x_swb, strips["b"][1])):
        cv.wire("met2", x, cascode, x, sw_bottom, 0.5)
        cv.via("met1", "met2", x, cascode)
        cv.via("met1", "met2", x, sw_bottom)
    phi2d_y = y_ca + casc_h + 0.8
    cv.wire("met3", edge_left, phi2d_y, ends[1][0], phi2d_y, 0.4)
    cv.via("met2", "met3", edge_left, phi2d_y)
    for x, y in ends:
        cv.wire("met1", x, y, x, phi2d_y, 0.3)
        cv.via("met1", "met3", x, phi2d_y)

    # DEGENERATION
    # d a b b a d, so a linear gradient cancels between the halves; every lower end meets at sm
    res_pitch = DEGEN_W + RES_GAP
    yd = y_sw + 2 * SD + SWITCH_L + 0.8 + 0.2 + RES_HEAD
    degen = [cv.resistor((k - 2.5) * res_pitch, yd, DEGEN_W, DEGEN_L) for k in range(6)]
    cv.res_implants(-2.5 * res_pitch - DEGEN_W / 2, yd - RES_HEAD, 2.5 * res_pitch + DEGEN_W / 2,
                    yd + DEGEN_L + RES_HEAD)
    cv.wire("met1", degen[1][0][0], degen[1][0][1], degen[4][0][0], degen[4][0][1], 1.0)
    for k in (0, 5):
        (x, y_low), (_, y_high) = degen[k]
        outer = x + (DEGEN_W / 2 - 0.17) * (1 if k == 5 else -1)
        cv.wire("met1", outer, y_low, outer, y_high, 0.3)
    degen_top = yd + DEGEN_L + RES_HEAD

    # PAIR
    # Two rows, a b b a over b a a b, dummies at both ends. Sources on the left of each unit.
    ring_y0 = degen_top + 0.2 + 0.8
    y1 = ring_y0 + 0.5 + RING_CLEAR
    y2 = y1 + PAIR_W + CHANNEL
    ring_y1 = y2 + PAIR_W + RING_CLEAR + 0.5
    rows = [(y1, "dabbad", True), (y2, "dbaabd", False)]
    track = {"inp": y1 + PAIR_W + 0.75, "inn": y2 - 0.75}
    buses = {}
    for row, (y0, order, heads_up) in enumerate(rows):
        nets = ["outp", "outn", "sp", "sn"] if row == 0 else ["sp", "sn", "outp", "outn"]
        for k, net in enumerate(nets):
            buses.setdefault(net, []).append(y0 + PAIR_W * (k + 0.5) / 4)
        inner = y0 + PAIR_W if heads_up else y0
        outer = y0 if heads_up else y0 + PAIR_W
        for i, unit in enumerate(order):
            gx = (i - 2.5) * pitch
            x0 = gx - island / 2
            sd, _ = cv.fet(x0, y0, PAIR_W, PAIR_L, 1, metal=unit != "d")
            if unit == "d":
                cv.gate_head(gx, PAIR_L, outer, not heads_up, pad=(-island / 2, island / 2))
                ring_edge = ring_y0 + 0.5 if heads_up else ring_y1 - 0.5
                cv.box("li", x0, ring_edge, x0 + island, outer)
                continue
            source, drain = ("sp", "outp") if unit == "a" else ("sn", "outn")
            cv.via("met1", "met2", sd[0], buses[source][row])
            cv.via("met1", "met2", sd[1], buses[drain][row])
            net = "inp" if unit == "a" else "inn"
            yc = cv.gate_head(gx, PAIR_L, inner, heads_up, pad=(-0.4, 0.4))
            lane = gx - 0.315 if heads_up else gx + 0.315
            cv.box("li", lane - 0.085, yc, lane + 0.085, track[net] + (0.085 if heads_up else -0.085))
            cv.box("mcon", lane - 0.085, track[net] - 0.085, lane + 0.085, track[net] + 0.085)

    # GUARD RING
    # met1 on the ring everywhere but where the gate buses cross it
    cv.tap(-ring_out, ring_y0, ring_out, ring_y0 + 0.5)
    cv.tap(-ring_out, ring_y1 - 0.5, ring_out, ring_y1)
    for x0 in (-ring_out, ring_in):
        cv.tap(x0, ring_y0 + 0.5, x0 + 0.5, ring_y1 - 0.5, metal=False)
        cv.strap(x0, ring_y0 + 0.5, x0 + 0.5, y1 + PAIR_W + 0.4)
        cv.strap(x0, y2 - 0.4, x0 + 0.5, ring_y1 - 0.5)
    for k in (0, 5):
        x = degen[k][1][0]
        cv.box("li", x - DEGEN_W / 2, degen[k][1][1], x + DEGEN_W / 2, ring_y0 + 0.25)

    # ring to the vss strap
    ring_tie = ring_y0 + 0.25
    cv.wire("met1", ring_out, ring_tie, edge_right, ring_tie, 0.3)
    cv.via("met1", "met2", edge_right, ring_tie)

    # gate buses leave sideways: inp to the right, inn to the left
    lane_x = 1.5 * pitch + 0.315
    cv.wire("met1", -lane_x, track["inp"], neutral_x - 0.275, track["inp"], 0.3)
    cv.wire("met1", -neutral_x + 0.275, track["inn"], lane_x, track["inn"], 0.3)
    cv.label("met1", "inp", neutral_in, track["inp"])
    cv.label("met1", "inn", -neutral_in, track["inn"])

    # source and drain buses, then the met3 trunks at each side
    trunk_x = {"sp": -trunk_s, "sn": trunk_s, "outp": -trunk_o, "outn": trunk_o}
    for net, ys in buses.items():
        far = 2.5 * pitch if trunk_x[net] < 0 else -2.5 * pitch
        for y in ys:
            cv.wire("met2", trunk_x[net], y, far, y, 0.5)
            cv.via("met2", "met3", trunk_x[net], y)

    # NEUTRALISATION
    # Off NMOS devices beside the pair, fingers laid along x with their gates on a bar that meets the
    # gate bus. inp drives the one on the right, whose source and drain go to the outn trunk; inn the
    # one on the left, on outp.
    channel_y = y1 + PAIR_W + CHANNEL / 2
    extent = NEUTRAL_FINGERS * (NEUTRAL_L + SD) + SD
    fy = channel_y - extent / 2
    for sign in (1, -1):
        cv.frame(sign * neutral_x, fy, turned=True, mirrored=sign < 0)
        sd, gx = cv.fet(0.0, -finger_w, finger_w, NEUTRAL_L, NEUTRAL_FINGERS)
        # one poly bar joins the gates beyond the diffusion, contacted at every finger
        cv.box("poly", gx[0] - 0.135, 0.11, gx[-1] + 0.135, 0.44)
        for g in gx:
            cv.box("licon", g - 0.085, 0.19, g + 0.085, 0.36)
        cv.box("npc", gx[0] - 0.185, 0.09, gx[-1] + 0.185, 0.46)
        cv.box("li", gx[0] - 0.165, 0.19, gx[-1] + 0.165, 0.36)
        cv.cuts("mcon", gx[0] - 0.085, 0.19, gx[-1] + 0.085, 0.36, 0.17, 0.19)
        cv.box("met1", gx[0] - 0.165, 0.13, gx[-1] + 0.165, 0.42)
        # source and drain strips up to met3, staggered so that the met1 pads keep their spacing
        for k, strip in enumerate(sd):
            cv.via("met1", "met3", strip, -finger_w * (0.35 if k % 2 else 0.65))
        cv.frame()
        for x_inner in (0.35, 0.65):
            x = sign * (neutral_x + finger_w * x_inner)
            cv.wire("met2", x, fy + sd[0], x, fy + sd[-1], 0.6)
            cv.wire("met3", x, fy + sd[0], x, fy + sd[-1], 0.6)
        cv.wire("met3", sign * trunk_o, channel_y, sign * (neutral_x + finger_w * 0.65), channel_y, TRUNK)
        tap_x = neutral_x + finger_w + 0.5
        x0, x1 = sorted((sign * tap_x, sign * (tap_x + 0.5)))
        cv.tap(x0, fy - 0.5, x1, fy + extent + 0.5)

    # trunks: sources down to the switches and the degeneration, outputs up to the loads
    # The upper contacts take sp high and sn low, so that each met2 bar passes the other side's pieces.
    top_y = degen[1][1][1]
    for sign, source, pieces, y in ((-1, "sp", (1, 4), top_y + 0.5), (1, "sn", (3, 2), top_y - 0.5)):
        x = trunk_x[source]
        land = sign * min(abs(x), middle / 2 + SWITCH_W - 0.3)
        cv.wire("met3", x, sw_top, x, max(buses[source]), TRUNK)
        cv.wire("met3", x, sw_top, land, sw_top, TRUNK)
        cv.via("met1", "met3", land, sw_top)
        for k in pieces:
            cv.via("met1", "met2", degen[k][1][0], y)
        cv.wire("met2", x, y, degen[pieces[-1]][1][0], y, 0.5)
        cv.via("met2", "met3", x, y)

    # CLOCK BUFFERS AND RESET
    band_y = ring_y1 + 1.0
    cv.tap(-half, band_y, half, band_y + 0.5)
    cv.via("met1", "met2", edge_right, band_y + 0.25)
    widest_n = max(wn for wn, _ in INVERTERS.values())
    widest_p = max(max(wp for _, wp in INVERTERS.values()), RESET_W)
    n_top = band_y + 0.5 + 0.6 + widest_n
    p_bottom = n_top + 1.4
    ntap_y = p_bottom + widest_p + 0.6
    cv.tap(-half + 0.3, ntap_y, half - 0.3, ntap_y + 0.5, ntap=True)
    cv.box("nwell", -half, p_bottom - 0.6, half, ntap_y + 0.5 + 0.3)
    in_y = n_top + 0.275
    rst_y = p_bottom - 0.325

    def inverter(gx, output, mirrored):
        source_side = 1 if mirrored else 0
        wn, wp = INVERTERS[output]
        sd_n, _ = cv.fet(gx - INVERTER_L / 2 - SD, n_top - wn, wn, INVERTER_L, 1)
        sd_p, _ = cv.fet(gx - INVERTER_L / 2 - SD, p_bottom, wp, INVERTER_L, 1, pmos=True)
        cv.box("poly", gx - INVERTER_L / 2, n_top, gx + INVERTER_L / 2, p_bottom)
        pad_x = gx + (0.45 if mirrored else -0.45)
        cv.gate_head(gx, INVERTER_L, n_top, True, pad=(-0.615, 0.165) if not mirrored else (-0.165, 0.615),
                     metal_x=pad_x)
        cv.box("met1", sd_n[source_side] - 0.115, band_y + 0.25, sd_n[source_side] + 0.115, n_top - wn + 0.05)
        cv.box("met1", sd_p[source_side] - 0.115, p_bottom + wp - 0.05, sd_p[source_side] + 0.115, ntap_y + 0.25)
        drain = sd_n[1 - source_side]
        cv.box("met1", drain - 0.115, n_top - 0.05, drain + 0.115, p_bottom + 0.05)
        return pad_x, drain

    in3, out3 = inverter(-half + 3.0, "phi2d", True)
    in2, out2 = inverter(-half + 5.0, "phi2b", True)
    in1, out1 = inverter(-2.0, "phi1b", False)
    cv.wire("met1", out2, in_y, in3, in_y, 0.29)
    cv.wire("met1", out3, in_y, edge_left, in_y, 0.29)
    cv.via("met1", "met2", edge_left, in_y)
    cv.wire("met2", edge_left, in_y, edge_left, phi2d_y, 0.4)
    cv.label("met1", "phi1", in1, in_y)
    cv.label("met1", "phi2", in2, in_y)

    sd_r, gx_r = cv.fet(-RESET_L / 2 - SD, p_bottom, RESET_W, RESET_L, 1, pmos=True)
    cv.gate_head(gx_r[0], RESET_L, p_bottom, False, metal_x=gx_r[0], pdiff=True)
    cv.wire("met1", out1, rst_y, gx_r[0], rst_y, 0.29)
    for sx, net, y in zip(sd_r, ("outp", "outn"), (p_bottom + 0.3, p_bottom + RESET_W - 0.3)):
        cv.via("met1", "met2", sx, y)
        cv.wire("met2", sx, y, trunk_x[net], y, 0.4)
        cv.via("met2", "met3", trunk_x[net], y)

    # LOADS
    # Laid along x and stacked d a b b a d. a has outp at its left end, b has outn at its right end.
    lower_tap = ntap_y + 0.5 + 0.3 + 0.8
    cv.tap(-half, lower_tap, half, lower_tap + 0.5)
    cv.via("met1", "met2", edge_right, lower_tap + 0.25)
    y_load = lower_tap + 0.5 + 1.0 + 0.2 + LOAD_W / 2
    load_pitch = LOAD_W + RES_GAP
    ends = []
    for k in range(6):
        cv.frame(0.0, y_load + k * load_pitch, turned=True)
        low, high = cv.resistor(0.0, -LOAD_L / 2, LOAD_W, LOAD_L)
        ends.append((cv.at(*high), cv.at(*low)))               # (left, right)
        if k == 0:
            cv.res_implants(-LOAD_W / 2, -LOAD_L / 2 - RES_HEAD, 5 * load_pitch + LOAD_W / 2,
                            LOAD_L / 2 + RES_HEAD)
    cv.frame()
    upper_tap = y_load + 5 * load_pitch + LOAD_W / 2 + 0.2 + 1.0
    cv.tap(-half, upper_tap, half, upper_tap + 0.5)
    cv.via("met1", "met2", edge_right, upper_tap + 0.25)
    rail_y = upper_tap + 0.5 + 0.6
    cv.box("met1", -half, rail_y, half, rail_y + 1.0)
    cv.label("met1", "vdda", 0.0, rail_y + 0.5)
    for k, tap_y in ((0, lower_tap), (5, upper_tap + 0.5)):
        for x, y in ends[k]:
            cv.box("met1", x - 0.5, tap_y, x + 0.5, y)

    # outputs on met2 at the inner column, vdda at the outer one
    inner, outer = 0.5, 1.5
    for sign, pieces, net in ((-1, (1, 4), "outp"), (1, (2, 3), "outn")):
        side = 0 if sign < 0 else 1
        x_in = sign * snap(LOAD_L / 2 + inner)
        ys = [ends[k][side][1] for k in pieces]
        for y in ys:
            cv.via("met1", "met2", x_in, y)
        cv.wire("met2", x_in, ys[0], x_in, ys[1], 0.5)
        y = ys[0]
        cv.via("met2", "met3", x_in, y)
        cv.wire("met3", x_in, y, x_in, lower_tap + 0.25, TRUNK)
        cv.wire("met3", x_in, lower_tap + 0.25, trunk_x[net], lower_tap + 0.25, TRUNK)
        cv.wire("met3", trunk_x[net], lower_tap + 0.25, trunk_x[net], min(buses[net]), TRUNK)
        cv.label("met3", net, trunk_x[net], channel_y)
    for sign, pieces in ((1, (1, 4)), (-1, (2, 3))):
        side = 1 if sign > 0 else 0
        x_out = sign * snap(LOAD_L / 2 + outer)
        cv.wire("met2", x_out, ntap_y + 0.25, x_out, rail_y + 0.5, 0.5)
        for level in [ntap_y + 0.25, rail_y + 0.5] + [ends[k][side][1] for k in pieces]:
            cv.via("met1", "met2", x_out, level)

    # VSS STRAP
    cv.wire("met2", edge_right, 0.3, edge_right, upper_tap + 0.25, 0.5)
    return cv


if __name__ == "__main__":
    draw(build, "gmr_amp")
