import os
import re
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# DEVICE SIZES (w and l in um, as in the schematic)
DIODE = {"w": 24, "l": 0.13, "ng": 12}       # dickson_stage xd1, xd2
PUMP_CAP = 18.26                              # dickson_stage xcpump, square
HOLD_CAP = 12.91                              # dickson_stage xchold, square
SPLIT = {"w": 24, "l": 0.4, "ng": 4}          # dickson6 xsplit
GROUND = {"w": 4, "l": 0.45, "ng": 1}         # dickson6 xground
RELEASE_N = {"w": 8, "l": 0.45, "ng": 2}      # dickson6 xreleasen
RELEASE_P = {"w": 24, "l": 0.4, "ng": 4}      # dickson6 xreleasep
TAP = {"w": 20, "l": 0.4, "ng": 4}            # tap_switch xswitch
CLAMP = {"w": 600, "l": 0.4, "ng": 60}        # clamp xupper, xlower
PAIR = {"w": 2, "l": 0.4, "ng": 1}            # max_select xfromtap, xfromstore, xtied
MAX_CAP = 25.82                               # max_select xchold, square


# LAYERS
def layer_table():
    text = (KLAYOUT / "tech/sg13g2.lyp").read_text()
    table = {}
    for entry in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name, source = re.search(r"<name>(.*?)</name>", entry, re.S), re.search(r"<source>(\d+)/(\d+)", entry)
        if name and source:
            table[name[1].strip()] = (int(source[1]), int(source[2]))
    return table


LAYERS = layer_table()
layout = db.Layout()
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name if "." in name else name + ".drawing"])


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if key in ("w", "l") else value
                                                 for key, value in params.items()})


def extent(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


class Sheet:
    """A cell seen through a placement, so that a part is drawn once in its own frame."""

    def __init__(self, cell, trans=db.DTrans()):
        self.cell, self.trans = cell, trans

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(layer(name)).insert(self.trans * db.DBox(x0, y0, x1, y1))

    def place(self, child, x, y, trans=db.DTrans()):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans * db.DTrans(x, y) * trans))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.place(pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)

    def drop(self, x, y, top="Metal3"):
        """Two vias from Metal1 up to top, with the middle pads grown to M2.d's area (0.144 um2)."""
        self.via("Metal1", top, x, y, 2, 1)
        for metal in ("Metal2", "Metal3", "Metal4")[:int(top[-1]) - 2]:
            self.box(metal, x - 0.35, y - 0.13, x + 0.35, y + 0.13)

    def within(self, x, y, trans=db.DTrans()):
        return Sheet(self.cell, self.trans * db.DTrans(x, y) * trans)


# DEVICES
# A MOS in its own frame has its Activ from (0, 0) to (length, width) with vertical fingers. The
# sources join in a bar below the Activ, the drains in a bar above it, and the gates in a poly bar
# above the drains (or below the source of a single finger).
BAR = 0.28     # Metal1 bar, under 0.3 um wide so that M1.b (0.18) applies rather than M1.e
GAP = 0.20     # strip end to bar (M1.b)
CONTACT = 0.16
TIE = 0.78     # ntap1 and ptap1 Activ


class Mos:
    def __init__(self, sheet, kind, size, x, y, flip=False):
        self.cell = pcell(kind, **size)
        active = extent(self.cell, "Activ")[0]
        self.length, self.width = active.width(), active.height()
        strips = sorted((box.left, box.right) for box in extent(self.cell, "Metal1"))
        self.sources, self.drains = strips[0::2], strips[1::2]
        self.polys = sorted((box.left, box.right) for box in extent(self.cell, "GatPoly"))
        self.centres = [(left + right) / 2 for left, right in self.polys]
        self.sheet = sheet.within(x, y, db.DTrans(db.DTrans.M0, 0, self.width) if flip else db.DTrans())
        self.sheet.place(self.cell, 0, 0)

    def box(self, name, x0, y0, x1, y1):
        self.sheet.box(name, x0, y0, x1, y1)

    def source_bar(self):
        for left, right in self.sources:
            self.box("Metal1", left, -GAP, right, 0)
        self.box("Metal1", self.sources[0][0], -GAP - BAR, self.sources[-1][1], -GAP)
        return -GAP - BAR / 2

    def drain_bar(self, reach=0.0):
        top = self.width + GAP
        for left, right in self.drains:
            self.box("Metal1", left, self.width, right, top)
        self.box("Metal1", min(self.drains[0][0], self.polys[0][0] - reach), top,
                 max(self.drains[-1][1], self.polys[-1][1] + reach), top + BAR)
        return top + BAR / 2

    def gate_bar(self, diode=False, below=False):
        """A diode's poly bar lies under its drain bar and shares its contacts. Otherwise the
        poly bar is 0.2 um beyond the drain bar (or the source of a single finger)."""
        if diode:
            low = self.width + 0.18
        else:
            low = -GAP - BAR - GAP - 0.30 if below else self.width + GAP + BAR + GAP
            for left, right in self.polys:
                self.box("GatPoly", left, low + 0.30 if below else self.width, right, 0 if below else low)
        self.box("GatPoly", min(self.polys[0][0], self.centres[0] - 0.15), low,
                 max(self.polys[-1][1], self.centres[-1] + 0.15), low + 0.30)
        for centre in self.centres:
            self.box("Cont", centre - CONTACT / 2, low + 0.07, centre + CONTACT / 2, low + 0.07 + CONTACT)
        if diode:
            self.drain_bar(reach=0.05 + CONTACT / 2 - (self.polys[0][1] - self.polys[0][0]) / 2)
            return self.width + GAP + BAR / 2
        self.box("Metal1", self.centres[0] - 0.13, low + 0.02, self.centres[-1] + 0.13, low + 0.28)
        return low + 0.15


def tie(sheet, x, y, width, height=TIE):
    """An ntap1 with its lower left Activ corner at (x, y); returns its Metal1 in sheet's frame."""
    cell = pcell("ntap1", w=width, l=height)
    sheet.place(cell, x, y)
    return extent(cell, "Metal1")[0].moved(db.DVector(x, y))


def guard(sheet, x0, y0, x1, y1):
    """A ptap1 ring whose Activ runs 0.78 um inwards from the outline (x0, y0, x1, y1)."""
    sheet.place(pcell("ptap1", w=round(x1 - x0, 3), l=TIE), x0, y0)
    sheet.place(pcell("ptap1", w=round(x1 - x0, 3), l=TIE), x0, y1 - TIE)
    for x in (x0, x1 - TIE):
        sheet.place(pcell("ptap1", w=TIE, l=round(y1 - y0 - 2 * TIE, 3)), x, y0 + TIE)
    for box in ((x0, y0, x1, y0 + TIE), (x0, y1 - TIE, x1, y1), (x0, y0, x0 + TIE, y1), (x1 - TIE, y0, x1, y1)):
        sheet.box("Metal1", box[0] + 0.09, box[1] + 0.09, box[2] - 0.09, box[3] - 0.09)
    return y1 - TIE / 2, y0 + TIE / 2


def well(device, left, bottom, right, top, thick=True):
    device.box("NWell", left, bottom, right, top)
    if thick:
        device.box("ThickGateOx", left, bottom, right, top)


def diode(sheet, kind, size, x, y, flip=False, tie_width=5.0):
    """A diode-connected pmos with its n-well tied to the gate and drain by an ntap1 above the
    drain bar. The ntap1's nBuLay keeps 0.56 um from the P+ Activ (NBL.f, 0.5)."""
    device = Mos(sheet, kind, size, x, y, flip)
    device.source_bar()
    device.gate_bar(diode=True)
    strap = tie(device.sheet, (device.length - tie_width) / 2, device.width + 0.80, tie_width)
    device.box("Metal1", strap.left, device.width + GAP + BAR, strap.right, strap.bottom + 0.01)
    margin = 0.62 if kind.endswith("HV") else 0.31       # NW.c1 and NW.e1, or NW.c
    top = device.width + 0.80 + TIE + max(margin, 0.24)
    well(device, -margin, -margin, device.length + margin, top, thick=kind.endswith("HV"))
    return device, strap.center().y


# DICKSON STAGE
# One stage with its input on the left and its output on the right. d1 runs from IN up to MID, and
# d2 is flipped so that its drain (OUT) faces down towards the hold capacitor.
STAGE_PITCH = 21.0              # wells of neighbouring stages 5.1 um apart (NW.b1)
D1_X, D2_X = 1.0, 9.84          # d1 and d2 wells 1.8 um apart (NW.b1)
PUMP_X, PUMP_Y = 1.0, 4.4       # pump plate 0.3 um above the MID stack's Metal5 (M5.b)
HOLD_X, HOLD_Y = 6.6, -15.31    # hold plate 0.3 um below the OUT stack's Metal5
RF_Y = (24.0, 28.0)             # RF line 1.64 um above the pump top plate (TM1.b)
BAR_Y = -GAP - BAR / 2          # every stage's IN and OUT bars


def stage_cell():
    cell = layout.create_cell("dickson_stage")
    sheet = Sheet(cell)
    d1, mid_y = diode(sheet, "pmos", DIODE, D1_X, 0)
    d2, out_y = diode(sheet, "pmos", DIODE, D2_X, 0, flip=True)
    out_y = d2.width - out_y

    # MID: d1 drain to d2 source along the top, and up to the pump capacitor
    sheet.box("Metal1", D1_X + d1.drains[-1][1], d1.width + GAP, D2_X + d2.sources[0][1], d1.width + GAP + BAR)
    mid_x = D1_X + d1.length / 2
    sheet.via("Metal1", "TopMetal1", mid_x, mid_y, 2, 2)
    sheet.place(pcell("cmim", w=PUMP_CAP, l=PUMP_CAP), PUMP_X, PUMP_Y)
    sheet.box("TopMetal1", mid_x - 0.82, mid_y, mid_x + 0.82, PUMP_Y + 0.6)

    # OUT: d2 drain down to the hold capacitor
    out_x = D2_X + d2.length / 2
    sheet.via("Metal1", "TopMetal1", out_x, out_y, 2, 2)
    sheet.place(pcell("cmim", w=HOLD_CAP, l=HOLD_CAP), HOLD_X, HOLD_Y)
    sheet.box("TopMetal1", out_x - 0.82, HOLD_Y + HOLD_CAP - 0.4, out_x + 0.82, out_y)

    # RF: pump bottom plate up under the RF line, two rows of TopVia1
    sheet.box("Metal5", PUMP_X - 0.6, PUMP_Y + PUMP_CAP, PUMP_X + PUMP_CAP + 0.6, RF_Y[0] + 2.12)
    for row in (RF_Y[0] + 0.6, RF_Y[0] + 1.6):
        for column in range(14):
            x = PUMP_X + 0.5 + column * 1.26
            sheet.box("TopVia1", x, row, x + 0.42, row + 0.42)
    return cell, {"in": (D1_X + d1.sources[0][0], D1_X + d1.sources[-1][1]),
                  "out": (D2_X + d2.drains[0][0], D2_X + d2.drains[-1][1])}


# FLOORPLAN
# Stages 1 to 3 run leftwards from the centre column and stages 4 to 6 rightwards, so that the
# halves are mirror images about the split switch. Below the stages, M4 lanes run along the row
# over the tap switches, the release gate and max_select, and the clamp sits at the T6 end.
CENTRE = 8.0
LANES = {"T3": -18.25, "VSTORE": -19.25, "VMAX": -20.25, "T4 T6": -21.25, "E4HB E6HB": -22.25}   # 0.5 um wide and apart (M4.b)
GROUP_TOP = -23.5               # outline of every ring in the switch row
RING_GAP = 0.30                 # ring Activ to a ThickGateOx edge (TGO.b, 0.27)
BOTTOM = -65.8                  # clamp ring, and the gate ports
VSS_BAND = (-17.3, -15.91)      # Metal5 under the hold plates

top = layout.create_cell("rect_core")
sheet = Sheet(top)
lane_ends = {}


def riser(x, y0, y1):
    sheet.box("Metal3", x - 0.15, min(y0, y1), x + 0.15, max(y0, y1))


def to_lane(name, x, y):
    """A Metal3 riser from (x, y) to a lane, and its via."""
    lane = next(key for key in LANES if name in key.split())
    riser(x, y, LANES[lane])
    sheet.via("Metal3", "Metal4", x, LANES[lane], 2, 1)
    lane_ends.setdefault(name, []).append(x)


def to_bottom(x, y):
    riser(x, y, BOTTOM)


def to_band(x, y):
    """A ring's Metal1 up to the VSS band on Metal5."""
    sheet.via("Metal1", "Metal5", x, y, 2, 2)
    sheet.box("Metal5", x - 0.35, min(y, VSS_BAND[0]), x + 0.35, max(y, VSS_BAND[0] + 0.1))


def column(number):
    if number <= 3:
        return -(number - 1) * STAGE_PITCH, True
    return CENTRE + (number - 4) * STAGE_PITCH, False


def stage_x(number, local):
    origin, mirrored = column(number)
    return origin - local if mirrored else origin + local


# STAGE ROW
stage, ends = stage_cell()
for number in range(1, 7):
    origin, mirrored = column(number)
    sheet.place(stage, origin, 0, db.DTrans(db.DTrans.M90, 0, 0) if mirrored else db.DTrans())
sheet.box("TopMetal1", stage_x(3, STAGE_PITCH), RF_Y[0], stage_x(6, STAGE_PITCH), RF_Y[1])


def link(outgoing, incoming):
    """Metal1 from one stage's OUT bar to the next stage's IN bar; returns its middle."""
    xs = [stage_x(outgoing, x) for x in ends["out"]] + [stage_x(incoming, x) for x in ends["in"]]
    sheet.box("Metal1", min(xs), BAR_Y - BAR / 2, max(xs), BAR_Y + BAR / 2)
    return (sorted(xs)[1] + sorted(xs)[2]) / 2


n1_x = link(1, 2)
link(2, 3)
link(5, 6)

# CENTRE: SPLIT AND GROUND SWITCHES
# The ring keeps RING_GAP or more from the split's ThickGateOx and 1 um from the stage wells (NW.f).
ring_top, ring_bottom = guard(sheet, 0.3, -14.4, CENTRE - 0.3, 3.1)
ground = Mos(sheet, "nmosHV", GROUND, 3.435, -3.0)
ground_source, ground_drain, ground_gate = (-3.0 + y for y in (ground.source_bar(), ground.drain_bar(), ground.gate_bar()))
split = Mos(sheet, "pmosHV", SPLIT, 2.29, -11.1)
split.source_bar()
split_drain, split_gate = (-11.1 + y for y in (split.drain_bar(), split.gate_bar()))
# The split's n-well is on T3, its source, so its ntap1 sits below the source bar.
strap = tie(split.sheet, 0.21, -0.80 - TIE, 3.0)
split.box("Metal1", strap.left, strap.top - 0.01, strap.right, -GAP)
well(split, -0.62, -0.80 - TIE - 0.62, split.length + 0.62, split.width + 0.62)   # NW.e1, TGO 0.96 from the ground's (TGO.e)

# stage 1 input to the ring, ground source to the ring
sheet.box("Metal1", stage_x(1, ends["in"][1]), BAR_Y - BAR / 2, 0.99, BAR_Y + BAR / 2)
sheet.box("Metal1", 0.9, ground_source - BAR / 2, 3.435 + ground.sources[0][1], ground_source + BAR / 2)

# B3: both drains and stage 4's input, on Metal2
b3_x = 3.435 + (ground.polys[0][0] + ground.drains[0][1]) / 2
sheet.via("Metal1", "Metal2", b3_x, ground_drain, 2, 1)
sheet.via("Metal1", "Metal2", b3_x, split_drain, 2, 1)
sheet.box("Metal2", b3_x - 0.1, split_drain, b3_x + 0.1, ground_drain)
s4_in = stage_x(4, ends["in"][0]) + 0.7
sheet.via("Metal1", "Metal2", s4_in, BAR_Y, 2, 1)
sheet.box("Metal2", b3_x - 0.1, BAR_Y - 0.1, s4_in, BAR_Y + 0.1)

# gates to the bottom edge, T3 down to its lane, ring to the VSS band
sheet.drop(3.1, split_gate)
to_bottom(3.1, split_gate)
sheet.box("Metal1", 3.435 + ground.centres[0] - 0.13, ground_gate - 0.13, 6.35, ground_gate + 0.13)
sheet.drop(6.0, ground_gate)
to_bottom(6.0, ground_gate)
t3_y = -11.1 + strap.center().y
sheet.drop(4.6, t3_y)
to_lane("T3", 4.6, t3_y)
to_band(1.2, ring_bottom)


# SWITCH ROW
def tap_switch(x, tap, gate_up):
    """tap_switch at Activ corner (x, y): source on the tap, drain on VSTORE, n-well on VMAX."""
    y = GROUP_TOP - 7.06
    device = Mos(sheet, "pmosHV", TAP, x, y)
    source, drain, gate = (y + value for value in (device.source_bar(), device.drain_bar(), device.gate_bar()))
    strap = tie(sheet, x + device.length + 0.74, y, 1.0, device.width)     # nBuLay 0.5 um from the P+ Activ (NBL.f)
    well(device, -0.62, -0.62, device.length + 0.74 + 1.0 + 0.62, device.width + 0.62)
    guard(sheet, x - 0.62 - RING_GAP - TIE, y - 0.62 - RING_GAP - TIE, x + 5.78 + RING_GAP + TIE, GROUP_TOP)
    for offset, level in ((0.5, source), (1.5, drain), (2.6, gate), (strap.center().x - x, strap.top - 0.4)):
        sheet.drop(x + offset, level)
    to_lane(tap, x + 0.5, source)
    to_lane("VSTORE", x + 1.5, drain)
    to_lane("VMAX", strap.center().x, strap.top - 0.4)
    to_bottom(x + 2.6, gate)
    if gate_up:
        to_lane(gate_up, x + 2.6, gate)
    to_band(x - 0.9, GROUP_TOP - TIE / 2)
    return x + 0.5, source


# T3: stage 3's output and the left tap switch
s3_out = stage_x(3, ends["out"][0]) - 0.45
sheet.drop(s3_out, BAR_Y)
to_lane("T3", s3_out, BAR_Y)
tap_switch(-58.0, "T3", None)

# T4: stage 4's output, its tap switch and the release gate
tap_switch(10.7, "T4", "E4HB")
s4_out = stage_x(4, ends["out"][1]) - 0.6
sheet.drop(s4_out, BAR_Y)
to_lane("T4", s4_out, BAR_Y)

RELEASE_X, RELEASE_Y = 29.0, GROUP_TOP - 8.08
release_p = Mos(sheet, "pmosHV", RELEASE_P, RELEASE_X, RELEASE_Y)
release_n = Mos(sheet, "nmosHV", RELEASE_N, RELEASE_X + 4.66, RELEASE_Y)     # 0.62 um from the n-well (NW.d1)
p_source, p_drain, p_gate = (RELEASE_Y + value for value in (release_p.source_bar(), release_p.drain_bar(), release_p.gate_bar()))
n_source, n_drain, n_gate = (RELEASE_Y + value for value in (release_n.source_bar(), release_n.drain_bar(), release_n.gate_bar()))
strap = tie(release_p.sheet, 0.21, -0.80 - TIE, 3.0)
release_p.box("Metal1", strap.left, strap.top - 0.01, strap.right, -GAP)
well(release_p, -0.62, -0.80 - TIE - 0.62, release_p.length + 0.62, release_p.width + 0.62)
release_p.box("ThickGateOx", -0.62, -0.80 - TIE - 0.62, 4.66 + release_n.length + 0.27, release_p.width + 0.62)
guard(sheet, RELEASE_X - 1.70, RELEASE_Y - 3.25, RELEASE_X + 7.97, GROUP_TOP)   # RING_GAP or more from the ThickGateOx
sheet.box("Metal1", RELEASE_X + release_p.sources[-1][0], p_source - BAR / 2, RELEASE_X + 4.66 + release_n.sources[0][1], p_source + BAR / 2)
sheet.drop(RELEASE_X + 0.5, p_source)
to_lane("T4", RELEASE_X + 0.5, p_source)

# B5: stage 5's input down to both drains
s5_in = stage_x(5, ends["in"][0]) + 0.73
sheet.drop(s5_in, BAR_Y)
sheet.drop(s5_in, p_drain)
riser(s5_in, BAR_Y, p_drain)
n_drain_x = RELEASE_X + 4.66 + release_n.polys[-1][1] - 0.35
sheet.via("Metal1", "Metal2", n_drain_x, n_drain, 2, 1)
sheet.box("Metal2", s5_in, p_drain - 0.1, RELEASE_X + 6.8, p_drain + 0.1)
sheet.box("Metal2", RELEASE_X + 6.6, n_drain - 0.1, RELEASE_X + 6.8, p_drain + 0.1)
sheet.box("Metal2", n_drain_x, n_drain - 0.1, RELEASE_X + 6.8, n_drain + 0.1)

e4h_x = RELEASE_X + 2.6
sheet.drop(e4h_x, p_gate)
to_bottom(e4h_x, p_gate)
e4hb_x = RELEASE_X + 4.66 + (release_n.centres[0] + release_n.centres[-1]) / 2
sheet.drop(e4hb_x, n_gate)
to_lane("E4HB", e4hb_x, n_gate)
to_band(RELEASE_X - 1.1, GROUP_TOP - TIE / 2)

# MAX SELECT
# Three single-finger devices in one n-well on VMAX: fromstore, fromtap and tied, with their
# gates below their sources. The well keeps the length it had with a fourth device beside them.
MAX_X, MAX_Y = 39.7, GROUP_TOP - 5.78
WELL_END = 19.0
devices = [Mos(sheet, "pmosHV", size, MAX_X + offset, MAX_Y) for size, offset in
           ((PAIR, 0.0), (PAIR, 3.0), (PAIR, 6.0))]
for device in devices:
    device.source_bar()
    device.drain_bar()
    device.gate_bar(below=True)
fromstore, fromtap, tied = devices
gate_y = MAX_Y - GAP - BAR - GAP - 0.15
strap = tie(sheet, MAX_X + 0.5, MAX_Y + 3.3, 18.5)
for device, offset in zip(devices, (0.0, 3.0, 6.0)):
    sheet.box("Metal1", MAX_X + offset + device.polys[0][0], MAX_Y + device.width + GAP + BAR, MAX_X + offset + device.drains[0][1], strap.bottom + 0.01)
fromstore.box("NWell", -0.62, -0.62, WELL_END + 0.62, strap.top - MAX_Y + 0.09 + 0.62)
fromstore.box("ThickGateOx", -0.62, -0.62, WELL_END + 0.62, strap.top - MAX_Y + 0.09 + 0.62)
guard(sheet, MAX_X - 1.70, MAX_Y - 3.55, MAX_X + 21.38, GROUP_TOP)   # RING_GAP or more from the ThickGateOx

# T6 joins fromstore's gate and fromtap's source
pad = (fromstore.centres[0] - 0.13, 3.0 + fromtap.sources[0][1])
sheet.box("Metal1", MAX_X + pad[0], gate_y - 0.13, MAX_X + pad[1], gate_y + 0.13)
sheet.box("Metal1", MAX_X + 3.0 + fromtap.sources[0][0], gate_y - 0.13, MAX_X + pad[1], MAX_Y - GAP)
sheet.drop(MAX_X + 1.8, gate_y)
to_lane("T6", MAX_X + 1.8, gate_y)

# VSTORE on a Metal2 line under the sources and fromtap's gate
store_y = MAX_Y - 1.6
for x, end in ((fromstore.sources[0], MAX_Y - GAP), ((3.0 + fromtap.centres[0] - 0.13, 3.0 + fromtap.centres[0] + 0.13), gate_y),
               ((6.0 + tied.sources[0][0], 6.0 + tied.sources[0][1]), MAX_Y - GAP)):
    sheet.box("Metal1", MAX_X + x[0], store_y - 0.11, MAX_X + x[1], end)
    sheet.via("Metal1", "Metal2", MAX_X + (x[0] + x[1]) / 2, store_y)
sheet.box("Metal2", MAX_X, store_y - 0.1, MAX_X + 10.65, store_y + 0.1)
sheet.via("Metal2", "Metal3", MAX_X + 10.3, store_y, 2, 1)
to_lane("VSTORE", MAX_X + 10.3, store_y)

# tied gate (E6HB) out to the right
tied_x = MAX_X + 7.9
sheet.box("Metal1", MAX_X + 6.0 + tied.centres[0] - 0.13, gate_y - 0.13, tied_x + 0.35, gate_y + 0.13)
sheet.drop(tied_x, gate_y)
to_lane("E6HB", tied_x, gate_y)

# VMAX: the n-well tie up to its lane and, through TopMetal1, to the hold capacitor
sheet.drop(MAX_X + 17.5, strap.center().y)
to_lane("VMAX", MAX_X + 17.5, strap.center().y)
hold_x = MAX_X + 15.0
sheet.via("Metal1", "TopMetal1", hold_x, strap.center().y, 2, 2)
to_band(MAX_X - 1.1, GROUP_TOP - TIE / 2)

# T6: stage 6's output and its tap switch, which also reaches down to the clamp
s6_out = stage_x(6, ends["out"][0]) + 0.45
sheet.drop(s6_out, BAR_Y)
to_lane("T6", s6_out, BAR_Y)
t6_x, t6_y = tap_switch(63.7, "T6", "E6HB")

# CLAMP
# xupper on top with its source (T6) facing the switch row, xlower below; both flipped so that
# the MID between them is short. Their n-wells are 2 um apart, 2.38 um from the upper one's
# nBuLay (NW.b1, NBL.d).
CLAMP_X, UPPER_Y = 22.2, -47.7
LOWER_Y = UPPER_Y - 14.82
upper, upper_tie = diode(sheet, "pmosHV", CLAMP, CLAMP_X, UPPER_Y, flip=True, tie_width=45.0)
lower, lower_tie = diode(sheet, "pmosHV", CLAMP, CLAMP_X, LOWER_Y, flip=True, tie_width=45.0)
clamp_top, clamp_bottom = guard(sheet, CLAMP_X - 1.70, BOTTOM, CLAMP_X + 48.8, -36.0)   # RING_GAP or more from the ThickGateOx
upper_source = UPPER_Y + upper.width - BAR_Y
lower_source = LOWER_Y + lower.width - BAR_Y
for x in range(4, 47, 8):
    sheet.box("Metal1", CLAMP_X + x, lower_source, CLAMP_X + x + 1.0, UPPER_Y + upper.width - upper_tie)
sheet.drop(t6_x, upper_source)
riser(t6_x, upper_source, t6_y)
store_x = CLAMP_X + 2.8
lower_tie_y = LOWER_Y + lower.width - lower_tie
sheet.drop(store_x, lower_tie_y)
to_lane("VSTORE", store_x, lower_tie_y)
to_band(CLAMP_X - 1.2, clamp_top)

# max_select's hold capacitor over the clamp: bottom plate on VSS through the clamp ring,
# top plate up to the n-well tie of max_select
HOLD_LEFT, HOLD_BOTTOM = 40.0, -63.22
sheet.place(pcell("cmim", w=MAX_CAP, l=MAX_CAP), HOLD_LEFT, HOLD_BOTTOM)
sheet.via("Metal1", "Metal5", 45.0, clamp_top, 2, 2)
sheet.box("Metal5", 44.5, HOLD_BOTTOM + MAX_CAP, 45.5, clamp_top + 0.31)
sheet.box("TopMetal1", hold_x - 0.82, HOLD_BOTTOM + MAX_CAP - 0.4, hold_x + 0.82, strap.center().y)

# LANES AND VSS
for lane, y in LANES.items():
    for name in lane.split():
        xs = lane_ends.get(name, [])
        if xs:
            sheet.box("Metal4", min(xs) - 0.35, y - 0.25, max(xs) + 0.35, y + 0.25)
sheet.box("Metal5", stage_x(3, HOLD_X + HOLD_CAP + 0.6), VSS_BAND[0], stage_x(6, HOLD_X + HOLD_CAP + 0.6), VSS_BAND[1])

# PORTS
ports = {"RF": ("TopMetal1", 0.0, sum(RF_Y) / 2), "VSS": ("Metal5", 4.0, sum(VSS_BAND) / 2),
         "N1": ("Metal1", n1_x, BAR_Y), "VSTORE": ("Metal4", 0.0, LANES["VSTORE"]), "VMAX": ("Metal4", 0.0, LANES["VMAX"]),
         "E3HB": ("Metal3", -58.0 + 2.6, BOTTOM), "E3H": ("Metal3", 3.1, BOTTOM), "EGH": ("Metal3", 6.0, BOTTOM),
         "E4HB": ("Metal3", 10.7 + 2.6, BOTTOM), "E4H": ("Metal3", e4h_x, BOTTOM), "E6HB": ("Metal3", 63.7 + 2.6, BOTTOM)}
for name, (metal, x, y) in ports.items():
    top.shapes(layer(metal + ".text")).insert(db.DText(name, db.DTrans(db.DVector(x, y + (0.1 if metal == "Metal3" else 0)))))

if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rect_core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
