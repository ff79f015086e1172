# ==============================================================================
# test_ripple.py  ripple, error and spectrum on signals with known answers
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ripple import RippleError, error, peak_to_peak, spectrum  # noqa: E402

F0 = 2e6
# uneven steps, as a simulator writes them
T = np.cumsum(np.tile([0.3e-9, 0.7e-9], 60000))
T = np.concatenate([[0.0], T])


def triangle(t, swing=20e-3):
    phase = (t * F0) % 1
    return 1.0 + swing * (np.abs(2 * phase - 1) - 0.5)


def test_peak_to_peak_of_triangle():
    assert peak_to_peak(T, triangle(T), 1e-6, 10e-6) == pytest.approx(20e-3, rel=1e-3)
    assert peak_to_peak(T, triangle(T, 40e-3), 1e-6, 10e-6) == pytest.approx(40e-3, rel=1e-3)


def test_error_of_offset_and_delay():
    reference = triangle(T)
    late = 1.0e-3 + triangle(T - 10e-9)
    result = error(T, late, T, reference, 2e-6, 10e-6)
    # a 10 ns delay on a slope of 80 mV/us is 0.8 mV either way of the offset
    assert result.mean == pytest.approx(1.0e-3, abs=2e-5)
    assert result.peak == pytest.approx(1.8e-3, rel=2e-2)
    assert 1.0e-3 < result.rms < 1.8e-3


def test_error_sign():
    assert error(T, triangle(T) - 2e-3, T, triangle(T), 1e-6, 9e-6).mean == pytest.approx(-2e-3, rel=1e-6)


def test_spectrum_of_sine_and_harmonics():
    v = 0.8 + 10e-3 * np.sin(2 * np.pi * F0 * T) + 1e-3 * np.sin(2 * np.pi * 3 * F0 * T) \
        + 0.3e-3 * np.cos(2 * np.pi * 7 * F0 * T)
    result = spectrum(T, v, 5e-6, F0, 100)
    assert result.line == pytest.approx(10e-3, rel=1e-3)
    assert result.spur == pytest.approx(1e-3, rel=1e-3)
    assert result.spur_frequency == pytest.approx(6e6)
    assert result.spur_dbc == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("third, fifth", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_largest_spur_either_order(third, fifth):
    v = 10e-3 * np.sin(2 * np.pi * F0 * T) + third * np.sin(2 * np.pi * 3 * F0 * T) \
        + fifth * np.sin(2 * np.pi * 5 * F0 * T)
    result = spectrum(T, v, 5e-6, F0, 100)
    assert result.spur == pytest.approx(max(third, fifth), rel=1e-3)
    assert result.spur_frequency == pytest.approx(6e6 if third > fifth else 10e6)


def test_spectrum_of_triangle():
    # the third harmonic of a triangle is a ninth of its fundamental
    result = spectrum(T, triangle(T), 5e-6, F0, 100)
    assert result.line == pytest.approx(8 / np.pi ** 2 * 10e-3, rel=1e-3)
    assert result.spur_dbc == pytest.approx(20 * np.log10(1 / 9), abs=0.02)


def test_spectrum_refused_on_fractional_periods():
    with pytest.raises(RippleError):
        spectrum(T, triangle(T), 5e-6, F0, 100.5)


def test_spectrum_refused_past_the_data():
    with pytest.raises(RippleError):
        spectrum(T, triangle(T), 5e-6, F0, 200)


def test_refused_when_garbled():
    v = triangle(T)
    v[1000] = np.nan
    with pytest.raises(RippleError):
        peak_to_peak(T, v, 1e-6, 10e-6)
    with pytest.raises(RippleError):
        error(T, v, T, triangle(T), 1e-6, 10e-6)
