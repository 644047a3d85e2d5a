#!/usr/bin/env python3
# ------------------------------------------------------------------------
# mismatch.py
# One mismatch sample: trim from the pins, then edges and spur
# ------------------------------------------------------------------------
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kalo import codes, measure, pins, rawfile, spice  # noqa: E402

REF_HZ = 45e6
TMAX   = 50e-12

# ---------------------------------------------------------------- schedule
# The ring starts near its lock point, so the first probe opens 0.3 us in.
# A probe is a code step, a short settle and a short window. The search
# from the pins takes at most four probes, the first at the recorded code.
# The measured windows open at least SETTLE after the last code step, the
# time in which the bias settles to 0.1 % (row trim_settle).
START       = 0.3e-6
PROBE       = 0.2e-6
PROBE_SLEW  = 0.2e-6
SETTLE      = 0.5e-6
MEASURE     = 0.3e-6
DATA_SETTLE = 0.1e-6
PROBES      = 4

RING_NODES = [f"p{k}" for k in range(9)] + [f"n{k}" for k in range(9)]
VECTORS = ["v(ref)", "v(data)", "v(out)"] + [f"v(xdut.{node})" for node in RING_NODES]


def deck(conditions, code):
    vdd = conditions.vdd
    period = 1.0 / REF_HZ
    lines = [
        "* kalo_tx mismatch sample, high range",
        conditions.includes(),
        f"vsup board_vdd 0 dc {vdd}",
        "xboard board_vdd 0 vdd_die vss_die rf_die out kalo_board",
        "xdut vdd_die vss_die ref data high_range " + " ".join(pins.TRIM_PINS) + " rf_die kalo_tx",
        pins.ring_start(vdd),
        f"vref ref_src 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1e-9:.6e} {period:.6e})",
        "rref ref_src ref 1k",
        pins.driver("data", "data", 0.0),
        pins.driver("hr", "high_range", vdd),
        pins.trim_drivers(code, vdd),
        ".option klu",
        ".save " + " ".join(VECTORS),
        f".tran {TMAX:.3e} 100u 0 {TMAX:.3e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Sample:
    """One ngspice session of one mismatch sample, advanced in steps."""

    def __init__(self, conditions, code):
        self.conditions = conditions
        self.folder = conditions.dir
        path = os.path.join(self.folder, "mismatch.sp")
        with open(path, "w") as handle:
            handle.write(deck(conditions, code))
        self.pipe = spice.Pipe(path, os.path.join(self.folder, "ngspice.log"))
        self.now = 0.0
        self.stepped = -SETTLE
        self.code = code
        self.count = 0

    def advance(self, duration):
        self.now += duration
        self.pipe.run_until(self.now)

    def set_code(self, code):
        pins.set_code(self.pipe, code, self.conditions.vdd)
        self.code = code
        self.stepped = self.now

    def window(self, duration):
        """Waveforms of the last `duration` seconds, with their reference edges."""
        self.count += 1
        path = os.path.join(self.folder, f"window{self.count}.raw")
        self.pipe.write(path, VECTORS)
        waves = rawfile.read(path)
        os.remove(path)
        edges = measure.reference_edges(waves["time"], rawfile.lookup(waves, "ref"), self.conditions.vdd)
        return waves, edges, self.now - duration, self.now

    def close(self):
        self.pipe.close()


def probe(sample, code):
    """Step to a code, settle, and read the 45 MHz sideband, lock and carrier count at rf."""
    if code != sample.code:
        sample.set_code(code)
        sample.advance(PROBE_SLEW)
    sample.advance(PROBE)
    waves, edges, start, stop = sample.window(PROBE)
    time = waves["time"]
    out = rawfile.lookup(waves, "out")
    slips = measure.slips(time, out, edges, start, stop)
    sideband = measure.spur_dbc(time, out, edges, start, stop)
    rises, _ = measure.cycle_phase(time, out, edges, start, stop)
    window = edges[(edges >= start) & (edges <= stop)]
    cycles = rises[(rises >= window[0]) & (rises < window[-1])].size / (window.size - 1)
    print(f"* probe code {code}: 45 MHz sideband {sideband:.2f} dBc, slips {slips}, "
          f"{cycles:.3f} carrier cycles per reference cycle")
    return sideband, slips, cycles


def search(sample, recorded):
    """The code with the smallest 45 MHz sideband at rf, in at most four probes.

    Where the recorded code slips, the search first steps toward the lock
    range, judged by whether the carrier runs fast or slow. A code that
    slips ends a walk in its direction. A probe counts a slip only where
    the carrier wanders more than 90 degrees within its 0.2 us window, so a
    slow slip, or a ring that has not locked again since the code step,
    can pass as locked."""
    probed = {recorded: probe(sample, recorded)}
    start = recorded
    if probed[start][1]:
        toward = -1 if probed[start][2] > measure.CARRIER_ORDER else 1
        while probed[start][1] and len(probed) < PROBES and 0 <= start + toward <= 31:
            start += toward
            probed[start] = probe(sample, start)
        if probed[start][1]:
            raise measure.MeasureError(f"no code from {recorded} to {start} locks")
    for direction in (+1, -1):
        code = start
        while len(probed) < PROBES:
            code += direction
            if not 0 <= code <= 31 or code in probed:
                break
            probed[code] = probe(sample, code)
            if probed[code][1] or probed[code][0] >= probed[code - direction][0]:
                break
    locked = {code: figures[0] for code, figures in probed.items() if figures[1] == 0}
    return min(locked, key=locked.get), len(probed)


def measure_state(sample):
    waves, edges, start, stop = sample.window(MEASURE)
    time = waves["time"]
    vdd = sample.conditions.vdd
    nodes = {node: rawfile.lookup(waves, f"xdut.{node}") for node in RING_NODES}
    out = rawfile.lookup(waves, "out")
    return {
        "edge": measure.edge_error_deg(time, nodes, edges, vdd, start, stop),
        "single": measure.single_ended_error_deg(time, nodes, edges, vdd, start, stop),
        "detuning": measure.detuning(time, nodes, edges, vdd, start, stop),
        "spur": measure.spur_dbc(time, out, edges, start, stop),
        "slips": measure.slips(time, out, edges, start, stop),
    }


def main():
    conditions = spice.Signoff()
    recorded, _ = codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    sample = Sample(conditions, recorded)
    sample.advance(START)

    code, probes = search(sample, recorded)
    if code != sample.code:
        sample.set_code(code)
    if sample.stepped + SETTLE > sample.now:
        sample.advance(sample.stepped + SETTLE - sample.now)
    sample.advance(MEASURE)
    data_zero = measure_state(sample)

    # the other data value drives the other leg of the combiner
    sample.pipe.alter("vdata", conditions.vdd)
    sample.advance(DATA_SETTLE + MEASURE)
    data_one = measure_state(sample)
    sample.close()
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    states = (data_zero, data_one)
    print(f"code = {code}")
    print(f"code_steps = {code - recorded}")
    print(f"probes = {probes}")
    print(f"detuning_pct = {100 * data_zero['detuning']:.4f}")
    print(f"slips = {measure.worse([state['slips'] for state in states])}")
    print(f"spur_data0_dbc = {data_zero['spur']:.3f}")
    print(f"spur_data1_dbc = {data_one['spur']:.3f}")
    print(f"single_ended_error_deg = {measure.worse([state['single'] for state in states]):.4f}")
    print(f"edge_error_deg = {measure.worse([state['edge'] for state in states]):.4f}")
    print(f"spur_dbc = {measure.worse([state['spur'] for state in states]):.3f}")
    print(f"cpu_min = {cpu_seconds / 60:.2f}")
    print(f"sim_us = {sample.now * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
