from canvas import ENDCAP, SD, Canvas, draw

# UNITS (um), as in cells/cdac.sp
UNIT = 2.64
PLATE = 0.14                     # met3 bottom plate around the capm
FOOT = 0.55                      # bottom plate below the capm, room for via2 at 0.25 from it
PITCH_X = UNIT + 2 * PLATE + 1.2
PITCH_Y = UNIT + PLATE + FOOT + 1.2
COLUMNS, ROWS = 12, 6            # 66 units and six inner dummies; one ring of dummies around them
SLOTS = (-1.1, -0.6, 0.6, 1.1)   # bottom-plate lines under a column, the last for inner dummies
TOP_BUS = 0.4                    # met4 top-plate bus along the middle of each column
SHIELD = 0.6                     # met2 under it

# SWITCH SIZES (um): (n width, p width, low threshold)
INPUT_TG = (2.0, 4.0, True)
REFERENCE_TG = (1.0, 2.0, False)
DITHER_VCM_TG = (0.5, 1.0, True)
DITHER_TG = (0.5, 1.0, False)
VCM8_TG = (1.0, 2.0, True)
RESET_TG = (2.0, 4.0, True)      # a finger, two fingers
L_N, L_P, L_P_LVT = 0.15, 0.15, 0.35
SEL_INV = {"t": (0.5, 1.0), "out": (1.0, 2.0)}
DRIVER = (2.0, 4.0)              # first stage; the second is two fingers of it

# STRIPS (um)
TRACK = 0.5                      # met2 track pitch
LANE = 0.9                       # met3 lane pitch
GAP = 0.35                       # diffusion gap between columns
FIRST = 0.8                      # first contact column from a slice edge
BUS = 0.7                        # bottom-plate channel pitch

# Each column belongs to one side, in pairs: n pp nn pp nn pp n. Quad (i, j) holds rows i and 5 - i
# of columns j and 11 - j; a group takes one quad on each side in neighbouring column pairs.
SIDES = "nppnnppnnppn"
GROUP_QUADS = {1: (0, 1, 0), 2: (1, 1, 0), 3: (2, 1, 0), 4: (0, 2, 3), 5: (1, 2, 3), 6: (2, 2, 3),
               7: (0, 5, 4), 8: (1, 5, 4)}     # group: (row pair, p column pair, n column pair)
DITHER = {(2, 6): ("p", "bdp"), (3, 4): ("n", "bdn")}   # in the last quads, with three dummies each
SLICES = ["g1", "g2", "g3", "g4", "g8", "gd", "g5", "g6", "g7"]


def units():
    """(row, column) -> (side, bottom-plate net) for every active unit."""
    placed = dict(DITHER)
    for group, (i, j_p, j_n) in GROUP_QUADS.items():
        for side, j in (("p", j_p), ("n", j_n)):
            for cell in ((i, j), (5 - i, j), (i, 11 - j), (5 - i, 11 - j)):
                assert cell not in placed and SIDES[cell[1]] == side
                placed[cell] = (side, f"b{group}{side}")
    assert len(placed) == 66
    for net in {net for _, net in placed.values()} - {"bdp", "bdn"}:
        cells = [cell for cell, (_, name) in placed.items() if name == net]
        assert sum(row for row, _ in cells) / len(cells) == (ROWS - 1) / 2, net
        assert sum(column for _, column in cells) / len(cells) == (COLUMNS - 1) / 2, net
    return placed


def slot(row, column, dummy=False):
    """Which line under a column serves a unit: one per row pair, and one more for the inner dummies."""
    return 3 if dummy else min(row, 5 - row)


# DEVICES

def mos(cv, xs, y, w, l, pmos=False, contacts=None):
    """Gates between contact columns at xs on one diffusion from y to y + w. Returns the gate centres."""
    contacts = contacts or [True] * len(xs)
    x0, x1 = xs[0] - SD / 2, xs[-1] + SD / 2
    cv.box("diff", x0, y, x1, y + w)
    cv.box("psdm" if pmos else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
    gates = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    for gx in gates:
        cv.box("poly", gx - l / 2, y - ENDCAP, gx + l / 2, y + w + ENDCAP)
    for sx, contacted in zip(xs, contacts):
        if contacted:
            cv.cuts("licon", sx - 0.085, y + 0.1, sx + 0.085, y + w - 0.1, 0.17, 0.17)
            cv.box("li", sx - 0.085, y, sx + 0.085, y + w)
            cv.cuts("mcon", sx - 0.085, y + 0.12, sx + 0.085, y + w - 0.12, 0.17, 0.19)
            cv.box("met1", sx - 0.115, y + 0.05, sx + 0.115, y + w - 0.05)
    return gates


def head(cv, gates, l, edge, up, pdiff=False):
    """One poly contact beyond a diffusion edge for one or more gates. Returns its centre."""
    sign = 1 if up else -1
    neck = 0.16 if pdiff else 0.11
    half = max(l, 0.33) / 2
    for gx in gates:
        cv.box("poly", gx - l / 2, edge, gx + l / 2, edge + sign * neck)
    cv.box("poly", gates[0] - half, edge + sign * neck, gates[-1] + half, edge + sign * (neck + 0.33))
    xc, yc = sum(gates) / len(gates), edge + sign * (neck + 0.165)
    cv.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    cv.box("npc", gates[0] - half - 0.02, yc - 0.185, gates[-1] + half + 0.02, yc + 0.185)
    cv.box("li", xc - 0.165, yc - 0.085, xc + 0.165, yc + 0.085)
    cv.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    cv.box("met1", xc - 0.165, yc - 0.145, xc + 0.165, yc + 0.145)
    return xc, yc


class Strip:
    """A row of devices between a substrate rail and a well rail, drawn in its own frame:
    gate tracks (A), NMOS, source-drain tracks (M), PMOS, gate tracks (B). Mirrored strips are
    drawn upside down so that two strips can share the well rail."""

    def __init__(self, cv, name, y0, a, m, b, n_width, p_width, mirrored=False):
        self.cv, self.name, self.y0, self.mirrored = cv, name, y0, mirrored
        self.a = [0.85 + TRACK * (a - 1 - k) for k in range(a)]          # A0 nearest the NMOS
        self.n_width = n_width
        self.n_top = (self.a[0] if a else 0.5) + 0.72 + n_width
        self.m = [self.n_top + 0.45 + TRACK * k for k in range(m)]
        self.p_bottom = self.m[-1] + 0.45
        self.p_top = self.p_bottom + p_width
        self.b = [self.p_top + 0.77 + TRACK * k for k in range(b)]
        self.well_rail = (self.b[-1] + 0.45) if b else self.p_top + 0.7
        self.height = self.well_rail + 0.5
        self.tracks = {}

    def enter(self):
        self.cv.frame(0.0, self.y0, mirrored=self.mirrored)

    def y(self, local):
        return self.y0 - local if self.mirrored else self.y0 + local

    def attach(self, channel, row, net, x):
        """Record a connection at x on a track; tracks are drawn once all are known."""
        y = getattr(self, channel)[row]
        self.tracks.setdefault((y, net), []).append(x)

    def draw_tracks(self):
        self.enter()
        spans = {}
        for (y, net), xs in self.tracks.items():
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            for other_x0, other_x1, other in spans.get(y, []):
                assert x1 + 0.14 < other_x0 or other_x1 + 0.14 < x0, (self.name, net, other)
            spans.setdefault(y, []).append((x0, x1, net))
            self.cv.box("met2", x0, y - 0.15, x1, y + 0.15)
        self.cv.frame()

    def stub(self, x, y_from, channel, row, net):
        """met1 from a device to a track, with its via."""
        y = getattr(self, channel)[row]
        cv = self.cv
        cv.box("met1", x - 0.115, min(y_from, y), x + 0.115, max(y_from, y))
        land(cv, "via1", x, y)
        self.attach(channel, row, net, x)

    def rails(self, substrate, well, implants=None):
        """Substrate and well tap rails over (x0, x1) each; a shared well rail is drawn by one strip only."""
        cv = self.cv
        self.enter()
        cv.tap(substrate[0], 0.0, substrate[1], 0.5)
        if well:
            cv.tap(well[0], self.well_rail, well[1], self.well_rail + 0.5, ntap=True)
            x0, x1 = well
        else:
            x0, x1 = substrate
        cv.box("nwell", x0 - 0.2, self.p_bottom - 0.2, x1 + 0.2, self.well_rail + 0.7)
        if implants:
            # one implant box a row, so that neighbouring devices keep no implant gaps
            cv.box("nsdm", implants[0], self.n_top - self.n_width - 0.125, implants[1], self.n_top + 0.125)
            cv.box("psdm", implants[0], self.p_bottom - 0.125, implants[1], self.p_top + 0.125)
        cv.frame()


class Placer:
    """Draws device columns in a strip, each column a device pair that shares its source-drain nets."""

    def __init__(self, strip, nets_a, nets_m, nets_b):
        self.strip = strip
        self.rows = {"a": nets_a, "m": nets_m, "b": nets_b}

    def row(self, channel, net):
        return self.rows[channel][net]

    def cmos(self, xs, n_nets, p_nets, gate_nets, n_width, p_width, n_contacts=None):
        """Inverter or NAND: NMOS and PMOS on shared gates, contacted in the A tracks."""
        strip, cv = self.strip, self.strip.cv
        strip.enter()
        gates = mos(cv, xs, strip.n_top - n_width, n_width, L_N, contacts=n_contacts)
        mos(cv, xs, strip.p_bottom, p_width, L_P, pmos=True)
        for gx in gates:
            cv.box("poly", gx - L_N / 2, strip.n_top + ENDCAP - 0.01, gx + L_N / 2, strip.p_bottom - ENDCAP + 0.01)
        self._stubs(xs, n_nets, p_nets)
        groups = {}
        for gx, net in zip(gates, gate_nets):
            groups.setdefault(net, []).append(gx)
        for net, gxs in groups.items():
            xc, yc = head(cv, gxs, L_N, strip.n_top - n_width, False)
            strip.stub(xc, yc, "a", self.row("a", net), net)
        if len(groups) > 1:
            # NAND heads sit 0.6 um apart, so one npc box covers both
            cv.box("npc", gates[0] - 0.185, yc - 0.185, gates[-1] + 0.185, yc + 0.185)
        cv.frame()

    def tg(self, xs, nets, gate_n, gate_p, n_width, p_width, lvt):
        """Transmission gate, one or two fingers; the NMOS gate is contacted in A, the PMOS gate in B."""
        strip, cv = self.strip, self.strip.cv
        strip.enter()
        l_p = L_P_LVT if lvt else L_P
        n_bottom = strip.n_top - n_width
        gates = mos(cv, xs, n_bottom, n_width, L_N)
        mos(cv, xs, strip.p_bottom, p_width, l_p, pmos=True)
        self._stubs(xs, nets, nets)
        xc, yc = head(cv, gates, L_N, n_bottom, False)
        strip.stub(xc, yc, "a", self.row("a", gate_n), gate_n)
        xc, yc = head(cv, gates, l_p, strip.p_bottom + p_width, True, pdiff=True)
        strip.stub(xc, yc, "b", self.row("b", gate_p), gate_p)
        if lvt:
            x0, x1 = xs[0] - SD / 2 - 0.18, xs[-1] + SD / 2 + 0.18
            cv.box("lvtn", x0, n_bottom - 0.18, x1, strip.n_top + 0.18)
            cv.box("lvtn", x0, strip.p_bottom - 0.18, x1, strip.p_bottom + p_width + 0.18)
        cv.frame()

    def _stubs(self, xs, n_nets, p_nets):
        strip = self.strip
        done = set()
        for x, net in zip(xs, n_nets):
            if net:
                strip.stub(x, strip.n_top - 0.05, "m", self.row("m", net), net)
                done.add((x, net))
        for x, net in zip(xs, p_nets):
            if net and (x, net) not in done:
                strip.stub(x, strip.p_bottom + 0.05, "m", self.row("m", net), net)
            elif net:
                cv = strip.cv
                y = strip.m[self.row("m", net)]
                cv.box("met1", x - 0.115, y, x + 0.115, strip.p_bottom + 0.05)


def pair_xs(x, lvt, fingers=1):
    pitch = SD + (L_P_LVT if lvt else L_N)
    return [x + k * pitch for k in range(fingers + 1)]


def next_x(xs):
    """First contact column after a diffusion whose last contact is at xs[-1]."""
    return xs[-1] + SD + GAP


def jumper(cv, x, stops):
    """met3 lane through (strip, channel, row, net) stops; each stop lands on its track with via2."""
    ys = []
    for strip, channel, row, net in stops:
        y = strip.y(getattr(strip, channel)[row])
        strip.attach(channel, row, net, x)
        land(cv, "via2", x, y)
        ys.append(y)
    cv.box("met3", x - 0.15, min(ys), x + 0.15, max(ys))


def unit(cv, x, y, dummy=False):
    """One MIM unit with its capm's lower-left corner at (x, y). An active unit is contacted under the
    column bus in its middle. A dummy is contacted near its left edge and tied down to its own bottom
    plate beside the capm, clear of the bus."""
    cv.box("capm", x, y, x + UNIT, y + UNIT)
    xc, yc = (x + 0.24, y + UNIT - 0.54) if dummy else (x + UNIT / 2, y + UNIT / 2)
    cv.cuts("via3", xc - 0.1, yc - 0.3, xc + 0.1, yc + 0.3, 0.2, 0.2)
    if dummy:
        cv.box("met4", xc - 0.165, y - 0.52, xc + 0.165, yc + 0.365)
        cv.box("via3", xc - 0.1, y - 0.45, xc + 0.1, y - 0.25)


def via2_cut(cv, x, y):
    cv.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def land(cv, cut, x, y):
    """A cut onto a met2 track, which encloses it, with a pad on the layer that arrives."""
    if cut == "via1":
        cv.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        cv.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    else:
        via2_cut(cv, x, y)
        cv.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# SLICES

def group_slice(x0, sel, tg, name, sizes, input_nets, gate_input):
    """Decode and six switches of one group (or of the dither unit)."""
    suffix = name[1:]
    t, tb, hib, lob, hi, lo = (f"{net}{suffix}" for net in ("t", "tb", "hib", "lob", "hi", "lo"))
    bp, bn = f"b{suffix}p", f"b{suffix}n"

    # decode: t to tb, two NANDs with ph2, two inverters
    xs = pair_xs(x0 + FIRST, False)
    sel.cmos(xs, ["vss", tb], ["vddd", tb], [t], *SEL_INV["t"])
    xs = [next_x(xs) + 0.6 * k for k in range(3)]
    sel.cmos(xs, [hib, None, "vss"], ["vddd", hib, "vddd"], ["ph2", t], 1.0, 1.0, n_contacts=[True, False, True])
    xs = [next_x(xs) + 0.6 * k for k in range(3)]
    sel.cmos(xs, [lob, None, "vss"], ["vddd", lob, "vddd"], ["ph2", tb], 1.0, 1.0, n_contacts=[True, False, True])
    xs = pair_xs(next_x(xs), False)
    sel.cmos(xs, ["vss", hi], ["vddd", hi], [hib], *SEL_INV["out"])
    xs = pair_xs(next_x(xs), False)
    sel.cmos(xs, ["vss", lo], ["vddd", lo], [lob], *SEL_INV["out"])

    # switches, p side then n side mirrored
    wn, wp, lvt = sizes[0]
    xs = pair_xs(x0 + FIRST, lvt)
    tg.tg(xs, [input_nets[0], bp], gate_input[0], gate_input[1], wn, wp, lvt)
    wn, wp, lvt = sizes[1]
    for nets, gate_n, gate_p in ((["vrefp", bp], hi, hib), ([bp, "vrefn"], lo, lob),
                                 (["vrefp", bn], lo, lob), ([bn, "vrefn"], hi, hib)):
        xs = pair_xs(next_x(xs), lvt)
        tg.tg(xs, nets, gate_n, gate_p, wn, wp, lvt)
    wn, wp, lvt = sizes[0]
    xs = pair_xs(next_x(xs), lvt)
    tg.tg(xs, [bn, input_nets[1]], gate_input[0], gate_input[1], wn, wp, lvt)
    return {"t": t, "tb": tb, "hib": hib, "lob": lob, "hi": hi, "lo": lo, "bp": bp, "bn": bn}


def build():
    cv = Canvas("cdac")
    placed = units()

    # SLICE ROW
    # Decode and drivers below, switches above, upside down so that the two share the well rail.
    sel_a = {"ph2": 0, "t": 1, "tb": 2, "hib": 3, "lob": 4}
    sel_m = {"vss": 0, "tb": 1, "hib": 2, "lob": 3, "hi": 4, "lo": 5, "ph1e": 6, "ph1eb": 7, "vddd": 8}
    tg_a = {"ph1": 0, "ph2": 1, "hi": 2, "lo": 3}
    tg_m = {"vinp": 0, "vinn": 1, "vrefp": 2, "vrefn": 3, "vcm": 4, "bp": 5, "bn": 6}
    tg_b = {"ph1b": 0, "ph2b": 1, "hib": 2, "lob": 3}
    sel = Strip(cv, "sel", 0.0, len(sel_a), len(sel_m), 0, DRIVER[0], DRIVER[1])
    tg = Strip(cv, "tg", 0.0, len(tg_a), len(tg_m), len(tg_b), INPUT_TG[0], INPUT_TG[1], mirrored=True)
    tg.y0 = sel.well_rail + tg.height

    widths = {"g8": 8.6}
    x_of = {}
    x = 0.0
    for name in SLICES:
        x_of[name] = x
        x += widths.get(name, 7.6)
    row_width = x

    def local(name, table):
        """Slice-local track rows keyed by the slice's own net names."""
        suffix = name[1:]
        return {(f"{net}{suffix}" if net in ("t", "tb", "hib", "lob", "hi", "lo") else
                 f"b{suffix}{net[1]}" if net in ("bp", "bn") else net): row for net, row in table.items()}

    slices = {}
    for name in SLICES:
        x0 = x_of[name]
        if name == "g8":
            continue
        sel_p = Placer(sel, local(name, sel_a), local(name, sel_m), {})
        tg_p = Placer(tg, local(name, tg_a), local(name, tg_m), local(name, tg_b))
        if name == "gd":
            slices[name] = group_slice(x0, sel_p, tg_p, name, (DITHER_VCM_TG, DITHER_TG), ("vcm", "vcm"),
                                       ("ph1", "ph1b"))
        else:
            slices[name] = group_slice(x0, sel_p, tg_p, name, (INPUT_TG, REFERENCE_TG), ("vinp", "vinn"),
                                       ("ph1", "ph1b"))

    # drivers under group 8's switches
    x0 = x_of["g8"]
    drv_a = {"ph2": 0, "phi1": 1, "phi2": 2, "ph1b": 3, "ph2b": 4, "phi1e": 1, "ph1eb": 3}
    drv_m = {"vss": 0, "ph1b": 1, "ph1": 2, "ph2b": 3, "ph2": 4, "ph1e": 6, "ph1eb": 7, "vddd": 8}
    drv = Placer(sel, drv_a, drv_m, {})
    xs = pair_xs(x0 + FIRST, False)
    drivers = []
    for pin, first, second in (("phi1", "ph1b", "ph1"), ("phi2", "ph2b", "ph2"), ("phi1e", "ph1eb", "ph1e")):
        drv.cmos(xs, ["vss", first], ["vddd", first], [pin], *DRIVER)
        drivers.append((pin, xs))
        xs = [next_x(xs) + 0.44 * k for k in range(3)]
        drv.cmos(xs, [second, "vss", second], [second, "vddd", second], [first, first], *DRIVER)
        xs = pair_xs(next_x(xs), False)
    assert xs[0] - FIRST < x0 + widths["g8"]

    # group 8: input and vcm switches on each side, all low threshold
    g8 = Placer(tg, {"ph1": 0, "ph2": 1}, {"vinp": 0, "vinn": 1, "vcm": 4, "b8p": 5, "b8n": 6},
                {"ph1b": 0, "ph2b": 1})
    xs = pair_xs(x0 + FIRST, True)
    g8.tg(xs, ["vinp", "b8p"], "ph1", "ph1b", *INPUT_TG)
    xs = pair_xs(next_x(xs), True)
    g8.tg(xs, ["b8p", "vcm"], "ph2", "ph2b", *VCM8_TG)
    xs = pair_xs(next_x(xs), True)
    g8.tg(xs, ["vcm", "b8n"], "ph2", "ph2b", *VCM8_TG)
    xs = pair_xs(next_x(xs), True)
    g8.tg(xs, ["b8n", "vinn"], "ph1", "ph1b", *INPUT_TG)
    slices["g8"] = {"bp": "b8p", "bn": "b8n"}

    # ARRAY
    # Centred over the slice row; column c's capm starts at X(c), row r's at Y(r).
    array_width = (COLUMNS + 2) * PITCH_X - 1.2
    x_left = row_width / 2 - array_width / 2 + PLATE
    channel_top = tg.y(0.0) + 2.0 + len(SLICES) * 2 * BUS
    y_bottom = channel_top + 1.6 + FOOT

    def X(c):
        return x_left + (c + 1) * PITCH_X

    def Y(r):
        return y_bottom + (r + 1) * PITCH_Y

    def middle_x(c):
        return X(c) + UNIT / 2

    column_lines = {}                 # (column, slot) -> (net, top y)
    for row in range(ROWS):
        for column in range(COLUMNS):
            side, net = placed.get((row, column), (None, "vss"))
            x, y = X(column), Y(row)
            cv.box("met3", x - PLATE, y - FOOT, x + UNIT + PLATE, y + UNIT + PLATE)
            unit(cv, x, y, dummy=side is None)
            index = slot(row, column, dummy=side is None)
            via2_cut(cv, middle_x(column) + SLOTS[index], y - 0.35)
            net_top = column_lines.get((column, index), (net, y))
            assert net_top[0] == net
            column_lines[(column, index)] = (net, max(net_top[1], y))

    # dummies around: one met3 ring as their bottom plate
    ring_x0 = X(-1) - PLATE
    ring_y0 = Y(-1) - FOOT
    y_topp = Y(ROWS) + UNIT / 2
    y_topn = y_topp + 3.2
    ring_y1 = Y(ROWS) + UNIT + PLATE
    strap_x = {"vss": (-2.5, row_width + 2.5), "ph1e": (-3.6, row_width + 3.6), "ph1eb": (-4.5, row_width + 4.5),
               "vddd": (-5.6, row_width + 5.6)}
    for y0, y1 in ((ring_y0, Y(-1) + UNIT + PLATE), (Y(ROWS) - FOOT, ring_y1)):
        cv.box("met3", strap_x["vss"][0], y0, strap_x["vss"][1], y1)
    for x0_ in (ring_x0, X(COLUMNS) - PLATE):
        cv.box("met3", x0_, ring_y0, x0_ + UNIT + 2 * PLATE, ring_y1)
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            if row in (-1, ROWS) or column in (-1, COLUMNS):
                unit(cv, X(column), Y(row), dummy=True)

    # TOP-PLATE BUSES
    # A met4 bus along the middle of each column, over its own units and over a grounded met2
    # shield, up to a met5 collector over the top dummies: topp at the row's middle, topn above.
    # Only the n buses cross the other collector.
    for column in range(COLUMNS):
        x = middle_x(column)
        top = y_topp if SIDES[column] == "p" else y_topn
        cv.box("met4", x - TOP_BUS / 2, Y(0) - FOOT, x + TOP_BUS / 2, top + 0.59)
        cv.box("met4", x - 0.59, top - 0.59, x + 0.59, top + 0.59)
        cv.box("via4", x - 0.4, top - 0.4, x + 0.4, top + 0.4)
        cv.box("met2", x - SHIELD / 2, Y(-1) - 0.5, x + SHIELD / 2, Y(ROWS) - 0.2)
        for y in (Y(-1) - 0.35, Y(ROWS) - 0.35):
            via2_cut(cv, x, y)
    drop_x = (middle_x(-1), middle_x(COLUMNS))
    p_columns = [c for c in range(COLUMNS) if SIDES[c] == "p"]
    n_columns = [c for c in range(COLUMNS) if SIDES[c] == "n"]
    cv.box("met5", drop_x[0] - 0.8, y_topp - 0.8, middle_x(p_columns[-1]) + 0.8, y_topp + 0.8)
    cv.box("met5", middle_x(n_columns[0]) - 0.8, y_topn - 0.8, drop_x[1] + 0.8, y_topn + 0.8)
    centre = (X(-1) + X(COLUMNS) + UNIT) / 2
    cv.label("met5", "topp", centre, y_topp)
    cv.label("met5", "topn", centre, y_topn)

    # inner dummies: their own lines to the vss ring
    for (column, index), (net, top) in list(column_lines.items()):
        if net == "vss":
            x = middle_x(column) + SLOTS[index]
            cv.box("met2", x - 0.15, Y(-1) - 0.535, x + 0.15, top - 0.35 + 0.185)
            via2_cut(cv, x, Y(-1) - 0.35)
            del column_lines[(column, index)]
    bus_top = y_topn + 0.59

    # BOTTOM-PLATE CHANNEL
    # met3 buses across, met2 lines down from the columns and up from the slices.
    nets = [f"b{k}{side}" for k in list(range(1, 9)) + ["d"] for side in "pn"]
    bus_y = {net: channel_top - BUS * k for k, net in enumerate(nets)}
    bus_xs = {net: [] for net in nets}
    for (column, index), (net, top) in column_lines.items():
        x = middle_x(column) + SLOTS[index]
        cv.box("met2", x - 0.15, bus_y[net] - 0.185, x + 0.15, top - 0.35 + 0.185)
        via2_cut(cv, x, bus_y[net])
        bus_xs[net].append(x)
    taken = [middle_x(column) + SLOTS[index] for column, index in column_lines]
    feed_y = tg.y(0.0) + 0.9

    lanes = {}
    for name in SLICES:
        x0 = x_of[name]
        width = widths.get(name, 7.6)
        free = [x0 + 0.6 + LANE * k for k in range(int((width - 0.9) / LANE) + 1)]
        clear = [x for x in free if all(abs(x - other) > 0.5 for other in taken)]
        assert len(clear) >= 2, name
        feeds = [clear[0], clear[-1]]
        lanes[name] = (feeds, [x for x in free if x not in feeds])
        for x, side in zip(feeds, ("bp", "bn")):
            net = slices[name][side]
            jumper(cv, x, [(tg, "m", tg_m[side], net)])
            cv.box("met3", x - 0.15, feed_y, x + 0.15, tg.y(tg.m[tg_m[side]]))
            cv.via("met2", "met3", x, feed_y)
            cv.box("met2", x - 0.15, feed_y, x + 0.15, bus_y[net] + 0.185)
            via2_cut(cv, x, bus_y[net])
            bus_xs[net].append(x)
    for net, xs in bus_xs.items():
        cv.box("met3", min(xs) - 0.25, bus_y[net] - 0.2, max(xs) + 0.25, bus_y[net] + 0.2)

    # LANES
    for name in SLICES:
        others = lanes[name][1]
        if name == "g8":
            stops = [[(sel, "m", 1, "ph1b"), (sel, "a", 3, "ph1b"), (tg, "b", 0, "ph1b")],
                     [(sel, "m", 2, "ph1"), (tg, "a", 0, "ph1")],
                     [(sel, "m", 3, "ph2b"), (sel, "a", 4, "ph2b"), (tg, "b", 1, "ph2b")],
                     [(sel, "m", 4, "ph2"), (sel, "a", 0, "ph2"), (tg, "a", 1, "ph2")],
                     [(sel, "m", 7, "ph1eb"), (sel, "a", 3, "ph1eb")]]
        else:
            n = slices[name]
            stops = [[(sel, "m", sel_m["tb"], n["tb"]), (sel, "a", sel_a["tb"], n["tb"])],
                     [(sel, "m", sel_m["hib"], n["hib"]), (sel, "a", sel_a["hib"], n["hib"]),
                      (tg, "b", tg_b["hib"], n["hib"])],
                     [(sel, "m", sel_m["lob"], n["lob"]), (sel, "a", sel_a["lob"], n["lob"]),
                      (tg, "b", tg_b["lob"], n["lob"])],
                     [(sel, "m", sel_m["hi"], n["hi"]), (tg, "a", tg_a["hi"], n["hi"])],
                     [(sel, "m", sel_m["lo"], n["lo"]), (tg, "a", tg_a["lo"], n["lo"])]]
        assert len(stops) <= len(others), name
        for x, stop in zip(others, stops):
            jumper(cv, x, stop)

    # RESET SWITCHES
    # One at each end of the collectors, above the dummy columns, so that neither drop crosses the
    # other collector.
    y_reset = bus_top + 1.2
    resets = []
    for side, x_drop, y_collector, sign in (("topp", drop_x[0], y_topp, -1), ("topn", drop_x[1], y_topn, 1)):
        strip = Strip(cv, f"reset_{side}", y_reset, 1, 2, 1, RESET_TG[0], RESET_TG[1])
        placer = Placer(strip, {"ph1e": 0}, {side: 0, "vcmx": 1}, {"ph1eb": 0})
        x = x_drop + sign * 2.2
        xs = [x - 0.64, x, x + 0.64]
        placer.tg(xs, [side, "vcmx", side], "ph1e", "ph1eb", *RESET_TG)
        strip.attach("m", 0, side, x_drop)
        cv.via("met2", "met4", x_drop, strip.y(strip.m[0]))
        cv.box("met4", x_drop - TOP_BUS / 2, y_collector, x_drop + TOP_BUS / 2, strip.y(strip.m[0]))
        cv.box("met4", x_drop - 0.59, y_collector - 0.59, x_drop + 0.59, y_collector + 0.59)
        cv.box("via4", x_drop - 0.4, y_collector - 0.4, x_drop + 0.4, y_collector + 0.4)
        resets.append((strip, sign, xs))
    vcmx_y = resets[0][0].y(resets[0][0].m[1])
    cv.label("met2", "vcmx", row_width / 2, vcmx_y)

    # SUPPLIES
    # Side straps on met3 from the slice row to the reset switches: vss (which is also the dummy
    # ring), the reset phases, vddd outermost. Every rail and global track ends on its strap.
    for end, x_edge in ((0, 0.0), (1, row_width)):
        x_vss, x_ph1e, x_ph1eb, x_vddd = (strap_x[net][end] for net in ("vss", "ph1e", "ph1eb", "vddd"))
        reset, sign, xs = resets[end]
        top_vss = reset.y(0.25)
        cv.box("met3", x_vss - 0.4, sel.y(sel.m[0]) - 0.3, x_vss + 0.4, top_vss + 0.3)
        cv.box("met3", x_ph1e - 0.26, sel.y(sel.m[6]), x_ph1e + 0.26, reset.y(reset.a[0]))
        cv.box("met3", x_ph1eb - 0.26, sel.y(sel.m[7]), x_ph1eb + 0.26, reset.y(reset.b[0]))
        cv.box("met3", x_vddd - 0.4, sel.y(sel.m[8]) - 0.3, x_vddd + 0.4, reset.y(reset.well_rail + 0.25) + 0.3)
        for strip, channel, row, net, x in ((sel, "m", 0, "vss", x_vss), (sel, "m", 6, "ph1e", x_ph1e),
                                            (sel, "m", 7, "ph1eb", x_ph1eb), (sel, "m", 8, "vddd", x_vddd),
                                            (reset, "a", 0, "ph1e", x_ph1e), (reset, "b", 0, "ph1eb", x_ph1eb)):
            strip.attach(channel, row, net, x)
            land(cv, "via2", x, strip.y(getattr(strip, channel)[row]))
        reset.attach("m", 1, "vcmx", resets[1 - end][2][1])

        # tap rails of the reset strip end on the straps
        inner = xs[-1] + 0.6 if sign < 0 else xs[0] - 0.6
        reset.rails(sorted((x_vss + sign * 0.3, inner)), sorted((x_vddd + sign * 0.3, inner)))
        cv.via("met1", "met3", x_vss, tg.y(0.25))
        cv.via("met1", "met3", x_vss, reset.y(0.25))
        cv.via("met1", "met3", x_vddd, reset.y(reset.well_rail + 0.25))
    cv.label("met3", "vss", strap_x["vss"][0], sel.y(sel.m[0]))
    cv.label("met3", "vddd", strap_x["vddd"][0], sel.y(sel.m[8]))

    # rails of the slice row, tied to the vss and vddd tracks at every slice edge
    ends = (-0.3, row_width + 0.5)
    sel.rails(ends, ends, implants=ends)
    tg.rails((strap_x["vss"][0] - 0.3, strap_x["vss"][1] + 0.3), None, implants=ends)
    for x0 in list(x_of.values()) + [row_width]:
        x = x0 + 0.2 if x0 < row_width else x0 + 0.15
        sel.enter()
        sel.stub(x, 0.25, "m", 0, "vss")
        sel.stub(x, sel.well_rail + 0.25, "m", 8, "vddd")
        cv.frame()

    # PORTS
    for net, row in tg_m.items():
        if net in ("bp", "bn"):
            continue
        xs = [x for (y, name), xs in tg.tracks.items() if name == net for x in xs]
        cv.label("met2", net, min(xs), tg.y(tg.m[row]))
    for name in SLICES:
        if name == "g8":
            continue
        t = slices[name]["t"]
        xs = [x for (y, net), xs in sel.tracks.items() if net == t for x in xs]
        cv.label("met2", "dith" if name == "gd" else "t" + name[1:], min(xs), sel.y(sel.a[sel_a["t"]]))
    for pin, xs in drivers:
        cv.label("met2", pin, (xs[0] + xs[1]) / 2, sel.y(sel.a[drv_a[pin]]))

    for strip in [sel, tg] + [reset for reset, _, _ in resets]:
        strip.draw_tracks()
    return cv


if __name__ == "__main__":
    draw(build, "cdac")
