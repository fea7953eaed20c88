"""Figures that the benches compute from simulation output."""
import math
import resource

LSB_COUNT = 1024


def ideal_code(level, vref):
    """Code of an ideal converter: floor(vin / lsb), clipped to the range."""
    if not vref > 0:
        raise ValueError("reference must be positive")
    code = math.floor(level / vref * LSB_COUNT)
    return min(max(code, 0), LSB_COUNT - 1)


def worst_code_error(codes, ideal):
    """Largest |code - ideal| over paired conversions."""
    if not codes or len(codes) != len(ideal):
        raise ValueError(f"{len(codes)} codes against {len(ideal)} ideal codes")
    return max(abs(code - target) for code, target in zip(codes, ideal))


def controller_events(text):
    """Codes, sample instants and trim words that the controller logged in a run."""
    events = {"code": [], "sample": [], "track_fall": [], "trim": []}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] != "event":
            continue
        kind = fields[1]
        if kind == "code" and len(fields) == 4:
            events["code"].append((int(fields[2]), float(fields[3])))
        elif kind in ("sample", "track_fall") and len(fields) == 3:
            events[kind].append(float(fields[2]))
        elif kind == "trim" and len(fields) == 8:
            events["trim"] = [int(word) for word in fields[2:7]]
        else:
            raise ValueError(f"garbled controller event: {line.strip()}")
    return events


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


UNITS_BY_BIT = 10
CALIBRATED = (5, 6, 7, 8, 9)
TRIM_BITS = 7
MID_WORD = 64


class Array:
    """Couplings of every driven net to the top plate, in any common unit."""

    def __init__(self, couplings):
        names = [f"b{bit}" for bit in range(UNITS_BY_BIT)] + ["bd"]
        names += [f"t{bit}_{element}" for bit in CALIBRATED for element in range(TRIM_BITS)]
        missing = [name for name in names if name not in couplings]
        if missing:
            raise ValueError("no coupling for " + " ".join(missing))
        for name in names:
            if not couplings[name] > 0:
                raise ValueError(f"coupling of {name} is {couplings[name]}")
        self.couplings = couplings
        words = {bit: MID_WORD for bit in CALIBRATED}
        self.lsb = (sum(self.couplings[f"b{bit}"] for bit in range(UNITS_BY_BIT))
                    + self.couplings["bd"]
                    + sum(self.trim(bit, words[bit]) for bit in CALIBRATED)) / 1024

    def trim(self, bit, word):
        if not 0 <= word < 2 ** TRIM_BITS:
            raise ValueError(f"trim word {word} out of range")
        return sum(self.couplings[f"t{bit}_{element}"]
                   for element in range(TRIM_BITS) if word >> element & 1)

    def capacitor(self, bit, word):
        return self.couplings[f"b{bit}"] + self.trim(bit, word)

    def lower_sum(self, bit, words):
        """Everything below a calibrated bit: binary capacitors, dummy and their trims."""
        total = self.couplings["bd"]
        for lower in range(bit):
            total += self.capacitor(lower, words[lower]) if lower in CALIBRATED \
                else self.couplings[f"b{lower}"]
        return total


def check_words(words):
    if sorted(words) != list(CALIBRATED):
        raise ValueError(f"trim words for {sorted(words)}, expected {list(CALIBRATED)}")


def msb_error_lsb(array, words):
    """MSB against the sum of the lower capacitors and their trims, in LSB."""
    check_words(words)
    return abs(array.capacitor(9, words[9]) - array.lower_sum(9, words)) / array.lsb


def range_lsb(array, words):
    """Least trim reach either way over the calibrated capacitors, in LSB."""
    check_words(words)
    reach = []
    for bit in CALIBRATED:
        lower = array.lower_sum(bit, words)
        reach.append(array.capacitor(bit, 2 ** TRIM_BITS - 1) - lower)
        reach.append(lower - array.capacitor(bit, 0))
    return min(reach) / array.lsb


def step_lsb(array):
    """Largest change between adjacent trim words over the calibrated capacitors, in LSB."""
    return max(abs(array.capacitor(bit, word + 1) - array.capacitor(bit, word))
               for bit in CALIBRATED for word in range(2 ** TRIM_BITS - 1)) / array.lsb


def read_couplings(text):
    """'name value' lines into a dict; anything else is an error."""
    couplings = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"garbled coupling line: {line.strip()}")
        couplings[fields[0]] = float(fields[1])
    return couplings


def trip_offset(steps, decisions):
    """Error of a comparator from a staircase of true input steps and its decisions.

    A decision of 1 means the comparator saw a negative step. The trip lies
    midway between the last step decided one way and the first decided the
    other; the error is the negative of the true step there.
    """
    if len(steps) != len(decisions) or len(steps) < 2:
        raise ValueError("steps and decisions must pair up, two or more")
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise ValueError("steps must rise")
    if any(decision not in (0, 1) for decision in decisions):
        raise ValueError("decisions must be 0 or 1")
    flips = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if len(flips) != 1 or decisions[0] != 1:
        raise ValueError(f"no single trip in the decisions {decisions}")
    index = flips[0]
    return -(steps[index - 1] + steps[index]) / 2
