# ==============================================================================
# rt_channel.py  layout of one rein-tap channel
# ==============================================================================

import rt_ls
from drawing import Sheet, new_layout, write
from rt_ls import OUT_T, ROW_GAP, TAP_AB, TOP, TOP_TAP, VMREF_T, VSS_T, YA, YA_TOP, YB, YB_TOP

OUTPUT = "build/layout/rt_channel.gds"

# ------------------------------------------------------------------------------
# Device sizes: w (um), l (um), fingers drawn
# ------------------------------------------------------------------------------

SIZE = {
    # stacked switch, keeper and assist
    "XM1":      (200, 0.6, 20),
    "XM2":      (200, 0.6, 20),
    "XPkeep":   (1, 4, 1),
    "XPkeepc":  (1, 0.5, 1),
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
}

# MIM side (um), square
CAP = {"XChold": 6}

# ------------------------------------------------------------------------------
# Floor plan (um): the level shifter's rows, its cell on the right
# ------------------------------------------------------------------------------

# The level shifter's outbm is noff and its outbh is swb
NOFF_T, SWB_T = rt_ls.OUTBM_T, rt_ls.OUTBH_T

PORT_X = 1.0               # in and bus ports
SW_X = 3.0                 # M1 and M2
DRV_X = 27.6               # G2 pull-downs and the hold delay
G2_X = 26.9                # Metal3 spine of g2
LS_X = 38.0                # origin of the rt_ls cell

layout = new_layout()
sheet = Sheet(layout, "rt_channel")
rect, via, hwire, vwire, link, label, tap = (
    sheet.rect, sheet.via, sheet.hwire, sheet.vwire, sheet.link, sheet.label, sheet.tap)


def device(name, x, y=0.0, top_at=None):
    return sheet.named(SIZE, name, x, y, top_at)


# ------------------------------------------------------------------------------
# Stacked switch: M2 below M1, mid between them
# ------------------------------------------------------------------------------

xm2 = device("XM2", SW_X, YA)
xm1 = device("XM1", SW_X, xm2.y1 + ROW_GAP)
xnassist = device("XNassist", xm1.x1 + 1.0, xm1.y0)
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
for switch, name, sign, right in ((xm2, "bus", -1, xm2.strips[-2] + 0.3),
                                  (xm1, "in", 1, xnassist.fingers[0] + 0.145)):
    edge = switch.y0 if sign < 0 else switch.y1
    near, far = edge + sign * 0.75, edge + sign * 1.45
    bar_y = (near + far) / 2
    rect("Metal1", PORT_X - 0.5, near, right, far)
    rect("Metal2", PORT_X - 0.5, edge + sign * 0.8, switch.strips[-2] + 0.3, far)
    for index in range(1, switch.ng + 1, 2):
        switch.run(index, bar_y)
        via(switch.strips[index], bar_y, 1, 2)
    via(PORT_X, bar_y, 1, 3)
    rect("Metal3", PORT_X - 0.5, bar_y - 0.7, PORT_X + 0.5, bar_y + 0.7)
    label("Metal3", name, PORT_X, bar_y)

# the assist's gate onto the in bar
rect("Metal1", xnassist.fingers[0] - 0.145, in_bar, xnassist.fingers[0] + 0.145, xm1.y1 + 1.1)


# ------------------------------------------------------------------------------
# G1 and G2 pull-ups over the switch, with their parking devices below
# ------------------------------------------------------------------------------

xpg1 = device("XPg1", SW_X + 1.0, YB)
xpg1c = device("XPg1c", xpg1.x0, top_at=YB_TOP)
xnx1 = device("XNx1", xpg1.x0, top_at=YA_TOP)
xpg1dn = device("XPg1dn", xpg1c.x1 + 1.0, top_at=YB_TOP)
xpkeep = device("XPkeep", xpg1dn.x1 + 1.0, top_at=YB_TOP)
xpkeepc = device("XPkeepc", xpkeep.x1 + 0.7, top_at=YB_TOP)
xpg2 = device("XPg2", xpkeepc.x1 + 1.0, YB)
xpg2c = device("XPg2c", xpg2.x0, top_at=YB_TOP)
xnx2 = device("XNx2", xpg2.x0, top_at=YA_TOP)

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
VDDH_X = xpkeep.x0 + 2.5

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
hwire("Metal2", xpg1dn.strips[1], xpkeep.strips[0], upper_vmid)
VMID_X = (xpg1dn.strips[1] + xpkeep.strips[0]) / 2
link(VMID_X, vmid_track, upper_vmid, 2, 2)
label("Metal2", "vmid", 15.0, vmid_track, size=0.28)

# kp between the keeper and its cascode, below both
kp_y = xpkeep.y0 - 0.45
xpkeep.run(1, kp_y)
xpkeepc.run(0, kp_y)
rect("Metal1", xpkeep.strips[1] - 0.08, kp_y - 0.15, xpkeepc.strips[0] + 0.08, kp_y + 0.15)

# mid up to the keeper's cascode, well away from the vmid column
mid_top = xpkeepc.y0 - 1.2
xpkeepc.run(1, mid_top)
link(xpkeepc.strips[1], mid_y, mid_top)

# g2: the slow pull-down and keeper cascode gates, the G2 cascode, M2's bar, the spine
for each in (xpg1dn, xpkeepc):
    each.gate("top")
    stub = each.fingers[0]
    rect("Metal1", stub - 0.145, YB_TOP + 0.34, stub + 0.145, TOP[0])
    via(stub, TOP[0], 1, 2)
hwire("Metal2", xpg1dn.fingers[0], G2_X, TOP[0])
xpg2c.down((1, 3), g_tracks)
hwire("Metal2", xpg2c.strips[1], G2_X, g_tracks, width=0.39)
via(G2_X, g_tracks, 2, 3)
hwire("Metal2", xm2.x1 + 0.45, G2_X, g2_bar)
via(G2_X, g2_bar, 2, 3)
via(G2_X, TOP[0], 2, 3)
vwire("Metal3", G2_X, g2_bar, TOP[0])

# vkeep on the keeper's gate
xpkeep.gate("top")
VKEEP_X = xpkeep.fingers[0]
rect("Metal1", VKEEP_X - 0.145, YB_TOP + 0.34, VKEEP_X + 0.145, TOP[2])
via(VKEEP_X, TOP[2], 1, 2)
hwire("Metal2", VKEEP_X - 1.0, VKEEP_X + 1.0, TOP[2])
label("Metal2", "vkeep", VKEEP_X - 0.6, TOP[2], size=0.28)

# vmref on both cascode bars, down to the tap row
hwire("Metal2", xpg1c.fingers[1], xpg2c.fingers[1], TOP[1])
VMREF_X = G2_X - 0.6
hwire("Metal2", xpg2c.fingers[1], VMREF_X, TOP[1])
link(VMREF_X, VMREF_T, TOP[1], 2, 2)


# ------------------------------------------------------------------------------
# G2 pull-downs and the delay of the strong one
# ------------------------------------------------------------------------------

xng2c = device("XNg2c", DRV_X, top_at=YA_TOP)
xng2hc = device("XNg2hc", xng2c.x1 + 0.7, top_at=YA_TOP)
xng2 = device("XNg2", xng2c.x0, top_at=xng2c.y0 - ROW_GAP)
xng2h = device("XNg2h", xng2hc.x0, top_at=xng2hc.y0 - ROW_GAP)
xng2.run(0, xng2c.y0)
xng2h.run(0, xng2hc.y0)

xphd2 = device("XPhd2", DRV_X + 0.4, YB)
for index in (0, 1):
    xphd2.run(index, xphd2.y1 + 0.3)
xnhd2 = device("XNhd2", xphd2.strips[1] - 1.13, top_at=YA_TOP)
xnhd1 = device("XNhd1", xnhd2.x1 + 0.7, top_at=YA_TOP)
xphd1 = device("XPhd1", xnhd1.strips[1] - 1.03, YB)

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
for each in (xnhd2, xnhd1):
    each.run(0, YA_TOP - 2.7)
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

# hold over the delay's corner, bottom plate on vss
HOLD_CAP = (DRV_X + 0.4, YA + 1.5)
sheet.mim(CAP["XChold"], *HOLD_CAP)
vwire("Metal3", HOLD_X, 14.5, hold_low)
sheet.top_plate(HOLD_X, 14.5, 3, (HOLD_CAP[0] + 4.0, HOLD_CAP[1] + 4.0, HOLD_X + 1.05, 15.55))
sheet.bottom_plate(DRV_X + 1.1, YA + 0.25, 2, (DRV_X + 0.6, YA - 0.3, DRV_X + 1.6, HOLD_CAP[1]))


# ------------------------------------------------------------------------------
# Level shifter, joined by straight straps
# ------------------------------------------------------------------------------

ls_cell, ls_ports = rt_ls.draw(layout)
sheet.place(ls_cell, LS_X, 0.0)


def ls_port(name):
    layer, x, y = ls_ports[name]
    return LS_X + x, y


hwire("Metal2", xnx1.x0 + 1.7, ls_port("outbh")[0], SWB_T)
hwire("Metal2", NOFF_X, ls_port("outbm")[0], NOFF_T)
hwire("Metal2", xphd2.strips[0], ls_port("vmref")[0], VMREF_T)
label("Metal2", "vmref", LS_X - 0.5, VMREF_T, size=0.28)
label("Metal2", "on", *ls_port("in"), size=0.28)
label("Metal3", "vddl", *ls_port("vddl"), size=0.28)


# ------------------------------------------------------------------------------
# Substrate and well taps, vss and vddh
# ------------------------------------------------------------------------------

# The substrate tap rows abut the level shifter's. The well tap row stops 0.3 um short of
# its own, so that their buried layers still merge (NBL.b).
for y in (0.0, TAP_AB):
    tap("ptap1", 0.2, y, LS_X, 1.0)
    rect("Metal1", LS_X - 0.3, y + 0.03, LS_X + 0.7, y + 0.97)
label("Metal1", "vss", 10.0, 0.5)
hwire("Metal2", 0.5, LS_X + 1.0, VSS_T)
for x in (2.0, 10.0, 18.0, 25.5):
    via(x, VSS_T, 1, 2)

# vss under the drivers, down to the bottom tap row
hwire("Metal2", DRV_X + 0.5, LS_X - 1.0, YA + 0.25)
link(LS_X - 1.0, 0.5, YA + 0.25, 1, 2)

tap("ntap1", 1.0, TOP_TAP, LS_X - 0.3, 1.0)
rect("Metal1", LS_X + 0.4, TOP_TAP + 0.03, LS_X + 1.3, TOP_TAP + 0.97)
label("Metal1", "vddh", 10.0, TOP_TAP + 0.5)

# well taps at the left end of the PMOS band and over the delay
tap("ntap1", 1.0, YB, 1.0, YB_TOP - YB)
rect("Metal1", 1.1, YB_TOP - 0.5, 1.9, TOP_TAP + 0.5)
DELAY_TAP = YB + 3.2
tap("ntap1", DRV_X + 0.4, DELAY_TAP, 10.0, 1.0)
link(DRV_X + 3.4, DELAY_TAP + 0.5, TOP_TAP + 0.5)

# vddh of the pull-ups
link(VDDH_X, YB + 5.0, TOP_TAP + 0.5, 2, 1)


# ------------------------------------------------------------------------------
# Wells, implant and thick oxide
# ------------------------------------------------------------------------------

rect("NWell", 0.38, YB - 0.62, LS_X + 1.0, TOP_TAP + 1.62)
for pull, cascode in ((xpg1, xpg1c), (xpg2, xpg2c)):
    rect("pSD", pull.x0 - 0.18, pull.y0 - 0.4, max(pull.x1, cascode.x1) + 0.18, cascode.y1 + 0.4)
rect("ThickGateOx", -0.5, -0.7, LS_X - 0.5, TOP_TAP + 2.3)

write(layout, OUTPUT)
