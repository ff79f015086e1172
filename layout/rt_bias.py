# ==============================================================================
# rt_bias.py  layout of the rein-tap bias
# ==============================================================================

from drawing import Sheet, new_layout, write

OUTPUT = "build/layout/rt_bias.gds"

ly = new_layout()
sheet = Sheet(ly, "rt_bias")
rect, via, hwire, vwire, label, pcell, tap = (
    sheet.rect, sheet.via, sheet.hwire, sheet.vwire, sheet.label, sheet.pcell, sheet.tap)
Mos = sheet.mos

# ------------------------------------------------------------------------------
# Floor plan (um): rows from the bottom
# ------------------------------------------------------------------------------

RAIL_VSS = 0.0             # substrate tap row
SINK_Y = 2.0               # XM1 to XM4, tops aligned
UNIT_W, UNIT_L = 8.0, 4.0
SINK_PITCH = 6.0
SINK_X = 1.0
KEEP_Y = 11.5              # XP1
RAIL_VDD = 13.6            # XP1's well tap
WELL = (1.38, 10.88, 21.02, 15.22)
OXIDE = (0.73, 1.48, 30.0, 15.3)

RES_X = 0.8                # first slot of the resistor array (a dummy)
RES_Y = 17.0               # bottom of the segment bodies
RES_PITCH = 1.4
SEGMENTS, SEGMENT_L = 20, 24.0
VSS_RISER = 0.6            # Metal2 from the tap row to the dummies

IBUF_BUS = SINK_Y + 2.0
IVMID_Y = SINK_Y + 4.0
VMID_BUS = KEEP_Y + 0.5
DUMMY_BUS = RES_Y - 1.0

# ------------------------------------------------------------------------------
# Sinks: XM4, XM3, XM2 half, XM1, XM2 half, one orientation
# ------------------------------------------------------------------------------

tap("ptap1", 0.3, RAIL_VSS, 30.0, 1.0)
label("Metal1", "vss", 15.0, RAIL_VSS + 0.5)

top = SINK_Y + UNIT_W
xm4 = Mos("nmosHV", UNIT_W / 5, UNIT_L, 1, SINK_X, top - UNIT_W / 5)
xm3 = Mos("nmosHV", UNIT_W, UNIT_L, 1, SINK_X + SINK_PITCH, SINK_Y)
xm2a = Mos("nmosHV", UNIT_W, UNIT_L, 1, SINK_X + 2 * SINK_PITCH, SINK_Y)
xm1 = Mos("nmosHV", UNIT_W, UNIT_L, 1, SINK_X + 3 * SINK_PITCH, SINK_Y)
xm2b = Mos("nmosHV", UNIT_W, UNIT_L, 1, SINK_X + 4 * SINK_PITCH, SINK_Y)
sinks = (xm4, xm3, xm2a, xm1, xm2b)

# nref bar over every gate, XM1's drain on it
for device in sinks:
    nref_y = device.gate("top")
    device.run(0, RAIL_VSS + 0.5)
hwire("Metal1", xm4.x0 + 0.34, xm2b.x1, nref_y, width=0.26)
xm1.run(1, nref_y)

# drains
for device in (xm2a, xm2b):
    via(device.strips[1], IBUF_BUS, 1, 2)
hwire("Metal2", xm2a.strips[1], xm2b.strips[1], IBUF_BUS)
label("Metal2", "ibuf", xm1.strips[0] + 1.0, IBUF_BUS, size=0.28)

via(xm3.strips[1], IVMID_Y, 1, 2)
hwire("Metal2", xm3.strips[1] - 1.5, xm3.strips[1], IVMID_Y)
label("Metal2", "ivmid", xm3.strips[1] - 1.0, IVMID_Y, size=0.28)

# ------------------------------------------------------------------------------
# Keeper reference XP1 in its own well
# ------------------------------------------------------------------------------

xp1 = Mos("pmosHV", 4, 4, 4, 2.0, KEEP_Y)
vkeep_y = xp1.gate("top")
for index in (1, 3):
    xp1.run(index, vkeep_y)
xp1.down((0, 2, 4), VMID_BUS)
hwire("Metal2", xp1.strips[0] - 0.2, xp1.strips[-1] + 0.2, VMID_BUS)
label("Metal2", "vmid", xp1.strips[1], VMID_BUS, size=0.28)

# vkeep from XM4's drain up to XP1's gate bar
vkeep_x = xm4.strips[1]
sheet.link(vkeep_x, xm4.y0 + 0.8, vkeep_y)
label("Metal3", "vkeep", vkeep_x, (nref_y + vkeep_y) / 2, size=0.28)

tap("ntap1", 2.0, RAIL_VDD, 18.4, 1.0)
label("Metal1", "vddh", 10.0, RAIL_VDD + 0.5)
rect("NWell", *WELL)
rect("ThickGateOx", *OXIDE)

# ------------------------------------------------------------------------------
# XR1: series segments, a dummy at each end
# ------------------------------------------------------------------------------

slots = [RES_X + k * RES_PITCH for k in range(SEGMENTS + 2)]
for x in slots:
    pcell("rppd", {"w": "0.5u", "l": f"{SEGMENT_L:g}u"}, x, RES_Y)
low, high = RES_Y - 0.28, RES_Y + SEGMENT_L + 0.28

# segment k joins k+1 at the top for odd k, at the bottom for even k
segments = slots[1:-1]
for k in range(1, SEGMENTS):
    y = high if k % 2 else low
    rect("Metal1", segments[k - 1] + 0.02, y - 0.15, segments[k] + 0.48, y + 0.15)

# dummies shorted over their length and tied to vss
for x in (slots[0], slots[-1]):
    rect("Metal1", x + 0.02, DUMMY_BUS - 0.15, x + 0.48, high + 0.15)
    via(x + 0.25, DUMMY_BUS, 1, 2)
hwire("Metal2", VSS_RISER - 0.15, slots[-1] + 0.45, DUMMY_BUS, width=0.39)
vwire("Metal2", VSS_RISER, RAIL_VSS + 0.5, DUMMY_BUS + 0.15)
via(VSS_RISER, RAIL_VSS + 0.5, 1, 2)

# vddh from the well tap to the first segment
vddh_x = segments[0] + 0.25
vwire("Metal1", vddh_x, RAIL_VDD + 0.5, low + 0.15)

# nref from the bar to the last segment
nref_x = segments[-1] + 0.25
sheet.link(nref_x, nref_y, low)

write(ly, OUTPUT)
