# ------------------------------------------------------------------------
# pins.py
# Bench-side pin drivers for the stepped benches
# ------------------------------------------------------------------------
# A stepped bench changes a pin by altering a DC source between two
# stops of one transient. The 450 ohm and 1 pF behind the source turn the
# step into a 1 ns edge, and the 1 kohm is the pin's source impedance.

TRIM_PINS = ["trim4", "trim3", "trim2", "trim1", "trim0"]


def driver(name, node, volts):
    return "\n".join([
        f"v{name} {name}_set 0 dc {volts:.4f}",
        f"r{name}_edge {name}_set {name}_edge 450",
        f"c{name}_edge {name}_edge 0 1p",
        f"r{name} {name}_edge {node} 1k",
    ])


def trim_drivers(code, vdd):
    from kalo.codes import bits
    return "\n".join(driver(pin, pin, bit * vdd) for pin, bit in zip(TRIM_PINS, bits(code)))


def set_code(pipe, code, vdd):
    from kalo.codes import bits
    for pin, bit in zip(TRIM_PINS, bits(code)):
        pipe.alter(f"v{pin}", bit * vdd)


LAG_GUESS = 190.0            # lock point near the best detuning, degrees
STAGES    = 9


def ic_levels(slot, vdd):
    """Alternating ring levels that put the next transition at slot."""
    stage = slot % STAGES
    rising = (slot < STAGES) == (stage % 2 == 0)
    levels = {}
    for offset in range(STAGES):
        high = (offset % 2 == 1) == rising
        k = (stage + offset) % STAGES
        levels[f"p{k}"] = vdd if high else 0.0
        levels[f"n{k}"] = 0.0 if high else vdd
    return levels


def slot_for(lag):
    """.ic slot whose first p0 - n0 rise lags the first reference edge by lag."""
    return round(18 - (lag + 360 * 0.1) / 20) % 18


def ring_start(vdd, prefix="xdut.", lag=LAG_GUESS):
    """Alternating levels around the ring with the next transition near the lock
    point, a defined start that is never the metastable one."""
    levels = ic_levels(slot_for(lag), vdd)
    return ".ic " + " ".join(f"v({prefix}{node})={level:.3f}" for node, level in levels.items())
