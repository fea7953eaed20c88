"""Parameters of the real-number model from block simulations at one corner and seed."""
import os

import measure
import spice
import trim

SETTLE_DECK = "benches/settle.sp"
# the settle deck's b9 to b8 transition moves the top plate by 256 LSB
SETTLE_STEP_LSB = 256.0
TRIM_NETS = [f"t{bit}_{element}" for bit in range(5, 10) for element in range(7)]


def run_deck(text, folder, name):
    path = os.path.join(folder, f"model_{name}.cir")
    with open(path, "w") as handle:
        handle.write(text)
    return spice.run(path, os.path.join(folder, f"model_{name}.log"), timeout=600)


def settle_deck(settings):
    """The settle bench's own deck with the corner's models and cells in front."""
    with open(os.path.join(settings["root"], SETTLE_DECK)) as handle:
        lines = handle.read().replace("$ROOT", settings["root"]).splitlines()
    head = [f".include {settings['header']}", f".include {settings['netlist']}",
            f".param vdd={settings['vdd']}", f".param vref={settings['vref']}"]
    return "\n".join(lines[:1] + head + lines[1:]) + "\n"


def parameters(couplings, offsets, noise, residue_lsb, vref):
    """Model parameters in LSB of the measured array.

    offsets holds the comparator's error in volts in the first pass, the
    exchanged pass and conversion; noise the rms in calibration and conversion.
    """
    array = measure.Array(couplings)
    lsb_volts = array.lsb * vref
    if residue_lsb < 0:
        raise ValueError(f"settling residue {residue_lsb} is negative")
    values = {f"weight_{bit}": couplings[f"b{bit}"] / array.lsb for bit in range(10)}
    values["dummy_weight"] = couplings["bd"] / array.lsb
    if not couplings.get(trim.HALF, 0.0) > 0:
        raise ValueError(f"no positive coupling for the half-step element {trim.HALF}")
    values["half_weight"] = couplings[trim.HALF] / array.lsb
    for index, net in enumerate(TRIM_NETS):
        values[f"trim_weight_{index}"] = couplings[net] / array.lsb
    values["error_first"] = offsets["first"] / lsb_volts
    values["error_second"] = offsets["second"] / lsb_volts
    values["error_conversion"] = offsets["conversion"] / lsb_volts
    values["noise_calibration"] = noise["calibration"] / lsb_volts
    values["noise_conversion"] = noise["conversion"] / lsb_volts
    values["residue"] = residue_lsb / SETTLE_STEP_LSB
    return values


def write(values, path):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")


def two_stage(settings, folder, texts, name, centres, mode):
    """Comparator errors from a coarse staircase and a fine one across its trips."""
    vref, vdd = settings["vref"], settings["vdd"]
    runs = trim.comparisons(vref, centres)
    texts[name] = run_deck(trim.deck(settings, runs, mode), folder, name)
    couplings, decisions, measured = trim.parse(texts[name] + texts["noise"], len(runs))
    trips = {kind: trim.trip_level(couplings, runs, decisions, kind, vdd, vref) for kind in centres}

    fine = trim.fine_comparisons(vref, trips)
    texts[name + "_fine"] = run_deck(trim.deck(settings, fine, mode), folder, name + "_fine")
    _, decisions, _ = trim.parse(texts[name + "_fine"] + texts["noise"], len(fine))
    offsets = {kind: trim.pass_offset(couplings, fine, decisions, kind, vdd, vref)
               for kind in centres}
    return couplings, measured, offsets


def staircases(settings, folder, texts, centre, conversion):
    """Couplings, preamp figures and the comparator's errors from the staircase decks."""
    couplings, measured, offsets = two_stage(settings, folder, texts, "trim",
                                             dict.fromkeys(trim.PASSES, centre), "calibration")
    offsets["conversion"] = 0.0
    if conversion:
        _, _, stepped = two_stage(settings, folder, texts, "conversion", {"first": centre},
                                  "conversion")
        offsets["conversion"] = stepped["first"]
    return couplings, measured, offsets


def extract(settings, folder, conversion=True, settle=True):
    """Run the block decks in folder and return couplings, figures and model parameters."""
    vref = settings["vref"]
    texts = {"noise": run_deck(trim.noise_deck(settings), folder, "noise")}
    if settle:
        texts["settle"] = run_deck(settle_deck(settings), folder, "settle")

    # The staircases run around c5's nominal balance. Where the array's own
    # imbalance puts the trip outside them (as with a capacitor drawn short),
    # they run again centred on the balance that the couplings give.
    try:
        couplings, measured, offsets = staircases(settings, folder, texts, 0.0, conversion)
    except ValueError:
        couplings, _, _ = trim.parse(texts["trim"] + texts["noise"],
                                     len(trim.comparisons(vref, dict.fromkeys(trim.PASSES, 0.0))))
        couplings, measured, offsets = staircases(settings, folder, texts, trim.balance(couplings),
                                                  conversion)
    kelvin = settings["temp"] + 273.15
    noise = {mode: trim.comparison_noise(measured[f"{mode}_output_noise"],
                                         measured[f"{mode}_stored_noise"],
                                         measured[f"{mode}_gain"],
                                         measured["top_capacitance"], kelvin)
             for mode in trim.CAL_NODE}
    residue = 0.0
    if settle:
        found = spice.figures(texts["settle"]).get("settle_residue_lsb")
        if found is None:
            raise spice.SimulationError("the settle deck printed no settle_residue_lsb")
        residue = found
    values = parameters(couplings, offsets, noise, residue, vref)
    return {"couplings": couplings, "offsets": offsets, "noise": noise, "measured": measured,
            "residue_lsb": residue, "values": values}
