# ==============================================================================
# wide_metal_space.py  space beside wide metal on the drawn blocks
# ==============================================================================
"""Checks rules M1.f to M5.f of the kit's design rules: on Metal1 to Metal5, lines at
least one of which is wider than 10 um must be 0.6 um apart where they run side by side
for more than 10 um. The kit's KLayout deck runs these rules as a separation of each
metal from its own parts wider than 10 um. In KLayout 0.30.8 that construction reports a
1 um line 0.3 um beside a 20 um plate but not two such plates 0.3 um apart, and the deck
passed rt_vmid's MIM plates 0.3 um apart, between plates and across notches. Here each
metal's space, notches included, is checked, and an edge pair is kept where either edge
lies on a part wider than 10 um.

    $PYTHON_EXE scripts/wide_metal_space.py build/layout/rt_vmid.gds [...]

Prints each violation with its layer and centre in um, and a count for each file.
Exit 1 on any violation; exit 2 when a file is missing or can't be read, or holds no
single top cell.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from drawing import LAYERS  # noqa: E402

SPACE = 0.6      # um, M1.f to M5.f
WIDE = 10.0      # um, a line wider than this
RUN = 10.0       # um, a parallel run longer than this
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def violations(layout, cell):
    """(layer, x, y) in um of each edge pair that breaks the rule."""
    dbu = layout.dbu
    found = []
    for name in METALS:
        index = layout.find_layer(LAYERS[name], 0)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index))
        metal.merge()
        half = int(round(WIDE / 2 / dbu))
        wide_edges = metal.sized(-half).sized(half).edges()
        pairs = metal.space_check(int(round(SPACE / dbu)), False, db.Metrics.Euclidian, None,
                                  int(round(RUN / dbu)) + 1, None)
        for pair in pairs.each():
            sides = db.Edges([pair.first, pair.second])
            if not (sides & wide_edges).is_empty():
                centre = pair.bbox().center()
                found.append((name, centre.x * dbu, centre.y * dbu))
    return sorted(found)


def main(paths):
    if not paths:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
        except Exception as error:  # KLayout raises RuntimeError on an unreadable file
            print(f"{path}: can't read: {error}", file=sys.stderr)
            return 2
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"{path}: {len(tops)} top cells, not one", file=sys.stderr)
            return 2
        found = violations(layout, tops[0])
        for name, x, y in found:
            print(f"{path}: {name} space under {SPACE:g} um beside a line wider than "
                  f"{WIDE:g} um over a run of more than {RUN:g} um at ({x:.3f}, {y:.3f})")
        print(f"{path}: {tops[0].name}: {len(found)} wide-metal space violations")
        if found:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
