# ==============================================================================
# test_model_fit.py  model parameter fits on signals with known answers
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.model_fit import (FitError, LoopFit, agreement, bandwidth, charge, crossover,  # noqa: E402
                               fit_loop, input_capacitance, margin, parabola, ramp_capacitance,
                               read_table, slew_rate, vector, worst_margin)

CASES = ROOT / "tests" / "cases" / "model_fit"
F = np.logspace(1, 9, 161)


def loop(a0=1e4, f_p1=3e3, f_p2=90e6, zeta2=0.8, f_z=60e6):
    return LoopFit(a0=a0, f_p1=f_p1, f_p2=f_p2, zeta2=zeta2, f_z=f_z, rms=0.0, worst=0.0)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_table_complex_and_real():
    scale, vectors = read_table(CASES / "ac_table.txt")
    assert scale == pytest.approx([1e3, 3.162277660168e3, 1e4])
    assert np.iscomplexobj(vectors["v(pad)"]) and not np.iscomplexobj(vectors["v(src)"])
    assert vectors["v(pad)"][2] == pytest.approx(0.9988009874589 - 6.625581521393e-4j)
    assert vectors["i(vsrc)"][0].imag == pytest.approx(-1.275486615326e-08)
    assert vector(vectors, "I(Vsrc)") is vectors["i(vsrc)"]


@pytest.mark.parametrize("name", ["garbled_table.txt", "short_row_table.txt", "absent_table.txt"])
def test_table_refused(name):
    with pytest.raises(FitError):
        read_table(CASES / name)


def test_missing_vector():
    _, vectors = read_table(CASES / "ac_table.txt")
    with pytest.raises(FitError):
        vector(vectors, "v(bus)")


# ------------------------------------------------------------------------------
# Loop fit and margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("f_z", [60e6, -150e6])
def test_loop_recovered(f_z):
    true = loop(f_z=f_z)
    fit = fit_loop(F, true.response(F))
    assert fit.a0 == pytest.approx(true.a0, rel=1e-3)
    assert fit.f_p1 == pytest.approx(true.f_p1, rel=1e-3)
    assert fit.f_p2 == pytest.approx(true.f_p2, rel=1e-2)
    assert fit.zeta2 == pytest.approx(true.zeta2, rel=1e-2)
    assert fit.f_z == pytest.approx(f_z, rel=2e-2)
    assert fit.worst < 1e-3


def test_margin_of_double_pole():
    # zeta 1 is a double real pole, and a far zero adds almost nothing
    true = loop(a0=1e5, f_p1=100.0, f_p2=40e6, zeta2=1.0, f_z=1e15)
    unity, phase = margin(true)
    # |L| = a0 f_p1 / f / (1 + (f/fp2)^2) once f >> f_p1
    expected = 1e7 / (1 + (unity / 40e6) ** 2)
    assert unity == pytest.approx(expected, rel=1e-3)
    assert phase == pytest.approx(90 - 2 * np.degrees(np.arctan(unity / 40e6)), abs=0.05)


def test_margin_reads_a_right_half_plane_zero_as_lag():
    lead, lag = margin(loop(f_z=60e6))[1], margin(loop(f_z=-60e6))[1]
    assert lead - lag > 2 * np.degrees(np.arctan(20e6 / 60e6)) * 0.9


def test_margin_below_180_is_not_wrapped():
    # A light pair under the crossover takes the phase past -180 degrees
    _, phase = margin(loop(a0=1e4, f_p1=1e4, f_p2=30e6, zeta2=0.1, f_z=1e15))
    assert phase < 0


@pytest.mark.parametrize("first, second", [(0.9, 0.6), (0.6, 0.9)])
def test_worst_margin_either_order(first, second):
    # the more damped pair lags more under the crossover
    fits = [loop(zeta2=first), loop(zeta2=second)]
    unity, phase = worst_margin(fits)
    assert phase == pytest.approx(margin(loop(zeta2=0.9))[1])
    assert phase < margin(loop(zeta2=0.6))[1] - 5
    assert unity == pytest.approx(min(margin(fit)[0] for fit in fits))


def test_crossover_of_integrator():
    assert crossover(F, 20e6 / (1j * F)) == pytest.approx(20e6, rel=1e-3)


def test_loop_refused_when_garbled():
    values = loop().response(F)
    values[40] = np.nan
    with pytest.raises(FitError):
        fit_loop(F, values)


def test_loop_refused_without_crossing():
    with pytest.raises(FitError):
        fit_loop(F, np.full(F.shape, 100.0 + 0j))


def test_loop_refused_on_bad_residual():
    # a notch at the crossover that no pole pair and zero can follow
    s = 1j * F / 20e6
    notch = (1 + 0.02 * s + s ** 2) / (1 + 2 * s + s ** 2)
    with pytest.raises(FitError):
        fit_loop(F, loop().response(F) * notch)


# ------------------------------------------------------------------------------
# Bandwidth and agreement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [10e6, 25e6])
def test_bandwidth_of_single_pole(corner):
    # the -3 dB point of one pole lies just under its corner
    expected = corner * np.sqrt(10 ** 0.3 - 1)
    assert bandwidth(F, 0.5 / (1 + 1j * F / corner)) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_refused_without_drop():
    with pytest.raises(FitError):
        bandwidth(F, np.ones(F.shape))


@pytest.mark.parametrize("pairs", [[(20.0, 21.0), (30.0, 33.0)], [(30.0, 33.0), (20.0, 21.0)]])
def test_agreement_either_order(pairs):
    assert agreement(pairs) == pytest.approx(10.0)


def test_agreement_counts_a_low_model():
    assert agreement([(20.0, 16.0), (30.0, 31.0)]) == pytest.approx(20.0)


def test_agreement_refused_when_garbled():
    with pytest.raises(FitError):
        agreement([(20.0, float("nan"))])


# ------------------------------------------------------------------------------
# Capacitance, charge, slew and on-resistance
# ------------------------------------------------------------------------------

def test_input_capacitance_split():
    follower = 1 / (1 + 1j * F / 50e6)
    admittance = 2j * np.pi * F * (0.4e-12 + 0.2e-12 * (1 - follower))
    grounded, bootstrapped = input_capacitance(F, admittance, follower)
    assert grounded == pytest.approx(0.4e-12, rel=1e-6)
    assert bootstrapped == pytest.approx(0.2e-12, rel=1e-6)


def test_ramp_capacitance_both_ways():
    t = np.linspace(0, 2e-6, 2001)
    v = 0.1 + 1.4 * (1 - np.abs(t - 1e-6) / 1e-6)
    current = 1.5e-12 * np.gradient(v, t)
    assert ramp_capacitance(t, current, v, 0.8) == pytest.approx(1.5e-12, rel=1e-3)
    # only the falling half
    assert ramp_capacitance(t, current, v, 0.8, start=1e-6) == pytest.approx(1.5e-12, rel=1e-3)


def test_ramp_capacitance_refused_off_range():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(FitError):
        ramp_capacitance(t, np.zeros(t.shape), 0.1 + t * 1e6, 1.5)


def test_charge_of_pulse():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where((t >= 20e-9) & (t <= 40e-9), 1e-6, 0.0)
    assert charge(t, current, 10e-9, 60e-9) == pytest.approx(20e-15, rel=1e-2)
    with pytest.raises(FitError):
        charge(t, current, 10e-9, 200e-9)


@pytest.mark.parametrize("low, high", [(0.2, 1.4), (1.4, 0.2)])
def test_slew_of_ramp(low, high):
    t = np.linspace(0, 500e-9, 5001)
    slope = 30e6 * np.sign(high - low)
    v = np.clip(low + slope * (t - 100e-9), min(low, high), max(low, high))
    assert slew_rate(t, v, 50e-9, 450e-9) == pytest.approx(slope, rel=1e-3)


def test_slew_refused_without_step():
    t = np.linspace(0, 500e-9, 501)
    with pytest.raises(FitError):
        slew_rate(t, np.full(t.shape, 0.8), 50e-9, 450e-9)


def test_parabola_through_levels():
    levels, values = (0.1, 0.8, 1.5), (19.0, 25.0, 46.0)
    for level, value in zip(levels, values):
        assert parabola(levels, values, level) == pytest.approx(value)
    with pytest.raises(FitError):
        parabola((0.1, 0.1, 1.5), values, 1.0)
