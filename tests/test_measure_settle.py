# ==============================================================================
# test_measure_settle.py  settling time on waveforms with known answers
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.raw import write_raw  # noqa: E402
from measure.settle import (SettleError, main, mean_level, settling_time, slew_rate,  # noqa: E402
                            worst_settling)

TOL = 2e-3
T = np.arange(0, 1.2e-6 + 1e-13, 0.1e-9)


def step(t, start, low, high, tau):
    return np.where(t < start, low, high + (low - high) * np.exp(-np.clip(t - start, 0, None) / tau))


# ------------------------------------------------------------------------------
# Single window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0.2, 1.4), (1.4, 0.2)])
def test_exponential_step(low, high):
    tau = 20e-9
    v = step(T, 100e-9, low, high, tau)
    result = settling_time(T, v, 100e-9, 900e-9, TOL)
    assert result.final == pytest.approx(high, abs=1e-6)
    assert result.time == pytest.approx(tau * np.log(1.2 / TOL), abs=0.2e-9)


def test_last_exit_counts():
    v = step(T, 100e-9, 0.2, 1.4, 20e-9)
    v = v + np.where((T >= 400e-9) & (T <= 410e-9), 10e-3, 0.0)
    result = settling_time(T, v, 100e-9, 900e-9, TOL)
    assert result.time == pytest.approx(310e-9, abs=0.2e-9)


def test_already_settled():
    v = np.full(T.shape, 0.8)
    assert settling_time(T, v, 100e-9, 900e-9, TOL).time == 0.0


# ------------------------------------------------------------------------------
# Worst of two windows
# ------------------------------------------------------------------------------

def two_steps(tau_up, tau_down):
    up = step(T, 100e-9, 0.2, 1.4, tau_up)
    return np.where(T < 600e-9, up, step(T, 600e-9, up[-1], 0.2, tau_down))


@pytest.mark.parametrize("tau_up, tau_down", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_worst_window(tau_up, tau_down):
    v = two_steps(tau_up, tau_down)
    worst, results = worst_settling(T, v, [(100e-9, 550e-9), (600e-9, 1100e-9)], TOL)
    assert [result.time for result in results] == pytest.approx(
        [tau_up * np.log(1.2 / TOL), tau_down * np.log(1.2 / TOL)], abs=0.2e-9)
    assert worst.time == pytest.approx(max(tau_up, tau_down) * np.log(1.2 / TOL), abs=0.2e-9)


@pytest.mark.parametrize("tau_up, tau_down", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_command_line(tmp_path, capsys, tau_up, tau_down):
    path = tmp_path / "settle.raw"
    write_raw(path, T, {"v(pad)": two_steps(tau_up, tau_down)})
    code = main(["--raw", str(path), "--vector", "v(pad)", "--window", "100n:550n",
                 "--window", "600e-9:1100e-9", "--tol", "2m"])
    assert code == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(lines) == 1 and lines[0].startswith("settle_ns = ")
    expected = max(tau_up, tau_down) * np.log(1.2 / TOL) * 1e9
    assert float(lines[0].split("=")[1]) == pytest.approx(expected, abs=0.2)


def test_module_entry_point(tmp_path):
    path = tmp_path / "settle.raw"
    write_raw(path, T, {"v(pad)": step(T, 100e-9, 0.2, 1.4, 20e-9)})
    run = subprocess.run([sys.executable, "-m", "measure.settle", "--raw", str(path),
                          "--vector", "pad", "--window", "100n:900n"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "settle_ns = 127." in run.stdout


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("waveform", [
    step(T, 100e-9, 0.2, 1.4, 400e-9),
    0.8 + 10e-3 * np.sin(2 * np.pi * 50e6 * T),
])
def test_never_settles(waveform):
    with pytest.raises(SettleError):
        settling_time(T, waveform, 100e-9, 900e-9, TOL)


@pytest.mark.parametrize("t, v, start, end", [
    (np.array([]), np.array([]), 0.0, 1e-9),
    (T, np.where(T > 500e-9, np.nan, 0.2), 100e-9, 900e-9),
    (T, np.full(T.shape, 0.2), 100e-9, 100.5e-9),
    (T, np.full(T.shape, 0.2), 100e-9, 2e-6),
    (T, np.full(T.shape, 0.2), 900e-9, 100e-9),
])
def test_bad_input(t, v, start, end):
    with pytest.raises(SettleError):
        settling_time(t, v, start, end, TOL)


@pytest.mark.parametrize("content", [b"", b"Title: x\nFlags real\n", b"\x00\xff" * 40])
def test_bad_raw_file(tmp_path, capsys, content):
    path = tmp_path / "bad.raw"
    path.write_bytes(content)
    assert main(["--raw", str(path), "--vector", "v(pad)", "--window", "100n:900n"]) == 1
    assert "settle_ns" not in capsys.readouterr().out


def test_missing_vector_or_file(tmp_path):
    path = tmp_path / "settle.raw"
    write_raw(path, T, {"v(pad)": np.full(T.shape, 0.2)})
    assert main(["--raw", str(path), "--vector", "v(out)", "--window", "100n:900n"]) == 1
    assert main(["--raw", str(tmp_path / "absent.raw"), "--vector", "v(pad)",
                 "--window", "100n:900n"]) == 1


# ------------------------------------------------------------------------------
# Return to an earlier level
# ------------------------------------------------------------------------------

def dip(t, start, level, depth, tau, final):
    """level until start, then a drop of depth that recovers to final with tau."""
    after = final - (final - (level - depth)) * np.exp(-np.clip(t - start, 0, None) / tau)
    return np.where(t < start, level, after)


def test_return_to_earlier_level():
    v = dip(T, 300e-9, 0.8, 0.3, 20e-9, 0.8)
    target = mean_level(T, v, 100e-9, 290e-9)
    assert target == pytest.approx(0.8, abs=1e-9)
    result = settling_time(T, v, 300e-9, 1100e-9, TOL, target=target)
    assert result.time == pytest.approx(20e-9 * np.log(0.3 / TOL), abs=0.2e-9)


def test_return_misses_earlier_level():
    # Recovers to 5 mV above where it was: settled to its own end, never back
    v = dip(T, 300e-9, 0.8, 0.3, 20e-9, 0.805)
    assert settling_time(T, v, 300e-9, 1100e-9, TOL).time > 0
    with pytest.raises(SettleError):
        settling_time(T, v, 300e-9, 1100e-9, TOL, target=mean_level(T, v, 100e-9, 290e-9))


def test_return_command_line(tmp_path, capsys):
    path = tmp_path / "modes.raw"
    write_raw(path, T, {"v(pad)": dip(T, 300e-9, 0.8, 0.3, 40e-9, 0.8)})
    code = main(["--raw", str(path), "--vector", "pad", "--window", "300n:1100n",
                 "--level", "100n:290n", "--name", "return_ns"])
    assert code == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(lines) == 1 and lines[0].startswith("return_ns = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(40 * np.log(0.3 / TOL), abs=0.2)


@pytest.mark.parametrize("options", [
    ["--level", "100n:2000n"],
    ["--level", "290n:100n"],
    ["--name", "Return time"],
])
def test_bad_return_options(tmp_path, capsys, options):
    path = tmp_path / "modes.raw"
    write_raw(path, T, {"v(pad)": dip(T, 300e-9, 0.8, 0.3, 20e-9, 0.8)})
    assert main(["--raw", str(path), "--vector", "pad", "--window", "300n:1100n"] + options) == 1
    assert " = " not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Slew rate
# ------------------------------------------------------------------------------

def ramp(t, start, low, high, rate, dip_depth=0.0):
    """low until start, an optional dip of dip_depth for 20 ns, then a ramp at rate to high."""
    begin = start + (20e-9 if dip_depth else 0.0)
    sign = np.sign(high - low)
    v = np.clip(low + sign * rate * (t - begin), min(low, high), max(low, high))
    v = np.where(t < begin, low, v)
    return np.where((t >= start) & (t < begin), low - sign * dip_depth, v)


@pytest.mark.parametrize("low, high, rate", [(0.2, 1.4, 20e6), (1.4, 0.2, 40e6)])
def test_slew_of_a_ramp(low, high, rate):
    v = ramp(T, 100e-9, low, high, rate)
    assert slew_rate(T, v, 100e-9, 900e-9) == pytest.approx(rate, rel=0.01)


def test_slew_ignores_a_dip_before_the_step():
    v = ramp(T, 100e-9, 0.2, 1.4, 25e6, dip_depth=0.2)
    assert slew_rate(T, v, 100e-9, 900e-9) == pytest.approx(25e6, rel=0.01)


def test_slew_of_an_exponential_step():
    # 20 to 80 % of a single pole takes tau ln 4, so 0.6 of the swing over that time
    tau = 20e-9
    v = step(T, 100e-9, 0.2, 1.4, tau)
    assert slew_rate(T, v, 100e-9, 900e-9) == pytest.approx(0.6 * 1.2 / (tau * np.log(4)), rel=0.01)


@pytest.mark.parametrize("waveform, start, end", [
    (np.full(T.shape, 0.8), 100e-9, 900e-9),
    (ramp(T, 100e-9, 0.2, 1.4, 20e6), 100e-9, 100.5e-9),
    (np.where(T > 500e-9, np.nan, 0.2), 100e-9, 900e-9),
])
def test_slew_bad_input(waveform, start, end):
    with pytest.raises(SettleError):
        slew_rate(T, waveform, start, end)


@pytest.mark.parametrize("first, second", [(20e6, 30e6), (30e6, 20e6)])
def test_slew_command_line(tmp_path, capsys, first, second):
    # Two rising windows and one falling: the lowest rising rate and the falling rate
    up = ramp(T, 100e-9, 0.2, 1.4, first)
    down = ramp(T, 450e-9, 1.4, 0.2, 50e6)
    again = ramp(T, 800e-9, 0.2, 1.4, second)
    v = np.where(T < 450e-9, up, np.where(T < 800e-9, down, again))
    path = tmp_path / "settle.raw"
    write_raw(path, T, {"v(pad)": v})
    code = main(["--raw", str(path), "--vector", "pad", "--window", "100n:440n",
                 "--window", "450n:790n", "--window", "800n:1190n", "--slew"])
    assert code == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["slew_rise_v_us"]) == pytest.approx(20.0, rel=0.01)
    assert float(figures["slew_fall_v_us"]) == pytest.approx(50.0, rel=0.01)
