# ------------------------------------------------------------------------
# codes.py
# Recorded trim codes, keyed by conditions
# ------------------------------------------------------------------------
import csv
import os

from kalo.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = os.path.join(ROOT, "trim", "codes.csv")
FIELDS = ["process", "vdd", "temp", "res", "code_lo", "code_hi", "d_lo_pct", "d_hi_pct", "d_best_pct"]


def load(path=CODES):
    if not os.path.exists(path):
        raise MeasureError(f"no recorded trim codes at {path}")
    rows = []
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if set(FIELDS) - set(row):
            raise MeasureError(f"{path}: columns {FIELDS} expected")
        rows.append(row)
    return rows


def lookup(process, vdd, temp, res, path=CODES):
    """Both recorded codes for these conditions, the one nearer the best point first."""
    for row in load(path):
        if (row["process"] == process and abs(float(row["vdd"]) - vdd) < 1e-3
                and abs(float(row["temp"]) - temp) < 0.5 and row["res"] == res):
            low, high = int(row["code_lo"]), int(row["code_hi"])
            if high != low + 1:
                raise MeasureError(f"{path}: codes {low} and {high} are not adjacent")
            best = float(row["d_best_pct"])
            error_low = abs(float(row["d_lo_pct"]) - best)
            error_high = abs(float(row["d_hi_pct"]) - best)
            return (low, high) if error_low <= error_high else (high, low)
    raise MeasureError(f"{path} has no code for {process} {vdd} V {temp} C res {res}")


def bits(code):
    """trim4..trim0 of a code."""
    if not 0 <= code <= 31:
        raise MeasureError(f"trim code {code} is out of range")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
