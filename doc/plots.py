#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plots.py
# Datasheet plots from sign-off and trim runs
# ------------------------------------------------------------------------
import argparse
import csv
import glob
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from kalo import measure  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "kalo_tx.limits.toml")

# ---------------------------------------------------------------- settings
SIZE_IN       = (6.4, 4.0)
DPI           = 100
REF_MHZ       = 45.0
MODEL_RUN     = "tt_high_range_1"
LOCK_START    = 0.3e-6
LOCK_STOP     = 0.8e-6
TOGGLE_MARGIN = 5e-9
SPAN_MHZ      = (300.0, 510.0)
ZERO_PAD      = 8
FLIP_BEFORE   = 20e-9
FLIP_AFTER    = 60e-9
PHASE_BEFORE  = (-150e-9, -5e-9)   # phase reference window, as for flip_settle
FIGURES       = ["code", "edge_error_deg", "spur_dbc"]


class InputError(Exception):
    """A run folder or file that a plot needs is missing or unreadable."""


# ---------------------------------------------------------------- inputs

def shown_path(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def need(path):
    if not os.path.exists(path):
        raise InputError(f"{shown_path(path)} is missing")
    return path


def limit(row):
    """Upper limit of a specification row."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    for spec in rows:
        if spec["name"] == row:
            return float(spec["max"])
    raise InputError(f"row {row} is not in {shown_path(LIMITS)}")


def view_of(build):
    """Netlist view of a signoff build, from the names of its netlists."""
    names = glob.glob(os.path.join(build, "netlists", "*.spice"))
    if names and not all(name.endswith(".schematic.spice") for name in names):
        return "extracted"
    return "schematic"


def read_curve(path):
    with open(need(path)) as handle:
        lines = handle.readlines()
    header = lines[0] if lines and lines[0].startswith("#") else ""
    curves = {}
    for row in csv.DictReader(line for line in lines if not line.startswith("#")):
        frequency = float(row["f_free_mhz"]) if row["f_free_mhz"] else np.nan
        curves.setdefault(row["corner"], []).append((int(row["code"]), frequency))
    if not curves:
        raise InputError(f"{shown_path(path)} holds no points")
    view = "schematic" if "schematic" in header else "extracted"
    return curves, view


def read_mismatch(build):
    folders = glob.glob(os.path.join(build, "spec", "mismatch", "*_sample_*"))
    if not folders:
        raise InputError(f"{shown_path(os.path.join(build, 'spec', 'mismatch'))} holds no sample folders")
    samples = []
    for folder in folders:
        match = re.fullmatch(r"(.+)_sample_(\d+)", os.path.basename(folder))
        if not match:
            continue
        values = {}
        log = os.path.join(folder, "command.log")
        if os.path.exists(log):
            with open(log) as handle:
                for line in handle:
                    found = re.match(r"(\w+)\s*=\s*(\S+)\s*$", line)
                    if found and found.group(1) in FIGURES:
                        values[found.group(1)] = float(found.group(2))
        samples.append(dict(run=match.group(1), number=int(match.group(2)), **values))
    samples.sort(key=lambda sample: (sample["run"], sample["number"]))
    for sample in samples:
        missing = [name for name in FIGURES if name not in sample]
        if missing:
            print(f"mismatch {sample['run']} sample {sample['number']}: no {', '.join(missing)} in its log")
    return samples


def read_model_run(build):
    folder = os.path.join(build, "spec", "model", MODEL_RUN)
    with np.load(need(os.path.join(folder, "waves.npz"))) as waves:
        missing = [name for name in ("time", "out", "ref", "data") if name not in waves]
        if missing:
            raise InputError(f"waves.npz in {shown_path(folder)} lacks {', '.join(missing)}")
        arrays = {name: np.asarray(waves[name], dtype=float) for name in ("time", "out", "ref", "data")}
    with open(need(os.path.join(folder, "model_flip.csv"))) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    try:
        model = {name: np.array([float(row[name]) for row in rows])
                 for name in ("time_ns", "amplitude_v", "phase_deg")}
    except KeyError as missing:
        raise InputError(f"model_flip.csv in {shown_path(folder)} has no column {missing}") from None
    if model["time_ns"].size == 0:
        raise InputError(f"model_flip.csv in {shown_path(folder)} holds no rows")
    return arrays, model, f"signoff {os.path.basename(os.path.normpath(build))} model {MODEL_RUN}"


def reference_edges(arrays):
    ref = arrays["ref"]
    return measure.reference_edges(arrays["time"], ref, ref.max() + ref.min())


def blackman_harris(points):
    """Four-term Blackman-Harris window, sidelobes below -92 dB."""
    angle = 2 * np.pi * np.arange(points) / points
    return 0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle) - 0.01168 * np.cos(3 * angle)


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {shown_path(path)} ({os.path.getsize(path) // 1024} kB)")


# ---------------------------------------------------------------- trim curve

def plot_trim_curve(path, folder):
    curves, view = read_curve(path)
    figure, axis = plt.subplots(figsize=SIZE_IN)
    stopped = {}
    for corner, points in curves.items():
        line, = axis.plot([code for code, _ in points], [mhz for _, mhz in points], marker="o", markersize=3,
                          label=corner)
        codes = [code for code, mhz in points if np.isnan(mhz)]
        if codes:
            print(f"trim curve {corner}: codes {', '.join(map(str, codes))} do not oscillate")
            stopped[corner] = (codes, line.get_color())
    axis.axhline(REF_MHZ, color="black", linestyle="--", linewidth=0.8, label="45 MHz reference")
    low, high = axis.get_ylim()
    for corner, (codes, color) in stopped.items():
        axis.plot(codes, [low] * len(codes), "x", color=color, clip_on=False, label=f"{corner}, no oscillation")
    axis.set_ylim(low, high)
    axis.set_xlabel("trim code")
    axis.set_ylabel("free-running frequency (MHz)")
    axis.set_xlim(-0.5, 31.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Free-running ring against trim code\nmake trim_curve ({shown_path(path)}), {view}",
                   fontsize=9)
    save(figure, folder, "trim_curve.png")


# ---------------------------------------------------------------- mismatch

def plot_mismatch(build, folder):
    samples = read_mismatch(build)
    view = view_of(build)
    rows = [("edge_error_deg", "edge error (deg)", limit("edge_spacing")),
            ("spur_dbc", "45 MHz spur (dBc)", limit("spur"))]
    positions = np.arange(len(samples))
    figure, axes = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    for axis, (name, label, bound) in zip(axes, rows):
        present = [k for k, sample in enumerate(samples) if name in sample]
        absent = [k for k, sample in enumerate(samples) if name not in sample]
        axis.plot(positions[present], [samples[k][name] for k in present], "o", color="tab:blue")
        axis.axhline(bound, color="tab:red", linestyle="--", linewidth=0.8, label=f"limit {bound:g}")
        if absent:
            low, high = axis.get_ylim()
            axis.plot(positions[absent], [low + 0.05 * (high - low)] * len(absent), "x", color="grey",
                      label="missing")
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="best")
    ticks = [f"{sample['number']}\ncode {int(sample['code'])}" if "code" in sample else f"{sample['number']}\n-"
             for sample in samples]
    axes[-1].set_xticks(positions, ticks, fontsize=7)
    axes[-1].set_xlabel("mismatch sample and its trim code", fontsize=8)
    runs = ", ".join(sorted({sample["run"] for sample in samples}))
    axes[0].set_title(f"Mismatch samples, edge error and spur\n"
                      f"signoff {os.path.basename(os.path.normpath(build))} mismatch {runs}, {view}", fontsize=9)
    save(figure, folder, "mismatch_edges.png")


# ---------------------------------------------------------------- spectrum

def plot_spectrum(build, folder):
    arrays, _, run = read_model_run(build)
    view = view_of(build)
    time, out = arrays["time"], arrays["out"]
    edges = reference_edges(arrays)
    stop = min(LOCK_STOP, toggle_time(arrays) - TOGGLE_MARGIN)
    window = edges[(edges >= LOCK_START) & (edges <= stop)]
    if window.size < 2:
        raise InputError(f"waves.npz of {run} holds no reference cycle between {LOCK_START * 1e6:.2f} "
                         f"and {stop * 1e6:.3f} us")

    # Whole reference cycles put the carrier and its 45 MHz sidebands on
    # exact bins, so the window reads them without scalloping loss.
    cycles = window.size - 1
    points = cycles * measure.CARRIER_ORDER * measure.POINTS_PER_PERIOD
    start, stop = window[0], window[-1]
    samples = np.interp(start + (stop - start) * np.arange(points) / points, time, out)
    samples = (samples - samples.mean()) * blackman_harris(points)
    spectrum = np.abs(np.fft.rfft(samples, ZERO_PAD * points))
    frequency = np.arange(spectrum.size) / (ZERO_PAD * (stop - start)) / 1e6
    carrier_bin = ZERO_PAD * cycles * measure.CARRIER_ORDER
    level = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[carrier_bin])
    carrier_mhz = frequency[carrier_bin]
    spur = measure.spur_dbc(time, out, edges, start, stop)

    shown = (frequency >= SPAN_MHZ[0]) & (frequency <= SPAN_MHZ[1])
    figure, axis = plt.subplots(figsize=SIZE_IN)
    axis.plot(frequency[shown], level[shown], linewidth=0.8)
    for offset, label in ((-REF_MHZ, f"carrier +-45 MHz, larger {spur:.1f} dBc"), (REF_MHZ, None)):
        axis.axvline(carrier_mhz + offset, color="tab:orange", linestyle=":", linewidth=1.0, label=label)
    axis.axhline(limit("spur"), color="tab:red", linestyle="--", linewidth=0.8, label=f"limit {limit('spur'):g} dBc")
    axis.set_xlim(*SPAN_MHZ)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dB relative to carrier)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"Output spectrum, {start * 1e6:.3f} to {stop * 1e6:.3f} us ({cycles} reference cycles), "
                   f"Blackman-Harris\n"
                   f"{run}, transistors ({view})", fontsize=9)
    print(f"spectrum: carrier {carrier_mhz:.2f} MHz, 45 MHz sideband {spur:.2f} dBc")
    save(figure, folder, "spectrum.png")


# ---------------------------------------------------------------- phase flip

def toggle_time(arrays):
    """First data toggle after the start of the locked window."""
    data = arrays["data"]
    times, _ = measure.crossings(arrays["time"], data, (data.max() + data.min()) / 2)
    later = times[times > LOCK_START]
    if later.size == 0:
        raise InputError(f"data does not toggle after {LOCK_START * 1e6:.1f} us")
    return float(later[0])


def relative_phase(times, phases, label):
    """Phase against its mean before the toggle, folded into -90 to 270 degrees."""
    before = (times >= PHASE_BEFORE[0]) & (times <= PHASE_BEFORE[1])
    if not np.any(before):
        before = times <= 0
    if not np.any(before):
        raise InputError(f"{label} holds no phase before the data toggle")
    return (phases - measure.circular_mean(phases[before]) + 90.0) % 360.0 - 90.0


def plot_flip(build, folder):
    arrays, model, run = read_model_run(build)
    view = view_of(build)
    time, out = arrays["time"], arrays["out"]
    toggle = toggle_time(arrays)
    edges = reference_edges(arrays)
    stop = min(toggle + FLIP_AFTER, time[-1])
    # cycle_phase gives the delay of each zero crossing, while the model's
    # phase_deg is the argument of its envelope, a lead, so the sign is turned.
    crossings, delays = measure.cycle_phase(time, out, edges, toggle + PHASE_BEFORE[0], stop)
    phase = relative_phase(crossings - toggle, -delays, "the transistor run")
    model_time = model["time_ns"] * 1e-9
    model_phase = relative_phase(model_time, model["phase_deg"], "model_flip.csv")

    shown = (time >= toggle - FLIP_BEFORE) & (time <= stop)
    before = (time >= toggle + PHASE_BEFORE[0]) & (time <= toggle + PHASE_BEFORE[1])
    middle = out[before].mean()
    envelope = (model_time >= -FLIP_BEFORE) & (model_time <= stop - toggle)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    top.plot((time[shown] - toggle) * 1e9, out[shown], linewidth=0.6, label="out, transistors")
    top.plot(model["time_ns"][envelope], middle + model["amplitude_v"][envelope], color="tab:green",
             linewidth=1.0, label="model amplitude")
    top.plot(model["time_ns"][envelope], middle - model["amplitude_v"][envelope], color="tab:green", linewidth=1.0)
    top.set_ylabel("out (V)", fontsize=8)
    top.legend(fontsize=7, loc="upper right")
    top.grid(alpha=0.3)

    phase_shown = crossings - toggle >= -FLIP_BEFORE
    bottom.axhspan(180 - measure.SETTLE_BAND, 180 + measure.SETTLE_BAND, color="grey", alpha=0.2,
                   label="settle band")
    bottom.plot((crossings[phase_shown] - toggle) * 1e9, phase[phase_shown], ".", markersize=3,
                label="transistors, per carrier cycle")
    bottom.plot(model["time_ns"][envelope], model_phase[envelope], color="tab:green", linewidth=1.0, label="model")
    bottom.set_yticks([0, 90, 180])
    bottom.set_ylim(-60, 240)
    bottom.set_ylabel("phase change (deg)", fontsize=8)
    bottom.set_xlabel("time from the data toggle (ns)")
    bottom.set_xlim(-FLIP_BEFORE * 1e9, (stop - toggle) * 1e9)
    bottom.legend(fontsize=7, loc="center right")
    bottom.grid(alpha=0.3)
    top.set_title(f"Phase flip at the data toggle ({toggle * 1e6:.3f} us)\n"
                  f"{run}, transistors ({view}) and model", fontsize=9)
    save(figure, folder, "flip.png")


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "signoff", "kalo_tx"),
                        help="signoff build folder")
    parser.add_argument("--curve", default=os.path.join(ROOT, "runs", "trim_curve.csv"),
                        help="trim curve written by trim/curve.py")
    parser.add_argument("--img", default=os.path.join(ROOT, "doc", "img"), help="folder for the PNGs")
    arguments = parser.parse_args()
    os.makedirs(arguments.img, exist_ok=True)

    # Every plot is tried, so that one missing run does not hide the others.
    plots = [(plot_trim_curve, arguments.curve), (plot_mismatch, arguments.build),
             (plot_spectrum, arguments.build), (plot_flip, arguments.build)]
    failed = 0
    for plot, source in plots:
        try:
            plot(source, arguments.img)
        except (InputError, measure.MeasureError, OSError, ValueError) as error:
            print(f"{plot.__name__[5:]}: not drawn, {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
