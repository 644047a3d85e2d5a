#!/usr/bin/env python3
# ------------------------------------------------------------------------
# mismatch.py
# One mismatch sample: trim from the pins, then edges and spur
# ------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kalo import codes, measure, pins, rawfile, spice  # noqa: E402

REF_HZ = 45e6
RAMP = 100e-9
REF_START = 200e-9
# kalo_bias needs up to 6 us from the supply ramp until vbn and vbp hold
FIRST_LOCK = 7.5e-6
SETTLE = 0.5e-6
PROBE = 0.3e-6
MEASURE = 0.5e-6
DATA_SETTLE = 0.2e-6
SEARCH_STEPS = 2
TMAX = 200e-12
RING_NODES = [f"p{k}" for k in range(9)] + [f"n{k}" for k in range(9)]
VECTORS = ["v(ref)", "v(data)", "v(out)"] + [f"v(xdut.{node})" for node in RING_NODES]


def deck(conditions):
    vdd = conditions.vdd
    period = 1.0 / REF_HZ
    lines = [
        "* kalo_tx mismatch sample, high range",
        conditions.includes(),
        f"vsup board_vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        "xboard board_vdd 0 vdd_die vss_die rf_die out kalo_board",
        "xdut vdd_die vss_die ref data high_range " + " ".join(pins.TRIM_PINS) + " rf_die kalo_tx",
        f"vref ref_src 0 pulse(0 {vdd} {REF_START:.3e} 1n 1n {period / 2 - 1e-9:.6e} {period:.6e})",
        "rref ref_src ref 1k",
        pins.driver("data", "data", 0.0),
        pins.driver("hr", "high_range", 0.0),
        pins.trim_drivers(0, vdd),
        ".save " + " ".join(VECTORS),
        f".tran {TMAX:.3e} 100u 0 {TMAX:.3e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Sample:
    def __init__(self, conditions):
        self.conditions = conditions
        self.folder = conditions.dir
        path = os.path.join(self.folder, "mismatch.sp")
        with open(path, "w") as handle:
            handle.write(deck(conditions))
        self.pipe = spice.Pipe(path, os.path.join(self.folder, "ngspice.log"))
        self.now = 0.0
        self.code = None
        self.count = 0

    def advance(self, duration):
        self.now += duration
        self.pipe.run_until(self.now)

    def set_code(self, code):
        pins.set_code(self.pipe, code, self.conditions.vdd)
        self.code = code

    def window(self, duration):
        """Waveforms of the last `duration` seconds."""
        self.count += 1
        path = os.path.join(self.folder, f"window{self.count}.raw")
        self.pipe.write(path, VECTORS)
        waves = rawfile.read(path)
        os.remove(path)
        edges = measure.reference_edges(waves["time"], rawfile.lookup(waves, "ref"), self.conditions.vdd)
        return waves, edges, self.now - duration, self.now

    def probe(self, code):
        """Settle at a code and read the 90 MHz sideband and lock at rf."""
        if code != self.code:
            self.set_code(code)
            self.advance(SETTLE + PROBE)
        waves, edges, start, stop = self.window(PROBE)
        out = rawfile.lookup(waves, "out")
        slips = measure.slips(waves["time"], out, edges, start, stop)
        sideband = measure.sideband_dbc(waves["time"], out, edges, start, stop, offset=2)
        print(f"* code {code}: sideband at 90 MHz {sideband:.2f} dBc, slips {slips}")
        return sideband, slips

    def cycles_per_reference(self):
        waves, edges, start, stop = self.window(PROBE)
        times, signs = measure.crossings(waves["time"], rawfile.lookup(waves, "out"), 0.0)
        rises = times[signs > 0]
        rises = rises[(rises >= edges[0]) & (rises < edges[-1])]
        return len(rises) / (len(edges) - 1)

    def close(self):
        self.pipe.close()


def bisect_lock(sample):
    """Bisect all 32 codes on the sign of the carrier's frequency error."""
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        sample.set_code(middle)
        sample.advance(SETTLE + PROBE)
        if sample.cycles_per_reference() > 9.0:
            high = middle
        else:
            low = middle
    return low


def search(sample, start):
    """Walk from the recorded code to the smallest 90 MHz sideband at rf."""
    level, slips = sample.probe(start)
    if slips:
        start = bisect_lock(sample)
        level, slips = sample.probe(start)
    best, best_level = start, level
    for direction in (+1, -1):
        code = best
        for _ in range(SEARCH_STEPS):
            code += direction
            if not 0 <= code <= 31:
                break
            level, slips = sample.probe(code)
            if slips or level >= best_level:
                break
            best, best_level = code, level
        if best != start:
            break
    return best, best_level


def measure_state(sample):
    waves, edges, start, stop = sample.window(MEASURE)
    time = waves["time"]
    nodes = {node: rawfile.lookup(waves, f"xdut.{node}") for node in RING_NODES}
    out = rawfile.lookup(waves, "out")
    edge = measure.edge_error_deg(time, nodes, edges, sample.conditions.vdd, start, stop)
    detuning = measure.detuning(time, nodes, edges, sample.conditions.vdd, start, stop)
    spur = measure.sideband_dbc(time, out, edges, start, stop, offset=1)
    slips = measure.slips(time, out, edges, start, stop)
    return edge, spur, detuning, slips


def main():
    conditions = spice.Signoff()
    recorded, _ = codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)
    sample = Sample(conditions)
    vdd = conditions.vdd

    # power up, then the pins
    sample.advance(REF_START)
    sample.pipe.alter("vhr", vdd)
    sample.set_code(recorded)
    sample.advance(FIRST_LOCK - REF_START)

    code, sideband = search(sample, recorded)
    if code != sample.code:
        sample.set_code(code)
    sample.advance(SETTLE + MEASURE)
    edge_zero, spur_zero, detuning, slips_zero = measure_state(sample)

    # the other data value drives the other leg of the combiner
    sample.pipe.alter("vdata", vdd)
    sample.advance(DATA_SETTLE + MEASURE)
    edge_one, spur_one, _, slips_one = measure_state(sample)
    sample.close()

    print(f"code = {code}")
    print(f"code_steps = {code - recorded}")
    print(f"sideband90_dbc = {sideband:.3f}")
    print(f"detuning_pct = {100 * detuning:.4f}")
    print(f"slips = {slips_zero + slips_one}")
    print(f"spur_data0_dbc = {spur_zero:.3f}")
    print(f"spur_data1_dbc = {spur_one:.3f}")
    print(f"edge_error_deg = {max(edge_zero, edge_one):.4f}")
    print(f"spur_dbc = {max(spur_zero, spur_one):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
