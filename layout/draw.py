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
    # Device frame, npn13G2 Nx = 4 mirrored so that its base bar faces up,
    # in um from the first emitter
    RING       = (-3.35, 8.9)            # cell edges, rings abutted
    EMITTER_X  = (-0.925, 6.475)         # emitter bar and collector bar
    BASE_X     = (-0.975, 6.525)         # base bar
    EMITTER_Y  = (-0.77, 0.785)          # emitter bar on Metal2
    COLLECTOR  = -1.02                   # collector bar, upper edge

    # Rows, in um from the device row's centre line
    BASE_Y     = (1.02, 3.0)             # base bar widened on Metal1
    STRIP_Y    = (2.0, 3.0)              # base strip, Metal2 to Metal5
    BASE_CUT_Y = (2.31, 2.73)            # TopVia1 row on the base strip
    TANK_Y     = (1.87, 6.55)            # tp strip on TopMetal1, top edge
    SHEET_Y    = (-2.45, 0.785)          # emitter sheet on Metal5, outer parts
    ARM_CUT_Y  = (-2.35, -0.25)          # TopVia1 rows on the emitter sheet
    ARM_TOP    = 0.21                    # ep on TopMetal1 over the emitters
    SLAB_TOP   = -1.51                   # ep slab over C2
    BOTTOM     = -10.32                  # ep pad, lower edge
    VDD_Y      = (-4.7, -3.8)
    VSS_Y      = (-6.5, -5.7)

    # Caps, centred on the ring between the two devices of a half
    C1_SIDE    = 5.8
    C2_SIDE    = 8.0
    C1_TOP     = 5.95
    C2_TOP     = -1.67
    ENCLOSURE  = 0.6                     # Metal5 round MIM (MIM.c)
    TOP_SPACE  = 1.66                    # TopMetal1 space, 1.64 and a margin
    PLATE_GAP  = 0.3                     # Metal5 space between plates and sheet
    BASE_GAP   = 0.4                     # base strip to the C1 plate
    AXIS_GAP   = 0.85                    # ep TopMetal1 to the axis

    middle = RING[0] - RING[1]                    # half centre, inner rings on the axis
    origins = (middle - RING[1], middle - RING[0])
    edge = origins[0] + RING[0]
    c1_half = C1_SIDE / 2
    c2_half = C2_SIDE / 2
    plate = c2_half + ENCLOSURE + PLATE_GAP       # emitter sheet clear of the C2 plate
    arm = c1_half + TOP_SPACE                     # ep arms clear of the C1 tongue
    span = origins[1] + EMITTER_X[1] - middle     # emitter sheet, half span

    npn = sheet.layout.create_cell("npn13G2", "SG13_dev", {"Nx": 4})
    c1 = sheet.pcell("cmim", w=f"{C1_SIDE}u", l=f"{C1_SIDE}u")
    c2 = sheet.pcell("cmim", w=f"{C2_SIDE}u", l=f"{C2_SIDE}u")
    tie = sheet.pcell("ptap1", w="7.2u", l="1u")

    def via_field(x1, y1, x2, y2, low, high):
        """Via arrays from metal low to high (1 is Metal1) over a box."""
        for level in range(low, high):
            sheet.cuts(VIAS[level - 1], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)

    # ---- Left half (tp), mirrored later ------------------------------------
    for index, origin in enumerate(origins):
        sheet.place(npn, origin, 0, mirror=True)
        e1, e2 = origin + EMITTER_X[0], origin + EMITTER_X[1]
        b1, b2 = origin + BASE_X[0], origin + BASE_X[1]

        # Emitter bar up to the Metal5 sheet
        for pair in (METAL3, METAL4, METAL5):
            sheet.box(pair, e1, EMITTER_Y[0], e2, EMITTER_Y[1])
        via_field(e1, EMITTER_Y[0], e2, EMITTER_Y[1], 2, 5)

        # Base strip up to the tp strip
        # The strip keeps 1.2 um from the emitter metal and stops short of
        # the C1 plate, which is the emitter, so its tp to ep coupling stays
        # small. Metal1 alone feeds the inner end of each bar.
        if index == 0:
            strip = (b1, middle - c1_half - ENCLOSURE - BASE_GAP)
        else:
            strip = (middle + c1_half + ENCLOSURE + BASE_GAP, b2)
        sheet.box(METAL1, b1, BASE_Y[0], b2, BASE_Y[1])
        for pair in (METAL2, METAL3, METAL4, METAL5):
            sheet.box(pair, strip[0], STRIP_Y[0], strip[1], STRIP_Y[1])
        via_field(strip[0], STRIP_Y[0], strip[1], STRIP_Y[1], 1, 5)
        sheet.cuts(TOPVIA1, strip[0] + 0.1, BASE_CUT_Y[0], strip[1] - 0.1, BASE_CUT_Y[1],
                   0.42, 0.42)

        # Collector down to the vdd rail
        sheet.box(METAL1, e1, VDD_Y[1], e2, COLLECTOR)

    # Emitter sheet beside C2, ep vias to TopMetal1
    for sign in (-1, 1):
        near, far = middle + sign * plate, middle + sign * span
        sheet.box(METAL5, near, SHEET_Y[0], far, SHEET_Y[1])
        near, far = middle + sign * (arm + 0.44), middle + sign * (span - 0.1)
        sheet.cuts(TOPVIA1, near, ARM_CUT_Y[0], far, ARM_CUT_Y[1], 0.42, 0.42)

    # C1 between the bases, C2 under it
    sheet.place(c1, middle - c1_half, C1_TOP - C1_SIDE)
    sheet.place(c2, middle - c2_half, C2_TOP - C2_SIDE)
    sheet.box(METAL5, middle - c1_half - ENCLOSURE, EMITTER_Y[0],
              middle + c1_half + ENCLOSURE, C1_TOP + ENCLOSURE)

    # tp strip along the bases, tongue over C1
    sheet.box(TOPMETAL1, origins[0] + BASE_X[0] - 0.5, TANK_Y[0],
              origins[1] + BASE_X[1] + 0.5, TANK_Y[1])
    sheet.box(TOPMETAL1, middle - c1_half, C1_TOP - C1_SIDE, middle + c1_half, TANK_Y[0])

    # ep arms over the emitters, slab over C2 down to the pad
    sheet.box(TOPMETAL1, edge, SLAB_TOP, middle - arm, ARM_TOP)
    sheet.box(TOPMETAL1, middle + arm, SLAB_TOP, -AXIS_GAP, ARM_TOP)
    sheet.box(TOPMETAL1, edge, BOTTOM, -AXIS_GAP, SLAB_TOP)

    # Substrate tie under C2, up to its bottom plate
    sheet.place(tie, middle - 3.6, VSS_Y[0] - 0.1)
    for pair in (METAL3, METAL4):
        sheet.box(pair, middle - 3.5, VSS_Y[0], middle + 3.5, VSS_Y[1])
    via_field(middle - 3.5, VSS_Y[0], middle + 3.5, VSS_Y[1], 1, 5)

    sheet.mirror()

    # ---- Rails and ports ---------------------------------------------------
    sheet.box(METAL1, edge + 0.2, VDD_Y[0], -edge - 0.2, VDD_Y[1])
    sheet.box(METAL2, middle - 3.5, VSS_Y[0], -middle + 3.5, VSS_Y[1])

    sheet.label(TOPMETAL1, middle, TANK_Y[1] - 0.5, "tp")
    sheet.label(TOPMETAL1, -middle, TANK_Y[1] - 0.5, "tn")
    sheet.label(TOPMETAL1, middle, BOTTOM + 0.4, "ep")
    sheet.label(TOPMETAL1, -middle, BOTTOM + 0.4, "en")
    sheet.label(METAL1, 0, sum(VDD_Y) / 2, "vdd")
    sheet.label(METAL2, 0, sum(VSS_Y) / 2, "vss")


# -----------------------------------------------------------------------------
# Varactor
# -----------------------------------------------------------------------------

def draw_varactor(sheet):
    plate    = 10.9                        # cmim side
    pitch    = 15.05                       # npn13G2 Nx = 6 origins, substrate rings shared
    origins  = (-12.15, -12.15 - pitch)    # inner and outer unit, inner ring shared on the axis
    emitter  = 3.78                        # emitter strip centre off the strap axis, |y|
    tap      = 1.74                        # collector via row off the emitter centre
    strap    = emitter - tap               # vtune strap half height
    band     = (emitter + 2.26, 12.25)     # vtune bands under the plates, |y|
    reach    = 19.56                       # rppd contact centre to contact centre
    lines    = (14.4, 13.0)                # rppd rows, |y|, inner and outer unit
    bases    = (-9.5, -20.56)              # rppd base ends, inner and outer unit
    top      = emitter + plate + 0.6       # cmim bottom plates' edge and the cell's upper edge
    rail     = (-top - 1.46, -top - 0.36)  # vss on Metal1, the lower edge
    shift    = -0.825                      # cmim origin off the npn origin

    # Metal1 bridges from the bands to the strap, beside the npns
    bridges  = ((-30.3, -28.75), (-16.4, -13.7), (-1.35, 0.0))

    npn = sheet.layout.create_cell("npn13G2", "SG13_dev", {"Nx": 6})
    cmim = sheet.pcell("cmim", w=f"{plate}u", l=f"{plate}u")
    rppd = sheet.pcell("rppd", w="0.5u", l="19u")
    ptap = sheet.pcell("ptap1", w="1u", l="1u")

    def pillar(x, y, low, high, half=0.23):
        for level in range(low, high + 1):
            if level > 1:
                sheet.box(METALS[level - 1], x - half, y - half, x + half, y + half)
            if level < high:
                sheet.box(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # ---- Units of the tp half -------------------------------------------------
    # Each npn lies along the strap edge of its own plate: the emitter strip
    # under the plate's Metal5, the collector contacts out of it towards the
    # strap. Device coordinates (dx, dy) map to (origin + dx, side * (emitter - dy)).
    for origin, line, base in zip(origins, lines, bases):
        far = base - reach if base > -reach / 2 else base + reach
        for side in (1, -1):

            def device(pair, dx1, dy1, dx2, dy2, cut=False):
                corners = (origin + dx1, side * (emitter - dy1), origin + dx2, side * (emitter - dy2))
                if cut:
                    sheet.cuts(pair, *corners)
                else:
                    sheet.box(pair, *corners)

            # cmim and npn
            sheet.place(cmim, origin + shift, side * emitter - (plate if side < 0 else 0))
            sheet.place(npn, origin, side * emitter, mirror=side > 0)

            # base joined to the emitter strip on Metal2
            device(METAL2, -0.925, -1.26, 10.175, 0.77)
            for finger in range(6):
                dx = 1.85 * finger
                device(VIA1, dx - 0.095, -1.235, dx + 0.095, -1.045)

            # landing in the own plate, short
            for pair in (METAL3, METAL4):
                device(pair, 1.9, -1.2, 3.65, 0.3)
            for pair in (VIA2, VIA3, VIA4):
                device(pair, 1.96, -1.14, 3.59, 0.24, cut=True)

            # collector vias up to the strap
            # The collector's Metal1 is widened outwards so that the vias and
            # the strap edge keep 1.0 um from the emitter strip; at 0.5 um the
            # base picks up about 0.4 fF more to vtune.
            device(METAL1, -0.925, 1.3, 10.175, tap + 0.22)
            device(METAL2, -0.925, tap, 10.175, tap + 0.2)
            for pair in (VIA1, VIA2):
                device(pair, -0.875, tap + 0.005, 10.125, tap + 0.195, cut=True)

            # rppd under the own plate, base end up to it, far end to vvb
            centre = side * line
            sheet.place(rppd, max(base, far) - 0.28, centre - 0.25, rotation=1)
            pillar(base, centre, 1, 5)
            pillar(far, centre, 1, 2)
            sheet.box(METAL2, far - 0.2, centre, far + 0.2, 0)
            if side < 0 and far < -reach / 2:
                sheet.box(METAL2, far - 0.2, rail[0], far + 0.2, centre)

        # substrate ties
        for x in (origin + 1.0, origin + 7.0):
            sheet.place(ptap, x - 0.5, rail[0] + 0.05)

    # ---- vtune strap and bands ------------------------------------------------
    # The strap between the rows alone would give the outer units 5.7 pH
    # of collector path. Metal1 bands under the plates, 1.0 um clear of the
    # base metal, run beside it and join it between the npns; Metal1 under
    # Metal5 adds a third of what Metal3 there would to the base nets.
    sheet.box(METAL3, origins[1] - 0.925, -strap, 0, strap)
    for side in (1, -1):

        # collector rows, bands and bridges on Metal1
        sheet.box(METAL1, bridges[0][0], side * (emitter - 1.3), 0, side * (strap - 0.22))
        sheet.box(METAL1, bridges[0][0], side * band[0], 0, side * band[1])
        for left, right in bridges:
            sheet.box(METAL1, left, side * (strap - 0.22), right, side * band[0])

        # middle bridge down to the strap
        joint = (bridges[1][0] + 0.1, side * 0.5, bridges[1][1] - 0.1, side * (emitter - 1.3))
        for pair in (METAL1, METAL2, METAL3):
            sheet.box(pair, *joint)
        for pair in (VIA1, VIA2):
            sheet.cuts(pair, joint[0] + 0.06, side * 0.56, joint[2] - 0.06, side * (emitter - 1.36))

    # ---- vvb line, tank plate and rails ---------------------------------------
    sheet.box(METAL2, bases[0] - reach - 0.2, -0.2, 0, 0.2)
    tank = (origins[1] + shift + 0.41, origins[0] + shift + 10.49)
    sheet.box(TOPMETAL1, tank[0], -top, tank[1], top)
    sheet.box(METAL1, origins[1] - 3.35, rail[0], 0, rail[1])

    sheet.mirror()

    # vtune down the axis
    sheet.box(METAL3, -0.3, rail[0], 0.3, -strap)

    # Ports
    vvb = bases[0] - reach
    middle = snap(sum(tank) / 2)
    sheet.label(TOPMETAL1, middle, top - 0.5, "tp")
    sheet.label(TOPMETAL1, -middle, top - 0.5, "tn")
    sheet.label(METAL3, 0, rail[0] + 0.3, "vtune")
    sheet.label(METAL2, vvb, rail[0] + 0.3, "vvb")
    sheet.label(METAL2, -vvb, rail[0] + 0.3, "vvb")
    sheet.label(METAL1, -6.0, sum(rail) / 2, "vss")


# -----------------------------------------------------------------------------
# Bank
# -----------------------------------------------------------------------------

def draw_bank(sheet):
    UNITS      = [1, 2, 4, 8]            # cap_cmim units a side, bits 0 to 3
    SWITCH_W   = [4.0, 8.2, 16.9, 34.2]
    SWITCH_NG  = [3, 5, 9, 19]
    GATE_CAP   = [3.1, 4.3, 5.9, 8.4]
    UNIT       = 1.14                    # MIM minimum width (Mim.a)
    UNIT_L     = 1.145                   # MIM.f wants 1.30 um2, 0.4 % over
    R_PLATE    = 12
    R_TOP      = 3.4
    R_BOTTOM   = 120
    R_FEED     = 150
    SEGMENT    = 30                      # rbot and feed drawn as series segments
    PULL_W     = 1

    PSD        = (14, 0)
    SALBLOCK   = (28, 0)
    EXTBLOCK   = (111, 0)

    # Tank rows, bit 0 at the bottom, fingers along y
    ROW_GAP    = 1.35                    # active to active
    EXIT       = (0.25, 1.05)            # plate exit pad, from the switch end
    BAR        = 0.29                    # plate bar over the strip ends
    BAR_METALS = [(METAL2,)] + [(METAL2, METAL3)] * 3
    GATE_X     = [0.21, -0.21, 0.63, -0.63]
    GATE_OUT   = {2: (7.0, 1), 3: (-7.0, 1)}    # track x, row below the jog
    BLOCKS     = [(1, 1), (2, 1), (4, 1), (4, 2)]   # unit columns and rows
    LIFT       = [-0.5, 0.3, 0.0, 0.3]   # unit blocks off their rows, plates apart
    PITCH      = 1.745                   # units of one bit
    PAD_X      = (-9.45, -5.45)          # port landing on the top row's plate

    # Plate resistors under the tank, bit 0 innermost
    FIELD_X    = 2.3
    FIELD_Y    = -14.2
    RES_PITCH  = 0.8
    GROUP      = [[0], [1, 2], [3, 4, 5, 6], list(range(7, 15))]
    PLATE_DROP = [-2.3, -5.2, -6.3, -10.7]
    PLATE_LAND = [-2.3, -3.9, -6.3, -10.7]
    BIAS_DROP  = [-2.3, -3.5, -5.9, -7.9]

    # Hub: pull-down cells over the lines
    CELL_X     = [-14.2, -10.6, 10.6, 14.2]
    CELL_Y     = -21.2
    LINE_Y     = -22.6
    LINES      = [("bias", 0), ("bias", 1), ("bias", 2), ("bias", 3), "vsw",
                  ("gate", 0), ("gate", 1), ("gate", 2), ("gate", 3), "vss"]
    VSS_X      = 13.0

    # Divider and feed segments, then the gate caps over them
    LONG_X     = -14.0
    LONG_Y     = -60.93
    CAP_AT     = [(2.7, -46.1), (-7.0, -46.1), (4.6, -31.8), (-13.0, -31.8)]   # MIM left, top
    ISLAND_X   = [3.6, -3.6, 5.5, -5.5]
    CAP_TIE    = [(5.4, 6.0), (-6.0, -5.4)]

    def um(value):
        return f"{value:g}u"

    line_y = {key: LINE_Y - 0.8 * index for index, key in enumerate(LINES)}
    span = {}

    def reach(key, *xs):
        low, high = span.get(key, (min(xs), max(xs)))
        span[key] = (min(low, *xs), max(high, *xs))

    def riser(x, y_from, key):
        """Metal3 from y_from to a hub line, landed with Via2."""
        y = line_y[key]
        sheet.box(METAL3, x - 0.15, min(y, y_from), x + 0.15, max(y, y_from))
        sheet.tower(x - 0.2, y - 0.2, x + 0.2, y + 0.2, 2, 3)
        reach(key, x)

    def fillers(axes, y, length):
        """Merged implant and blocks over a row of equal resistors."""
        low, high = min(axes), max(axes)
        sheet.box(SALBLOCK, low - 0.45, y, high + 0.45, y + length)
        sheet.box(PSD, low - 0.43, y - 0.61, high + 0.43, y + length + 0.61)
        sheet.box(EXTBLOCK, low - 0.45, y - 0.61, high + 0.45, y + length + 0.61)

    switches = [sheet.pcell("nmos", w=um(SWITCH_W[bit]), l="0.13u", ng=SWITCH_NG[bit])
                for bit in range(4)]
    actives = [cell.dbbox_per_layer(sheet.layer(ACTIV)) for cell in switches]
    half = [snap(box.width() / 2) for box in actives]
    finger = [snap(box.height()) for box in actives]
    base = [0.0]
    for bit in range(3):
        base.append(snap(base[bit] + finger[bit] + ROW_GAP))
    middle = [snap(base[bit] + finger[bit] / 2) for bit in range(4)]
    jog_y = [snap((middle[row] + middle[row + 1]) / 2) for row in range(3)]

    # ---- Left half: units, tp spine and plate resistors ---------------------
    unit = sheet.pcell("cmim", w=um(UNIT), l=um(UNIT_L))
    spine = []
    plate_bottom = []
    for bit in range(4):
        columns, rows = BLOCKS[bit]
        edge = half[bit] + EXIT[1]
        sheet.tower(-edge, base[bit], -(half[bit] + EXIT[0]), base[bit] + finger[bit], 2, 5)
        bottom = snap(middle[bit] - ((rows - 1) * PITCH + UNIT_L) / 2 + LIFT[bit])
        for column in range(columns):
            for row in range(rows):
                sheet.place(unit, -edge - UNIT - PITCH * column, bottom + PITCH * row)
        left = -edge - UNIT - PITCH * (columns - 1)
        top = bottom + PITCH * (rows - 1) + UNIT_L
        spine.append((left - 0.12, bottom - 0.12, -edge + 0.12, top + 0.12))
        plate_bottom.append(bottom - 0.6)
    top_edge = snap(spine[3][3] + 0.48)

    # tp spine
    # One stepped plate covers the units. Each step stays 0.45 um off its
    # switch, where both plates run under it.
    for box in spine:
        sheet.box(TOPMETAL1, *box)
    outer = spine[2][0]
    for bit in range(4):
        low = base[bit] - ROW_GAP / 2 if bit else spine[0][1]
        high = base[bit] + finger[bit] + ROW_GAP / 2
        sheet.box(TOPMETAL1, outer, low, -(half[bit] + 0.45), high)
    sheet.box(TOPMETAL1, spine[3][0], spine[3][3] - 0.5, -(half[3] + 0.45), top_edge)

    # plate drops on Metal2 to the resistor heads
    field_top = FIELD_Y + R_PLATE + 0.28
    for bit in range(4):
        x = PLATE_DROP[bit]
        if bit == 0:
            y = snap(plate_bottom[0] - 0.5)
            sheet.box(METAL5, x - 0.2, y, x + 0.2, plate_bottom[0] + 0.1)
        else:
            y = snap(plate_bottom[bit] + 0.25)
        sheet.tower(x - 0.2, y - 0.2, x + 0.2, y + 0.2, 2, 5)
        sheet.box(METAL2, x - 0.1, field_top - 0.145, x + 0.1, y)
        land = PLATE_LAND[bit]
        sheet.box(METAL2, min(x, land) - 0.1, field_top - 0.145, max(x, land) + 0.1, field_top + 0.145)
        sheet.box(VIA1, land - 0.095, field_top - 0.095, land + 0.095, field_top + 0.095)

    # plate resistors, one a unit, heads joined per bit
    plate = sheet.pcell("rppd", w="0.5u", l=um(R_PLATE))
    axes = [-(FIELD_X + RES_PITCH * k) for k in range(sum(UNITS))]
    for x in axes:
        sheet.place(plate, x - 0.25, FIELD_Y)
    fillers(axes, FIELD_Y, R_PLATE)
    for bit in range(4):
        xs = [axes[k] for k in GROUP[bit]]
        sheet.box(METAL1, min(xs) - 0.23, FIELD_Y - 0.43, max(xs) + 0.23, FIELD_Y - 0.13)
        sheet.box(METAL1, min(xs) - 0.23, field_top - 0.15, max(xs) + 0.23, field_top + 0.15)
        x, y = BIAS_DROP[bit], FIELD_Y - 0.28
        sheet.tower(x - 0.2, y - 0.2, x + 0.2, y + 0.2, 1, 3)
        riser(x, y, ("bias", bit))
        reach(("bias", bit), -x)

    sheet.mirror()

    # ---- Switches across the axis -------------------------------------------
    # Each switch lies along x with its fingers across the axis. Plate p takes
    # the even strips from a bar over their upper ends and leaves left, plate
    # n the odd strips from a bar over their lower ends and leaves right, so
    # that the two plates are alike turned by 180 degrees.
    for bit in range(4):
        cell, a, f, y0 = switches[bit], half[bit], finger[bit], base[bit]
        sheet.place(cell, -a, y0)
        strips = sorted(shape.dbox.center().x for shape in cell.shapes(sheet.layer(METAL1)).each()
                        if abs(shape.dbox.height() - f) < 0.01)
        for k, strip in enumerate(strips):
            x = snap(strip - a)
            y = y0 + f - BAR if k % 2 == 0 else y0
            sheet.box(METAL1, x - 0.105, y, x + 0.105, y + BAR)
            sheet.box(VIA1, x - 0.095, y + 0.05, x + 0.095, y + 0.24)

        # plate bars, kept narrow and short against p to n coupling
        # Each bar stops at the last strip of its own plate. Bit 0's bars are
        # on Metal2 alone: they span two fingers, and Metal3 only added coupling.
        p_end = snap(strips[-2] - a) + 0.105
        n_end = snap(strips[1] - a) - 0.105
        for pair in BAR_METALS[bit]:
            sheet.box(pair, -a - EXIT[0], y0 + f - BAR, p_end, y0 + f)
            sheet.box(pair, n_end, y0, a + EXIT[0], y0 + BAR)
        if METAL3 in BAR_METALS[bit]:
            sheet.cuts(VIA2, -a + 0.1, y0 + f - BAR, p_end - 0.05, y0 + f, 0.19, 0.22)
            sheet.cuts(VIA2, n_end + 0.05, y0, a - 0.1, y0 + BAR, 0.19, 0.22)
        sheet.tower(a + EXIT[0], y0, a + EXIT[1], y0 + f, 2, 5)

        # gate ring and its contact below the switch
        for x1, y1, x2, y2 in ((-a - 0.43, y0 + f + 0.13, a + 0.43, y0 + f + 0.43),
                               (-a - 0.43, y0 - 0.43, a + 0.43, y0 - 0.13),
                               (-a - 0.43, y0 - 0.43, -a - 0.13, y0 + f + 0.43),
                               (a + 0.13, y0 - 0.43, a + 0.43, y0 + f + 0.43)):
            sheet.box(GATPOLY, x1, y1, x2, y2)
        x = GATE_X[bit]
        sheet.box(GATPOLY, x - 0.15, y0 - 0.48, x + 0.15, y0 - 0.13)
        sheet.box(CONT, x - 0.08, y0 - 0.41, x + 0.08, y0 - 0.25)
        sheet.box(METAL1, x - 0.105, y0 - 1.05, x + 0.105, y0 - 0.20)
        for pair in (METAL2, METAL3):
            sheet.box(pair, x - 0.15, y0 - 1.1, x + 0.15, y0 - 0.6)
        for pair in (VIA1, VIA2, VIA3):
            sheet.box(pair, x - 0.095, y0 - 1.0, x + 0.095, y0 - 0.81)

        # gate track down the axis to its hub line
        # Bits 2 and 3 leave the axis between the rows of bits 1 and 2 and run
        # down outside the lower units, which keeps their gates off bit 0.
        y = line_y[("gate", bit)]
        if bit in GATE_OUT:
            side, row = GATE_OUT[bit]
            jog = jog_y[row]
            sheet.box(METAL4, x - 0.1, min(jog - 0.1, y0 - 1.05), x + 0.1, max(jog + 0.1, y0 - 0.76))
            sheet.box(METAL4, min(x, side) - 0.1, jog - 0.1, max(x, side) + 0.1, jog + 0.1)
            sheet.box(METAL4, side - 0.1, y, side + 0.1, jog + 0.1)
            sheet.tower(side - 0.1, y - 0.36, side + 0.1, y + 0.36, 2, 4)
            reach(("gate", bit), side)
        else:
            sheet.box(METAL4, x - 0.1, y, x + 0.1, y0 - 0.76)
        sheet.tower(x - 0.1, y - 0.36, x + 0.1, y + 0.36, 2, 4)
        reach(("gate", bit), x)

    # substrate tie under the switches
    sheet.place(sheet.pcell("ptap1", w="2u", l="1u"), -1.0, -2.6)

    # ---- Pull-down cells ----------------------------------------------------
    # The outer cells mirror the inner ones, so that rtop lies outwards.
    pull = sheet.pcell("nmos", w=um(PULL_W), l="0.13u", ng=1)
    upper = sheet.pcell("rppd", w="0.5u", l=um(R_TOP))
    y = CELL_Y
    long_top = LONG_Y + SEGMENT + 0.28
    bottom_edge = snap(LONG_Y - 0.28 - 1.1)
    for bit in range(4):
        x0 = CELL_X[bit]
        d = 1 if x0 < 0 else -1

        def at(u):
            return snap(x0 + d * u)

        if d > 0:
            sheet.place(pull, x0, y)
        else:
            sheet.place(pull, x0, y, rotation=2, mirror=True)

        # gate pad, joined to rtop
        sheet.box(GATPOLY, at(0.255), y + 1.1, at(0.555), y + 1.5)
        sheet.box(CONT, at(0.325), y + 1.27, at(0.485), y + 1.43)
        sheet.box(METAL1, at(0.275), y + 1.22, at(0.535), y + 1.86)
        sheet.tower(at(0.205), y + 1.42, at(0.605), y + 1.82, 1, 3)
        sheet.box(METAL1, at(-1.18), y + 1.56, at(0.535), y + 1.86)
        riser(at(0.405), y + 1.62, ("gate", bit))
        sheet.place(upper, min(at(-1.2), at(-0.7)), y + 1.99)

        # rtop to the code pin at the lower edge
        sheet.tower(at(-1.15), y + 5.47, at(-0.75), y + 5.87, 1, 3)
        sheet.box(METAL3, at(-1.1), bottom_edge, at(-0.8), y + 5.67)
        sheet.label(METAL3, at(-0.95), bottom_edge + 0.2, f"b{bit}")

        # drain to bias, source to vsw
        for u1, u2, jog1, jog2, u_riser, key in ((0.0, 0.3, -0.5, 0.3, -0.3, ("bias", bit)),
                                                 (0.51, 0.81, 0.51, 1.4, 1.2, "vsw")):
            sheet.box(METAL1, at(u1), y - 0.75, at(u2), y)
            sheet.tower(at(u1), y - 0.7, at(u2), y - 0.3, 1, 2)
            sheet.box(METAL2, at(jog1), y - 0.7, at(jog2), y - 0.3)
            sheet.tower(at(u_riser - 0.2), y - 0.7, at(u_riser + 0.2), y - 0.3, 2, 3)
            riser(at(u_riser), y - 0.5, key)
        if bit == 0:
            x = at(1.2)
            sheet.box(METAL3, x - 0.15, bottom_edge, x + 0.15, line_y["vsw"])
            sheet.label(METAL3, x, bottom_edge + 0.2, "vsw")

    # ---- Divider and feed segments ------------------------------------------
    # Per bit: rbot in four segments from gate to vss, then the feed in five
    # from bias to vdb, joined by Metal1 at alternate ends.
    divider, feed = R_BOTTOM // SEGMENT, R_FEED // SEGMENT
    segment = sheet.pcell("rppd", w="0.5u", l=um(SEGMENT))
    columns = [LONG_X + RES_PITCH * c for c in range(4 * (divider + feed))]
    for x in columns:
        sheet.place(segment, x - 0.25, LONG_Y)
    fillers(columns, LONG_Y, SEGMENT)
    long_bottom = LONG_Y - 0.28

    def chain(xs):
        """Segments joined at alternate ends; the free end of the last."""
        for k in range(len(xs) - 1):
            y = long_bottom if k % 2 == 0 else long_top
            sheet.box(METAL1, xs[k] - 0.23, y - 0.15, xs[k + 1] + 0.23, y + 0.15)
        return long_top if len(xs) % 2 == 0 else long_bottom

    def stub(x, key):
        y = line_y[key]
        sheet.box(METAL1, x - 0.15, long_top - 0.15, x + 0.15, y + 0.2)
        sheet.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        reach(key, x)

    for bit in range(4):
        xs = columns[(divider + feed) * bit:(divider + feed) * (bit + 1)]
        stub(xs[0], ("gate", bit))
        if chain(xs[:divider]) == long_top:
            stub(xs[divider - 1], "vss")
        stub(xs[divider], ("bias", bit))
        if chain(xs[divider:]) == long_bottom:
            x = xs[-1]
            sheet.box(VIA1, x - 0.095, long_bottom - 0.095, x + 0.095, long_bottom + 0.095)

    # vdb and vss rails along the lower edge
    sheet.box(METAL2, columns[0] - 0.3, long_bottom - 0.15, columns[-1] + 0.3, long_bottom + 0.15)
    sheet.box(METAL2, -16.0, bottom_edge, 16.0, bottom_edge + 0.6)
    sheet.box(METAL3, VSS_X - 0.15, bottom_edge, VSS_X + 0.15, line_y["vss"])
    sheet.tower(VSS_X - 0.2, line_y["vss"] - 0.2, VSS_X + 0.2, line_y["vss"] + 0.2, 2, 3)
    sheet.tower(VSS_X - 0.2, bottom_edge + 0.1, VSS_X + 0.2, bottom_edge + 0.5, 2, 3)
    reach("vss", VSS_X)

    # hub ties on the vss line
    tie = sheet.pcell("ptap1", w="1u", l="1u")
    for x in (-15.5, 15.5):
        sheet.place(tie, x - 0.5, line_y["vss"] - 1.4)
        sheet.box(METAL1, x - 0.2, line_y["vss"] - 0.6, x + 0.2, line_y["vss"] + 0.2)
        sheet.tower(x - 0.2, line_y["vss"] - 0.2, x + 0.2, line_y["vss"] + 0.2, 1, 2)
        reach("vss", x)

    # ---- Gate caps over the segments ----------------------------------------
    # Each top plate reaches an island above it, and Metal4 runs to the axis
    # and up to the gate line under the gate track of the same bit.
    plates = []
    for bit in range(4):
        size = GATE_CAP[bit]
        left, top = CAP_AT[bit]
        sheet.place(sheet.pcell("cmim", w=um(size), l=um(size)), left, top - size)
        sheet.box(TOPMETAL1, left - 0.06, top - size - 0.06, left + size + 0.06, top + 0.06)
        plates.append((left - 0.6, top - size - 0.6, left + size + 0.6, top + 0.6))
        x, yv = ISLAND_X[bit], top + 1.4
        sheet.box(TOPMETAL1, x - 0.82, top - 0.6, x + 0.82, yv + 0.82)
        sheet.box(TOPVIA1, x - 0.21, yv - 0.21, x + 0.21, yv + 0.21)
        sheet.tower(x - 0.31, yv - 0.31, x + 0.31, yv + 0.31, 4, 5)
        g = GATE_X[bit]
        sheet.box(METAL4, min(x, g) - 0.1, yv - 0.1, max(x, g) + 0.1, yv + 0.1)
        sheet.box(METAL4, g - 0.1, yv - 0.1, g + 0.1, line_y[("gate", bit)])

    # bottom plates joined and tied to the vss rail
    # The joins stop 1 um short of the axis side, clear of the lower islands.
    for high, low in ((plates[2], plates[0]), (plates[3], plates[1])):
        x1, x2 = max(high[0], low[0]), min(high[2], low[2])
        if x1 > 0:
            x1 += 1.0
        else:
            x2 -= 1.0
        sheet.box(METAL5, x1, low[3] - 0.1, x2, high[1] + 0.1)
    for (x1, x2), plate_box in zip(CAP_TIE, plates[:2]):
        sheet.box(METAL5, x1, bottom_edge, x2, plate_box[1] + 0.1)
        sheet.tower(x1, bottom_edge, x2, bottom_edge + 0.6, 2, 5)

    # ---- Hub lines ----------------------------------------------------------
    for key, y in line_y.items():
        low, high = span[key]
        sheet.box(METAL2, low - 0.2, y - 0.2, high + 0.2, y + 0.2)

    # ---- Ports --------------------------------------------------------------
    pad = sum(PAD_X) / 2
    sheet.label(TOPMETAL1, pad, top_edge - 0.5, "tp")
    sheet.label(TOPMETAL1, -pad, top_edge - 0.5, "tn")
    sheet.label(METAL3, VSS_X, bottom_edge + 0.2, "vss")
    sheet.label(METAL2, 0.0, long_bottom, "vdb")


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
