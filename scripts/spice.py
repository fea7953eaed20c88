import os
import re
import subprocess
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUMBER + r")\s*$")


class SimulationError(RuntimeError):
    pass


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


def run(deck_path, log_path, timeout):
    """Run one ngspice batch job and return its output; any error is fatal."""
    # stderr goes apart because its notes would break the echoed lines
    errors_path = log_path + ".stderr"
    with open(log_path, "w") as log, open(errors_path, "w") as errors:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=errors,
                                    timeout=timeout, cwd=os.path.dirname(deck_path))
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck_path} ran past {timeout} s")
    with open(log_path) as log, open(errors_path) as errors:
        text = log.read()
        both = text + errors.read()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    for marker in ("Error", "error:", "Fatal", "doAnalyses: TRAN:  Timestep too small",
                   "simulation(s) aborted"):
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
