import argparse
import os
import struct
import zlib

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "lvtn": (125, 44), "via4": (71, 44), "met5": (72, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
    "met5_label": (72, 5),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {  # layer below: cut, size, enclosure below, enclosure above
    "li": ("mcon", 0.17, 0.0, 0.075),
    "met1": ("via1", 0.15, 0.085, 0.085),
    "met2": ("via2", 0.2, 0.085, 0.065),
    "met3": ("via3", 0.2, 0.09, 0.065),
}
GRID = 0.005
SD = 0.29                        # contacted source or drain
ENDCAP = 0.13
RES_HEAD = 2.08                  # resistor poly beyond its body
RES_SLOT = 2.0                   # resistor contact length


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.trans = db.DCplxTrans()

    def frame(self, x=0.0, y=0.0, turned=False, mirrored=False):
        """Local frame for the next shapes; turned puts a local vertical device on its side."""
        self.trans = db.DCplxTrans(1, 90 if turned else 0, mirrored, snap(x), snap(y))

    def at(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(self.trans * db.DBox(x0, y0, x1, y1))

    def wire(self, layer, x0, y0, x1, y1, width):
        """Straight horizontal or vertical wire between two centre points."""
        half = width / 2
        if abs(y1 - y0) < 1e-6:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            self.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(snap(x), snap(y))
        self.cell.shapes(self.index[layer + "_label"]).insert(db.DText(text, point.x, point.y))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def via(self, lower, upper, x, y):
        """One cut on each level from lower to upper metal at (x, y), with pads big enough for area rules."""
        for level in METALS[METALS.index(lower):METALS.index(upper)]:
            cut, size, below, above = CUTS[level]
            upper_layer = METALS[METALS.index(level) + 1]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            low_x, low_y = size / 2 + below, size / 2 + below
            if level == "li":
                low_y = max(low_y, 0.17)
            self.box(level, x - low_x, y - low_y, x + low_x, y + low_y)
            minimum = 0.26 if upper_layer in ("met3", "met4") else 0.16
            up_x, up_y = max(size / 2 + above, minimum), max(size / 2 + above, minimum)
            if upper_layer == "met1":
                up_y = max(up_y, 0.145)
            self.box(upper_layer, x - up_x, y - up_y, x + up_x, y + up_y)

    # DEVICES
    def fet(self, x0, y, w, l, count, pmos=False, metal=True):
        """Gates on one diffusion from x0, which spans y to y + w. Returns (source/drain x, gate x)."""
        pitch = l + SD
        x1 = x0 + count * pitch + SD
        self.box("diff", x0, y, x1, y + w)
        self.box("psdm" if pmos else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
        sd_x = [x0 + SD / 2 + k * pitch for k in range(count + 1)]
        gate_x = [x0 + SD + l / 2 + k * pitch for k in range(count)]
        for gx in gate_x:
            self.box("poly", gx - l / 2, y - ENDCAP, gx + l / 2, y + w + ENDCAP)
        for sx in sd_x:
            self.cuts("licon", sx - 0.085, y + 0.1, sx + 0.085, y + w - 0.1, 0.17, 0.17)
            self.box("li", sx - 0.085, y, sx + 0.085, y + w)
            if metal:
                self.cuts("mcon", sx - 0.085, y + 0.12, sx + 0.085, y + w - 0.12, 0.17, 0.19)
                self.box("met1", sx - 0.115, y + 0.05, sx + 0.115, y + w - 0.05)
        return sd_x, gate_x

    def gate_head(self, gx, l, edge, up, pad=(-0.165, 0.165), metal_x=None, pdiff=False):
        """Poly contact beyond a diffusion edge with a li pad spanning gx + pad. Returns its centre y."""
        sign = 1 if up else -1
        head = max(l, 0.33)
        neck = 0.16 if pdiff else 0.11                    # contact to p+ diffusion needs 0.235
        self.box("poly", gx - l / 2, edge, gx + l / 2, edge + sign * neck)
        self.box("poly", gx - head / 2, edge + sign * neck, gx + head / 2, edge + sign * (neck + 0.33))
        yc = edge + sign * (neck + 0.165)
        self.poly_contact(gx, yc, pad, metal_x)
        return yc

    def poly_contact(self, x, y, pad=(-0.085, 0.085), metal_x=None):
        """licon on poly at (x, y) with a li pad over x + pad, and mcon with a met1 pad at metal_x."""
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x + pad[0], y - 0.085, x + pad[1], y + 0.085)
        if metal_x is not None:
            self.box("mcon", metal_x - 0.085, y - 0.085, metal_x + 0.085, y + 0.085)
            self.box("met1", metal_x - 0.165, y - 0.145, metal_x + 0.165, y + 0.145)

    def tap(self, x0, y0, x1, y1, ntap=False, metal=True):
        self.box("tap", x0, y0, x1, y1)
        self.box("nsdm" if ntap else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
        self.box("li", x0, y0, x1, y1)
        if metal:
            self.strap(x0, y0, x1, y1)

    def strap(self, x0, y0, x1, y1):
        """met1 over li, joined by mcon."""
        self.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        self.box("met1", x0, y0, x1, y1)

    def res_implants(self, x0, y0, x1, y1):
        """rpm, psdm and npc over a group of resistors whose poly spans the box."""
        self.box("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
        self.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)

    def resistor(self, x, y, w, l):
        """res_high_po with its body centred on x from y to y + l. Returns its two contact centres."""
        self.box("poly", x - w / 2, y - RES_HEAD, x + w / 2, y + l + RES_HEAD)
        self.box("polyres", x - w / 2, y, x + w / 2, y + l)
        slots = max(1, int((w - 0.35) / 0.71) + 1)
        span = (slots - 1) * 0.71
        ends = []
        for low, high in ((y - RES_SLOT, y), (y + l, y + l + RES_SLOT)):
            for k in range(slots):
                sx = x - span / 2 + k * 0.71
                self.box("licon", sx - 0.095, low, sx + 0.095, high)
            self.box("li", x - w / 2, low - 0.08, x + w / 2, high + 0.08)
            self.cuts("mcon", x - w / 2 + 0.06, low + 0.03, x + w / 2 - 0.06, high - 0.03, 0.17, 0.19)
            self.box("met1", x - w / 2 + 0.02, low, x + w / 2 - 0.02, high)
            ends.append((x, (low + high) / 2))
        return ends

    def mim(self, x, y, w, l):
        """cap_mim_m3_1 of w by l with its lower-left capm corner at (x, y): met3 bottom plate 0.14 around it,
        met4 top plate over it on a via3 array. Returns the capm box."""
        self.box("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        self.box("capm", x, y, x + w, y + l)
        self.cuts("via3", x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14, 0.2, 0.2)
        self.box("met4", x + 0.075, y + 0.075, x + w - 0.075, y + l - 0.075)
        return x, y, x + w, y + l


def picture(gds, png, source, size=(600, 880)):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *size)

    # tEXt chunk after IHDR, so the file says where it came from
    note = ("Comment\0generated by %s --png" % source).encode()
    chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
    data = open(png, "rb").read()
    with open(png, "wb") as out:
        out.write(data[:33] + chunk + data[33:])


def draw(build, cell):
    """Command line of a layout script: build()'s cell to --out, and with --png a picture of it."""
    parser = argparse.ArgumentParser(description=f"Draw {cell}.")
    parser.add_argument("--out", default=f"build/gds/{cell}.gds")
    parser.add_argument("--png", help="also write a picture of the cell")
    args = parser.parse_args()
    cv = build()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    cv.layout.write(args.out)
    if args.png:
        picture(args.out, args.png, f"layout/{cell}.py")
