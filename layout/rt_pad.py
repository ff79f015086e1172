# ==============================================================================
# rt_pad.py  layout of the rein-tap pad network
# ==============================================================================

from drawing import Sheet, new_layout, write

OUTPUT = "build/layout/rt_pad.gds"

ly = new_layout()
sheet = Sheet(ly, "rt_pad")
rect, via, hwire, vwire, label, pcell, tap = (
    sheet.rect, sheet.via, sheet.hwire, sheet.vwire, sheet.label, sheet.pcell, sheet.tap)
Mos = sheet.mos


# ------------------------------------------------------------------------------
# Floor plan (um): pad edge on the left, bus end on the right
# ------------------------------------------------------------------------------

RIGHT = 71.5
ROW_Y = 2.2                # bottom of the device row
ROW_TOP = ROW_Y + 10.0
LOWER = (ROW_Y + 0.3, ROW_Y + 4.6)     # Metal2 band of pad and bus
UPPER = (ROW_Y + 5.4, ROW_Y + 9.7)     # Metal2 band of outi
TAP_TOP = 13.3             # substrate taps above the clamps
RG_Y = 13.6                # XRG, turned along x over the force switch

CLAMP_X = 2.0              # XMCP
XRS_X = 14.0
XRS_Y = ROW_Y + 1.08       # puts the heads in the two bands
SECOND_X = 36.0            # XMCS
SWITCH_X = 40.0            # XMFN

# ------------------------------------------------------------------------------
# Substrate taps: a row under every device, a column and a row around the clamps
# ------------------------------------------------------------------------------

tap("ptap1", 0.0, 0.0, RIGHT, 1.0)
tap("ptap1", 0.0, 1.5, 1.0, 11.3)
tap("ptap1", 0.0, TAP_TOP, 29.5, 1.0)
rect("Metal1", 0.08, 0.5, 0.92, TAP_TOP + 0.5)
label("Metal1", "vss", 20.0, 0.5)

# ------------------------------------------------------------------------------
# Clamps: gate, source and body on vss, drains on pad or outi
# ------------------------------------------------------------------------------

xmcp = Mos("nmosHV", 100, 0.6, 10, CLAMP_X, ROW_Y)
xmcs = Mos("nmosHV", 20, 0.6, 2, SECOND_X, ROW_Y)
for clamp, band in ((xmcp, (LOWER[0], UPPER[1])), (xmcs, UPPER)):
    clamp.gate("bottom")
    rect("Metal1", clamp.x0, 0.5, clamp.x1, ROW_Y - 0.21)
    for index in range(0, clamp.ng + 1, 2):
        clamp.run(index, ROW_Y - 0.34)
    for index in range(1, clamp.ng + 1, 2):
        for step in range(int(band[1] - band[0])):
            via(clamp.strips[index], band[0] + 0.5 + step, 1, 2)

# ------------------------------------------------------------------------------
# Series resistor XRS: pad head below, outi head above
# ------------------------------------------------------------------------------

pcell("rppd", {"w": "20u", "l": "7.4u"}, XRS_X, XRS_Y)

# Vias sit on Metal1 run out from each head, clear of its contacts
pad_head = XRS_Y - 0.43
outi_head = XRS_Y + 7.83
rect("Metal1", XRS_X + 0.02, pad_head - 0.6, XRS_X + 19.98, pad_head)
rect("Metal1", XRS_X + 0.02, outi_head, XRS_X + 19.98, outi_head + 0.6)
for step in range(39):
    x = XRS_X + 0.5 + 0.5 * step
    via(x, pad_head - 0.3, 1, 2)
    via(x, outi_head + 0.3, 1, 2)

# ------------------------------------------------------------------------------
# Force switch XMFN: outi on the even strips, bus on the odd
# ------------------------------------------------------------------------------

xmfn = Mos("nmosHV", 300, 0.6, 30, SWITCH_X, ROW_Y)
for index in range(xmfn.ng + 1):
    band = UPPER if index % 2 == 0 else LOWER
    for step in range(4):
        via(xmfn.strips[index], band[0] + 0.6 + step, 1, 2)

# ------------------------------------------------------------------------------
# Straps: pad over the pad clamp, outi and bus along the row
# ------------------------------------------------------------------------------

rect("Metal2", 0.0, LOWER[0], xmcp.x1 + 0.2, UPPER[1])
rect("Metal2", xmcp.x1 + 0.2, pad_head - 0.6, XRS_X + 20.0, LOWER[1])
rect("Metal2", XRS_X - 0.1, UPPER[0], RIGHT, UPPER[1])
rect("Metal2", xmfn.x0 - 0.2, LOWER[0], RIGHT, LOWER[1])
label("Metal2", "pad", 0.5, ROW_Y + 5.0)
label("Metal2", "outi", RIGHT - 0.5, sum(UPPER) / 2)
label("Metal2", "bus", RIGHT - 0.5, sum(LOWER) / 2)

# ------------------------------------------------------------------------------
# Gate resistor XRG: fsw on the right, fswg on the left down to the gate bar
# ------------------------------------------------------------------------------

RG_END = xmfn.x1
pcell("rppd", {"w": "0.5u", "l": "38u"}, RG_END, RG_Y, turned=True)
fswg_x = RG_END - 38.28
gate_y = xmfn.gate("top", x_from=fswg_x - 0.15)
vwire("Metal1", fswg_x, gate_y - 0.13, RG_Y + 0.48)

fsw_y = RG_Y + 0.25
rect("Metal1", RG_END + 0.13, RG_Y + 0.02, RG_END + 1.25, RG_Y + 0.48)
via(RG_END + 0.95, fsw_y, 1, 2)
hwire("Metal2", RG_END + 0.95, RIGHT, fsw_y, width=0.39)
label("Metal2", "fsw", RIGHT - 0.3, fsw_y, size=0.28)

# vddh has no device here, so a labelled piece carries the port for LVS
rect("Metal2", 2.0, TAP_TOP, 10.0, TAP_TOP + 1.0)
label("Metal2", "vddh", 6.0, TAP_TOP + 0.5)

# ------------------------------------------------------------------------------
# Thick oxide
# ------------------------------------------------------------------------------

rect("ThickGateOx", -0.6, -0.6, RIGHT + 0.6, TAP_TOP + 1.6)

write(ly, OUTPUT)
