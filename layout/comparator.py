import klayout.db as db

from canvas import ENDCAP, RES_HEAD, SD, Canvas, draw

# DEVICE SIZES (um), as in cells/comparator.sp
PAIR_W, PAIR_L = 4.0, 0.5        # one finger; each input device has two
TAIL_W, TAIL_L = 2.0, 0.15       # one finger of two
LATCH_W, LATCH_L = 2.0, 0.3
RESET_W, RESET_L = 1.0, 0.15
BUFFER_N, BUFFER_P = 0.5, 1.0
SR_N, SR_P = 1.0, 3.0
SHORT_L = 0.15
ISO_W, ISO_L = 0.69, 9.5
CAP_W = 7.0

# PLACEMENT (um)
HALF = 4.6                       # half width of the transistor core
CHANNEL = 3.2                    # between the pair rows, holds the gate tracks
LATCH_X = 1.3                    # latch gates
BUFFER_X = 3.0                   # output buffer gates
SR_A, SR_B = 2.2, 1.6            # SR latch gates: set or reset outside, the other output inside
TRUNK_X = 3.9                    # xa and xb trunks
VSS_X = 4.4                      # vss strap joining the substrate strips
RES_X = HALF + 0.9               # inner isolation resistor
RES_PITCH = ISO_W + 0.5
PLATE_CLEAR = 1.7                # via pad centre to capm, for the 1.34 um capm to met3 rule
MIRROR = db.DCplxTrans(1, 180, True, 0, 0)


def device(cv, gates, y, w, l, pmos=False):
    """Gates at the given x on one diffusion from y to y + w, contacted between them. Returns the strip x."""
    strips = [gates[0] - (l + SD) / 2]
    strips += [(a + b) / 2 for a, b in zip(gates, gates[1:])]
    strips.append(gates[-1] + (l + SD) / 2)
    x0, x1 = strips[0] - SD / 2, strips[-1] + SD / 2
    cv.box("diff", x0, y, x1, y + w)
    cv.box("psdm" if pmos else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
    for gx in gates:
        cv.box("poly", gx - l / 2, y - ENDCAP, gx + l / 2, y + w + ENDCAP)
    for sx in strips:
        cv.cuts("licon", sx - 0.085, y + 0.1, sx + 0.085, y + w - 0.1, 0.17, 0.17)
        cv.box("li", sx - 0.085, y, sx + 0.085, y + w)
        cv.cuts("mcon", sx - 0.085, y + 0.12, sx + 0.085, y + w - 0.12, 0.17, 0.19)
        cv.box("met1", sx - 0.115, y + 0.05, sx + 0.115, y + w - 0.05)
    return strips


def both(cv, draw):
    """Draw a left-half shape and its mirror image."""
    for trans in (db.DCplxTrans(), MIRROR):
        cv.trans = trans
        draw()
    cv.trans = db.DCplxTrans()


def build():
    cv = Canvas("comparator")
    cap_right = RES_X - 0.3
    cap_left = cap_right + CAP_W
    width = cap_left + 0.6

    # VSS RAIL
    cv.tap(-width, 0.0, width, 0.5)
    cv.label("met1", "vss", 0.0, 0.25)

    # TAIL
    # two fingers on a shared tail strip, gates joined below the diffusion
    y_tail = 1.5
    tail = device(cv, [-0.22, 0.22], y_tail, TAIL_W, TAIL_L)
    cv.box("poly", -0.6, y_tail - 0.6, 0.6, y_tail - 0.1)
    strobe_y = y_tail - 0.435
    cv.poly_contact(0.0, strobe_y)
    cv.via("li", "met3", 0.0, strobe_y)
    for sx in (tail[0], tail[2]):
        cv.box("met1", sx - 0.115, 0.25, sx + 0.115, y_tail + 0.1)
    y_bar = y_tail + TAIL_W + 0.6
    cv.box("met1", -0.115, y_tail + 1.9, 0.115, y_bar)

    # INPUT PAIRS
    # Two rows of two fingers a device, crossed so that all four share one centroid:
    #   top:    dummy inp  refn inn  refp dummy
    #   bottom: dummy refp inn  refn inp  dummy
    # Each row drains xa on one side and xb on the other, swapped between the rows.
    pitch = PAIR_L + SD
    gates = [(k - 2.5) * pitch for k in range(6)]
    y_xa_low = y_bar + 0.6
    y_xb_low = y_xa_low + 0.6
    y_low = y_xb_low + 0.6
    y_high = y_low + PAIR_W + CHANNEL
    y_drain_high = y_high + PAIR_W + 0.5
    low = device(cv, gates, y_low, PAIR_W, PAIR_L)
    device(cv, gates, y_high, PAIR_W, PAIR_L)
    cv.wire("met1", low[0], y_bar, low[-1], y_bar, 0.3)

    # sources: every other strip, joined across the channel on met2 and down to the tail bar
    for k in (0, 1, 3, 5, 6):
        x = low[k]
        cv.box("met1", x - 0.115, y_bar - 0.15, x + 0.115, y_low + 0.1)
        cv.via("met1", "met2", x, y_low + PAIR_W - 0.4)
        cv.via("met1", "met2", x, y_high + 0.4)
        cv.wire("met2", x, y_low + PAIR_W - 0.4, x, y_high + 0.4, 0.3)

    # drains: to a bus below or above the rows, each bus on to its trunk at the side
    for x, y in ((low[2], y_xb_low), (low[4], y_xa_low)):
        cv.box("met1", x - 0.115, y - 0.16, x + 0.115, y_low + 0.1)
        cv.via("met1", "met2", x, y)
    for x in (low[2], low[4]):
        cv.box("met1", x - 0.115, y_high + PAIR_W - 0.1, x + 0.115, y_drain_high + 0.16)
        cv.via("met1", "met2", x, y_drain_high)
    cv.wire("met2", low[4], y_xa_low, -TRUNK_X, y_xa_low, 0.3)
    cv.wire("met2", low[2], y_xb_low, TRUNK_X, y_xb_low, 0.3)
    cv.wire("met2", low[2], y_drain_high, -TRUNK_X, y_drain_high, 0.3)
    cv.wire("met2", low[4], y_drain_high, TRUNK_X, y_drain_high, 0.3)

    # gate tracks in the channel, lanes on li from each gate head
    head_low = y_low + PAIR_W + 0.275
    head_high = y_high - 0.275
    tracks = {"inp": y_high - 0.8, "refn": y_high - 1.3, "refp": y_high - 1.8, "inn": y_high - 2.3}
    rows = {"high": ["inp", "refn", "inn", "refp"], "low": ["refp", "inn", "refn", "inp"]}
    reach = {}
    for row, nets in rows.items():
        for k, net in enumerate(nets, start=1):
            gx = gates[k]
            left = gx < 0
            if row == "high":
                edge, up, yc, lane = y_high, False, head_high, gx - 0.2 if left else gx + 0.2
            else:
                edge, up, yc, lane = y_low + PAIR_W, True, head_low, gx + 0.2 if left else gx - 0.2
            pad = (-0.285, 0.165) if lane < gx else (-0.165, 0.285)
            cv.gate_head(gx, PAIR_L, edge, up, pad=pad)
            y = tracks[net]
            cv.box("li", lane - 0.085, min(yc, y) - 0.085, lane + 0.085, max(yc, y) + 0.085)
            cv.box("mcon", lane - 0.085, y - 0.085, lane + 0.085, y + 0.085)
            reach.setdefault(net, []).append(lane)

    # dummies: gate, source and drain all on the tail, through the source lines in the channel
    for gx, sx in ((gates[0], low[0]), (gates[-1], low[-1])):
        for edge, up in ((y_high, False), (y_low + PAIR_W, True)):
            yc = cv.gate_head(gx, PAIR_L, edge, up)
            cv.box("li", min(gx, sx) - 0.165, yc - 0.085, max(gx, sx) + 0.165, yc + 0.085)
            cv.box("mcon", sx - 0.085, yc - 0.085, sx + 0.085, yc + 0.085)
            cv.box("met1", sx - 0.16, yc - 0.13, sx + 0.16, yc + 0.13)
            cv.box("via1", sx - 0.075, yc - 0.075, sx + 0.075, yc + 0.075)

    # SUBSTRATE STRIPS
    y_strip = y_drain_high + 0.6
    for x0 in (-3.4, 2.9):
        cv.tap(x0, 0.5, x0 + 0.5, y_strip, metal=False)
    cv.tap(-HALF, y_strip, HALF, y_strip + 0.5)

    # LATCH, RESET AND BUFFERS
    # Mirror images about the axis. Each half's NMOS and PMOS share a vertical gate.
    y_n = y_strip + 0.5 + 0.6
    y_gap = y_n + LATCH_W
    y_p = y_gap + 1.4
    head = y_gap + 0.275
    cross = {"outa": head + 0.3, "outb": head + 0.8}        # cross-coupling lines, met2
    y_rbar = y_p + LATCH_W + 0.325
    y_p2 = y_rbar + 0.325
    y_ntap = y_p2 + RESET_W + 0.4
    xa_y = y_n + 1.0
    x_source, x_drain = -LATCH_X - (LATCH_L + SD) / 2, -LATCH_X + (LATCH_L + SD) / 2
    x_out, x_set = -BUFFER_X - (SHORT_L + SD) / 2, -BUFFER_X + (SHORT_L + SD) / 2

    def half():
        device(cv, [-LATCH_X], y_n, LATCH_W, LATCH_L)
        device(cv, [-LATCH_X], y_p, LATCH_W, LATCH_L, pmos=True)
        cv.box("poly", -LATCH_X - LATCH_L / 2, y_gap, -LATCH_X + LATCH_L / 2, y_p)
        device(cv, [-BUFFER_X], y_gap - BUFFER_N, BUFFER_N, SHORT_L)
        device(cv, [-BUFFER_X], y_p, BUFFER_P, SHORT_L, pmos=True)
        cv.box("poly", -BUFFER_X - SHORT_L / 2, y_gap, -BUFFER_X + SHORT_L / 2, y_p)

        # gate heads in the gap, met1 pads pushed outward clear of the drain lines
        cv.gate_head(-LATCH_X, LATCH_L, y_gap, True, pad=(-0.285, 0.165), metal_x=-LATCH_X - 0.2)
        cv.gate_head(-BUFFER_X, SHORT_L, y_gap, True, pad=(-0.335, 0.165), metal_x=-BUFFER_X - 0.25)

        # drains through the gap, sources out to vss and vdda
        cv.box("met1", x_drain - 0.115, y_n + 1.0, x_drain + 0.115, y_p + 1.0)
        cv.box("met1", x_set - 0.115, y_gap - BUFFER_N + 0.05, x_set + 0.115, y_p + BUFFER_P - 0.05)
        cv.box("met1", x_out - 0.115, y_strip + 0.25, x_out + 0.115, y_gap - 0.1)
        cv.box("met1", x_out - 0.115, y_p + 0.5, x_out + 0.115, y_ntap + 0.25)
        cv.box("met1", x_source - 0.115, y_p + 1.0, x_source + 0.115, y_ntap + 0.25)

        # xa from its trunk to the latch source, on up to the reset device
        cv.wire("met2", -TRUNK_X, y_drain_high, -TRUNK_X, xa_y, 0.3)
        cv.wire("met2", -TRUNK_X, y_xa_low, -TRUNK_X, y_drain_high, 0.3)
        cv.wire("met2", -TRUNK_X, xa_y, x_source, xa_y, 0.3)
        cv.via("met1", "met3", x_source, xa_y)
        cv.wire("met3", x_source, xa_y, x_source, y_p2 + 0.6, 0.3)
        cv.wire("met3", x_source, y_p2 + 0.6, -0.44, y_p2 + 0.6, 0.3)
        cv.via("met1", "met3", -0.44, y_p2 + 0.6)

        # reset devices share a poly bar with strobe on it, contacted beside the vdda strip
        cv.box("met1", x_drain, y_p + 1.35, -0.44, y_p + 1.65)
        cv.box("poly", -0.6, y_rbar - 0.165, 0.0, y_rbar + 0.165)
        cv.box("licon", -0.535, y_rbar - 0.085, -0.365, y_rbar + 0.085)
        cv.box("npc", -0.65, y_rbar - 0.185, 0.0, y_rbar + 0.185)
        cv.box("li", -0.615, y_rbar - 0.085, -0.2, y_rbar + 0.085)
        cv.box("mcon", -0.535, y_rbar - 0.085, -0.365, y_rbar + 0.085)
        cv.box("met1", -0.61, y_rbar - 0.16, -0.29, y_rbar + 0.16)
        cv.box("via1", -0.525, y_rbar - 0.075, -0.375, y_rbar + 0.075)
        cv.box("met2", -0.61, y_rbar - 0.16, 0.0, y_rbar + 0.16)

        # buffer output up to the SR latch on met3
        cv.via("met1", "met3", x_set, y_p + 0.5)

    both(cv, half)
    device(cv, [-0.22, 0.22], y_p + LATCH_W - RESET_W, RESET_W, RESET_L, pmos=True)
    cv.box("psdm", -LATCH_X, y_p + LATCH_W - RESET_W - 0.125, LATCH_X, y_p + LATCH_W + 0.125)
    device(cv, [-0.22, 0.22], y_p2, RESET_W, RESET_L, pmos=True)
    for gx in (-0.22, 0.22):
        cv.box("poly", gx - RESET_L / 2, y_p + LATCH_W, gx + RESET_L / 2, y_p2)
    cv.box("met1", -0.115, y_p + LATCH_W - 0.1, 0.115, y_p2 + 0.1)
    cv.box("met1", -0.115, y_p2 + RESET_W - 0.1, 0.115, y_ntap + 0.25)
    cv.via("met2", "met3", 0.0, y_rbar)
    cv.wire("met3", 0.0, strobe_y, 0.0, y_rbar, 0.3)
    cv.label("met3", "strobe", 0.0, y_bar)

    # cross-coupling: each drain to the other half's latch gate and its own buffer
    for sign, net in ((1, "outa"), (-1, "outb")):
        y = cross[net]
        latch_pad, buffer_pad = sign * (LATCH_X + 0.2), -sign * (BUFFER_X + 0.25)
        cv.wire("met2", buffer_pad, y, latch_pad, y, 0.3)
        for x in (latch_pad, buffer_pad):
            cv.box("met1", x - 0.165, head, x + 0.165, y + 0.16)
            cv.via("met1", "met2", x, y)
        cv.via("met1", "met2", sign * x_drain, y)

    # VDDA RAIL AND NWELL
    cv.tap(-HALF + 0.3, y_ntap, HALF - 0.3, y_ntap + 0.5, ntap=True)
    cv.label("met1", "vdda", 0.0, y_ntap + 0.25)

    # SR LATCH
    # cross-coupled NOR gates, qb on the left from set and q, q on the right from reset and qb
    y_sp = y_ntap + 0.5 + 0.4
    y_sgap = y_sp + SR_P
    head_a = y_sgap + 0.325
    y_sn = y_sgap + 0.8
    head_b = y_sn + SR_N + 0.275
    y_top = head_b + 1.5
    x_vdd, x_mid, x_in = -SR_A - (SHORT_L + SD) / 2, -(SR_A + SR_B) / 2, -SR_B + (SHORT_L + SD) / 2
    cv.box("nwell", -HALF, y_p - 0.2, HALF, y_sgap + 0.3)

    def sr_half():
        device(cv, [-SR_A, -SR_B], y_sp, SR_P, SHORT_L, pmos=True)
        device(cv, [-SR_A, -SR_B], y_sn, SR_N, SHORT_L)
        for gx in (-SR_A, -SR_B):
            cv.box("poly", gx - SHORT_L / 2, y_sgap, gx + SHORT_L / 2, y_sn)
        cv.gate_head(-SR_A, SHORT_L, y_sgap, True, pad=(-0.335, 0.165), metal_x=-SR_A - 0.25, pdiff=True)
        cv.gate_head(-SR_B, SHORT_L, y_sn + SR_N, True, pad=(-0.335, 0.165), metal_x=-SR_B - 0.25)
        cv.box("met1", x_vdd - 0.115, y_ntap + 0.25, x_vdd + 0.115, y_sp + 0.1)
        cv.box("met1", x_vdd - 0.115, y_sn + SR_N - 0.1, x_vdd + 0.115, y_top + 0.25)
        cv.box("met1", x_in - 0.115, y_sn + SR_N - 0.1, x_in + 0.115, y_top + 0.25)

        # output: PMOS inner strip to the NMOS middle strip
        cv.box("met1", x_in - 0.115, y_sgap - 0.1, x_in + 0.115, head_a + 0.15)
        cv.box("met1", x_mid - 0.115, head_a - 0.15, x_in + 0.115, head_a + 0.15)
        cv.box("met1", x_mid - 0.115, head_a - 0.15, x_mid + 0.115, y_sn + 0.1)

        # set or reset in from its buffer
        cv.wire("met3", x_set, y_p + 0.5, x_set, head_a, 0.3)
        cv.wire("met3", x_set, head_a, -SR_A - 0.25, head_a, 0.3)
        cv.via("met1", "met3", -SR_A - 0.25, head_a)

    both(cv, sr_half)
    cv.tap(-HALF, y_top, HALF, y_top + 0.5)

    # qb to the right NOR on met2, q to the left NOR on met3
    qb_y, q_y = head_b + 0.45, head_b + 0.95
    cv.via("met1", "met2", x_in, head_a)
    cv.wire("met2", x_in, head_a, x_in, qb_y, 0.3)
    cv.wire("met2", x_in, qb_y, SR_B + 0.25, qb_y, 0.3)
    cv.box("met1", SR_B + 0.25 - 0.165, head_b, SR_B + 0.25 + 0.165, qb_y + 0.16)
    cv.via("met1", "met2", SR_B + 0.25, qb_y)
    cv.via("met1", "met3", -x_in, head_a)
    cv.wire("met3", -x_in, head_a, -x_in, q_y, 0.3)
    cv.wire("met3", -x_in, q_y, -SR_B - 0.25, q_y, 0.3)
    cv.box("met1", -SR_B - 0.25 - 0.165, head_b, -SR_B - 0.25 + 0.165, q_y + 0.16)
    cv.via("met1", "met3", -SR_B - 0.25, q_y)
    cv.label("met2", "qb", 0.0, qb_y)
    cv.label("met3", "q", 0.0, q_y)

    # vss strap from the bottom rail through both substrate strips to the top one
    def vss_strap():
        cv.wire("met2", -VSS_X, 0.25, -VSS_X, y_top + 0.25, 0.3)
        for y in (0.25, y_strip + 0.25, y_top + 0.25):
            cv.via("met1", "met2", -VSS_X, y)

    both(cv, vss_strap)

    # GATE ISOLATION
    # Each resistor has its port at the lower end and the gate net at the upper end, where a via
    # stack takes it to its capacitor's top plate. The inner network's plate wire runs up beside
    # the lower capacitor to the upper one.
    y_res = 0.5 + 1.0 + RES_HEAD
    sides = {-1: (("inp", RES_X), ("refn", RES_X + RES_PITCH)), 1: (("refp", RES_X), ("inn", RES_X + RES_PITCH))}
    cap_low = y_res + ISO_L + 1.0 + PLATE_CLEAR
    cap_high = cap_low + CAP_W + 1.2
    for sign, networks in sides.items():
        ends = {}
        for net, x in networks:
            low_end, high_end = cv.resistor(sign * x, y_res, ISO_W, ISO_L)
            ends[net] = high_end
            cv.label("met1", net, *low_end)
            lanes = reach[net]
            far = max(lanes) if sign < 0 else min(lanes)
            y = tracks[net]
            cv.wire("met1", sign * x, y, far, y, 0.3)
            cv.via("met1", "met2", sign * x, y)
            cv.wire("met2", sign * x, y, sign * x, high_end[1], 0.3)
            cv.via("met1", "met4", *high_end)
        xs = [sign * x for _, x in networks]
        cv.res_implants(min(xs) - ISO_W / 2, y_res - RES_HEAD, max(xs) + ISO_W / 2, y_res + ISO_L + RES_HEAD)

        x0, x1 = sorted((sign * cap_right, sign * cap_left))
        cv.mim(x0, cap_low, CAP_W, CAP_W)
        cv.mim(x0, cap_high, CAP_W, CAP_W)
        (inner_net, _), (outer_net, _) = networks
        x, y = ends[outer_net]
        cv.wire("met4", x, y, x, cap_low + 1.0, 0.6)
        x, y = ends[inner_net]
        bypass = sign * (cap_right - 0.55)
        cv.wire("met4", x, y, bypass, y, 0.4)
        cv.wire("met4", bypass, y, bypass, cap_high + CAP_W / 2, 0.4)
        cv.wire("met4", bypass, cap_high + CAP_W / 2, sign * (cap_right + 1.0), cap_high + CAP_W / 2, 0.4)

        # shared bottom plate, down the outer edge to the vss rail
        cv.box("met3", x0 - 0.14, cap_low - 0.14, x1 + 0.14, cap_high + CAP_W + 0.14)
        edge = sign * (cap_left + 0.14)
        cv.box("met3", edge, 0.25, edge - sign * 0.6, cap_low)
        cv.via("met1", "met3", edge - sign * 0.3, 0.25)
    return cv


if __name__ == "__main__":
    draw(build, "comparator")
