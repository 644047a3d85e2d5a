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
# Each code of the recorded pair has its own run, and the two go at once.
# A run starts from the bias's operating point with the ring set by .ic
# near its lock point, so its lock window opens 0.3 us in. The 2 us window
# is counted on the ring itself, whose phase the two data toggles near its
# end leave alone. The toggles fall half a reference period after a rising
# reference edge, where a toggle meets an rf crest and stresses the output
# cascode most (doc/failures/comb-flip-charge-sharing.rst).
LOCK      = (0.3e-6, 2.3e-6)
TOGGLES   = (1.7e-6, 2.1e-6)
DATA_ZERO = (0.3e-6, 1.7e-6)
DATA_ONE  = (1.75e-6, 2.09e-6)
STOP      = 2.3e-6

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


def deck(conditions, code, high_range, saves):
    vdd = conditions.vdd
    period = 1.0 / REF_HZ
    data = [0, (TOGGLES[0], 1), (TOGGLES[1], 0)]
    lines = [
        f"* kalo_tx whole-IP bench, code {code}, high_range {high_range}",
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
    for pin, bit in zip(TRIM_PINS, codes.bits(code)):
        lines.append(pin_source(pin, pin, [bit], vdd))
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


def simulate(conditions, code, high_range, saves):
    folder = os.path.join(conditions.dir, f"code{code}")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "tx.sp")
    with open(path, "w") as handle:
        handle.write(deck(conditions, code, high_range, saves))
    spice.run_batch(path, os.path.join(folder, "ngspice.log"))
    return os.path.join(folder, "tx.raw")


def figures(conditions, raw, devices):
    """Lock, flips, output, supply and stress of one run."""
    waves = rawfile.read(raw)
    time = waves["time"]
    edges = measure.reference_edges(time, rawfile.lookup(waves, "ref"), conditions.vdd)
    out = rawfile.lookup(waves, "out")
    data = rawfile.lookup(waves, "data")
    supply = (rawfile.lookup(waves, "board_vdd"), rawfile.lookup(waves, "i(vsup)"))
    stage0 = rawfile.lookup(waves, "xdut.p0") - rawfile.lookup(waves, "xdut.n0")
    windows = (DATA_ZERO, DATA_ONE)
    flips, settle = measure.flips_and_settle(time, out, data, edges, conditions.vdd, TOGGLES, STOP)
    vstress, device, pair = stress.vstress_max(waves, devices)
    os.remove(raw)
    return dict(
        slips=measure.slips(time, stage0, edges, *LOCK, order=1),
        flips=flips,
        settle=settle,
        pout=[measure.pout_dbm(time, out, edges, *window) for window in windows],
        spur=[measure.spur_dbc(time, out, edges, *window) for window in windows],
        power=[measure.pdd_mw(time, *supply, *measure.whole_cycles(edges, *window)) for window in windows],
        stress=(vstress, device, pair),
    )


def main():
    conditions = spice.Signoff()
    high_range = int(conditions.param("high_range"))
    first, second = codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)
    devices = ip_devices(conditions)
    saves = saved_nets(devices)
    raws = spice.concurrently(lambda: simulate(conditions, first, high_range, saves),
                              lambda: simulate(conditions, second, high_range, saves))
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    runs = [figures(conditions, raw, devices) for raw in raws]

    # output and spur of the first code, on both data values; supply power
    # of the worse code
    pout, spur = runs[0]["pout"], runs[0]["spur"]
    power = [measure.worse(run["power"]) for run in runs]
    vstress, device, pair = max((run["stress"] for run in runs), key=lambda item: item[0])

    print(f"code = {first}")
    print(f"code_other = {second}")
    print(f"slips_code = {runs[0]['slips']}")
    print(f"slips_code_other = {runs[1]['slips']}")
    print(f"slips = {measure.worse([run['slips'] for run in runs])}")
    print(f"flips_code = {runs[0]['flips']}")
    print(f"flips_code_other = {runs[1]['flips']}")
    print(f"flips = {measure.worse([run['flips'] for run in runs], larger_is_worse=False)}")
    print(f"settle_ns = {measure.worse([run['settle'] for run in runs]):.3f}")
    print(f"pout_data0_dbm = {pout[0]:.3f}")
    print(f"pout_data1_dbm = {pout[1]:.3f}")
    print(f"pout_dbm = {measure.worse(pout, larger_is_worse=False):.3f}")
    print(f"spur_data0_dbc = {spur[0]:.3f}")
    print(f"spur_data1_dbc = {spur[1]:.3f}")
    print(f"spur_dbc = {measure.worse(spur):.3f}")
    print(f"pdd_code_mw = {power[0]:.4f}")
    print(f"pdd_code_other_mw = {power[1]:.4f}")
    print(f"pdd_mw = {measure.worse(power):.4f}")
    print(f"vstress_max = {vstress:.4f}")
    print(f"* worst stress on {device} ({pair})")
    print(f"cpu_min_per_us = {cpu_seconds / 60 / (2 * STOP * 1e6):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"tx bench failed: {error}", file=sys.stderr)
        sys.exit(1)
