# ------------------------------------------------------------------------
# model.py
# Icarus runs of the real-number transmitter model
# ------------------------------------------------------------------------
import math
import os
import re
import subprocess

from kalo.measure import MeasureError

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "kalo_tx.sv"),
           os.path.join(ROOT, "model", "kalo_tx_bench.sv")]
TOP     = "kalo_tx_bench"

LOCK_OUTPUTS   = ["locked", "lock_range_pct"]
LOCKED_OUTPUTS = ["pull_in_ns", "pout_dbm", "settle_ns", "phase_rms_deg"]

RESULT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_params(path):
    """Parameter file as a dict, in the model's own format."""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path} line {number}: expected a name and a number")
            name, value = fields
            if name in params:
                raise MeasureError(f"{path} line {number}: {name} given twice")
            try:
                params[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {value} is not a number") from None
    return params


def write_params(params, path):
    with open(path, "w") as handle:
        handle.write("# kalo_tx model parameters\n")
        for name, value in params.items():
            handle.write(f"{name:<16} {float(value)!r}\n")


def _tool(command, folder, log_path):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not on PATH") from None
    with open(log_path, "w") as log:
        log.write(result.stdout)
    if result.returncode != 0:
        lines = result.stdout.strip().splitlines() or [""]
        reason = next((line for line in lines if "FATAL" in line or "error" in line.lower()),
                      lines[-1])
        raise MeasureError(f"{command[0]} exited {result.returncode}: {reason.strip()} "
                           f"(see {log_path})")
    return result.stdout


def parse(text):
    """Every output line is name = number, or the run is not trusted."""
    results = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = RESULT_LINE.match(line)
        if match is None:
            raise MeasureError(f"model printed an unexpected line: {line.strip()}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise MeasureError(f"model printed {name} = {value}")
        results[name] = number
    return results


def run(params, folder, trace=None):
    """Model figures for one parameter set.

    An unlocked ring is a result, locked = 0 with the lock range and
    nothing else, and no trace is written.
    """
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    params_path = os.path.join(folder, "params.txt")
    program = os.path.join(folder, "kalo_tx.vvp")
    write_params(params, params_path)

    _tool(["iverilog", "-g2012", "-o", program, "-s", TOP] + SOURCES,
          folder, os.path.join(folder, "iverilog.log"))

    command = ["vvp", "-n", program, f"+params={params_path}"]
    if trace is not None:
        command.append(f"+trace={os.path.abspath(trace)}")
    results = parse(_tool(command, folder, os.path.join(folder, "vvp.log")))

    expected = list(LOCK_OUTPUTS)
    if results.get("locked") == 1.0:
        expected += LOCKED_OUTPUTS
    missing = [name for name in expected if name not in results]
    if missing:
        raise MeasureError(f"model gave no {', '.join(missing)}")
    if results["locked"] not in (0.0, 1.0):
        raise MeasureError(f"model printed locked = {results['locked']:g}")
    return results
