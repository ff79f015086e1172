# ==============================================================================
# test_datasheet.py  readers of the datasheet generator
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from datasheet import (SheetError, extracted_cells, level_times, log_figure,  # noqa: E402
                       log_levels, read_wrdata, worst_run)

CASES = ROOT / "tests" / "cases" / "datasheet"


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_wrdata_columns():
    frequency, gain = read_wrdata(CASES / "response_good", ["frequency", "gain"])
    assert list(frequency) == [1e4, 1e7, 1e8]
    assert list(gain) == pytest.approx([-9.3209855736e-3, -1.25, -6.0])


@pytest.mark.parametrize("name", ["response_garbled", "response_other", "response_missing"])
def test_wrdata_bad_input_fails(name):
    with pytest.raises(SheetError):
        read_wrdata(CASES / name, ["frequency", "gain"])


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def test_levels_and_figure():
    levels, resistance = log_levels(CASES / "force_good.log", "ron_ohm", 3)
    assert list(levels) == [0.1, 0.275, 0.45]
    assert list(resistance) == [125.5, 126.529, 161.01]
    assert log_figure(CASES / "force_good.log", "disturb_mv") == 2.1948


@pytest.mark.parametrize("name", ["force_short.log", "force_garbled.log", "force_missing.log"])
def test_levels_bad_input_fails(name):
    with pytest.raises(SheetError):
        log_levels(CASES / name, "ron_ohm", 3)


@pytest.mark.parametrize("name", ["force_short.log", "force_garbled.log"])
def test_figure_bad_input_fails(name):
    with pytest.raises(SheetError):
        log_figure(CASES / name, "disturb_mv")


def test_extracted_cells():
    assert extracted_cells(CASES / "cells.spice") == {"rt_channel"}


# ------------------------------------------------------------------------------
# Worst run
# ------------------------------------------------------------------------------

def test_worst_run_either_order():
    typical = ("tt", "3.3")
    assert worst_run({typical: 9.0, ("ff_hot", "3.6"): 2.4, ("tt", "3.6"): 2.5}, typical) \
        == ("tt", "3.6")
    assert worst_run({("tt", "3.6"): 2.4, ("ff_hot", "3.6"): 2.5, typical: 9.0}, typical) \
        == ("ff_hot", "3.6")
    with pytest.raises(SheetError):
        worst_run({typical: 9.0}, typical)


# ------------------------------------------------------------------------------
# vddh levels of a ramp
# ------------------------------------------------------------------------------

def test_level_times_of_a_ramp():
    # 3 V per ms, sampled every 10 us: 1.5 V at 0.5 ms, 3.0 V at 1 ms
    time = [step * 10e-6 for step in range(111)]
    vddh = [min(3.3, 3000.0 * moment) for moment in time]
    assert level_times(time, vddh, [0.0, 0.15, 1.5, 3.0]) == pytest.approx(
        [0.0, 50e-6, 0.5e-3, 1e-3], abs=1e-9)


def test_level_times_between_samples():
    assert level_times([0.0, 1.0], [0.0, 2.0], [0.5]) == pytest.approx([0.25])


@pytest.mark.parametrize("time, vddh, levels", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [2.5]),          # never reached
    ([0.0, 1.0], [0.0, float("nan")], [0.5]),           # garbled
    ([0.0, 1.0, 2.0], [0.0, 2.0], [0.5]),               # lengths differ
    ([0.0, 1.0, 2.0], [0.0, 2.0, 1.0], [1.5, 1.0]),     # levels out of order
])
def test_level_times_bad_input_fails(time, vddh, levels):
    with pytest.raises(SheetError):
        level_times(time, vddh, levels)
