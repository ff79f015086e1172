# ==============================================================================
# test_wide_metal_space.py  the check of space beside wide metal (M1.f to M5.f)
# ==============================================================================
# Each case in tests/cases/wide_space lists boxes in um; KLayout's Python
# ($PYTHON_EXE) writes them to a GDS and the check reads it.

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wide_space"
CHECK = ROOT / "scripts" / "wide_metal_space.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

WRITE = """
import sys
import klayout.db as db
sys.path.insert(0, sys.argv[3])
from drawing import LAYERS
layout = db.Layout()
layout.dbu = 0.001
cells = {}
for line in open(sys.argv[1]):
    words = line.split()
    if not words or words[0].startswith("#"):
        continue
    cell = words.pop(0) if words[0] not in LAYERS else "top"
    if cell not in cells:
        cells[cell] = layout.create_cell(cell)
    x1, y1, x2, y2 = (int(round(float(v) * 1000)) for v in words[1:])
    cells[cell].shapes(layout.layer(LAYERS[words[0]], 0)).insert(db.Box(x1, y1, x2, y2))
layout.write(sys.argv[2])
"""


def run_check(path):
    return subprocess.run([PYTHON_EXE, str(CHECK), str(path)], capture_output=True, text=True)


def gds_of(case, tmp_path):
    gds = tmp_path / f"{case}.gds"
    subprocess.run([PYTHON_EXE, "-c", WRITE, str(CASES / f"{case}.txt"), str(gds),
                    str(ROOT / "layout")], check=True)
    return gds


def count(result):
    found = re.search(r": (\d+) wide-metal space violations", result.stdout)
    assert found, result.stdout + result.stderr
    return int(found.group(1))


@pytest.mark.parametrize("case, expected", [
    ("plates_close", 1), ("plates_at_rule", 0), ("plates_just_under", 1),
    ("plate_beside_line", 1), ("narrow_lines", 0), ("short_run", 0), ("longer_run", 1),
    ("notch", 1),
])
def test_cases(case, expected, tmp_path):
    result = run_check(gds_of(case, tmp_path))
    assert count(result) == expected
    assert result.returncode == (1 if expected else 0)


def test_violation_is_placed_in_the_gap(tmp_path):
    result = run_check(gds_of("plates_close", tmp_path))
    assert "Metal5" in result.stdout
    assert "(20.150, 10.000)" in result.stdout


def test_two_top_cells_fail(tmp_path):
    result = run_check(gds_of("two_tops", tmp_path))
    assert result.returncode == 2
    assert "2 top cells" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode == 2


def test_garbled_file_fails():
    result = run_check(CASES / "garbled.txt")
    assert result.returncode == 2


def test_no_file_given_fails():
    result = subprocess.run([PYTHON_EXE, str(CHECK)], capture_output=True, text=True)
    assert result.returncode == 2
