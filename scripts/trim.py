#!/usr/bin/env python3
"""Trim search on one sample: couplings and comparator from the cells, search from the rtl."""
import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure
import spice

PERIOD_NS = 312.5
COMPARISON_NS = 5 * PERIOD_NS
WARMUP = 1
COARSE_STEPS = 10
FINE_STEPS = 10
SPAN_LSB = 1.5
BOLTZMANN = 1.380649e-23

CAL_NODE = {"calibration": "vdd", "conversion": "0"}
MODEL_SOURCES = ["benches/cosim/model_tb.sv", "model/cupcal_model.sv", "rtl/cupcal_ctrl.sv"]
PREAMP_FIGURES = ("gain", "output_noise", "stored_noise")

BITS = [f"b{bit}" for bit in range(9, -1, -1)] + ["bd"]
HALF = "bh"
TRIMS = [f"t{bit}_{element}" for bit in range(9, 4, -1) for element in range(6, -1, -1)]
COUPLED = BITS + [HALF] + TRIMS
LOWER = ["b4", "b3", "b2", "b1", "b0", "bd"]
UPPER_OF_C5 = ["b5", "t5_6"]
PASSES = ("first", "second")


def coarse_step_lsb():
    return 2 * SPAN_LSB / (COARSE_STEPS - 1)


def staircase(span_lsb=SPAN_LSB, steps=COARSE_STEPS):
    """Lower-group overdrive for each comparison, as a fraction of vref."""
    return [(-span_lsb + 2 * span_lsb * index / (steps - 1)) / 32 for index in range(steps)]


def comparisons(vref, centres, span_lsb=SPAN_LSB, steps=COARSE_STEPS):
    """Plate levels in phases a and b: warm-up, then each pass over its staircase.

    centres, a fraction of vref for each pass, moves its staircase onto the
    lower group's level at which c5 balances it, or onto the trip that a
    coarser staircase found.
    """
    runs = [("warmup", 0.0)] * WARMUP
    for kind in PASSES:
        if kind in centres:
            runs += [(kind, (centres[kind] + delta) * vref) for delta in staircase(span_lsb, steps)]
    return runs


def fine_comparisons(vref, trips):
    """A fine staircase for each pass across one coarse step either side of its trip."""
    return comparisons(vref, trips, coarse_step_lsb(), FINE_STEPS)


def balance(couplings):
    """Lower-group overdrive, as a fraction of vref, at which c5 and the lower group balance."""
    c5 = sum(couplings[net] for net in UPPER_OF_C5)
    lower = sum(couplings[net] for net in LOWER)
    if not lower > 0:
        raise ValueError(f"lower group coupling {lower} is not positive")
    return (c5 - lower) / lower


def plate_levels(kind, delta, vref):
    """Levels of c5 (with its mid-scale trim) and of the lower group in phases a and b."""
    if kind == "second":
        return {"c5": (0.0, vref), "lower": (vref + delta, 0.0)}
    return {"c5": (vref, 0.0), "lower": (0.0, vref + delta)}


def pwl(points):
    return "pwl(" + " ".join(f"{time_ns:.3f}n {value:.6f}" for time_ns, value in points) + ")"


def edges(level_pairs, settle=1.0):
    """Piecewise-linear points for levels that change at given instants with 1 ns edges."""
    points = [(0.0, level_pairs[0][1])]
    for instant, level in level_pairs[1:]:
        points += [(instant, points[-1][1]), (instant + settle, level)]
    return points


def deck(settings, runs, mode="calibration"):
    """Staircase of comparisons. In calibration rst falls before az; in
    conversion the preamp runs with cal low and az falls first, as at f3 and r4."""
    vdd, vref = settings["vdd"], settings["vref"]
    start = 50.0
    calibrating = mode == "calibration"
    rst_fall, az_fall = (0.5, 2.0) if calibrating else (2.0, 1.5)
    control = {"rst": [(0, vdd)], "az": [(0, vdd)], "cal": [(0, vdd if calibrating else 0.0)],
               "clk_cmp": [(0, 0.0)]}
    plates = {"c5": [(0, 0.0)], "lower": [(0, 0.0)]}
    reads = []
    for index, (kind, delta) in enumerate(runs):
        base = start + index * COMPARISON_NS
        levels = plate_levels(kind, delta, vref)
        for group in plates:
            plates[group] += [(base, levels[group][0]), (base + 3 * PERIOD_NS, levels[group][1])]
        control["rst"] += [(base, vdd), (base + rst_fall * PERIOD_NS, 0.0)]
        control["az"] += [(base, vdd), (base + az_fall * PERIOD_NS, 0.0)]
        control["clk_cmp"] += [(base, 0.0), (base + 4.5 * PERIOD_NS, vdd)]
        reads.append(base + COMPARISON_NS - 5.0)
    stop = start + len(runs) * COMPARISON_NS + 10.0

    lines = [
        f"cupcal trim search at {settings['corner']} seed {settings['seed']}",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        "",
        "* supplies",
        f"vdd vdd 0 {vdd}",
        f"vrefsource vref_source 0 {vref}",
        "rref vref_source vref 2",
        "cref vref 0 100n",
        "",
        "* array and comparator",
        "xdac top " + " ".join(BITS + [HALF, "bm"] + TRIMS) + " 0 cdac",
        # bm floats for the coupling of the half-step element, as it does
        # while bh is high, and sits at vss in the transient, as in conversion
        "rbm bm 0 1e12",
        "xbias ibias vdd 0 bias",
        "xpre top vref rst az cal outp outn ibias vdd 0 preamp",
        "xlatch outn outp clk_cmp cmp vdd 0 latch",
        "itop 0 top dc 0 ac 0",
        # at the default 1e-3 the latch decided a preamp output of -3.2 mV as
        # positive and one of -1.1 mV as negative (ss_cold, seed 3, C3 short);
        # 1e-5 gives the same trips as 1e-4
        ".options reltol=1e-4",
        "",
        "* controls through kit buffers",
    ]
    for name, changes in control.items():
        lines.append(f"vsource_{name} source_{name} 0 {pwl(edges(changes))}")
        lines.append(f"xbuf_{name} source_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += ["", "* plates driven by the bench"]
    for net in COUPLED:
        if net in UPPER_OF_C5:
            wave = pwl(edges(plates["c5"]))
        elif net in LOWER:
            wave = pwl(edges(plates["lower"]))
        else:
            wave = "dc 0"
        lines.append(f"vplate_{net} {net} 0 {wave} ac 0")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "foreach net " + " ".join(COUPLED),
        "  alter vplate_$net acmag=1",
        "  ac lin 1 1g 1g",
        "  let ratio = real(v(top))",
        "  echo \"coupling $net $&ratio\"",
        "  alter vplate_$net acmag=0",
        "end",
        "alter itop acmag=1",
        "ac lin 1 1g 1g",
        "let capacitance = 1 / (2 * pi * 1e9 * abs(v(top)))",
        "echo \"top_capacitance $&capacitance\"",
        "alter itop acmag=0",
        # A 5 ns print step gave the same preamp output at every fire to 1 uV at tt
        # and took 1.5 times the CPU, so the step is capped at 20 ns instead.
        "save cmp",
        f"tran 20n {stop:.1f}n",
    ]
    for index, instant in enumerate(reads):
        lines.append(f"meas tran decision_{index} find v(cmp) at={instant:.3f}n")
        lines.append(f"echo \"decision {index} $&decision_{index}\"")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(settings):
    """The preamp alone with its input on a source, clamps open and closed, in both modes."""
    vdd, vref = settings["vdd"], settings["vref"]
    lines = [
        f"cupcal trim search noise at {settings['corner']} seed {settings['seed']}",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f"vdd vdd 0 {vdd}",
        f"vrefsource vref_source 0 {vref}",
        "rref vref_source vref 2",
        "cref vref 0 100n",
        f"vnoise noise_top 0 dc {vref} ac 1",
        "xnoise_bias noise_ibias vdd 0 bias",
    ]
    for mode, cal in CAL_NODE.items():
        for state, az in (("open", "0"), ("closed", "vdd")):
            name = f"{mode}_{state}"
            lines += [
                f"xnoise_{name} noise_top vref 0 {az} {cal} {name}_outp {name}_outn"
                " noise_ibias vdd 0 preamp",
                f"xnoise_{name}_latch {name}_outn {name}_outp 0 {name}_cmp vdd 0 latch",
                # The held reference sits at vref as sampled and is quiet while
                # the preamp amplifies. The short gives it that operating point.
                f"rheld_{name} vref xnoise_{name}.vref_held 1e-3",
            ]
    # rst high on a preamp of its own: the hold switch's kT/C on the held reference
    lines += [
        "xnoise_sample vref vref vdd 0 0 sample_outp sample_outn noise_ibias vdd 0 preamp",
        ".control",
        "set num_threads=1",
        "option klu=0",
        "noise v(xnoise_sample.vref_held) vnoise dec 20 50k 10g 1",
        "set held = $&onoise_total",
        "echo \"held_noise $held\"",
    ]
    # gain at 100 kHz, well below the band-limited pole and above the coupling high-pass
    for mode in CAL_NODE:
        lines += [
            "ac lin 1 100k 100k",
            f"let gain = abs(v({mode}_open_outp, {mode}_open_outn))",
            f"echo \"{mode}_gain $&gain\"",
            "set gain = $&gain",
            f"noise v({mode}_open_outp, {mode}_open_outn) vnoise dec 20 50k 10g 1",
            f"echo \"{mode}_output_noise $&onoise_total\"",
            f"noise v({mode}_closed_outp, {mode}_closed_outn) vnoise dec 20 50k 10g 1",
        ]
        # In conversion az falls before rst, so the held reference's sample stays
        # in every decision and is stored with the clamps' noise. In calibration
        # rst falls first and the clamps store it with the offset.
        held = "$gain * $held" if mode == "conversion" else "0"
        lines += [
            f"let stored = sqrt(onoise_total^2 + ({held})^2)",
            f"echo \"{mode}_stored_noise $&stored\"",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparison_noise(output_noise, stored_noise, gain, top_capacitance, kelvin):
    """Input-referred rms of one two-phase comparison.

    The amplifying preamp counts in both phases, what the clamps leave on the
    couplers once and the plates' kT/C on the top once.
    """
    if gain <= 0 or top_capacitance <= 0:
        raise ValueError(f"preamp gain {gain} or top capacitance {top_capacitance} not positive")
    return math.sqrt((2 * output_noise ** 2 + stored_noise ** 2) / gain ** 2
                     + BOLTZMANN * kelvin / top_capacitance)


def parse(text, expected_reads):
    """Couplings, decisions and preamp figures echoed by the two decks."""
    couplings, decisions = {}, {}
    names = [f"{mode}_{figure}" for mode in CAL_NODE for figure in PREAMP_FIGURES]
    measured = dict.fromkeys(names + ["top_capacitance", "held_noise"])
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "coupling":
            couplings[fields[1]] = float(fields[2])
        elif len(fields) == 3 and fields[0] == "decision":
            decisions[int(fields[1])] = float(fields[2])
        elif len(fields) == 2 and fields[0] in measured:
            measured[fields[0]] = float(fields[1])
    if len(couplings) != len(COUPLED):
        raise spice.SimulationError(f"{len(couplings)} couplings measured of {len(COUPLED)}")
    if sorted(decisions) != list(range(expected_reads)):
        raise spice.SimulationError(f"{len(decisions)} decisions read of {expected_reads}")
    missing = [name for name, value in measured.items() if value is None]
    if missing:
        raise spice.SimulationError("not measured: " + ", ".join(missing))
    return couplings, [decisions[index] for index in range(expected_reads)], measured


def true_step(couplings, kind, delta, vref):
    levels = plate_levels(kind, delta, vref)
    c5 = sum(couplings[net] for net in UPPER_OF_C5)
    lower = sum(couplings[net] for net in LOWER)
    return (c5 * (levels["c5"][1] - levels["c5"][0])
            + lower * (levels["lower"][1] - levels["lower"][0]))


def pass_offset(couplings, runs, decisions, kind, vdd, vref):
    pairs = sorted((true_step(couplings, run_kind, delta, vref), decision)
                   for (run_kind, delta), decision in zip(runs, decisions) if run_kind == kind)
    steps = [step for step, _ in pairs]
    levels = [1 if decision > vdd / 2 else 0 for _, decision in pairs]
    return measure.trip_offset(steps, levels)


def trip_level(couplings, runs, decisions, kind, vdd, vref):
    """Lower-group overdrive, as a fraction of vref, at which the pass trips."""
    trip = -pass_offset(couplings, runs, decisions, kind, vdd, vref)
    at_zero = true_step(couplings, kind, 0.0, vref)
    return (trip - at_zero) / (true_step(couplings, kind, vref, vref) - at_zero)


def run_model(settings, folder, params_path, mode, extra=()):
    """The controller rtl on the real-number model in Icarus; returns its stdout."""
    root = settings["root"]
    compiled = os.path.join(folder, "model_tb.vvp")
    sources = [os.path.join(root, path) for path in MODEL_SOURCES]
    try:
        subprocess.run(["iverilog", "-g2012", "-o", compiled] + sources, check=True)
        result = subprocess.run(["vvp", "-n", compiled, f"+params={params_path}", f"+mode={mode}",
                                 f"+seed={settings['seed']}"] + list(extra),
                                capture_output=True, text=True, timeout=3600)
    except (subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        raise spice.SimulationError(f"the model did not run: {error}")
    if result.returncode != 0 or "error:" in result.stdout:
        raise spice.SimulationError("the model failed: " + result.stdout.strip()[-300:])
    return result.stdout


def trim_words(text):
    found = [line.split()[1:] for line in text.splitlines() if line.startswith("words ")]
    if len(found) != 1 or len(found[0]) != 5:
        raise spice.SimulationError("the model gave no trim words: " + text.strip()[-300:])
    return dict(zip(range(9, 4, -1), (int(word) for word in found[0])))


def main():
    import model_params

    started = time.process_time()
    try:
        settings = spice.environment()
        folder, vref = settings["dir"], settings["vref"]
        extracted = model_params.extract(settings, folder, conversion=False, settle=False)
        params_path = os.path.join(folder, "model_params.txt")
        model_params.write(extracted["values"], params_path)
        words = trim_words(run_model(settings, folder, params_path, "calibrate"))
    except (spice.SimulationError, ValueError, OSError) as error:
        spice.fail(str(error))

    couplings, measured, noise = extracted["couplings"], extracted["measured"], extracted["noise"]
    array = measure.Array(couplings)
    mid = {bit: measure.MID_WORD for bit in measure.CALIBRATED}
    lsb_volts = array.lsb * vref
    print(f"msb_error_lsb = {measure.msb_error_lsb(array, words):.4f}")
    print(f"msb_error_raw_lsb = {measure.msb_error_lsb(array, mid):.4f}")
    print(f"range_lsb = {measure.range_lsb(array, words):.4f}")
    print(f"step_lsb = {measure.step_lsb(array):.4f}")
    print(f"half_step_lsb = {couplings[HALF] / array.lsb:.4f}")
    for bit in range(9, 4, -1):
        print(f"trim_c{bit} = {words[bit]}")
    print(f"offset_1_lsb = {extracted['offsets']['first'] / lsb_volts:.4f}")
    print(f"offset_2_lsb = {extracted['offsets']['second'] / lsb_volts:.4f}")
    print(f"preamp_gain = {measured['calibration_gain']:.2f}")
    print(f"top_capacitance_pf = {measured['top_capacitance'] * 1e12:.3f}")
    # estimates from .noise, as ngspice devices are silent in transient. The
    # search sees noise_uv, taken with cal high.
    print(f"noise_uv = {noise['calibration'] * 1e6:.2f}")
    print(f"noise_conversion_uv = {noise['conversion'] * 1e6:.2f}")
    print(f"held_reference_uv = {measured['held_noise'] * 1e6:.2f}")
    print(f"cpu_s = {time.process_time() - started + measure.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
