# ------------------------------------------------------------------------
# spice.py
# ngspice runs for the command benches
# ------------------------------------------------------------------------
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

from kalo.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set filetype=binary
"""


class Signoff:
    """Conditions of one bench run, as signoff passes them."""

    def __init__(self, environ=None):
        env = os.environ if environ is None else environ
        try:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = env["SIGNOFF_DIR"]
            self.corner = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise MeasureError(f"signoff did not set {missing}") from None
        self.process = env.get("SIGNOFF_PROCESS") or self.corner
        self.res = env.get("SIGNOFF_RES") or "typ"
        self.seed = env.get("SIGNOFF_SEED", "")
        self.env = env

    def param(self, name, default=None):
        value = self.env.get("SIGNOFF_" + name.upper())
        if value in (None, ""):
            if default is None:
                raise MeasureError(f"signoff did not set SIGNOFF_{name.upper()}")
            return default
        return float(value)

    def includes(self):
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT}/circuits/kalo_tx.spice",
            f".include {ROOT}/benches/kalo_board.spice",
        ])


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def run_batch(deck_path, log_path):
    """Run one deck with ngspice -b; a crash or error line fails the bench."""
    folder = os.path.dirname(os.path.abspath(deck_path))
    write_spiceinit(folder)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode}, see {log_path}")
    check_log(text, log_path)
    return text


def concurrently(*jobs):
    """Results of independent simulations run at once, one ngspice process each.

    Every job runs to its end before the first failure is raised, so no
    ngspice process is left behind."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
    return [future.result() for future in futures]


def check_log(text, where):
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation(s) aborted" in low or "timestep too small" in low:
            raise MeasureError(f"ngspice: {line.strip()} ({where})")


class Pipe:
    """One interactive ngspice session, stopped and resumed at set times."""

    def __init__(self, deck_path, log_path):
        folder = os.path.dirname(os.path.abspath(deck_path))
        write_spiceinit(folder)
        self.log = open(log_path, "w")
        self.log_path = log_path
        self.count = 0
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=folder, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.command(f"source {os.path.basename(deck_path)}")
        self.started = False

    def command(self, text):
        self.count += 1
        marker = f"kalo_marker_{self.count}"
        self.proc.stdin.write(text + "\n")
        self.proc.stdin.write(f"echo {marker}\n")
        self.proc.stdin.flush()
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if line == "":
                self.log.write("".join(lines))
                self.log.flush()
                raise MeasureError(f"ngspice ended during '{text}', see {self.log_path}")
            if line.strip().endswith(marker):
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(f"> {text}\n{output}")
        self.log.flush()
        check_log(output, self.log_path)
        return output

    def run_until(self, time_s):
        """Advance the transient to time_s."""
        self.command("delete all")
        self.command(f"stop when time = {time_s:.6e}")
        output = self.command("resume" if self.started else "run")
        self.started = True
        if "simulation interrupted" not in output.lower():
            raise MeasureError(f"transient did not stop at {time_s:.3e} s, see {self.log_path}")

    def alter(self, source, volts):
        self.command(f"alter {source} dc = {volts:.6g}")

    def write(self, path, vectors):
        self.command(f"write {path} " + " ".join(vectors))

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
            except BrokenPipeError:
                pass
            self.proc.wait(timeout=60)
        self.log.close()
