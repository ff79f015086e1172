# ==============================================================================
# rt_channel.py  layout of one rein-tap channel with its level shifter
# ==============================================================================

import os
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

# Outside the KLayout application the kit's PCell library must be loaded by hand
if "SG13_dev" not in db.Library.library_names():
    KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
    import sg13g2_pycell_lib  # noqa: F401

OUTPUT = "build/layout/rt_channel.gds"

# ------------------------------------------------------------------------------
# Device sizes: w (um), l (um), fingers drawn
# ------------------------------------------------------------------------------

SIZE = {
    # stacked switch, keeper and assist
    "XM1":      (200, 0.6, 20),
    "XM2":      (200, 0.6, 20),
    "XPkeep":   (0.3, 8, 1),
    "XNassist": (20, 0.6, 2),
    # G2 and G1 drive
    "XPg2":     (20, 0.5, 2),
    "XPg2c":    (40, 0.5, 4),
    "XNx2":     (1, 0.6, 1),
    "XNg2c":    (0.5, 1.2, 1),
    "XNg2":     (0.5, 1.2, 1),
    "XNg2hc":   (3, 0.6, 1),
    "XNg2h":    (3, 0.6, 1),
    "XPhd1":    (1, 0.5, 1),
    "XNhd1":    (1, 0.6, 1),
    "XPhd2":    (0.3, 6, 1),
    "XNhd2":    (2, 0.6, 1),
    "XPg1":     (20, 0.5, 2),
    "XPg1c":    (40, 0.5, 4),
    "XNx1":     (1, 0.6, 1),
    "XPg1dn":   (8, 0.5, 1),
    # level shifter; the a and b halves of the latch share one entry
    "XPinv":    (1, 0.13, 1),
    "XNinv":    (0.5, 0.13, 1),
    "XPncas":   (4, 1, 1),
    "XPbias":   (0.3, 20, 1),
    "XNcas":    (20, 0.6, 2),     # drawn as two fingers of 10 um
    "XPl":      (2, 0.5, 1),
    "XPc":      (12, 0.5, 2),
    "XNc":      (12, 0.6, 1),
    "XNl":      (24, 0.6, 2),
    "XNf":      (2, 0.6, 1),
    "XNs":      (0.5, 2, 1),
    "XPdet":    (0.3, 20, 1),
    "XNdet":    (1, 0.6, 1),
    "XNdd1":    (1, 0.6, 1),
    "XNdd2":    (1, 0.6, 1),
    "XNhold":   (12, 0.6, 1),
    "XPo":      (8, 0.5, 1),
    "XPoc":     (16, 0.5, 2),
    "XNoc":     (8, 0.6, 1),
    "XNo":      (8, 0.6, 1),
    "XNeac":    (4, 0.6, 1),
    "XNea":     (4, 0.6, 1),
    "XPm":      (4, 0.5, 1),
    "XPmc":     (4, 0.5, 1),
    "XNm":      (8, 0.6, 1),
}

# MIM side (um), square
CAP = {"XChold": 6, "XCncas": 12, "XCcas": 12, "XCdet": 5}

KIND = {"M": "nmosHV", "N": "nmosHV", "P": "pmosHV"}

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("rt_channel")

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "ThickGateOx": 44, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
}


# ------------------------------------------------------------------------------
# Drawing primitives (um)
# ------------------------------------------------------------------------------

def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2, purpose=0):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(ly.layer(LAYERS[layer], purpose)).insert(box)


def pad(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, low, high):
    # Metal1 pads always sit on a wire; upper pads are 0.39 um so a lone one meets the minimum area
    for level in range(low, high):
        pad(f"Via{level}", x, y, 0.19)
    for level in range(low, high + 1):
        pad(f"Metal{level}", x, y, 0.29 if level == 1 else 0.39)


def hwire(layer, x1, x2, y, width=0.3):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.3):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def label(layer, text, x, y, size=0.4):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, purpose=2)
    top.shapes(ly.layer(LAYERS[layer], 25)).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))


def pcell(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    drawn = cell.pcell_parameters_by_name()
    for key, value in params.items():
        if str(drawn[key]) != str(value):
            raise RuntimeError(f"{name}: {key} is {drawn[key]}, wanted {value}")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
    return cell


def tap(kind, x, y, width, length):
    pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y)


def width_of(name):
    w, l, ng = SIZE[name]
    return ng * (l + 0.38) + 0.3


def height_of(name):
    w, l, ng = SIZE[name]
    return w / ng


class Mos:
    """One PCell transistor: source/drain strip centres and gate finger centres, in um."""

    def __init__(self, name, x, y, top_at=None, kind=None):
        w, l, ng = SIZE[name]
        kind = kind or KIND[name[1]]
        if top_at is not None:
            y = top_at - w / ng
        self.cell = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)
        self.l, self.ng = l, ng
        self.pitch = l + 0.38
        self.x0, self.y0, self.y1 = x, y, y + w / ng
        self.x1 = x + ng * self.pitch + 0.3
        self.strips = [x + 0.15 + i * self.pitch for i in range(ng + 1)]
        self.fingers = [x + 0.34 + i * self.pitch + l / 2 for i in range(ng)]
        drawn = sorted({s.bbox().center().x for s in self.cell.shapes(ly.layer(8, 0)).each()})
        if [nm(v - x) for v in self.strips] != drawn:
            raise RuntimeError(f"{name}: strips differ from the PCell's")

    def gate(self, side, x_from=None, x_to=None):
        """Poly strap over every finger end, with a contact per finger and a Metal1 bar."""
        y = self.y1 + 0.34 if side == "top" else self.y0 - 0.34
        left = self.x0 + 0.34
        right = self.fingers[-1] + self.l / 2
        rect("GatPoly", left, y - 0.16, right, y + 0.16)
        for x in self.fingers:
            pad("Cont", x, y, 0.16)
        rect("Metal1", left if x_from is None else x_from, y - 0.13, right if x_to is None else x_to, y + 0.13)
        return y

    def side_gate(self, side="top"):
        """A single thin finger's strap run out to the left, contacted beside the device."""
        y = self.y1 + 0.34 if side == "top" else self.y0 - 0.34
        rect("GatPoly", self.x0 - 0.55, y - 0.16, self.fingers[0] + self.l / 2, y + 0.16)
        pad("Cont", self.x0 - 0.3, y, 0.16)
        pad("Metal1", self.x0 - 0.3, y, 0.31)
        return self.x0 - 0.3, y

    def end_gate(self, side):
        """Poly strap contacted beyond both ends only, Metal2 between the contacts, so strips can cross it."""
        y = self.y1 + 0.34 if side == "top" else self.y0 - 0.34
        left, right = self.x0 - 0.45, self.x1 + 0.45
        rect("GatPoly", left - 0.2, y - 0.16, right + 0.2, y + 0.16)
        for x in (left, right):
            pad("Cont", x, y, 0.16)
            pad("Metal1", x, y, 0.31)
            via(x, y, 1, 2)
        hwire("Metal2", left, right, y, width=0.39)
        return y

    def run(self, index, y):
        """Extend a strip's Metal1 to y."""
        x = self.strips[index]
        rect("Metal1", x - 0.08, min(self.y0, y), x + 0.08, max(self.y1, y))

    def down(self, indices, y, high=2):
        for index in indices:
            via(self.strips[index], y, 1, high)


def link(x, y1, y2, low1=1, low2=1):
    """Metal3 column between two points, with via stacks down to the given metals."""
    via(x, y1, low1, 3)
    via(x, y2, low2, 3)
    vwire("Metal3", x, y1, y2)


# ------------------------------------------------------------------------------
# Floor plan (um): two NMOS rows, a tap row, two PMOS rows, from the bottom
# ------------------------------------------------------------------------------

LOWER_N = ("XM2", "XNl", "XNo", "XNhold", "XNm", "XNcas")
UPPER_N = ("XNc", "XNoc", "XNf", "XNeac")

PORT_X = 1.0               # in and bus ports
SW_X = 3.0                 # M1 and M2
ROW_GAP = 1.2              # between stacked devices that share a strip
YA = 4.5                   # lower NMOS row
YA_TOP = YA + max(map(height_of, LOWER_N)) + ROW_GAP + max(map(height_of, UPPER_N))
TAP_AB = YA_TOP + 1.65     # substrate tap row between the bands
YB = YA_TOP + 4.3          # lower PMOS row
# A cascode's own well and tap, then the well spacing, before the next PMOS
WELL_GAP = 0.7 + 1.0 + 0.62 + 1.8 + 0.62
YB_TOP = YB + max(height_of("XPg1") + 1.0 + height_of("XPg1c"),
                  height_of("XPoc") + WELL_GAP + height_of("XPo"),
                  height_of("XPc") + WELL_GAP + height_of("XPl"))

# Metal2 tracks below the lower NMOS row, beside the tap row and above the upper PMOS row
BOT = [1.75, 2.35, 2.95, 3.55]
NOFF_T, SWB_T, VMREF_T, OUT_T = YA_TOP + 0.95, YA_TOP + 1.55, YA_TOP + 2.75, YA_TOP + 3.35
VSS_T = TAP_AB + 0.5
TOP = [YB_TOP + 0.95 + 0.6 * k for k in range(4)]

DRV_X = 27.6               # G2 pull-downs and the hold delay
G2_X = 26.9                # Metal3 spine of g2
LS_X = 42.0                # level shifter: bias, then the two latch halves
HALF = 11.0                # pitch of the latch halves
HALF_X = [LS_X + 3.0, LS_X + 3.0 + HALF]
RIGHT_X = HALF_X[1] + HALF + 1.0
INV_X = RIGHT_X + 13.0     # thin-oxide inverter, outside the thick-oxide marker
TOP_TAP = YB_TOP + 5.6     # well tap row
WIDTH = INV_X + 3.0


# ------------------------------------------------------------------------------
# Stacked switch: M2 below M1, mid between them
# ------------------------------------------------------------------------------

xm2 = Mos("XM2", SW_X, YA)
xm1 = Mos("XM1", SW_X, xm2.y1 + ROW_GAP)
xnassist = Mos("XNassist", xm1.x1 + 1.0, xm1.y0)
in_bar = xnassist.gate("top")


# mid: even strips of both, and the assist's outer strips, on one wide bar
mid_low, mid_high = xm2.y1 + 0.22, xm1.y0 - 0.22
mid_y = (mid_low + mid_high) / 2
rect("Metal1", xm2.strips[0] - 0.08, mid_low, xnassist.strips[2] + 0.08, mid_high)
for index in range(0, xm2.ng + 1, 2):
    xm2.run(index, mid_low + 0.1)
    xm1.run(index, mid_high - 0.1)
for index in (0, 2):
    xnassist.run(index, mid_high - 0.1)

# bus and in: the odd strips run out over the gate straps onto bars beyond them,
# so that no bus or in wire crosses a mid strip
g2_bar = xm2.end_gate("bottom")
g1_bar = xm1.end_gate("top")
for device, name, sign, right in ((xm2, "bus", -1, xm2.strips[-2] + 0.3),
                                  (xm1, "in", 1, xnassist.fingers[0] + 0.145)):
    edge = device.y0 if sign < 0 else device.y1
    near, far = edge + sign * 0.75, edge + sign * 1.45
    bar_y = (near + far) / 2
    rect("Metal1", PORT_X - 0.5, near, right, far)
    rect("Metal2", PORT_X - 0.5, edge + sign * 0.8, device.strips[-2] + 0.3, far)
    for index in range(1, device.ng + 1, 2):
        device.run(index, bar_y)
        via(device.strips[index], bar_y, 1, 2)
    via(PORT_X, bar_y, 1, 3)
    rect("Metal3", PORT_X - 0.5, bar_y - 0.7, PORT_X + 0.5, bar_y + 0.7)
    label("Metal3", name, PORT_X, bar_y)

# the assist's gate onto the in bar
rect("Metal1", xnassist.fingers[0] - 0.145, in_bar, xnassist.fingers[0] + 0.145, xm1.y1 + 1.1)


# ------------------------------------------------------------------------------
# G1 and G2 pull-ups over the switch, with their parking devices below
# ------------------------------------------------------------------------------

xpg1 = Mos("XPg1", SW_X + 1.0, YB)
xpg1c = Mos("XPg1c", xpg1.x0, 0, top_at=YB_TOP)
xnx1 = Mos("XNx1", xpg1.x0, 0, top_at=YA_TOP)
xpg1dn = Mos("XPg1dn", xpg1c.x1 + 1.0, 0, top_at=YB_TOP)
xpkeep = Mos("XPkeep", xpg1dn.x1 + 1.0, 0, top_at=YB_TOP)
xpg2 = Mos("XPg2", xpkeep.x1 + 1.0, YB)
xpg2c = Mos("XPg2c", xpg2.x0, 0, top_at=YB_TOP)
xnx2 = Mos("XNx2", xpg2.x0, 0, top_at=YA_TOP)

x_vias = xnx1.y0 + 0.2
vmid_track = YA_TOP - 0.22
g_tracks = YB_TOP - 5.0
for pull, cascode, park in ((xpg1, xpg1c, xnx1), (xpg2, xpg2c, xnx2)):
    # x1 or x2 on a bar between the pull-up and its cascode
    low, high = pull.y1 + 0.22, cascode.y0 - 0.22
    rect("Metal1", cascode.strips[0] - 0.08, low, cascode.strips[4] + 0.08, high)
    for index in (0, 2):
        pull.run(index, low + 0.1)
    for index in (0, 2, 4):
        cascode.run(index, high - 0.1)
    link(park.strips[0], x_vias, (low + high) / 2)

    # swb on both gates
    swb_x = park.x0 + 1.7
    pull.gate("bottom")
    park.gate("top", x_to=swb_x + 0.15)
    link(swb_x, YA_TOP + 0.34, YB - 0.34)
    via(swb_x, SWB_T, 2, 3)

    cascode.gate("top")
    pull.down((1,), YB + 5.0)
    park.down((1,), vmid_track)
    rect("Metal1", cascode.fingers[1] - 0.145, cascode.y1 + 0.34, cascode.fingers[1] + 0.145, TOP[1])
    via(cascode.fingers[1], TOP[1], 1, 2)

# vddh of both pull-ups, up to the well tap row
hwire("Metal2", xpg1.strips[1], xpg2.strips[1], YB + 5.0)
VDDH_X = (xpkeep.x0 + xpkeep.x1) / 2 - 2.0

# g1 from M1's bar to the cascode and the slow pull-down
G1_X = (xpg1c.strips[3] + xpg1c.strips[4]) / 2
xpg1c.down((1, 3), g_tracks)
xpg1dn.down((0,), g_tracks)
hwire("Metal2", xpg1c.strips[1], xpg1dn.strips[0], g_tracks, width=0.39)
link(G1_X, g1_bar, g_tracks, 2, 2)

# vmid: parking sources, the assist, the slow pull-down and the keeper
hwire("Metal2", xnx1.strips[1], xnassist.strips[1], vmid_track)
link(xnassist.strips[1], xnassist.y1 - 0.5, vmid_track, 1, 2)
upper_vmid = YB_TOP - 0.15
xpg1dn.down((1,), upper_vmid)
xpkeep.down((0,), upper_vmid)
for index in (0, 1):
    xpkeep.run(index, xpkeep.y0 - 0.3)
hwire("Metal2", xpg1dn.strips[1], xpkeep.strips[0], upper_vmid)
VMID_X = (xpg1dn.strips[1] + xpkeep.strips[0]) / 2
link(VMID_X, vmid_track, upper_vmid, 2, 2)
label("Metal2", "vmid", 15.0, vmid_track, size=0.28)

# mid up to the keeper
link(xpkeep.strips[1], mid_y, upper_vmid)

# g2: the slow pull-down and keeper gates, the G2 cascode, M2's bar, the spine
xpg1dn.gate("top", x_to=xpkeep.x0 + 0.5)
xpkeep.gate("top")
rect("Metal1", xpkeep.x1 - 0.6, YB_TOP + 0.34, xpkeep.x1 - 0.31, TOP[0])
via(xpkeep.x1 - 0.455, TOP[0], 1, 2)
hwire("Metal2", xpkeep.x1 - 0.455, G2_X, TOP[0])
xpg2c.down((1, 3), g_tracks)
hwire("Metal2", xpg2c.strips[1], G2_X, g_tracks, width=0.39)
via(G2_X, g_tracks, 2, 3)
hwire("Metal2", xm2.x1 + 0.45, G2_X, g2_bar)
via(G2_X, g2_bar, 2, 3)
via(G2_X, TOP[0], 2, 3)
vwire("Metal3", G2_X, g2_bar, TOP[0])

# vmref on both cascode bars, down to the tap row
hwire("Metal2", xpg1c.fingers[1], xpg2c.fingers[1], TOP[1])
VMREF_X = G2_X - 0.6
hwire("Metal2", xpg2c.fingers[1], VMREF_X, TOP[1])
link(VMREF_X, VMREF_T, TOP[1], 2, 2)


# ------------------------------------------------------------------------------
# G2 pull-downs and the delay of the strong one
# ------------------------------------------------------------------------------

xng2c = Mos("XNg2c", DRV_X, 0, top_at=YA_TOP)
xng2hc = Mos("XNg2hc", xng2c.x1 + 0.7, 0, top_at=YA_TOP)
xng2 = Mos("XNg2", xng2c.x0, 0, top_at=xng2c.y0 - ROW_GAP)
xng2h = Mos("XNg2h", xng2hc.x0, 0, top_at=xng2hc.y0 - ROW_GAP)
xng2.run(0, xng2c.y0)
xng2h.run(0, xng2hc.y0)

xphd2 = Mos("XPhd2", DRV_X + 0.4, YB)
for index in (0, 1):
    xphd2.run(index, xphd2.y1 + 0.3)
xnhd2 = Mos("XNhd2", xphd2.strips[1] - 1.13, 0, top_at=YA_TOP)
xnhd1 = Mos("XNhd1", xnhd2.x1 + 0.7, 0, top_at=YA_TOP)
xphd1 = Mos("XPhd1", xnhd1.strips[1] - 1.03, YB)

# g2 from both cascodes to the spine
xng2c.down((1,), YA_TOP - 0.25)
xng2hc.down((1,), YA_TOP - 0.25)
hwire("Metal2", G2_X, xng2hc.strips[1], YA_TOP - 0.25)
via(G2_X, YA_TOP - 0.25, 2, 3)

# vmref on the cascode gates and the delay's sources
vmref_bar = xng2c.gate("top", x_to=xng2hc.x0 + 0.5)
xng2hc.gate("top")
link(xng2hc.fingers[0] - 0.1, vmref_bar, VMREF_T, 1, 2)
xphd1.run(0, YB + 2.0)
xphd1.down((0,), YB + 2.0)
hwire("Metal2", xphd2.strips[0], xphd1.strips[0], YB + 2.0)
link(xphd2.strips[0], VMREF_T, YB + 2.0, 2, 2)
via(xphd2.strips[0], YB + 0.15, 1, 3)
hwire("Metal2", VMREF_X, xphd2.strips[0], VMREF_T)

# vss of the four pull-downs and delay NMOS, one column to both tap rows
VSS_DRV = xnhd2.x0 - 0.8
for device in (xnhd2, xnhd1):
    device.run(0, YA_TOP - 2.7)
rect("Metal1", VSS_DRV - 0.145, YA_TOP - 2.85, xnhd1.strips[0] + 0.08, YA_TOP - 2.55)
via(VSS_DRV, YA_TOP - 2.7, 1, 3)
xng2h.down((1,), xng2h.y0 + 1.5)
hwire("Metal2", xng2h.strips[1], VSS_DRV, xng2h.y0 + 1.5)
via(VSS_DRV, xng2h.y0 + 1.5, 2, 3)
xng2.down((1,), xng2.y0 + 0.25)
hwire("Metal2", xng2.strips[1], VSS_DRV, xng2.y0 + 0.25)
via(VSS_DRV, xng2.y0 + 0.25, 2, 3)
link(VSS_DRV, YA + 0.25, VSS_T, 2, 1)

# noff on the weak pull-down and the first delay inverter
noff_low = xng2.gate("bottom", x_to=xng2.fingers[0] + 0.45)
NOFF_X = xng2.fingers[0] - 0.3
link(NOFF_X, noff_low, NOFF_T, 1, 2)
NOFF_GATE = xnhd1.x0 + 0.45
xnhd1.gate("top", x_from=xnhd1.x0 + 0.2)
xphd1.gate("bottom", x_from=xnhd1.x0 + 0.2)
link(NOFF_GATE, YA_TOP + 0.34, YB - 0.34)
via(NOFF_GATE, NOFF_T, 2, 3)

# offb between the inverters
xnhd2.gate("top", x_from=xnhd2.x0 + 0.3)
xphd2.gate("bottom", x_from=xphd2.x0 + 0.45)
OFFB_GATE = xnhd2.strips[1] - 0.68
link(OFFB_GATE, YA_TOP + 0.34, YB - 0.34)
link(xnhd1.strips[1], YA_TOP - 0.5, YB + 0.5)
hwire("Metal2", OFFB_GATE, xnhd1.strips[1], OUT_T)
via(OFFB_GATE, OUT_T, 2, 3)
via(xnhd1.strips[1], OUT_T, 2, 3)

# hold: the second inverter's output, the strong pull-down's gate and the MIM
hold_low = xng2h.gate("bottom", x_to=xng2h.fingers[0] + 0.3)
HOLD_X = xnhd2.strips[1]
via(xng2h.fingers[0], hold_low, 1, 2)
hwire("Metal2", xng2h.fingers[0], HOLD_X, hold_low)
link(HOLD_X, hold_low, YB + 0.15, 2, 1)
via(HOLD_X, YA_TOP - 0.5, 1, 3)


# ------------------------------------------------------------------------------
# Level shifter: cascode bias
# ------------------------------------------------------------------------------

# XNcas is a diode: its middle strip runs down onto the gate bar
xncas = Mos("XNcas", LS_X, YA)
vcas_low = xncas.gate("bottom")
xncas.run(1, vcas_low)
xncas.down((0, 2), YA + 0.25)
rect("Metal1", xncas.fingers[0], vcas_low, xncas.fingers[0] + 0.29, BOT[2])
via(xncas.fingers[0] + 0.145, BOT[2], 1, 2)

# XPncas is a diode on vncas, its source runs up to the latch's vddh track
xpncas = Mos("XPncas", LS_X - 1.3, YB)
vncas_low = xpncas.gate("bottom", x_from=xpncas.strips[0] - 0.08)
xpncas.run(0, vncas_low)
xpncas.run(1, YB_TOP - 1.0)
xpncas.down((1,), YB_TOP - 1.0)

# XPdet over XPbias, sharing the vss gate bar; sources on vncas at the left
bias_y = YB_TOP + 3.5
xpbias = Mos("XPbias", HALF_X[0], bias_y)
xpdet = Mos("XPdet", HALF_X[0] + 1.0, bias_y + height_of("XPbias") + 0.68)
bias_bar = xpbias.gate("top", x_from=xpdet.strips[0] + 0.35)
xpdet.gate("bottom", x_from=xpdet.strips[0] + 0.35)
xpbias.run(0, bias_bar)
xpdet.run(0, bias_bar)
rect("Metal1", xpbias.strips[0] - 0.08, bias_bar - 0.13, xpdet.strips[0] + 0.08, bias_bar + 0.13)

# vncas: the bias sources, XPncas, the latch cascode bar below
VNCAS_X = xpbias.strips[0]
link(VNCAS_X, YB + 3.0, bias_bar, 2, 1)
xpncas.down((0,), YB + 3.0)
hwire("Metal2", xpncas.strips[0], VNCAS_X, YB + 3.0)
VNCAS_LINK = xpncas.fingers[0]
link(VNCAS_LINK, YA_TOP + 0.34, vncas_low)


# ------------------------------------------------------------------------------
# Latch halves, drawn alike side by side
# ------------------------------------------------------------------------------

def latch_half(hx, input_track, h_track, other_track):
    """One half: latch branch, copy and output stage; its h on h_track, the other half's on other_track."""
    xnl = Mos("XNl", hx + 0.3, YA)
    xnc = Mos("XNc", xnl.strips[1] - 0.15, 0, top_at=YA_TOP)
    xns = Mos("XNs", hx + 3.6, YA)
    xnf = Mos("XNf", xns.x0, 0, top_at=YA_TOP)
    xno = Mos("XNo", hx + 7.3, YA)
    xnoc = Mos("XNoc", xno.x0, 0, top_at=YA_TOP)
    xnl.run(1, xnc.y0)
    xns.run(0, xnf.y0)
    xno.run(0, xnoc.y0)

    xpc = Mos("XPc", hx + 0.62, YB)
    xpoc = Mos("XPoc", hx + 5.72, YB)
    xpl = Mos("XPl", xpc.x0, 0, top_at=YB_TOP)
    xpo = Mos("XPo", xpoc.x0, 0, top_at=YB_TOP)

    # vss of the lower row
    xnl.down((0, 2), YA + 0.25)
    xns.down((1,), YA + 0.25)
    xno.down((1,), YA + 0.25)

    # gates below the lower row: the latch input, vcas, and the copy on the output pull-down
    low = xnl.gate("bottom")
    rect("Metal1", xnl.fingers[0] - 0.145, low, xnl.fingers[0] + 0.145, input_track)
    via(xnl.fingers[0], input_track, 1, 2)
    xns.gate("bottom", x_from=xns.x0 + 0.45)
    stub = xns.x1 - 0.7
    rect("Metal1", stub - 0.145, low, stub + 0.145, BOT[2])
    via(stub, BOT[2], 1, 2)
    xno.gate("bottom")
    xns.run(0, BOT[3])
    via(xns.strips[0], BOT[3], 1, 2)
    rect("Metal1", xno.fingers[0] - 0.145, BOT[3], xno.fingers[0] + 0.145, low)
    via(xno.fingers[0], BOT[3], 1, 2)
    hwire("Metal2", xns.strips[0], xno.fingers[0], BOT[3])

    # m: both cascode drains below, up to the PMOS cascode
    m_y = YA_TOP - 1.0
    xnc.down((1,), m_y)
    xnf.down((1,), m_y)
    hwire("Metal2", xpc.strips[1], xnf.strips[1], m_y)
    link(xpc.strips[1], m_y, YB + 3.0, 2, 1)

    # out or outb, from the NMOS cascode up to the PMOS one
    o_y = YA_TOP - 1.6
    xnoc.down((1,), o_y)
    hwire("Metal2", xpoc.strips[1], xnoc.strips[1], o_y)
    link(xpoc.strips[1], o_y, YB + 4.0, 2, 1)

    # PMOS cascodes in wells of their own, tied to their sources
    for device in (xpc, xpoc):
        device.gate("bottom", x_to=device.x1 + 0.5)
        well_tap = device.y1 + 0.7
        for index in (0, 2):
            device.run(index, device.y1 + 0.3)
        rect("Metal1", device.strips[0] - 0.08, device.y1 + 0.22, device.strips[2] + 0.08, well_tap + 0.5)
        tap("ntap1", (device.x0 + device.x1) / 2 - 0.5, well_tap, 1.0, 1.0)
        rect("NWell", device.x0 - 0.62, device.y0 - 0.62, device.x1 + 0.62, well_tap + 1.62)
    xpl.run(0, xpc.y1 + 1.0)
    xpo.run(0, xpoc.y1 + 1.0)

    # vddh of the latch and output PMOS
    xpl.down((1,), YB_TOP - 1.0)
    xpo.down((1,), YB_TOP - 1.0)

    # h up to its track; the latch PMOS takes the other half's h, the output PMOS this one's
    link(xpl.strips[0], YB_TOP - 1.7, h_track, 1, 2)
    for device, track in ((xpl, other_track), (xpo, h_track)):
        bar = device.gate("top")
        rect("Metal1", device.fingers[0] - 0.145, bar, device.fingers[0] + 0.145, track)
        via(device.fingers[0], track, 1, 2)

    return {"xnl": xnl, "xnc": xnc, "xns": xns, "xnf": xnf, "xno": xno, "xnoc": xnoc,
            "xpc": xpc, "xpoc": xpoc, "xpl": xpl, "xpo": xpo}


half_a = latch_half(HALF_X[0], BOT[0], TOP[0], TOP[1])
half_b = latch_half(HALF_X[1], BOT[1], TOP[1], TOP[0])

# vncas bar over every NMOS cascode, from XPncas's link; vcas bar under every PMOS cascode
for half in (half_a, half_b):
    for name in ("xnc", "xnf", "xnoc"):
        half[name].gate("top")
rect("Metal1", VNCAS_LINK - 0.145, YA_TOP + 0.21, half_b["xnoc"].fingers[0] + 0.3, YA_TOP + 0.47)
VCAS_X = HALF_X[0] + 0.6
rect("Metal1", VCAS_X - 0.145, YB - 0.47, half_b["xpoc"].x1 + 0.5, YB - 0.21)
link(VCAS_X, BOT[2], YB - 0.34, 2, 1)

# ha and hb across both halves, and the latch's vddh
hwire("Metal2", half_a["xpl"].strips[0], half_b["xpl"].fingers[0], TOP[0])
hwire("Metal2", half_a["xpl"].fingers[0], half_b["xpo"].fingers[0], TOP[1])
hwire("Metal2", xpncas.strips[1], half_b["xpo"].strips[1], YB_TOP - 1.0)

# vcas below the lower row, from XNcas to both copies
hwire("Metal2", xncas.fingers[0] + 0.145, half_b["xns"].x1 - 0.7, BOT[2])

# outbh is swb: down to the gates of the G1 and G2 pull-ups
SWB_X = half_b["xpoc"].strips[2]
half_b["xpoc"].down((2,), YB + 1.0, 3)
link(SWB_X, SWB_T, YB + 1.0, 2, 3)
hwire("Metal2", xnx1.x0 + 1.7, SWB_X, SWB_T)

# out to the off-level PMOS's gate
OUT_X = half_a["xpoc"].strips[1]
via(OUT_X, OUT_T, 2, 3)


# ------------------------------------------------------------------------------
# Level shifter: off level, vddl detector, edge assist, beside half b
# ------------------------------------------------------------------------------

xnm = Mos("XNm", RIGHT_X, YA)
xnhold = Mos("XNhold", xnm.x1 + 0.7, YA)
xndd2 = Mos("XNdd2", xnhold.x1 + 0.7, YA)
xndd1 = Mos("XNdd1", xndd2.x0, xndd2.y1 + ROW_GAP)
xndet = Mos("XNdet", xndd2.x1 + 0.7, YA)
xnea = Mos("XNea", xndet.x1 + 0.7, YA)
xneac = Mos("XNeac", xnea.x0, 0, top_at=YA_TOP)
xpm = Mos("XPm", xnm.strips[0] - 1.03, YB)
xpmc = Mos("XPmc", xpm.x0, 0, top_at=YB_TOP)
for device in (xnm, xnhold, xndd2, xndet, xnea):
    device.down((1,), YA + 0.25)

# cb on the off-level pull-down
xnm.gate("bottom")
rect("Metal1", xnm.fingers[0] - 0.145, BOT[3], xnm.fingers[0] + 0.145, YA - 0.34)
via(xnm.fingers[0], BOT[3], 1, 2)
hwire("Metal2", half_b["xno"].fingers[0], xnm.fingers[0], BOT[3])

# outbm is noff: XNm and XPmc drains, over to the G2 pull-down and the delay
NOFF_COL = xnm.strips[0]
link(NOFF_COL, YA + 7.5, YB_TOP - 2.0)
via(NOFF_COL, NOFF_T, 2, 3)
hwire("Metal2", NOFF_X, NOFF_COL, NOFF_T)

# qm between the off-level PMOS, out on the lower gate, vss on the upper
xpm.run(0, xpmc.y0)
out_bar = xpm.gate("bottom")
rect("Metal1", xpm.fingers[0] - 0.145, OUT_T, xpm.fingers[0] + 0.145, out_bar)
via(xpm.fingers[0], OUT_T, 1, 2)
hwire("Metal2", OUT_X, xpm.fingers[0], OUT_T)
VMREF_M = xpm.x1 + 0.7
xpm.down((1,), YB + 2.0)
hwire("Metal2", xpm.strips[1], VMREF_M, YB + 2.0)
link(VMREF_M, VMREF_T, YB + 2.0, 2, 2)
hwire("Metal2", xphd2.strips[0], VMREF_M, VMREF_T)
label("Metal2", "vmref", VMREF_M - 2.0, VMREF_T, size=0.28)

VSS_TOP = VMREF_M + 0.8
vss_bar = xpmc.gate("top")
rect("Metal1", xpmc.fingers[0] - 0.145, vss_bar, xpmc.fingers[0] + 0.145, TOP[2])
via(xpmc.fingers[0], TOP[2], 1, 2)
BIAS_VSS = xpbias.x1 + 0.42
rect("Metal1", BIAS_VSS - 0.145, TOP[2], BIAS_VSS + 0.145, bias_bar)
via(BIAS_VSS, TOP[2], 1, 2)
hwire("Metal2", BIAS_VSS, VSS_TOP, TOP[2])
link(VSS_TOP, VSS_T, TOP[2], 2, 2)

# lb to the hold device, in the gap between the NMOS rows
LB_Y = YA + max(map(height_of, LOWER_N)) + ROW_GAP / 2
xnhold.run(0, LB_Y)
xnhold.down((0,), LB_Y)
via(half_b["xnl"].strips[1], LB_Y, 1, 2)
hwire("Metal2", half_b["xnl"].strips[1], xnhold.strips[0], LB_Y)

# det: the hold device's gate, the diodes, the detector NMOS and PMOS, the MIM
xnhold.gate("bottom")
rect("Metal1", xnhold.fingers[0] - 0.145, BOT[3], xnhold.fingers[0] + 0.145, YA - 0.34)
via(xnhold.fingers[0], BOT[3], 1, 2)
detd_bar = xndd2.gate("bottom", x_from=xndd2.strips[0] - 0.08)
xndd2.run(0, detd_bar)
xndd2.run(0, xndd1.y0)
det_bar = xndd1.gate("top", x_to=xndd1.strips[1] + 0.08)
xndd1.run(1, det_bar)
DET_Y = xndd1.y0 + 0.5
xndd1.down((1,), DET_Y)
xndet.gate("bottom", x_from=xndet.x0 + 0.45)
xndet.run(0, BOT[3])
xndet.run(0, DET_Y)
via(xndet.strips[0], BOT[3], 1, 2)
hwire("Metal2", xnhold.fingers[0], xndet.strips[0], BOT[3])
hwire("Metal2", xndd1.strips[1], xndet.strips[0], DET_Y)
DET_X = xndet.strips[0]
det_top = xpdet.y0 + 0.15
xpdet.down((1,), det_top)
hwire("Metal2", xpdet.strips[1], DET_X, det_top)
link(DET_X, DET_Y, det_top, 1, 2)

# vddl on the detector's gate
VDDL_STUB = xndet.fingers[0] + 0.1
rect("Metal1", VDDL_STUB - 0.145, BOT[2], VDDL_STUB + 0.145, YA - 0.34)
via(VDDL_STUB, BOT[2], 1, 2)

# edge assist: outbe between the pair, outb on the upper gate and drain, in on the lower
xnea.run(0, xneac.y0)
outb_bar = xneac.gate("top", x_to=xneac.strips[1] + 0.08)
xneac.run(1, outb_bar)
xneac.down((1,), YA_TOP - 1.6)
hwire("Metal2", half_b["xnoc"].strips[1], xneac.strips[1], YA_TOP - 1.6)
xnea.gate("bottom")
rect("Metal1", xnea.fingers[0] - 0.145, BOT[0], xnea.fingers[0] + 0.145, YA - 0.34)
via(xnea.fingers[0], BOT[0], 1, 2)

# vcas from the bias PMOS down to the PMOS cascode bar
VCAS_TOP = xpbias.strips[1]
xpbias.down((1,), xpbias.y0 + 0.15, 3)
xpbias.run(1, xpbias.y0 - 0.3)
xpdet.run(1, xpdet.y1 + 0.3)
rect("Metal1", VCAS_X - 0.145, YB - 0.47, VCAS_TOP + 0.145, YB - 0.21)
link(VCAS_TOP, YB - 0.34, xpbias.y0 + 0.15)


# ------------------------------------------------------------------------------
# Thin-oxide inverter of the level shifter's input
# ------------------------------------------------------------------------------

xninv = Mos("XNinv", INV_X, YA, kind="nmos")
xpinv = Mos("XPinv", INV_X, YA + 3.0, kind="pmos")
finger = xninv.fingers[0]
rect("GatPoly", finger - 0.065, xninv.y1, finger + 0.065, xpinv.y0)
rect("GatPoly", INV_X - 0.7, YA + 1.6, finger + 0.065, YA + 1.92)
IN_X = INV_X - 0.45
pad("Cont", IN_X, YA + 1.76, 0.16)
rect("Metal1", IN_X - 0.145, BOT[0], IN_X + 0.145, YA + 1.91)
via(IN_X, BOT[0], 1, 2)
hwire("Metal2", half_a["xnl"].fingers[0], IN_X, BOT[0])
label("Metal2", "on", IN_X - 2.0, BOT[0], size=0.28)

# inb to half b's input pull-down
rect("Metal1", xninv.strips[1] - 0.08, xninv.y1, xninv.strips[1] + 0.08, xpinv.y0)
xninv.run(1, BOT[1])
via(xninv.strips[1], BOT[1], 1, 2)
hwire("Metal2", half_b["xnl"].fingers[0], xninv.strips[1], BOT[1])
xninv.down((0,), YA + 0.25)

# vddl: the PMOS source and its well
VDDL_TAP = xpinv.y1 + 0.9
tap("ntap1", INV_X - 0.35, VDDL_TAP, 1.0, 1.0)
xpinv.run(0, VDDL_TAP + 0.5)
rect("NWell", INV_X - 0.97, xpinv.y0 - 0.31, INV_X + 1.27, VDDL_TAP + 1.62)
VDDL_X = INV_X + 2.0
via(INV_X + 0.15, VDDL_TAP + 0.5, 1, 2)
hwire("Metal2", INV_X + 0.15, VDDL_X, VDDL_TAP + 0.5)
link(VDDL_X, BOT[2], VDDL_TAP + 0.5, 2, 2)
hwire("Metal2", VDDL_STUB, VDDL_X, BOT[2])
label("Metal3", "vddl", VDDL_X, YA + 2.0, size=0.28)


# ------------------------------------------------------------------------------
# MIM capacitors: top plates up from a via stack, bottom plates on a Metal5 tab
# ------------------------------------------------------------------------------

def mim(name, x, y):
    side = CAP[name]
    pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)


def top_plate(x, y, low, strap):
    """Via stack from Metal{low} to TopMetal1 at (x, y), with a TopMetal1 strap to the plate."""
    pcell("via_stack", {"b_layer": f"Metal{low}", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 2, "vt1_rows": 2}, x, y)
    rect("TopMetal1", *strap)


def bottom_plate(x, y, low, tab):
    pcell("via_stack", {"b_layer": f"Metal{low}", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, x, y)
    rect("Metal5", *tab)


# hold over the delay's corner, bottom plate on vss
HOLD_CAP = (DRV_X + 0.4, YA + 1.5)
mim("XChold", *HOLD_CAP)
vwire("Metal3", HOLD_X, 14.5, hold_low)
top_plate(HOLD_X, 14.5, 3, (HOLD_CAP[0] + 4.0, HOLD_CAP[1] + 4.0, HOLD_X + 1.05, 15.55))
bottom_plate(DRV_X + 1.1, YA + 0.25, 2, (DRV_X + 0.6, YA - 0.3, DRV_X + 1.6, HOLD_CAP[1]))

# vcas and vncas side by side over the latch's lower row, bottom plates on vss
CAS_Y = YA + 0.5
mim("XCcas", HALF_X[0], CAS_Y)
mim("XCncas", HALF_X[0] + 13.0, CAS_Y)
cas_top = CAS_Y + CAP["XCcas"]
top_plate(VCAS_X, cas_top + 2.5, 3, (VCAS_X - 1.05, cas_top - 2.0, VCAS_X + 1.05, cas_top + 3.55))
VNCAS_CAP_X = HALF_X[0] + 15.0
via(VNCAS_CAP_X, YA_TOP + 0.34, 1, 3)
vwire("Metal3", VNCAS_CAP_X, cas_top + 2.5, YA_TOP + 0.34)
top_plate(VNCAS_CAP_X, cas_top + 2.5, 3, (VNCAS_CAP_X - 1.05, cas_top - 2.0, VNCAS_CAP_X + 1.05, cas_top + 3.55))
bottom_plate(HALF_X[0] - 1.0, YA + 0.25, 2, (HALF_X[0] - 1.4, YA - 0.3, HALF_X[0], CAS_Y + 0.3))

# det under vddh, beside the off-level PMOS
DET_CAP = (DET_X - 1.1, YB + 2.0)
mim("XCdet", *DET_CAP)
bottom_plate(DET_X, DET_CAP[1] + CAP["XCdet"] + 1.5, 3,
             (DET_X - 0.5, DET_CAP[1] + CAP["XCdet"], DET_X + 0.5, DET_CAP[1] + CAP["XCdet"] + 1.9))
RIGHT_TAP = VSS_TOP + 0.5
top_plate(RIGHT_TAP + 0.5, YB + 4.5, 1, (RIGHT_TAP - 0.55, YB + 3.45, DET_CAP[0] + 2.0, YB + 5.55))


# ------------------------------------------------------------------------------
# Substrate and well taps, vss and vddh
# ------------------------------------------------------------------------------

tap("ptap1", 0.2, 0.0, WIDTH - 0.4, 1.0)
tap("ptap1", 0.2, TAP_AB, WIDTH - 0.4, 1.0)
label("Metal1", "vss", 10.0, 0.5)
hwire("Metal2", 0.5, WIDTH - 0.5, VSS_T)
for x in (2.0, 10.0, 18.0, 25.5, 38.0, 50.0, 60.0, 67.0, 78.0):
    via(x, VSS_T, 1, 2)

# vss under the lower NMOS row, down to the bottom tap row
hwire("Metal2", DRV_X + 0.5, xninv.strips[0], YA + 0.25)
for x in (39.5, 66.7, INV_X - 1.4):
    link(x, 0.5, YA + 0.25, 1, 2)

tap("ntap1", 1.0, TOP_TAP, WIDTH - 2.0, 1.0)
label("Metal1", "vddh", 10.0, TOP_TAP + 0.5)

# well taps at both ends of the PMOS band and one over the delay
tap("ntap1", 1.0, YB, 1.0, YB_TOP - YB)
rect("Metal1", 1.1, YB_TOP - 0.5, 1.9, TOP_TAP + 0.5)
tap("ntap1", RIGHT_TAP, YB, 1.0, YB_TOP - YB)
rect("Metal1", RIGHT_TAP + 0.1, YB_TOP - 0.5, RIGHT_TAP + 0.9, TOP_TAP + 0.5)
DELAY_TAP = YB + 3.2
tap("ntap1", DRV_X + 0.4, DELAY_TAP, 10.0, 1.0)
link(DRV_X + 3.4, DELAY_TAP + 0.5, TOP_TAP + 0.5)

# vddh of the pull-ups and of the latch
link(VDDH_X, YB + 5.0, TOP_TAP + 0.5, 2, 1)
link(xpncas.strips[1], YB_TOP - 1.0, TOP_TAP + 0.5)


# ------------------------------------------------------------------------------
# Wells, implant and thick oxide
# ------------------------------------------------------------------------------

ISLAND_CLEAR = YB + max(height_of("XPoc"), height_of("XPc")) + WELL_GAP - 0.62
rect("NWell", 0.38, YB - 0.62, LS_X + 1.0, TOP_TAP + 1.62)
rect("NWell", LS_X + 1.0, ISLAND_CLEAR, WIDTH - 0.38, TOP_TAP + 1.62)
rect("NWell", xpm.x0 - 0.62, YB - 0.62, RIGHT_TAP + 1.62, ISLAND_CLEAR)
for pull, cascode in ((xpg1, xpg1c), (xpg2, xpg2c), (xpbias, xpdet)):
    rect("pSD", pull.x0 - 0.18, pull.y0 - 0.4, max(pull.x1, cascode.x1) + 0.18, cascode.y1 + 0.4)
rect("ThickGateOx", -0.5, -0.7, INV_X - 1.5, TOP_TAP + 2.3)
rect("ThickGateOx", INV_X - 1.5, VDDL_TAP + 3.0, WIDTH + 0.5, TOP_TAP + 2.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
print(f"wrote {OUTPUT}")
