#!/usr/bin/env python3
# ------------------------------------------------------------------------
# ring.py
# Ring bench: lock range, edge error, start, trim sweep
# ------------------------------------------------------------------------
import argparse
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kalo import codes, measure, pins, rawfile, spice  # noqa: E402
from kalo.pins import LAG_GUESS, ic_levels, slot_for  # noqa: E402,F401

REF_MHZ = 45.0
PERIOD = 1e-6 / REF_MHZ
RAMP = 100e-9
STAGES = 9
RING_NODES = [f"p{k}" for k in range(STAGES)] + [f"n{k}" for k in range(STAGES)]

# ---------------------------------------------------------------- timing
TMAX_EDGE = 50e-12           # where an edge is measured
TMAX_COARSE = 200e-12        # frequency, lock-range and start runs
FREE_START = 120e-9
FREE_STOP = 300e-9
ACQUIRE_LIMIT = 600e-9
EARLIEST_EDGE = 300e-9       # the bias and supply settle after the start
ACQUIRE_CHUNK = 2 * PERIOD
REACQUIRE_LIMIT = 420e-9     # after a slip
LOCK_STEP = 80e-9            # after a reference frequency or duty step
WINDOW_CYCLES = 4
NEIGHBOUR_PCT = 1.0
JUMP_PCT = 2.0               # first step of the lock-range walk
STEP_PCT = 1.5
REFINE_PCT = 0.5
WALK_LIMIT_PCT = 7.0
LOCK_SPREAD_DEG = 2.0        # largest lag spread of a locked window
SETTLE_DEG = 10.0 / 9        # 10 degrees of carrier
START_CHUNK = 50e-9
START_LIMIT = 1.0e-6
RAMP_LIMIT = 3.0e-6
DUTY_OFFSET = 0.0314         # sin(0.01 pi): 1 % of duty
SCAN_HIGH_PCT = 2.5          # best-point scan of the trim sweep, d_free
SCAN_START_PCT = -0.5
SCAN_LOW_PCT = -3.0
SCAN_STEP_PCT = 0.5

# ---------------------------------------------------------------- deck

# Stage 0 shares one gate line between the pull-down and the pull-up of
# each output, so no level on inj_p turns both off. The free-running ring
# is kalo_ring itself (the drawn core, where there is one) with both
# injection lines held at vdd/2 through 1 kohm, so stage 0's pull-down and
# pull-up are both half on and nearly cancel. The noise estimate still
# builds its ring from kalo_stage with every switch held off.
FREE_RING = "\n".join(
    [".subckt ring_free vdd vss vbn vbp " + " ".join(RING_NODES)]
    + [f"x{k} vdd vss vbn vbp p{(k - 1) % STAGES} n{(k - 1) % STAGES} p{k} n{k} vss vdd vss vdd kalo_stage"
       for k in range(STAGES)]
    + [".ends ring_free"])


def pin_ramp(name, node, level, vdd):
    return f"v{name} {name}_src 0 pwl(0 0 {RAMP:.3e} {level * vdd:.4f})\nr{name} {name}_src {node} 1k"


def deck(conditions, code, locked, slot=0, ramp=False, bias=None, tmax=TMAX_EDGE):
    vdd = conditions.vdd
    ring_nodes = " ".join(RING_NODES)
    lines = [
        f"* kalo ring bench, code {code}, {'locked' if locked else 'free'}",
        conditions.includes(),
        "",
        "* board, supply and die",
        f"vsup board_vdd 0 pwl(0 0 {RAMP:.3e} {vdd})" if ramp else f"vsup board_vdd 0 dc {vdd}",
        "xboard board_vdd 0 vdd_die vss_die rf_die out kalo_board",
        "* stands for the on-die decoupling of kalo_tx",
        "cdie vdd_die vss_die 200p",
        bias or "xbias vdd_die vss_die " + " ".join(pins.TRIM_PINS) + " vbn vbp vbtail kalo_bias",
        f"xcomb vdd_die vss_die {ring_nodes} vss_die vdd_die vbtail rf_die kalo_combiner",
    ]
    if locked:
        lines += [
            f"xring vdd_die vss_die vbn vbp inj_p inj_n {ring_nodes} kalo_ring",
            "xinject vdd_die vss_die ref inj_p inj_n kalo_inject",
            "",
            "* reference through 1 kohm, about 1 ns edges",
            "* Its phase integrates the frequency on fset (MHz) so that frequency and",
            "* duty (offset on dset) can be altered between stops of one transient.",
            f"vfreq fset_src 0 dc {REF_MHZ}",
            "rfreq fset_src fset 1k",
            "cfreq fset 0 30p",
            "vduty dset 0 dc 0",
            "bphase 0 phase i = v(fset) * 1e-6 * u(time)",
            "cphase phase 0 1p",
            "rphase phase 0 1e15",
            "bref ref_src 0 v = v(board_vdd) * 0.5 * (1 + tanh(8 * (sin(2 * pi * (v(phase) - 0.1)) + v(dset))))",
            "rref ref_src ref 1k",
        ]
    else:
        lines += [
            f"xring vdd_die vss_die vbn vbp inj_p inj_n {ring_nodes} kalo_ring",
            "rinjmid1 vdd_die inj_mid 10k",
            "rinjmid2 inj_mid vss_die 10k",
            "rinjp inj_mid inj_p 1k",
            "rinjn inj_mid inj_n 1k",
        ]
    if ramp:
        lines += [pin_ramp(pin, pin, bit, vdd) for pin, bit in zip(pins.TRIM_PINS, codes.bits(code))]
    else:
        lines.append(pins.trim_drivers(code, vdd))
        levels = ic_levels(slot, vdd)
        lines.append(".ic " + " ".join(f"v({node})={levels[node]:.3f}" for node in RING_NODES))
    if locked:
        lines.append(".ic v(phase)=0")
    saved = RING_NODES + (["ref"] if locked else [])
    lines += [
        ".option klu",
        ".save " + " ".join(f"v({node})" for node in saved),
        f".tran {tmax:.3e} 100u 0 {tmax:.3e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- sessions

class Session:
    """One ngspice transient of the ring at one code, stopped and resumed."""

    def __init__(self, conditions, name, code, locked, slot=None, ramp=False, bias=None, tmax=TMAX_EDGE):
        self.conditions = conditions
        self.vdd = conditions.vdd
        self.locked = locked
        self.folder = os.path.join(conditions.dir, name)
        os.makedirs(self.folder, exist_ok=True)
        path = os.path.join(self.folder, "ring.sp")
        with open(path, "w") as handle:
            handle.write(deck(conditions, code, locked, slot_for(LAG_GUESS) if slot is None else slot,
                              ramp, bias, tmax))
        self.pipe = spice.Pipe(path, os.path.join(self.folder, "ngspice.log"))
        self.now = 0.0
        self.vectors = [f"v({node})" for node in RING_NODES] + (["v(ref)"] if locked else [])
        self.waves = None

    def run(self, duration):
        self.now += duration
        self.pipe.run_until(self.now)
        path = os.path.join(self.folder, "waves.raw")
        self.pipe.write(path, self.vectors)
        self.waves = rawfile.read(path)
        os.remove(path)

    def set_frequency(self, mhz):
        self.pipe.alter("vfreq", mhz)

    def set_duty(self, duty):
        offset = {0.49: -DUTY_OFFSET, 0.5: 0.0, 0.51: DUTY_OFFSET}[duty]
        self.pipe.alter("vduty", offset)

    def nodes(self):
        return {node: rawfile.lookup(self.waves, node) for node in RING_NODES}

    def edges(self):
        return measure.reference_edges(self.waves["time"], rawfile.lookup(self.waves, "ref"), self.vdd)

    def close(self):
        self.pipe.close()


def rising_differential(waves):
    difference = rawfile.lookup(waves, "p0") - rawfile.lookup(waves, "n0")
    times, signs = measure.crossings(waves["time"], difference, 0.0)
    return times[signs > 0]


def lags(session, t0, t1):
    """Lag of p0 - n0 rising through zero behind each reference edge, degrees.

    None when a reference cycle in the window holds other than one crossing."""
    edges = session.edges()
    edges = edges[(edges >= t0) & (edges <= t1)]
    rises = rising_differential(session.waves)
    result = []
    for start, stop in zip(edges[:-1], edges[1:]):
        found = rises[(rises >= start) & (rises < stop)]
        if found.size != 1:
            return None, edges
        result.append(360.0 * (found[0] - start) / (stop - start))
    return np.unwrap(np.array(result), period=360.0), edges


def window(session, cycles):
    """The last whole reference cycles of the record."""
    edges = session.edges()
    if edges.size < cycles + 1:
        raise measure.MeasureError("too few reference edges in the record")
    return edges[-cycles - 1], edges[-1]


def edge_figures(session, cycles):
    """Lock flag, lag, differential and single-ended edge error, locked detuning."""
    t0, t1 = window(session, cycles)
    lag, edges = lags(session, t0, t1)
    if lag is None or np.ptp(lag) > LOCK_SPREAD_DEG:
        return dict(locked=False)
    time, nodes = session.waves["time"], session.nodes()
    edges = session.edges()
    return dict(
        locked=True,
        lag=float(np.mean(lag) % 360.0),
        diff=measure.edge_error_deg(time, nodes, edges, session.vdd, t0, t1),
        single=measure.single_ended_error_deg(time, nodes, edges, session.vdd, t0, t1),
        d_locked=100 * measure.detuning(time, nodes, edges, session.vdd, t0, t1),
    )


def free_mhz(conditions, code, bias=None):
    """Free-running frequency at a code, injection switches off."""
    session = Session(conditions, f"free{code}", code, locked=False, slot=0, bias=bias, tmax=TMAX_COARSE)
    session.run(FREE_STOP)
    rises = rising_differential(session.waves)
    session.close()
    rises = rises[rises >= FREE_START]
    if rises.size < 5:
        raise measure.MeasureError(f"ring does not run at code {code}")
    return (rises.size - 1) / (rises[-1] - rises[0]) / 1e6


def detuning_of(mhz):
    """Free-running detuning d_free = f_ref / f_free - 1, percent."""
    return 100.0 * (REF_MHZ / mhz - 1.0)


def acquire(session, limit=ACQUIRE_LIMIT, earliest=0.0):
    """Run until the lag has held still for a window, and at least until
    earliest; False if it never does."""
    while session.now < limit:
        session.run(ACQUIRE_CHUNK)
        if session.now < earliest:
            continue
        lag, _ = lags(session, max(0.0, session.now - (WINDOW_CYCLES + 0.5) * PERIOD), session.now)
        if lag is not None and lag.size >= WINDOW_CYCLES - 1 and np.ptp(lag) < LOCK_SPREAD_DEG / 4:
            return True
    return False


def step_to(session, f_free, d_free, cycles=WINDOW_CYCLES):
    session.set_frequency(f_free * (1 + d_free / 100))
    session.run(LOCK_STEP + cycles * PERIOD)
    return edge_figures(session, cycles)


def walk(conditions, code, d_code, direction, lag, table):
    """Step the reference outward from a code until the ring slips.

    Returns the last locked d_free to within REFINE_PCT. The walk only tells
    lock from slip, so it runs on the coarse time step, and it starts from
    the ring state of the lag found in the locked run at the code."""
    name = f"walk{code}{'up' if direction > 0 else 'down'}"
    session = Session(conditions, name, code, locked=True, slot=slot_for(lag), tmax=TMAX_COARSE)
    if not acquire(session):
        raise measure.MeasureError(f"ring does not lock at code {code}")
    f_free = REF_MHZ / (1 + d_code / 100)
    last = d_code
    d_free = d_code + direction * JUMP_PCT
    while abs(d_free - d_code) <= WALK_LIMIT_PCT:
        figures = step_to(session, f_free, d_free)
        table.append((d_free, figures["locked"]))
        if not figures["locked"]:
            break
        last = d_free
        d_free += direction * STEP_PCT
    else:
        session.close()
        print(f"* still locked {WALK_LIMIT_PCT} % from code {code}, the walk stops there")
        return last

    # The ring now slips, so the first refinement is acquired afresh and
    # the next ones are stepped to from a locked state.
    slipped = d_free
    d_free = last + direction * REFINE_PCT
    session.set_frequency(f_free * (1 + d_free / 100))
    locked = acquire(session, session.now + REACQUIRE_LIMIT)
    table.append((d_free, locked))
    while locked:
        last = d_free
        d_free += direction * REFINE_PCT
        if abs(slipped - d_free) < REFINE_PCT / 2:
            break
        locked = step_to(session, f_free, d_free)["locked"]
        table.append((d_free, locked))
    session.close()
    return last


def settle_time(session, limit, chunk=START_CHUNK):
    """Time from the start until the lag stays within SETTLE_DEG of its end value."""
    while session.now < limit:
        session.run(chunk)
        lag, edges = lags(session, 0.0, session.now)
        if lag is None:
            lag, edges = lags(session, session.now - 8 * PERIOD, session.now)
            if lag is None or np.ptp(lag) > 1.0:
                continue
            # a slip earlier in the record: settled after the last slip
            lag, edges = settled_tail(session)
        if lag.size < 12 or np.ptp(lag[-6:]) > 1.0:
            continue
        outside = np.nonzero(np.abs(lag - np.mean(lag[-6:])) > SETTLE_DEG)[0]
        return 0.0 if outside.size == 0 else float(edges[outside[-1] + 1])
    return None


def settled_tail(session):
    """Lags over the longest stretch at the end of the record without a slip."""
    edges = session.edges()
    for first in range(edges.size - 2, -1, -1):
        lag, _ = lags(session, edges[first], session.now)
        if lag is None:
            return lags(session, edges[first + 1], session.now)
    return lags(session, edges[0], session.now)


# ---------------------------------------------------------------- figures

def cpu_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def locked_figures(conditions, code, d_code, duty=False):
    """Edge figures at a code, and for the first code also the duty ends and
    neighbouring detunings."""
    session = Session(conditions, f"locked{code}", code, locked=True)
    if not acquire(session, earliest=EARLIEST_EDGE):
        raise measure.MeasureError(f"ring does not lock at recorded code {code}")
    results = {"code": edge_figures(session, WINDOW_CYCLES)}
    if not results["code"]["locked"]:
        raise measure.MeasureError(f"ring does not hold lock at recorded code {code}")
    if duty:
        for value in (0.49, 0.51):
            session.set_duty(value)
            session.run(LOCK_STEP + WINDOW_CYCLES * PERIOD)
            results[value] = edge_figures(session, WINDOW_CYCLES)
            if not results[value]["locked"]:
                raise measure.MeasureError(f"ring unlocks at {value:.0%} reference duty")
        session.set_duty(0.5)
        f_free = REF_MHZ / (1 + d_code / 100)
        for offset in (NEIGHBOUR_PCT, -NEIGHBOUR_PCT):
            results[offset] = step_to(session, f_free, d_code + offset)
    session.close()
    return results


def recorded(conditions, pair=None):
    """Figures of the recorded pair. Runs that need nothing from each other
    go at once: the two free-running codes, the two locked codes, and then
    the two walks with the three starts."""
    first, second = pair or codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)
    mhz = spice.concurrently(lambda: free_mhz(conditions, first), lambda: free_mhz(conditions, second))
    d_free = {code: detuning_of(value) for code, value in zip((first, second), mhz)}

    results, other = spice.concurrently(lambda: locked_figures(conditions, first, d_free[first], duty=True),
                                        lambda: locked_figures(conditions, second, d_free[second]))

    # the slower code walks up, the faster one down
    slow, fast = sorted((first, second), key=lambda code: -d_free[code])
    lag = {first: results["code"]["lag"], second: other["code"]["lag"]}
    walked_up, walked_down = [], []
    worst = slot_for(lag[first] + 180.0)
    slots = ((worst - 2) % 18, worst, (worst + 2) % 18)
    high, low, *settled = spice.concurrently(
        lambda: walk(conditions, slow, d_free[slow], 1, lag[slow], walked_up),
        lambda: walk(conditions, fast, d_free[fast], -1, lag[fast], walked_down),
        *[lambda slot=slot: start_time(conditions, first, slot) for slot in slots])
    margin = min(min(d_free[code] - low, high - d_free[code]) for code in (first, second))
    starts = dict(zip(slots, settled))
    return first, second, d_free, results, other, walked_up + walked_down, low, high, margin, starts


def start_time(conditions, code, slot):
    """Start time from one ring state; the states lie near the one opposite the lock point."""
    session = Session(conditions, f"start{slot}", code, locked=True, slot=slot, tmax=TMAX_COARSE)
    settled = settle_time(session, START_LIMIT)
    session.close()
    return settled


def ramp_start(conditions, code):
    session = Session(conditions, "ramp", code, locked=True, ramp=True, tmax=TMAX_COARSE)
    settled = settle_time(session, RAMP_LIMIT, chunk=250e-9)
    session.close()
    return settled


def main_recorded(conditions, pair=None):
    first, second, d_free, results, other, walked, low, high, margin, times = recorded(conditions, pair)
    at_code = results["code"]

    print(f"code = {first}")
    print(f"code_other = {second}")
    print(f"d_free_pct = {d_free[first]:.3f}")
    print(f"d_free_other_pct = {d_free[second]:.3f}")
    print(f"lock_low_pct = {low:.3f}")
    print(f"lock_high_pct = {high:.3f}")
    print(f"lock_margin_pct = {margin:.3f}")
    print(f"d_locked_pct = {at_code['d_locked']:.3f}")
    print(f"edge_error_deg = {at_code['diff']:.3f}")
    print(f"edge_error_se_deg = {at_code['single']:.3f}")
    print(f"edge_error_other_deg = {other['code']['diff']:.3f}")
    print(f"edge_error_other_se_deg = {other['code']['single']:.3f}")
    print(f"edge_error_duty49_deg = {results[0.49]['diff']:.3f}")
    print(f"edge_error_duty51_deg = {results[0.51]['diff']:.3f}")
    print(f"edge_error_duty49_se_deg = {results[0.49]['single']:.3f}")
    print(f"edge_error_duty51_se_deg = {results[0.51]['single']:.3f}")
    rows = [(d_free[first], at_code), (d_free[second], other["code"])]
    rows += [(d_free[first] + offset, results[offset]) for offset in (NEIGHBOUR_PCT, -NEIGHBOUR_PCT)]
    slopes = {}
    for offset, name in ((NEIGHBOUR_PCT, "above"), (-NEIGHBOUR_PCT, "below")):
        if results[offset]["locked"]:
            slopes[name] = abs(results[offset]["diff"] - at_code["diff"]) / NEIGHBOUR_PCT
            print(f"edge_slope_{name}_deg_per_pct = {slopes[name]:.3f}")

    print("* edge error against detuning, 50 % duty")
    print("* d_free %   d_locked %   differential   single-ended")
    for d, figures in sorted(rows, key=lambda row: row[0]):
        if figures["locked"]:
            print(f"* {d:+7.2f}     {figures['d_locked']:+7.2f}      {figures['diff']:7.3f}        "
                  f"{figures['single']:7.3f}")
        else:
            print(f"* {d:+7.2f}     not locked")
    print("* lock-range walk: " + ", ".join(f"{d:+.2f} % {'locked' if locked else 'slips'}"
                                           for d, locked in walked))

    for slot, settled in times.items():
        print(f"* start from slot {slot}: " + (f"{settled * 1e9:.1f} ns" if settled is not None
                                               else f"not settled in {START_LIMIT * 1e9:.0f} ns"))
    if any(settled is None for settled in times.values()):
        raise measure.MeasureError(f"a start did not settle within {START_LIMIT * 1e9:.0f} ns")
    print(f"start_phase_ns = {max(times.values()) * 1e9:.1f}")


def main_ramp(conditions):
    first, _ = codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)
    settled = ramp_start(conditions, first)
    print(f"code = {first}")
    if settled is None:
        raise measure.MeasureError(f"no settled lock within {RAMP_LIMIT * 1e6:.1f} us of the supply ramp")
    print(f"start_ramp_ns = {settled * 1e9:.1f}")


# ---------------------------------------------------------------- trim sweep

def straddle_best(conditions, bias=None):
    """The adjacent codes whose d_free straddles the best point of locked runs."""
    cache = {}

    def d_free(code):
        if code not in cache:
            cache[code] = detuning_of(free_mhz(conditions, code, bias))
            print(f"* code {code}: d_free {cache[code]:+.3f} %")
        return cache[code]

    def nearest(target):
        # d_free falls as the code rises
        low, high = 0, 31
        if not d_free(high) <= target <= d_free(low):
            raise measure.MeasureError(f"d_free of {target:+.2f} % is outside the trim range "
                                       f"({d_free(high):+.2f} to {d_free(low):+.2f} %)")
        while high - low > 1:
            middle = (low + high) // 2
            if d_free(middle) > target:
                low = middle
            else:
                high = middle
        return low, high

    # best point: smallest differential edge error over locked reference steps
    centre = min(nearest(1.0), key=lambda code: abs(d_free(code) - 1.0))
    session = Session(conditions, f"best{centre}", centre, locked=True, bias=bias)
    if not acquire(session, earliest=EARLIEST_EDGE):
        raise measure.MeasureError(f"ring does not lock at code {centre}")
    f_free = REF_MHZ / (1 + d_free(centre) / 100)
    points = []

    def scan(d):
        figures = step_to(session, f_free, float(d))
        if figures["locked"]:
            points.append((float(d), figures["diff"]))
            print(f"* d_free {d:+.2f} %: edge error {figures['diff']:.3f} degrees")
        return figures["locked"]

    # The scan walks down, and goes on below -0.5 % while its lowest point
    # is still the smallest error, so that the best point is bracketed.
    for d in np.arange(SCAN_HIGH_PCT, SCAN_START_PCT - 0.01, -SCAN_STEP_PCT):
        scan(d)
    d = SCAN_START_PCT - SCAN_STEP_PCT
    while points and d >= SCAN_LOW_PCT and min(points, key=lambda p: p[1]) == min(points):
        if not scan(d):
            break
        d -= SCAN_STEP_PCT
    session.close()
    if len(points) < 3:
        raise measure.MeasureError("too few locked points to find the best point")
    points.sort()
    d = np.array([p[0] for p in points])
    error = np.array([p[1] for p in points])
    best = int(np.clip(np.argmin(error), 1, len(points) - 2))
    a, b, _ = np.polyfit(d[best - 1:best + 2], error[best - 1:best + 2], 2)
    d_best = float(-b / (2 * a)) if a > 0 else float(d[best])

    def locks(code):
        check = Session(conditions, f"check{code}", code, locked=True, bias=bias)
        figures = edge_figures(check, WINDOW_CYCLES) if acquire(check, earliest=EARLIEST_EDGE) else None
        check.close()
        if figures is None or not figures["locked"]:
            print(f"* code {code} does not lock")
            return False
        print(f"* code {code}: edge error {figures['diff']:.3f} degrees")
        return True

    # In a coarse step one code of the straddling pair can fall outside the
    # lock range. The pair then moves one code away from it, so that both
    # recorded codes lock, and the record says it no longer straddles.
    low, high = nearest(d_best)
    low_locks, high_locks = locks(low), locks(high)
    if not (low_locks and high_locks):
        if low_locks == high_locks:
            raise measure.MeasureError(f"neither code {low} nor {high} locks")
        extra = high + 1 if high_locks else low - 1
        if not 0 <= extra <= 31:
            raise measure.MeasureError("the pair that locks lies outside the trim range")
        low, high = (high, extra) if high_locks else (extra, low)
        if not locks(extra):
            raise measure.MeasureError("no adjacent pair around the best point locks")
    print(f"straddles = {int(d_free(high) <= d_best <= d_free(low))}")
    return low, high, d_free(low), d_free(high), d_best


def main_sweep(conditions):
    low, high, d_low, d_high, d_best = straddle_best(conditions)
    print(f"code_lo = {low}")
    print(f"code_hi = {high}")
    print(f"d_lo_pct = {d_low:.3f}")
    print(f"d_hi_pct = {d_high:.3f}")
    print(f"f_lo_mhz = {REF_MHZ / (1 + d_low / 100):.4f}")
    print(f"f_hi_mhz = {REF_MHZ / (1 + d_high / 100):.4f}")
    print(f"d_best_pct = {d_best:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="find the codes that straddle the best point")
    parser.add_argument("--ramp", action="store_true", help="lock time after a supply ramp at the recorded code")
    parser.add_argument("--codes", type=int, nargs=2, help="run this pair instead of the recorded one")
    arguments = parser.parse_args()
    conditions = spice.Signoff()
    if arguments.sweep:
        main_sweep(conditions)
    elif arguments.ramp:
        main_ramp(conditions)
    else:
        main_recorded(conditions, arguments.codes)
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
