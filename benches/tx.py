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
# so the lock window opens 7 us after the ramp instead of 1 us.
START = 7.0e-6
LOCK = (START, START + 2.0e-6)
TOGGLES = (START + 2.05e-6, START + 2.45e-6)
STOP_MAIN = START + 2.7e-6
STOP_SECOND = START + 2.0e-6
TMAX = 100e-12
TRIM_PINS = ["trim4", "trim3", "trim2", "trim1", "trim0"]
DUT = "xdut vdd_die vss_die ref data high_range " + " ".join(TRIM_PINS) + " rf_die kalo_tx"


def pin_source(name, node, level, vdd, edges=()):
    """A pin driven through 1 kohm, rising with the supply, with 1 ns edges."""
    points = [(0.0, 0.0), (RAMP, level * vdd)]
    state = level
    for time in edges:
        points.append((time, state * vdd))
        state = 1 - state
        points.append((time + 1e-9, state * vdd))
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({pwl})\nr{name} {name}_src {node} 1k"


def deck(conditions, code, high_range, stop, toggles, save_all):
    vdd = conditions.vdd
    period = 1.0 / REF_HZ
    lines = [
        f"* kalo_tx whole-IP bench, code {code}, high_range {high_range}",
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
        pin_source("data", "data", 0, vdd, toggles),
        pin_source("hr", "high_range", high_range, vdd),
    ]
    for pin, bit in zip(TRIM_PINS, codes.bits(code)):
        lines.append(pin_source(pin, pin, bit, vdd))
    vectors = "v(ref) v(data) v(out) v(board_vdd) i(vsup)"
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "" if save_all else f"save {vectors}",
        f"tran {TMAX:.3e} {stop:.4e} 0 {TMAX:.3e}",
        f"write tx.raw {vectors}",
        "write all.raw all" if save_all else "",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(conditions, name, code, high_range, stop, toggles, save_all):
    folder = os.path.join(conditions.dir, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "tx.sp")
    with open(path, "w") as handle:
        handle.write(deck(conditions, code, high_range, stop, toggles, save_all))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run_batch(path, os.path.join(folder, "ngspice.log"))
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"cpu_min_per_us_{name} = {used / 60 / (stop * 1e6):.3f}")
    return folder


def main():
    conditions = spice.Signoff()
    high_range = int(conditions.param("high_range"))
    first, second = codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)
    print(f"code = {first}")
    print(f"code_other = {second}")

    # main run at the nearer code, with the data toggles
    folder = simulate(conditions, "main", first, high_range, STOP_MAIN, TOGGLES, True)
    waves = rawfile.read(os.path.join(folder, "tx.raw"))
    time = waves["time"]
    edges = measure.reference_edges(time, rawfile.lookup(waves, "ref"), conditions.vdd)
    out = rawfile.lookup(waves, "out")
    slips_first = measure.slips(time, out, edges, *LOCK)
    flips, settle = measure.flips_and_settle(time, out, rawfile.lookup(waves, "data"), edges,
                                             conditions.vdd, TOGGLES, STOP_MAIN)
    pout = measure.pout_dbm(time, out, edges, *LOCK)
    spur = measure.sideband_dbc(time, out, edges, *LOCK, offset=1)
    power = measure.pdd_mw(time, rawfile.lookup(waves, "board_vdd"), rawfile.lookup(waves, "i(vsup)"), *LOCK)

    # stress over every device of the IP
    netlist = open(conditions.netlist).read() + open(os.path.join(spice.ROOT, "circuits", "kalo_tx.spice")).read()
    devices = stress.flatten(netlist, DUT)
    all_waves = rawfile.read(os.path.join(folder, "all.raw"))
    vstress, device, pair = stress.vstress_max(all_waves, devices)
    os.remove(os.path.join(folder, "all.raw"))

    # second run at the other code of the pair, lock only
    folder = simulate(conditions, "second", second, high_range, STOP_SECOND, (), False)
    waves = rawfile.read(os.path.join(folder, "tx.raw"))
    time = waves["time"]
    edges = measure.reference_edges(time, rawfile.lookup(waves, "ref"), conditions.vdd)
    slips_second = measure.slips(time, rawfile.lookup(waves, "out"), edges, *LOCK)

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
