# ------------------------------------------------------------------------
# measure.py
# Carrier, phase, power and ring edge figures
# ------------------------------------------------------------------------

import numpy as np

CARRIER_ORDER     = 9        # carrier harmonic of the reference
RING_STAGES       = 9
SLOTS             = 18       # ring transitions per reference cycle on one rail
SLOT_DEGREES      = 360.0 / SLOTS
POINTS_PER_PERIOD = 128      # resampling density per carrier period
RECORD_SLACK      = 1e-12    # window ends past the record, from rounded stop times
WANDER_LIMIT      = 90.0     # degrees from the mean phase of a lock window
FLIP_TOLERANCE    = 10.0     # degrees
SETTLE_BAND       = 10.0     # degrees
SETTLE_MARGIN     = 10e-9    # settle window stops short of the next disturbance
BEFORE_START      = 150e-9
BEFORE_STOP       = 5e-9
AFTER_SPAN        = 100e-9
MIN_SETTLE_CYCLES = 20       # carrier cycles after a toggle
DATA_CAPTURE      = 10e-9    # data edge search around a nominal toggle


class MeasureError(Exception):
    """A waveform that cannot give a trustworthy figure."""


# ---------------------------------------------------------------- helpers

def _check_wave(t, *waves):
    if t is None:
        raise MeasureError("time vector is missing")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time vector holds fewer than two points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time vector is not finite and strictly increasing")
    checked = [t]
    for wave in waves:
        if wave is None:
            raise MeasureError("waveform is missing")
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape:
            raise MeasureError(f"waveform has {wave.size} points against {t.size} time points")
        if not np.all(np.isfinite(wave)):
            raise MeasureError("waveform holds NaN or inf")
        checked.append(wave)
    return checked


def _check_window(t, t0, t1):
    """Window clipped to the record, which must hold it wholly."""
    t0, t1 = float(t0), float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s is empty")
    if t0 < t[0] - RECORD_SLACK or t1 > t[-1] + RECORD_SLACK:
        raise MeasureError(f"window {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns runs outside the record "
                           f"{t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns")
    return max(t0, float(t[0])), min(t1, float(t[-1]))


def wrap180(degrees):
    """Angle folded into [-180, 180)."""
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def circular_mean(degrees):
    """Mean direction of angles in degrees, in [0, 360)."""
    degrees = np.asarray(degrees, dtype=float)
    if degrees.size == 0:
        raise MeasureError("circular mean of no samples")
    vector = np.mean(np.exp(1j * np.radians(degrees)))
    return float(np.degrees(np.angle(vector)) % 360.0)


def worse(values, larger_is_worse=True):
    """The worst of several readings of one figure, such as data 0 and data 1."""
    values = list(values)
    if not values:
        raise MeasureError("no readings to compare")
    if any(np.isnan(float(value)) for value in values):
        raise MeasureError("a reading is NaN")
    if larger_is_worse:
        return max(values, key=float)
    return min(values, key=float)


def crossings(t, v, level):
    """Crossing times of a level with linear interpolation, and their signs.

    The detector tracks the state v >= level, so rising (+1) and falling (-1)
    crossings of one waveform always alternate.
    """
    t, v = _check_wave(t, v)
    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    v0, v1 = v[index], v[index + 1]
    times = t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])
    signs = np.where(above[index + 1], 1, -1)
    return times, signs


def _time_average(t, v, t0, t1):
    t0, t1 = _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    values = np.interp(grid, t, v)
    area = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2.0
    return float(area / (t1 - t0))


# ---------------------------------------------------------------- reference edges

def reference_edges(t, ref, vdd):
    """Rising crossings of the reference at vdd/2."""
    times, signs = crossings(t, ref, vdd / 2.0)
    edges = times[signs > 0]
    if edges.size < 2:
        raise MeasureError("reference has fewer than two rising edges")
    return edges


def _check_edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("reference edges are not finite and strictly increasing")
    return edges


def _window_edges(edges, t0, t1):
    edges = _check_edges(edges)
    window = edges[(edges >= t0) & (edges <= t1)]
    if window.size < 2:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s holds no whole reference cycle")
    return window


def whole_cycles(edges, t0, t1):
    """First and last reference edge inside a window: its whole reference cycles."""
    window = _window_edges(edges, t0, t1)
    return float(window[0]), float(window[-1])


# ---------------------------------------------------------------- carrier spectrum

def harmonic_amplitudes(t, vout, edges, t0, t1, orders):
    """Complex amplitudes of vout at multiples of the reference frequency.

    The window is the whole reference cycles between the first edge at or
    after t0 and the last edge at or before t1.
    """
    t, vout = _check_wave(t, vout)
    t0, t1 = _check_window(t, t0, t1)
    window = _window_edges(edges, t0, t1)
    cycles = window.size - 1
    start, stop = window[0], window[-1]

    points = cycles * CARRIER_ORDER * POINTS_PER_PERIOD
    position = np.arange(points) / points
    samples = np.interp(start + (stop - start) * position, t, vout)

    # The reference frequency is the window's mean, cycles / (stop - start),
    # so order * f_ref * (time - start) is order * cycles * position.
    amplitudes = {}
    for order in orders:
        kernel = np.exp(-2j * np.pi * order * cycles * position)
        amplitudes[order] = 2.0 / points * np.sum(samples * kernel)
    return amplitudes


def pout_dbm(t, vout, edges, t0, t1, rload=50.0):
    """Carrier power in the load, dBm."""
    carrier = harmonic_amplitudes(t, vout, edges, t0, t1, [CARRIER_ORDER])[CARRIER_ORDER]
    power = abs(carrier) ** 2 / (2.0 * rload)
    if power <= 0.0:
        raise MeasureError("no carrier in the window")
    return float(10.0 * np.log10(power / 1e-3))


def sideband_dbc(t, vout, edges, t0, t1, offset):
    """Larger sideband at offset reference harmonics from the carrier, dBc."""
    orders = [CARRIER_ORDER - offset, CARRIER_ORDER, CARRIER_ORDER + offset]
    amplitudes = harmonic_amplitudes(t, vout, edges, t0, t1, orders)
    carrier = abs(amplitudes[CARRIER_ORDER])
    if carrier == 0.0:
        raise MeasureError("no carrier in the window")
    sideband = max(abs(amplitudes[orders[0]]), abs(amplitudes[orders[2]]))
    if sideband == 0.0:
        return float("-inf")
    return float(20.0 * np.log10(sideband / carrier))


def spur_dbc(t, vout, edges, t0, t1):
    """Larger sideband one reference frequency (45 MHz) from the carrier."""
    return sideband_dbc(t, vout, edges, t0, t1, 1)


# ---------------------------------------------------------------- carrier phase

def _rising_zero_crossings(t, vout, t0, t1):
    t, vout = _check_wave(t, vout)
    mean = _time_average(t, vout, t0, t1)
    times, signs = crossings(t, vout - mean, 0.0)
    times = times[signs > 0]
    return times[(times >= t0) & (times <= t1)]


def cycle_phase(t, vout, edges, t0, t1, order=CARRIER_ORDER):
    """Carrier phase at each rising zero crossing, degrees, unwrapped.

    The phase is that of the crossing against order times the reference,
    taken from the reference edges on either side of the crossing, and is
    given in carrier degrees. A wave at the reference frequency (order 1),
    such as a ring node, gives nine carrier degrees for each of its own.
    """
    t, vout = _check_wave(t, vout)
    t0, t1 = _check_window(t, t0, t1)
    edges = _check_edges(edges)
    if order not in (1, CARRIER_ORDER):
        raise MeasureError(f"a wave at {order} times the reference is neither ring nor carrier")
    times = _rising_zero_crossings(t, vout, t0, t1)
    times = times[(times >= edges[0]) & (times < edges[-1])]
    index = np.searchsorted(edges, times, side="right") - 1
    fraction = (times - edges[index]) / (edges[index + 1] - edges[index])
    phases = 360.0 * np.mod(order * fraction, 1.0)
    if phases.size:
        phases = np.unwrap(phases, period=360.0)
    return times, phases * CARRIER_ORDER / order


def slips(t, vout, edges, t0, t1, order=CARRIER_ORDER):
    """Reference cycles without exactly order cycles of the wave, plus full
    turns of the carrier phase.

    A carrier phase that wanders more than 90 degrees from its mean reads at
    least 1, so a slow drift that never completes a turn is not taken for a
    lock. With order 1 the wave is a ring node at the reference frequency,
    whose phase is read in carrier degrees.
    """
    t, vout = _check_wave(t, vout)
    t0, t1 = _check_window(t, t0, t1)
    window = _window_edges(edges, t0, t1)
    start, stop = window[0], window[-1]
    times = _rising_zero_crossings(t, vout, start, stop)

    # Count in cycles shifted half a carrier period away from the mean
    # crossing, so that a crossing that sits on a reference edge is not
    # counted in alternate cycles.
    _, phases = cycle_phase(t, vout, window, start, stop, order)
    shift = 0.0
    if phases.size:
        own = phases * order / CARRIER_ORDER
        shift = np.mod(circular_mean(own) + 180.0, 360.0) / 360.0 / order
    periods = np.diff(window)
    bounds = window + shift * np.concatenate((periods, periods[-1:]))
    if bounds[-1] > stop:
        reach = min(bounds[-1], float(t[-1]))
        times = _rising_zero_crossings(t, vout, start, reach)
        if reach < bounds[-1]:
            bounds = bounds[:-1]
    if bounds.size < 2:
        raise MeasureError("window holds no whole shifted reference cycle")
    inside = times[(times >= bounds[0]) & (times < bounds[-1])]
    counts = np.bincount(np.searchsorted(bounds, inside, side="right") - 1,
                         minlength=bounds.size)[:bounds.size - 1]
    count = int(np.count_nonzero(counts != order))

    # full turns and wander
    if phases.size:
        count += int(np.floor((phases.max() - phases.min()) / 360.0))
        wander = np.max(np.abs(wrap180(phases - circular_mean(phases))))
        if wander > WANDER_LIMIT:
            count = max(count, 1)
    return count


# ---------------------------------------------------------------- phase flips

def _data_toggles(t, data, vdd, toggle_times):
    times, _ = crossings(t, data, vdd / 2.0)
    toggles = []
    for nominal in toggle_times:
        if times.size == 0:
            raise MeasureError("data never crosses vdd/2")
        nearest = times[np.argmin(np.abs(times - nominal))]
        if abs(nearest - nominal) > DATA_CAPTURE:
            raise MeasureError(f"no data edge within {DATA_CAPTURE * 1e9:.0f} ns "
                               f"of the toggle at {nominal * 1e9:.2f} ns")
        toggles.append(float(nearest))
    return toggles


def flips_and_settle(t, vout, data, edges, vdd, toggle_times, t_end, ends=None):
    """Correct 180 degree flips, and the worst phase settling time in ns.

    ends gives for each toggle the time of the next disturbance, by default
    the next toggle and t_end for the last. The settle window of a toggle
    stops SETTLE_MARGIN before it.
    """
    t, vout, data = _check_wave(t, vout, data)
    toggles = _data_toggles(t, data, vdd, toggle_times)
    limits = toggles[1:] + [float(t_end)]
    if any(limit <= toggle for toggle, limit in zip(toggles, limits)):
        raise MeasureError("toggles are not in increasing order before the end of the run")
    if ends is None:
        ends = limits
    ends = [float(end) for end in ends]
    if len(ends) != len(toggles):
        raise MeasureError(f"{len(ends)} settle window ends for {len(toggles)} toggles")
    for toggle, end, limit in zip(toggles, ends, limits):
        if not toggle < end <= limit:
            raise MeasureError(f"settle window of the toggle at {toggle * 1e9:.2f} ns ends at "
                               f"{end * 1e9:.2f} ns, not after it and by {limit * 1e9:.2f} ns")
    times, phases = cycle_phase(t, vout, edges, toggles[0] - BEFORE_START, t_end)
    phases = np.mod(phases, 360.0)

    flips = 0
    worst_settle = 0.0
    for toggle, end in zip(toggles, ends):
        stop = end - SETTLE_MARGIN
        before = (times >= toggle - BEFORE_START) & (times <= toggle - BEFORE_STOP)
        following = (times > toggle) & (times < stop)
        if not np.any(before):
            raise MeasureError(f"no carrier cycles before the toggle at {toggle * 1e9:.2f} ns")
        if np.count_nonzero(following) < MIN_SETTLE_CYCLES:
            raise MeasureError(f"fewer than {MIN_SETTLE_CYCLES} carrier cycles follow "
                               f"the toggle at {toggle * 1e9:.2f} ns")
        phase_before = circular_mean(phases[before])
        phase_after = circular_mean(phases[following & (times >= stop - AFTER_SPAN)])

        step = wrap180(phase_after - phase_before)
        if abs(wrap180(step - 180.0)) <= FLIP_TOLERANCE:
            flips += 1

        outside = np.abs(wrap180(phases[following] - phase_after)) > SETTLE_BAND
        if np.any(outside):
            settle = (times[following][outside][-1] - toggle) * 1e9
            worst_settle = max(worst_settle, float(settle))
    return flips, worst_settle


# ---------------------------------------------------------------- supply power

def pdd_mw(t, v_vdd, i_vdd, t0, t1):
    """Mean power delivered by the supply source over a window, mW.

    ngspice gives a source's current as negative while it delivers power, so
    the delivered power is v * (-i).
    """
    t, v_vdd, i_vdd = _check_wave(t, v_vdd, i_vdd)
    power = _time_average(t, -v_vdd * i_vdd, t0, t1) * 1e3
    if power <= 0.0:
        raise MeasureError(f"supply power is {power:.4g} mW, so the source "
                           "current has the wrong sign or is not the supply's")
    return power


# ---------------------------------------------------------------- ring edges

RING_NODES = [f"p{k}" for k in range(RING_STAGES)] + [f"n{k}" for k in range(RING_STAGES)]


def expected_slot(node, direction):
    """Slot of a ring transition, with slot 0 at the rising edge of p0.

    p_k of an even stage rises at slot k and falls at slot k + 9, p_k of an
    odd stage falls at k and rises at k + 9, and n_k is the complement.
    """
    rail, stage = node[0], int(node[1:])
    rises_first = (stage % 2 == 0) == (rail == "p")
    first, second = stage, stage + RING_STAGES
    if direction > 0:
        return first if rises_first else second
    return second if rises_first else first


def differential_slot(stage, direction):
    """Slot of a crossing of p_k - n_k, which is that of p_k."""
    return expected_slot(f"p{stage}", direction)


def _ring_setup(t, nodes, edges, t0, t1):
    for node in RING_NODES:
        if node not in nodes:
            raise MeasureError(f"ring node {node} is missing")
    t = _check_wave(t)[0]
    waves = {}
    for node in RING_NODES:
        try:
            waves[node] = _check_wave(t, nodes[node])[1]
        except MeasureError as error:
            raise MeasureError(f"ring node {node}: {error}") from None
    t0, t1 = _check_window(t, t0, t1)
    return t, waves, _window_edges(edges, t0, t1)


def _crossing_phases(times, signs, window, name):
    """Mean phase of the rising and the falling crossings of one waveform."""
    cycles = window.size - 1
    inside = (times >= window[0]) & (times < window[-1])
    phases = {}
    for direction in (1, -1):
        label = f"{name} {'rising' if direction > 0 else 'falling'}"
        found = times[inside & (signs == direction)]
        if found.size == 0:
            raise MeasureError(f"ring transition {label} never occurs, so the ring is not running")
        index = np.searchsorted(window, found, side="right") - 1
        phase = 360.0 * (found - window[index]) / (window[index + 1] - window[index])
        mean = circular_mean(phase)

        # Each occurrence belongs to the cycle of its nominal position,
        # so an edge that sits near a reference edge is not counted twice.
        nominal = phase - wrap180(phase - mean)
        cycle = index + np.rint((nominal - mean) / 360.0).astype(int)
        consecutive = np.unique(cycle).size == cycle.size and \
            cycle.max() - cycle.min() + 1 == cycle.size
        if not consecutive or cycle.size < cycles - 1:
            raise MeasureError(f"ring transition {label} is missing from or repeated in "
                               f"some reference cycles ({cycle.size} in {cycles} cycles)")
        phases[direction] = mean
    return phases


def transition_phases(t, nodes, edges, vdd, t0, t1):
    """Mean phase of each of the 36 single-ended ring transitions at vdd/2.

    Returns a dict (node, direction) -> degrees in [0, 360), with direction
    +1 for rising and -1 for falling.
    """
    t, waves, window = _ring_setup(t, nodes, edges, t0, t1)
    phases = {}
    for node in RING_NODES:
        times, signs = crossings(t, waves[node], vdd / 2.0)
        for direction, phase in _crossing_phases(times, signs, window, node).items():
            phases[(node, direction)] = phase
    return phases


def differential_phases(t, nodes, edges, t0, t1):
    """Mean phase of each of the 18 zero crossings of p_k - n_k.

    Returns a dict (stage, direction) -> degrees in [0, 360), with direction
    +1 where p_k - n_k rises.
    """
    t, waves, window = _ring_setup(t, nodes, edges, t0, t1)
    phases = {}
    for stage in range(RING_STAGES):
        difference = waves[f"p{stage}"] - waves[f"n{stage}"]
        times, signs = crossings(t, difference, 0.0)
        for direction, phase in _crossing_phases(times, signs, window, f"p{stage} - n{stage}").items():
            phases[(stage, direction)] = phase
    return phases


def _grid_error(residual):
    """Largest wrapped residual after a least-squares offset, degrees."""
    residual = np.asarray(residual, dtype=float)
    offset = circular_mean(residual)
    for _ in range(3):
        offset += float(np.mean(wrap180(residual - offset)))
    return float(np.max(np.abs(wrap180(residual - offset))))


def edge_error_deg(t, nodes, edges, vdd, t0, t1):
    """Largest distance of a differential ring crossing from the 20 degree grid."""
    phases = differential_phases(t, nodes, edges, t0, t1)
    return _grid_error([phase - SLOT_DEGREES * differential_slot(*key)
                        for key, phase in phases.items()])


def single_ended_error_deg(t, nodes, edges, vdd, t0, t1):
    """Largest distance of a single-ended ring transition from the 20 degree grid."""
    phases = transition_phases(t, nodes, edges, vdd, t0, t1)
    return _grid_error([phase - SLOT_DEGREES * expected_slot(*key)
                        for key, phase in phases.items()])


def detuning(t, nodes, edges, vdd, t0, t1):
    """Detuning d = 18 t_s / T - 1 of the eight uninjected stages."""
    phases = differential_phases(t, nodes, edges, t0, t1)
    slot_phase = {differential_slot(*key): phase for key, phase in phases.items()}

    span = RING_STAGES - 1
    first_half = (slot_phase[span] - slot_phase[0]) % 360.0
    second_half = (slot_phase[SLOTS - 1] - slot_phase[RING_STAGES]) % 360.0
    stage_fraction = (first_half + second_half) / (2 * span * 360.0)
    return float(SLOTS * stage_fraction - 1.0)
