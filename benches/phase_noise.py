#!/usr/bin/env python3
# ------------------------------------------------------------------------
# phase_noise.py
# Phase-noise estimate of the ring from .noise
# ------------------------------------------------------------------------
import os
import resource
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import ring  # noqa: E402
from kalo import codes, measure, pins, rawfile, spice  # noqa: E402

REF_HZ        = 45e6
PERIOD        = 1.0 / REF_HZ
STAGES        = 9
CROSSINGS     = 2 * STAGES     # differential crossings in one ring cycle
CARRIER_ORDER = 9
RING_NODES    = ring.RING_NODES
OFFSETS       = {"100khz": 100e3, "1mhz": 1e6, "10mhz": 10e6}

# ---------------------------------------------------------------- noise runs
PER_DECADE   = 50
STAGE_BAND   = (1.0, 100e9)
BIAS_BAND    = (1.0, 1e9)
SUMMARY_BAND = (100e3, 1e6)    # per-device summary for the resistor check

# ---------------------------------------------------------------- transients
FREE_TMAX   = 50e-12
FREE_SETTLE = 1.5 * PERIOD
FREE_WINDOW = 2 * PERIOD
STEP_SKIP   = 0.4 * PERIOD     # after a bias step, before periods are read
BIAS_STEP   = 2e-3             # volts on vbn or vbp
LOCK_TMAX   = 100e-12
LOCK_CHUNK  = 3 * PERIOD       # two whole reference cycles
LOCK_LIMIT  = 27 * PERIOD
LOCK_SETTLE = 4 * PERIOD       # after each step
LOCK_WINDOW = 4 * PERIOD
HOLD_DEG    = 0.5              # carrier-phase change between chunks once locked
LAG_START   = ring.LAG_GUESS - 40.0  # .ic state that starts near the lock point
DETUNE      = 0.01             # detuning step either way


# ---------------------------------------------------------------- helpers

def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def read_table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path} does not hold {columns} finite columns")
    return table


def read_ascii_plot(path):
    """Vectors of one real ngspice plot written with filetype=ascii."""
    try:
        lines = open(path, encoding="latin-1").read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from None
    names, count, points = [], 0, 0
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Variables":
            names = [row.split()[1].lower() for row in lines[number + 1:number + 1 + count]]
        elif key == "Values":
            tokens = " ".join(lines[number + 1:]).split()
            break
    else:
        raise measure.MeasureError(f"{path} holds no values")
    if not names or len(tokens) != points * (count + 1):
        raise measure.MeasureError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, column] for column, name in enumerate(names)}


def op_values(log, names):
    values = {}
    for line in log.splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip().lower() in names:
            values[key.strip().lower()] = float(value)
    missing = set(names) - set(values)
    if missing:
        raise measure.MeasureError(f"operating point lacks {', '.join(sorted(missing))}")
    return values


# ---------------------------------------------------------------- bias levels

def run_deck(conditions, name, text):
    folder = os.path.join(conditions.dir, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return folder, spice.run_batch(path, os.path.join(folder, "ngspice.log"))


def bias_levels(conditions, code):
    """kalo_bias's output levels at the code, which the transients use."""
    vdd = conditions.vdd
    text = "\n".join([
        f"* kalo phase-noise bench, bias levels at code {code}",
        conditions.includes(),
        "",
        f"vsup vdd 0 dc {vdd}",
        "xbias vdd 0 " + " ".join(pins.TRIM_PINS) + " vbn vbp vbtail kalo_bias",
        pins.trim_drivers(code, vdd),
        ".control",
        "set num_threads=1",
        "op",
        "print v(vbn) v(vbp) v(vbtail)",
        ".endc",
        ".end",
    ]) + "\n"
    _, log = run_deck(conditions, "bias", text)
    return op_values(log, ["v(vbn)", "v(vbp)", "v(vbtail)"])


# ---------------------------------------------------------------- noise deck

PINNED = ["p0", "n0", "p1", "n1"]


def snapshot_lines(levels):
    """Sources that set the stage under test to one crossing of the ring."""
    lines = [f"vin_p in_p 0 dc {levels['in_p']:.5f}", f"vin_n in_n 0 dc {levels['in_n']:.5f}"]
    for node in PINNED:
        lines.append(f"vhold_{node} hold_{node} 0 dc {levels[node]:.5f}")
        lines.append(f"lhold_{node} hold_{node} {node} 1meg")
    return lines


def snapshot_alters(levels):
    return ([f"alter vin_p dc = {levels['in_p']:.5f}", f"alter vin_n dc = {levels['in_n']:.5f}"]
            + [f"alter vhold_{node} dc = {levels[node]:.5f}" for node in PINNED])


def noise_deck(conditions, code, snapshot):
    """One stage frozen at a differential crossing of the free ring, with
    kalo_bias at the code, the next stage and the combiner as its load, and
    the other seven stages at rest levels on vbn and vbp."""
    vdd = conditions.vdd
    lines = [
        f"* kalo phase-noise bench, stage and bias noise at code {code}",
        conditions.includes(),
        "",
        f"vsup vdd 0 dc {vdd}",
        "xbias vdd 0 " + " ".join(pins.TRIM_PINS) + " vbn vbp vbtail kalo_bias",
        pins.trim_drivers(code, vdd),
        "",
        "* stage under test and the next stage",
        "x0 vdd 0 vbn vbp in_p in_n p0 n0 0 vdd 0 vdd kalo_stage",
        "x1 vdd 0 vbn vbp p0 n0 p1 n1 0 vdd 0 vdd kalo_stage",
        "* The inputs sit at their levels at the crossing. The inductors hold",
        "* each output at its level then, carry the stage current at DC and",
        "* leave the outputs free at every frequency of the analysis.",
        *snapshot_lines(snapshot[1]),
        "itest n0 p0 dc 0 ac 1",
        "",
        "* rest of the ring at rest levels",
        f"vhigh high 0 dc {vdd}",
    ]
    for k in range(2, STAGES):
        first, second = ("high", "0") if k % 2 == 0 else ("0", "high")
        lines.append(f"x{k} vdd 0 vbn vbp {first} {second} p{k} n{k} 0 vdd 0 vdd kalo_stage")
    sweep = f"dec {PER_DECADE} {BIAS_BAND[0]:g} {BIAS_BAND[1]:g}"
    lines += [
        "xcomb vdd 0 " + " ".join(RING_NODES) + " 0 vdd vbtail vdd kalo_combiner",
        "",
        "* KLU breaks .noise, so this deck keeps the default solver.",
        ".control",
        "set num_threads=1",
        f"noise v(p0,n0) itest dec {PER_DECADE} {STAGE_BAND[0]:g} {STAGE_BAND[1]:g}",
        "wrdata rising.txt noise1.onoise_spectrum",
        *snapshot_alters(snapshot[-1]),
        f"noise v(p0,n0) itest dec {PER_DECADE} {STAGE_BAND[0]:g} {STAGE_BAND[1]:g}",
        "wrdata falling.txt noise3.onoise_spectrum",
        f"noise v(vbn) itest {sweep}",
        "wrdata vbn.txt noise5.onoise_spectrum",
        f"noise v(vbp) itest {sweep}",
        "wrdata vbp.txt noise7.onoise_spectrum",
        f"noise v(vbn,vbp) itest {sweep}",
        "wrdata difference.txt noise9.onoise_spectrum",
        f"noise v(vbn) itest dec 1 {SUMMARY_BAND[0]:g} {SUMMARY_BAND[1]:g} 1",
        "setplot noise11",
        "set filetype=ascii",
        "write summary.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_runs(conditions, code, snapshot):
    folder, _ = run_deck(conditions, "noise", noise_deck(conditions, code, snapshot))
    stage = {}
    for direction, name in ((1, "rising"), (-1, "falling")):
        table = read_table(os.path.join(folder, f"{name}.txt"), 2)
        stage[direction] = (table[:, 0], table[:, 1])
    spectra = {name: read_table(os.path.join(folder, f"{name}.txt"), 2)
               for name in ("vbn", "vbp", "difference")}
    frequency = spectra["vbn"][:, 0]
    for table in spectra.values():
        if table.shape != spectra["vbn"].shape or np.any(table[:, 0] != frequency):
            raise measure.MeasureError("bias noise spectra do not share one sweep")
    density = {name: table[:, 1] ** 2 for name, table in spectra.items()}
    return dict(
        stage=stage,
        bias=(frequency, density["vbn"], density["vbp"],
              (density["vbn"] + density["vbp"] - density["difference"]) / 2),
        contributions=bias_contributions(os.path.join(folder, "summary.raw")),
    )


def bias_contributions(path):
    """Shares of the noise on vbn at the top of the summary band, by
    instance, and the share of kalo_bias's poly resistors."""
    vectors = read_ascii_plot(path)
    total = vectors.get("onoise_spectrum")
    if total is None:
        raise measure.MeasureError(f"{path} holds no onoise_spectrum")

    # A generator's total is the name that its parts (name.id, name_thermal) extend.
    parents = {part for name in vectors for part in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0])}
    shares = {}
    for name in parents.intersection(vectors):
        if name.startswith(("onoise.m.", "onoise_r.")):
            instance = name[len("onoise.m."):].rsplit(".", 1)[0]
            shares[instance] = shares.get(instance, 0.0) + float(vectors[name][-1] ** 2 / total[-1] ** 2)

    resistors = [name for name in vectors
                 if name.startswith("onoise_r.xbias.") and name.endswith("_thermal")]
    if not resistors:
        raise measure.MeasureError("the noise summary lists no resistor of kalo_bias")
    power = sum(vectors[name][-1] ** 2 for name in resistors)
    if not power > 0.0:
        raise measure.MeasureError("the poly resistors of kalo_bias make no noise in .noise")
    return float(power / total[-1] ** 2), sorted(shares.items(), key=lambda item: -item[1])


def transition_variance(frequency, onoise, window):
    """Variance of the change of the differential output over one window,
    from its one-sided density: the integral of S(f) 4 sin^2(pi f window).

    The density is taken as constant inside each step of the sweep, at the
    geometric mean of its ends, and falls as 1/f^2 above the sweep."""
    density = onoise ** 2
    middle = np.sqrt(density[1:] * density[:-1])
    low, high = frequency[:-1], frequency[1:]
    weight = 2.0 * (high - low) - (np.sin(2 * np.pi * high * window)
                                   - np.sin(2 * np.pi * low * window)) / (np.pi * window)
    tail = 2.0 * density[-1] * frequency[-1]
    return float(np.sum(middle * weight) + tail)


# ---------------------------------------------------------------- transients

def bias_sources(op):
    return "\n".join([
        f"vbn vbn 0 dc {op['v(vbn)']:.6f}",
        f"vbp vbp 0 dc {op['v(vbp)']:.6f}",
        f"vbtail vbtail 0 dc {op['v(vbtail)']:.6f}",
    ])


def ring_start(slot, vdd):
    levels = ring.ic_levels(slot, vdd)
    return ".ic " + " ".join(f"v({node})={levels[node]:.3f}" for node in RING_NODES)


def free_deck(conditions, op):
    vdd = conditions.vdd
    nodes = " ".join(RING_NODES)
    return "\n".join([
        "* kalo phase-noise bench, free-running ring on the bias levels of the code",
        conditions.includes(),
        "",
        f"vsup vdd 0 dc {vdd}",
        "* kalo_bias's output levels at the code, from its operating point",
        bias_sources(op),
        f"xring vdd 0 vbn vbp {nodes} ring_free",
        ring.FREE_RING,
        f"xcomb vdd 0 {nodes} 0 vdd vbtail vdd kalo_combiner",
        ring_start(0, vdd),
        ".option klu",
        ".save " + " ".join(f"v({node})" for node in RING_NODES),
        f".tran {FREE_TMAX:.3e} 100u 0 {FREE_TMAX:.3e}",
        ".end",
    ]) + "\n"


def lock_deck(conditions, op):
    vdd = conditions.vdd
    nodes = " ".join(RING_NODES)
    return "\n".join([
        "* kalo phase-noise bench, locked ring on the bias levels of the code",
        conditions.includes(),
        "",
        f"vsup vdd 0 dc {vdd}",
        "* kalo_bias's output levels at the code, from its operating point",
        bias_sources(op),
        f"xring vdd 0 vbn vbp inj_p inj_n {nodes} kalo_ring",
        "xinject vdd 0 ref inj_p inj_n kalo_inject",
        f"xcomb vdd 0 {nodes} 0 vdd vbtail vdd kalo_combiner",
        "",
        "* Reference through 1 kohm. Its phase integrates the frequency on fset",
        "* (MHz), so that a step of fset keeps the phase continuous.",
        f"vfreq fset 0 dc {REF_HZ / 1e6}",
        "bphase 0 phase i = v(fset) * 1e-6 * u(time)",
        "cphase phase 0 1p",
        "rphase phase 0 1e15",
        f"bref ref_src 0 v = {vdd} * 0.5 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.1))))",
        "rref ref_src ref 1k",
        ring_start(ring.slot_for(LAG_START), vdd),
        ".ic v(phase)=0",
        ".option klu",
        ".save " + " ".join(f"v({node})" for node in RING_NODES + ["ref"]),
        f".tran {LOCK_TMAX:.3e} 100u 0 {LOCK_TMAX:.3e}",
        ".end",
    ]) + "\n"


class Session:
    """One ngspice transient, stopped and resumed."""

    def __init__(self, conditions, name, text):
        self.vdd = conditions.vdd
        self.folder = os.path.join(conditions.dir, name)
        os.makedirs(self.folder, exist_ok=True)
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        self.pipe = spice.Pipe(path, os.path.join(self.folder, "ngspice.log"))
        self.vectors = [f"v({node})" for node in RING_NODES]
        self.now = 0.0
        self.waves = None

    def run(self, duration):
        self.now += duration
        self.pipe.run_until(self.now)
        path = os.path.join(self.folder, "waves.raw")
        self.pipe.write(path, self.vectors)
        self.waves = rawfile.read(path)
        os.remove(path)

    def node(self, name):
        return rawfile.lookup(self.waves, name)

    def close(self):
        self.pipe.close()


def crossings(session, stage, t0, t1):
    """Sample index, fraction of the step and slope (V/s) of each zero
    crossing of p_k - n_k inside a window."""
    time = session.waves["time"]
    difference = session.node(f"p{stage}") - session.node(f"n{stage}")
    index = np.flatnonzero(np.signbit(difference[1:]) != np.signbit(difference[:-1]))
    index = index[(time[index] >= t0) & (time[index + 1] <= t1)]
    rise = difference[index + 1] - difference[index]
    return index, -difference[index] / rise, rise / (time[index + 1] - time[index])


def ring_period(session, t0, t1):
    """Mean time between like crossings of the same stage."""
    time = session.waves["time"]
    periods = []
    for stage in range(STAGES):
        index, fraction, slope = crossings(session, stage, t0, t1)
        times = time[index] + fraction * (time[index + 1] - time[index])
        for direction in (slope > 0, slope < 0):
            periods.extend(np.diff(times[direction]))
    if len(periods) < STAGES:
        raise measure.MeasureError(f"the free ring gives {len(periods)} periods "
                                   f"between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    periods = np.array(periods)
    if np.ptp(periods) > 1e-3 * np.mean(periods):
        raise measure.MeasureError("the free ring's period is not settled in the window")
    return float(np.mean(periods))


def crossing_states(session, t0, t1):
    """Slopes of the differential crossings, and the mean levels of the
    stage's inputs, its outputs and the next stage's outputs at them, for
    crossings of either direction (+1 where p_k - n_k rises)."""
    slopes = {1: [], -1: []}
    levels = {1: [], -1: []}
    for stage in range(STAGES):
        before, after = (stage - 1) % STAGES, (stage + 1) % STAGES
        names = {"in_p": f"p{before}", "in_n": f"n{before}", "p0": f"p{stage}", "n0": f"n{stage}",
                 "p1": f"p{after}", "n1": f"n{after}"}
        index, fraction, slope = crossings(session, stage, t0, t1)
        for i, a, rate in zip(index, fraction, slope):
            direction = 1 if rate > 0 else -1
            slopes[direction].append(abs(rate))
            levels[direction].append({key: session.node(node)[i] + a * (session.node(node)[i + 1]
                                                                         - session.node(node)[i])
                                      for key, node in names.items()})
    for direction in (1, -1):
        if len(slopes[direction]) < STAGES:
            raise measure.MeasureError(f"{len(slopes[direction])} ring crossings of one direction "
                                       f"in the window, {STAGES} expected")
    return ({direction: np.array(values) for direction, values in slopes.items()},
            {direction: {key: float(np.mean([level[key] for level in values])) for key in values[0]}
             for direction, values in levels.items()})


def free_figures(conditions, op):
    """Period, crossing slopes and states, and frequency sensitivity to vbn and vbp."""
    session = Session(conditions, "free", free_deck(conditions, op))
    session.run(FREE_SETTLE + FREE_WINDOW)
    t0 = session.now - FREE_WINDOW
    period = ring_period(session, t0, session.now)
    slopes, snapshot = crossing_states(session, t0, session.now)

    # each bias line 2 mV up in turn, read once the step has passed a few stages
    sensitivity = {}
    for line in ("vbn", "vbp"):
        session.pipe.alter(line, op[f"v({line})"] + BIAS_STEP)
        start = session.now
        session.run(STEP_SKIP + FREE_WINDOW)
        stepped = ring_period(session, start + STEP_SKIP, session.now)
        session.pipe.alter(line, op[f"v({line})"])
        sensitivity[line] = (period / stepped - 1.0) / BIAS_STEP
    session.close()
    return dict(period=period, slopes=slopes, snapshot=snapshot,
                k_vbn=sensitivity["vbn"], k_vbp=sensitivity["vbp"])


def carrier_phase(session, t0, t1):
    """Mean of the 18 differential crossing phases less their slots, in
    reference degrees, over whole reference cycles of a window."""
    waves = session.waves
    nodes = {node: rawfile.lookup(waves, node) for node in RING_NODES}
    edges = measure.reference_edges(waves["time"], rawfile.lookup(waves, "ref"), session.vdd)
    phases = measure.differential_phases(waves["time"], nodes, edges, t0, t1)
    return measure.circular_mean([phase - measure.SLOT_DEGREES * measure.differential_slot(*key)
                                  for key, phase in phases.items()])


def lock_bandwidth(conditions, op, k_vbn):
    """Tracking bandwidth f_p of the locked ring, the detuning over the
    carrier phase shift it causes, read for a reference step of DETUNE
    either way and for a vbn step that detunes the ring as much."""
    session = Session(conditions, "locked", lock_deck(conditions, op))
    session.vectors = session.vectors + ["v(ref)"]
    previous = None
    while True:
        session.run(LOCK_CHUNK)
        try:
            latest = carrier_phase(session, session.now - LOCK_CHUNK, session.now)
        except measure.MeasureError:
            latest = None
        if None not in (latest, previous) and abs(measure.wrap180(latest - previous)) < HOLD_DEG:
            break
        if session.now >= LOCK_LIMIT:
            raise measure.MeasureError(f"the ring does not lock within {LOCK_LIMIT * 1e9:.0f} ns")
        previous = latest

    # A faster reference and a slower ring both raise the detuning.
    steps = [("vfreq", REF_HZ * (1 + DETUNE) / 1e6, 1), ("vfreq", REF_HZ * (1 - DETUNE) / 1e6, -1),
             ("vfreq", REF_HZ / 1e6, 0),
             ("vbn", op["v(vbn)"] - DETUNE / k_vbn, 1), ("vbn", op["v(vbn)"] + DETUNE / k_vbn, -1)]
    phase = {}
    for source, value, sign in steps:
        session.pipe.alter(source, value)
        if sign:
            session.run(LOCK_SETTLE + LOCK_WINDOW)
            phase[source, sign] = carrier_phase(session, session.now - LOCK_WINDOW, session.now)
    session.close()

    bandwidth = {}
    for source in ("vfreq", "vbn"):
        shift = float(measure.wrap180(phase[source, 1] - phase[source, -1]))
        if shift <= 0.0:
            raise measure.MeasureError(f"the carrier phase moves {shift:.3f} degrees for a "
                                       f"{2 * DETUNE:.0%} rise of the detuning through {source}")
        bandwidth[source] = 2 * DETUNE * REF_HZ / np.radians(shift)
    return bandwidth, phase


# ---------------------------------------------------------------- phase noise

def dbc(value):
    if not value > 0.0:
        raise measure.MeasureError(f"phase-noise density {value} is not positive")
    return 10.0 * np.log10(value)


def main():
    conditions = spice.Signoff()
    code, _ = codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)
    started = cpu_seconds()

    levels = bias_levels(conditions, code)
    free = free_figures(conditions, levels)
    noise = noise_runs(conditions, code, free["snapshot"])
    bandwidth, phase = lock_bandwidth(conditions, levels, free["k_vbn"])
    f_p = bandwidth["vfreq"]

    # ring devices: jitter of each crossing, 9 of each direction in a ring cycle
    delay = free["period"] / CROSSINGS
    variance = {direction: transition_variance(*noise["stage"][direction], delay) for direction in (1, -1)}
    jitter_squared = {direction: variance[direction] * np.mean(free["slopes"][direction] ** -2.0)
                      for direction in (1, -1)}
    period_jitter_squared = STAGES * (jitter_squared[1] + jitter_squared[-1])
    kappa_squared = period_jitter_squared / free["period"]
    carrier = CARRIER_ORDER / free["period"]

    # bias lines: frequency noise common to every stage
    frequency, s_vbn, s_vbp, s_cross = noise["bias"]
    s_fractional = (free["k_vbn"] ** 2 * s_vbn + free["k_vbp"] ** 2 * s_vbp
                    + 2 * free["k_vbn"] * free["k_vbp"] * s_cross)

    def free_running(offset, part="both"):
        ring_part = carrier ** 2 * kappa_squared / offset ** 2
        bias_part = carrier ** 2 * np.interp(np.log(offset), np.log(frequency), s_fractional) / (2 * offset ** 2)
        return {"ring": ring_part, "bias": bias_part, "both": ring_part + bias_part}[part]

    def locked(offset):
        return free_running(offset) * offset ** 2 / (offset ** 2 + f_p ** 2)

    snapshot = free["snapshot"]
    slopes = np.concatenate([free["slopes"][1], free["slopes"][-1]])
    print("* estimate from .noise, schematic: ngspice has no periodic noise analysis,")
    print("* and the reference's own noise is not included")
    print(f"code = {code}")
    print(f"f_free_mhz = {1e-6 / free['period']:.4f}")
    print(f"stage_delay_ps = {delay * 1e12:.1f}")
    print(f"crossing_level_v = {(snapshot[1]['p0'] + snapshot[-1]['p0']) / 2:.4f}")
    for direction, name in ((1, "rising"), (-1, "falling")):
        print(f"* at a {name} crossing the inputs sit at {snapshot[direction]['in_p']:.3f} and "
              f"{snapshot[direction]['in_n']:.3f} V, the next outputs at {snapshot[direction]['p1']:.3f} "
              f"and {snapshot[direction]['n1']:.3f} V")
    print(f"slope_v_per_ns = {np.mean(slopes) * 1e-9:.3f}")
    print(f"noise_transition_uv = {np.sqrt((variance[1] + variance[-1]) / 2) * 1e6:.1f}")
    print(f"jitter_stage_fs_estimate = {np.sqrt(period_jitter_squared / CROSSINGS) * 1e15:.1f}")
    print(f"jitter_period_fs_estimate = {np.sqrt(period_jitter_squared) * 1e15:.1f}")
    print(f"k_vbn_pct_per_mv = {free['k_vbn'] * 0.1:.4f}")
    print(f"k_vbp_pct_per_mv = {free['k_vbp'] * 0.1:.4f}")
    resistor_share, shares = noise["contributions"]
    print(f"bias_resistor_noise_pct = {resistor_share * 100:.3f}")
    print(f"* largest shares of the noise on vbn at {SUMMARY_BAND[1] / 1e6:g} MHz: "
          + ", ".join(f"{instance} {share:.0%}" for instance, share in shares[:4]))
    print(f"lock_bandwidth_mhz_estimate = {f_p * 1e-6:.3f}")
    print(f"lock_bandwidth_vbn_mhz_estimate = {bandwidth['vbn'] * 1e-6:.3f}")
    print(f"* carrier phase {phase['vfreq', -1]:.2f} and {phase['vfreq', 1]:.2f} degrees past the slot grid "
          f"with the reference {DETUNE:.0%} slow and fast, {phase['vbn', -1]:.2f} and "
          f"{phase['vbn', 1]:.2f} degrees with vbn stepped to match")
    for name, offset in OFFSETS.items():
        print(f"pn_free_ring_{name}_dbc_hz_estimate = {dbc(free_running(offset, 'ring')):.1f}")
        print(f"pn_free_bias_{name}_dbc_hz_estimate = {dbc(free_running(offset, 'bias')):.1f}")
        print(f"pn_free_{name}_dbc_hz_estimate = {dbc(free_running(offset)):.1f}")
        print(f"pn_locked_{name}_dbc_hz_estimate = {dbc(locked(offset)):.1f}")
    print(f"cpu_min = {(cpu_seconds() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"phase_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
