#!/usr/bin/env python3
# ------------------------------------------------------------------------
# tx.py
# Whole-transmitter bench: lock, flips, power, stress
# ------------------------------------------------------------------------
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kalo import codes, measure, rawfile, spice, stress  # noqa: E402

REF_HZ = 45e6
RAMP = 100e-9
REF_START = 200e-9
# kalo_bias needs up to 6 us from the supply ramp until vbn and vbp hold,
# so the first lock window opens 7 us after the ramp instead of 1 us. One
# run holds both codes of the recorded pair: the trim pins step to the
# other code after the first window, and the toggles come after the
# second window.
START = 7.0e-6
LOCK = (START, START + 2.0e-6)
CODE_STEP = START + 2.0e-6
LOCK_OTHER = (CODE_STEP + 0.5e-6, CODE_STEP + 2.5e-6)
TOGGLES = (LOCK_OTHER[1] + 0.05e-6, LOCK_OTHER[1] + 0.45e-6)
STOP = LOCK_OTHER[1] + 0.7e-6
TMAX = 200e-12
TRIM_PINS = ["trim4", "trim3", "trim2", "trim1", "trim0"]
DUT = "xdut vdd_die vss_die ref data high_range " + " ".join(TRIM_PINS) + " rf_die kalo_tx"


def pin_source(name, node, levels, vdd):
    """A pin driven through 1 kohm, rising with the supply, with 1 ns edges.

    levels is a list of (time, level) steps after the first level."""
    first = levels[0]
    points = [(0.0, 0.0), (RAMP, first * vdd)]
    state = first
    for time, level in levels[1:]:
        points.append((time, state * vdd))
        points.append((time + 1e-9, level * vdd))
        state = level
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({pwl})\nr{name} {name}_src {node} 1k"


def deck(conditions, first, second, high_range):
    vdd = conditions.vdd
    period = 1.0 / REF_HZ
    lines = [
        f"* kalo_tx whole-IP bench, codes {first} and {second}, high_range {high_range}",
        conditions.includes(),
        "",
        "* board, supply and die",
        f"vsup board_vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        "xboard board_vdd 0 vdd_die vss_die rf_die out kalo_board",
        DUT,
        "",
        "* pins through 1 kohm with 1 ns edges",
        f"vref ref_src 0 pulse(0 {vdd} {REF_START:.3e} 1n 1n {period / 2 - 1e-9:.6e} {period:.6e})",
        "rref ref_src ref 1k",
        pin_source("data", "data", [0, (TOGGLES[0], 1), (TOGGLES[1], 0)], vdd),
        pin_source("hr", "high_range", [high_range], vdd),
    ]
    for pin, bit, other in zip(TRIM_PINS, codes.bits(first), codes.bits(second)):
        lines.append(pin_source(pin, pin, [bit, (CODE_STEP, other)], vdd))
    vectors = "v(ref) v(data) v(out) v(board_vdd) i(vsup)"
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {TMAX:.3e} {STOP:.4e} 0 {TMAX:.3e}",
        f"write tx.raw {vectors}",
        "write all.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(conditions, first, second, high_range):
    folder = os.path.join(conditions.dir, "run")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "tx.sp")
    with open(path, "w") as handle:
        handle.write(deck(conditions, first, second, high_range))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run_batch(path, os.path.join(folder, "ngspice.log"))
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"cpu_min_per_us = {used / 60 / (STOP * 1e6):.3f}")
    return folder


def main():
    conditions = spice.Signoff()
    high_range = int(conditions.param("high_range"))
    first, second = codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)
    print(f"code = {first}")
    print(f"code_other = {second}")

    folder = simulate(conditions, first, second, high_range)
    waves = rawfile.read(os.path.join(folder, "tx.raw"))
    time = waves["time"]
    edges = measure.reference_edges(time, rawfile.lookup(waves, "ref"), conditions.vdd)
    out = rawfile.lookup(waves, "out")

    # lock at both codes of the pair
    slips_first = measure.slips(time, out, edges, *LOCK)
    slips_second = measure.slips(time, out, edges, *LOCK_OTHER)

    # output and supply at the nearer code
    pout = measure.pout_dbm(time, out, edges, *LOCK)
    spur = measure.sideband_dbc(time, out, edges, *LOCK, offset=1)
    power = measure.pdd_mw(time, rawfile.lookup(waves, "board_vdd"), rawfile.lookup(waves, "i(vsup)"), *LOCK)

    # phase flips at the other code
    flips, settle = measure.flips_and_settle(time, out, rawfile.lookup(waves, "data"), edges,
                                             conditions.vdd, TOGGLES, STOP)

    # stress over every device of the IP and the whole run
    netlist = open(conditions.netlist).read() + open(os.path.join(spice.ROOT, "circuits", "kalo_tx.spice")).read()
    devices = stress.flatten(netlist, DUT)
    all_waves = rawfile.read(os.path.join(folder, "all.raw"))
    vstress, device, pair = stress.vstress_max(all_waves, devices)
    os.remove(os.path.join(folder, "all.raw"))

    print(f"slips_code = {slips_first}")
    print(f"slips_code_other = {slips_second}")
    print(f"slips = {max(slips_first, slips_second)}")
    print(f"flips = {flips}")
    print(f"settle_ns = {settle:.3f}")
    print(f"pout_dbm = {pout:.3f}")
    print(f"spur_dbc = {spur:.3f}")
    print(f"pdd_mw = {power:.4f}")
    print(f"vstress_max = {vstress:.4f}")
    print(f"* worst stress on {device} ({pair})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"tx bench failed: {error}", file=sys.stderr)
        sys.exit(1)
