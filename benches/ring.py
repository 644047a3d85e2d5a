#!/usr/bin/env python3
# ------------------------------------------------------------------------
# ring.py
# Ring bench: free-running frequency, lock range, trim sweep
# ------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kalo import codes, measure, pins, rawfile, spice  # noqa: E402

REF_HZ = 45e6
RAMP = 100e-9
# kalo_bias needs up to 6 us from the supply ramp until vbn and vbp hold
START = 7.0e-6
SETTLE = 0.4e-6
WINDOW = 0.3e-6
LOCK_SETTLE = 0.6e-6
LOCK_WINDOW = 0.4e-6
TMAX = 200e-12
RING_NODES = [f"p{k}" for k in range(9)] + [f"n{k}" for k in range(9)]


def deck(conditions, locked):
    vdd = conditions.vdd
    period = 1.0 / REF_HZ
    ring_nodes = " ".join(RING_NODES)
    if locked:
        injection = [
            f"vref ref_src 0 pulse(0 {vdd} {START:.3e} 1n 1n {period / 2 - 1e-9:.6e} {period:.6e})",
            "rref ref_src ref 1k",
            "xinject vdd_die vss_die ref inj_p inj_n kalo_inject",
        ]
        gates = "inj_p inj_n"
    else:
        injection = ["* injection gates tied off, every node keeps its load"]
        gates = "vss_die vss_die"
    lines = [
        f"* kalo ring bench, {'locked' if locked else 'free'}",
        conditions.includes(),
        f"vsup board_vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        "xboard board_vdd 0 vdd_die vss_die rf_die out kalo_board",
        "xbias vdd_die vss_die " + " ".join(pins.TRIM_PINS) + " vbn vbp vbtail kalo_bias",
        f"xring vdd_die vss_die vbn vbp {gates} {ring_nodes} kalo_ring",
        f"xcomb vdd_die vss_die {ring_nodes} vss_die vdd_die vbtail rf_die kalo_combiner",
        *injection,
        pins.trim_drivers(0, vdd),
        ".save v(p0) v(ref)" if locked else ".save v(p0)",
        f".tran {TMAX:.3e} 100u 0 {TMAX:.3e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rising(time, wave, level):
    times, signs = measure.crossings(time, wave, level)
    return times[signs > 0]


class Session:
    """One stepped transient of the ring at a series of trim codes."""

    def __init__(self, conditions, locked):
        self.conditions = conditions
        self.locked = locked
        name = "locked" if locked else "free"
        self.folder = os.path.join(conditions.dir, name)
        os.makedirs(self.folder, exist_ok=True)
        path = os.path.join(self.folder, "ring.sp")
        with open(path, "w") as handle:
            handle.write(deck(conditions, locked))
        self.pipe = spice.Pipe(path, os.path.join(self.folder, "ngspice.log"))
        self.now = START
        self.pipe.run_until(self.now)
        self.count = 0

    def step(self, code, settle, window):
        pins.set_code(self.pipe, code, self.conditions.vdd)
        self.now += settle + window
        self.pipe.run_until(self.now)
        self.count += 1
        path = os.path.join(self.folder, f"step{self.count}.raw")
        self.pipe.write(path, ["v(p0)", "v(ref)"] if self.locked else ["v(p0)"])
        waves = rawfile.read(path)
        os.remove(path)
        return waves, self.now - window, self.now

    def frequency(self, code):
        waves, start, stop = self.step(code, SETTLE, WINDOW)
        rises = rising(waves["time"], rawfile.lookup(waves, "p0"), self.conditions.vdd / 2)
        rises = rises[(rises >= start) & (rises <= stop)]
        if len(rises) < 5:
            raise measure.MeasureError(f"ring does not run at code {code}")
        return (len(rises) - 1) / (rises[-1] - rises[0]) / 1e6

    def locks(self, code):
        waves, start, stop = self.step(code, LOCK_SETTLE, LOCK_WINDOW)
        time = waves["time"]
        edges = measure.reference_edges(time, rawfile.lookup(waves, "ref"), self.conditions.vdd)
        edges = edges[(edges >= start) & (edges <= stop)]
        rises = rising(time, rawfile.lookup(waves, "p0"), self.conditions.vdd / 2)
        counts = np.histogram(rises, bins=edges)[0]
        if np.any(counts != 1):
            return False
        lag = np.array([rises[(rises >= a) & (rises < b)][0] - a for a, b in zip(edges[:-1], edges[1:])])
        return bool(np.ptp(lag) * REF_HZ < 0.25)

    def close(self):
        self.pipe.close()


def straddle(conditions):
    """The two adjacent codes whose free-running frequencies straddle 45 MHz."""
    free = Session(conditions, locked=False)
    measured = {}
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        measured[middle] = free.frequency(middle)
        if measured[middle] < 45.0:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in measured:
            measured[code] = free.frequency(code)
    free.close()
    if not measured[low] < 45.0 <= measured[high]:
        raise measure.MeasureError(f"45 MHz is outside the trim range: codes {low} and {high} give "
                                   f"{measured[low]:.2f} and {measured[high]:.2f} MHz")
    return low, high, measured[low], measured[high]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="find the codes that straddle 45 MHz")
    arguments = parser.parse_args()
    conditions = spice.Signoff()

    if arguments.sweep:
        low, high, f_low, f_high = straddle(conditions)
        print(f"code_lo = {low}")
        print(f"code_hi = {high}")
        print(f"f_lo_mhz = {f_low:.4f}")
        print(f"f_hi_mhz = {f_high:.4f}")
        return 0

    first, second = codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)
    free = Session(conditions, locked=False)
    f_first = free.frequency(first)
    f_second = free.frequency(second)
    free.close()
    print(f"f_free_mhz = {f_first:.4f}")
    print(f"f_free_other_mhz = {f_second:.4f}")
    print(f"straddle = {int(min(f_first, f_second) < 45.0 <= max(f_first, f_second))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
