# ==============================================================================
# rt_buffer.py  layout of the rein-tap buffer
# ==============================================================================

from drawing import Sheet, new_layout, write

OUTPUT = "build/layout/rt_buffer.gds"

ly = new_layout()
sheet = Sheet(ly, "rt_buffer")
rect, pad, via, hwire, vwire, label, pcell, tap = (
    sheet.rect, sheet.pad, sheet.via, sheet.hwire, sheet.vwire, sheet.label, sheet.pcell, sheet.tap)
Mos = sheet.mos


def bus(layer, x1, x2, y, width=1.0):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


# ------------------------------------------------------------------------------
# Floor plan (um): rows from the bottom
# ------------------------------------------------------------------------------

LEFT = 8.0                 # left edge of the device rows
VSS_X = 2.0                # vertical vss strap joining every substrate tap row
DIS_X = 1.0                # trunk of XMS3's gate on Metal3
RAIL_BOT = 0.0             # bottom substrate tap row
OUT5_Y = 2.0               # XM5
TAP_MID = 23.3             # substrate taps above XM5
WELL_BOT = 25.0
OUT6_Y = 26.0              # XM6
RAIL_VDD = 32.0            # well tap row
BIAS_Y = 34.0              # XMT, the bias devices, XMC1, XMC2 and XMC6
GEN_Y = 43.0               # XMS4 and XMS5, above the bias row
PAIR_BOT = 42.0            # input quad, lower row
PAIR_TOP = 63.5            # input quad, upper row
WELL_TOP = 87.65
TAP_UP = 88.4              # substrate taps below the cascodes
CASC_Y = 91.0              # XM3C and XM4C
MIRR_Y = 112.5             # XM3 and XM4
RAIL_TOP = 123.5           # top substrate tap row

X_NET = 16.5               # Metal3 columns through the quad
D2_NET = 21.5
TAIL_NETS = (11.5, 26.5)
INP_X, INN_X = 29.0, 30.0
S3_X, S4_X = 40.0, 45.0
PB_X = 40.0
VSS_COLUMN = 65.1          # from the cascodes' gate bar down to TAP_MID
OUT_XS = (68.0, 75.0, 82.0)
OC_XS = (71.5, 78.5)
VCN_X = 150.0
SB_X = 152.0

# ------------------------------------------------------------------------------
# Substrate taps and the vss strap
# ------------------------------------------------------------------------------

tap("ptap1", 1.6, RAIL_BOT, 155.6, 1.0)
tap("ptap1", 1.6, TAP_MID, 150.9, 1.0)
tap("ptap1", 1.6, TAP_UP, 152.4, 1.0)
tap("ptap1", 1.6, RAIL_TOP, 149.4, 1.0)
vwire("Metal1", VSS_X, RAIL_BOT, RAIL_TOP + 1.0, width=0.8)
for y in (RAIL_BOT, TAP_MID, TAP_UP, RAIL_TOP):
    rect("Metal1", 1.6, y + 0.05, 2.4, y + 0.95)
label("Metal1", "vss", VSS_X, 10.0)

# ------------------------------------------------------------------------------
# Output stage: XM5 in two halves, XM6 in two halves
# ------------------------------------------------------------------------------

xm5 = [Mos("nmosHV", 1520, 0.6, 76, LEFT, OUT5_Y), Mos("nmosHV", 1480, 0.6, 74, 83.5, OUT5_Y)]
for half in xm5:
    x_bar_y = half.gate("top", x_to=xm5[1].fingers[-1] + 0.3)
    for index in range(0, half.ng + 1, 2):
        half.run(index, RAIL_BOT + 0.5)
    half.down(range(1, half.ng + 1, 2), OUT5_Y + 8.0)
out5_bus = OUT5_Y + 8.0
bus("Metal2", LEFT, 157.95, out5_bus)
label("Metal2", "out", 30.0, out5_bus)

xm6 = [Mos("pmosHV", 250, 1.0, 50, LEFT, OUT6_Y), Mos("pmosHV", 250, 1.0, 50, 78.0, OUT6_Y)]
for half in xm6:
    pb_bar_low = half.gate("bottom", x_to=xm6[1].fingers[-1] + 0.5)
    for index in range(0, half.ng + 1, 2):
        half.run(index, RAIL_VDD + 0.5)
    half.down(range(1, half.ng + 1, 2), OUT6_Y + 2.5)
oc_bus = OUT6_Y + 2.5
bus("Metal2", LEFT, xm6[1].x1, oc_bus)

# well tap row
tap("ntap1", LEFT, RAIL_VDD, xm6[1].x1 - LEFT, 1.0)
rect("Metal1", 5.58, RAIL_VDD + 0.05, xm6[1].x1, RAIL_VDD + 0.95)
label("Metal1", "vddh", 100.0, RAIL_VDD + 0.5)

# disable clamp beside XM5, drain to the XM5 gate bar
xms3 = Mos("nmosHV", 4, 0.6, 1, 4.5, OUT5_Y)
gate_x, gate_y = xms3.side_gate()
xms3.run(0, RAIL_BOT + 0.5)
via(xms3.strips[1], OUT5_Y + 1.0, 1, 2)
vwire("Metal2", xms3.strips[1], OUT5_Y + 1.0, x_bar_y)
hwire("Metal2", xms3.strips[1], 9.0, x_bar_y)
via(9.0, x_bar_y, 1, 2)
via(gate_x, gate_y, 1, 2)
hwire("Metal2", DIS_X, gate_x, gate_y)
via(DIS_X, gate_y, 2, 3)

# ------------------------------------------------------------------------------
# Tail, bias and enable devices
# ------------------------------------------------------------------------------

xmt = Mos("pmosHV", 120, 1.0, 24, LEFT, BIAS_Y)
xmb0 = Mos("pmosHV", 10, 1.0, 2, 44.0, BIAS_Y)
xmb1 = Mos("pmosHV", 10, 1.0, 2, 49.0, BIAS_Y)
xms2 = Mos("pmosHV", 0.5, 2.0, 1, 54.0, BIAS_Y)
xms1 = Mos("pmosHV", 4, 0.5, 1, 59.0, BIAS_Y)
xmc1 = Mos("pmosHV", 5, 0.5, 1, 61.0, BIAS_Y)
xmc2 = Mos("pmosHV", 5, 0.5, 1, 63.0, BIAS_Y)
xmc6 = Mos("pmosHV", 100, 0.5, 20, 66.0, BIAS_Y)

# pb bar over XMT, XMB0 and XMB1, run on to XMS1
pb_y = xmt.gate("top", x_to=xmb0.x0 + 0.5)
xmb0.gate("top", x_from=xmb0.x0 + 0.3, x_to=xmb1.x0 + 0.5)
xmb1.gate("top", x_from=xmb1.x0 + 0.3, x_to=xms1.x1 + 0.3)
for device in (xmt, xmb0, xmb1):
    for index in range(0, device.ng + 1, 2):
        device.run(index, RAIL_VDD + 0.5)
xms2.run(0, RAIL_VDD + 0.5)
xmb0.run(1, pb_y)

tail_bus = BIAS_Y + 2.5
xmt.down(range(1, xmt.ng + 1, 2), tail_bus)
bus("Metal2", LEFT, xmt.x1, tail_bus)

# pb down to the XM6 gate bar
via(PB_X, pb_y, 1, 3)
via(PB_X, pb_bar_low, 1, 3)
vwire("Metal3", PB_X, pb_bar_low, pb_y)

# XMS2 and XMS1 drains onto the pb bar
for device, y in ((xms2, BIAS_Y + 0.25), (xms1, BIAS_Y + 2.0)):
    via(device.strips[1], y, 1, 2)
    vwire("Metal2", device.strips[1], y, pb_y)
    via(device.strips[1], pb_y, 1, 2)

# en on XMS2's gate
en_y = xms2.gate("top", x_from=xms2.fingers[0] - 0.18, x_to=xms2.fingers[0] + 0.18)
via(xms2.fingers[0], en_y, 1, 3)
vwire("Metal3", xms2.fingers[0], en_y, en_y + 3.0)
label("Metal3", "en", xms2.fingers[0], en_y + 2.5, size=0.28)

# ------------------------------------------------------------------------------
# Cascodes with their gates on vss: XMS1's, XMB1's and XM6's
# ------------------------------------------------------------------------------

# one vss bar over all three, down to the substrate taps above XM5
vss_bar = xmc1.gate("top", x_to=xmc6.x1)
for device in (xmc2, xmc6):
    device.gate("top", x_from=device.x0 + 0.3)
via(VSS_COLUMN, vss_bar, 1, 3)
via(VSS_COLUMN, TAP_MID + 0.5, 1, 3)
vwire("Metal3", VSS_COLUMN, TAP_MID + 0.5, vss_bar)

# sw from XMS1's source to XMC1, ibias on XMC1's drain
via(xms1.strips[0], BIAS_Y + 1.0, 1, 2)
via(xmc1.strips[0], BIAS_Y + 1.0, 1, 2)
hwire("Metal2", xms1.strips[0], xmc1.strips[0], BIAS_Y + 1.0)
ibias_y = BIAS_Y + 2.5
via(xmc1.strips[1], ibias_y, 1, 3)
label("Metal3", "ibias", xmc1.strips[1], ibias_y + 1.5, size=0.28)

# vcb on Metal4 from XMB1's drain to XMC2, vcn on from XMC2 to XMB2
vcn_y = BIAS_Y + 7.5
via(xmb1.strips[1], BIAS_Y + 2.5, 1, 3)
vwire("Metal3", xmb1.strips[1], BIAS_Y + 2.5, vcn_y)
via(xmb1.strips[1], vcn_y, 3, 4)
hwire("Metal4", xmb1.strips[1], xmc2.strips[0], vcn_y)
for index, y in ((0, BIAS_Y + 2.5), (1, BIAS_Y + 3.0)):
    via(xmc2.strips[index], y, 1, 3)
    vwire("Metal3", xmc2.strips[index], y, vcn_y)
    via(xmc2.strips[index], vcn_y, 3, 4)
hwire("Metal4", xmc2.strips[1], VCN_X, vcn_y)
via(VCN_X, vcn_y, 3, 4)

# XMC6: oc on the even strips, out on the odd ones
oc_row, out_row = BIAS_Y + 1.0, BIAS_Y + 3.5
xmc6.down(range(0, xmc6.ng + 1, 2), oc_row)
xmc6.down(range(1, xmc6.ng + 1, 2), out_row)
bus("Metal2", xmc6.strips[0] - 0.2, xmc6.strips[-1] + 0.2, oc_row)
bus("Metal2", xmc6.strips[0] - 0.2, xmc6.strips[-1] + 0.2, out_row)
for x in OC_XS:
    vwire("Metal2", x, oc_bus, oc_row, width=1.0)
for x in OUT_XS:
    via(x, out5_bus, 2, 3)
    via(x, out_row, 2, 3)
    vwire("Metal3", x, out5_bus, out_row)

# ------------------------------------------------------------------------------
# Gate of XMS3: XMS4 lifts it from en_b, XMS5 grounds it from ibias
# ------------------------------------------------------------------------------

xms4 = Mos("nmosHV", 1, 0.6, 1, 57.0, GEN_Y)
xms5 = Mos("nmosHV", 0.5, 4.0, 1, 59.5, GEN_Y)

# en_b from XMS1's gate up to XMS4's gate and drain
en_b_x, en_b_y = xms1.side_gate()
via(en_b_x, en_b_y, 1, 3)
jog_y = GEN_Y - 0.8
vwire("Metal3", en_b_x, en_b_y, jog_y)
hwire("Metal3", xms4.strips[0], en_b_x, jog_y)
via(xms4.strips[0], jog_y, 1, 3)
diode_x, diode_y = xms4.side_gate()
xms4.run(0, jog_y)
xms4.run(0, diode_y + 0.13)
hwire("Metal1", diode_x, xms4.strips[0] + 0.08, diode_y, width=0.26)
label("Metal3", "en_b", en_b_x, en_b_y + 2.0, size=0.28)

# ibias on XMS5's gate, vss on its source from the cascodes' bar
ibias_gate = xms5.gate("top")
vwire("Metal3", xmc1.strips[1], ibias_y, ibias_gate)
via(xmc1.strips[1], ibias_gate, 1, 3)
xms5.run(1, vss_bar)

# dis between the two, on Metal4 to the trunk down to XMS3
dis_y = GEN_Y + 0.25
hwire("Metal1", xms4.strips[1], xms5.strips[0], dis_y)
via(xms5.strips[0], dis_y, 1, 4)
hwire("Metal4", DIS_X, xms5.strips[0], dis_y)
via(DIS_X, dis_y, 3, 4)
vwire("Metal3", DIS_X, gate_y, dis_y)

# ------------------------------------------------------------------------------
# Input quad: ABBA over BAAB, a dummy at each row end, a well-tap ring
# ------------------------------------------------------------------------------

PAIR_W, PAIR_L = 40, 1.5
UNIT = 2 * (PAIR_L + 0.38) + 0.3 + 0.6
unit_x = [LEFT + 2.78 + k * UNIT for k in range(4)]
# Units from the left are XM1A XM2A XM2B XM1B below and XM2A XM1A XM1B XM2B above,
# so each instance has one unit in each row.
ROWS = {
    # row: (active bottom, gate side, [input of each unit], bus y for tail, x, d2)
    "lower": (PAIR_BOT, "bottom", ["inp", "inn", "inn", "inp"], (2.5, 8.5, 14.5)),
    "upper": (PAIR_TOP, "top", ["inn", "inp", "inp", "inn"], (17.5, 11.5, 5.5)),
}
lines = {}
for row, (y0, side, sides, (tail_dy, x_dy, d2_dy)) in ROWS.items():
    sign = 1 if side == "top" else -1
    height = PAIR_W / 2
    near = (y0 + height + 0.95) if side == "top" else (y0 - 0.95)
    far = near + sign * 0.7
    lines[row] = {"inn": near, "inp": far}
    hwire("Metal2", LEFT + 1.8, INN_X + 0.4, near)
    hwire("Metal2", LEFT + 1.8, INP_X + 0.4, far)
    for x, net in zip(unit_x, sides):
        unit = Mos("pmosHV", PAIR_W, PAIR_L, 2, x, y0)
        bar = unit.gate(side)
        middle = (unit.fingers[0] + unit.fingers[1]) / 2
        if net == "inn":
            via(middle, bar, 1, 2)
            vwire("Metal2", middle, bar, near)
        else:
            vwire("Metal1", middle, bar, far, width=0.29)
            via(middle, far, 1, 2)
        unit.down((0, 2), y0 + tail_dy)
        unit.down((1,), y0 + (x_dy if net == "inp" else d2_dy))
    for dx in (LEFT, unit_x[-1] + UNIT):
        dummy = Mos("pmosHV", PAIR_W / 2, PAIR_L, 1, dx, y0)
        bar = dummy.gate(side, x_from=dummy.strips[0] - 0.08, x_to=dummy.strips[1] + 0.08)
        for index in (0, 1):
            dummy.run(index, bar)
        ring = 6.0 if dx == LEFT else 33.5
        hwire("Metal1", ring, dummy.strips[0 if dx == LEFT else 1], y0 + 10.0)
    for dy in (tail_dy, x_dy, d2_dy):
        bus("Metal2", unit_x[0], unit_x[-1] + UNIT - 0.6, y0 + dy)
    for x in TAIL_NETS:
        via(x, y0 + tail_dy, 2, 3)
    via(X_NET, y0 + x_dy, 2, 3)
    via(D2_NET, y0 + d2_dy, 2, 3)
    via(INP_X, far, 2, 3)
    via(INN_X, near, 2, 3)

vwire("Metal3", INP_X, lines["lower"]["inp"], lines["upper"]["inp"])
vwire("Metal3", INN_X, lines["lower"]["inn"], lines["upper"]["inn"])
label("Metal2", "inp", LEFT + 2.2, lines["lower"]["inp"], size=0.28)
label("Metal2", "inn", LEFT + 2.2, lines["lower"]["inn"], size=0.28)

for x in TAIL_NETS:
    via(x, tail_bus, 2, 3)
    vwire("Metal3", x, tail_bus, PAIR_TOP + 17.5)

# well-tap ring on three sides
tap("ntap1", 5.5, 40.0, 1.0, 47.0)
tap("ntap1", 33.0, 40.0, 1.0, 47.0)
tap("ntap1", 6.9, 86.0, 25.7, 1.0)
rect("Metal1", 5.58, 86.08, 33.92, 86.92)
rect("Metal1", 5.58, RAIL_VDD + 0.5, 6.42, 40.2)

# ------------------------------------------------------------------------------
# Cascodes XM3C and XM4C, interdigitated ABBA, and XMB2
# ------------------------------------------------------------------------------

CASC_UNIT = 4 * 2.38 + 0.3 + 0.6
casc_x = [LEFT + 3.28 + k * CASC_UNIT for k in range(12)]
casc_sides = ["A", "B", "B", "A"] * 3
bus_y = {"s3": CASC_Y + 1.5, "s4": CASC_Y + 4.5, "d2": CASC_Y + 10.5, "x": CASC_Y + 15.5}
for k, (x, side) in enumerate(zip(casc_x, casc_sides)):
    unit = Mos("nmosHV", 80, 2.0, 4, x, CASC_Y)
    vcn_bar = unit.gate("bottom", x_to=None if k == len(casc_x) - 1 else x + CASC_UNIT + 0.4)
    unit.down((0, 2, 4), bus_y["s3" if side == "A" else "s4"])
    unit.down((1, 3), bus_y["d2" if side == "A" else "x"])
for dx in (LEFT, casc_x[-1] + CASC_UNIT):
    dummy = Mos("nmosHV", 20, 2.0, 1, dx, CASC_Y)
    bar = dummy.gate("bottom", x_from=dummy.strips[0] - 0.08, x_to=dummy.strips[1] + 0.08)
    for index in (0, 1):
        dummy.run(index, bar)
    rect("Metal1", dummy.x0 + 0.34, TAP_UP + 0.5, dummy.x0 + 2.34, bar)
casc_right = casc_x[-1] + CASC_UNIT - 0.6
for net, y in bus_y.items():
    bus("Metal2", casc_x[0], casc_right, y)

# XMB2's sb and vcn buses continue the rows of the s4 and d2 buses
sb_bus, vcn_bus = bus_y["s4"], bus_y["d2"]
xmb2 = Mos("nmosHV", 80, 2.0, 4, 141.0, CASC_Y)
xmb2.gate("bottom")
xmb2.down((0, 2, 4), sb_bus)
xmb2.down((1, 3), vcn_bus)
bus("Metal2", xmb2.x0, SB_X + 0.2, sb_bus)
bus("Metal2", xmb2.x0, xmb2.x1, vcn_bus)
via(VCN_X, vcn_bar, 1, 3)
via(VCN_X, vcn_bus, 2, 3)
vwire("Metal3", VCN_X, vcn_y, vcn_bus)

# cascode gates joined to XMB2's bar over the right dummy
via(casc_right - 0.5, vcn_bar, 1, 2)
via(xmb2.x0 + 0.6, vcn_bar, 1, 2)
hwire("Metal2", casc_right - 0.5, xmb2.x0 + 0.6, vcn_bar)

# ------------------------------------------------------------------------------
# Mirror XM3 and XM4, interdigitated ABBA
# ------------------------------------------------------------------------------

MIRR_UNIT = 2 * 1.58 + 0.3 + 0.6
mirr_x = [LEFT + 2.48 + k * MIRR_UNIT for k in range(12)]
mirr_bus = {"s3": MIRR_Y + 2.0, "s4": MIRR_Y + 6.0}
for k, (x, side) in enumerate(zip(mirr_x, casc_sides)):
    unit = Mos("nmosHV", 20, 1.2, 2, x, MIRR_Y)
    d2_bar = unit.gate("bottom", x_to=None if k == len(mirr_x) - 1 else x + MIRR_UNIT + 0.4)
    for index in (0, 2):
        unit.run(index, RAIL_TOP + 0.5)
    unit.down((1,), mirr_bus["s3" if side == "A" else "s4"])
for dx in (LEFT, mirr_x[-1] + MIRR_UNIT):
    dummy = Mos("nmosHV", 10, 1.2, 1, dx, MIRR_Y)
    bar = dummy.gate("bottom", x_from=dummy.strips[0] - 0.08, x_to=dummy.strips[1] + 0.08)
    for index in (0, 1):
        dummy.run(index, bar)
        dummy.run(index, RAIL_TOP + 0.5)
mirr_right = mirr_x[-1] + MIRR_UNIT - 0.6
for net, y in mirr_bus.items():
    bus("Metal2", mirr_x[0], mirr_right, y)

# ------------------------------------------------------------------------------
# Columns between the rows
# ------------------------------------------------------------------------------

via(X_NET, x_bar_y, 1, 3)
via(X_NET, bus_y["x"], 2, 3)
vwire("Metal3", X_NET, x_bar_y, bus_y["x"])

via(D2_NET, bus_y["d2"], 2, 3)
via(D2_NET, d2_bar, 1, 3)
vwire("Metal3", D2_NET, PAIR_BOT + 14.5, d2_bar)

for x, net in ((S3_X, "s3"), (S4_X, "s4")):
    via(x, bus_y[net], 2, 3)
    via(x, mirr_bus[net], 2, 3)
    vwire("Metal3", x, bus_y[net], mirr_bus[net])

# ------------------------------------------------------------------------------
# Resistors and the Miller capacitor
# ------------------------------------------------------------------------------

# XRB: vss at the lower head, sb at the upper
XRB_Y = 91.0
pcell("rppd", {"w": "1u", "l": "46u"}, 153.0, XRB_Y)
rect("Metal1", 153.02, TAP_UP + 0.5, 153.98, XRB_Y - 0.13)
vwire("Metal2", SB_X, sb_bus, XRB_Y + 46.28)
hwire("Metal2", SB_X, 153.5, XRB_Y + 46.28)
via(153.5, XRB_Y + 46.28, 1, 2)

# XRZ: x at the lower head, xc at the upper
XRZ_Y = 25.6
pcell("rppd", {"w": "2u", "l": "20u"}, 154.0, XRZ_Y)
rect("Metal1", 154.5, x_bar_y - 0.13, 155.5, XRZ_Y - 0.13)

# XCC: the top plate (TopMetal1) is xc, the bottom plate (Metal5) is out
CAP_X, CAP_Y, CAP_SIDE = 160.0, 3.0, 41.0
pcell("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"}, CAP_X, CAP_Y)
XC_X, XC_Y = 157.2, 47.3
pcell("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                    "vt1_columns": 2, "vt1_rows": 2}, XC_X, XC_Y)
pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, XC_X, XC_Y)
rect("TopMetal1", XC_X - 1.05, XC_Y - 1.05, CAP_X + 2.0, XC_Y + 1.05)
rect("TopMetal1", CAP_X + 0.34, CAP_Y + CAP_SIDE - 1.0, CAP_X + 2.0, XC_Y + 1.05)
rect("Metal1", 154.5, XRZ_Y + 20.13, XC_X + 0.35, XC_Y + 0.31)

OUT_TAB_X = 157.6
rect("Metal5", OUT_TAB_X - 0.5, out5_bus - 1.0, CAP_X - 0.3, out5_bus + 1.0)
pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, OUT_TAB_X, out5_bus)

# ------------------------------------------------------------------------------
# Wells, thick oxide and implant
# ------------------------------------------------------------------------------

rect("NWell", 4.85, WELL_BOT, 148.0, 40.0)
rect("NWell", 4.85, 39.5, 35.5, WELL_TOP)
rect("pSD", LEFT - 0.18, OUT6_Y - 0.4, xm6[1].x1 + 0.18, OUT6_Y + 5.4)
rect("pSD", LEFT - 0.18, BIAS_Y - 0.4, xmc6.x1 + 0.18, BIAS_Y + 5.4)
rect("pSD", LEFT - 0.18, PAIR_BOT - 0.4, unit_x[-1] + UNIT + 2.36, PAIR_BOT + 20.4)
rect("pSD", LEFT - 0.18, PAIR_TOP - 0.4, unit_x[-1] + UNIT + 2.36, PAIR_TOP + 20.4)
rect("ThickGateOx", 1.2, RAIL_BOT - 0.6, 157.0, 24.6)
rect("ThickGateOx", 4.3, 24.6, 148.6, 40.6)
rect("ThickGateOx", 4.3, 40.6, 36.2, TAP_UP - 0.4)
rect("ThickGateOx", 55.5, 40.6, 65.2, GEN_Y + 2.0)
rect("ThickGateOx", 1.2, TAP_UP - 0.4, 151.5, RAIL_TOP + 1.6)
rect("ThickGateOx", 151.5, TAP_UP - 0.4, 154.4, TAP_UP + 1.5)

write(ly, OUTPUT)
