#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  fit the Verilog-A model and compare it with the core
# ==============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.model_fit import (agreement, bandwidth, charge, fit_loop, input_capacitance,  # noqa: E402
                               margin, parabola, ramp_capacitance, read_table, series_rc,
                               sine_admittance, slew_rate, vector, worst_margin)

DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "rt_tap.va"
CORE = ROOT / "spice" / "rt_core.sp"

COMPARED = (0.1, 0.8, 1.5)
FITTED = (0.1, 0.8, 1.0, 1.5)
CARDS = {0.1: "tap_lo", 0.8: "tap_mid", 1.5: "tap_hi"}

# Sampling times of channel.sp's waveforms
RON_TIMES = {0.1: 190e-9, 0.8: 740e-9, 1.0: 1040e-9, 1.5: 1490e-9}
RON_DROP = 2e-3
FALL_EDGE = (45e-9, 190e-9)
RISE_EDGE = (2395e-9, 2700e-9)
EDGE_SWING = 5.4
# The falling ramp passes 0.15 to 1.45 V away from any corner of the waveform
RAMPS = (1500e-9, 2200e-9)
SINE = 20e6
SINE_WINDOWS = {0.1: (50e-9, 200e-9), 0.8: (300e-9, 450e-9), 1.0: (550e-9, 700e-9), 1.5: (800e-9, 950e-9)}

# Sampling times of buffer_step.sp's waveforms
OFFSET_TIMES = {0.1: 999e-9, 0.8: 1999e-9, 1.0: 2999e-9, 1.5: 3999e-9}
FALL_STEP = (4.0e-6, 4.5e-6)
RISE_STEP = (4.5e-6, 5.0e-6)

# Selected channel and the three deselected ones on the bus
DESELECTED = 3

ERRORS = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|singular matrix|could not be simulated", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def write_deck(name, work, values):
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise BenchError(f"{name}.sp: placeholders left unfilled: {', '.join(sorted(set(left)))}")
    path = work / f"{name}.sp"
    path.write_text(text)
    return path


def run_ngspice(name, work, values, outputs):
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    deck = write_deck(name, work, values)
    logfile = work / f"{name}.log"
    with open(logfile, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = logfile.read_text(errors="replace")
    log(f"{name}: ngspice exit {result.returncode}, CPU so far {os.times().children_user:.1f} s")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {logfile}")
    found = ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise BenchError(f"{name}: ngspice reported '{line.strip()}', see {logfile}")
    for output in outputs:
        if not (work / output).is_file():
            raise BenchError(f"{name}: {output} was not written, see {logfile}")


def compile_model(work):
    target = work / "rt_tap.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(target), str(SOURCE)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return target


# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

def wire_loads():
    loads = {}
    for line in CORE.read_text().splitlines():
        match = re.match(r"^XCw\w*\s+(\w+)\s+\w+\s+cparasitic\s+c=([\d.]+)f\s*$", line)
        if match:
            loads[match.group(1)] = float(match.group(2)) * 1e-15
    for node in ("bus", "pad", "in0"):
        if node not in loads:
            raise BenchError(f"{CORE}: no estimated wire load on {node}")
    return loads


def at(t, values, when):
    return float(np.interp(when, t, values))


def fit_channel(work):
    path = work / "channel_tran"
    t, vectors = read_table(path)
    current_in = vector(vectors, "i(vsin)", path)
    current_bus = vector(vectors, "i(vsbus)", path)
    bus = vector(vectors, "v(buss)", path)
    desel_current = vector(vectors, "i(vdbus)", path)
    desel_bus = vector(vectors, "v(busd)", path)
    wave_current = -vector(vectors, "i(vwin)", path)
    wave = vector(vectors, "v(inw)", path)

    ron = {}
    for level, when in RON_TIMES.items():
        if abs(at(t, bus, when) - (level - RON_DROP / 2)) > 1e-4:
            raise BenchError(f"channel.sp: bus is not at {level} V at {when * 1e9:.0f} ns")
        ron[level] = RON_DROP / at(t, current_bus, when)
        if not 0 < ron[level] < 1e4:
            raise BenchError(f"channel.sp: on-resistance at {level} V is {ron[level]:.4g} Ohm")

    ramped, selected, loss, deselected = {}, {}, {}, {}
    for level in FITTED:
        inside = min(max(level, 0.15), 1.45)
        ramped[level] = ramp_capacitance(t, -(current_in + current_bus), bus, inside, *RAMPS)
        deselected[level] = ramp_capacitance(t, -desel_current, desel_bus, inside, *RAMPS)
        start, end = SINE_WINDOWS[level]
        if abs(at(t, wave, (start + end) / 2) - level) > 0.011:
            raise BenchError(f"channel.sp: the sine is not on {level} V at {start * 1e9:.0f} ns")
        loss[level], selected[level] = series_rc(sine_admittance(t, wave, wave_current, start, end, SINE), SINE)
        if not 0 <= loss[level] < 1e5:
            raise BenchError(f"channel.sp: gate loss resistance at {level} V is {loss[level]:.4g} Ohm")

    leak = float(desel_current[0])
    fall = charge(t, desel_current, *FALL_EDGE)
    rise = charge(t, desel_current, *RISE_EDGE)
    coupling = (rise - fall) / 2 / EDGE_SWING
    if coupling <= 0:
        raise BenchError(f"channel.sp: coupled charge has the wrong sign ({fall:.3g}, {rise:.3g} C)")
    log(f"channel: Ron {', '.join(f'{ron[v]:.2f}' for v in FITTED)} Ohm at {FITTED} V; parabola "
        f"at 1.0 V {parabola(COMPARED, [ron[v] for v in COMPARED], 1.0):.2f} Ohm")
    log(f"channel: selected {', '.join(f'{selected[v] * 1e12:.3f}' for v in FITTED)} pF in series with "
        f"{', '.join(f'{loss[v]:.0f}' for v in FITTED)} Ohm at 20 MHz, "
        f"{', '.join(f'{ramped[v] * 1e12:.3f}' for v in FITTED)} pF on the ramps; deselected bus side "
        f"{', '.join(f'{deselected[v] * 1e15:.1f}' for v in FITTED)} fF")
    log(f"channel: leakage {leak:.3g} A into the bus, coupled charge "
        f"{fall * 1e15:.2f} / {rise * 1e15:.2f} fC, {coupling * 1e15:.3f} fF")
    return dict(ron=ron, selected=selected, loss=loss, deselected=deselected, leak=leak, coupling=coupling)


def fit_buffer(work):
    loops, capacitances = {}, {}
    for level in FITTED:
        path = work / f"buffer_ac_{level}"
        f, vectors = read_table(path)
        loop = -vector(vectors, "v(outl)", path) / vector(vectors, "v(innl)", path)
        admittance = -vector(vectors, "i(vbusf)", path)
        follower = vector(vectors, "v(outf)", path)
        fit = fit_loop(f, loop)
        unity, phase = margin(fit)
        loops[level] = fit
        capacitances[level] = input_capacitance(f, admittance, follower)
        log(f"buffer {level} V: A0 {fit.a0:.4g}, pole {fit.f_p1:.4g} Hz, pair {fit.f_p2 / 1e6:.2f} MHz "
            f"damped {fit.zeta2:.3f}, "
            f"zero {fit.f_z / 1e6:.2f} MHz, residual rms {fit.rms:.4f} and worst {fit.worst:.4f}; "
            f"fitted {unity / 1e6:.2f} MHz {phase:.1f} deg; measured closed loop "
            f"{bandwidth(f, follower) / 1e6:.2f} MHz, from the fit {bandwidth(f, fit.response(f) / (1 + fit.response(f))) / 1e6:.2f} MHz; "
            f"input {capacitances[level][0] * 1e12:.3f} pF grounded, {capacitances[level][1] * 1e12:.3f} pF bootstrapped")

    path = work / "buffer_step"
    t, vectors = read_table(path)
    bus = vector(vectors, "v(bus)", path)
    out = vector(vectors, "v(out)", path)
    pad = vector(vectors, "v(pad)", path)
    offsets = {}
    for level, when in OFFSET_TIMES.items():
        if abs(at(t, bus, when) - level) > 1e-4:
            raise BenchError(f"buffer_step.sp: bus is not at {level} V at {when * 1e9:.0f} ns")
        error = at(t, out, when) - at(t, bus, when)
        gain = loops[level].a0 / (1 + loops[level].a0)
        offsets[level] = at(t, out, when) / gain - at(t, bus, when)
        log(f"buffer {level} V: outi - bus {error * 1e3:.4f} mV, input offset {offsets[level] * 1e3:.4f} mV")
    fall = -slew_rate(t, pad, *FALL_STEP)
    rise = slew_rate(t, pad, *RISE_STEP)
    if fall <= 0 or rise <= 0:
        raise BenchError(f"buffer_step.sp: slew rates {rise:.3g} and {fall:.3g} V/s have the wrong sign")
    log(f"buffer: slew {rise / 1e6:.2f} V/us rising, {fall / 1e6:.2f} V/us falling at the pad")
    return dict(loops=loops, capacitances=capacitances, offsets=offsets, rise=rise, fall=fall)


def fit_pad(work):
    path = work / "pad_dc"
    _, dc = read_table(path)
    rs = 2e-3 / -float(vector(dc, "i(vro)", path)[0])
    force = {}
    for level, name in ((0.1, "i(vfblo)"), (0.8, "i(vfbmd)"), (1.5, "i(vfbhi)")):
        force[level] = 2e-3 / float(vector(dc, name, path)[0]) - rs
    force[1.0] = float(np.interp(1.0, [0.8, 1.5], [force[0.8], force[1.5]]))
    path = work / "pad_ac"
    f, ac = read_table(path)
    middle = len(f) // 2
    omega = 2 * np.pi * f[middle]
    pad = float((-vector(ac, "i(vrp)", path)[middle]).imag / omega)
    wire = float((-vector(ac, "i(vwire)", path)[middle]).imag / omega) / 1e-12
    for name, value in (("series resistor", rs), ("pad capacitance", pad), ("wire scale", wire)):
        if not value > 0:
            raise BenchError(f"pad.sp: {name} is {value:.4g}")
    if min(force.values()) <= 0:
        raise BenchError(f"pad.sp: force switch resistance {min(force.values()):.4g} Ohm")
    log(f"pad: series {rs:.2f} Ohm, force switch {', '.join(f'{force[v]:.2f}' for v in FITTED)} Ohm, "
        f"pad {pad * 1e15:.1f} fF, wire scale {wire:.3f}")
    return dict(rs=rs, force=force, pad=pad, wire=wire)


def cards(channel, buffer, pad, wires):
    scale = pad["wire"]
    ron = channel["ron"]
    params = {}
    for level in FITTED:
        loop = buffer["loops"][level]
        grounded, bootstrapped = buffer["capacitances"][level]
        params[level] = {
            "ron_lo": ron[0.1], "ron_mid": ron[0.8], "ron_hi": ron[1.5],
            "c_ch": channel["selected"][level], "r_ch": channel["loss"][level],
            "c_in": wires["in0"] * scale,
            "c_bus": DESELECTED * channel["deselected"][level] + grounded + wires["bus"] * scale,
            "c_off": channel["coupling"], "i_leak": channel["leak"],
            "c_bo": max(bootstrapped, 0.0), "vos": buffer["offsets"][level],
            "a0": loop.a0, "f_p1": loop.f_p1, "f_p2": loop.f_p2, "zeta2": loop.zeta2, "f_z": loop.f_z,
            "sr_rise": buffer["rise"], "sr_fall": buffer["fall"],
            "rs": pad["rs"], "c_pad": pad["pad"] + wires["pad"] * scale, "r_fsw": pad["force"][level],
        }
    return params


def card_text(name, values):
    fields = " ".join(f"{key}={value:.6g}" for key, value in values.items())
    return f".model {name} rt_tap sel=0 force_on=0 {fields}\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff") from None
    for path in (work, header, netlist, SOURCE, CORE):
        if not path.exists():
            raise BenchError(f"{path} is missing")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    base = {"header": header.resolve(), "netlist": netlist.resolve(), "root": ROOT}

    # Block simulations
    run_ngspice("channel", work, base, ["channel_tran"])
    run_ngspice("buffer", work, base, [f"buffer_ac_{level}" for level in FITTED])
    run_ngspice("buffer_step", work, base, ["buffer_step"])
    run_ngspice("pad", work, base, ["pad_dc", "pad_ac"])
    channel = fit_channel(work)
    buffer = fit_buffer(work)
    pad = fit_pad(work)
    params = cards(channel, buffer, pad, wire_loads())
    (work / "model_params.json").write_text(json.dumps(
        {"corner": corner, "levels": {str(level): values for level, values in params.items()}}, indent=1))
    (work / "model_cards.sp").write_text("* model cards fitted at corner " + corner + "\n" + "".join(
        card_text(CARDS[level], params[level]) for level in COMPARED))

    # Model against the extracted core
    osdi = compile_model(work)
    run_ngspice("core_ac", work, base, [f"core_ac_{level}" for level in COMPARED])
    run_ngspice("model_ac", work, dict(base, cards=(work / "model_cards.sp").resolve(), osdi=osdi.resolve()),
                ["model_ac"])
    f_model, model = read_table(work / "model_ac")
    figures = []
    pairs = []
    for level, node in zip(COMPARED, ("v(padlo)", "v(padmd)", "v(padhi)")):
        path = work / f"core_ac_{level}"
        f_core, core = read_table(path)
        core_bw = bandwidth(f_core, vector(core, "v(pad)", path) / vector(core, "v(src)", path))
        model_bw = bandwidth(f_model, vector(model, node, work / "model_ac"))
        tag = f"{level:.1f}".replace(".", "v")
        figures.append(f"bw_core_{tag}_mhz = {core_bw / 1e6:.4g}")
        figures.append(f"bw_model_{tag}_mhz = {model_bw / 1e6:.4g}")
        pairs.append((core_bw, model_bw))

    unity, phase = worst_margin(buffer["loops"][level] for level in COMPARED)
    figures.append(f"bw_error_pct = {agreement(pairs):.4g}")
    figures.append(f"pm_deg = {phase:.4g}")
    figures.append(f"ugf_mhz = {unity / 1e6:.4g}")
    print("\n".join(figures), flush=True)
    log(f"model bench at {corner}: CPU {os.times().children_user + os.times().user:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        log(f"model_bench: {error}")
        sys.exit(1)
