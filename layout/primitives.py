"""Drawing primitives for the drawn blocks on sky130A.

Each primitive draws what it is told at the place it is given, and returns the boxes that the
caller connects. None of them routes, places or chooses a size.
"""
import os

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP, NSDM, PSDM = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20)
LVTN = (125, 44)
POLY, LICON, NPC, POLYRES, RPM = (66, 20), (66, 44), (95, 20), (66, 13), (86, 20)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, VIA4, MET5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
CAPM = (89, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16), MET5: (72, 16)}

# KIT RESISTANCES
# contact and sheet values from the extract section of sky130A.tech, ohm a cut and ohm/sq
CUT_OHM = {LICON: 185.0, MCON: 9.3, VIA1: 4.5, VIA2: 3.41, VIA3: 3.41}
SHEET_OHM = {MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047}

# metal below, cut, metal above, cut size, cut space, enclosure
VIA_STACK = [(MET1, VIA1, MET2, 0.15, 0.17, 0.085), (MET2, VIA2, MET3, 0.2, 0.2, 0.085),
             (MET3, VIA3, MET4, 0.2, 0.2, 0.09), (MET4, VIA4, MET5, 0.8, 0.8, 0.31)]

# STAGE FINGER
# the stage's finger, which the core's rows and the bias replica share
PITCH = 0.48            # gate pitch of the kit's nfet generator
GATE_L = 0.15
FINGER_W = 1.2
END_SD = 0.31           # outer source region
STRIP_LICONS = (0.175, 0.515, 0.855)   # three fill a 1.2 um finger
STRIP_MCONS = (0.155, 0.515, 0.875)

# met2 bus span, via1 rows and met1 strip span of each bus, for rows whose `double` bus takes
# two via1 a strip; that bus grows past the diffusion and the other one moves aside
BUSES = {
    None: {"low": ((0.05, 0.50), (0.20,), (0.095, 1.105)),
           "high": ((0.70, 1.15), (0.85,), (0.095, 1.105))},
    "low": {"low": ((-0.55, 0.62), (0.095, 0.415), (0.01, 1.105)),
            "high": ((0.76, 1.25), (0.85,), (0.095, 1.105))},
    "high": {"low": ((-0.30, 0.44), (0.20,), (0.095, 1.105)),
             "high": ((0.58, 1.75), (0.635, 0.955), (0.095, 1.19))},
}

# MOS DEVICES
# implant and threshold layers of each kit device; a pfet's n-well is the caller's
MOS_KINDS = {
    "nfet_01v8": (NSDM, None),
    "nfet_01v8_lvt": (NSDM, LVTN),
    "pfet_01v8": (PSDM, None),
    "pfet_01v8_lvt": (PSDM, LVTN),
}
SD_W = 0.33             # a contacted source or drain region between two gates
CUT, CUT_SPACE = 0.17, 0.17


def sheet(spec, length, width):
    return SHEET_OHM[spec] * length / width


def cut(spec, count):
    return CUT_OHM[spec] / count


class Canvas:
    """One cell of a new layout, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        self.cell.shapes(self.layer(spec)).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, spec, x0, y0, x1, y1, size, space, margin=0.0, margin_y=None):
        """Fills a box with a centred array of square cuts; returns their count."""
        margin_y = margin if margin_y is None else margin_y
        x0, y0, x1, y1 = x0 + margin, y0 + margin_y, x1 - margin, y1 - margin_y
        nx = int((x1 - x0 + space) / (size + space) + 1e-9)
        ny = int((y1 - y0 + space) / (size + space) + 1e-9)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a cut of {spec} in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
        step = size + space
        sx = round((x0 + x1 - (nx * step - space)) / 2 / 0.005) * 0.005
        sy = round((y0 + y1 - (ny * step - space)) / 2 / 0.005) * 0.005
        for i in range(nx):
            for j in range(ny):
                self.box(spec, sx + i * step, sy + j * step, sx + i * step + size, sy + j * step + size)
        return nx * ny

    def vias(self, lower, upper, x0, y0, x1, y1):
        """Stacked vias over one box, from metal `lower` up to metal `upper`; returns the cut counts."""
        counts = {}
        for below, cut_layer, above, size, space, margin in VIA_STACK[lower - 1:upper - 1]:
            self.box(below, x0, y0, x1, y1)
            self.box(above, x0, y0, x1, y1)
            counts[cut_layer] = self.cuts(cut_layer, x0, y0, x1, y1, size, space, margin)
        return counts

    def port(self, spec, x0, y0, x1, y1, name):
        """A pin box and its label on one metal; returns the pin's centre."""
        self.box(PIN[spec], x0, y0, x1, y1)
        self.cell.shapes(self.layer(LABEL[spec])).insert(
            db.DText(name, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))
        return ((x0 + x1) / 2, (y0 + y1) / 2)

    # TRANSISTOR ROWS
    def row(self, x0, y0, gates, sd_nets, pads, dummies, double=None):
        """Row of stage fingers; sd_nets picks the low or high met2 bus of each source or drain."""
        box = self.box
        n = len(gates)
        x1 = x0 + 2 * END_SD + n * GATE_L + (n - 1) * (PITCH - GATE_L)
        box(DIFF, x0, y0, x1, y0 + FINGER_W)
        box(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + FINGER_W + 0.125)

        # gates and pair bars
        for i in range(n):
            gx = x0 + END_SD + i * PITCH
            box(POLY, gx, y0 - 0.13, gx + GATE_L, y0 + FINGER_W + 0.13)
        for first, side in pads:
            gx = x0 + END_SD + first * PITCH
            bar = (y0 + 1.31, y0 + 1.64) if side == "top" else (y0 - 0.44, y0 - 0.11)
            cut_y = (y0 + 1.39, y0 + 1.56) if side == "top" else (y0 - 0.36, y0 - 0.19)
            cx = gx + (PITCH + GATE_L) / 2
            box(POLY, gx, bar[0], gx + PITCH + GATE_L, bar[1])
            box(POLY, gx, min(bar[0], y0), gx + GATE_L, max(bar[1], y0 + FINGER_W))
            box(POLY, gx + PITCH, min(bar[0], y0), gx + PITCH + GATE_L, max(bar[1], y0 + FINGER_W))
            box(LICON, cx - 0.085, cut_y[0], cx + 0.085, cut_y[1])
            box(LI, cx - 0.165, cut_y[0] - 0.02, cx + 0.165, cut_y[1] + 0.02)
            box(MCON, cx - 0.085, cut_y[0], cx + 0.085, cut_y[1])
        box(NPC, x0, y0 + 1.29, x1, y0 + 1.66)
        box(NPC, x0, y0 - 0.46, x1, y0 - 0.09)

        # source and drain strips
        buses = BUSES[double]
        for j, net in enumerate(sd_nets):
            cx = x0 + END_SD - 0.165 + j * PITCH
            for yy in STRIP_LICONS:
                box(LICON, cx - 0.085, y0 + yy, cx + 0.085, y0 + yy + 0.17)
            box(LI, cx - 0.085, y0 + 0.095, cx + 0.085, y0 + 1.105)
            for yy in STRIP_MCONS:
                box(MCON, cx - 0.085, y0 + yy, cx + 0.085, y0 + yy + 0.17)
            _, via_rows, strip = buses[net]
            box(MET1, cx - 0.13, y0 + strip[0], cx + 0.13, y0 + strip[1])
            for vy in via_rows:
                box(VIA1, cx - 0.075, y0 + vy, cx + 0.075, y0 + vy + 0.15)
        for span, _, _ in buses.values():
            box(MET2, x0 - 0.05, y0 + span[0], x1 + 0.05, y0 + span[1])

        # dummy gates tied to the outer source through li
        for i in dummies:
            gx = x0 + END_SD + i * PITCH
            cx = gx + GATE_L / 2
            box(POLY, cx - 0.165, y0 + 1.31, cx + 0.165, y0 + 1.64)
            box(POLY, gx, y0 + FINGER_W, gx + GATE_L, y0 + 1.31)
            box(LICON, cx - 0.085, y0 + 1.39, cx + 0.085, y0 + 1.56)
            sx = x0 + END_SD - 0.165 + (0 if i == 0 else n) * PITCH
            box(LI, min(sx, cx) - 0.165, y0 + 1.37, max(sx, cx) + 0.165, y0 + 1.58)
            box(LI, sx - 0.085, y0 + 1.0, sx + 0.085, y0 + 1.58)
        return x1

    def tap_strip(self, x0, x1, yc):
        """Horizontal p-tap strip, contacted up to metal 1."""
        self.box(TAP, x0, yc - 0.145, x1, yc + 0.145)
        self.box(PSDM, x0 - 0.125, yc - 0.27, x1 + 0.125, yc + 0.27)
        self.cuts(LICON, x0 + 0.5, yc - 0.085, x1 - 0.5, yc + 0.085, 0.17, 0.17)
        self.box(LI, x0, yc - 0.085, x1, yc + 0.085)
        self.cuts(MCON, x0 + 0.5, yc - 0.085, x1 - 0.5, yc + 0.085, 0.17, 0.19)
        self.box(MET1, x0, yc - 0.15, x1, yc + 0.15)

    def tap(self, x0, y0, x1, y1, well="p"):
        """Tap box contacted up to metal 1: a p-tap to the substrate, or an n-tap ("n") in an n-well."""
        self.box(TAP, x0, y0, x1, y1)
        self.box(PSDM if well == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.cuts(LICON, x0, y0, x1, y1, CUT, CUT_SPACE, 0.12)
        self.box(LI, x0, y0, x1, y1)
        self.cuts(MCON, x0, y0, x1, y1, CUT, 0.19, 0.12)
        self.box(MET1, x0, y0, x1, y1)
        return (x0, y0, x1, y1)

    def mos(self, x0, y0, kind, w, l, nf, gate="top"):
        """One device of nf fingers of width w and length l, gates vertical, the gates joined by a
        contacted poly bar on the `gate` side, each source and drain contacted up to a metal 1
        strip. Returns the strips' centres (source first), the strips' span in y, the metal 1 gate
        bar and the diffusion box; the strips' nets alternate source, drain, source."""
        box = self.box
        implant, threshold = MOS_KINDS[kind]
        pitch = l + SD_W
        x1 = x0 + 2 * END_SD + nf * l + (nf - 1) * SD_W
        up = gate == "top"

        def ys(a, b):
            """A span given from the diffusion's edge on the gate side, turned into absolute y."""
            return (y0 + w + a, y0 + w + b) if up else (y0 - b, y0 - a)

        # the gate contact keeps 0.19 um from n diffusion and 0.235 um from p diffusion (licon.9)
        d = 0.19 if implant == NSDM else 0.235
        box(DIFF, x0, y0, x1, y0 + w)
        box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
        gates = [x0 + END_SD + i * pitch for i in range(nf)]
        bar = ys(d - 0.08, d + 0.25)
        for gx in gates:
            box(POLY, gx, min(y0 - 0.13, bar[0]), gx + l, max(y0 + w + 0.13, bar[1]))
        # a single short gate gets a bar wide enough for its contact
        half = max((gates[-1] + l - gates[0]) / 2, 0.165)
        mid = (gates[0] + gates[-1] + l) / 2
        bx0, bx1 = mid - half, mid + half
        box(POLY, bx0, bar[0], bx1, bar[1])
        if threshold:
            box(threshold, gates[0] - 0.18, y0 - 0.18 - (0 if up else d + 0.25), gates[-1] + l + 0.18,
                y0 + w + 0.18 + (d + 0.25 if up else 0))
        contact = ys(d, d + 0.17)
        self.cuts(LICON, bx0, contact[0], bx1, contact[1], CUT, CUT_SPACE, 0.08, 0.0)
        npc = ys(d - 0.1, d + 0.27)
        box(NPC, bx0 - 0.1, npc[0], bx1 + 0.1, npc[1])
        box(LI, bx0, contact[0], bx1, contact[1])
        self.cuts(MCON, bx0, contact[0], bx1, contact[1], CUT, 0.19, 0.08, 0.0)
        gate_bar = (bx0, ys(d - 0.05, d + 0.25)[0], bx1, ys(d - 0.05, d + 0.25)[1])
        box(MET1, *gate_bar)

        # source and drain strips, clear of the gate bar's metal 1 by 0.14 um
        strips = [x0 + END_SD - 0.165 + j * pitch for j in range(nf + 1)]
        for cx in strips:
            self.cuts(LICON, cx - 0.085, y0, cx + 0.085, y0 + w, CUT, CUT_SPACE, 0.0, 0.06)
            box(LI, cx - 0.085, y0 - 0.02, cx + 0.085, y0 + w + 0.02)
            self.cuts(MCON, cx - 0.085, y0, cx + 0.085, y0 + w, CUT, 0.19, 0.0, 0.06)
            box(MET1, cx - 0.13, y0, cx + 0.13, y0 + w)
        return {"strips": strips, "span": (y0, y0 + w), "gate": gate_bar, "diff": (x0, y0, x1, y0 + w)}

    def bus(self, xs, y0, y1, spec=MET2, extend=0.13):
        """A horizontal bar on metal 2 (or metal 1) over the strips centred at xs, with a via1 on
        each strip when it is metal 2; returns its box."""
        bar = (min(xs) - extend, y0, max(xs) + extend, y1)
        self.box(spec, *bar)
        if spec == MET2:
            for cx in xs:
                self.box(MET1, cx - 0.13, y0, cx + 0.13, y1)
                self.cuts(VIA1, cx - 0.13, y0, cx + 0.13, y1, 0.15, 0.17, 0.055, 0.085)
        return bar

    # PRECISION RESISTORS
    def res_high_po(self, cx, y0, w, length):
        """Vertical res_high_po leg; returns the met1 boxes of its bottom and top heads."""
        box = self.box
        head = 2.08
        y1 = y0 + 2 * head + length
        box(POLY, cx - w / 2, y0, cx + w / 2, y1)
        box(POLYRES, cx - w / 2, y0 + head, cx + w / 2, y1 - head)
        box(NPC, cx - w / 2 - 0.095, y0 - 0.095, cx + w / 2 + 0.095, y1 + 0.095)
        box(PSDM, cx - w / 2 - 0.11, y0 - 0.11, cx + w / 2 + 0.11, y1 + 0.11)
        rpm = 0.29 if w < 1 else 0.2
        box(RPM, cx - w / 2 - rpm, y0 - 0.2, cx + w / 2 + rpm, y1 + 0.2)
        slots = max(1, round(w / 0.71))   # the head's licon slots at 0.71 um: 1, 2, 4 or 8
        heads = []
        for ya, yb in ((y0, y0 + head), (y1 - head, y1)):
            for s in range(slots):
                sx = cx + (s - (slots - 1) / 2) * 0.71
                box(LICON, sx - 0.095, max(ya, y0 + 0.08), sx + 0.095, min(yb, y1 - 0.08))
            box(LI, cx - w / 2, ya - (0 if ya == y0 else 0.08), cx + w / 2, yb + (0.08 if ya == y0 else 0))
            m1 = (cx - w / 2 + 0.05, ya + (0.06 if ya == y0 else -0.025),
                  cx + w / 2 - 0.05, yb + (0.025 if ya == y0 else -0.06))
            box(MET1, *m1)
            self.cuts(MCON, m1[0], m1[1], m1[2], m1[3], 0.17, 0.19, 0.03 if w < 1 else 0.06, 0.06)
            heads.append(m1)
        return heads

    # MIM CAPACITORS
    def mim(self, x0, y0, width, height):
        """One MIM unit: capm with its top contact array; plates are drawn by the caller."""
        self.box(CAPM, x0, y0, x0 + width, y0 + height)
        self.cuts(VIA3, x0, y0, x0 + width, y0 + height, 0.2, 0.8, 0.5)
        return (x0, y0, x0 + width, y0 + height)

    def mim_bank(self, x0, y0, side, columns, rows, gap, height=None):
        """A bank of MIM units on one bottom plate (metal 3) and one top plate (metal 4)."""
        height = side if height is None else height
        units = [self.mim(x0 + c * (side + gap), y0 + r * (height + gap), side, height)
                 for c in range(columns) for r in range(rows)]
        x1 = x0 + columns * side + (columns - 1) * gap
        y1 = y0 + rows * height + (rows - 1) * gap
        self.box(MET3, x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
        self.box(MET4, x0, y0, x1, y1)
        return units, (x0, y0, x1, y1)

    # OUTPUT
    def write(self, gds):
        self.layout.write(gds)

    def save(self, argv):
        """Writes the GDS named by argv[1], build/gds/CELL.gds by default, and its picture where
        argv[2] names one."""
        gds = argv[1] if len(argv) > 1 else f"build/gds/{self.cell.name}.gds"
        self.write(gds)
        if len(argv) > 2:
            self.picture(gds, argv[2])

    def picture(self, gds, png, width=1000):
        """A PNG of the written GDS with the cut and implant layers left out, whose dense arrays
        turn the picture grey and bloat the file."""
        import klayout.lay as lay

        bbox = self.cell.dbbox()
        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        shown = {NWELL, DIFF, TAP, POLY, LI, MET1, MET2, MET3, MET4, MET5, CAPM, RPM}
        node = view.begin_layers()
        while not node.at_end():
            props = node.current()
            props.visible = (props.source_layer, props.source_datatype) in shown
            view.set_layer_properties(node, props)
            node.next()
        view.set_config("background-color", "#ffffff")
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, width, round(width * bbox.height() / bbox.width()) + 80)
