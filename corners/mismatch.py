#!/usr/bin/env python3
# ------------------------------------------------------------------------
# mismatch.py
# Records mismatch samples at the slow and fast corners
# ------------------------------------------------------------------------
import csv
import os
import subprocess
import sys

from crossings import source, write_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/kalo_tx.toml"
CORNERS = ["ss_cold", "ff_hot"]
SAMPLES = 8
ROWS = ["edge_spacing", "spur"]
RECORD = os.path.join(ROOT, "runs", "mismatch_corners.csv")


def run(corner, cores):
    out = os.path.join("build", f"mismatch-{corner}")
    command = ["signoff", "sim", CONFIG, "mismatch", "--corner", corner, "--samples", str(SAMPLES),
               "--at", "high_range=1", "-j", cores, "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout + result.stderr)
    values = os.path.join(ROOT, out, "spec", "values.csv")
    if not os.path.exists(values):
        raise SystemExit(f"mismatch at {corner}: no figures ({values} missing)")
    with open(values) as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] in ROWS]
    if len(rows) != SAMPLES * len(ROWS):
        raise SystemExit(f"mismatch at {corner}: {len(rows)} figures where {SAMPLES * len(ROWS)} were expected")
    return [dict(row, corner=corner) for row in rows]


def main():
    cores = os.environ.get("CORES", "4")
    names = sys.argv[1:] or CORNERS
    rows = [row for corner in names for row in run(corner, cores)]
    rows = [dict(corner=row.pop("corner"), **row) for row in rows]
    title = "corners/mismatch.py (make mismatch_corners) from signoff sim of the mismatch bench"
    write_record(RECORD, title, f"circuits, benches and codes of {source(['circuits', 'benches', 'trim'])}; "
                 f"{SAMPLES} samples, high range", rows)
    print(f"mismatch_corners: {len(rows)} figures written to {os.path.relpath(RECORD, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
