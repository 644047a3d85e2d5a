#!/usr/bin/env python3
# ------------------------------------------------------------------------
# ring_core.py
# Crossing spacing of the free-running core
# ------------------------------------------------------------------------
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from kalo import spice  # noqa: E402
from kalo.measure import MeasureError  # noqa: E402

STAGES = 9
NODES = [f"{rail}{k}" for rail in "pn" for k in range(STAGES)]
SETTLE = 15e-9


def crossings(time, wave, rising):
    sign = wave > 0 if rising else wave < 0
    index = np.nonzero(~sign[:-1] & sign[1:])[0]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def node_load(netlist):
    """Mean wiring capacitance of a ring node in F, a rail pair's coupling counted twice."""
    load = dict.fromkeys(NODES, 0.0)
    for line in open(netlist):
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "cC":
            continue
        ends = fields[1:3]
        value = spice_value(fields[3])
        pair = sorted(end[0] for end in ends) == ["n", "p"] and ends[0][1:] == ends[1][1:]
        for end in ends:
            if end in load:
                load[end] += value * (2 if pair else 1)
    return sum(load.values()) / len(load)


def spice_value(text):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def schematic(folder, load):
    """kalo_stage and kalo_ring in one file, each node with the mean wiring load."""
    path = os.path.join(folder, "kalo_ring_schematic.spice")
    with open(path, "w") as handle:
        for name in ("kalo_stage", "kalo_ring"):
            for line in open(os.path.join(ROOT, "circuits", name + ".spice")):
                if line.lower().startswith(".ends kalo_ring"):
                    for node in NODES:
                        handle.write(f"cload_{node} {node} vss {load:.4e}\n")
                if not line.lower().startswith(".include"):
                    handle.write(line)
    return path


def run(conditions, name, netlist):
    folder = os.path.join(conditions.dir, name)
    os.makedirs(folder, exist_ok=True)
    title, body = open(os.path.join(ROOT, "benches", "ring_core.sp")).read().split("\n", 1)
    deck = os.path.join(folder, "ring_core.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([title, f".include {conditions.header}", f".include {netlist}", body]))
    spice.run_batch(deck, os.path.join(folder, "ngspice.log"))
    return np.loadtxt(os.path.join(folder, "ring_core.txt"))


def errors(data):
    """Period and each crossing's error from equal spacing, in degrees."""
    time = data[:, 0]
    waves = [data[:, 2 * k + 1] for k in range(STAGES)]

    # Reference period and phase from the rises of p0 - n0
    starts = crossings(time, waves[0], True)
    starts = starts[starts > SETTLE]
    if len(starts) < 3:
        raise MeasureError("ring_core: fewer than three periods after the settling time")
    period = np.mean(np.diff(starts))

    # Stage k crosses k * 20 degrees after stage 0, plus 180 for odd k and
    # for falling crossings, because every stage inverts.
    result = []
    for k in range(STAGES):
        for rising in (True, False):
            expected = (20 * k + 180 * (k % 2) + (0 if rising else 180)) % 360
            times = crossings(time, waves[k], rising)
            phases = []
            for start in starts[:-1]:
                target = start + period * expected / 360
                nearest = times[np.argmin(np.abs(times - target))]
                phases.append(360 * (nearest - target) / period)
            result.append(np.mean(phases))
    result = np.array(result)
    return period, result - np.mean(result)


def main():
    conditions = spice.Signoff()
    # The reference is the schematic with the core's mean node load on every
    # node, so that it runs near the core's period and shows only the
    # spread of the loads.
    load = node_load(conditions.netlist)
    drawn_period, drawn = errors(run(conditions, "core", conditions.netlist))
    reference_period, reference = errors(run(conditions, "schematic", schematic(conditions.dir, load)))

    print(f"ring_core_node_load_ff = {load * 1e15:.2f}")
    print(f"ring_core_period_ns = {drawn_period * 1e9:.4f}")
    print(f"ring_core_schematic_period_ns = {reference_period * 1e9:.4f}")
    print(f"ring_core_spacing_deg = {np.max(np.abs(drawn)):.4f}")
    print(f"ring_core_schematic_spacing_deg = {np.max(np.abs(reference)):.4f}")
    print(f"ring_core_layout_deg = {np.max(np.abs(drawn - reference)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(str(error))
