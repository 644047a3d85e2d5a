#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model.py
# Model bench: block parameters, model run, transistor check
# ------------------------------------------------------------------------
import os
import resource
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import ring  # noqa: E402
from kalo import codes, measure, model, pins, rawfile, spice, stress  # noqa: E402

REF_HZ     = 45e6
PERIOD     = 1.0 / REF_HZ
STAGES     = 9
RING_NODES = [f"p{k}" for k in range(STAGES)] + [f"n{k}" for k in range(STAGES)]
TRIM_PINS  = pins.TRIM_PINS

# ---------------------------------------------------------------- block runs
TANK_START = 300e6           # AC sweep of the board and combiner output
TANK_STOP  = 510e6
TANK_POINTS = 841
# The window opens 0.6 us in, because at ff_hot the ring's phase still
# creeps by about a degree of carrier until then after the near-lock start.
COMB_WINDOW = (0.6e-6, 0.78e-6)
COMB_AGREEMENT = 0.02

# ---------------------------------------------------------------- transistor run
# The run starts from the bias's operating point with the ring set by .ic
# near its lock point, as the tx bench does. Output power is read once the
# ring has locked, and one data toggle follows for the settling comparison.
TMAX       = 50e-12
POUT_WINDOW = (0.3e-6, 0.55e-6)
TOGGLE     = 0.55e-6
STOP       = 0.7e-6
KEEP_FROM  = 0.25e-6         # waveform kept for the datasheet plots

TOP_NETS = ["vdd_die", "vss_die", "ref", "data", "high_range"] + TRIM_PINS + ["rf_die"]
BLOCKS   = ["xbias", "xinject", "xring", "xcomb"]


def run_deck(conditions, name, text):
    folder = os.path.join(conditions.dir, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    spice.run_batch(path, os.path.join(folder, "ngspice.log"))
    return folder


def static_phases(vdd):
    """Ring phases held at the alternating start levels, through 1 kohm."""
    lines = []
    for k in range(STAGES):
        high = k % 2 == 0
        for node, level in ((f"p{k}", high), (f"n{k}", not high)):
            lines.append(f"v{node} {node}_src 0 dc {vdd if level else 0.0:.4f}")
            lines.append(f"r{node} {node}_src {node} 1k")
    return lines


def tank_parameters(conditions, code, high_range):
    """Peak transimpedance, its frequency and the loaded Q of the board seen from rf."""
    vdd = conditions.vdd
    lines = [
        f"* kalo model bench, board and combiner output, code {code}, high_range {high_range}",
        conditions.includes(),
        "",
        f"vsup board_vdd 0 dc {vdd}",
        "xboard board_vdd 0 vdd_die 0 rf_die out kalo_board",
        "* stands for the on-die decoupling of kalo_tx",
        "cdie vdd_die 0 200p",
        "xbias vdd_die 0 " + " ".join(TRIM_PINS) + " vbn vbp vbtail kalo_bias",
        "xcomb vdd_die 0 " + " ".join(RING_NODES) + " data high_range vbtail rf_die kalo_combiner",
        pins.trim_drivers(code, vdd),
        "vdata data 0 dc 0",
        f"vhr hr_src 0 dc {high_range * vdd:.4f}",
        "rhr hr_src high_range 1k",
        "* one AND stack conducts at these levels, so the cascode carries its tail current",
        *static_phases(vdd),
        "iprobe 0 rf_die dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin {TANK_POINTS} {TANK_START:.4e} {TANK_STOP:.4e}",
        "let hmag = mag(v(out))",
        "wrdata tank.txt hmag",
        ".endc",
        ".end",
    ]
    folder = run_deck(conditions, "tank", "\n".join(lines) + "\n")
    table = read_table(os.path.join(folder, "tank.txt"), 2)
    frequency, magnitude = table[:, 0], table[:, 1]
    peak = int(np.argmax(magnitude))
    if peak in (0, magnitude.size - 1):
        raise measure.MeasureError(f"tank peak lies at the edge of the sweep ({frequency[peak] / 1e6:.1f} MHz)")
    half = magnitude[peak] / np.sqrt(2.0)
    below = np.nonzero(magnitude[:peak] < half)[0]
    above = np.nonzero(magnitude[peak:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise measure.MeasureError("the -3 dB points of the tank lie outside the sweep")
    low = np.interp(half, [magnitude[below[-1]], magnitude[below[-1] + 1]],
                    [frequency[below[-1]], frequency[below[-1] + 1]])
    k = peak + above[0]
    high = np.interp(half, [magnitude[k], magnitude[k - 1]], [frequency[k], frequency[k - 1]])
    return dict(h_peak_ohm=float(magnitude[peak]), f_tank_hz=float(frequency[peak]),
                q_loaded=float(frequency[peak] / (high - low)))


def read_table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 10:
        raise measure.MeasureError(f"{path}: {table.shape} values, {columns} columns expected")
    return table


def combiner_current(conditions, code, high_range):
    """Peak fundamental of the combiner's output current, rf held at vdd.

    The combiner is driven by the locked ring, because its pulse widths
    follow the ring's own edges: ideal square phases gave 25 % less current
    at ff_hot than the ring does (doc/failures/model-combiner-drive.rst)."""
    vdd = conditions.vdd
    lines = [
        f"* kalo model bench, combiner current, code {code}, high_range {high_range}",
        conditions.includes(),
        "",
        f"vsup vdd_die 0 dc {vdd}",
        "vgnd vss_die 0 dc 0",
        f"vrf rf_die 0 dc {vdd}",
        *probed_top(),
        pins.ring_start(vdd, prefix=""),
        *pin_lines(vdd, code, high_range, toggle=None),
        ".save i(vrf) v(ref)",
        ".option klu",
        ".control",
        "set num_threads=1",
        f"tran {TMAX:.3e} {COMB_WINDOW[1]:.6e} 0 {TMAX:.3e}",
        "write comb.raw i(vrf) v(ref)",
        ".endc",
        ".end",
    ]
    folder = run_deck(conditions, "combiner", "\n".join(lines) + "\n")
    raw = os.path.join(folder, "comb.raw")
    waves = rawfile.read(raw)
    os.remove(raw)
    time, current = waves["time"], rawfile.lookup(waves, "i(vrf)")
    edges = measure.reference_edges(time, rawfile.lookup(waves, "ref"), vdd)

    # The two halves of the window agree only when the ring has locked.
    start, stop = COMB_WINDOW
    middle = 0.5 * (start + stop)
    halves = [measure.harmonic_amplitudes(time, current, edges, t0, t1, [measure.CARRIER_ORDER])
              [measure.CARRIER_ORDER] for t0, t1 in ((start, middle), (middle, stop))]
    if abs(halves[1] - halves[0]) > COMB_AGREEMENT * abs(halves[1]):
        raise measure.MeasureError(f"the combiner current changes across its window ({abs(halves[0]) * 1e6:.2f} "
                                   f"and {abs(halves[1]) * 1e6:.2f} uA), so the ring has not locked")
    whole = measure.harmonic_amplitudes(time, current, edges, start, stop, [measure.CARRIER_ORDER])
    return float(abs(whole[measure.CARRIER_ORDER]))


def lock_parameters(conditions, code):
    """Free-running detuning at a code and the lock range around it, percent.

    The lock range is walked both ways from the code as the ring bench
    walks it, on the coarse time step."""
    d_code = ring.detuning_of(ring.free_mhz(conditions, code))
    walked_up, walked_down = [], []
    high, low = spice.concurrently(
        lambda: ring.walk(conditions, code, d_code, 1, ring.LAG_GUESS, walked_up),
        lambda: ring.walk(conditions, code, d_code, -1, ring.LAG_GUESS, walked_down))
    print("* lock-range walk: " + ", ".join(f"{d:+.2f} % {'locked' if locked else 'slips'}"
                                           for d, locked in walked_up + walked_down))
    return d_code, low, high


def pin_lines(vdd, code, high_range, toggle):
    """Reference, data, range and trim pins through 1 kohm with 1 ns edges."""
    data = "dc 0" if toggle is None else f"pwl(0 0 {toggle:.6e} 0 {toggle + 1e-9:.6e} {vdd})"
    lines = [
        f"vref ref_src 0 pulse(0 {vdd} 0 1n 1n {PERIOD / 2 - 1e-9:.6e} {PERIOD:.6e})",
        "rref ref_src ref 1k",
        f"vdata data_src 0 {data}",
        "rdata data_src data 1k",
        f"vhr hr_src 0 dc {high_range * vdd:.4f}",
        "rhr hr_src high_range 1k",
    ]
    for pin, bit in zip(TRIM_PINS, codes.bits(code)):
        lines += [f"v{pin} {pin}_src 0 dc {bit * vdd:.4f}", f"r{pin} {pin}_src {pin} 1k"]
    return lines


def probed_top():
    """kalo_tx laid out at the top level with a 0 V source in each block's supply.

    The instances are read from circuits/kalo_tx.spice, so the run follows
    the top level, and the sources give the power of each block."""
    text = open(os.path.join(spice.ROOT, "circuits", "kalo_tx.spice")).read()
    subckts, _ = stress.parse(text)
    top = subckts["kalo_tx"]
    mapping = dict(zip(top.ports, TOP_NETS))
    lines, probed = [], []
    for tokens in top.elements:
        name = tokens[0]
        nets = [mapping.get(token, token) if "=" not in token else token for token in tokens[1:]]
        if name in BLOCKS:
            if tokens[1] != "vdd":
                raise measure.MeasureError(f"kalo_tx: {name} does not take vdd on its first port")
            nets[0] = f"vdd_{name}"
            lines.append(f"v{name} vdd_{name} vdd_die dc 0")
            probed.append(name)
        lines.append(" ".join([name] + nets))
    if sorted(probed) != sorted(BLOCKS):
        raise measure.MeasureError(f"kalo_tx: blocks {sorted(probed)} found, {sorted(BLOCKS)} expected")
    return lines


def transistor_deck(conditions, code, high_range):
    vdd = conditions.vdd
    lines = [
        f"* kalo model bench, whole IP, code {code}, high_range {high_range}",
        conditions.includes(),
        "",
        "* board, supply and die",
        f"vsup board_vdd 0 dc {vdd}",
        "xboard board_vdd 0 vdd_die vss_die rf_board out kalo_board",
        "vrf rf_die rf_board dc 0",
        *probed_top(),
        pins.ring_start(vdd, prefix=""),
        "",
        *pin_lines(vdd, code, high_range, toggle=TOGGLE),
        ".save v(out) v(ref) v(data) v(board_vdd) i(vsup) i(vrf) " + " ".join(f"i(v{name})" for name in BLOCKS),
        ".option klu",
        ".control",
        "set num_threads=1",
        f"tran {TMAX:.3e} {STOP:.4e} 0 {TMAX:.3e}",
        "write tx.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_run(conditions, code, high_range):
    folder = run_deck(conditions, "tx", transistor_deck(conditions, code, high_range))
    raw = os.path.join(folder, "tx.raw")
    waves = rawfile.read(raw)
    os.remove(raw)
    time, out = waves["time"], rawfile.lookup(waves, "out")
    ref, data = rawfile.lookup(waves, "ref"), rawfile.lookup(waves, "data")
    edges = measure.reference_edges(time, ref, conditions.vdd)
    kept = time >= KEEP_FROM
    np.savez_compressed(os.path.join(conditions.dir, "waves.npz"), time=time[kept], out=out[kept],
                        ref=ref[kept], data=data[kept])
    slips = measure.slips(time, out, edges, *POUT_WINDOW)
    supply = rawfile.lookup(waves, "board_vdd")
    power = {name: measure.pdd_mw(time, supply, rawfile.lookup(waves, f"i(v{name})"), *POUT_WINDOW)
             for name in BLOCKS}
    power["total"] = measure.pdd_mw(time, supply, rawfile.lookup(waves, "i(vsup)"), *POUT_WINDOW)
    current = measure.harmonic_amplitudes(time, rawfile.lookup(waves, "i(vrf)"), edges, *POUT_WINDOW,
                                          [measure.CARRIER_ORDER])[measure.CARRIER_ORDER]
    pout = measure.pout_dbm(time, out, edges, *POUT_WINDOW)
    flips, settle = measure.flips_and_settle(time, out, data, edges, conditions.vdd, [TOGGLE], STOP)
    return dict(slips=slips, pout=pout, flips=flips, settle=settle, power=power, i1=abs(current))


def cpu_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def main():
    conditions = spice.Signoff()
    high_range = int(conditions.param("high_range"))
    first, _ = codes.lookup(conditions.process, conditions.vdd, conditions.temp, conditions.res)

    # block runs for the model's parameters, and the transistors beside them
    tank, current, (d_code, lock_low, lock_high), tx = spice.concurrently(
        lambda: tank_parameters(conditions, first, high_range),
        lambda: combiner_current(conditions, first, high_range),
        lambda: lock_parameters(conditions, first),
        lambda: transistor_run(conditions, first, high_range))

    # the model
    # Adler's equation is symmetric, so the model takes the detuning from
    # the centre of the walked lock range and half its width.
    centre = (lock_low + lock_high) / 2
    params = dict(f_ref_hz=REF_HZ, multiplication=measure.CARRIER_ORDER, d_free=(d_code - centre) / 100,
                  lock_range=(lock_high - lock_low) / 200, i1_a=current, r_load_ohm=50.0, bit_rate=120e3, prbs_bits=64,
                  **tank)
    predicted = model.run(params, os.path.join(conditions.dir, "model"),
                          trace=os.path.join(conditions.dir, "model_flip.csv"))

    if predicted["locked"] != 1:
        raise measure.MeasureError(f"the model does not lock at code {first} "
                                   f"(d_free {d_code:+.2f} %, lock range {lock_low:+.2f} to {lock_high:+.2f} %)")

    print(f"code = {first}")
    print(f"d_free_pct = {d_code:.3f}")
    print(f"lock_low_pct = {lock_low:.3f}")
    print(f"lock_high_pct = {lock_high:.3f}")
    print(f"i1_ua = {current * 1e6:.3f}")
    print(f"h_peak_ohm = {tank['h_peak_ohm']:.2f}")
    print(f"f_tank_mhz = {tank['f_tank_hz'] / 1e6:.3f}")
    print(f"q_loaded = {tank['q_loaded']:.3f}")
    print(f"model_locked = {predicted['locked']:.0f}")
    print(f"model_pull_in_ns = {predicted['pull_in_ns']:.1f}")
    print(f"model_settle_ns = {predicted['settle_ns']:.2f}")
    print(f"model_pout_dbm = {predicted['pout_dbm']:.3f}")
    print(f"phase_rms_deg = {predicted['phase_rms_deg']:.3f}")
    print(f"tx_slips = {tx['slips']}")
    print(f"tx_flips = {tx['flips']}")
    print(f"tx_settle_ns = {tx['settle']:.2f}")
    print(f"tx_pout_dbm = {tx['pout']:.3f}")
    print(f"tx_i1_ua = {tx['i1'] * 1e6:.3f}")
    # The 0 V sources sit on the die side of the package lead, so the
    # block powers use the board supply's voltage; the combiner's output
    # current comes through the coil and is the rest of the total.
    for name in BLOCKS:
        print(f"tx_power_{name[1:]}_mw = {tx['power'][name]:.4f}")
    print(f"tx_power_total_mw = {tx['power']['total']:.4f}")
    if tx["slips"] != 0:
        raise measure.MeasureError("the transistors slip in the power window, so the powers are not compared")
    print(f"pout_error_db = {abs(predicted['pout_dbm'] - tx['pout']):.3f}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
