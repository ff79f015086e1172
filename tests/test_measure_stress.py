# ==============================================================================
# test_measure_stress.py  device stress on a hand-written hierarchical deck
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.raw import write_raw  # noqa: E402
from measure.stress import NetlistError, figure, flatten, judge, main, read_deck  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = CASES / "stress" / "run.sp"
TIME = np.arange(6) * 1e-9


def waveforms(drain_peak, gate_dip, thin_peak=2.0):
    """Node voltages of cases/stress; one event per nanosecond.

    1 ns: d rises, so xdut.xm3 sees vds of thin_peak.
    2 ns: a rises, so xdut.xleg.xm1 sees vds of drain_peak - 0.1.
    3 ns: e falls, so xm4 sees vgd of gate_dip + 0.5.
    """
    nodes = {"v(a)": 0.0, "v(b)": 0.2, "v(c)": 0.0, "v(d)": 0.0, "v(e)": 0.0, "v(f)": 0.5,
             "v(xdut.xleg.mid)": 0.1}
    nodes = {name: np.full(TIME.shape, value) for name, value in nodes.items()}
    nodes["v(d)"][1] = thin_peak
    nodes["v(a)"][2] = drain_peak
    nodes["v(e)"][3] = -gate_dip
    return nodes


def run(tmp_path, capsys, nodes, *options, deck=DECK):
    path = tmp_path / "offstate.raw"
    write_raw(path, TIME, nodes)
    code = main(["--raw", str(path), "--deck", str(deck), *options])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, out


# ------------------------------------------------------------------------------
# Parsing and flattening
# ------------------------------------------------------------------------------

def test_flatten():
    devices, leaves = flatten(*read_deck(DECK))
    found = {device.name: (device.cell, device.drain, device.gate, device.source)
             for device in devices}
    assert found == {
        "xdut.xleg.xm1": ("sg13_hv_nmos", "a", "b", "xdut.xleg.mid"),
        "xdut.xleg.xm2": ("sg13_hv_nmos", "xdut.xleg.mid", "b", "c"),
        "xdut.xm3": ("sg13_lv_nmos", "d", "b", "0"),
        "xm4": ("sg13_hv_pmos", "f", "e", "0"),
    }
    assert leaves == {"rppd": 1}


# ------------------------------------------------------------------------------
# Worst device
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drain_peak, gate_dip, worst, pair, value, time", [
    (3.4, 2.0, "xdut.xleg.xm1", "vds", 3.3, 2e-9),
    (2.6, 2.8, "xm4", "vgd", 3.3, 3e-9),
])
def test_worst_thick(tmp_path, capsys, drain_peak, gate_dip, worst, pair, value, time):
    devices, _ = flatten(*read_deck(DECK))
    nodes = waveforms(drain_peak, gate_dip)
    results = judge(devices, TIME, nodes)
    thick = [result for result in results if result.device.cell.startswith("sg13_hv")]
    assert (thick[0].device.name, thick[0].pair) == (worst, pair)
    assert (thick[0].value, thick[0].time) == pytest.approx((value, time))

    code, figures, out = run(tmp_path, capsys, nodes)
    assert code == 0
    assert figures == pytest.approx({"stress_v": value, "stress_lv_v": 2.0})


@pytest.mark.parametrize("drain_peak, thin_peak, first", [
    (3.4, 2.0, "xdut.xm3"),
    (3.6, 1.5, "xdut.xleg.xm1"),
])
def test_thin_oxide_limit(drain_peak, thin_peak, first):
    devices, _ = flatten(*read_deck(DECK))
    results = judge(devices, TIME, waveforms(drain_peak, 2.0, thin_peak))
    assert results[0].device.name == first
    thin = next(result for result in results if result.device.name == "xdut.xm3")
    assert (thin.pair, thin.limit) == ("vds", 1.65)
    assert (thin.value, thin.time) == pytest.approx((thin_peak, 1e-9))


def test_thin_kept_out_of_thick_figure(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, waveforms(3.4, 2.0, thin_peak=3.45))
    assert code == 0
    assert figures == pytest.approx({"stress_v": 3.3, "stress_lv_v": 3.45})


def test_window_and_exclusion(tmp_path, capsys):
    nodes = waveforms(3.4, 2.0)
    code, figures, _ = run(tmp_path, capsys, nodes, "--from", "2.5n")
    assert code == 0 and figures["stress_v"] == pytest.approx(2.5)

    code, figures, out = run(tmp_path, capsys, nodes, "--exclude", "xdut.xleg:test exclusion")
    assert code == 0 and figures["stress_v"] == pytest.approx(2.5)
    assert "excluded 2 devices under xdut.xleg: test exclusion" in out

    code, _, _ = run(tmp_path, capsys, nodes, "--exclude", "xnone:no such device")
    assert code == 1


def test_module_entry_point(tmp_path):
    path = tmp_path / "offstate.raw"
    write_raw(path, TIME, waveforms(3.4, 2.0))
    result = subprocess.run([sys.executable, "-m", "measure.stress", "--raw", str(path),
                             "--deck", str(DECK), "--from", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "stress_v = 3.300\n" in result.stdout
    assert "xdut.xleg.xm1" in result.stdout


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_node(tmp_path, capsys):
    nodes = waveforms(3.4, 2.0)
    del nodes["v(xdut.xleg.mid)"]
    code, figures, _ = run(tmp_path, capsys, nodes)
    assert code == 1 and not figures


def test_missing_node_message(tmp_path):
    nodes = waveforms(3.4, 2.0)
    del nodes["v(xdut.xleg.mid)"]
    path = tmp_path / "offstate.raw"
    write_raw(path, TIME, nodes)
    result = subprocess.run([sys.executable, "-m", "measure.stress", "--raw", str(path),
                             "--deck", str(DECK)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "xdut.xleg.mid" in result.stderr and "stress_v" not in result.stdout


@pytest.mark.parametrize("line, message", [
    ("%% stray text", "not understood"),
    (".frobnicate 3", "not understood"),
    ("XM5 a b c sg13_hv_nmos w=1u", "needs 4 nets"),
    ("XM6 a b c d sg13_hv_nmos w={1u", "unbalanced"),
    ("XM7 a w=1u b c d sg13_hv_nmos", "not a parameter"),
    ("M8 a b c d nmos", "bare MOS"),
    (".subckt open x", "no .ends"),
])
def test_garbled_line(tmp_path, line, message):
    shutil.copy(DECK, tmp_path / "run.sp")
    cells = (CASES / "stress" / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(cells + line + "\n")
    with pytest.raises(NetlistError, match=message):
        read_deck(tmp_path / "run.sp")


def test_missing_include(tmp_path):
    shutil.copy(DECK, tmp_path / "run.sp")
    with pytest.raises(NetlistError, match="not found"):
        read_deck(tmp_path / "run.sp")


def test_no_mos(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, waveforms(3.4, 2.0), deck=CASES / "resistors.sp")
    assert code == 1 and not figures


@pytest.mark.parametrize("value, printed", [
    (3.6004, "3.600"),
    (3.6006, "3.601"),
    (1.6496, "1.650"),
])
def test_figure_resolution(value, printed):
    assert figure(value) == printed
