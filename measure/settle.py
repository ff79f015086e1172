# ==============================================================================
# settle.py  settling time of a waveform after a request
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, spice_number
from measure.raw import read_raw


class SettleError(MeasureError):
    pass


@dataclass
class Settling:
    start: float
    end: float
    initial: float
    final: float
    time: float


def _mean(t, v):
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1])) / 2 / (t[-1] - t[0]))


def settling_time(t, v, start, end, tol=2e-3, span=None, target=None):
    """Time from start until v stays within tol of its final value.

    The final value is the time-weighted mean of v over the last span of the
    window (5 % of it by default), or target where one is given, such as the
    level before a disturbance. Either way v must be inside the band before
    that last span begins.
    """
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v, dtype=np.float64)
    if t.size < 2 or t.shape != v.shape:
        raise SettleError("empty waveform or time and value of unequal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SettleError("waveform holds NaN or infinite values")
    if not end > start:
        raise SettleError(f"window {start:g} to {end:g} s is empty")
    if start < t[0] or end > t[-1]:
        raise SettleError(f"window {start:g} to {end:g} s lies outside the data "
                          f"({t[0]:g} to {t[-1]:g} s)")
    if tol <= 0:
        raise SettleError("tolerance must be positive")
    if span is None:
        span = 0.05 * (end - start)
    if not 0 < span < end - start:
        raise SettleError(f"final-value span {span:g} s does not fit the window")

    # Window with interpolated ends
    tail_start = end - span
    inner = (t > start) & (t < end)
    tw = np.concatenate(([start], t[inner], [end]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(end, t, v)]))
    in_tail = (t > tail_start) & (t < end)
    if np.count_nonzero(in_tail) < 2:
        raise SettleError(f"window too short, the final {span:g} s hold "
                          f"{np.count_nonzero(in_tail)} samples")
    tail_t = np.concatenate(([tail_start], t[in_tail], [end]))
    tail_v = np.concatenate(([np.interp(tail_start, t, v)], v[in_tail], [np.interp(end, t, v)]))
    final = _mean(tail_t, tail_v) if target is None else float(target)
    if not np.isfinite(final):
        raise SettleError("target level is not a finite number")

    # Last exit from the band
    outside = np.flatnonzero(np.abs(vw - final) > tol)
    if outside.size == 0:
        return Settling(start, end, vw[0], final, 0.0)
    last = outside[-1]
    if last == tw.size - 1:
        raise SettleError(f"waveform never enters final {final:.6g} V +- {tol:g} V "
                          f"in the window ending at {end:g} s")
    edge = final + np.copysign(tol, vw[last] - final)
    fraction = (vw[last] - edge) / (vw[last] - vw[last + 1])
    crossing = tw[last] + fraction * (tw[last + 1] - tw[last])
    if crossing > tail_start:
        raise SettleError(f"waveform is still outside final {final:.6g} V +- {tol:g} V at "
                          f"{crossing:g} s, inside the final-value span of the window "
                          f"ending at {end:g} s")
    return Settling(start, end, vw[0], final, crossing - start)


def mean_level(t, v, start, end):
    """Time-weighted mean of v from start to end, the ends interpolated."""
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v, dtype=np.float64)
    if not end > start or start < t[0] or end > t[-1]:
        raise SettleError(f"level window {start:g} to {end:g} s is empty or outside the data")
    inner = (t > start) & (t < end)
    tw = np.concatenate(([start], t[inner], [end]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(end, t, v)]))
    if not np.all(np.isfinite(vw)):
        raise SettleError("waveform holds NaN or infinite values")
    return _mean(tw, vw)


def _crossing(t, v, index, level):
    """Time at which v crosses level between samples index and index + 1."""
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def slew_rate(t, v, start, end, low=0.2, high=0.8):
    """Slope of a step between the low and high fractions of its swing, in V/s.

    The swing runs from the value at start to the settled value at the window's
    end (the mean of its last 5 %). The high crossing is the first one after
    start, and the low crossing the last one before it, so that a dip or a
    delay before the step does not count. The result is positive for a rising
    and for a falling step.
    """
    result = settling_time(t, v, start, end, tol=np.inf)
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v, dtype=np.float64)
    swing = result.final - result.initial
    if abs(swing) < 1e-6:
        raise SettleError(f"no step in the window {start:g} to {end:g} s")
    if not 0 < low < high < 1:
        raise SettleError("fractions must satisfy 0 < low < high < 1")
    sign = np.sign(swing)
    rising = sign * (v - result.initial)
    inside = np.flatnonzero((t >= start) & (t <= end))
    above = inside[rising[inside] >= high * abs(swing)]
    if above.size == 0 or above[0] == 0:
        raise SettleError(f"the step never reaches {high:.0%} of its swing")
    top = above[0] - 1
    below = np.flatnonzero(rising[:top + 1] <= low * abs(swing))
    below = below[below >= inside[0] - 1]
    if below.size == 0:
        raise SettleError(f"the step does not start below {low:.0%} of its swing")
    bottom = below[-1]
    t_high = _crossing(t, rising, top, high * abs(swing))
    t_low = _crossing(t, rising, bottom, low * abs(swing))
    return (high - low) * abs(swing) / (t_high - t_low)


def worst_settling(t, v, windows, tol=2e-3, span=None, target=None):
    results = [settling_time(t, v, start, end, tol, span, target) for start, end in windows]
    if not results:
        raise SettleError("no window given")
    return max(results, key=lambda result: result.time), results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _window(text):
    start, colon, end = text.partition(":")
    if not colon:
        raise argparse.ArgumentTypeError(f"window {text!r} is not START:END")
    try:
        return spice_number(start), spice_number(end)
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _number(text):
    try:
        return spice_number(text)
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle",
                                     description="Settling time of one vector of an ngspice raw file.")
    parser.add_argument("--raw", required=True, help="raw file written by the bench")
    parser.add_argument("--vector", required=True, help="vector name, v(pad) or pad")
    parser.add_argument("--window", required=True, action="append", type=_window,
                        metavar="T0:T1", help="request time and window end in s, repeatable")
    parser.add_argument("--tol", type=_number, default=2e-3, help="band half-width in V")
    parser.add_argument("--span", type=_number, default=None,
                        help="final-value span in s (default 5%% of each window)")
    parser.add_argument("--level", type=_window, default=None, metavar="T0:T1",
                        help="settle to the mean over this time instead of each window's end")
    parser.add_argument("--name", default="settle_ns", help="figure printed")
    parser.add_argument("--slew", action="store_true",
                        help="also print the lowest 20 to 80 %% slew rate of the rising and "
                             "of the falling windows, in V/us")
    args = parser.parse_args(argv)

    try:
        t, vectors = read_raw(args.raw)
        if not re.fullmatch(r"[a-z][a-z0-9_]*", args.name):
            raise SettleError(f"figure name {args.name!r} is not a plain lower-case name")
        name = args.vector.lower()
        if name not in vectors:
            raise SettleError(f"{args.raw}: no vector {args.vector!r}")
        target = None if args.level is None else mean_level(t, vectors[name], *args.level)
        worst, results = worst_settling(t, vectors[name], args.window, args.tol, args.span,
                                        target)
        slews = {}
        if args.slew:
            for start, end in args.window:
                step = settling_time(t, vectors[name], start, end, tol=np.inf)
                edge = "rise" if step.final > step.initial else "fall"
                rate = slew_rate(t, vectors[name], start, end) * 1e-6
                slews[edge] = min(rate, slews.get(edge, np.inf))
    except (MeasureError, OSError) as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 1

    for index, result in enumerate(results, start=1):
        print(f"window {index}: {result.start * 1e9:g} to {result.end * 1e9:g} ns, "
              f"{result.initial:.6g} V to {result.final:.6g} V, "
              f"settled after {result.time * 1e9:.4g} ns")
    print(f"{args.name} = {worst.time * 1e9:.6g}")
    for edge, rate in sorted(slews.items()):
        print(f"slew_{edge}_v_us = {rate:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
