from canvas import RES_HEAD, Canvas, draw

# DEVICE SIZES (um), as in cells/ladder.sp
SEGMENT_W, SEGMENT_L = 1.41, 20.5
SEGMENTS = 8
CAP_W = 7.0

# PLACEMENT (um)
RES_GAP = 0.5                    # poly gap between segments
TAP_CLEAR = 1.0                  # resistor poly end to substrate strip
STRIP = 0.5                      # substrate strip width
CAP_GAP = 1.2                    # between capm edges on a shared bottom plate
PLATE_CLEAR = 1.6                # via pad centre to capm, for the 1.34 um capm to met3 rule
WIRE = 0.4                       # met2 tap wires


def build():
    cv = Canvas("ladder")
    pitch = SEGMENT_W + RES_GAP
    count = SEGMENTS + 2
    xs = [(k - (count - 1) / 2) * pitch for k in range(count)]
    cap_pitch = CAP_W + CAP_GAP
    half = 1.5 * cap_pitch + CAP_W / 2 + 0.6

    # SEGMENTS
    # dummy, r0 .. r7, dummy in one row; the string folds at alternate ends
    ends = [cv.resistor(x, 0.0, SEGMENT_W, SEGMENT_L) for x in xs]
    cv.res_implants(xs[0] - SEGMENT_W / 2, -RES_HEAD, xs[-1] + SEGMENT_W / 2, SEGMENT_L + RES_HEAD)
    low_y, high_y = ends[0][0][1], ends[0][1][1]

    # SUBSTRATE STRIPS
    strip_low = -RES_HEAD - TAP_CLEAR - STRIP
    strip_high = SEGMENT_L + RES_HEAD + TAP_CLEAR
    for y0 in (strip_low, strip_high):
        cv.tap(-half, y0, half, y0 + STRIP)
    cv.label("met1", "vss", 0.0, strip_low + STRIP / 2)

    # dummies tied to vss at both ends
    for x in (xs[0], xs[-1]):
        cv.box("met1", x - 0.4, strip_low + STRIP / 2, x + 0.4, low_y)
        cv.box("met1", x - 0.4, high_y, x + 0.4, strip_high + STRIP / 2)

    # TAPS
    # segment j runs from tap j to tap j + 1; tap 0 is vrefn and tap 8 vrefp
    joins = {}
    for j in range(1, SEGMENTS):
        left, right = xs[j], xs[j + 1]
        y = high_y if j % 2 else low_y
        cv.box("met1", left, y - 0.9, right, y + 0.9)
        joins[j] = ((left + right) / 2, y)
    cv.label("met1", "vrefn", xs[1], low_y)
    cv.label("met1", "vrefp", xs[SEGMENTS], low_y)

    # TAP CAPACITORS
    # odd taps to the row above, even taps to the row below, each row on one vss bottom plate
    rows = {1: [1, 3, 5, 7], -1: [2, 4, 6]}
    for side, taps in rows.items():
        edge = strip_high + STRIP if side > 0 else strip_low
        route_y = edge + side * 0.9
        cap_edge = route_y + side * PLATE_CLEAR
        xs_cap = [(i - (len(taps) - 1) / 2) * cap_pitch for i in range(len(taps))]
        for tap, xc in zip(taps, xs_cap):
            y0 = cap_edge if side > 0 else cap_edge - CAP_W
            cv.mim(xc - CAP_W / 2, y0, CAP_W, CAP_W)
            x, y = joins[tap]
            cv.via("met1", "met2", x, y)
            cv.wire("met2", x, y, x, route_y, WIRE)
            cv.wire("met2", x, route_y, xc, route_y, WIRE)
            cv.via("met2", "met4", xc, route_y)
            cv.wire("met4", xc, route_y, xc, cap_edge + side * 1.0, 0.6)
            cv.label("met2", f"tap{tap}", x, route_y)

        # shared bottom plate, down to the substrate strip at both ends
        far = cap_edge + side * (CAP_W + 0.14)
        cv.box("met3", -half + 0.1, cap_edge - side * 0.14, half - 0.1, far)
        strip_y = edge - side * STRIP / 2
        for x in (-half + 0.4, half - 0.4):
            cv.box("met3", x - 0.3, strip_y, x + 0.3, cap_edge)
            cv.via("met1", "met3", x, strip_y)
    return cv


if __name__ == "__main__":
    draw(build, "ladder")
