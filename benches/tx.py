#!/usr/bin/env python3
# ------------------------------------------------------------------------
# tx.py
# Whole-transmitter bench: lock, flips, power, stress
# ------------------------------------------------------------------------
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kalo import codes, measure, pins, rawfile, spice, stress  # noqa: E402

REF_HZ = 45e6
TMAX   = 50e-12

# ---------------------------------------------------------------- schedule
# The run starts from the bias's operating point with the ring set by .ic,
# so the first window opens 0.5 us in. Both codes of the recorded pair get
# a 2 us lock window and two data toggles. The pins step to the other code
# after the first pair of toggles.
LOCK_FIRST   = (0.5e-6, 2.5e-6)
TOGGLES      = (2.5e-6, 2.9e-6)
DATA_ONE     = (2.6e-6, 2.88e-6)
CODE_STEP    = 3.2e-6
LOCK_OTHER   = (3.7e-6, 5.7e-6)
TOGGLES_LATE = (5.7e-6, 6.1e-6)
STOP         = 6.4e-6

TRIM_PINS  = ["trim4", "trim3", "trim2", "trim1", "trim0"]
RING_NODES = [f"p{k}" for k in range(9)] + [f"n{k}" for k in range(9)]
DUT = "xdut vdd_die vss_die ref data high_range " + " ".join(TRIM_PINS) + " rf_die kalo_tx"


def pin_source(name, node, levels, vdd):
    """A pin driven through 1 kohm with 1 ns edges; levels are (time, level) steps after the first."""
    state = levels[0]
    points = [(0.0, state * vdd)]
    for time, level in levels[1:]:
        points.append((time, state * vdd))
        points.append((time + 1e-9, level * vdd))
        state = level
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({pwl})\nr{name} {name}_src {node} 1k"


def ip_devices(conditions):
    netlist = open(conditions.netlist).read() + open(os.path.join(spice.ROOT, "circuits", "kalo_tx.spice")).read()
    return stress.flatten(netlist, DUT)


def saved_nets(devices):
    """The measured nodes and every device terminal, which the stress check reads."""
    nets = {"ref", "data", "out", "board_vdd"}
    for device in devices:
        nets.update((device.drain, device.gate, device.source, device.body))
    nets.discard("0")
    names = sorted(f"v({net})" for net in nets) + ["i(vsup)"]
    return [".save " + " ".join(names[k:k + 8]) for k in range(0, len(names), 8)]


def deck(conditions, first, second, high_range, saves):
    vdd = conditions.vdd
    period = 1.0 / REF_HZ
    data = [0, (TOGGLES[0], 1), (TOGGLES[1], 0), (TOGGLES_LATE[0], 1), (TOGGLES_LATE[1], 0)]
    lines = [
        f"* kalo_tx whole-IP bench, codes {first} and {second}, high_range {high_range}",
        conditions.includes(),
        "",
        "* board, supply and die",
        f"vsup board_vdd 0 dc {vdd}",
        "xboard board_vdd 0 vdd_die vss_die rf_die out kalo_board",
        DUT,
        pins.ring_start(vdd),
        "",
        "* pins through 1 kohm with 1 ns edges",
        f"vref ref_src 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1e-9:.6e} {period:.6e})",
        "rref ref_src ref 1k",
        pin_source("data", "data", data, vdd),
        pin_source("hr", "high_range", [high_range], vdd),
    ]
    for pin, bit, other in zip(TRIM_PINS, codes.bits(first), codes.bits(second)):
        lines.append(pin_source(pin, pin, [bit, (CODE_STEP, other)], vdd))
    lines += [
        "",
        "* saving every vector of the run would take several GB",
        *saves,
        ".option klu",
        ".control",
        "set num_threads=1",
        f"tran {TMAX:.3e} {STOP:.4e} 0 {TMAX:.3e}",
        "write tx.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(conditions, first, second, high_range, devices):
    folder = os.path.join(conditions.dir, "run")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "tx.sp")
    with open(path, "w") as handle:
        handle.write(deck(conditions, first, second, high_range, saved_nets(devices)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run_batch(path, os.path.join(folder, "ngspice.log"))
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return folder, used


def main():
    conditions = spice.Signoff()
    high_range = int(conditions.param("high_range"))
    first, second = codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)
    devices = ip_devices(conditions)
    folder, cpu_seconds = simulate(conditions, first, second, high_range, devices)

    raw = os.path.join(folder, "tx.raw")
    waves = rawfile.read(raw)
    time = waves["time"]
    edges = measure.reference_edges(time, rawfile.lookup(waves, "ref"), conditions.vdd)
    out = rawfile.lookup(waves, "out")
    data = rawfile.lookup(waves, "data")
    supply = (rawfile.lookup(waves, "board_vdd"), rawfile.lookup(waves, "i(vsup)"))

    # lock at both codes
    slips_first = measure.slips(time, out, edges, *LOCK_FIRST)
    slips_other = measure.slips(time, out, edges, *LOCK_OTHER)

    # output, spur and supply on both data values
    pout = [measure.pout_dbm(time, out, edges, *window) for window in (LOCK_FIRST, DATA_ONE)]
    spur = [measure.spur_dbc(time, out, edges, *window) for window in (LOCK_FIRST, DATA_ONE)]
    power = [measure.pdd_mw(time, *supply, *window) for window in (LOCK_FIRST, DATA_ONE)]

    # flips at both codes; each settle window ends before the next event
    flips_first, settle_first = measure.flips_and_settle(
        time, out, data, edges, conditions.vdd, TOGGLES, CODE_STEP, ends=[TOGGLES[1], CODE_STEP])
    flips_other, settle_other = measure.flips_and_settle(
        time, out, data, edges, conditions.vdd, TOGGLES_LATE, STOP, ends=[TOGGLES_LATE[1], STOP])

    # stress over every device of the IP and the whole run
    vstress, device, pair = stress.vstress_max(waves, devices)
    os.remove(raw)

    print(f"code = {first}")
    print(f"code_other = {second}")
    print(f"slips_code = {slips_first}")
    print(f"slips_code_other = {slips_other}")
    print(f"slips = {measure.worse([slips_first, slips_other])}")
    print(f"flips_code = {flips_first}")
    print(f"flips_code_other = {flips_other}")
    print(f"flips = {measure.worse([flips_first, flips_other], larger_is_worse=False)}")
    print(f"settle_ns = {measure.worse([settle_first, settle_other]):.3f}")
    print(f"pout_data0_dbm = {pout[0]:.3f}")
    print(f"pout_data1_dbm = {pout[1]:.3f}")
    print(f"pout_dbm = {measure.worse(pout, larger_is_worse=False):.3f}")
    print(f"spur_data0_dbc = {spur[0]:.3f}")
    print(f"spur_data1_dbc = {spur[1]:.3f}")
    print(f"spur_dbc = {measure.worse(spur):.3f}")
    print(f"pdd_mw = {measure.worse(power):.4f}")
    print(f"vstress_max = {vstress:.4f}")
    print(f"* worst stress on {device} ({pair})")
    print(f"cpu_min_per_us = {cpu_seconds / 60 / (STOP * 1e6):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"tx bench failed: {error}", file=sys.stderr)
        sys.exit(1)
