# ==============================================================================
# drawing.py  drawing helpers shared by the layout scripts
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

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "ThickGateOx": 44, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "EXTBlock": 111, "TopVia1": 125, "TopMetal1": 126,
}

# Thick-oxide PCell of a schematic name's second letter (XM1, XNcas, XPkeep)
KINDS = {"M": "nmosHV", "N": "nmosHV", "P": "pmosHV"}


def nm(value):
    return int(round(value * 1000))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(layout, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# One cell being drawn, in um
# ------------------------------------------------------------------------------

class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2, purpose=0):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(LAYERS[layer], purpose)).insert(box)

    def pad(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high):
        # Metal1 pads always sit on a wire; upper pads are 0.39 um so a lone one meets the minimum area
        for level in range(low, high):
            self.pad(f"Via{level}", x, y, 0.19)
        for level in range(low, high + 1):
            self.pad(f"Metal{level}", x, y, 0.29 if level == 1 else 0.39)

    def hwire(self, layer, x1, x2, y, width=0.3):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=0.3):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def link(self, x, y1, y2, low1=1, low2=1):
        """Metal3 column between two points, with via stacks down to the given metals."""
        self.via(x, y1, low1, 3)
        self.via(x, y2, low2, 3)
        self.vwire("Metal3", x, y1, y2)

    def label(self, layer, text, x, y, size=0.4):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, purpose=2)
        shapes = self.cell.shapes(self.layout.layer(LAYERS[layer], 25))
        shapes.insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))

    def place(self, cell, x, y, mirror_x=False, turned=False):
        """Instance of a drawn cell with its origin at (x, y); mirror_x flips it about the y axis,
        turned rotates it a quarter anticlockwise."""
        rotation = db.Trans.M90 if mirror_x else db.Trans.R90 if turned else db.Trans.R0
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, nm(x), nm(y))))

    def pcell(self, name, params, x, y, turned=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        drawn = cell.pcell_parameters_by_name()
        for key, value in params.items():
            if str(drawn[key]) != str(value):
                raise RuntimeError(f"{name}: {key} is {drawn[key]}, wanted {value}")
        self.place(cell, x, y, turned=turned)
        return cell

    def tap(self, kind, x, y, width, length):
        self.pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y)

    def mos(self, kind, w, l, ng, x, y):
        return Mos(self, kind, w, l, ng, x, y)

    def named(self, sizes, name, x, y=0.0, top_at=None, kind=None):
        """Thick-oxide MOS named as in the schematic, sized from sizes[name], placed by its foot or its top."""
        w, l, ng = sizes[name]
        if top_at is not None:
            y = top_at - w / ng
        return Mos(self, kind or KINDS[name[1]], w, l, ng, x, y)

    # MIM plates: the top plate (TopMetal1) from a via stack, the bottom (Metal5) on a tab
    def mim(self, side, x, y):
        self.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)

    def top_plate(self, x, y, low, strap):
        """Via stack from Metal{low} to TopMetal1 at (x, y), with a TopMetal1 strap to the plate."""
        self.pcell("via_stack", {"b_layer": f"Metal{low}", "t_layer": "TopMetal1", "vn_columns": 2,
                                 "vn_rows": 2, "vt1_columns": 2, "vt1_rows": 2}, x, y)
        self.rect("TopMetal1", *strap)

    def bottom_plate(self, x, y, low, tab):
        self.pcell("via_stack", {"b_layer": f"Metal{low}", "t_layer": "Metal5", "vn_columns": 2,
                                 "vn_rows": 2}, x, y)
        self.rect("Metal5", *tab)


# ------------------------------------------------------------------------------
# One PCell transistor
# ------------------------------------------------------------------------------

class Mos:
    """Source/drain strip centres and gate finger centres of a placed MOS PCell, in um."""

    def __init__(self, sheet, kind, w, l, ng, x, y):
        self.sheet = sheet
        self.cell = sheet.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)
        self.l, self.ng = l, ng
        self.pitch = l + 0.38
        self.x0, self.y0, self.y1 = x, y, y + w / ng
        self.x1 = x + ng * self.pitch + 0.3
        self.strips = [x + 0.15 + i * self.pitch for i in range(ng + 1)]
        self.fingers = [x + 0.34 + i * self.pitch + l / 2 for i in range(ng)]
        metal1 = self.cell.shapes(sheet.layout.layer(LAYERS["Metal1"], 0))
        drawn = sorted({shape.bbox().center().x for shape in metal1.each()})
        if [nm(v - x) for v in self.strips] != drawn:
            raise RuntimeError(f"{kind} w={w} l={l} ng={ng}: strips differ from the PCell's")

    def gate(self, side, x_from=None, x_to=None):
        """Poly strap over every finger end, with a contact per finger and a Metal1 bar."""
        rect = self.sheet.rect
        y = self.y1 + 0.34 if side == "top" else self.y0 - 0.34
        left = self.x0 + 0.34
        right = self.fingers[-1] + self.l / 2
        rect("GatPoly", left, y - 0.16, right, y + 0.16)
        for x in self.fingers:
            self.sheet.pad("Cont", x, y, 0.16)
        rect("Metal1", left if x_from is None else x_from, y - 0.13, right if x_to is None else x_to, y + 0.13)
        return y

    def side_gate(self, side="top"):
        """A single thin finger's strap run out to the left, contacted beside the device."""
        y = self.y1 + 0.34 if side == "top" else self.y0 - 0.34
        self.sheet.rect("GatPoly", self.x0 - 0.55, y - 0.16, self.fingers[0] + self.l / 2, y + 0.16)
        self.sheet.pad("Cont", self.x0 - 0.3, y, 0.16)
        self.sheet.pad("Metal1", self.x0 - 0.3, y, 0.31)
        return self.x0 - 0.3, y

    def end_gate(self, side):
        """Poly strap contacted beyond both ends only, Metal2 between the contacts, so strips can cross it."""
        y = self.y1 + 0.34 if side == "top" else self.y0 - 0.34
        left, right = self.x0 - 0.45, self.x1 + 0.45
        self.sheet.rect("GatPoly", left - 0.2, y - 0.16, right + 0.2, y + 0.16)
        for x in (left, right):
            self.sheet.pad("Cont", x, y, 0.16)
            self.sheet.pad("Metal1", x, y, 0.31)
            self.sheet.via(x, y, 1, 2)
        self.sheet.hwire("Metal2", left, right, y, width=0.39)
        return y

    def run(self, index, y):
        """Extend a strip's Metal1 to y."""
        x = self.strips[index]
        self.sheet.rect("Metal1", x - 0.08, min(self.y0, y), x + 0.08, max(self.y1, y))

    def down(self, indices, y, high=2):
        for index in indices:
            self.sheet.via(self.strips[index], y, 1, high)
