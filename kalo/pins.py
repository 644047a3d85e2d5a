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


def ring_start(vdd, prefix="xdut."):
    """Alternating levels around the ring, a defined start that is never the metastable one."""
    levels = []
    for k in range(9):
        high = k % 2 == 0
        levels.append(f"v({prefix}p{k})={vdd if high else 0.0:.3f}")
        levels.append(f"v({prefix}n{k})={0.0 if high else vdd:.3f}")
    return ".ic " + " ".join(levels)
