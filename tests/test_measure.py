# ------------------------------------------------------------------------
# test_measure.py
# Known-answer tests of the waveform measurement
# ------------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

from kalo import measure, rawfile
from kalo.measure import MeasureError

VDD       = 1.8
F_REF     = 45e6
PERIOD    = 1.0 / F_REF
AMPLITUDE = 0.2


# ---------------------------------------------------------------- signal builders

def time_grid(stop, step=40e-12, seed=1, extra=()):
    """Uneven time steps of 0.75 to 1.25 times step, as a simulator gives."""
    rng = np.random.default_rng(seed)
    steps = step * (0.75 + 0.5 * rng.random(int(stop / step * 1.4) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.concatenate((t[t < stop], [stop], extra))
    return np.unique(t)


def reference(t, frequency=F_REF, delay=3e-9):
    """Square reference whose rising vdd/2 crossings are at delay + m / frequency."""
    return VDD / 2 * (1 + np.tanh(6 * np.sin(2 * np.pi * frequency * (t - delay))))


def carrier(t, frequency=F_REF, phase_deg=0.0, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * 9 * frequency * t + np.radians(phase_deg))


def square(t, events, width=60e-12):
    """Logic waveform through (time, direction) events with tanh edges."""
    events = sorted(events)
    times = np.array([time for time, _ in events])
    signs = np.array([sign for _, sign in events])
    after = np.clip(np.searchsorted(times, t), 1, len(times) - 1)
    nearest = np.where(np.abs(t - times[after - 1]) < np.abs(t - times[after]), after - 1, after)
    return VDD / 2 * (1 + signs[nearest] * np.tanh((t - times[nearest]) / width))


def ring_events(first_lap, second_lap=None):
    """Transition times in one reference cycle, from the ring's own chain.

    p0 rises at 0, each stage inverts and delays its input, and p0 is p8
    inverted, so two laps cover the 36 transitions. The laps may have
    different stage delays, as rising and falling edges do.
    """
    laps = (first_lap, second_lap or first_lap)
    events = {}
    time, direction = 0.0, 1
    for lap in range(2):
        for stage in range(9):
            if lap or stage:
                time += laps[lap][stage]
            events[(f"p{stage}", direction)] = time
            events[(f"n{stage}", -direction)] = time
            direction = -direction
    assert math.isclose(time + laps[0][0], PERIOD, rel_tol=1e-12)
    return events


def ring_nodes(t, ref_edges, events):
    nodes = {}
    for name in measure.RING_NODES:
        node_events = [(edge + events[(name, sign)], sign)
                       for edge in ref_edges for sign in (1, -1)]
        nodes[name] = square(t, node_events)
    return nodes


def detuned_delays(detuning):
    stage = PERIOD / 18 * (1 + detuning)
    return [PERIOD / 2 - 8 * stage] + [stage] * 8


# ---------------------------------------------------------------- raw files

DECK = """rawfile test deck
.subckt divider top bottom
r1 top mid 900
r2 mid bottom 900
.ends
v1 vdd 0 pwl(0 0 1n 1.8)
x1 vdd 0 divider
.control
set num_threads=1
tran 0.1n 10n 0 0.1n
set filetype=binary
write binary.raw v(vdd) v(x1.mid) i(v1)
set filetype=ascii
write ascii.raw v(vdd) v(x1.mid) i(v1)
.endc
.end
"""

ASCII_RAW = """Title: hand-written ascii raw
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 4
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t1.000000e-01
\t-2.000000e-03
 1\t1.000000e-09
\t2.000000e-01
\t-2.500000e-03
 2\t3.000000e-09
\t-4.000000e-01
\t-1.000000e-03
 3\t4.000000e-09
\t5.000000e-01
\t-3.000000e-03
"""


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "deck.sp").write_text(DECK)
    assert shutil.which("ngspice"), "ngspice must be on PATH for the raw file test"
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_ngspice_binary_and_ascii_agree(ngspice_raw):
    binary = rawfile.read(ngspice_raw / "binary.raw")
    ascii_ = rawfile.read(ngspice_raw / "ascii.raw")
    assert list(binary) == ["time", "v(vdd)", "v(x1.mid)", "i(v1)"]
    assert list(ascii_) == list(binary)
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)

    time = binary["time"]
    settled = time > 1.5e-9
    assert time[-1] == pytest.approx(10e-9)
    assert np.allclose(rawfile.lookup(binary, "vdd")[settled], 1.8)
    assert np.allclose(rawfile.lookup(binary, "x1.mid")[settled], 0.9)
    assert np.allclose(rawfile.lookup(binary, "v1#branch")[settled], -1e-3)


def test_ngspice_supply_sign_gives_positive_power(ngspice_raw):
    vectors = rawfile.read(ngspice_raw / "binary.raw", ["vdd", "i(v1)"])
    power = measure.pdd_mw(vectors["time"], vectors["v(vdd)"], vectors["i(v1)"], 2e-9, 10e-9)
    assert power == pytest.approx(1.8, rel=1e-9)


def test_hand_written_ascii(tmp_path):
    path = tmp_path / "hand.raw"
    path.write_text(ASCII_RAW)
    vectors = rawfile.read(path, ["out", "i(vdd)"])
    assert list(vectors) == ["time", "v(out)", "i(vdd)"]
    assert np.array_equal(vectors["time"], [0, 1e-9, 3e-9, 4e-9])
    assert np.array_equal(rawfile.lookup(vectors, "v(out)"), [0.1, 0.2, -0.4, 0.5])
    assert np.array_equal(rawfile.lookup(vectors, "vdd#branch"), [-2e-3, -2.5e-3, -1e-3, -3e-3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        rawfile.read(path)


def test_truncated_binary_fails(ngspice_raw, tmp_path):
    content = (ngspice_raw / "binary.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(content[:-20])
    with pytest.raises(MeasureError, match="truncated"):
        rawfile.read(path)


def test_truncated_ascii_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text(ASCII_RAW.rsplit("\n", 3)[0])
    with pytest.raises(MeasureError, match="truncated"):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text(ASCII_RAW.replace("No. Variables: 3", "No. Variables three"))
    with pytest.raises(MeasureError, match="unparsable"):
        rawfile.read(path)
    path.write_text("not a raw file\n")
    with pytest.raises(MeasureError, match="not a raw file"):
        rawfile.read(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.raw"
    path.write_text(ASCII_RAW.replace("-4.000000e-01", "nan"))
    with pytest.raises(MeasureError, match="NaN"):
        rawfile.read(path)


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "back.raw"
    path.write_text(ASCII_RAW.replace(" 2\t3.000000e-09", " 2\t0.500000e-09"))
    with pytest.raises(MeasureError, match="strictly increasing"):
        rawfile.read(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "hand.raw"
    path.write_text(ASCII_RAW)
    with pytest.raises(MeasureError, match="no vector 'ref'"):
        rawfile.read(path, ["out", "ref"])
    with pytest.raises(MeasureError, match="no vector"):
        rawfile.lookup(rawfile.read(path), "xdut.p0")


# ---------------------------------------------------------------- carrier power and spurs

def test_reference_edges_interpolated():
    t = time_grid(200e-9)
    edges = measure.reference_edges(t, reference(t), VDD)
    expected = 3e-9 + np.arange(edges.size) * PERIOD
    assert np.max(np.abs(edges - expected)) < 0.1e-12


def test_pout_known_amplitude_and_whole_cycle_window():
    frequency = 45.1e6
    first, last = 3e-9 + 2 / frequency, 3e-9 + 22 / frequency
    t = time_grid(24 / frequency, extra=[first, last])
    edges = measure.reference_edges(t, reference(t, frequency), VDD)

    # Twice the amplitude outside the 20 whole cycles, so a window that is
    # one cycle too long reads 0.4 dB high.
    inside = (t >= first) & (t <= last)
    vout = carrier(t, frequency, 30.0) * np.where(inside, 1.0, 2.0)
    t0, t1 = first - 0.4 / frequency, last + 0.4 / frequency

    expected = 10 * math.log10(AMPLITUDE ** 2 / (2 * 50) / 1e-3)
    assert measure.pout_dbm(t, vout, edges, t0, t1) == pytest.approx(expected, abs=0.05)
    assert measure.pout_dbm(t, vout, edges, t0, t1, rload=100) == \
        pytest.approx(expected - 10 * math.log10(2), abs=0.05)


EXACT_DBM = 10 * math.log10(AMPLITUDE ** 2 / (2 * 50) / 1e-3)


def coarse_case(step, offset):
    fine = time_grid(30 * PERIOD, step=5e-12)
    edges = measure.reference_edges(fine, reference(fine), VDD)
    t = np.arange(offset, 30 * PERIOD, step)
    return t, edges


@pytest.mark.parametrize("offset", [0.0, 7e-12, 31e-12])
def test_pout_on_50ps_grid(offset):
    t, edges = coarse_case(50e-12, offset)
    pout = measure.pout_dbm(t, carrier(t, phase_deg=30.0), edges, 2e-9, 29 * PERIOD)
    assert pout == pytest.approx(EXACT_DBM, abs=0.02)


def test_pout_on_uneven_grid_below_50ps():
    rng = np.random.default_rng(3)
    t = np.cumsum(50e-12 * (0.6 + 0.4 * rng.random(30000)))
    t = t[t < 30 * PERIOD]
    edges = measure.reference_edges(t, reference(t), VDD)
    pout = measure.pout_dbm(t, carrier(t, phase_deg=30.0), edges, 2e-9, 29 * PERIOD)
    assert pout == pytest.approx(EXACT_DBM, abs=0.02)


def test_pout_on_200ps_grid_reads_low():
    # Linear interpolation scales the carrier by 1 - (pi f h)^2 / 3.
    t, edges = coarse_case(200e-12, 7e-12)
    pout = measure.pout_dbm(t, carrier(t, phase_deg=30.0), edges, 2e-9, 29 * PERIOD)
    loss = 20 * math.log10(1 - (math.pi * 9 * F_REF * 200e-12) ** 2 / 3)
    assert loss < -0.15
    assert pout == pytest.approx(EXACT_DBM + loss, abs=0.005)


@pytest.mark.parametrize("level", [-33.0, -20.0])
@pytest.mark.parametrize("upper", [True, False])
def test_spur_planted_on_one_side(level, upper):
    t = time_grid(30 * PERIOD)
    edges = measure.reference_edges(t, reference(t), VDD)
    order = 10 if upper else 8
    vout = carrier(t) + AMPLITUDE * 10 ** (level / 20) * np.cos(2 * np.pi * order * F_REF * t + 0.7)
    assert measure.spur_dbc(t, vout, edges, 2e-9, 29 * PERIOD) == pytest.approx(level, abs=0.2)


@pytest.mark.parametrize("levels", [(-33.0, -45.0), (-45.0, -33.0)])
def test_spur_takes_larger_side(levels):
    t = time_grid(30 * PERIOD)
    edges = measure.reference_edges(t, reference(t), VDD)
    lower, upper = (AMPLITUDE * 10 ** (level / 20) for level in levels)
    vout = carrier(t) + lower * np.sin(2 * np.pi * 8 * F_REF * t) + upper * np.sin(2 * np.pi * 10 * F_REF * t)
    assert measure.spur_dbc(t, vout, edges, 2e-9, 29 * PERIOD) == pytest.approx(-33.0, abs=0.2)


def test_second_sideband_apart_from_first():
    t = time_grid(30 * PERIOD)
    edges = measure.reference_edges(t, reference(t), VDD)
    vout = carrier(t) + AMPLITUDE * 10 ** (-40 / 20) * np.sin(2 * np.pi * 7 * F_REF * t) \
        + AMPLITUDE * 10 ** (-50 / 20) * np.sin(2 * np.pi * 10 * F_REF * t)
    assert measure.sideband_dbc(t, vout, edges, 2e-9, 29 * PERIOD, 2) == pytest.approx(-40.0, abs=0.2)
    assert measure.spur_dbc(t, vout, edges, 2e-9, 29 * PERIOD) == pytest.approx(-50.0, abs=0.2)


def test_window_without_whole_cycle_fails():
    t = time_grid(30 * PERIOD)
    edges = measure.reference_edges(t, reference(t), VDD)
    with pytest.raises(MeasureError, match="no whole reference cycle"):
        measure.pout_dbm(t, carrier(t), edges, 5e-9, 5e-9 + 0.9 * PERIOD)


# ---------------------------------------------------------------- phase, flips and slips

def step_phase(t, toggles, steps, taus):
    """Phase in degrees that moves by each step exponentially after its toggle."""
    phase = np.full_like(t, 25.0)
    for toggle, step, tau in zip(toggles, steps, taus):
        late = t > toggle
        phase[late] += step * (1 - np.exp(-(t[late] - toggle) / tau))
    return phase


def data_wave(t, toggles, width=100e-12):
    level = (np.tanh((t - toggles[0]) / width) - np.tanh((t - toggles[1]) / width)) / 2
    return VDD * level


def flip_case(steps, taus, t_end=850e-9, delay=0.2e-9, stop=870e-9, start=0.0):
    nominal = [300e-9, 600e-9]
    toggles = [time + delay for time in nominal]
    t = time_grid(stop)
    t = t[t >= start]
    edges = measure.reference_edges(t, reference(t), VDD)
    vout = carrier(t, phase_deg=step_phase(t, toggles, steps, taus))
    return measure.flips_and_settle(t, vout, data_wave(t, toggles), edges, VDD, nominal, t_end)


def test_cycle_phase_follows_reference():
    t = time_grid(20 * PERIOD)
    edges = measure.reference_edges(t, reference(t), VDD)
    times, phases = measure.cycle_phase(t, carrier(t, phase_deg=40.0), edges, 5e-9, 19 * PERIOD)
    assert times.size > 100
    # A rising zero crossing of sin(w t + 40 deg) sits 40 degrees before the
    # reference's carrier grid, and the reference edge is 3 ns late.
    expected = (-40.0 - 360 * 9 * 3e-9 / PERIOD) % 360
    assert np.max(np.abs(measure.wrap180(phases - expected))) < 0.01


@pytest.mark.parametrize("steps, flips", [
    ((180, 180), 2), ((180, -180), 2), ((171, 189), 2),
    ((150, 150), 0), ((180, 150), 1), ((150, 180), 1), ((169, 191), 0),
])
def test_flips_counted_only_near_180(steps, flips):
    assert flip_case(steps, (5e-9, 5e-9))[0] == flips


CARRIER_PERIOD_NS = PERIOD / 9 * 1e9


def band_entry_ns(tau):
    return tau * math.log(18) * 1e9


@pytest.mark.parametrize("taus", [(5e-9, 8e-9), (8e-9, 5e-9)])
def test_settle_is_worst_toggle(taus):
    flips, settle = flip_case((180, 180), taus)
    band_entry = band_entry_ns(max(taus))
    assert flips == 2
    assert band_entry - 1.05 * CARRIER_PERIOD_NS < settle <= band_entry


def two_toggles(phase):
    nominal = [300e-9, 600e-9]
    toggles = [time + 0.2e-9 for time in nominal]
    t = time_grid(870e-9)
    edges = measure.reference_edges(t, reference(t), VDD)
    vout = carrier(t, phase_deg=phase(t, toggles))
    return t, vout, data_wave(t, toggles), edges, nominal


def early_second_step(t, toggles):
    return step_phase(t, [toggles[0], toggles[1] - 4e-9], (180, 180), (5e-9, 5e-9))


def test_settle_window_stops_short_of_next_toggle(monkeypatch):
    # The second toggle's phase starts to move 4 ns before its data pin
    # crosses vdd/2, which is inside a window that runs up to that crossing.
    t, vout, data, edges, nominal = two_toggles(early_second_step)
    flips, settle = measure.flips_and_settle(t, vout, data, edges, VDD, nominal, 850e-9)
    assert flips == 2
    assert band_entry_ns(5e-9) - 1.05 * CARRIER_PERIOD_NS < settle <= band_entry_ns(5e-9)

    monkeypatch.setattr(measure, "SETTLE_MARGIN", 0.0)
    _, settle = measure.flips_and_settle(t, vout, data, edges, VDD, nominal, 850e-9)
    assert settle > 290


def code_step_bump(t, toggles):
    # A code step at 450 ns pulls the phase 40 degrees for about 20 ns.
    bump = 40 * np.exp(-((t - 460e-9) / 10e-9) ** 2)
    return step_phase(t, toggles, (180, 180), (5e-9, 5e-9)) + bump


def test_settle_window_ends_given_per_toggle():
    t, vout, data, edges, nominal = two_toggles(code_step_bump)
    _, settle = measure.flips_and_settle(t, vout, data, edges, VDD, nominal, 850e-9)
    assert settle > 160

    flips, settle = measure.flips_and_settle(t, vout, data, edges, VDD, nominal, 850e-9,
                                             ends=[450e-9, 850e-9])
    assert flips == 2
    assert band_entry_ns(5e-9) - 1.05 * CARRIER_PERIOD_NS < settle <= band_entry_ns(5e-9)


@pytest.mark.parametrize("ends, message", [
    ([650e-9, 850e-9], "not after it and by"),
    ([200e-9, 850e-9], "not after it and by"),
    ([450e-9, 860e-9], "not after it and by"),
    ([450e-9], "1 settle window ends for 2 toggles"),
])
def test_settle_window_ends_checked(ends, message):
    t, vout, data, edges, nominal = two_toggles(code_step_bump)
    with pytest.raises(MeasureError, match=message):
        measure.flips_and_settle(t, vout, data, edges, VDD, nominal, 850e-9, ends=ends)


def test_settle_needs_twenty_cycles():
    with pytest.raises(MeasureError, match="fewer than 20"):
        flip_case((180, 180), (5e-9, 5e-9), t_end=630e-9)


def test_toggles_out_of_order_fail():
    t = time_grid(870e-9)
    edges = measure.reference_edges(t, reference(t), VDD)
    data = data_wave(t, [300e-9, 600e-9])
    with pytest.raises(MeasureError, match="increasing order"):
        measure.flips_and_settle(t, carrier(t), data, edges, VDD, [600e-9, 300e-9], 850e-9)


def test_missing_data_toggle_fails():
    with pytest.raises(MeasureError, match="no data edge"):
        flip_case((180, 180), (5e-9, 5e-9), delay=15e-9)


def test_slips_clean_carrier():
    t = time_grid(25 * PERIOD)
    edges = measure.reference_edges(t, reference(t), VDD)
    assert measure.slips(t, carrier(t, phase_deg=77.0), edges, 4e-9, 24 * PERIOD) == 0


def test_slips_extra_carrier_cycle():
    # Inside one reference cycle the phase runs 375 degrees ahead, holds and
    # falls back to 360, so that cycle holds ten carrier cycles and the phase
    # spans more than one turn.
    t = time_grid(25 * PERIOD)
    edges = measure.reference_edges(t, reference(t), VDD)
    start = edges[10] + 3e-9
    phase = np.interp(t, start + np.array([0, 8, 13, 17]) * 1e-9, [0, 375, 375, 360])
    assert measure.slips(t, carrier(t, phase_deg=phase), edges, 4e-9, 24 * PERIOD) == 2


def test_slips_carrier_crossing_on_reference_edge():
    # Rising zero crossings that sit on the reference edges, 2 ps early in
    # even cycles and 2 ps late in odd ones, are no slips.
    t = time_grid(25 * PERIOD, step=5e-12)
    edges = measure.reference_edges(t, reference(t), VDD)
    cycle = np.floor((t - 3e-9) / PERIOD)
    jitter = 2e-12 * np.where(cycle % 2 == 0, 1.0, -1.0)
    wave = AMPLITUDE * np.sin(2 * np.pi * 9 * F_REF * (t - 3e-9 - jitter))
    assert measure.slips(t, wave, edges, 4e-9, 24 * PERIOD) == 0


def test_slips_dead_carrier_counts_every_cycle():
    t = time_grid(25 * PERIOD)
    edges = measure.reference_edges(t, reference(t), VDD)
    window = edges[(edges >= 4e-9) & (edges <= 24 * PERIOD)]
    assert measure.slips(t, 1e-3 * np.sin(2 * np.pi * F_REF * t), edges, 4e-9, 24 * PERIOD) == window.size - 1


@pytest.mark.parametrize("detuning", [-0.001, 0.001])
def test_slips_slow_drift_without_turn(detuning):
    # 0.1 % of 405 MHz over 2 us drifts 292 degrees, so every reference
    # cycle holds nine carrier cycles and the phase never turns.
    t = time_grid(2.1e-6)
    edges = measure.reference_edges(t, reference(t), VDD)
    vout = carrier(t, frequency=F_REF * (1 + detuning))
    t0, t1 = 50e-9, 2.05e-6
    _, phases = measure.cycle_phase(t, vout, edges, t0, t1)
    assert 250 < np.ptp(phases) < 360
    assert measure.slips(t, vout, edges, t0, t1) >= 1


def test_slips_locked_phase_swing():
    t = time_grid(2.1e-6)
    edges = measure.reference_edges(t, reference(t), VDD)
    vout = carrier(t, phase_deg=20 * np.sin(2 * np.pi * F_REF * t + 0.3))
    assert measure.slips(t, vout, edges, 50e-9, 2.05e-6) == 0


def ring_difference(t, frequency=F_REF, phase_deg=0.0):
    """A ring stage's p - n difference at the reference frequency: a square
    wave between -VDD and +VDD."""
    cycles = frequency * (t - 3e-9) - phase_deg / 360.0
    return VDD * np.tanh(20 * np.sin(2 * np.pi * cycles))


def test_slips_ring_difference_locked():
    t = time_grid(2.1e-6)
    edges = measure.reference_edges(t, reference(t), VDD)
    assert measure.slips(t, ring_difference(t, phase_deg=130.0), edges, 50e-9, 2.05e-6, order=1) == 0


def test_slips_ring_difference_read_as_carrier_fails():
    # the same ring wave counted against nine cycles fails every reference cycle
    t = time_grid(2.1e-6)
    edges = measure.reference_edges(t, reference(t), VDD)
    window = edges[(edges >= 50e-9) & (edges <= 2.05e-6)]
    assert measure.slips(t, ring_difference(t), edges, 50e-9, 2.05e-6) == window.size - 1


@pytest.mark.parametrize("detuning", [-0.0012, 0.0012])
def test_slips_ring_difference_detuned(detuning):
    # 0.12 % of 45 MHz over 2 us drifts 39 ring degrees, 350 carrier degrees
    t = time_grid(2.1e-6)
    edges = measure.reference_edges(t, reference(t), VDD)
    wave = ring_difference(t, frequency=F_REF * (1 + detuning))
    _, phases = measure.cycle_phase(t, wave, edges, 50e-9, 2.05e-6, order=1)
    assert 300 < np.ptp(phases) < 400
    assert measure.slips(t, wave, edges, 50e-9, 2.05e-6, order=1) >= 1


def test_slips_ring_phase_step_of_one_carrier_cycle():
    # a 42 degree step of the ring is one carrier cycle lost, and 15 degrees more
    t = time_grid(2.1e-6)
    edges = measure.reference_edges(t, reference(t), VDD)
    phase = np.where(t < 1e-6, 0.0, 42.0)
    assert measure.slips(t, ring_difference(t, phase_deg=phase), edges, 50e-9, 2.05e-6, order=1) >= 1


def test_cycle_phase_rejects_other_orders():
    t = time_grid(0.3e-6)
    edges = measure.reference_edges(t, reference(t), VDD)
    with pytest.raises(MeasureError):
        measure.cycle_phase(t, ring_difference(t), edges, 50e-9, 0.25e-6, order=3)


# ---------------------------------------------------------------- supply power

def test_pdd_known_power_on_uneven_grid():
    # Fine steps while the current flows and coarse ones after, so a plain
    # sample mean would read about 1.78 mW instead of 0.9 mW.
    t = np.unique(np.concatenate((np.arange(0, 50e-9, 1e-12), np.arange(50e-9, 100.01e-9, 100e-12))))
    current = np.where(t < 50e-9, -1e-3, 0.0)
    vdd = np.full_like(t, 1.8)
    assert measure.pdd_mw(t, vdd, current, 0.0, 100e-9) == pytest.approx(0.9, rel=2e-3)


def test_pdd_ripple_over_window():
    t = time_grid(200e-9)
    current = -0.5e-3 * (1 + 0.3 * np.sin(2 * np.pi * F_REF * t))
    power = measure.pdd_mw(t, np.full_like(t, 1.8), current, 10e-9, 10e-9 + 8 * PERIOD)
    assert power == pytest.approx(0.9, rel=1e-4)


def test_pdd_over_whole_cycles_of_a_window():
    # A supply current periodic at the reference reads its mean over the
    # whole cycles inside the window, while the raw window would not.
    t = time_grid(0.6e-6)
    edges = measure.reference_edges(t, reference(t), VDD)
    current = -0.5e-3 * (1 + 0.8 * np.sin(2 * np.pi * F_REF * (t - 3e-9)))
    start, stop = measure.whole_cycles(edges, 0.1e-6, 0.18e-6)
    assert start == pytest.approx(3e-9 + 5 * PERIOD, abs=2e-12)
    assert stop == pytest.approx(3e-9 + 7 * PERIOD, abs=2e-12)
    whole = measure.pdd_mw(t, np.full_like(t, 1.8), current, start, stop)
    raw = measure.pdd_mw(t, np.full_like(t, 1.8), current, 0.1e-6, 0.18e-6)
    assert whole == pytest.approx(0.9, rel=1e-3)
    assert abs(raw - 0.9) > 0.02


def test_whole_cycles_needs_a_cycle():
    t = time_grid(0.3e-6)
    edges = measure.reference_edges(t, reference(t), VDD)
    with pytest.raises(MeasureError, match="no whole reference cycle"):
        measure.whole_cycles(edges, 0.1e-6, 0.1e-6 + 0.9 * PERIOD)


def test_pdd_wrong_sign_fails():
    t = time_grid(100e-9)
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.pdd_mw(t, np.full_like(t, 1.8), np.full_like(t, 0.5e-3), 0.0, 100e-9)


# ---------------------------------------------------------------- ring edges

def ring_case(stage_delays, offset_deg=37.0, cycles=10, second_lap=None):
    ref_edges = 3e-9 + np.arange(-1, cycles + 1) * PERIOD
    t = time_grid(3e-9 + (cycles + 0.5) * PERIOD, step=20e-12)
    edges = measure.reference_edges(t, reference(t), VDD)
    chain = ring_events(stage_delays, second_lap)
    events = {key: time + offset_deg / 360 * PERIOD for key, time in chain.items()}
    return t, edges, events, ref_edges


def ideal_delays():
    return [PERIOD / 18] * 9


def window_of(edges):
    return edges[1] - 1e-9, edges[-1] + 1e-9


def ring_figure(function, t, nodes, edges):
    return function(t, nodes, edges, VDD, *window_of(edges))


def move(events, stage, direction, degrees):
    """Moves one differential crossing, both rails together."""
    events[(f"p{stage}", direction)] += degrees / 360 * PERIOD
    events[(f"n{stage}", -direction)] += degrees / 360 * PERIOD


@pytest.mark.parametrize("offset_deg", [37.0, -0.5, 359.8])
def test_edge_error_ideal_ring(offset_deg):
    t, edges, events, ref_edges = ring_case(ideal_delays(), offset_deg)
    nodes = ring_nodes(t, ref_edges, events)
    assert ring_figure(measure.edge_error_deg, t, nodes, edges) < 0.01
    assert ring_figure(measure.single_ended_error_deg, t, nodes, edges) < 0.01


@pytest.mark.parametrize("stage, direction", [(5, 1), (5, -1), (0, 1), (8, -1)])
@pytest.mark.parametrize("degrees", [1.5, -1.5])
def test_edge_error_one_crossing_moved(stage, direction, degrees):
    t, edges, events, ref_edges = ring_case(ideal_delays())
    move(events, stage, direction, degrees)
    nodes = ring_nodes(t, ref_edges, events)

    # The least-squares offset takes 1.5/18 degree, so the moved crossing is
    # left 1.5 * 17/18 degrees from its slot.
    error = ring_figure(measure.edge_error_deg, t, nodes, edges)
    assert error == pytest.approx(1.5 * 17 / 18, abs=0.005)

    phases = measure.differential_phases(t, nodes, edges, *window_of(edges))
    slot = measure.differential_slot(stage, direction)
    assert phases[(stage, direction)] == pytest.approx((37.0 + 20 * slot + degrees) % 360, abs=0.005)


def test_edge_error_single_ended_asymmetry():
    # p0 switches 5 degrees late and n0 5 degrees early on both edges, as an
    # injection that pulls one rail does. p0 - n0 still crosses on its slot.
    t, edges, events, ref_edges = ring_case(ideal_delays())
    for direction in (1, -1):
        events[("p0", direction)] += 5 / 360 * PERIOD
        events[("n0", direction)] -= 5 / 360 * PERIOD
    nodes = ring_nodes(t, ref_edges, events)
    assert ring_figure(measure.single_ended_error_deg, t, nodes, edges) == pytest.approx(5.0, abs=0.01)
    assert ring_figure(measure.edge_error_deg, t, nodes, edges) < 0.01


def test_single_ended_error_one_transition_moved():
    t, edges, events, ref_edges = ring_case(ideal_delays())
    events[("p5", 1)] += 2.0 / 360 * PERIOD
    nodes = ring_nodes(t, ref_edges, events)

    # The least-squares offset takes 2/36 degree, so the moved edge is left
    # 2 * 35/36 degrees from its slot.
    error = ring_figure(measure.single_ended_error_deg, t, nodes, edges)
    assert error == pytest.approx(2.0 * 35 / 36, abs=0.01)


@pytest.mark.parametrize("function", [measure.edge_error_deg, measure.single_ended_error_deg])
def test_edge_error_swapped_nodes(function):
    t, edges, events, ref_edges = ring_case(ideal_delays())
    nodes = ring_nodes(t, ref_edges, events)
    nodes["p3"], nodes["p4"] = nodes["p4"], nodes["p3"]
    assert ring_figure(function, t, nodes, edges) > 90


def test_edge_error_swapped_rails():
    t, edges, events, ref_edges = ring_case(ideal_delays())
    nodes = ring_nodes(t, ref_edges, events)
    nodes["p6"], nodes["n6"] = nodes["n6"], nodes["p6"]
    assert ring_figure(measure.edge_error_deg, t, nodes, edges) > 150


def test_single_ended_error_inverted_node():
    t, edges, events, ref_edges = ring_case(ideal_delays())
    nodes = ring_nodes(t, ref_edges, events)
    nodes["n6"] = VDD - nodes["n6"]
    assert ring_figure(measure.single_ended_error_deg, t, nodes, edges) > 150


@pytest.mark.parametrize("function", [measure.edge_error_deg, measure.single_ended_error_deg,
                                      measure.detuning])
def test_edge_error_stopped_node_fails(function):
    t, edges, events, ref_edges = ring_case(ideal_delays())
    nodes = ring_nodes(t, ref_edges, events)
    nodes["n6"] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="not running"):
        ring_figure(function, t, nodes, edges)


@pytest.mark.parametrize("function", [measure.edge_error_deg, measure.single_ended_error_deg])
def test_edge_error_glitch_fails(function):
    t, edges, events, ref_edges = ring_case(ideal_delays())
    nodes = ring_nodes(t, ref_edges, events)
    high = nodes["p2"] > VDD / 2
    glitch = (t > edges[4] + 8e-9) & (t < edges[4] + 8.3e-9) & high
    assert np.any(glitch)
    nodes["p2"] = np.where(glitch, 0.0, nodes["p2"])
    nodes["n2"] = np.where(glitch, VDD, nodes["n2"])
    with pytest.raises(MeasureError, match="repeated"):
        ring_figure(function, t, nodes, edges)


@pytest.mark.parametrize("function", [measure.edge_error_deg, measure.single_ended_error_deg,
                                      measure.detuning, measure.transition_phases])
def test_edge_error_missing_node_fails(function):
    t, edges, events, ref_edges = ring_case(ideal_delays())
    nodes = ring_nodes(t, ref_edges, events)
    del nodes["n4"]
    with pytest.raises(MeasureError, match="n4 is missing"):
        ring_figure(function, t, nodes, edges)


@pytest.mark.parametrize("detuning", [0.02, -0.02, 0.0])
@pytest.mark.parametrize("offset_deg", [37.0, -0.5])
def test_detuning_known_stage_delay(detuning, offset_deg):
    t, edges, events, ref_edges = ring_case(detuned_delays(detuning), offset_deg)
    nodes = ring_nodes(t, ref_edges, events)
    assert ring_figure(measure.detuning, t, nodes, edges) == pytest.approx(detuning, abs=0.001)


def test_detuning_averages_both_half_cycles():
    # Stages 1 to 8 are 3 % slow on the rising wave of p0 and 1 % slow on
    # the falling one, so d is their mean of 2 %.
    t, edges, events, ref_edges = ring_case(detuned_delays(0.03), second_lap=detuned_delays(0.01))
    nodes = ring_nodes(t, ref_edges, events)
    assert ring_figure(measure.detuning, t, nodes, edges) == pytest.approx(0.02, abs=0.001)


def test_detuning_reads_differential_crossings():
    # The last crossing of each half cycle moves 2 degrees late, so the
    # eight stages span 162 degrees instead of 160 on both halves.
    t, edges, events, ref_edges = ring_case(ideal_delays())
    move(events, 8, 1, 2.0)
    move(events, 8, -1, 2.0)
    nodes = ring_nodes(t, ref_edges, events)
    assert ring_figure(measure.detuning, t, nodes, edges) == pytest.approx(162 / 160 - 1, abs=0.001)


# ---------------------------------------------------------------- windows past the record

def carrier_record(stop=20 * PERIOD, start=0.0):
    t = time_grid(25 * PERIOD)
    t = t[(t >= start) & (t <= stop)]
    edges = measure.reference_edges(t, reference(t), VDD)
    return t, carrier(t, phase_deg=20.0), edges


def supply_current(vout):
    return None if vout is None else -1e-3 - 0.1 * vout


CARRIER_FIGURES = {
    "slips": lambda t, v, e, t0, t1: measure.slips(t, v, e, t0, t1),
    "pout_dbm": lambda t, v, e, t0, t1: measure.pout_dbm(t, v, e, t0, t1),
    "sideband_dbc": lambda t, v, e, t0, t1: measure.sideband_dbc(t, v, e, t0, t1, 2),
    "spur_dbc": lambda t, v, e, t0, t1: measure.spur_dbc(t, v, e, t0, t1),
    "harmonic_amplitudes": lambda t, v, e, t0, t1: measure.harmonic_amplitudes(t, v, e, t0, t1, [9]),
    "cycle_phase": lambda t, v, e, t0, t1: measure.cycle_phase(t, v, e, t0, t1),
    "pdd_mw": lambda t, v, e, t0, t1: measure.pdd_mw(t, np.full_like(t, 1.8), supply_current(v), t0, t1),
}


@pytest.mark.parametrize("name", CARRIER_FIGURES)
def test_carrier_window_inside_record(name):
    t, vout, edges = carrier_record()
    CARRIER_FIGURES[name](t, vout, edges, 4e-9, 19 * PERIOD)


@pytest.mark.parametrize("name", CARRIER_FIGURES)
@pytest.mark.parametrize("cut", ["end", "start"])
def test_carrier_window_past_record_fails(name, cut):
    # The record still holds many whole cycles of the window, so only the
    # window check can catch it.
    if cut == "end":
        t, vout, edges = carrier_record(stop=15 * PERIOD)
    else:
        t, vout, edges = carrier_record(start=8 * PERIOD)
    with pytest.raises(MeasureError, match="outside the record"):
        CARRIER_FIGURES[name](t, vout, edges, 4e-9, 19 * PERIOD)


def test_window_within_rounding_of_record_end():
    t, vout, edges = carrier_record()
    assert measure.slips(t, vout, edges, 4e-9, t[-1] + 0.5e-12) == 0
    with pytest.raises(MeasureError, match="outside the record"):
        measure.slips(t, vout, edges, 4e-9, t[-1] + 5e-12)


@pytest.mark.parametrize("stop, start", [(800e-9, 0.0), (870e-9, 200e-9)])
def test_flips_window_past_record_fails(stop, start):
    with pytest.raises(MeasureError, match="outside the record"):
        flip_case((180, 180), (5e-9, 5e-9), stop=stop, start=start)


RING_FIGURES = [measure.edge_error_deg, measure.single_ended_error_deg, measure.detuning,
                measure.transition_phases]


@pytest.mark.parametrize("function", RING_FIGURES)
def test_ring_window_past_record_fails(function):
    t, edges, events, ref_edges = ring_case(ideal_delays())
    nodes = ring_nodes(t, ref_edges, events)
    window = window_of(edges)
    keep = t <= edges[-4] + 2e-9
    t = t[keep]
    nodes = {name: wave[keep] for name, wave in nodes.items()}
    edges = measure.reference_edges(t, reference(t), VDD)
    with pytest.raises(MeasureError, match="outside the record"):
        function(t, nodes, edges, VDD, *window)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.differential_phases(t, nodes, edges, *window)


# ---------------------------------------------------------------- worst of several readings

@pytest.mark.parametrize("values", [(-31.5, -34.0), (-34.0, -31.5)])
def test_worse_larger(values):
    assert measure.worse(values) == -31.5


@pytest.mark.parametrize("values", [(-13.2, -12.7), (-12.7, -13.2)])
def test_worse_smaller(values):
    assert measure.worse(values, larger_is_worse=False) == -13.2


def test_worse_keeps_counts_whole():
    assert measure.worse([0, 3, 1]) == 3
    assert isinstance(measure.worse([0, 3, 1]), int)
    assert measure.worse([float("-inf"), -40.0]) == -40.0


def test_worse_without_readings_fails():
    with pytest.raises(MeasureError, match="no readings"):
        measure.worse([])
    with pytest.raises(MeasureError, match="NaN"):
        measure.worse([1.0, float("nan")])


# ---------------------------------------------------------------- garbled input

def garble(kind, t, vout):
    t, vout = t.copy(), vout.copy()
    if kind == "missing waveform":
        return t, None, "missing"
    if kind == "NaN in waveform":
        vout[len(vout) // 2] = np.nan
        return t, vout, "NaN"
    if kind == "NaN in time":
        t[len(t) // 2] = np.nan
        return t, vout, "strictly increasing"
    if kind == "time going back":
        middle = len(t) // 2
        t[middle], t[middle + 1] = t[middle + 1], t[middle]
        return t, vout, "strictly increasing"
    if kind == "repeated time":
        t[len(t) // 2] = t[len(t) // 2 - 1]
        return t, vout, "strictly increasing"
    return t, vout[:-3], "points against"


GARBLES = ["missing waveform", "NaN in waveform", "NaN in time", "time going back",
           "repeated time", "short waveform"]


@pytest.mark.parametrize("kind", GARBLES)
@pytest.mark.parametrize("name", CARRIER_FIGURES)
def test_garbled_carrier_fails(kind, name):
    t, vout, edges = carrier_record()
    t, vout, message = garble(kind, t, vout)
    with pytest.raises(MeasureError, match=message):
        CARRIER_FIGURES[name](t, vout, edges, 4e-9, 19 * PERIOD)


@pytest.mark.parametrize("kind", GARBLES)
def test_garbled_ring_node_fails(kind):
    t, edges, events, ref_edges = ring_case(ideal_delays())
    nodes = ring_nodes(t, ref_edges, events)
    t, nodes["p3"], message = garble(kind, t, nodes["p3"])
    if kind not in ("NaN in time", "time going back", "repeated time"):
        message = "ring node p3: .*" + message
    with pytest.raises(MeasureError, match=message):
        ring_figure(measure.edge_error_deg, t, nodes, edges)


@pytest.mark.parametrize("kind", ["missing waveform", "NaN in waveform", "short waveform"])
def test_garbled_data_fails(kind):
    t = time_grid(870e-9)
    edges = measure.reference_edges(t, reference(t), VDD)
    t, data, message = garble(kind, t, data_wave(t, [300.2e-9, 600.2e-9]))
    with pytest.raises(MeasureError, match=message):
        measure.flips_and_settle(t, carrier(t), data, edges, VDD, [300e-9, 600e-9], 850e-9)


@pytest.mark.parametrize("change", ["NaN", "order"])
def test_garbled_reference_edges_fail(change):
    t, vout, edges = carrier_record()
    edges = edges.copy()
    if change == "NaN":
        edges[4] = np.nan
    else:
        edges[4], edges[5] = edges[5], edges[4]
    with pytest.raises(MeasureError, match="reference edges"):
        measure.slips(t, vout, edges, 4e-9, 19 * PERIOD)
    with pytest.raises(MeasureError, match="reference edges"):
        measure.pout_dbm(t, vout, edges, 4e-9, 19 * PERIOD)
