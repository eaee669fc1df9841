# =============================================================================
# draw.py
# Core, varactor and bank leaf cells in klayout.db
# =============================================================================
# Run from the project root with $PYTHON_EXE and KLAYOUT_PATH set to the
# kit's klayout folder:
#   $PYTHON_EXE layout/draw.py build/gds [core varactor bank]
# Each cell is written to its own GDS. Coordinates are in um, the
# differential axis is x = 0, and each half is drawn on the left and
# mirrored where the cell allows it.

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [os.path.join(KIT, "libs.tech/klayout/python"),
             os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  (registers SG13_dev)

FIXED_CELLS = os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
VIA1     = (19, 0)
METAL3   = (30, 0)
VIA2     = (29, 0)
METAL4   = (50, 0)
VIA3     = (49, 0)
METAL5   = (67, 0)
VIA4     = (66, 0)
TOPVIA1  = (125, 0)
TOPMETAL1 = (126, 0)
METALS   = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS     = [VIA1, VIA2, VIA3, VIA4]
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
        METAL5: (67, 25), TOPMETAL1: (126, 25)}


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

def snap(value):
    """Nearest point of the 5 nm grid, which the deck's offgrid check wants."""
    return round(value / 0.005) * 0.005


class Sheet:
    """One leaf cell being drawn, with its kit sub-cells."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.npn_cell = None

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, pair, x1, y1, x2, y2):
        self.top.shapes(self.layer(pair)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, pair, x, y, text):
        self.top.shapes(self.layer(TEXT[pair])).insert(db.DText(text, db.DTrans(x, y)))

    def pcell(self, name, **params):
        values = {key: str(value) for key, value in params.items()}
        return self.layout.create_cell(name, "SG13_dev", values)

    def npn(self):
        """The kit's fixed single-emitter npn13G2 cell, copied once."""
        if self.npn_cell is None:
            kit = db.Layout()
            kit.read(FIXED_CELLS)
            self.npn_cell = self.layout.create_cell("npn13G2")
            self.npn_cell.copy_tree(kit.cell("npn13G2"))
        return self.npn_cell

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(),
                                          db.DTrans(rotation, mirror, x, y)))

    def via_stack(self, bottom, top, x, y, columns=1, rows=1, top_vias=(1, 1)):
        """The kit's via stack centred on (x, y)."""
        # The counts stay integers, because the PCell compares them with its
        # integer limits and fails on strings.
        cell = self.layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
            "vt1_columns": top_vias[0], "vt1_rows": top_vias[1]})
        self.place(cell, x, y)

    def tower(self, x1, y1, x2, y2, low, high):
        """Metal low..high (1 is Metal1) over a box, with via arrays between."""
        for level in range(low, high + 1):
            self.box(METALS[level - 1], x1, y1, x2, y2)
        columns = max(1, int((abs(x2 - x1) + 0.12) / 0.41 + 1e-6))
        rows = max(1, int((abs(y2 - y1) + 0.12) / 0.41 + 1e-6))
        left = snap((x1 + x2) / 2 - (columns * 0.41 - 0.22) / 2)
        bottom = snap((y1 + y2) / 2 - (rows * 0.41 - 0.22) / 2)
        for level in range(low, high):
            for column in range(columns):
                for row in range(rows):
                    x, y = left + 0.41 * column, bottom + 0.41 * row
                    self.box(VIAS[level - 1], x, y, x + 0.19, y + 0.19)

    def cuts(self, pair, x1, y1, x2, y2, size=0.19, space=0.29):
        """An array of square cuts centred in a box, metal drawn apart."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = int((x2 - x1 - size) / pitch + 1e-9) + 1
        rows = int((y2 - y1 - size) / pitch + 1e-9) + 1
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(pair, x, y, x + size, y + size)

    def mirror(self):
        """Copy every shape and instance drawn so far to x -> -x."""
        flip = db.Trans.M90
        for layer in self.layout.layer_indexes():
            shapes = self.top.shapes(layer)
            shapes.insert(db.Region(shapes).transformed(flip))
        for instance in list(self.top.each_inst()):
            self.top.insert(instance.cell_inst.transformed(flip))

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.top.name}.gds")
        self.layout.write(path)
        return path


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------

def draw_core(sheet):
    count = 19                   # npn13G2, Nx = 1, a half
    c1_side = 9.24               # cap_cmim C1, base to emitter
    c2_side = 13.06              # cap_cmim C2, emitter to vss

    # Grid, in um from the channel centre
    pitch = 6.7                  # npn13G2 cell width, rings abutted
    axis = 2.5                   # array edge to the axis
    h = 3.33                     # row origin, rows abutted at the channel
    plate = h - 1.65 + 0.82      # tp plate half width, over the base stacks
    bus = (h + 1.6, h + 4.1)     # emitter bus
    strap = (h + 5.1, h + 6.3)   # vdd strap
    rail = (-strap[1] - 1.8, -strap[1] - 0.5)
    rows = ((count + 1) // 2, count // 2)
    outer = -axis - rows[0] * pitch
    middle = -axis - rows[0] * pitch / 2
    link = (outer - 3.2, outer - 0.7)
    c1_right = outer - 3.75
    c1_left = c1_right - c1_side
    c2_right = c1_left - 3.7
    c2_left = c2_right - c2_side

    npn = sheet.npn()
    ptap = sheet.pcell("ptap1", w="1u", l="1u")
    c1 = sheet.pcell("cmim", w=f"{c1_side}u", l=f"{c1_side}u")
    c2 = sheet.pcell("cmim", w=f"{c2_side}u", l=f"{c2_side}u")

    # Left half (tp), mirrored later
    # The two rows face the channel with their bases, so emitters and
    # collectors leave outwards.
    for side, in_row in zip((1, -1), rows):
        shift = (rows[0] - in_row) * pitch / 2
        for index in range(in_row):
            x = -axis - shift - (index + 0.5) * pitch
            y = side * h
            sheet.place(npn, x, y, mirror=side < 0)

            # Base stack
            # It sits on a short Metal1 tongue towards the channel, which
            # keeps its pads 0.77 um from the emitter metal.
            sheet.box(METAL1, x - 0.975, y - side * 1.9, x + 0.975, y - side * 1.02)
            sheet.via_stack("Metal1", "TopMetal1", x, y - side * 1.65, 3)

            # Emitter stub out to the bus
            for pair in (METAL3, METAL4):
                sheet.box(pair, x - 0.925, y - side * 0.785, x + 0.925, side * bus[0])
            for pair in (VIA2, VIA3):
                sheet.cuts(pair, x - 0.865, y - side * 0.725, x + 0.865, y + side * 0.71)

            # Collector under the bus to the vdd strap
            sheet.box(METAL1, x - 0.925, y + side * 1.01, x + 0.925, side * strap[0])

        # vdd strap
        for pair in (METAL1, METAL2):
            sheet.box(pair, outer, side * strap[0], 0, side * strap[1])
        sheet.cuts(VIA1, outer + 0.06, side * (strap[0] + 0.06), -1.3, side * (strap[1] - 0.06))

        # Emitter bus on Metal3 to Metal5
        for pair in (METAL3, METAL4, METAL5):
            sheet.box(pair, link[0], side * bus[0], -axis, side * bus[1])
        for pair in (VIA3, VIA4):
            sheet.cuts(pair, link[1] + 0.3, side * (bus[0] + 0.06), -axis - 0.06, side * (bus[1] - 0.06))

    # Emitter link at the outer end
    for pair in (METAL3, METAL4, METAL5):
        sheet.box(pair, link[0], -bus[1], link[1], bus[1])
    for pair in (VIA3, VIA4):
        sheet.cuts(pair, link[0] + 0.06, -bus[1] + 0.06, link[1] - 0.06, bus[1] - 0.06)

    # tp plate and riser
    sheet.box(TOPMETAL1, c1_right - c1_side / 2, -plate, -axis - pitch / 2 + 0.82, plate)
    sheet.box(TOPMETAL1, middle - 5.0, 0, middle + 5.0, strap[1])

    # C1 on the channel, C2 beyond it
    sheet.place(c1, c1_left, -c1_side / 2)
    sheet.place(c2, c2_left, -c2_side / 2)

    # ep over to the C2 top plate
    # Its TopMetal1 keeps 1.64 um from the C1 top plate (TM1.b).
    sheet.box(METAL5, c1_left - 2.5, -3.2, c1_left - 0.6, 3.2)
    sheet.cuts(TOPVIA1, c1_left - 2.31, -2.9, c1_left - 1.89, 2.9, 0.42, 0.42)
    sheet.box(TOPMETAL1, c2_right - c2_side / 2, -3.4, c1_left - 1.45, 3.4)

    # ep down to the lower edge
    sheet.box(TOPMETAL1, c2_right - 5.0, rail[0], c2_right - 1.0, 0)

    # C2 bottom plate down to the vss rail
    sheet.box(METAL5, c2_left + 0.5, rail[0], c2_left + 4.0, -c2_side / 2)
    sheet.via_stack("Metal2", "Metal5", c2_left + 2.25, sum(rail) / 2, 4, 2)

    sheet.mirror()

    # vdd bar, vss rail and substrate ties
    for pair in (METAL1, METAL2):
        sheet.box(pair, -1.0, -strap[1], 1.0, strap[1])
        sheet.box(pair, c2_left - 0.6, rail[0], -c2_left + 0.6, rail[1])
    sheet.cuts(VIA1, -0.94, -strap[1] + 0.06, 0.94, strap[1] - 0.06)
    sheet.cuts(VIA1, c2_left - 0.54, rail[0] + 0.06, -c2_left + 0.54, rail[1] - 0.06)
    for x in (c2_left + 8.0, outer + 10.0, middle + 10.0):
        for sign in (1, -1):
            sheet.place(ptap, sign * x - 0.5, rail[0] + 0.15)

    # Ports
    sheet.label(TOPMETAL1, middle, strap[1] - 1.0, "tp")
    sheet.label(TOPMETAL1, -middle, strap[1] - 1.0, "tn")
    sheet.label(TOPMETAL1, c2_right - 3.0, rail[0] + 0.65, "ep")
    sheet.label(TOPMETAL1, -c2_right + 3.0, rail[0] + 0.65, "en")
    sheet.label(METAL2, 0, strap[1] - 0.6, "vdd")
    sheet.label(METAL1, 0, sum(rail) / 2, "vss")


# -----------------------------------------------------------------------------
# Varactor
# -----------------------------------------------------------------------------

def draw_varactor(sheet):
    units = 8                    # units a side
    npns = 6                     # npn13G2, Nx = 1, per unit
    npn_columns = 3

    # Unit pitch and column width; a unit is the cmim beside its npn block,
    # with the rppd under the block
    npn_dx, npn_dy = 6.7, 6.66
    height = 15.9
    width = 35.1
    strip = (4.05, 8.05)         # TopMetal1 strip over the cmim plates

    cmim = sheet.pcell("cmim", w="10.9u", l="10.9u")
    rppd = sheet.pcell("rppd", w="0.5u", l="19u")
    ptap = sheet.pcell("ptap1", w="1u", l="1u")
    npn = sheet.npn()

    # Left half: column A holds tp units, column B tn units, and the mirror
    # gives C (tp) and D (tn), so tp and tn alternate across the axis.
    rows_of = (-(-units // 2), units // 2)
    top = rows_of[0] * height
    for column, rows in enumerate(rows_of):
        x0 = -width * (2 - column)

        for row in range(rows):
            y0 = row * height

            # cmim, bottom plate to the base line
            sheet.place(cmim, x0 + 0.6, y0 + 2.35)
            sheet.box(METAL5, x0 + 11.9, y0 + 7.9, x0 + 13.4, y0 + 9.1)
            sheet.via_stack("Metal2", "Metal5", x0 + 13.0, y0 + 8.5, 2, 2)
            sheet.box(METAL2, x0 + 12.7, y0 + 8.3, x0 + 30.85, y0 + 8.7)

            # rppd under the block, base end up to the base line
            sheet.place(rppd, x0 + 33.41, y0 + 0.35, rotation=1)
            sheet.via_stack("Metal1", "Metal2", x0 + 14.13, y0 + 0.6)
            sheet.box(METAL2, x0 + 13.93, y0 + 0.5, x0 + 14.33, y0 + 8.7)
            sheet.via_stack("Metal1", "Metal3", x0 + 33.69, y0 + 0.6)
            sheet.box(METAL2, x0 + 33.46, y0 + 0.4, x0 + 33.92, y0 + 0.8)

            # npn block: the lower row is flipped so that both rows face
            # the base line with base and emitter, and vtune with collector
            for index in range(npns):
                x = x0 + 17.15 + (index % npn_columns) * npn_dx
                flip = index < npn_columns
                s = -1 if flip else 1
                y = y0 + (5.18 if flip else 5.18 + npn_dy)
                sheet.place(npn, x, y, mirror=flip)
                sheet.box(METAL2, x - 0.925, y - s * 1.26, x + 0.925, y + s * 0.77)
                for offset in (-0.605, 0.0, 0.605):
                    sheet.box(VIA1, x + offset - 0.095, y - s * 1.235,
                              x + offset + 0.095, y - s * 1.045)
                sheet.box(METAL2, x - 0.3, y - s * 1.26, x + 0.3, y0 + 8.5)
                sheet.box(METAL1, x - 0.925, y + s * 1.01, x + 0.925, y + s * 3.3)
                sheet.box(METAL1, x, y + s * 2.6, x0 + width, y + s * 3.3)

        # Column spines: vvb on Metal3 over the rppd ends, vtune on Metal1
        sheet.box(METAL3, x0 + 33.39, -5.6, x0 + 33.99, rows * height)
        sheet.box(METAL1, x0 + 34.3, -2.6, x0 + width, rows * height)
        sheet.box(TOPMETAL1, x0 + strip[0], 3.0, x0 + strip[1], top)

        # Bus taps and substrate ties
        sheet.via_stack("Metal1", "Metal2", x0 + 34.7, -2.0, 1, 2)
        sheet.via_stack("Metal2", "Metal3", x0 + 33.69, -5.0, 1, 2)
        for x in (6.0, 22.0):
            sheet.place(ptap, x0 + x - 0.5, -8.8)

    # Buses along the lower edge
    sheet.box(METAL2, -2 * width + 34.0, -2.6, 0, -1.4)
    sheet.box(METAL2, -2 * width + 33.0, -5.6, 0, -4.4)
    sheet.box(METAL1, -2 * width, -9.0, 0, -7.6)
    sheet.box(METAL2, -width - 0.5, -9.0, -width + 0.5, -4.4)

    sheet.mirror()

    # Tank links: tn runs under the C strip on Metal5
    span = strip[1] - strip[0]
    a, b = -2 * width + strip[0], -width + strip[0]
    c, d = width - strip[1], 2 * width - strip[1]
    tn_y, tp_y = (top + 0.5, top + 4.5), (top + 9.5, top + 13.5)
    edge = top + 17.0
    sheet.box(TOPMETAL1, a, top, a + span, edge)
    sheet.box(TOPMETAL1, b, top, b + span, tn_y[1])
    sheet.box(TOPMETAL1, c, top, c + span, tp_y[1])
    sheet.box(TOPMETAL1, d, top, d + span, edge)
    sheet.box(TOPMETAL1, b, tn_y[0], c - 2.5, tn_y[1])
    sheet.box(TOPMETAL1, c + span + 2.5, tn_y[0], d + span, tn_y[1])
    sheet.box(METAL5, c - 4.9, tn_y[0], c + span + 4.9, tn_y[1])
    sheet.via_stack("Metal5", "TopMetal1", c - 3.7, top + 2.5, 2, 4, top_vias=(2, 4))
    sheet.via_stack("Metal5", "TopMetal1", c + span + 3.7, top + 2.5, 2, 4, top_vias=(2, 4))
    sheet.box(TOPMETAL1, a, tp_y[0], c + span, tp_y[1])

    # Port stub for vtune on the axis
    sheet.via_stack("Metal2", "Metal3", 0, -2.0, 2, 2)
    sheet.box(METAL3, -0.5, -9.0, 0.5, -2.0)

    # Ports
    sheet.label(TOPMETAL1, a + span / 2, edge - 1.0, "tp")
    sheet.label(TOPMETAL1, d + span / 2, edge - 1.0, "tn")
    sheet.label(METAL3, 0, -8.5, "vtune")
    sheet.label(METAL2, -width, -8.5, "vvb")
    sheet.label(METAL2, width, -8.5, "vvb")
    sheet.label(METAL1, -width + 10.0, -8.3, "vss")


# -----------------------------------------------------------------------------
# Bank
# -----------------------------------------------------------------------------

def draw_bank(sheet):
    UNITS      = [1, 2, 4, 8]            # cap_cmim units a side, bits 0 to 3
    SWITCH_W   = [8.5, 17.7, 36.3, 73.5]
    SWITCH_NG  = [5, 9, 17, 33]
    GATE_CAP   = [4.5, 6.2, 8.7, 12.2]
    UNIT       = 1.7
    R_PLATE    = 12
    R_TOP      = 3.4
    R_BOTTOM   = 120
    R_FEED     = 150
    PULL_W     = 1

    # Columns (|x| in um, axis at 0)
    BUS        = (1.2, 2.4)              # plate bus over the gate ring
    MIM_X      = 2.5
    SPINE      = (2.44, 6.3)             # tp and tn on TopMetal1
    HEAD       = (5.3, 6.0)              # plate resistor to Metal5
    PLATE_X    = 6.4                     # plate resistor, inner end
    TRACK_X    = 19.5                    # bias tracks, 0.8 apart
    FLANK_X    = 23.1                    # long resistors, 1.5 apart
    GROUP_X    = (13.2, 5.4)             # pull-down groups, bits 0/2 and 1/3

    def um(value):
        return f"{value:g}u"

    unit   = sheet.pcell("cmim", w=um(UNIT), l=um(UNIT))
    plate  = sheet.pcell("rppd", w="0.5u", l=um(R_PLATE))
    top    = sheet.pcell("rppd", w="0.5u", l=um(R_TOP))
    bottom = sheet.pcell("rppd", w="0.5u", l=um(R_BOTTOM))
    feed   = sheet.pcell("rppd", w="0.5u", l=um(R_FEED))
    pull   = sheet.pcell("nmos", w=um(PULL_W), l="0.13u", ng=1)
    tie    = sheet.pcell("ptap1", w="3.2u", l="1u")

    # Rails and hub, bottom up
    VDB_Y, VSS_Y, VSW_Y = 0.3, 1.3, 2.3
    bias_y  = [3.2 + 0.8 * bit for bit in range(4)]
    gate_y  = [6.4 + 0.8 * bit for bit in range(4)]
    track_x = [TRACK_X + 0.8 * bit for bit in range(4)]
    side    = [-1, -1, 1, 1]                     # bits 0 and 1 bias left

    # Gate tracks run down the axis over the lower switches' channels, where
    # both plates lie under them alike. Bit 0's track steps from the axis to
    # 0.6 um below bit 1, so that bits 2 and 3 are crossed at mirrored places.
    gate_x  = [0.6, -0.6, 0.0, 1.35]
    tie_x   = (-1.35, 1.35)

    span = {}                                    # hub line: x extent

    def reach(net, *xs):
        low, high = span.get(net, (min(xs), max(xs)))
        span[net] = (min(low, *xs), max(high, *xs))

    def drop(x, y_from, y_to, net_y, width=0.3):
        """Metal3 drop with a Via2 landing on a hub line."""
        sheet.box(METAL3, x - width / 2, y_to, x + width / 2, y_from)
        if net_y is not None:
            sheet.tower(x - 0.2, net_y - 0.2, x + 0.2, net_y + 0.2, 2, 3)

    # ---- Feed and divider resistors at the flanks ---------------------------
    strap = {}
    for bit in range(4):
        s = side[bit]
        for cell, length, net_y, column, net in (
                (feed, R_FEED, bias_y[bit], bit % 2, "vdb"),
                (bottom, R_BOTTOM, gate_y[bit], 2 + bit % 2, "vss")):
            x = s * (FLANK_X + 1.5 * column)
            sheet.place(cell, x - 0.25, net_y + 0.28)
            sheet.tower(x - 0.2, net_y - 0.2, x + 0.2, net_y + 0.2, 1, 2)
            reach(("bias" if net == "vdb" else "gate", bit), x)
            head = net_y + 0.56 + length
            sheet.tower(x - 0.2, head - 0.2, x + 0.2, head + 0.2, 1, 2)
            strap.setdefault((net, s), []).append((x, head))

    height = 0
    for (net, s), heads in strap.items():
        y = max(head for _, head in heads) + 0.8
        for x, head in heads:
            sheet.box(METAL2, x - 0.2, head, x + 0.2, y)
        xs = [x for x, _ in heads]
        sheet.box(METAL2, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        x = s * (FLANK_X + (1.5 if net == "vdb" else 4.5))
        sheet.tower(x - 0.2, y - 0.2, x + 0.2, y + 0.2, 2, 3)
        if net == "vdb":
            drop(x, y, VDB_Y - 0.2, VDB_Y, width=0.4)
        else:
            drop(x, y, 0, VSS_Y, width=0.4)
        height = max(height, y + 0.5)
    height = snap(height)
    vdb_x, vss_x = FLANK_X + 1.5, FLANK_X + 4.5

    # ---- Bank bands, bit 0 at the top ---------------------------------------
    switches = [sheet.pcell("nmos", w=um(SWITCH_W[bit]), l="0.13u", ng=SWITCH_NG[bit])
                for bit in range(4)]
    actives = [cell.dbbox_per_layer(sheet.layer(ACTIV)) for cell in switches]
    margin = [max(0, snap((3.0 * UNITS[bit] + 1.4 - box.width() - 3.25) / 2))
              for bit, box in enumerate(actives)]
    y = height - sum(0.75 + box.width() + 2.5 + 2 * extra for box, extra in zip(actives, margin))
    spine_bottom = None
    bottom_y = {}
    for bit in (3, 2, 1, 0):
        cell, active = switches[bit], actives[bit]
        length, finger = active.width(), active.height()
        y0 = y + 0.75 + margin[bit]
        y1 = y0 + length
        shift = snap(finger / 2)
        left, right = shift - finger, shift

        # switch, fingers across the axis, source strips left, drain right
        sheet.place(cell, shift, y0, rotation=1)
        strips = sorted(shape.dbox.center().x for shape in cell.shapes(sheet.layer(METAL1)).each()
                        if abs(shape.dbox.height() - finger) < 0.01)
        for k, strip in enumerate(strips):
            yc = y0 + strip
            if k % 2 == 0:
                sheet.box(METAL1, -BUS[1], yc - 0.08, left, yc + 0.08)
                sheet.tower(-BUS[1], yc - 0.15, -BUS[0], yc + 0.15, 1, 2)
            else:
                sheet.box(METAL1, right, yc - 0.08, BUS[1], yc + 0.08)
                sheet.tower(BUS[0], yc - 0.15, BUS[1], yc + 0.15, 1, 2)
        for s in (-1, 1):
            sheet.box(METAL2, s * BUS[0], y0, s * BUS[1], y1)
            sheet.tower(s * (BUS[1] - 0.7), y0, s * BUS[1], y1, 2, 5)

        # gate ring, strapped at both ends so that the end strips match
        sheet.box(GATPOLY, left - 0.43, y0 - 0.57, left - 0.13, y1 + 0.57)
        sheet.box(GATPOLY, right + 0.13, y0 - 0.57, right + 0.43, y1 + 0.57)
        for y_cont, y_strap in ((y0 - 0.5, y0 - 0.55), (y1 + 0.34, y1 + 0.29)):
            sheet.box(CONT, left - 0.36, y_cont, left - 0.2, y_cont + 0.16)
            sheet.box(CONT, right + 0.2, y_cont, right + 0.36, y_cont + 0.16)
            sheet.box(METAL1, left - 0.41, y_strap, right + 0.41, y_strap + 0.26)
        x = gate_x[bit]
        if bit == 0:
            x, y_step = 0.0, bottom_y[1] - 0.3
            drop(x, y0 - 0.5, y_step, None)
            sheet.box(METAL3, -0.15, y_step - 0.15, gate_x[0] + 0.15, y_step + 0.15)
        sheet.tower(x - 0.2, y0 - 0.7, x + 0.2, y0 - 0.3, 1, 3)
        drop(gate_x[bit], y0 - 0.5 if bit else y_step, gate_y[bit] - 0.2, gate_y[bit])
        reach(("gate", bit), gate_x[bit])
        bottom_y[bit] = y

        # body tie above the switch
        sheet.place(tie, -1.6, y1 + 1.0)
        for x in tie_x:
            sheet.tower(x - 0.2, y1 + 1.3, x + 0.2, y1 + 1.7, 1, 4)
        sheet.box(METAL4, tie_x[0] - 0.2, y1 + 1.3, tie_x[1] + 0.2, y1 + 1.7)
        tie_top = y1 + 1.7

        # units, plate resistors and plates, left then mirrored
        count = UNITS[bit]
        middle = snap((y0 + y1) / 2)
        rows = [middle + 3.0 * (k - (count - 1) / 2) for k in range(count)]
        if spine_bottom is None:
            spine_bottom = rows[0] - UNIT / 2 - 0.3
        outer = PLATE_X + R_PLATE
        for s in (-1, 1):
            for yc in rows:
                sheet.place(unit, -MIM_X - UNIT if s < 0 else MIM_X, yc - UNIT / 2)
                sheet.place(plate, s * PLATE_X, yc - 0.25, rotation=1, mirror=s > 0)
                sheet.box(METAL1, s * (PLATE_X + 0.13), yc - 0.3, s * HEAD[0], yc + 0.3)
                sheet.tower(s * HEAD[1], yc - 0.3, s * HEAD[0], yc + 0.3, 1, 5)
                sheet.tower(s * (outer + 0.43), yc - 0.23, s * (outer + 0.13), yc + 0.23, 1, 2)
            sheet.box(METAL5, s * (HEAD[1] + 0.1), min(y0 - 0.1, rows[0] - 1.8),
                      s * BUS[0], max(y1 + 0.1, rows[-1] + 1.8))

            # bias bar and track down to the hub
            sheet.box(METAL2, s * (outer + 0.53), rows[0] - 0.3, s * (outer + 0.03), rows[-1] + 0.3)
            x = s * track_x[bit]
            sheet.box(METAL2, x, rows[0] - 0.2, s * (outer + 0.03), rows[0] + 0.2)
            sheet.tower(x - 0.2, rows[0] - 0.2, x + 0.2, rows[0] + 0.2, 2, 3)
            drop(x, rows[0], bias_y[bit] - 0.2, bias_y[bit], width=0.4)
            reach(("bias", bit), x)
        y = y1 + 2.5 + margin[bit]

    # tank nodes on TopMetal1
    for s in (-1, 1):
        sheet.box(TOPMETAL1, s * SPINE[1], spine_bottom, s * SPINE[0], height)

    # ---- Gate caps on the axis, bit 3 at the bottom -------------------------
    y = 15.0
    for bit in (3, 2, 1, 0):
        size = GATE_CAP[bit]
        cap = sheet.pcell("cmim", w=um(size), l=um(size))
        half = snap(size / 2)
        sheet.place(cap, -half, y)
        sheet.box(TOPMETAL1, -half - 0.06, y - 0.06, half + 0.06, y + size + 0.06)

        # top plate out to an island, then down to the gate track
        x, yv = -half - 1.6, y + 1.02
        sheet.box(TOPMETAL1, x - 0.82, y + 0.2, -half, y + 1.84)
        sheet.box(TOPVIA1, x - 0.21, yv - 0.21, x + 0.21, yv + 0.21)
        sheet.tower(x - 0.31, yv - 0.31, x + 0.31, yv + 0.31, 2, 5)
        sheet.box(METAL2, min(x, gate_x[bit]) - 0.2, yv - 0.2, max(x, gate_x[bit]) + 0.2, yv + 0.2)
        sheet.tower(gate_x[bit] - 0.2, yv - 0.2, gate_x[bit] + 0.2, yv + 0.2, 2, 3)

        # bottom plate to the substrate track
        sheet.tower(-0.3, y - 0.55, 0.3, y - 0.05, 4, 5)
        y += size + 2.0

    # ---- Pull-downs and top divider resistors -------------------------------
    row = 10.6
    for bit in range(4):
        s, offset = side[bit], GROUP_X[bit % 2]

        def at(u):
            return s * (offset - u)

        sheet.place(pull, at(0), row, rotation=2 if s > 0 else 0, mirror=s > 0)
        for u1, u2, jog1, jog2, u_drop, net_y in (
                (0.0, 0.3, -1.0, 0.25, -0.8, bias_y[bit]),
                (0.51, 0.81, 0.56, 1.8, 1.6, VSW_Y)):
            sheet.box(METAL1, at(u1), row - 0.75, at(u2), row)
            sheet.tower(at(u1), row - 0.7, at(u2), row - 0.3, 1, 2)
            sheet.box(METAL2, at(jog1), row - 0.7, at(jog2), row - 0.3)
            sheet.tower(at(u_drop - 0.2), row - 0.7, at(u_drop + 0.2), row - 0.3, 2, 3)
            drop(at(u_drop), row - 0.5, net_y - 0.2, net_y)
        reach(("bias", bit), at(-0.8))
        reach("vsw", at(1.6))

        sheet.box(GATPOLY, at(0.255), row + 1.1, at(0.555), row + 1.5)
        sheet.box(CONT, at(0.325), row + 1.27, at(0.485), row + 1.43)
        sheet.box(METAL1, at(0.275), row + 1.22, at(0.535), row + 1.86)
        sheet.tower(at(0.205), row + 1.42, at(0.605), row + 1.82, 1, 3)
        drop(at(0.405), row + 1.62, gate_y[bit] - 0.2, gate_y[bit])
        reach(("gate", bit), at(0.405))

        yc = row + 2.8
        sheet.place(top, at(-1.8), yc - 0.25, rotation=1, mirror=s > 0)
        sheet.tower(at(-1.72), yc - 0.2, at(-1.32), yc + 0.2, 1, 3)
        drop(at(-1.52), yc, gate_y[bit] - 0.2, gate_y[bit])
        reach(("gate", bit), at(-1.52))
        sheet.tower(at(-5.68), yc - 0.2, at(-5.28), yc + 0.2, 1, 3)
        drop(at(-5.48), yc, 0, None)
        sheet.label(METAL3, at(-5.48), 0.2, f"b{bit}")

    # ---- Hub lines and rails ------------------------------------------------
    for bit in range(4):
        for net, net_y in (("bias", bias_y[bit]), ("gate", gate_y[bit])):
            low, high = span[(net, bit)]
            sheet.box(METAL2, low - 0.2, net_y - 0.2, high + 0.2, net_y + 0.2)
    low, high = span["vsw"]
    sheet.box(METAL2, min(low, -3.0) - 0.2, VSW_Y - 0.3, high + 0.2, VSW_Y + 0.3)
    sheet.box(METAL2, -vdb_x - 0.2, VDB_Y - 0.3, vdb_x + 0.2, VDB_Y + 0.3)
    sheet.box(METAL2, -vss_x - 0.2, VSS_Y - 0.3, vss_x + 0.2, VSS_Y + 0.3)
    sheet.tower(-3.2, VSW_Y - 0.3, -2.8, VSW_Y + 0.3, 2, 3)
    drop(-3.0, VSW_Y, 0, None)

    # substrate track on the axis, from the vss rail to the top body tie
    sheet.place(tie, -1.6, row)
    sheet.tower(tie_x[0] - 0.2, row + 0.3, tie_x[0] + 0.2, row + 0.7, 1, 4)
    sheet.box(METAL4, tie_x[0] - 0.2, row + 0.3, 0.3, row + 0.7)
    sheet.tower(-0.3, VSS_Y - 0.3, 0.3, VSS_Y + 0.3, 2, 4)
    sheet.box(METAL4, -0.3, VSS_Y - 0.3, 0.3, tie_top)

    # ---- Ports ---------------------------------------------------------------
    sheet.label(TOPMETAL1, -sum(SPINE) / 2, height - 0.5, "tp")
    sheet.label(TOPMETAL1, sum(SPINE) / 2, height - 0.5, "tn")
    sheet.label(METAL3, -3.0, 0.2, "vsw")
    sheet.label(METAL3, -vss_x, 0.2, "vss")
    sheet.label(METAL2, -vdb_x + 2.0, VDB_Y, "vdb")


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

DRAW = {"core": draw_core, "varactor": draw_varactor, "bank": draw_bank}


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/gds"
    for name in argv[2:] or DRAW:
        if name not in DRAW:
            print(f"draw.py: no cell {name}", file=sys.stderr)
            return 2
        sheet = Sheet(name)
        DRAW[name](sheet)
        print(sheet.write(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
