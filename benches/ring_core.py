#!/usr/bin/env python3
# ------------------------------------------------------------------------
# ring_core.py
# Crossing spacing of the free-running core
# ------------------------------------------------------------------------
import os
import sys

import numpy as np

STAGES = 9
SETTLE = 15e-9


def crossings(time, wave, rising):
    sign = wave > 0 if rising else wave < 0
    index = np.nonzero(~sign[:-1] & sign[1:])[0]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ring_core.txt")
    data = np.loadtxt(path)
    time = data[:, 0]
    waves = [data[:, 2 * k + 1] for k in range(STAGES)]

    # Reference period and phase from the rises of p0 - n0
    starts = crossings(time, waves[0], True)
    starts = starts[starts > SETTLE]
    if len(starts) < 3:
        sys.exit("ring_core: fewer than three periods after the settling time")
    period = np.mean(np.diff(starts))

    # Stage k crosses k * 20 degrees after stage 0, plus 180 for odd k and
    # for falling crossings, because every stage inverts.
    errors = []
    for k in range(STAGES):
        for rising in (True, False):
            expected = (20 * k + 180 * (k % 2) + (0 if rising else 180)) % 360
            times = crossings(time, waves[k], rising)
            phases = []
            for start in starts[:-1]:
                target = start + period * expected / 360
                nearest = times[np.argmin(np.abs(times - target))]
                phases.append(360 * (nearest - target) / period)
            errors.append(np.mean(phases))
    errors = np.array(errors) - np.mean(errors)
    print(f"ring_core_period_ns = {period * 1e9:.4f}")
    print(f"ring_core_spacing_deg = {np.max(np.abs(errors)):.4f}")


if __name__ == "__main__":
    main()
