from canvas import RES_HEAD, SD, Canvas, draw

# DEVICE SIZES (um), as in cells/bias_mirror.sp
WIDLAR_W, WIDLAR_L = 4.0, 4.0    # one unit: xm1 is one, xm2 two
FOLD_W, FOLD_L = 4.0, 8.0        # one finger: xp1 four, xp2 twelve, two fingers a unit
FOLD_ROWS = ["BA", "BB", "BB", "AB"]   # A is xp1, B is xp2; common centroid over the four rows
TAIL_COPY_W, TAIL_COPY_L = 3.0, 0.5
CASCODE_W, CASCODE_L = 1.5, 0.3
RE_W, RE_L, RE_SEGMENTS = 0.69, 24.6, 6
RB_W, RB_L = 0.5, 20.0           # two in series
RF_W, RF_L = 0.5, 29.0
VBN_MOS_W, VBN_MOS_L = 34.0, 20.0      # two, each under its own MIM
VBC_MOS_W, VBC_MOS_L = 18.0, 18.0
MIM_INSET = 1.5                  # capm inside the MOS channel, so no poly, diff, li or met1 edge lies under it

# PLACEMENT (um)
MARGIN = 1.0
ISLAND_GAP = 0.72
RES_GAP = 0.6
ROW_PITCH = 6.2                  # fold rows
TRUNK = 0.5


def mos_capacitor(cv, x0, y0, w, l):
    """nfet with source and drain on vss and a MIM over its channel, inset by MIM_INSET.

    Returns the gate head centre, the capm box and the source and drain x."""
    sd, gx = cv.fet(x0, y0, w, l, 1)
    head_y = cv.gate_head(gx[0], l, y0 + w, True, metal_x=gx[0])
    capm = cv.mim(x0 + SD + MIM_INSET, y0 + MIM_INSET, l - 2 * MIM_INSET, w - 2 * MIM_INSET)
    return (gx[0], head_y), capm, sd


def top_plate(cv, head, capm, rise=1.7):
    """MIM top plate to the MOS gate: met1 up from the gate head, a via stack and met4 down onto the plate.

    The stack's met3 pad stays 1.34 um clear of the capm. Returns the met1 point of the tie."""
    x, y = head
    tie = y + rise
    cv.wire("met1", x, y, x, tie, 0.3)
    cv.via("met1", "met4", x, tie)
    cv.wire("met4", x, tie, x, capm[3] - 1.0, 1.0)
    return x, tie


def build():
    cv = Canvas("bias_mirror")
    fold_len = 6 * (FOLD_L + SD) + SD
    x_fold = MARGIN + 3.0
    width = x_fold + fold_len + 4.0
    right = width - MARGIN
    x_fold_trunk = MARGIN + 1.0                       # met3, fold
    x_vbn = right - 2.5                               # met3, vbn
    x_stack = right - 1.0                             # met3, stack
    x_vss = right - 0.3                               # met2, vss
    x_vdda = x_fold + fold_len + 0.6                  # met1, vdda

    # VSS RAIL
    cv.tap(0.0, 0.0, width, 0.6)
    cv.label("met1", "vss", 1.0, 0.3)
    cv.via("met1", "met2", x_vss, 0.3)

    # TAIL GATE DECOUPLING
    # Two MOS capacitors with a MIM over each; the met3 bottom plates go to vss at the outer strips.
    y_caps = 1.6
    heads = []
    for k in range(2):
        x0 = MARGIN + k * (VBN_MOS_L + 2 * SD + 1.6)
        head, capm, sd = mos_capacitor(cv, x0, y_caps, VBN_MOS_W, VBN_MOS_L)
        for sx in sd:
            cv.box("met1", sx - 0.115, 0.3, sx + 0.115, y_caps + 0.05)
        strip = sd[0] if k == 0 else sd[1]
        plate_y = (capm[1] + capm[3]) / 2
        cv.via("met1", "met3", strip, plate_y)
        edge = capm[0] - 0.14 if k == 0 else capm[2] + 0.14
        cv.wire("met3", strip, plate_y, edge, plate_y, 0.6)
        heads.append(top_plate(cv, head, capm))
    # substrate ties beside each capacitor, for latch-up spacing
    cap_right = MARGIN + 2 * (VBN_MOS_L + 2 * SD) + 1.6
    for x0 in (0.0, MARGIN + VBN_MOS_L + 2 * SD + 0.55, cap_right + 0.55):
        cv.tap(x0, 0.6, x0 + 0.5, y_caps + VBN_MOS_W)
    caps_top = heads[0][1]
    cv.wire("met1", heads[0][0], caps_top, x_vbn, caps_top, 0.3)
    cv.via("met1", "met3", x_vbn, caps_top)
    cv.label("met1", "vbn", heads[0][0], caps_top)

    # WIDLAR ROW
    # dummy, xm2, xm1, xm2, dummy, each unit on its own island; then the tail copy and its cascode
    y_strap = caps_top + 1.0
    cv.tap(0.0, y_strap, width, y_strap + 0.5)
    cv.via("met1", "met2", x_vss, y_strap + 0.25)
    y_n = y_strap + 0.5 + 1.1
    island = WIDLAR_L + 2 * SD
    pitch = island + ISLAND_GAP
    units = ["d", "m2", "m1", "m2", "d"]
    emit_y, fold_y, nref_y = y_n + 0.5, y_n + 2.6, y_n + 1.15
    gates = []
    for k, unit in enumerate(units):
        x0 = MARGIN + k * pitch
        sd, gx = cv.fet(x0, y_n, WIDLAR_W, WIDLAR_L, 1)
        if unit == "d":
            yc = cv.gate_head(gx[0], WIDLAR_L, y_n, False, metal_x=gx[0])
            cv.box("met1", gx[0] - 0.165, y_strap + 0.25, gx[0] + 0.165, yc)
            for sx in sd:
                cv.box("met1", sx - 0.115, y_strap + 0.25, sx + 0.115, y_n + 0.05)
            continue
        yc = cv.gate_head(gx[0], WIDLAR_L, y_n + WIDLAR_W, True, metal_x=gx[0])
        gates.append((gx[0], yc))
        if unit == "m1":
            cv.box("met1", sd[0] - 0.115, y_strap + 0.25, sd[0] + 0.115, y_n + 0.05)
            cv.box("met1", sd[1] - 0.115, y_n + WIDLAR_W - 0.05, sd[1] + 0.115, yc)
        else:
            emit, fold = (sd[1], sd[0]) if k > 2 else (sd[0], sd[1])
            cv.via("met1", "met2", emit, emit_y)
            cv.via("met1", "met2", fold, fold_y)
    iref_y = gates[0][1]
    cv.wire("met1", gates[0][0], iref_y, gates[-1][0], iref_y, 0.29)
    cv.label("met1", "iref", gates[1][0], iref_y)
    cv.wire("met2", x_fold_trunk, fold_y, MARGIN + 4 * pitch - SD / 2, fold_y, 0.4)
    cv.via("met2", "met3", x_fold_trunk, fold_y)
    widlar_right = MARGIN + len(units) * pitch

    # tail copy (nref drain, vbn gate) and its cascode (vbn drain, stack gate)
    x_tr = widlar_right + 0.5
    sd_tr, gx_tr = cv.fet(x_tr, y_n, TAIL_COPY_W, TAIL_COPY_L, 1)
    x_cr = sd_tr[1] + SD / 2 + ISLAND_GAP
    sd_cr, gx_cr = cv.fet(x_cr, y_n, CASCODE_W, CASCODE_L, 1)
    cv.box("met1", sd_tr[0] - 0.115, y_strap + 0.25, sd_tr[0] + 0.115, y_n + 0.05)
    tr_head = cv.gate_head(gx_tr[0], TAIL_COPY_L, y_n + TAIL_COPY_W, True, metal_x=gx_tr[0])
    cr_head = cv.gate_head(gx_cr[0], CASCODE_L, y_n + CASCODE_W, True, metal_x=gx_cr[0])
    cv.via("met1", "met2", sd_tr[1], nref_y)
    cv.via("met1", "met2", sd_cr[0], nref_y)
    cv.wire("met2", sd_tr[1], nref_y, sd_cr[0], nref_y, 0.4)
    vbn_y = y_n + 5.2
    cv.wire("met1", gx_tr[0], tr_head, gx_tr[0], vbn_y, 0.3)
    cv.via("met1", "met3", gx_tr[0], vbn_y)
    cv.via("met1", "met3", sd_cr[1], nref_y)
    cv.wire("met3", sd_cr[1], nref_y, sd_cr[1], vbn_y, 0.4)
    cv.wire("met3", gx_tr[0], vbn_y, x_vbn, vbn_y, 0.4)
    cv.via("met1", "met2", gx_cr[0], cr_head)
    stack_right = sd_cr[1] + SD / 2

    # RESISTORS
    # Bodies run up from one baseline: the filter, the cascode drop in two, then R_E in six segments.
    y_res = y_n + RES_HEAD + 0.2
    specs = [(RF_W, RF_L)] + [(RB_W, RB_L)] * 2 + [(RE_W, RE_L)] * RE_SEGMENTS
    x = stack_right + 1.6
    left_edge = x
    ends = []
    for k, (w, l) in enumerate(specs):
        x += w / 2 if k == 0 else (specs[k - 1][0] + w) / 2 + RES_GAP
        ends.append(cv.resistor(x, y_res, w, l))
    res_top = y_res + max(l for _, l in specs) + RES_HEAD
    cv.res_implants(left_edge, y_res - RES_HEAD, x + specs[-1][0] / 2, res_top)
    rf, rb2, rb1, re = ends[0], ends[1], ends[2], ends[3:]

    # stack: the cascode gate, the filter's lower end and the top of the first drop resistor
    stack_y = rf[0][1] + 0.5
    cv.via("met1", "met2", rf[0][0], stack_y)
    cv.wire("met2", gx_cr[0], cr_head, gx_cr[0], stack_y, 0.4)
    cv.wire("met2", gx_cr[0], stack_y, x_stack, stack_y, 0.4)
    cv.via("met2", "met3", x_stack, stack_y)
    cv.via("met1", "met2", *rb1[1])
    cv.wire("met2", rb1[1][0], rb1[1][1], x_stack, rb1[1][1], 0.4)
    cv.via("met2", "met3", x_stack, rb1[1][1])

    # cascode drop: joined at the bottoms, vbn at the top of the second
    cv.wire("met1", rb2[0][0], rb2[0][1], rb1[0][0], rb1[0][1], 0.6)
    cv.via("met1", "met3", *rb2[1])
    cv.wire("met3", rb2[1][0], rb2[1][1], x_vbn, rb2[1][1], 0.4)
    cv.wire("met3", x_vbn, caps_top, x_vbn, rb2[1][1], TRUNK)

    # R_E chain: emit at the bottom of the first, vss at the bottom of the last, jumpers alternate
    for k in range(RE_SEGMENTS - 1):
        side = 1 if k % 2 == 0 else 0
        (xa, ya), (xb, yb) = re[k][side], re[k + 1][side]
        cv.wire("met1", xa, ya, xb, yb, 0.6)
    last = re[-1][0]
    cv.box("met1", last[0] - 0.2, y_strap + 0.25, last[0] + 0.2, last[1])
    first = re[0][0]
    cv.via("met1", "met2", first[0], emit_y)
    cv.wire("met2", MARGIN + pitch + SD / 2, emit_y, first[0], emit_y, 0.4)

    # CASCODE GATE FILTER
    y_c = y_n + 7.0
    head, capm, sd = mos_capacitor(cv, x_fold_trunk + 2.0, y_c, VBC_MOS_W, VBC_MOS_L)
    for sx in sd:
        cv.box("met1", sx - 0.115, y_c - 1.0, sx + 0.115, y_c + 0.05)
    tie_left, tie_right = sd[0] - 0.145 - 1.1, sd[1] + 0.145 + 0.6
    cv.tap(tie_left, y_c - 1.6, tie_right + 0.5, y_c - 1.1)
    cv.box("met1", tie_left, y_c - 1.6, tie_right + 0.5, y_c - 1.0)
    for x0 in (tie_left, tie_right):
        cv.tap(x0, y_c - 1.1, x0 + 0.5, y_c + VBC_MOS_W)
    cv.via("met1", "met2", tie_left + 0.25, y_c - 1.35)
    cv.wire("met2", 0.5, y_c - 1.35, tie_left + 0.25, y_c - 1.35, 0.4)
    cv.wire("met2", 0.5, y_strap + 0.25, 0.5, y_c - 1.35, 0.4)
    cv.via("met1", "met2", 0.5, y_strap + 0.25)
    plate_y = (capm[1] + capm[3]) / 2
    cv.via("met1", "met3", sd[1], plate_y)
    cv.wire("met3", sd[1], plate_y, capm[2] + 0.14, plate_y, 0.6)
    tie = top_plate(cv, head, capm)
    cv.wire("met1", tie[0], tie[1], rf[1][0], tie[1], 0.3)
    cv.wire("met1", rf[1][0], tie[1], rf[1][0], rf[1][1], 0.3)
    cv.label("met1", "vbc", *tie)

    # FOLD
    # Four rows of two units, each unit two fingers about its drain, a dummy at each row end.
    # Gates meet on a met1 bar under each row, sources on a vdda strap over it.
    y_fold = max(res_top, tie[1]) + 2.0
    top_row = y_fold + (len(FOLD_ROWS) - 1) * ROW_PITCH
    cv.wire("met3", x_fold_trunk, fold_y, x_fold_trunk, top_row + 0.75 * FOLD_W, TRUNK)
    cv.wire("met3", x_stack, stack_y, x_stack, top_row + 0.25 * FOLD_W, TRUNK)
    for r, order in enumerate(FOLD_ROWS):
        y0 = y_fold + r * ROW_PITCH
        sd, gx = cv.fet(x_fold, y0, FOLD_W, FOLD_L, 6, pmos=True)
        strap_y = y0 + FOLD_W + 0.95
        cv.tap(sd[0] - 0.145, strap_y - 0.25, x_vdda + 0.25, strap_y + 0.25, ntap=True)
        for k in (0, 1, 3, 5, 6):
            cv.box("met1", sd[k] - 0.115, y0 + FOLD_W - 0.05, sd[k] + 0.115, strap_y)
        for k in (0, 5):
            yc = cv.gate_head(gx[k], FOLD_L, y0 + FOLD_W, True, metal_x=gx[k], pdiff=True)
            cv.box("met1", gx[k] - 0.165, yc, gx[k] + 0.165, strap_y)
        for k in range(1, 5):
            bar_y = cv.gate_head(gx[k], FOLD_L, y0, False, metal_x=gx[k], pdiff=True)
        cv.wire("met1", x_fold_trunk, bar_y, gx[4], bar_y, 0.29)
        cv.via("met1", "met3", x_fold_trunk, bar_y)
        bus = {"A": y0 + 0.75 * FOLD_W, "B": y0 + 0.25 * FOLD_W}
        for unit, kind in enumerate(order):
            cv.via("met1", "met2", sd[2 + 2 * unit], bus[kind])
        cv.wire("met2", x_fold_trunk, bus["A"], sd[4], bus["A"], 0.4)
        cv.via("met2", "met3", x_fold_trunk, bus["A"])
        cv.wire("met2", sd[2], bus["B"], x_stack, bus["B"], 0.4)
        cv.via("met2", "met3", x_stack, bus["B"])
    last_strap = y_fold + (len(FOLD_ROWS) - 1) * ROW_PITCH + FOLD_W + 0.95

    # VDDA RAIL
    rail_y = last_strap + 1.0
    cv.tap(x_fold - 1.0, rail_y, x_vdda + 0.5, rail_y + 0.5, ntap=True)
    cv.box("nwell", x_fold - 1.6, y_fold - 1.4, x_vdda + 1.1, rail_y + 0.9)
    cv.wire("met1", x_vdda, y_fold + FOLD_W + 0.95, x_vdda, rail_y + 0.25, 0.3)
    cv.label("met1", "vdda", x_fold, rail_y + 0.25)

    # VSS STRAP
    cv.wire("met2", x_vss, 0.3, x_vss, y_strap + 0.25, 0.4)
    return cv


if __name__ == "__main__":
    draw(build, "bias_mirror")
