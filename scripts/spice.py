import os
import re
import subprocess
import sys
import time

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUMBER + r")\s*$")


POLL_SECONDS = 5


class SimulationError(RuntimeError):
    pass


class Stalled(SimulationError):
    pass


def cpu_seconds(pid):
    """User and system CPU time of a live process, all threads."""
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise SimulationError("missing SIGNOFF_" + ", SIGNOFF_".join(missing))
    settings = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["temp"] = float(settings["temp"])
    settings["vref"] = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "") or "1"
    settings["root"] = os.getcwd()
    return settings


def run(deck_path, log_path, timeout, stall=None, program=("ngspice", "-b")):
    """Run one ngspice batch job and return its output; any error is fatal.

    With stall set, a run whose CPU time stops growing for that many seconds is
    killed and reported as Stalled rather than left to its time-out.
    """
    # stderr goes apart because its notes would break the echoed lines
    errors_path = log_path + ".stderr"
    with open(log_path, "w") as log, open(errors_path, "w") as errors:
        process = subprocess.Popen(list(program) + [deck_path], stdout=log, stderr=errors,
                                   cwd=os.path.dirname(deck_path))
        started = time.monotonic()
        last_cpu, still = -1.0, 0.0
        while True:
            try:
                process.wait(timeout=POLL_SECONDS)
                break
            except subprocess.TimeoutExpired:
                pass
            if time.monotonic() - started > timeout:
                process.kill()
                process.wait()
                raise SimulationError(f"{deck_path} ran past {timeout} s")
            if stall is None:
                continue
            try:
                cpu = cpu_seconds(process.pid)
            except OSError:
                continue
            still = still + POLL_SECONDS if cpu == last_cpu else 0.0
            last_cpu = cpu
            if still >= stall:
                process.kill()
                process.wait()
                raise Stalled(f"{deck_path} used no CPU for {stall} s")
    with open(log_path) as log, open(errors_path) as errors:
        text = log.read()
        both = text + errors.read()
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode}, see {log_path}")
    for marker in ("Error", "error:", "Fatal", "doAnalyses: TRAN:  Timestep too small",
                   "simulation(s) aborted", "Unable to open input file"):
        if marker in both:
            line = next(l for l in both.splitlines() if marker in l)
            raise SimulationError(f"ngspice reported '{line.strip()}', see {log_path}")
    return text


def figures(text):
    """Every 'name = number' line, in order; repeated names keep the last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
