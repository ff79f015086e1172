# ==============================================================================
# test_seq_to_spice.py  tests of the mapped-netlist to SPICE converter
# ==============================================================================

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("seq_to_spice", ROOT / "scripts" / "seq_to_spice.py")
seq_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_to_spice)


@pytest.fixture(scope="module")
def kit_cells():
    # The kit's own file, so a change in its port order shows up here
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    path = Path(pdk) / seq_to_spice.KIT_CELLS
    assert path.is_file(), f"missing {path}"
    return path


def subcircuit(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


# ------------------------------------------------------------------------------
# Known result
# ------------------------------------------------------------------------------

def test_two_cells_in_kit_port_order(kit_cells):
    text = seq_to_spice.convert((CASES / "seq_two_cells.v").read_text(), kit_cells.read_text())
    assert subcircuit(text) == [
        ".subckt pair clk rst_n d0 d1 q vddl vss",
        "X_0_ n_1 d0 d1 vddl vss sg13g2_nand2_1",
        "X_1_ q clk n_1 rst_n vddl vss sg13g2_dfrbpq_1",
        ".ends pair",
    ]


def test_supplies_follow_the_options(kit_cells):
    text = seq_to_spice.convert((CASES / "seq_two_cells.v").read_text(), kit_cells.read_text(),
                                vdd="vlogic", vss="ground")
    lines = subcircuit(text)
    assert lines[0].endswith(" q vlogic ground")
    assert lines[1] == "X_0_ n_1 d0 d1 vlogic ground sg13g2_nand2_1"


def test_command_line_writes_the_file(kit_cells, tmp_path):
    output = tmp_path / "pair.sp"
    status = seq_to_spice.main([str(CASES / "seq_two_cells.v"), "-o", str(output),
                                "--cells", str(kit_cells),
                                "--ports", "clk rst_n d0 d1 q vddl vss"])
    assert status == 0
    assert ".subckt pair clk rst_n d0 d1 q vddl vss" in output.read_text()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_unknown_cell_fails(kit_cells, tmp_path):
    output = tmp_path / "pair.sp"
    status = seq_to_spice.main([str(CASES / "seq_unknown_cell.v"), "-o", str(output),
                                "--cells", str(kit_cells)])
    assert status == 1
    assert not output.exists()
    with pytest.raises(seq_to_spice.ConversionError, match="unknown cell sg13g2_nand2_9"):
        seq_to_spice.convert((CASES / "seq_unknown_cell.v").read_text(), kit_cells.read_text())


@pytest.mark.parametrize("old, new, message", [
    ("    .CLK(clk),\n", "", "pin CLK of _1_ is unconnected"),
    (".CLK(clk)", ".CLK()", "pin CLK of _1_ is unconnected"),
    (".A(d[0])", ".A(1'b0)", "tie cell"),
    (".A(d[0])", ".A(d[2])", "bit 2 is outside d"),
    ("  wire q;\n", "  wire q;\n  assign q = clk;\n", "assign is not supported"),
    ("  wire q;\n", "  wire q;\n  q <= clk;\n", "line 14: cannot parse"),
])
def test_broken_netlist_fails(kit_cells, old, new, message):
    text = (CASES / "seq_two_cells.v").read_text()
    assert old in text
    with pytest.raises(seq_to_spice.ConversionError, match=message):
        seq_to_spice.convert(text.replace(old, new, 1), kit_cells.read_text())


def test_wrong_port_order_fails(kit_cells, tmp_path):
    status = seq_to_spice.main([str(CASES / "seq_two_cells.v"), "-o", str(tmp_path / "pair.sp"),
                                "--cells", str(kit_cells), "--ports", "rst_n clk d0 d1 q vddl vss"])
    assert status == 1
