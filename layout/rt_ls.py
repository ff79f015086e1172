# ==============================================================================
# rt_ls.py  layout of the cascoded latch level shifter
# ==============================================================================

from drawing import Sheet, new_layout, write

OUTPUT = "build/layout/rt_ls.gds"

# ------------------------------------------------------------------------------
# Device sizes: w (um), l (um), fingers drawn
# ------------------------------------------------------------------------------

SIZE = {
    # the a and b halves of the latch share one entry
    "XPl":    (2, 0.5, 1),
    "XPc":    (12, 0.5, 2),
    "XNc":    (12, 0.6, 1),
    "XNl":    (24, 0.6, 2),
    "XNf":    (2, 0.6, 1),
    "XNs":    (0.5, 2, 1),
    "XPo":    (8, 0.5, 1),
    "XPoc":   (16, 0.5, 2),
    "XNoc":   (8, 0.6, 1),
    "XNo":    (8, 0.6, 1),
    # cascode bias
    "XPncas": (4, 1, 1),
    "XPbias": (0.3, 20, 1),
    "XNcas":  (20, 0.6, 2),     # two fingers of 10 um
    # vddl detector, edge assist, off level
    "XPdet":  (0.3, 20, 1),
    "XNdet":  (1, 0.6, 1),
    "XNdd1":  (1, 0.6, 1),
    "XNdd2":  (1, 0.6, 1),
    "XNhold": (12, 0.6, 1),
    "XNeac":  (4, 0.6, 1),
    "XNea":   (4, 0.6, 1),
    "XPm":    (4, 0.5, 1),
    "XPmc":   (4, 0.5, 1),
    "XNm":    (8, 0.6, 1),
    # thin-oxide input inverter
    "XPinv":  (1, 0.13, 1),
    "XNinv":  (0.5, 0.13, 1),
}

# MIM side (um), square
CAP = {"XCncas": 12, "XCcas": 12, "XCdet": 5}


def height_of(name):
    w, l, ng = SIZE[name]
    return w / ng


# ------------------------------------------------------------------------------
# Rows (um): two NMOS rows, a tap row, the PMOS band, from the bottom
# ------------------------------------------------------------------------------

# The channel draws on these rows, so that its taps and tracks run straight on
ROW_GAP = 1.2
YA = 4.5
YA_TOP = (YA + max(map(height_of, ("XNl", "XNo", "XNhold", "XNm", "XNcas"))) + ROW_GAP
          + max(map(height_of, ("XNc", "XNoc", "XNf", "XNeac"))))
TAP_AB = YA_TOP + 1.65
YB = YA_TOP + 4.3
# A cascode's own well and tap, then the well spacing, before the next PMOS
WELL_GAP = 0.7 + 1.0 + 0.62 + 1.8 + 0.62
YB_TOP = YB + max(height_of("XPoc") + WELL_GAP + height_of("XPo"),
                  height_of("XPc") + WELL_GAP + height_of("XPl"))
TOP_TAP = YB_TOP + 5.6

# Metal2 tracks below the lower row, beside the tap row and above the PMOS band
BOT = [1.75, 2.35, 2.95, 3.55]
OUTBM_T, OUTBH_T, VSS_T, VMREF_T, OUT_T = (YA_TOP + 0.95, YA_TOP + 1.55, TAP_AB + 0.5,
                                          YA_TOP + 2.75, YA_TOP + 3.35)
TOP = [YB_TOP + 0.95 + 0.6 * k for k in range(4)]

# Columns (um)
LEFT = 0.5                 # track ends toward the channel
BIAS_X = 5.3               # XNcas, with XPncas 1.3 um to its left
AXIS = 18.6                # the latch halves mirror about it
INNER = 1.0                # each half's offset from the axis
RIGHT_X = AXIS + INNER + 12.0
INV_X = RIGHT_X + 13.0     # thin-oxide inverter, outside the thick-oxide marker
WIDTH = INV_X + 3.0
CAP_X = INNER + 4.2        # top-plate columns of the cascode MIMs, from the axis


# ------------------------------------------------------------------------------
# One latch half, drawn once with the axis on x = 0
# ------------------------------------------------------------------------------

class Half:
    """Latch branch, copy and output stage of one side; x positions are the half's own."""

    def __init__(self, layout):
        sheet = Sheet(layout, "rt_ls_half")
        self.cell = sheet.cell
        rect, via, hwire, link = sheet.rect, sheet.via, sheet.hwire, sheet.link

        def device(name, x, y=0.0, top_at=None):
            return sheet.named(SIZE, name, x, y, top_at)

        hx = INNER
        xnl = device("XNl", hx + 0.3, YA)
        xnc = device("XNc", xnl.strips[1] - 0.15, top_at=YA_TOP)
        xns = device("XNs", hx + 3.6, YA)
        xnf = device("XNf", xns.x0, top_at=YA_TOP)
        xno = device("XNo", hx + 7.3, YA)
        xnoc = device("XNoc", xno.x0, top_at=YA_TOP)
        xnl.run(1, xnc.y0)
        xns.run(0, xnf.y0)
        xno.run(0, xnoc.y0)

        xpc = device("XPc", hx + 0.62, YB)
        xpoc = device("XPoc", hx + 5.72, YB)
        xpl = device("XPl", xpc.x0, top_at=YB_TOP)
        xpo = device("XPo", xpoc.x0, top_at=YB_TOP)

        # vss of the lower row
        xnl.down((0, 2), YA + 0.25)
        xns.down((1,), YA + 0.25)
        xno.down((1,), YA + 0.25)

        # gates below the lower row: vcas on the starved copy, the copy on the output pull-down
        xnl.gate("bottom")
        low = xns.gate("bottom", x_from=xns.x0 + 0.45)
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

        # vncas above the upper row, vcas below the PMOS cascodes
        for each in (xnc, xnf, xnoc):
            each.gate("top")

        # PMOS cascodes in wells of their own, tied to their sources
        for cascode in (xpc, xpoc):
            cascode.gate("bottom", x_to=cascode.x1 + 0.5)
            well_tap = cascode.y1 + 0.7
            for index in (0, 2):
                cascode.run(index, cascode.y1 + 0.3)
            rect("Metal1", cascode.strips[0] - 0.08, cascode.y1 + 0.22, cascode.strips[2] + 0.08, well_tap + 0.5)
            sheet.tap("ntap1", (cascode.x0 + cascode.x1) / 2 - 0.5, well_tap, 1.0, 1.0)
            rect("NWell", cascode.x0 - 0.62, cascode.y0 - 0.62, cascode.x1 + 0.62, well_tap + 1.62)
        xpl.run(0, xpc.y1 + 1.0)
        xpo.run(0, xpoc.y1 + 1.0)

        # vddh of the latch and output PMOS; their gates on bars above
        xpl.down((1,), YB_TOP - 1.0)
        xpo.down((1,), YB_TOP - 1.0)
        xpl.gate("top")
        xpo.gate("top")

        self.input = xnl.fingers[0]          # latch input gate, bar at YA - 0.34
        self.latch = xnl.strips[1]           # la or lb
        self.copy = xno.fingers[0]           # ca or cb, end of its BOT[3] wire
        self.output = xpoc.strips[1]         # out or outb column
        self.output_low = xnoc.strips[1]     # out or outb on its o_y wire
        self.output_high = xpoc.strips[2]    # outh or outbh strip
        self.output_high_bar = ((xpoc.x0 + xpoc.x1) / 2, xpoc.y1 + 0.6)
        self.node = xpl.strips[0]            # ha or hb
        self.latch_gate = xpl.fingers[0]
        self.output_gate = xpo.fingers[0]
        self.vddh = xpo.strips[1]
        self.vcas_stub = stub
        self.vncas_end = xnoc.fingers[0] + 0.3
        self.vcas_end = xpoc.x1 + 0.5
        self.well_edge = xpoc.x1 + 0.62


# ------------------------------------------------------------------------------
# The level shifter
# ------------------------------------------------------------------------------

def draw(layout):
    """Draw cell rt_ls; returns it and its port labels, {name: (layer, x, y)} in um."""
    sheet = Sheet(layout, "rt_ls")
    rect, pad, via, hwire, vwire, link, label, tap = (
        sheet.rect, sheet.pad, sheet.via, sheet.hwire, sheet.vwire, sheet.link, sheet.label, sheet.tap)

    def device(name, x, y=0.0, top_at=None, kind=None):
        return sheet.named(SIZE, name, x, y, top_at, kind)

    # ------------------------------------------------------------------
    # Latch halves, half a mirrored to the left of the axis
    # ------------------------------------------------------------------

    half = Half(layout)
    sheet.place(half.cell, AXIS, 0.0, mirror_x=True)
    sheet.place(half.cell, AXIS, 0.0)

    def at_a(x):
        return AXIS - x

    def at_b(x):
        return AXIS + x

    # in on half a's input, inb on half b's
    for at, track in ((at_a, BOT[0]), (at_b, BOT[1])):
        x = at(half.input)
        rect("Metal1", x - 0.145, track, x + 0.145, YA - 0.34)
        via(x, track, 1, 2)

    # ha and hb; each latch PMOS takes the other half's node, each output PMOS its own
    for at, own, other in ((at_a, TOP[0], TOP[1]), (at_b, TOP[1], TOP[0])):
        link(at(half.node), YB_TOP - 1.7, own, 1, 2)
        for x, track in ((at(half.latch_gate), other), (at(half.output_gate), own)):
            rect("Metal1", x - 0.145, YB_TOP + 0.34, x + 0.145, track)
            via(x, track, 1, 2)
    hwire("Metal2", at_a(half.output_gate), at_b(half.latch_gate), TOP[0])
    hwire("Metal2", at_a(half.latch_gate), at_b(half.output_gate), TOP[1])

    # ------------------------------------------------------------------
    # Cascode bias
    # ------------------------------------------------------------------

    # XNcas is a diode: its middle strip runs down onto the gate bar
    xncas = device("XNcas", BIAS_X, YA)
    vcas_low = xncas.gate("bottom")
    xncas.run(1, vcas_low)
    xncas.down((0, 2), YA + 0.25)
    rect("Metal1", xncas.fingers[0], vcas_low, xncas.fingers[0] + 0.29, BOT[2])
    via(xncas.fingers[0] + 0.145, BOT[2], 1, 2)

    # XPncas is a diode on vncas, its source runs up to the latch's vddh track
    xpncas = device("XPncas", BIAS_X - 1.3, YB)
    vncas_low = xpncas.gate("bottom", x_from=xpncas.strips[0] - 0.08)
    xpncas.run(0, vncas_low)
    xpncas.run(1, YB_TOP - 1.0)
    xpncas.down((1,), YB_TOP - 1.0)
    hwire("Metal2", xpncas.strips[1], at_b(half.vddh), YB_TOP - 1.0)

    # XPdet over XPbias, sharing the vss gate bar; sources on vncas at the left
    bias_y = YB_TOP + 3.5
    xpbias = device("XPbias", AXIS - 10.0, bias_y)
    xpdet = device("XPdet", xpbias.x0 + 1.0, bias_y + height_of("XPbias") + 0.68)
    bias_bar = xpbias.gate("top", x_from=xpdet.strips[0] + 0.35)
    xpdet.gate("bottom", x_from=xpdet.strips[0] + 0.35)
    xpbias.run(0, bias_bar)
    xpdet.run(0, bias_bar)
    rect("Metal1", xpbias.strips[0] - 0.08, bias_bar - 0.13, xpdet.strips[0] + 0.08, bias_bar + 0.13)

    # vncas: the bias sources, XPncas, and the bar over every NMOS cascode
    vncas_x = xpbias.strips[0]
    link(vncas_x, YB + 3.0, bias_bar, 2, 1)
    xpncas.down((0,), YB + 3.0)
    hwire("Metal2", xpncas.strips[0], vncas_x, YB + 3.0)
    vncas_link = xpncas.fingers[0]
    link(vncas_link, YA_TOP + 0.34, vncas_low)
    rect("Metal1", vncas_link - 0.145, YA_TOP + 0.21, at_b(half.vncas_end), YA_TOP + 0.47)

    # vcas: XNcas and both copies below, the axis column, the bar under every PMOS cascode, XPbias
    hwire("Metal2", xncas.fingers[0] + 0.145, at_b(half.vcas_stub), BOT[2])
    link(AXIS, BOT[2], YB - 0.34, 2, 1)
    vcas_top = xpbias.strips[1]
    xpbias.down((1,), xpbias.y0 + 0.15, 3)
    xpbias.run(1, xpbias.y0 - 0.3)
    xpdet.run(1, xpdet.y1 + 0.3)
    link(vcas_top, YB - 0.34, xpbias.y0 + 0.15)
    rect("Metal1", at_a(half.vcas_end), YB - 0.47, vcas_top + 0.145, YB - 0.21)

    # ------------------------------------------------------------------
    # Off level, vddl detector and edge assist, right of half b
    # ------------------------------------------------------------------

    xnm = device("XNm", RIGHT_X, YA)
    xnhold = device("XNhold", xnm.x1 + 0.7, YA)
    xndd2 = device("XNdd2", xnhold.x1 + 0.7, YA)
    xndd1 = device("XNdd1", xndd2.x0, xndd2.y1 + ROW_GAP)
    xndet = device("XNdet", xndd2.x1 + 0.7, YA)
    xnea = device("XNea", xndet.x1 + 0.7, YA)
    xneac = device("XNeac", xnea.x0, top_at=YA_TOP)
    xpm = device("XPm", xnm.strips[0] - 1.03, YB)
    xpmc = device("XPmc", xpm.x0, top_at=YB_TOP)
    for each in (xnm, xnhold, xndd2, xndet, xnea):
        each.down((1,), YA + 0.25)

    # cb on the off-level pull-down
    xnm.gate("bottom")
    rect("Metal1", xnm.fingers[0] - 0.145, BOT[3], xnm.fingers[0] + 0.145, YA - 0.34)
    via(xnm.fingers[0], BOT[3], 1, 2)
    hwire("Metal2", at_b(half.copy), xnm.fingers[0], BOT[3])

    # outbm: XNm and XPmc drains, out to the left edge
    outbm_x = xnm.strips[0]
    link(outbm_x, YA + 7.5, YB_TOP - 2.0)
    via(outbm_x, OUTBM_T, 2, 3)
    hwire("Metal2", LEFT, outbm_x, OUTBM_T)

    # outbh: half b's output stage source, out to the left edge
    outbh_x = at_b(half.output_high)
    via(outbh_x, YB + 1.0, 1, 3)
    link(outbh_x, OUTBH_T, YB + 1.0, 2, 3)
    hwire("Metal2", LEFT, outbh_x, OUTBH_T)

    # qm between the off-level PMOS, out on the lower gate, vss on the upper
    out_x = at_a(half.output)
    via(out_x, OUT_T, 2, 3)
    xpm.run(0, xpmc.y0)
    out_bar = xpm.gate("bottom")
    rect("Metal1", xpm.fingers[0] - 0.145, OUT_T, xpm.fingers[0] + 0.145, out_bar)
    via(xpm.fingers[0], OUT_T, 1, 2)
    hwire("Metal2", out_x, xpm.fingers[0], OUT_T)
    vmref_x = xpm.x1 + 0.7
    xpm.down((1,), YB + 2.0)
    hwire("Metal2", xpm.strips[1], vmref_x, YB + 2.0)
    link(vmref_x, VMREF_T, YB + 2.0, 2, 2)
    hwire("Metal2", LEFT, vmref_x, VMREF_T)

    vss_top = vmref_x + 0.8
    vss_bar = xpmc.gate("top")
    rect("Metal1", xpmc.fingers[0] - 0.145, vss_bar, xpmc.fingers[0] + 0.145, TOP[2])
    via(xpmc.fingers[0], TOP[2], 1, 2)
    bias_vss = xpbias.x1 + 0.42
    rect("Metal1", bias_vss - 0.145, TOP[2], bias_vss + 0.145, bias_bar)
    via(bias_vss, TOP[2], 1, 2)
    hwire("Metal2", bias_vss, vss_top, TOP[2])
    link(vss_top, VSS_T, TOP[2], 2, 2)

    # lb to the hold device, in the gap between the NMOS rows
    lb_y = YA + max(height_of("XNl"), height_of("XNhold")) + ROW_GAP / 2
    xnhold.run(0, lb_y)
    xnhold.down((0,), lb_y)
    via(at_b(half.latch), lb_y, 1, 2)
    hwire("Metal2", at_b(half.latch), xnhold.strips[0], lb_y)

    # det: the hold device's gate, the diodes, the detector NMOS and PMOS, the MIM
    xnhold.gate("bottom")
    rect("Metal1", xnhold.fingers[0] - 0.145, BOT[3], xnhold.fingers[0] + 0.145, YA - 0.34)
    via(xnhold.fingers[0], BOT[3], 1, 2)
    detd_bar = xndd2.gate("bottom", x_from=xndd2.strips[0] - 0.08)
    xndd2.run(0, detd_bar)
    xndd2.run(0, xndd1.y0)
    det_bar = xndd1.gate("top", x_to=xndd1.strips[1] + 0.08)
    xndd1.run(1, det_bar)
    det_y = xndd1.y0 + 0.5
    xndd1.down((1,), det_y)
    xndet.gate("bottom", x_from=xndet.x0 + 0.45)
    xndet.run(0, BOT[3])
    xndet.run(0, det_y)
    via(xndet.strips[0], BOT[3], 1, 2)
    hwire("Metal2", xnhold.fingers[0], xndet.strips[0], BOT[3])
    hwire("Metal2", xndd1.strips[1], xndet.strips[0], det_y)
    det_x = xndet.strips[0]
    det_top = xpdet.y0 + 0.15
    xpdet.down((1,), det_top)
    hwire("Metal2", xpdet.strips[1], det_x, det_top)
    link(det_x, det_y, det_top, 1, 2)

    # vddl on the detector's gate
    vddl_stub = xndet.fingers[0] + 0.1
    rect("Metal1", vddl_stub - 0.145, BOT[2], vddl_stub + 0.145, YA - 0.34)
    via(vddl_stub, BOT[2], 1, 2)

    # edge assist: outbe between the pair, outb on the upper gate and drain, in on the lower
    xnea.run(0, xneac.y0)
    outb_bar = xneac.gate("top", x_to=xneac.strips[1] + 0.08)
    xneac.run(1, outb_bar)
    xneac.down((1,), YA_TOP - 1.6)
    hwire("Metal2", at_b(half.output_low), xneac.strips[1], YA_TOP - 1.6)
    xnea.gate("bottom")
    rect("Metal1", xnea.fingers[0] - 0.145, BOT[0], xnea.fingers[0] + 0.145, YA - 0.34)
    via(xnea.fingers[0], BOT[0], 1, 2)

    # ------------------------------------------------------------------
    # Thin-oxide inverter of the input
    # ------------------------------------------------------------------

    xninv = device("XNinv", INV_X, YA, kind="nmos")
    xpinv = device("XPinv", INV_X, YA + 3.0, kind="pmos")
    finger = xninv.fingers[0]
    rect("GatPoly", finger - 0.065, xninv.y1, finger + 0.065, xpinv.y0)
    rect("GatPoly", INV_X - 0.7, YA + 1.6, finger + 0.065, YA + 1.92)
    in_x = INV_X - 0.45
    pad("Cont", in_x, YA + 1.76, 0.16)
    rect("Metal1", in_x - 0.145, BOT[0], in_x + 0.145, YA + 1.91)
    via(in_x, BOT[0], 1, 2)
    hwire("Metal2", at_a(half.input), in_x, BOT[0])

    # inb to half b's input pull-down
    rect("Metal1", xninv.strips[1] - 0.08, xninv.y1, xninv.strips[1] + 0.08, xpinv.y0)
    xninv.run(1, BOT[1])
    via(xninv.strips[1], BOT[1], 1, 2)
    hwire("Metal2", at_b(half.input), xninv.strips[1], BOT[1])
    xninv.down((0,), YA + 0.25)

    # vddl: the PMOS source and its well
    vddl_tap = xpinv.y1 + 0.9
    tap("ntap1", INV_X - 0.35, vddl_tap, 1.0, 1.0)
    xpinv.run(0, vddl_tap + 0.5)
    rect("NWell", INV_X - 0.97, xpinv.y0 - 0.31, INV_X + 1.27, vddl_tap + 1.62)
    vddl_x = INV_X + 2.0
    via(INV_X + 0.15, vddl_tap + 0.5, 1, 2)
    hwire("Metal2", INV_X + 0.15, vddl_x, vddl_tap + 0.5)
    link(vddl_x, BOT[2], vddl_tap + 0.5, 2, 2)
    hwire("Metal2", vddl_stub, vddl_x, BOT[2])

    # ------------------------------------------------------------------
    # MIM capacitors: top plates up from a via stack, bottom plates on a Metal5 tab
    # ------------------------------------------------------------------

    # vcas and vncas either side of the axis over the lower row, bottom plates on vss
    cas_y = YA + 0.5
    cas_top = cas_y + CAP["XCcas"]
    sheet.mim(CAP["XCcas"], AXIS - 0.5 - CAP["XCcas"], cas_y)
    sheet.mim(CAP["XCncas"], AXIS + 0.5, cas_y)
    plate_y = cas_top + 2.5
    for x in (at_a(CAP_X), at_b(CAP_X)):
        sheet.top_plate(x, plate_y, 3, (x - 1.05, cas_top - 2.0, x + 1.05, plate_y + 1.05))
    via(at_a(CAP_X), BOT[2], 2, 3)
    vwire("Metal3", at_a(CAP_X), BOT[2], plate_y)
    via(at_b(CAP_X), YA_TOP + 0.34, 1, 3)
    vwire("Metal3", at_b(CAP_X), plate_y, YA_TOP + 0.34)
    cas_left = AXIS - 0.5 - CAP["XCcas"]
    sheet.bottom_plate(cas_left - 1.0, YA + 0.25, 2, (cas_left - 1.4, YA - 0.3, cas_left, cas_y + 0.3))

    # det under vddh, beside the off-level PMOS
    right_tap = vss_top + 0.5
    det_cap = (det_x - 1.1, YB + 2.0)
    sheet.mim(CAP["XCdet"], *det_cap)
    det_cap_top = det_cap[1] + CAP["XCdet"]
    sheet.bottom_plate(det_x, det_cap_top + 1.5, 3, (det_x - 0.5, det_cap_top, det_x + 0.5, det_cap_top + 1.9))
    sheet.top_plate(right_tap + 0.5, YB + 4.5, 1, (right_tap - 0.55, YB + 3.45, det_cap[0] + 2.0, YB + 5.55))

    # ------------------------------------------------------------------
    # Substrate and well taps, vss and vddh
    # ------------------------------------------------------------------

    tap("ptap1", 0.2, 0.0, WIDTH - 0.4, 1.0)
    tap("ptap1", 0.2, TAP_AB, WIDTH - 0.4, 1.0)
    hwire("Metal2", LEFT, WIDTH - 0.5, VSS_T)
    for x in (2.0, 8.0, AXIS - 3.0, AXIS + 3.0, RIGHT_X - 3.0, RIGHT_X + 7.0, INV_X + 1.0):
        via(x, VSS_T, 1, 2)

    # vss under the lower row, down to the bottom tap row
    hwire("Metal2", BIAS_X - 1.5, xninv.strips[0], YA + 0.25)
    for x in (BIAS_X - 1.3, at_b(CAP_X), RIGHT_X - 1.3, INV_X - 1.4):
        link(x, 0.5, YA + 0.25, 1, 2)

    tap("ntap1", 1.0, TOP_TAP, WIDTH - 2.0, 1.0)

    # well taps at both ends of the PMOS band
    tap("ntap1", 1.0, YB, 1.0, YB_TOP - YB)
    rect("Metal1", 1.1, YB_TOP - 0.5, 1.9, TOP_TAP + 0.5)
    tap("ntap1", right_tap, YB, 1.0, YB_TOP - YB)
    rect("Metal1", right_tap + 0.1, YB_TOP - 0.5, right_tap + 0.9, TOP_TAP + 0.5)
    link(xpncas.strips[1], YB_TOP - 1.0, TOP_TAP + 0.5)

    # ------------------------------------------------------------------
    # Wells, implant and thick oxide
    # ------------------------------------------------------------------

    # The cascode islands of both halves lie between island_low and island_high
    island_low = YB - 0.62
    island_high = YB + max(height_of("XPoc"), height_of("XPc")) + WELL_GAP - 0.62
    island_left = at_a(half.well_edge)
    rect("NWell", 0.38, island_low, island_left - 2.0, TOP_TAP + 1.62)
    rect("NWell", island_left - 2.0, island_high, WIDTH - 0.38, TOP_TAP + 1.62)
    rect("NWell", xpm.x0 - 0.62, island_low, right_tap + 1.62, island_high)
    rect("pSD", xpbias.x0 - 0.18, xpbias.y0 - 0.4, max(xpbias.x1, xpdet.x1) + 0.18, xpdet.y1 + 0.4)
    rect("ThickGateOx", -0.5, -0.7, INV_X - 1.5, TOP_TAP + 2.3)
    rect("ThickGateOx", INV_X - 1.5, vddl_tap + 3.0, WIDTH + 0.5, TOP_TAP + 2.3)

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    ports = {
        "in":    ("Metal2", in_x - 2.0, BOT[0]),
        "out":   ("Metal2", out_x + 1.5, OUT_T),
        "outb":  ("Metal2", xneac.strips[1] - 1.5, YA_TOP - 1.6),
        "outh":  ("Metal1", at_a(half.output_high_bar[0]), half.output_high_bar[1]),
        "outbh": ("Metal2", LEFT + 0.5, OUTBH_T),
        "outbm": ("Metal2", LEFT + 0.5, OUTBM_T),
        "vddh":  ("Metal1", 10.0, TOP_TAP + 0.5),
        "vddl":  ("Metal3", vddl_x, YA + 2.0),
        "vmref": ("Metal2", LEFT + 0.5, VMREF_T),
        "vss":   ("Metal1", 10.0, 0.5),
    }
    for name, (layer, x, y) in ports.items():
        label(layer, name, x, y, size=0.4 if layer == "Metal1" else 0.28)
    return sheet.cell, ports


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    write(layout, OUTPUT)
