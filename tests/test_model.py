# ------------------------------------------------------------------------
# test_model.py
# Known-answer tests of the real-number model
# ------------------------------------------------------------------------
import csv
import math
import os

import pytest

from kalo import model
from kalo.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def params(case):
    return model.read_params(os.path.join(CASES, f"model_{case}.txt"))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def results(runs):
    """Figures of a case, run once for the whole module, with a trace."""
    cache = {}

    def get(case):
        if case not in cache:
            folder = runs / case
            cache[case] = model.run(params(case), folder, trace=folder / "trace.csv")
        return cache[case]
    return get


def tau_s(case):
    p = params(case)
    return p["q_loaded"] / (math.pi * p["f_tank_hz"])


def prbs7(count):
    state, bits = 0x7f, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7f
        bits.append(bit)
    return bits


def ideal_pout_dbm(p):
    amplitude = p["h_peak_ohm"] * p["i1_a"]
    return 10 * math.log10(amplitude ** 2 / 2 / p["r_load_ohm"] / 1e-3)


# ---------------------------------------------------------------- power
def test_pout_tuned_tank(results):
    assert results("tuned_high")["pout_dbm"] == pytest.approx(ideal_pout_dbm(params("tuned_high")),
                                                             abs=0.01)


def test_pout_detuned_tank(results):
    p = params("detuned_low")
    delta = (p["multiplication"] * p["f_ref_hz"] - p["f_tank_hz"]) / p["f_tank_hz"]
    drop = 10 * math.log10(1 + (2 * p["q_loaded"] * delta) ** 2)
    assert drop > 1.0
    assert results("detuned_low")["pout_dbm"] == pytest.approx(ideal_pout_dbm(p) - drop, abs=0.05)


# ---------------------------------------------------------------- flip
def test_settle_tuned_tank(results):
    # The envelope passes through zero at tau ln 2, where the phase jumps.
    tau = tau_s("tuned_high")
    settle = results("tuned_high")["settle_ns"] * 1e-9
    assert settle == pytest.approx(tau * math.log(2), abs=tau / 40 + 0.2e-9)


def test_trace_around_first_toggle(results, runs):
    results("tuned_high")
    p = params("tuned_high")
    with open(runs / "tuned_high" / "trace.csv") as handle:
        rows = [{name: float(value) for name, value in row.items()} for row in csv.DictReader(handle)]
    assert rows[0]["time_ns"] >= -20 and rows[-1]["time_ns"] <= 60
    assert rows[0]["time_ns"] < -19 and rows[-1]["time_ns"] > 59
    assert rows[0]["amplitude_v"] == pytest.approx(p["h_peak_ohm"] * p["i1_a"], rel=1e-6)
    assert abs(rows[0]["phase_deg"]) < 0.1
    assert abs(rows[-1]["phase_deg"] - 180) < 0.1


# ---------------------------------------------------------------- lock
def test_unlocked_outside_lock_range(runs):
    p = params("unlocked")
    assert abs(p["d_free"]) > p["lock_range"]
    unlocked = model.run(p, runs / "unlocked")
    assert unlocked == {"locked": 0.0, "lock_range_pct": pytest.approx(100 * p["lock_range"])}

    p["d_free"] = -p["d_free"]
    assert model.run(p, runs / "unlocked_fast")["locked"] == 0.0


def test_pull_in_grows_near_lock_edge(results):
    inside = results("tuned_high")
    edge = results("lock_edge")
    assert inside["locked"] == 1.0 and edge["locked"] == 1.0
    assert edge["pull_in_ns"] > 1.5 * inside["pull_in_ns"] > 0


# ---------------------------------------------------------------- parameter file
def test_missing_parameter_fails(tmp_path):
    p = params("tuned_high")
    del p["q_loaded"]
    with pytest.raises(MeasureError, match="q_loaded"):
        model.run(p, tmp_path)


def test_unknown_parameter_fails(tmp_path):
    p = params("tuned_high")
    p["q_unloaded"] = 30
    with pytest.raises(MeasureError, match="q_unloaded"):
        model.run(p, tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog"):
        model.run(params("tuned_high"), tmp_path)


# ---------------------------------------------------------------- PRBS
def test_phase_rms_grows_with_q(results):
    low_q = results("tuned_high")["phase_rms_deg"]
    high_q = results("tuned_high_q")["phase_rms_deg"]
    assert 0 < low_q < high_q


def test_phase_rms_tuned_tank(results):
    # A tuned envelope keeps its old sign until tau ln 2 after a toggle, so
    # each toggle gives that many samples 180 degrees off and none else.
    # The step is set by tau / 40 here, well below the ring's pull.
    p = params("tuned_high")
    tau = tau_s("tuned_high")
    bit_period = 1 / p["bit_rate"]
    steps_per_bit = math.ceil(bit_period / (tau / 40))
    step = bit_period / steps_per_bit
    bits = prbs7(int(p["prbs_bits"]))
    toggles = sum(a != b for a, b in zip(bits, bits[1:]))
    samples = toggles * math.floor(tau * math.log(2) / step)
    total = p["prbs_bits"] * steps_per_bit
    expected = 180 * math.sqrt(samples / total)
    assert results("tuned_high")["phase_rms_deg"] == pytest.approx(expected, rel=1e-6)
