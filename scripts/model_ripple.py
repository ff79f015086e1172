#!/usr/bin/env python3
# ==============================================================================
# model_ripple.py  buck-ripple capture on the model and the transistors
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure import MeasureError  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from measure.ripple import error, peak_to_peak, spectrum  # noqa: E402
from model_bench import BenchError, card_text, compile_model, run_ngspice  # noqa: E402

OUT = ROOT / "build" / "model"
PNG = ROOT / "doc" / "model_ripple.png"
CONFIG = ROOT / "signoff" / "reintap.toml"
GENERATOR = "scripts/model_ripple.py"

LEVEL       = "1.0"               # the fit at the observed level
FUNDAMENTAL = 2e6
SETTLE      = 20e-6               # model capture analysed from here
PERIODS     = 400                 # 200 us
CROSS       = (0.5e-6, 10.5e-6)   # transistor capture, after its first period


class RippleRunError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def run(command, **options):
    log("running " + " ".join(str(part) for part in command))
    before = os.times().children_user
    result = subprocess.run(command, cwd=ROOT, **options)
    log(f"{command[0]} {command[1] if len(command) > 1 else ''}: {os.times().children_user - before:.1f} CPU-s")
    if result.returncode != 0:
        raise RippleRunError(f"{command[0]} exited with {result.returncode}")
    return result


# ------------------------------------------------------------------------------
# Fit at tt, then the model's long capture
# ------------------------------------------------------------------------------

def fit():
    run(["signoff", "sim", str(CONFIG), "model", "--corner", "tt", "-j", "1", "--out", str(OUT / "fit")])
    path = OUT / "fit" / "spec" / "model" / "tt" / "model_params.json"
    if not path.is_file():
        raise RippleRunError(f"{path} was not written")
    levels = json.loads(path.read_text())["levels"]
    if LEVEL not in levels:
        raise RippleRunError(f"{path} has no fit at {LEVEL} V")
    return levels[LEVEL]


def model_capture(params):
    work = OUT / "capture"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    osdi = compile_model(work)
    card = work / "card.sp"
    card.write_text(f"* fitted at tt and {LEVEL} V\n" + card_text("tap", params))
    run_ngspice("ripple_model", work, {"card": card, "osdi": osdi}, ["ripple_model.raw"])
    return read_raw(work / "ripple_model.raw")


# ------------------------------------------------------------------------------
# Transistor capture through a generated configuration
# ------------------------------------------------------------------------------

def core_capture():
    config = OUT / "ripple.toml"
    text = CONFIG.read_text()
    text += ('\n[[bench]]\nname = "ripple_core"\ndeck = "benches/model/ripple_core.sp"\n')
    config.write_text(text)
    run(["signoff", "validate", str(config)], stdout=subprocess.DEVNULL)
    run(["signoff", "sim", str(config), "ripple_core", "--corner", "tt", "-j", "1", "--out", str(OUT / "core")])
    path = OUT / "core" / "spec" / "ripple_core" / "tt" / "ripple_core.raw"
    if not path.is_file():
        raise RippleRunError(f"{path} was not written")
    return read_raw(path)


# ------------------------------------------------------------------------------
# Figures and plot
# ------------------------------------------------------------------------------

def analyse(model, core):
    t, v = model
    start = SETTLE
    end = SETTLE + PERIODS / FUNDAMENTAL
    results = {
        "model_pp": peak_to_peak(t, v["pad"], start, end),
        "input_pp": peak_to_peak(t, v["s0"], start, end),
        "model_error": error(t, v["pad"], t, v["s0"], start, end),
        "model_spectrum": spectrum(t, v["pad"], start, FUNDAMENTAL, PERIODS),
        "input_spectrum": spectrum(t, v["s0"], start, FUNDAMENTAL, PERIODS),
    }
    tc, vc = core
    results["cross_model_pp"] = peak_to_peak(t, v["pad"], *CROSS)
    results["cross_core_pp"] = peak_to_peak(tc, vc["pad"], *CROSS)
    results["cross_core_error"] = error(tc, vc["pad"], tc, vc["s0"], *CROSS)
    results["cross"] = error(t, v["pad"], tc, vc["pad"], *CROSS)
    return results


def report(results):
    model_error, cross, core_error = results["model_error"], results["cross"], results["cross_core_error"]
    pad, source = results["model_spectrum"], results["input_spectrum"]
    lines = [
        f"model, {PERIODS} periods from {SETTLE * 1e6:.0f} us:",
        f"  input ripple p-p        {results['input_pp'] * 1e3:8.3f} mV",
        f"  pad ripple p-p          {results['model_pp'] * 1e3:8.3f} mV",
        f"  pad - input mean        {model_error.mean * 1e3:8.3f} mV",
        f"  pad - input rms         {model_error.rms * 1e3:8.3f} mV",
        f"  pad - input peak        {model_error.peak * 1e3:8.3f} mV",
        f"  2 MHz line at the pad   {pad.line * 1e3:8.3f} mV ({source.line * 1e3:.3f} mV at the input)",
        f"  largest spur at the pad {pad.spur * 1e3:8.3f} mV at {pad.spur_frequency / 1e6:.0f} MHz, "
        f"{pad.spur_dbc:.1f} dBc (input {source.spur_dbc:.1f} dBc at {source.spur_frequency / 1e6:.0f} MHz)",
        f"model against transistors, {CROSS[0] * 1e6:.1f} to {CROSS[1] * 1e6:.1f} us at tt:",
        f"  pad ripple p-p, model   {results['cross_model_pp'] * 1e3:8.3f} mV",
        f"  pad ripple p-p, core    {results['cross_core_pp'] * 1e3:8.3f} mV",
        f"  core pad - input rms    {core_error.rms * 1e3:8.3f} mV, peak {core_error.peak * 1e3:.3f} mV",
        f"  model - core mean       {cross.mean * 1e3:8.4f} mV",
        f"  model - core rms        {cross.rms * 1e3:8.3f} mV",
        f"  model - core peak       {cross.peak * 1e3:8.3f} mV",
    ]
    return lines


def plot(model, core, results, lines):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, v = model
    tc, vc = core
    figure, axes = plt.subplots(3, 1, figsize=(8, 9.5), dpi=80)
    figure.suptitle("rein-tap model: buck-ripple capture at tt, in0 at 1.0 V, in1 switching", fontsize=10)

    # the last two periods of the transistor run
    first, last = CROSS[1] - 1e-6, CROSS[1]
    inside = (t >= first) & (t <= last)
    inside_core = (tc >= first) & (tc <= last)
    ax = axes[0]
    ax.plot((t[inside] - first) * 1e9, v["s0"][inside] * 1e3, color="0.6", lw=1, label="in0 source")
    ax.plot((tc[inside_core] - first) * 1e9, vc["pad"][inside_core] * 1e3, color="C1", lw=1, label="pad, transistors")
    ax.plot((t[inside] - first) * 1e9, v["pad"][inside] * 1e3, color="C0", lw=1, ls="--", label="pad, model")
    ax.set_xlabel(f"time from {first * 1e6:.1f} us (ns)", fontsize=8)
    ax.set_ylabel("mV", fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    ax.tick_params(labelsize=7)

    ax = axes[1]
    grid = np.linspace(first, last, 4000)
    ax.plot((grid - first) * 1e9, (np.interp(grid, t, v["pad"]) - np.interp(grid, t, v["s0"])) * 1e3,
            color="C0", lw=1, label="model pad - in0 source")
    ax.plot((grid - first) * 1e9, (np.interp(grid, t, v["pad"]) - np.interp(grid, tc, vc["pad"])) * 1e3,
            color="C3", lw=1, label="model pad - transistor pad")
    ax.set_xlabel(f"time from {first * 1e6:.1f} us (ns)", fontsize=8)
    ax.set_ylabel("mV", fontsize=8)
    ax.legend(fontsize=7, loc="center right")
    ax.tick_params(labelsize=7)

    ax = axes[2]
    spectrum_pad = results["model_spectrum"]
    shown = (spectrum_pad.frequency > 0) & (spectrum_pad.frequency <= 200e6)
    levels = 20 * np.log10(np.maximum(spectrum_pad.amplitude[shown], 1e-9) / 1e-3)
    ax.plot(spectrum_pad.frequency[shown] / 1e6, levels, color="C0", lw=0.6)
    ax.set_xlabel("frequency (MHz), pad over 200 us of the model, Hann window", fontsize=8)
    ax.set_ylabel("dB re 1 mV", fontsize=8)
    ax.set_ylim(-100, 20)
    ax.tick_params(labelsize=7)

    figure.text(0.03, 0.01, "\n".join(lines) + f"\nGenerated by {GENERATOR}", fontsize=7.5,
                family="monospace", va="bottom")
    figure.tight_layout(rect=(0, 0.27, 1, 0.97))
    # the picture names its generator in its text and its metadata
    figure.savefig(PNG, dpi=80, metadata={"Software": GENERATOR})
    plt.close(figure)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    params = fit()
    model = model_capture(params)
    core = core_capture()
    results = analyse(model, core)
    lines = report(results)
    print("\n".join(lines), flush=True)
    plot(model, core, results, lines)
    log(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RippleRunError, BenchError, MeasureError, OSError, KeyError) as failure:
        log(f"model_ripple: {failure}")
        sys.exit(1)
