# ==============================================================================
# test_seq_to_spice.py  tests of the JSON netlist to SPICE converter
# ==============================================================================

import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PORTS = "clk rst_n d0 d1 q vddl vss"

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


def two_cells():
    return (CASES / "seq_two_cells.json").read_text()


def subcircuit(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def run(kit_cells, netlist, output, ports=PORTS):
    return seq_to_spice.main([str(netlist), "-o", str(output), "--cells", str(kit_cells), "--ports", ports])


# ------------------------------------------------------------------------------
# Known result
# ------------------------------------------------------------------------------

def test_two_cells_in_kit_port_order(kit_cells):
    text = seq_to_spice.convert(two_cells(), kit_cells.read_text(), PORTS.split())
    assert subcircuit(text) == [
        ".subckt pair clk rst_n d0 d1 q vddl vss",
        "X0 n7 d0 d1 vddl vss sg13g2_nand2_1",
        "X1 q clk n7 rst_n vddl vss sg13g2_dfrbpq_1",
        ".ends pair",
    ]


def test_ports_follow_the_list(kit_cells):
    text = seq_to_spice.convert(two_cells(), kit_cells.read_text(), "vss q d1 d0 rst_n clk vddl".split())
    assert subcircuit(text)[0] == ".subckt pair vss q d1 d0 rst_n clk vddl"


def test_supplies_follow_the_options(kit_cells):
    text = seq_to_spice.convert(two_cells(), kit_cells.read_text(), "clk rst_n d0 d1 q vlogic ground".split(),
                                vdd="vlogic", vss="ground")
    lines = subcircuit(text)
    assert lines[0].endswith(" q vlogic ground")
    assert lines[1] == "X0 n7 d0 d1 vlogic ground sg13g2_nand2_1"


def test_command_line_writes_the_file(kit_cells, tmp_path):
    output = tmp_path / "pair.sp"
    assert run(kit_cells, CASES / "seq_two_cells.json", output) == 0
    assert ".subckt pair clk rst_n d0 d1 q vddl vss" in output.read_text()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_unknown_cell_fails(kit_cells, tmp_path):
    output = tmp_path / "pair.sp"
    assert run(kit_cells, CASES / "seq_unknown_cell.json", output, "a b y vddl vss") == 1
    assert not output.exists()
    with pytest.raises(seq_to_spice.ConversionError, match="unknown cell sg13g2_nand2_9"):
        seq_to_spice.convert((CASES / "seq_unknown_cell.json").read_text(), kit_cells.read_text(),
                             "a b y vddl vss".split())


def test_missing_file_fails(kit_cells, tmp_path):
    output = tmp_path / "pair.sp"
    assert run(kit_cells, tmp_path / "absent.json", output) == 1
    assert not output.exists()


@pytest.mark.parametrize("text", [
    two_cells()[:400],
    "",
    '{"modules": ["pair"]}',
    two_cells().replace('"connections"', '"links"'),
])
def test_garbled_netlist_fails(kit_cells, text):
    with pytest.raises(seq_to_spice.ConversionError, match="not a Yosys JSON netlist"):
        seq_to_spice.convert(text, kit_cells.read_text(), PORTS.split())


@pytest.mark.parametrize("ports, message", [
    ("clk rst_n d0 d1 d2 q vddl vss", "port d2 is missing from the module"),
    ("clk rst_n d0 q vddl vss", "port d1 is missing from the port list"),
    ("clk rst_n d0 d1 q vddl", "both vddl and vss"),
    ("clk clk rst_n d0 d1 q vddl vss", "each port once"),
])
def test_port_list_mismatch_fails(kit_cells, ports, message):
    with pytest.raises(seq_to_spice.ConversionError, match=message):
        seq_to_spice.convert(two_cells(), kit_cells.read_text(), ports.split())


def cell(netlist, type_name):
    cells = netlist["modules"]["pair"]["cells"].values()
    return next(item for item in cells if item["type"] == type_name)


def unplug_clock(netlist):
    del cell(netlist, "sg13g2_dfrbpq_1")["connections"]["CLK"]


def tie_input(netlist):
    cell(netlist, "sg13g2_nand2_1")["connections"]["A"] = ["0"]


def widen_pin(netlist):
    cell(netlist, "sg13g2_nand2_1")["connections"]["A"] = [4, 5]


def add_pin(netlist):
    cell(netlist, "sg13g2_nand2_1")["connections"]["C"] = [4]


def share_ports(netlist):
    netlist["modules"]["pair"]["ports"]["q"]["bits"] = [2]


def clash_names(netlist):
    netlist["modules"]["pair"]["netnames"]["Q"] = {"hide_name": 0, "bits": [7], "attributes": {}}


@pytest.mark.parametrize("change, message", [
    (unplug_clock, "pin CLK of X1 .* has 0 nets"),
    (tie_input, "tied to 0; use a tie cell"),
    (widen_pin, "pin A of X0 .* has 2 nets"),
    (add_pin, "do not fit sg13g2_nand2_1"),
    (share_ports, "shares a net with another port"),
    (clash_names, "two nets share a SPICE name"),
])
def test_broken_netlist_fails(kit_cells, change, message):
    netlist = json.loads(two_cells())
    change(netlist)
    with pytest.raises(seq_to_spice.ConversionError, match=message):
        seq_to_spice.convert(json.dumps(netlist), kit_cells.read_text(), PORTS.split())
