import argparse
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # registers SG13_dev

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": ("Via1", 0.19, 0.29, 0.06), "Metal2": ("Via2", 0.19, 0.29, 0.06),
        "Metal3": ("Via3", 0.19, 0.29, 0.06), "Metal4": ("Via4", 0.19, 0.29, 0.06)}

# FLOORPLAN (um)
COLUMN = 6.7                # npn13G2 Nx=1 cells abut at their substrate rings
GAP = 6.0                   # between pairs: emitter drop, base spines, cap pins
PITCH = 4 * COLUMN + GAP
ROLES = "sdds"              # signal and dump columns of a pair, common centroid
CB_SIDE = "14u"             # base capacitor, about 300 fF
Y_ROW_A, Y_ROW_B = 3.78, -3.78  # the two rows abut at their substrate rings as well
JOIN = Y_ROW_A - 1.01       # collector strips face each other across the channel
BASE = Y_ROW_A + 1.26       # outer edge of the base strips
OUT_STRAP = (-0.9, 0.9)     # TopMetal1 over the channel centre
DUMP_STRAP = (-12.0, -9.0)  # TopMetal1 below row B, more than 8 um clear of OUT
DUMP_X = (-5.6, -2.6)       # dump strap down to its feed resistor and the decoupling plates
DUMP_DROP = (-JOIN + 0.2, -JOIN + 1.4)  # where a dump column leaves its collector join
Y_CE = -63.9
X_LEFT, X_RIGHT = -41.0, 287.5
Y_TOP, Y_BOTTOM = 93.0, -128.0

# which node each column's collectors join, by role
COLLECTOR = {"s": "OUT", "d": "dump"}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("molvga_out")
        self.devices = {}
        self.tree = []

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def region(self, name, region):
        self.top.shapes(self.layer(name)).insert(region)

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def device(self, key, pcell, params, x, y, rotation=0, mirror=False):
        if key not in self.devices:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"PCell {pcell} not found: SG13_dev is not loaded")
            static = self.layout.convert_cell_to_static(cell.cell_index())
            self.layout.cell(static).name = "dev_" + key
            self.layout.delete_cell(cell.cell_index())
            self.devices[key] = static
        trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(self.devices[key], trans))
        return trans

    def vias(self, cut, size, space, enclosure, x1, y1, x2, y2):
        x1, x2 = min(x1, x2) + enclosure, max(x1, x2) - enclosure
        y1, y2 = min(y1, y2) + enclosure, max(y1, y2) - enclosure
        pitch = size + space
        nx = max(1, int((x2 - x1 + space) / pitch + 1e-6))
        ny = max(1, int((y2 - y1 + space) / pitch + 1e-6))
        if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            raise SystemExit(f"no room for {cut} in ({x1}, {y1}, {x2}, {y2})")
        xs = snap(x1 + (x2 - x1 - (nx * pitch - space)) / 2)
        ys = snap(y1 + (y2 - y1 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = round(xs + i * pitch, 3), round(ys + j * pitch, 3)
                self.box(cut, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, bottom, top):
        """Metal pads and vias from one metal up to another over one rectangle."""
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high + 1):
            metal = METALS[index]
            if metal == "TopMetal1":
                self.top_pin(x1, y1, x2, y2)
            else:
                self.box(metal, x1, y1, x2, y2)
            if index < high and metal != "Metal5":
                self.vias(*CUTS[metal], x1, y1, x2, y2)

    def tower(self, x1, y1, x2, y2, bottom, cuts=None):
        """Stack up to TopMetal1. With cuts given, TopVia1 goes only there and the caller's
        TopMetal1 must enclose it by 0.42 um."""
        self.stack(x1, y1, x2, y2, bottom, "Metal5")
        if cuts is None:
            cuts = (x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42)
            self.box("TopMetal1", x1, y1, x2, y2)
        self.vias("TopVia1", 0.42, 0.5, 0.0, *cuts)

    def top_pin(self, x1, y1, x2, y2):
        """TopMetal1 pad over a Metal5 pad, with TopVia1 enclosed by both."""
        self.box("Metal5", x1, y1, x2, y2)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        half_x, half_y = max(abs(x2 - x1), 2.2) / 2, max(abs(y2 - y1), 2.2) / 2
        self.box("TopMetal1", cx - half_x, cy - half_y, cx + half_x, cy + half_y)
        inner_x = min(abs(x2 - x1) / 2 - 0.1, half_x - 0.45)
        inner_y = min(abs(y2 - y1) / 2 - 0.1, half_y - 0.45)
        self.vias("TopVia1", 0.42, 0.5, 0.0, cx - inner_x, cy - inner_y, cx + inner_x, cy + inner_y)

    def segment(self, metal, branch, x1, y1, x2, y2, width, extend=True):
        """One straight tree segment, drawn and recorded by centre line."""
        half = width / 2 if extend else 0.0
        if y1 == y2:
            self.box(metal, min(x1, x2) - half, y1 - width / 2, max(x1, x2) + half, y1 + width / 2)
        else:
            self.box(metal, x1 - width / 2, min(y1, y2) - half, x1 + width / 2, max(y1, y2) + half)
        for leaf in branch:
            self.tree.append((leaf, abs(x2 - x1) + abs(y2 - y1), width))


def snap(value):
    return round(value / 0.005) * 0.005


def pin(trans, x1, y1, x2, y2):
    return trans * db.DBox(x1, y1, x2, y2)


def draw(drawing):
    d = drawing
    npn1 = {"Nx": 1}
    npn3 = {"Nx": 3}

    # STEERING PAIRS
    columns = []
    for pair in range(8):
        x0 = pair * PITCH
        for column in range(4):
            columns.append((pair, column, x0 + 3.35 + column * COLUMN, ROLES[column]))
    dummies = [-GAP - 3.35, 7 * PITCH + 4 * COLUMN + GAP + 3.35]

    for pair, column, x, role in columns:
        row_b = d.device("npn1", "npn13G2", npn1, x, Y_ROW_B)
        row_a = d.device("npn1", "npn13G2", npn1, x, Y_ROW_A, mirror=True)

        # collectors of both rows joined across the channel
        d.box("Metal1", x - 0.8, -JOIN, x + 0.8, JOIN)
        node = COLLECTOR[role]

        # OUT rises straight to its strap with six cuts a level and two TopVia1, as small as
        # a column's 1.5 mA allows (0.4 mA a cut, 1.4 mA a TopVia1)
        if node == "OUT":
            d.stack(x - 0.64, -0.4, x + 0.64, 0.4, "Metal1", "Metal4")
            d.box("Metal5", x - 0.8, -0.4, x + 0.8, 0.4)
            d.vias("Via4", 0.19, 0.29, 0.06, x - 0.64, -0.4, x + 0.64, 0.4)
            d.vias("TopVia1", 0.42, 0.5, 0.0, x - 0.7, -0.3, x + 0.7, 0.3)

        # dump leaves on Metal3 across row B to its strap below
        else:
            d.stack(x - 0.7, DUMP_DROP[0], x + 0.7, DUMP_DROP[1], "Metal1", "Metal3")
            d.box("Metal3", x - 0.7, DUMP_STRAP[0] + 0.2, x + 0.7, DUMP_DROP[1])
            d.tower(x - 0.8, DUMP_STRAP[0] + 0.2, x + 0.8, DUMP_STRAP[1] - 0.2, "Metal3",
                    (x - 0.7, DUMP_STRAP[0] + 0.5, x + 0.7, DUMP_STRAP[1] - 0.5))

        # bases: row B reaches row A through a Metal1 jumper on the column edge, clear of the
        # collector joins, and row A rises to a Metal4 column
        jumper = x + (COLUMN / 2 if column % 2 else -COLUMN / 2)
        reach = BASE + 0.5
        d.box("Metal1", jumper - 0.4, -reach, jumper + 0.4, reach)
        for trans, sign in ((row_a, 1), (row_b, -1)):
            strip = pin(trans, -0.975, -1.26, 0.975, -1.02)
            d.box("Metal1", min(strip.left, jumper - 0.4), min(strip.bottom, sign * reach),
                  max(strip.right, jumper + 0.4), max(strip.top, sign * reach))
        d.box("Metal1", x - 0.6, BASE - 0.2, x + 0.6, BASE + 1.6)
        d.stack(x - 0.5, BASE + 0.7, x + 0.5, BASE + 1.5, "Metal1", "Metal4")
        top = 10.2 if role == "s" else 11.8
        d.box("Metal4", x - 0.4, BASE + 0.7, x + 0.4, top)
        d.stack(x - 0.4, top - 0.9, x + 0.4, top - 0.1, "Metal3", "Metal4")

    # OUT and dump straps on TopMetal1 (15 mA/um; OUT takes up to 24 mA, dump 18 mA)
    out_end = 7 * PITCH + 3.35 + 3 * COLUMN + 1.2
    dump_end = 7 * PITCH + 3.35 + 2 * COLUMN + 1.5
    d.box("TopMetal1", 2.1, OUT_STRAP[0], out_end, OUT_STRAP[1])
    d.box("TopMetal1", DUMP_X[0], DUMP_STRAP[0], dump_end, DUMP_STRAP[1])
    d.label("TopMetal1", "OUT", out_end - 0.7, 0.0)
    d.label("TopMetal1", "dump", DUMP_X[0] + 1.5, sum(DUMP_STRAP) / 2)

    for pair in range(8):
        x0 = pair * PITCH
        name = str(pair + 1)
        first, last = x0 + 3.35, x0 + 3.35 + 3 * COLUMN
        drop = x0 + 4 * COLUMN + 1.5

        # emitters: one strap a row, dropped in the gap to the degeneration
        for y in (Y_ROW_A, Y_ROW_B):
            d.box("Metal2", first - 0.925, y - 0.785, drop + 1.0, y + 0.785)
        d.box("Metal2", drop - 1.0, -10.2, drop + 1.0, Y_ROW_A + 0.785)
        d.label("Metal2", "e" + name, drop, 0.0)

        # base joins and spines
        spine_s, spine_d = x0 - 3.0, drop
        d.box("Metal3", spine_s - 0.5, 9.2, last + 0.5, 10.2)
        d.box("Metal3", x0 + 3.35 + COLUMN - 0.5, 10.8, spine_d + 0.5, 11.8)
        d.stack(spine_s - 0.5, 9.3, spine_s + 0.5, 10.1, "Metal3", "Metal4")
        d.stack(spine_d - 0.5, 10.9, spine_d + 0.5, 11.7, "Metal3", "Metal4")
        d.box("Metal4", spine_s - 0.5, 9.2, spine_s + 0.5, 86.0)
        d.box("Metal4", spine_d - 0.5, 10.8, spine_d + 0.5, 86.0)
        d.label("Metal3", "bs" + name, first, 9.7)
        d.label("Metal3", "bd" + name, last - COLUMN, 11.3)

        # base capacitors above the row, each pinned to its spine
        d.device("cb", "cmim", {"w": CB_SIDE, "l": CB_SIDE}, x0 + 3.4, 13.2)
        d.device("cb", "cmim", {"w": CB_SIDE, "l": CB_SIDE}, x0 + 3.4, 35.0)
        d.box("TopMetal1", spine_s - 1.1, 22.1, x0 + 4.5, 24.3)
        d.stack(spine_s - 0.5, 22.4, spine_s + 0.5, 24.0, "Metal4", "Metal5")
        d.top_pin(spine_s - 0.8, 22.4, spine_s + 0.8, 24.0)
        d.box("TopMetal1", x0 + 2.3 + float(CB_SIDE[:-1]), 43.9, spine_d + 1.1, 46.1)
        d.stack(spine_d - 0.5, 44.2, spine_d + 0.5, 45.8, "Metal4", "Metal5")
        d.top_pin(spine_d - 0.8, 44.2, spine_d + 0.8, 45.8)

        # degeneration resistor below the row
        xr = drop
        d.device("rdeg", "rsil", {"w": "6u", "l": "25u"}, xr - 3.0, -35.5)
        d.box("Metal1", xr - 2.98, -10.43, xr + 2.98, -9.3)
        d.vias("Via1", 0.19, 0.29, 0.06, xr - 2.9, -10.1, xr + 2.9, -9.35)
        d.box("Metal2", xr - 2.9, -10.2, xr + 2.9, -9.3)
        d.box("Metal1", xr - 2.98, -37.0, xr + 2.98, -35.57)
        d.stack(xr - 2.9, -36.9, xr + 2.9, -36.0, "Metal1", "Metal3")

    # SHIELDS
    # Metal4 over both emitter rows and Metal3 over each emitter drop where it crosses the
    # channel: OUT on TopMetal1 sees ground there instead of the emitters. The row shields end
    # on the dummies' ground stacks and are tied to the MIM ground plane above at every drop.
    left, right = dummies[0] - 5.1, dummies[1] + 5.1
    for sign in (1, -1):
        d.box("Metal4", left, sign * (Y_ROW_A - 0.77), right, sign * (Y_ROW_A + 0.785))
    for pair in range(8):
        drop = pair * PITCH + 4 * COLUMN + 1.5
        d.box("Metal3", drop - 1.2, -Y_ROW_A - 0.6, drop + 1.2, Y_ROW_A + 0.6)
        for y in (Y_ROW_B, Y_ROW_A):
            d.vias("Via3", 0.19, 0.29, 0.06, drop - 1.2, y - 0.6, drop + 1.2, y + 0.6)
        d.box("Metal5", drop - 1.0, Y_ROW_A - 0.6, drop + 1.0, 12.6)
        d.vias("Via4", 0.19, 0.29, 0.06, drop - 1.0, Y_ROW_A - 0.6, drop + 1.0, Y_ROW_A + 0.6)

    # MIM bottom plates share one Metal5 ground plane with holes at the spine pins
    plane = db.Region(db.DBox(X_LEFT + 8, 12.6, X_RIGHT - 8, 55.6).to_itype(0.001))
    for pair in range(8):
        x0 = pair * PITCH
        for x, y in ((x0 - 3.0, 23.2), (x0 + 4 * COLUMN + 1.5, 45.0)):
            plane -= db.Region(db.DBox(x - 2.0, y - 2.0, x + 2.0, y + 2.0).to_itype(0.001))
    # slots where the plane runs wider than 30 um past the last capacitors
    for x in (-12.0, 7 * PITCH + 4 * COLUMN + 12.0):
        for y in (20.0, 40.0):
            plane -= db.Region(db.DBox(x - 0.5, y - 6.0, x + 0.5, y + 6.0).to_itype(0.001))
    d.region("Metal5", plane)

    # DUMMIES: every pin to ground
    for x in dummies:
        outward = -1 if x < 0 else 1
        bar = x + outward * 4.35
        row_b = d.device("npn1", "npn13G2", npn1, x, Y_ROW_B)
        row_a = d.device("npn1", "npn13G2", npn1, x, Y_ROW_A, mirror=True)
        d.box("Metal1", x - 0.8, -JOIN, x + 0.8, JOIN)
        d.box("Metal1", bar - 0.75, -BASE, bar + 0.75, BASE)
        d.box("Metal1", bar, -0.3, x, 0.3)
        for trans in (row_a, row_b):
            strip = pin(trans, -0.975, -1.26, 0.975, -1.02)
            d.box("Metal1", bar, strip.bottom, x, strip.top)
            emitter = pin(trans, -0.925, -0.785, 0.925, 0.77)
            d.box("Metal2", bar - 0.75, emitter.bottom, x, emitter.top)
            d.vias("Via1", 0.19, 0.29, 0.06, bar - 0.75, emitter.bottom, bar + 0.75, emitter.top)
            y_tap = snap(trans.disp.y - 3.2)
            d.device("ptap", "ptap1", {"w": "1u", "l": "1u"}, bar - 0.5, y_tap)
            d.box("Metal1", bar - 0.42, y_tap, bar + 0.42, emitter.top)
        for y in (Y_ROW_A, Y_ROW_B):
            d.stack(bar - 0.75, y - 0.6, bar + 0.75, y + 0.6, "Metal2", "Metal5")
            ground = X_LEFT + 8 if outward < 0 else X_RIGHT - 8
            d.box("Metal5", bar, y - 0.6, ground, y + 0.6)

    # SWITCHES
    draw_switches(d)

    # FRAME: ground on Metal5, VCC on TopMetal1
    d.box("Metal5", X_LEFT + 8, Y_TOP, X_LEFT + 14, Y_BOTTOM)
    d.box("Metal5", X_RIGHT - 14, Y_TOP, X_RIGHT - 8, Y_BOTTOM + 8)
    d.box("TopMetal1", X_LEFT, Y_TOP, X_LEFT + 6, Y_BOTTOM)
    d.label("Metal5", "GND", X_LEFT + 11, 0.0)
    d.label("TopMetal1", "VCC", X_LEFT + 3, 0.0)

    # CE ROW AND MIRROR REFERENCES
    draw_ce(d, npn3, npn1)

    # COLLECTOR TREE
    draw_tree(d)

    # DUMP NODE
    draw_dump(d)

    # LOCAL MIRROR
    draw_mirror(d)


def draw_switches(d):
    pmos = {"w": "30u", "l": "0.45u", "ng": "3"}
    rails = {"RSELB": 72.8, "RSEL": 74.4, "VCC": 76.0, "GND": 77.6}
    for name, y in rails.items():
        d.box("Metal3", X_LEFT, y, X_RIGHT - 8, y + 1.0)
        if name in ("RSEL", "RSELB"):
            d.label("Metal3", name, -20.0, y + 0.5)
    d.box("Metal3", -20.0, 57.0, X_RIGHT - 16, 58.5)
    d.box("Metal3", -20.0, 91.5, X_RIGHT - 16, 93.0)
    d.label("Metal3", "VHI", -19.0, 57.75)
    d.label("Metal3", "VLO", -19.0, 92.25)
    d.stack(X_LEFT + 1.5, 76.0, X_LEFT + 4.5, 77.0, "Metal3", "TopMetal1")
    for x in (X_LEFT + 8, X_RIGHT - 14):
        d.stack(x, 77.6, x + 6, 78.6, "Metal3", "Metal5")

    # wells: VHI row below the gate rails, VLO row above
    d.box("NWell", -20.0, 59.6, X_RIGHT - 16, 72.2)
    d.box("NWell", -20.0, 78.9, X_RIGHT - 16, 91.1)

    for pair in range(8):
        x0 = pair * PITCH
        fixed = pair in (3, 4)
        spine_s, spine_d = x0 - 3.0, x0 + 4 * COLUMN + 1.5
        high_gates = ("GND", "VCC") if fixed else ("RSELB", "RSEL")
        low_gates = ("VCC", "GND") if fixed else ("RSEL", "RSELB")
        # (x, row, gate rail, spine)
        switches = [(x0 + 1.0, "high", high_gates[0], spine_s), (x0 + 22.0, "high", high_gates[1], spine_d),
                    (x0 + 5.0, "low", low_gates[0], spine_s), (x0 + 18.0, "low", low_gates[1], spine_d)]
        for x, row, gate, spine in switches:
            if row == "high":
                trans = d.device("pmos", "pmosHV", pmos, x, 71.0, mirror=True)
                source_rail = (57.0, 58.5)
            else:
                trans = d.device("pmos", "pmosHV", pmos, x, 80.0)
                source_rail = (91.5, 93.0)
            draw_switch(d, trans, rails[gate], source_rail, spine)

        # well ties to the source rails
        for row, y, rail in (("high", 63.5, (57.0, 58.5)), ("low", 86.0, (91.5, 93.0))):
            xt = x0 + 12.9
            d.device("ntap", "ntap1", {"w": "1u", "l": "1u"}, xt, y)
            d.box("Metal1", xt + 0.08, min(y, rail[0]), xt + 0.92, max(y + 1.0, rail[1]))
            d.stack(xt + 0.03, rail[0], xt + 0.97, rail[1], "Metal1", "Metal3")


def draw_switch(d, trans, gate_y, source_rail, spine):
    # gates joined by a contacted poly bar, thick oxide over it
    d.region("GatPoly", db.Region(pin(trans, 0.34, -0.68, 2.45, -0.18).to_itype(0.001)))
    for x in (0.485, 1.315, 2.145):
        d.region("Cont", db.Region(pin(trans, x, -0.51, x + 0.16, -0.35).to_itype(0.001)))
    gate = pin(trans, 0.3, -1.0, 2.5, -0.27)
    d.box("Metal1", gate.left, gate.bottom, gate.right, gate.top)
    d.region("ThickGateOx", db.Region(pin(trans, -0.62, -1.3, 3.41, 10.62).to_itype(0.001)))
    via = pin(trans, 1.1, -0.97, 1.7, -0.6)
    d.vias("Via1", 0.19, 0.29, 0.06, via.left, via.bottom, via.right, via.top)
    d.box("Metal2", via.left, via.bottom, via.right, via.top)
    d.box("Metal2", via.left, min(via.center().y, gate_y), via.right, max(via.center().y, gate_y + 1.0))
    d.vias("Via2", 0.19, 0.29, 0.06, via.left, gate_y, via.right, gate_y + 1.0)

    # sources: stripes 0 and 2 to a bar, then to the rail
    for x in (0.07, 1.73):
        d.region("Metal1", db.Region(pin(trans, x, 10.0, x + 0.16, 10.9).to_itype(0.001)))
    bar = pin(trans, 0.07, 10.4, 1.89, 10.9)
    d.box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
    d.vias("Via1", 0.19, 0.29, 0.06, bar.left, bar.bottom, bar.right, bar.top)
    low, high = source_rail
    d.box("Metal2", bar.left, min(bar.bottom, low), bar.right, max(bar.top, high))
    d.vias("Via2", 0.19, 0.29, 0.06, bar.left, low, bar.right, high)

    # drains: stripes 1 and 3 up to a Metal2 plate, then to the spine
    for x in (0.98, 2.64):
        stripe = pin(trans, x - 0.145, 0.0, x + 0.145, 10.0)
        d.box("Metal1", stripe.left, stripe.bottom, stripe.right, stripe.top)
        d.vias("Via1", 0.19, 0.29, 0.05, stripe.left, stripe.bottom + 0.3, stripe.right, stripe.top - 0.3)
    plate = pin(trans, 0.835, 0.0, 2.785, 10.0)
    d.box("Metal2", plate.left, plate.bottom, plate.right, plate.top)
    y = plate.center().y
    d.box("Metal2", min(plate.left, spine - 0.5), y - 0.5, max(plate.right, spine + 0.5), y + 0.5)
    d.stack(spine - 0.5, y - 0.5, spine + 0.5, y + 0.5, "Metal2", "Metal4")


def draw_ce(d, npn3, npn1):
    xs = [104.85 + 10.4 * i for i in range(8)]
    for x in xs:
        d.device("npn3", "npn13G2", npn3, x, Y_CE)
        d.box("Metal1", x - 0.925, Y_CE + 1.02, x + 4.625, Y_CE + 2.9)
        d.stack(x - 0.8, Y_CE + 2.0, x + 4.5, Y_CE + 2.8, "Metal1", "Metal3")
        d.box("Metal1", x - 0.975, Y_CE - 2.9, x + 4.675, Y_CE - 1.02)
        d.stack(x - 0.8, Y_CE - 2.8, x + 4.5, Y_CE - 2.0, "Metal1", "Metal3")
    d.box("Metal3", xs[0] - 0.925, Y_CE + 1.9, xs[-1] + 4.625, Y_CE + 7.9)
    d.box("Metal3", xs[0] - 0.925, Y_CE - 5.9, xs[-1] + 4.625, Y_CE - 1.9)
    d.label("Metal3", "cc", xs[0], Y_CE + 3.9)
    d.label("Metal3", "IN", xs[0], Y_CE - 3.9)

    refs = [188.05, 194.75]
    for x in refs:
        d.device("npn1", "npn13G2", npn1, x, Y_CE)
        d.box("Metal1", x - 0.925, Y_CE + 1.01, x + 0.925, Y_CE + 2.9)
        d.box("Metal1", x - 0.975, Y_CE - 2.9, x + 0.975, Y_CE - 1.02)
    d.box("Metal1", refs[0] - 0.925, Y_CE + 2.0, 203.0, Y_CE + 2.9)
    d.box("Metal1", refs[0] - 0.975, Y_CE - 2.9, 200.0, Y_CE - 2.0)
    d.label("Metal1", "refc", refs[1], Y_CE + 2.45)

    # emitters of the CE row and the references on one ground strap
    d.box("Metal2", 100.0, Y_CE - 0.785, 200.0, Y_CE + 0.77)
    d.stack(100.5, Y_CE - 0.6, 199.5, Y_CE + 0.6, "Metal2", "Metal5")
    d.box("Metal5", 40.0, Y_CE - 3.0, X_RIGHT - 8, Y_CE + 3.0)
    for x in (99.0, 201.0):
        d.device("ptap", "ptap1", {"w": "1u", "l": "1u"}, x - 0.5, Y_CE - 0.5)
        d.box("Metal1", x - 0.42, Y_CE - 0.47, x + 0.42, Y_CE + 0.47)
        d.vias("Via1", 0.19, 0.29, 0.06, x - 0.42, Y_CE - 0.47, x + 0.42, Y_CE + 0.47)
        d.box("Metal2", x - 0.45, Y_CE - 0.785, x + 0.45, Y_CE + 0.77)


def draw_tree(d):
    leaves = [pair * PITCH + 4 * COLUMN + 1.5 for pair in range(8)]
    centre = (leaves[0] + leaves[-1]) / 2
    y_leaf, y3, y2, y1 = -36.0, -40.0, -45.5, -51.5
    y_root = Y_CE + 7.9
    d.segment("Metal3", range(8), centre, y_root, centre, y1, 12.0, extend=False)
    for half in range(2):
        x1 = centre + (2 * half - 1) * 2 * PITCH
        group1 = range(4 * half, 4 * half + 4)
        d.segment("Metal3", group1, centre, y1, x1, y1, 6.0)
        d.segment("Metal3", group1, x1, y1, x1, y2, 6.0)
        for quarter in range(2):
            x2 = x1 + (2 * quarter - 1) * PITCH
            group2 = range(4 * half + 2 * quarter, 4 * half + 2 * quarter + 2)
            d.segment("Metal3", group2, x1, y2, x2, y2, 4.0)
            d.segment("Metal3", group2, x2, y2, x2, y3, 4.0)
            for eighth in range(2):
                leaf = 4 * half + 2 * quarter + eighth
                d.segment("Metal3", [leaf], x2, y3, leaves[leaf], y3, 3.0)
                d.segment("Metal3", [leaf], leaves[leaf], y3, leaves[leaf], y_leaf, 3.0)


def draw_dump(d):
    # feed resistor turned on its side under the row end, heads on Metal1 up to TopMetal1
    trans = d.device("rdump", "rsil", {"w": "40u", "l": "13.3u"}, -6.0, -60.0, rotation=90)
    feed = pin(trans, 0.02, -0.33, 39.98, -0.07)
    supply = pin(trans, 0.02, 13.37, 39.98, 13.63)
    d.box("Metal1", feed.left, feed.bottom, DUMP_X[1], feed.top)
    d.tower(DUMP_X[0], feed.bottom + 0.2, DUMP_X[1], feed.top - 0.2, "Metal1")
    d.box("Metal1", supply.left - 2.0, supply.bottom, supply.right, supply.top)
    d.tower(supply.left - 2.0, supply.bottom + 0.2, supply.right - 0.1, supply.top - 0.2, "Metal1")
    d.box("TopMetal1", X_LEFT, supply.bottom + 0.2, supply.right - 0.1, supply.top - 0.2)

    # two decoupling plates side by side, top plates joined below the resistor
    d.box("TopMetal1", DUMP_X[0], -65.6, DUMP_X[1], DUMP_STRAP[1])
    d.box("TopMetal1", DUMP_X[0], -65.6, 31.55, -62.6)
    for x, pin_x in ((-33.0, DUMP_X[0]), (28.0, 28.55)):
        d.device("cdump", "cmim", {"w": "60u", "l": "60u"}, x, -127.0)
        d.box("TopMetal1", pin_x, -67.6, pin_x + 3.0, -62.6)


def serpentine(d, key, width, length, count, pitch, x, y):
    """rsil segments turned to run along x, ending at x; returns the two end heads."""
    params = {"w": f"{width}u", "l": f"{length}u", "NumberOfSegments": count,
              "SegmentSpacing": f"{pitch}u"}
    trans = d.device(key, "rsil", params, x, y, rotation=90)
    first = pin(trans, 0.02, -0.33, width - 0.02, -0.07)
    offset = (count - 1) * pitch
    if count % 2:
        last = pin(trans, offset + 0.02, length + 0.07, offset + width - 0.02, length + 0.33)
    else:
        last = pin(trans, offset + 0.02, -0.33, offset + width - 0.02, -0.07)
    return first, last


def stub(d, head, x_end):
    d.box("Metal1", min(head.left, x_end), head.bottom, max(head.right, x_end), head.top)


def draw_mirror(d):
    # long rsil under the CE row, all ending at x = 186 beside the references
    rcoll_refc, rcoll_ib = serpentine(d, "rcoll", 2, 46.7, 2, 2.3, 186.0, -81.5)
    rbleed_bias, rbleed_gnd = serpentine(d, "rbleed", 0.5, 80, 5, 0.8, 186.0, -86.5)
    rbref_bias, rbref_refb = serpentine(d, "rbref", 1, 47.75, 4, 1.3, 186.0, -101.5)

    # BIAS gathered on a Metal2 column, out to its port; the base choke sits outside the core
    hub = (188.0, 189.0)
    d.box("Metal2", hub[0], -102.6, hub[1], -73.9)
    for head in (rbleed_bias, rbref_bias):
        stub(d, head, hub[1])
        d.vias("Via1", 0.19, 0.29, 0.06, hub[0], head.bottom, hub[1], head.top)
    d.label("Metal2", "BIAS", sum(hub) / 2, -90.0)

    # refc over to the reference collectors
    stub(d, rcoll_refc, 203.0)
    d.stack(202.0, rcoll_refc.bottom, 203.0, rcoll_refc.top, "Metal1", "Metal2")
    d.box("Metal2", 202.0, rcoll_refc.bottom, 203.0, Y_CE + 2.9)
    d.stack(202.0, Y_CE + 2.0, 203.0, Y_CE + 2.9, "Metal1", "Metal2")

    # IB to its port and the compensation capacitor
    stub(d, rcoll_ib, 191.0)
    d.stack(190.0, rcoll_ib.bottom, 191.0, rcoll_ib.top, "Metal1", "Metal3")
    d.box("Metal3", 190.0, rcoll_ib.bottom, 214.4, rcoll_ib.top)
    d.label("Metal3", "IB", 208.0, rcoll_ib.center().y)
    d.device("ccomp", "cmim", {"w": "56u", "l": "56u"}, 216.0, -122.0)
    d.box("TopMetal1", 211.9, rcoll_ib.bottom - 0.12, 217.0, rcoll_ib.top + 0.12)
    d.stack(212.0, rcoll_ib.bottom, 214.4, rcoll_ib.top, "Metal3", "TopMetal1")
    d.box("Metal5", 240.0, -65.4, 250.0, Y_CE)
    d.box("Metal5", 272.0, -100.0, X_RIGHT - 8, -90.0)

    # GND end of the bleed resistor up to the ground strip
    stub(d, rbleed_gnd, 102.0)
    d.stack(102.0, rbleed_gnd.bottom, 103.0, rbleed_gnd.top, "Metal1", "Metal3")
    d.box("Metal3", 102.0, rbleed_gnd.bottom, 103.0, Y_CE)

    # refb on a Metal4 column from the ballast end to the reference bases
    stub(d, rbref_refb, 200.0)
    d.stack(199.0, rbref_refb.bottom, 200.0, rbref_refb.top, "Metal1", "Metal4")
    d.box("Metal4", 199.0, rbref_refb.bottom, 200.0, Y_CE - 2.0)
    d.stack(199.0, Y_CE - 2.9, 200.0, Y_CE - 2.0, "Metal1", "Metal4")
    d.label("Metal1", "refb", 199.5, Y_CE - 2.45)

    # beta helper: 8 fingers of 10 um, sources to vbb, drains to VCC
    x, y = 190.0, -113.0
    d.device("mhelp", "nmosHV", {"w": "80u", "l": "0.45u", "ng": "8"}, x, y)
    d.box("GatPoly", x + 0.34, y - 0.68, x + 6.6, y - 0.18)
    for finger in range(8):
        xc = x + 0.485 + 0.83 * finger
        d.box("Cont", xc, y - 0.51, xc + 0.16, y - 0.35)
    d.box("Metal1", x + 0.3, y - 1.0, x + 6.64, y - 0.27)
    d.box("ThickGateOx", x - 0.27, y - 1.3, x + 7.21, y + 10.52)
    d.label("Metal1", "IB_SENSE", x + 3.4, y - 0.6)
    for stripe in range(0, 9, 2):
        xs = x + 0.07 + 0.83 * stripe
        d.box("Metal1", xs, y + 10.0, xs + 0.16, y + 10.9)
    d.box("Metal1", hub[0], y + 10.4, x + 6.87, y + 10.9)
    d.vias("Via1", 0.19, 0.29, 0.06, hub[0], y + 10.4, hub[1], y + 10.9)
    for stripe in range(1, 9, 2):
        xs = x + 0.15 + 0.83 * stripe
        d.box("Metal1", xs - 0.145, y, xs + 0.145, y + 10.0)
        d.vias("Via1", 0.19, 0.29, 0.05, xs - 0.145, y + 0.3, xs + 0.145, y + 9.7)
    d.box("Metal2", x + 0.835, y, x + 6.105, y + 10.0)
    d.box("Metal2", x + 6.0, y + 4.0, 199.5, y + 6.0)
    d.stack(197.5, y + 4.0, 199.5, y + 6.0, "Metal2", "Metal3")
    d.box("Metal3", 197.5, -124.0, 199.5, y + 6.0)
    d.box("Metal3", X_LEFT, -124.0, 199.5, -122.0)
    d.stack(X_LEFT + 1.5, -124.0, X_LEFT + 4.5, -122.0, "Metal3", "TopMetal1")
    d.device("ptap", "ptap1", {"w": "1u", "l": "1u"}, 187.5, y + 1.0)


def check_tree(tree):
    branches = {}
    for leaf, length, width in tree:
        branches.setdefault(leaf, []).append((length, width))
    lengths = []
    for leaf in sorted(branches):
        segments = branches[leaf]
        length = sum(s[0] for s in segments)
        widths = " ".join(f"{s[0]:.1f}x{s[1]:.1f}" for s in segments)
        lengths.append(length)
        print(f"tree branch cc to rdeg{leaf + 1}: length {length:.2f} um, segments (length x width, um) {widths}")
    profiles = {tuple(w for _, w in branches[leaf]) for leaf in branches}
    spread = (max(lengths) - min(lengths)) / min(lengths)
    print(f"tree branch length spread {100 * spread:.3f} %, width profiles {len(profiles)}")
    return spread <= 0.01 and len(profiles) == 1


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    # the PCells' annotation text hides the drawing at this scale
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if props.source_layer == 63:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/molvga_out.gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    drawing = Drawing()
    draw(drawing)
    os.makedirs(os.path.dirname(args.gds), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(args.gds, options)
    print(f"wrote {args.gds}")
    if args.png:
        picture(args.gds, args.png)
        print(f"wrote {args.png}")
    if not check_tree(drawing.tree):
        raise SystemExit("collector tree branches differ")


if __name__ == "__main__":
    main()
