# ==============================================================================
# model_fit.py  fits of the Verilog-A model's parameters
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from measure import MeasureError


class FitError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# ngspice wrdata tables
# ------------------------------------------------------------------------------

def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors. A name that heads two adjacent
    columns is complex (real, imaginary). Names are lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise FitError(f"{path}: no data")
    names = lines[0].lower().split()
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise FitError(f"{path}: a value does not parse") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise FitError(f"{path}: {len(names)} names but rows of unequal or other length")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: NaN or infinite values")

    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise FitError(f"{path}: {name} appears twice")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return table[:, 0], vectors


def vector(vectors, name, path="table"):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise FitError(f"{path}: no vector {name}") from None


# ------------------------------------------------------------------------------
# Loop gain: A0 (1 + s/wz) / ((1 + s/w1) (1 + 2 zeta s/wn + s^2/wn^2))
# ------------------------------------------------------------------------------

@dataclass
class LoopFit:
    a0: float
    f_p1: float         # dominant pole
    f_p2: float         # natural frequency of the second pole pair
    zeta2: float        # its damping; two real poles from 1 up
    f_z: float          # signed: negative for a right-half-plane zero
    rms: float          # of the weighted log residual over the fitted band
    worst: float        # largest unweighted log residual from a third of the crossover up

    def response(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        pair = 1 + 2 * self.zeta2 * s / (2 * np.pi * self.f_p2) + (s / (2 * np.pi * self.f_p2)) ** 2
        return (self.a0 * (1 + s / (2 * np.pi * self.f_z))
                / ((1 + s / (2 * np.pi * self.f_p1)) * pair))


def crossover(f, loop):
    """Frequency where |loop| falls through 1, interpolated in log-log."""
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("loop gain does not cross unity inside the sweep")
    k = below[0]
    return float(np.exp(np.interp(0.0, [-np.log(magnitude[k - 1]), -np.log(magnitude[k])],
                                  [np.log(f[k - 1]), np.log(f[k])])))


# Starting points: pair frequency and damping, and zero, against the crossover
STARTS = ((3.0, 0.5, 1.0), (3.0, 0.3, -5.0), (4.0, 0.7, 2.0), (2.0, 0.5, -2.0), (2.0, 1.5, 1.0))


def fit_loop(f, loop, span=1.5, floor=0.1, limit=0.2):
    """Least-squares fit of a dominant pole, a pole pair and a signed zero.

    The residual is the complex logarithm of model over measurement (log
    magnitude and phase in radians), from the lowest frequency to span times the
    crossover. Each point is weighted by |1/(1 + L)|, not below floor, so that
    the band that sets the closed-loop response counts most. Several starting
    points are tried and the best kept. A fit whose unweighted residual exceeds
    limit anywhere from a third of the crossover to the end of the band is refused.
    """
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if f.shape != loop.shape or f.size < 10:
        raise FitError("loop gain sweep is empty or of unequal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(loop))):
        raise FitError("loop gain holds NaN or infinite values")
    if np.abs(loop[0]) < 10:
        raise FitError(f"loop gain at {f[0]:g} Hz is only {np.abs(loop[0]):.3g}")

    unity = crossover(f, loop)
    band = f <= span * unity
    s = 2j * np.pi * f[band]
    measured = loop[band]
    weight = np.maximum(np.abs(1 / (1 + measured)), floor)
    w_unity = 2 * np.pi * unity

    def model(x, s):
        a0, w1, wn, zeta = np.exp(x[:4])
        return a0 * (1 + s * x[4] / w_unity) / ((1 + s / w1) * (1 + 2 * zeta * s / wn + (s / wn) ** 2))

    def residual(x):
        r = np.log(model(x, s) / measured) * weight
        return np.concatenate([r.real, r.imag])

    a0 = np.abs(loop[0])
    best = None
    for pair, zeta, zero in STARTS:
        start = [np.log(a0), np.log(w_unity / a0), np.log(w_unity * pair), np.log(zeta), 1 / zero]
        solution = least_squares(residual, start, max_nfev=4000)
        if solution.success and (best is None or solution.cost < best.cost):
            best = solution
    if best is None:
        raise FitError("loop fit did not converge from any starting point")
    x = best.x
    if abs(x[4]) < 1e-6:
        x[4] = 1e-6
    near = f[band] >= unity / 3
    worst = float(np.max(np.abs(np.log(model(x, s[near]) / measured[near]))))
    a0, w1, wn, zeta = np.exp(x[:4])
    result = LoopFit(a0=float(a0), f_p1=float(w1 / (2 * np.pi)), f_p2=float(wn / (2 * np.pi)),
                     zeta2=float(zeta), f_z=float(unity / x[4]), rms=float(np.sqrt(2 * best.cost / best.fun.size)),
                     worst=worst)
    if worst > limit:
        raise FitError(f"loop fit residual {worst:.3f} above a third of the crossover exceeds {limit}")
    return result


def margin(fit):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a fitted loop.

    Where the magnitude crosses unity more than once, the margin is the least
    over the crossings and the frequency the highest.
    """
    if fit.a0 <= 1:
        raise FitError(f"fitted DC gain {fit.a0:.3g} is not above 1")
    grid = np.geomspace(fit.f_p1 / 10, 1e13, 20000)
    response = fit.response(grid)
    log_magnitude = np.log(np.abs(response))
    # Phase followed up from low frequency, so that it is not wrapped past -180 degrees
    phase = np.degrees(np.unwrap(np.angle(response)))
    crossings = np.nonzero(np.sign(log_magnitude[1:]) != np.sign(log_magnitude[:-1]))[0]
    if crossings.size == 0:
        raise FitError("fitted loop gain does not cross unity")
    margins, frequencies = [], []
    for k in crossings:
        root = brentq(lambda x: np.log(np.abs(fit.response(np.exp(x)))),
                      np.log(grid[k]), np.log(grid[k + 1]), xtol=1e-12)
        frequencies.append(float(np.exp(root)))
        margins.append(float(180 + np.interp(root, np.log(grid[k:k + 2]), phase[k:k + 2])))
    return max(frequencies), min(margins)


# ------------------------------------------------------------------------------
# Closed-loop bandwidth
# ------------------------------------------------------------------------------

def bandwidth(f, response):
    """-3 dB frequency against the lowest frequency's gain, first falling crossing."""
    f = np.asarray(f, dtype=float)
    response = np.asarray(response)
    if f.shape != response.shape or f.size < 2:
        raise FitError("response is empty or of unequal length")
    if not np.all(np.isfinite(np.abs(response))) or np.abs(response[0]) == 0:
        raise FitError("response holds NaN, infinite or zero values")
    relative = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    below = np.nonzero(relative < -3)[0]
    if below.size == 0:
        raise FitError("response does not fall by 3 dB inside the sweep")
    k = below[0]
    return float(np.exp(np.interp(-3.0, [relative[k], relative[k - 1]],
                                  [np.log(f[k]), np.log(f[k - 1])])))


# ------------------------------------------------------------------------------
# Capacitance, charge and slew from block simulations
# ------------------------------------------------------------------------------

def input_capacitance(f, admittance, follower, low=1e6, high=1e8):
    """Split a follower's input admittance into a grounded and a bootstrapped part.

    Fits Y = jw (c_ground + c_boot (1 - H)) over low to high by linear least
    squares, H being the follower's gain. Returns (c_ground, c_boot).
    """
    f = np.asarray(f, dtype=float)
    band = (f >= low) & (f <= high)
    if np.count_nonzero(band) < 2:
        raise FitError(f"fewer than two points between {low:g} and {high:g} Hz")
    w = 2 * np.pi * f[band]
    target = np.asarray(admittance)[band] / (1j * w)
    columns = np.column_stack([np.ones_like(w), 1 - np.asarray(follower)[band]])
    matrix = np.vstack([columns.real, columns.imag])
    values = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return float(solution[0]), float(solution[1])


def sine_admittance(t, voltage, current, start, end, frequency, points=2000):
    """Admittance at frequency from a small sine on a level, by least squares.

    Fits current = a + G v + C dv/dt between start and end, resampled on an
    even grid, and returns G + jwC. current is the current drawn.
    """
    t = np.asarray(t, dtype=float)
    if start < t[0] or end > t[-1] or not end > start:
        raise FitError(f"window {start:g} to {end:g} s lies outside the data")
    grid = np.linspace(start, end, points)
    v = np.interp(grid, t, voltage)
    i = np.interp(grid, t, current)
    slope = np.gradient(v, grid)
    if np.ptp(v) < 1e-4:
        raise FitError(f"no sine between {start:g} and {end:g} s")
    matrix = np.column_stack([np.ones_like(grid), v - np.mean(v), slope])
    (_, conductance, capacitance), *_ = np.linalg.lstsq(matrix, i, rcond=None)
    return complex(conductance, 2 * np.pi * frequency * capacitance)


def series_rc(admittance, frequency):
    """Series resistance and capacitance of an admittance at one frequency."""
    impedance = 1 / complex(admittance)
    if impedance.imag >= 0:
        raise FitError(f"admittance {admittance:.3g} is not capacitive")
    return impedance.real, -1 / (2 * np.pi * frequency * impedance.imag)


def ramp_capacitance(t, current, voltage, level, start=None, end=None, window=20e-9):
    """Capacitance from the current drawn while voltage ramps through level.

    Averages the rising and the falling crossing when both exist, which cancels
    a lag of the current behind the ramp. current is the current drawn into the
    capacitance. Only crossings between start and end count.
    """
    t = np.asarray(t, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    slope = np.gradient(voltage, t)
    values = []
    for k in range(1, t.size):
        if (voltage[k - 1] - level) * (voltage[k] - level) > 0 or voltage[k] == voltage[k - 1]:
            continue
        crossing = t[k - 1] + (level - voltage[k - 1]) / (voltage[k] - voltage[k - 1]) * (t[k] - t[k - 1])
        if (start is not None and crossing < start) or (end is not None and crossing > end):
            continue
        near = np.abs(t - crossing) <= window / 2
        rate = np.mean(slope[near]) if np.any(near) else slope[k]
        if abs(rate) < 1e3:
            continue
        values.append(np.interp(crossing, t, current) / rate)
    if not values:
        raise FitError(f"voltage never ramps through {level:g} V")
    return float(np.mean(values))


def charge(t, current, start, end):
    """Integral of current from start to end."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if start < t[0] or end > t[-1] or not end > start:
        raise FitError(f"window {start:g} to {end:g} s lies outside the data")
    grid = np.union1d(t[(t > start) & (t < end)], [start, end])
    return float(np.trapezoid(np.interp(grid, t, current), grid))


def slew_rate(t, v, start, end):
    """Slope between 30 % and 70 % of the step that v makes from start to end.

    The levels are v at start and at end. Signed, in V/s.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if start < t[0] or end > t[-1] or not end > start:
        raise FitError(f"window {start:g} to {end:g} s lies outside the data")
    inside = (t >= start) & (t <= end)
    tw, vw = t[inside], v[inside]
    first, last = np.interp(start, t, v), np.interp(end, t, v)
    step = last - first
    if abs(step) < 1e-3:
        raise FitError(f"no step between {start:g} and {end:g} s")
    times = []
    for fraction in (0.3, 0.7):
        level = first + fraction * step
        past = np.nonzero(np.sign(step) * (vw - level) >= 0)[0]
        if past.size == 0 or past[0] == 0:
            raise FitError(f"v does not pass {fraction:.0%} of its step")
        k = past[0]
        times.append(tw[k - 1] + (level - vw[k - 1]) / (vw[k] - vw[k - 1]) * (tw[k] - tw[k - 1]))
    return float(0.4 * step / (times[1] - times[0]))


def parabola(levels, values, x):
    """Value at x of the parabola through three points, as the model computes Ron."""
    if len(levels) != 3 or len(set(levels)) != 3 or len(values) != 3:
        raise FitError("a parabola needs three distinct levels and three values")
    return float(np.polyval(np.polyfit(levels, values, 2), x))


# ------------------------------------------------------------------------------
# Worst over levels
# ------------------------------------------------------------------------------

def agreement(pairs):
    """Largest |model - core| / core in percent over (core, model) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise FitError("no bandwidths to compare")
    errors = []
    for core, model in pairs:
        if not (np.isfinite(core) and np.isfinite(model)) or core <= 0 or model <= 0:
            raise FitError(f"bandwidths {core!r} and {model!r} cannot be compared")
        errors.append(abs(model - core) / core * 100)
    return max(errors)


def worst_margin(fits):
    """Least phase margin and least unity-gain frequency over fitted loops."""
    results = [margin(fit) for fit in fits]
    if not results:
        raise FitError("no fitted loops")
    return min(unity for unity, _ in results), min(phase for _, phase in results)
