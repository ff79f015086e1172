# ==============================================================================
# test_sheet_rows.py  datasheet row tables from sign-off values
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from sheet_rows import SheetRowsError, cell, limit_text, printed, values  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sheet_rows"


def test_values_by_corner():
    rows = values(CASES / "good")
    assert rows["observe_bandwidth"] == [("tt", 25.9), ("ss_hot", 18.8)]
    assert [corner for corner, _ in rows["dc_error"]] == ["tt"] * 4
    assert sorted(value for _, value in rows["offstate_stress"]) == [3.198, 3.469]


@pytest.mark.parametrize("entries", [[3.469, 3.198], [3.198, 3.469]])
def test_cell_takes_the_bounded_side(entries):
    assert cell(entries, None, 3.6, 3) == "3.469"
    assert cell(entries, 3.0, None, 3) == "3.198"
    assert cell(entries, 1.0, 4.0, 2) == "3.20 to 3.47"
    assert cell([], None, 3.6, 3) == ""


def test_limit_text():
    assert limit_text(15, None) == "at least 15"
    assert limit_text(None, 400) == "at most 400"
    assert limit_text(-12, 12) == "within 12"
    assert limit_text(1.9, 2.6) == "1.9 to 2.6"


def test_printed_leaves_out_extra_points():
    found = printed(CASES / "good", "settle", "slew_rise_v_us")
    assert sorted(found) == [("ff_hot", 28.25), ("tt", 31.5)]


@pytest.mark.parametrize("case", ["garbled_value.csv", "unknown_corner.csv", "no_columns.csv"])
def test_bad_values_fail(tmp_path, case):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / case, tmp_path / "spec" / "values.csv")
    with pytest.raises(SheetRowsError):
        values(tmp_path)


def test_missing_run_or_figure_fails(tmp_path):
    with pytest.raises(SheetRowsError):
        values(tmp_path)
    with pytest.raises(SheetRowsError):
        printed(CASES / "good", "settle", "input_kick_mv")
