# ==============================================================================
# rt_vmid.py  layout of the rein-tap mid-rail generator
# ==============================================================================

from drawing import Sheet, new_layout, write

OUTPUT = "build/layout/rt_vmid.gds"

ly = new_layout()
sheet = Sheet(ly, "rt_vmid")
rect, via, hwire, vwire, label, pcell, tap = (
    sheet.rect, sheet.via, sheet.hwire, sheet.vwire, sheet.label, sheet.pcell, sheet.tap)
Mos = sheet.mos

# ------------------------------------------------------------------------------
# Floor plan (um): a band of XC5, XC6 and the devices under the 2 x 2 MIM grid
# ------------------------------------------------------------------------------

GAP = 2.0                  # between MIMs: their Metal5 bottom plates reach 0.6 um past
                           # them, so vddh and vss plates are 0.8 um apart, over the
                           # 0.6 um that lines wider than 10 um need (M5.f)
BIG, MID, SMALL = 70.0, 35.0, 22.0
XC5_AT = (1.0, 1.0)
GRID_X, GRID_Y = 1.0, XC5_AT[1] + MID + GAP
XC6_AT = (GRID_X + 2 * BIG + GAP - SMALL, 14.0)
COLUMN = (GRID_X, GRID_X + BIG + GAP)
ROW = (GRID_Y, GRID_Y + BIG + GAP)

RAIL_VSS = 0.0             # substrate tap row under the devices
RES_X = 40.0               # ladder slot 0, a dummy
RES_Y = 3.5                # bottom of the segment bodies
RES_PITCH = 0.9
UNIT_L = 7.5

# 27 XRtop units (A) and 33 XRbot units (B) spread evenly; centroids 0.1 slot apart
ORDER = "BABABABABABBABABABABBABABABABABBABABABABBABABABABABBABABABAB"

FOLLOW_Y = 15.5            # XPrep and XPfol
MIRROR_Y = 24.7            # XPmd and XPmo
WELL_TIE = 4.9             # from a PMOS row to its well tap row, outside the oxide

VDDH_STACK = (70.0, 31.0)  # Metal2 to XC1's bottom plate
VMID_STACK = (112.0, 33.0) # Metal2 to XC4's top plate
VMREF_STACK_Y = 22.0       # Metal2 to the XC5-XC6 top plate strap
VSS_STACK = (125.0, 3.0)   # Metal1 to XC6's bottom plate

# ------------------------------------------------------------------------------
# MIM array: XC1 to XC4 on vmid, XC5 and XC6 on vmref
# ------------------------------------------------------------------------------

caps = {
    "XC1": (COLUMN[0], ROW[0], BIG), "XC4": (COLUMN[1], ROW[0], BIG),
    "XC2": (COLUMN[0], ROW[1], BIG), "XC3": (COLUMN[1], ROW[1], BIG),
    "XC5": (*XC5_AT, MID), "XC6": (*XC6_AT, SMALL),
}
for x, y, side in caps.values():
    sheet.mim(side, x, y)

# top plates: straps across the gaps, 1 um onto each plate
right_column, upper_row = COLUMN[1], ROW[1]
column_gap, row_gap = COLUMN[0] + BIG, ROW[0] + BIG   # where the gaps between MIMs start
rect("TopMetal1", column_gap - 1.0, ROW[0] + 25.0, right_column + 1.0, ROW[0] + 45.0)
rect("TopMetal1", column_gap - 1.0, upper_row + 25.0, right_column + 1.0, upper_row + 45.0)
rect("TopMetal1", COLUMN[0] + 20.0, row_gap - 1.0, COLUMN[0] + 50.0, upper_row + 1.0)
rect("TopMetal1", COLUMN[1] + 20.0, row_gap - 1.0, COLUMN[1] + 50.0, upper_row + 1.0)
xc6_x, xc6_y = XC6_AT
rect("TopMetal1", XC5_AT[0] + MID - 1.0, 20.0, xc6_x + 1.0, 24.0)

# bottom plates: vddh joins XC5, XC1, XC2 and XC3; vss joins XC4 and XC6. Each gap
# between plates of one net is filled along the whole side, so that no narrow notch
# runs beside these wide plates (M5.f).
PLATE = 0.6                # the PCell's Metal5 enclosure of its MIM
rect("Metal5", XC5_AT[0] - PLATE, XC5_AT[1] + MID, XC5_AT[0] + MID + PLATE, GRID_Y)
rect("Metal5", COLUMN[0] - PLATE, row_gap, column_gap + PLATE, upper_row)
rect("Metal5", column_gap, upper_row - PLATE, right_column, upper_row + BIG + PLATE)
rect("Metal5", xc6_x - PLATE, xc6_y + SMALL, xc6_x + SMALL + PLATE, GRID_Y)

# ------------------------------------------------------------------------------
# Ladder: interleaved unit segments, a dummy at each end
# ------------------------------------------------------------------------------

slots = [RES_X + k * RES_PITCH for k in range(len(ORDER) + 2)]
for x in slots:
    pcell("rppd", {"w": "0.5u", "l": f"{UNIT_L:g}u"}, x, RES_Y)

# At this pitch the heads' pSD and EXTBlock leave 0.04 um slivers between
# neighbours, so one box of each covers the array
left, right = slots[0] - 0.18, slots[-1] + 0.68
rect("pSD", left, RES_Y - 0.61, right, RES_Y + UNIT_L + 0.61)
for y1, y2 in ((RES_Y - 0.61, RES_Y), (RES_Y + UNIT_L, RES_Y + UNIT_L + 0.61)):
    rect("EXTBlock", left, y1, right, y2)

low, high = RES_Y - 0.28, RES_Y + UNIT_L + 0.28
# jumper tracks: A near the heads, B beyond
TRACK = {("A", "low"): low - 0.75, ("B", "low"): low - 1.45,
         ("A", "high"): high + 0.75, ("B", "high"): high + 1.45}


def centre(slot):
    return slots[slot] + 0.25


def stub(slot, side, y):
    """Metal1 from a segment head to y, head width."""
    head = low if side == "low" else high
    rect("Metal1", slots[slot] + 0.02, min(head, y) - 0.15, slots[slot] + 0.48, max(head, y) + 0.15)


units = {"A": [], "B": []}
for index, kind in enumerate(ORDER):
    units[kind].append(index + 1)

# unit k joins k+1 at the top for odd k, at the bottom for even k
for kind, members in units.items():
    for k in range(1, len(members)):
        side = "high" if k % 2 else "low"
        y = TRACK[(kind, side)]
        for slot in members[k - 1:k + 1]:
            stub(slot, side, y)
            via(centre(slot), y, 1, 2)
        hwire("Metal2", centre(members[k - 1]), centre(members[k]), y)

a_first, a_last = units["A"][0], units["A"][-1]
b_first, b_last = units["B"][0], units["B"][-1]

# dummies and XRbot's foot on the substrate taps
tap("ptap1", RES_X - 1.5, RAIL_VSS, VSS_STACK[0] + 16.0 - RES_X, 1.0)
label("Metal1", "vss", RES_X + 5.0, RAIL_VSS + 0.5)
for slot in (0, len(slots) - 1):
    rect("Metal1", slots[slot] + 0.02, RAIL_VSS + 0.5, slots[slot] + 0.48, high + 0.15)
stub(b_first, "low", RAIL_VSS + 0.5)

# XRtop's head on vddh: Metal2 to a stack onto XC5's bottom plate
foot_y = TRACK[("A", "low")]
stub(a_first, "low", foot_y)
via(centre(a_first), foot_y, 1, 2)
stack_x = RES_X - 1.0
hwire("Metal2", stack_x, centre(a_first), foot_y)
pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, stack_x, foot_y)
rect("Metal5", XC5_AT[0] + MID, foot_y - 0.65, stack_x + 0.35, foot_y + 0.65)

# ------------------------------------------------------------------------------
# Follower XPfol and replica XPrep, one orientation, each in its own well
# ------------------------------------------------------------------------------

xprep = Mos("pmosHV", 4, 1, 1, 96.0, FOLLOW_Y)
xpfol = Mos("pmosHV", 20, 1, 5, 102.0, FOLLOW_Y)
ngate_y = xprep.gate("bottom")
xpfol.gate("bottom")
hwire("Metal1", centre(b_last) - 0.23, xpfol.fingers[-1] + 0.5, ngate_y, width=0.26)
xprep.run(1, ngate_y)
stub(b_last, "high", ngate_y)

tie_y = FOLLOW_Y + WELL_TIE
tap("ntap1", xprep.x0 - 0.3, tie_y, xprep.x1 - xprep.x0 + 0.6, 1.0)
tap("ntap1", xpfol.x0 - 0.3, tie_y, xpfol.x1 - xpfol.x0 + 0.6, 1.0)
xprep.run(0, tie_y + 0.5)
for index in (0, 2, 4):
    xpfol.run(index, tie_y + 0.5)
for device in (xprep, xpfol):
    rect("NWell", device.x0 - 0.62, FOLLOW_Y - 0.62, device.x1 + 0.62, tie_y + 1.24)

# XPfol drains to the substrate taps
drain_y = FOLLOW_Y + 1.5
xpfol.down((1, 3, 5), drain_y)
vss_x = xpfol.x1 + 2.5
hwire("Metal2", xpfol.strips[1], vss_x, drain_y)
vwire("Metal2", vss_x, RAIL_VSS + 0.5, drain_y)
via(vss_x, RAIL_VSS + 0.5, 1, 2)

# vmref: XRtop's top head, XPrep's source and well, and the XC5-XC6 strap
vmref_x = centre(a_last)
stub(a_last, "high", high + 2.2)
via(vmref_x, high + 2.2, 1, 2)
vwire("Metal2", vmref_x, high + 2.2, VMREF_STACK_Y)
via(xprep.strips[0], tie_y + 0.5, 1, 2)
hwire("Metal2", vmref_x, xprep.strips[0], tie_y + 0.5)
sheet.top_plate(vmref_x, VMREF_STACK_Y, 2, (vmref_x - 1.0, 20.0, vmref_x + 1.0, 24.0))
label("Metal2", "vmref", vmref_x, high + 4.0, size=0.28)

# ------------------------------------------------------------------------------
# Pull-up mirror XPmd and XPmo in the vddh well
# ------------------------------------------------------------------------------

xpmd = Mos("pmosHV", 2, 2, 1, 100.8, MIRROR_Y)
xpmo = Mos("pmosHV", 10, 2, 5, 104.5, MIRROR_Y)
ivmid_y = xpmd.gate("bottom")
xpmo.gate("bottom")
hwire("Metal1", xpmd.x0 + 0.34, xpmo.fingers[-1] + 1.0, ivmid_y, width=0.26)
xpmd.run(1, ivmid_y)
label("Metal1", "ivmid", xpmd.fingers[0], ivmid_y, size=0.2)

mirror_tie = MIRROR_Y + 2.9
tap("ntap1", xpmd.x0 - 0.3, mirror_tie, xpmo.x1 - xpmd.x0 + 0.6, 1.0)
xpmd.run(0, mirror_tie + 0.5)
for index in (0, 2, 4):
    xpmo.run(index, mirror_tie + 0.5)
rect("NWell", xpmd.x0 - 0.62, MIRROR_Y - 0.62, xpmo.x1 + 0.62, mirror_tie + 1.24)

# vmid: XPmo's drains, XPfol's sources and well, and XC4's top plate
vmid_y = MIRROR_Y + 1.0
xpmo.down((1, 3, 5), vmid_y)
hwire("Metal2", xpmo.strips[1], xpmo.strips[5], vmid_y)
via(xpmo.strips[1], tie_y + 0.5, 1, 2)
vwire("Metal2", xpmo.strips[1], tie_y + 0.5, vmid_y)
vwire("Metal2", VMID_STACK[0], vmid_y, VMID_STACK[1])
sheet.top_plate(*VMID_STACK, 2, (VMID_STACK[0] - 1.5, VMID_STACK[1], VMID_STACK[0] + 1.5, GRID_Y + 1.0))
label("Metal2", "vmid", xpmo.strips[3], vmid_y, size=0.28)

# vddh: the mirror's well tap to XC1's bottom plate
vddh_x = xpmd.x0 + 0.2
via(vddh_x, mirror_tie + 0.5, 1, 2)
vwire("Metal2", vddh_x, mirror_tie + 0.5, VDDH_STACK[1])
hwire("Metal2", VDDH_STACK[0], vddh_x, VDDH_STACK[1])
sheet.bottom_plate(*VDDH_STACK, 2, (VDDH_STACK[0] - 0.7, VDDH_STACK[1], VDDH_STACK[0] + 0.7, GRID_Y))
label("Metal2", "vddh", VDDH_STACK[0] + 5.0, VDDH_STACK[1], size=0.28)

# vss: the substrate taps to XC6's bottom plate
sheet.bottom_plate(*VSS_STACK, 1, (VSS_STACK[0] - 0.7, VSS_STACK[1], VSS_STACK[0] + 0.7, xc6_y))
rect("Metal1", VSS_STACK[0] - 0.3, RAIL_VSS + 0.5, VSS_STACK[0] + 0.3, VSS_STACK[1])

write(ly, OUTPUT)
