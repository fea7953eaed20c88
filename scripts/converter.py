#!/usr/bin/env python3
"""Whole converter on transistors: calibration, then four DC conversions."""
import concurrent.futures
import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import controller_current
import devices
import measure
import model_params
import spice
import trim

PERIOD_NS = 312.5
FIRST_EDGE_NS = 100.5
RELEASE_NS = 1117.0
CODES = (51, 358, 665, 972)
CONTROLS = (["trk", "rst", "az", "cal", "en"] + [f"d{bit}" for bit in range(9, -1, -1)] + ["dd", "dh"]
            + [f"trim{bit}" for bit in range(34, -1, -1)] + ["clk_cmp"])
RTL = ["rtl/cupcal_ctrl.sv", "benches/cosim/ctrl_cosim.sv"]
STALL_SECONDS = 120
DUTY = 0.5
# at tt the controller's netlist runs the last frame, the first three set its state
CONTROLLER_FRAMES = 1
SINE_HZ = 99.9e3
SINE_AMPLITUDE = 0.499
STRESS_FROM_NS = FIRST_EDGE_NS + 2 * PERIOD_NS
STRESSED = {cell: None for cell in ("boot", "dacdrv", "trimsw", "halfdrv", "preamp", "latch", "bias")}
PLATES = [f"b{bit}" for bit in range(5)] + ["bd"]
METHODS = ("trap", "gear")
TRIMMED_PLATES = [f"b{bit}" for bit in range(5, 10)]


def options():
    """Settings of the recorded runs, from the environment; the defaults are the signoff run's."""
    codes = os.environ.get("CUPCAL_CODES", "")
    chosen = {
        "codes": tuple(int(code) for code in codes.split(",")) if codes else CODES,
        "duty": float(os.environ.get("CUPCAL_DUTY", DUTY)),
        "ramp_ns": 1000.0 * float(os.environ.get("CUPCAL_RAMP_US", "0")),
        "release_v": float(os.environ.get("CUPCAL_RELEASE_V", "0")),
        "sine_count": int(os.environ.get("CUPCAL_SINE_COUNT", "0")),
        "method": os.environ.get("CUPCAL_METHOD", "trap"),
    }
    if chosen["method"] not in METHODS:
        raise ValueError(f"integration method '{chosen['method']}' is neither trap nor gear")
    if not 0.45 <= chosen["duty"] <= 0.55:
        raise ValueError(f"clock duty {chosen['duty']} outside 45 to 55 %")
    if any(not 0 <= code < 1024 for code in chosen["codes"]):
        raise ValueError(f"codes {chosen['codes']} outside 0 to 1023")
    if chosen["sine_count"] < 0:
        raise ValueError(f"sine count {chosen['sine_count']} is negative")
    return chosen


def release_ns(vdd, ramp_ns, release_v):
    """rst_n rises RELEASE_NS after a DC start, or when a ramping vdd reaches release_v."""
    if ramp_ns <= 0:
        return RELEASE_NS
    if not 0 < release_v <= vdd:
        raise ValueError(f"release at {release_v} V on a ramp to {vdd} V")
    return ramp_ns * release_v / vdd


def compile_controller(root, folder, defines=()):
    sources = [os.path.join(root, path) for path in RTL]
    flags = [f"-D{name}" for name in defines]
    cosim = os.path.join(folder, "ctrl_cosim.vvp")
    subprocess.run(["iverilog", "-g2012"] + flags + ["-o", cosim] + sources, check=True)
    timing = os.path.join(folder, "ctrl_timing.vvp")
    subprocess.run(["iverilog", "-g2012"] + flags + ["-o", timing,
                    os.path.join(root, "benches/cosim/ctrl_timing_tb.sv")] + sources, check=True)
    return cosim, timing


def frame_events(timing, stop_ns, duty=DUTY, release=RELEASE_NS):
    """Sample instants and track falls of the controller for the bench's clock."""
    result = subprocess.run(["vvp", "-n", timing, f"+first_edge_ns={FIRST_EDGE_NS}",
                             f"+period_ns={PERIOD_NS}", f"+high_ns={PERIOD_NS * duty}",
                             f"+release_ns={release}", f"+stop_ns={stop_ns}"],
                            capture_output=True, text=True, check=True)
    events = {"sample": [], "track_fall": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "event" and fields[1] in events:
            events[fields[1]].append(float(fields[2]))
    return events


def sine_schedule(samples, vref, step_ns=50.0):
    """Full-scale sine from two frames before the first sample, and its level at each sample."""
    start = samples[0] - 10000.0

    def level(instant):
        phase = 2 * math.pi * SINE_HZ * max(instant - start, 0.0) * 1e-9
        return vref / 2 + SINE_AMPLITUDE * vref * math.sin(phase)

    stop = samples[-1] + 2000.0
    points = [(0.0, level(0.0))]
    instant = start
    while instant <= stop:
        points.append((instant, level(instant)))
        instant += step_ns
    return [level(sample) for sample in samples], points


def input_schedule(samples, vref, codes=CODES):
    """Piecewise-linear input that holds each level across its sample instant."""
    levels = [(code + 0.5) * vref / 1024 for code in codes]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        step = samples[index - 1] + 2000.0
        points += [(step, levels[index - 1]), (step + 100.0, levels[index])]
    return levels, points


def deck(settings, cosim, points, stop_ns, window, saved=(), duty=DUTY, ramp_ns=0.0,
         release=RELEASE_NS, method="trap"):
    vdd, vref = settings["vdd"], settings["vref"]
    high_ns = PERIOD_NS * duty
    if ramp_ns > 0:
        supply = f"pwl(0 0 {ramp_ns:.1f}n {vdd})"
        reference = f"pwl(0 0 {ramp_ns * vref / vdd:.1f}n {vref})"
    else:
        supply, reference = f"{vdd}", f"{vref}"
    pwl = " ".join(f"{t:.1f}n {v:.6f}" for t, v in points)
    # from a dc start rst_n falls at 1 ns, so that the controller's reset
    # reaches its outputs at once rather than at the first clock edge
    reset_start = "0 0" if ramp_ns > 0 else f"0 {vdd} 0.5n {vdd} 1.5n 0"
    digital = " ".join("x" + name for name in CONTROLS)
    analog = " ".join("a" + name for name in CONTROLS)
    lines = [
        f"cupcal converter at {settings['corner']}",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {settings['root']}/spice/core.spice",
        "",
        "* supplies and reference",
        f"vdd vdd 0 {supply}",
        f"vdig vdig 0 {supply}",
        f"vrefsource vref_source 0 {reference}",
        "rref vref_source vref 2",
        "cref vref 0 100n",
        "",
        "* input behind the source impedance",
        f"vinsource vin_source 0 pwl({pwl})",
        "rin vin_source vin 100",
        "",
        "* clock and reset",
        f"vclk clk 0 pulse(0 {vdd} {FIRST_EDGE_NS - 0.5}n 1n 1n {high_ns - 1}n {PERIOD_NS}n)",
        f"vrstn rstn 0 pwl({reset_start} {release - 0.5:.1f}n 0 {release + 0.5:.1f}n {vdd})",
        "",
        "* controller rtl",
        "abridgein [clk rstn cmp] [xclk xrstn xcmp] bridgein",
        f".model bridgein adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f"acontroller [xclk xrstn xcmp] [{digital}] controller",
        # ngspice lowercases the model line, so the compiled controller is
        # named relative to the run folder, where ngspice starts
        f".model controller d_cosim simulation=\"ivlng\" sim_args=[\"./{os.path.basename(cosim)}\"]",
        f"abridgeout [{digital}] [{analog}] bridgeout",
        f".model bridgeout dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)",
        "",
        "* kit buffers between controller and core",
    ]
    for name in CONTROLS:
        lines.append(f"xbuf_{name} a{name} 0 0 vdig vdig {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        f"xcore {' '.join(core_nets())} core",
        "",
        # klu is about a tenth faster here, and the deck runs no .noise
        ".options klu",
        f".options method={method}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save vin vref cmp i(vdd) i(vrefsource) i(vinsource) i(vdig) " + " ".join(saved),
        f"tran 10n {stop_ns:.1f}n",
        "write waves.raw",
        f"meas tran idd_average avg i(vdd) from={window[0]:.1f}n to={window[1]:.1f}n",
        f"meas tran iref_average avg i(vrefsource) from={window[0]:.1f}n to={window[1]:.1f}n",
        f"meas tran iin_average avg i(vinsource) from={window[0]:.1f}n to={window[1]:.1f}n",
        f"meas tran idig_average avg i(vdig) from={window[0]:.1f}n to={window[1]:.1f}n",
        "let idd_analog_ua = -1e6 * idd_average",
        "let iref_ua = -1e6 * iref_average",
        "let iin_ua = -1e6 * iin_average",
        "let ibuffers_ua = -1e6 * idig_average",
        "print idd_analog_ua iref_ua iin_ua ibuffers_ua",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def core_nets():
    return ["vin", "vref"] + CONTROLS[:-1] + ["clk_cmp", "cmp", "vdd", "0"]


def stressed_devices(settings):
    """The transistors whose terminal voltages the run must keep within rating."""
    with open(settings["netlist"]) as handle:
        netlist = handle.read()
    with open(os.path.join(settings["root"], "spice/core.spice")) as handle:
        core = handle.read()
    return devices.core_devices(netlist, core, core_nets(), STRESSED)


def saved_nodes(stressed):
    plates = [f"xcore.{net}" for net in PLATES + TRIMMED_PLATES]
    return sorted(set(devices.nodes(stressed)) | set(plates))


def report_stress(stressed, raw_path):
    """Print the largest device voltage and the lowest plates from reset on.

    The first two cycles are left out: the bench starts from a dc operating
    point with the controller's outputs unknown, and the reset that reaches
    them at 1 ns takes the top plate and every bottom plate to vref at once.
    """
    vectors = devices.after(devices.read_raw(raw_path), STRESS_FROM_NS * 1e-9)
    peak, name, pair = devices.worst_device(stressed, vectors)
    plate, plate_net = devices.lowest(vectors, [f"xcore.{net}" for net in PLATES])
    trimmed, trimmed_net = devices.lowest(vectors, [f"xcore.{net}" for net in TRIMMED_PLATES])
    print(f"device_peak_v = {peak:.3f}")
    print(f"plate_min_v = {plate:.3f}")
    print(f"trimmed_plate_min_v = {trimmed:.3f}")
    print(f"worst device {name} v{pair}, lowest plates {plate_net} and {trimmed_net}")
    for cell, (cell_peak, cell_name, cell_pair) in devices.worst_by_cell(stressed, vectors).items():
        print(f"worst in {cell}: {cell_peak:.3f} V, {cell_name} v{cell_pair}")


def decision_strings(codes):
    """A SAR frame's decisions are its code's bits, b9 first."""
    return [format(code, "010b") for code in codes]


def model_run(settings, folder, levels):
    """Codes of the real-number model at the same levels, with this corner's and seed's parameters."""
    extracted = model_params.extract(settings, folder)
    params_path = os.path.join(folder, "model_params.txt")
    model_params.write(extracted["values"], params_path)
    inputs_path = os.path.join(folder, "model_inputs.txt")
    with open(inputs_path, "w") as handle:
        handle.writelines(f"{level / settings['vref']:.9f}\n" for level in levels)
    codes_path = os.path.join(folder, "model_codes.txt")
    text = trim.run_model(settings, folder, params_path, "dc", [f"+inputs={inputs_path}",
                                                                 f"+codes={codes_path}"])
    with open(codes_path) as handle:
        codes = [int(line) for line in handle if line.strip()]
    if len(codes) != len(levels):
        raise spice.SimulationError(f"the model gave {len(codes)} codes for {len(levels)} levels")
    return codes, trim.trim_words(text)


def main():
    started = time.process_time()
    try:
        settings = spice.environment()
        folder = settings["dir"]
        chosen = options()
        codes_wanted = chosen["codes"]
        if chosen["sine_count"]:
            codes_wanted = [0] * chosen["sine_count"]
        release = release_ns(settings["vdd"], chosen["ramp_ns"], chosen["release_v"])
        cosim, timing = compile_controller(settings["root"], folder)
        horizon = 200000.0 + 16 * PERIOD_NS * len(codes_wanted)
        samples = frame_events(timing, horizon, chosen["duty"], release)["sample"]
        if len(samples) < len(codes_wanted):
            spice.fail(f"controller took only {len(samples)} samples in {horizon / 1000:.0f} us")
        stressed = stressed_devices(settings)
        if chosen["sine_count"]:
            levels, points = sine_schedule(samples[:chosen["sine_count"]], settings["vref"])
        else:
            levels, points = input_schedule(samples, settings["vref"], codes_wanted)
        # the last code loads at r0 of the next frame, twelve cycles after its sample
        last = samples[len(codes_wanted) - 1]
        stop_ns = last + 13 * PERIOD_NS + 200.0
        window = (samples[0] - 4 * PERIOD_NS, last + 12 * PERIOD_NS)
        deck_path = os.path.join(folder, "converter.cir")
        with open(deck_path, "w") as handle:
            handle.write(deck(settings, cosim, points, stop_ns, window, saved_nodes(stressed),
                              chosen["duty"], chosen["ramp_ns"], release, chosen["method"]))
        print(f"integration method: {chosen['method']}")

        text = spice.run(deck_path, os.path.join(folder, "converter.log"),
                         timeout=3000 + 60 * len(codes_wanted), stall=STALL_SECONDS)
    except (spice.SimulationError, subprocess.CalledProcessError, ValueError, OSError) as error:
        spice.fail(str(error))

    events = measure.controller_events(text)
    codes = [code for code, _ in events["code"]]
    if len(codes) < len(codes_wanted):
        spice.fail(f"only {len(codes)} codes came out of the transistor run")
    ideal = [measure.ideal_code(level, settings["vref"]) for level in levels]
    for index, (code, target) in enumerate(zip(codes, ideal)):
        print(f"code_{index + 1} = {code}")
        print(f"ideal_{index + 1} = {target}")
    print(f"code_error_lsb = {measure.worst_code_error(codes[:len(codes_wanted)], ideal)}")
    # at tt the controller's netlist runs while the model's decks do
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    controller = None
    if settings["corner"] == "tt" and not chosen["sine_count"]:
        controller = pool.submit(controller_current.controller_current, settings["header"],
                                 events["trim"], decision_strings(codes[:len(codes_wanted)]),
                                 os.path.join(folder, "controller"), settings["vdd"],
                                 frames=CONTROLLER_FRAMES)
    try:
        model_codes, model_words = model_run(settings, folder, levels)
    except (spice.SimulationError, ValueError, OSError) as error:
        spice.fail(str(error))
    for index, code in enumerate(model_codes):
        print(f"model_code_{index + 1} = {code}")
    for bit in range(9, 4, -1):
        print(f"model_trim_c{bit} = {model_words[bit]}")
    print(f"model_error_lsb = {measure.worst_code_error(model_codes, codes[:len(codes_wanted)])}")
    if chosen["sine_count"]:
        differences = [model - code for model, code in zip(model_codes, codes)]
        print(f"model_rms_difference_lsb = {math.sqrt(sum(d * d for d in differences) / len(differences)):.3f}")
        print(f"model_mean_difference_lsb = {sum(differences) / len(differences):.3f}")
    found = spice.figures(text)
    current = found.get("idd_analog_ua")
    if current is None:
        spice.fail("the supply current was not measured")
    print(f"idd_analog_ua = {current:.2f}")
    for name in ("iref_ua", "iin_ua", "ibuffers_ua"):
        if name not in found:
            spice.fail(f"{name} was not measured")
        print(f"{name} = {found[name]:.3f}")
    if controller is not None:
        try:
            logic = controller.result()
        except (spice.SimulationError, subprocess.CalledProcessError, ValueError, OSError) as error:
            spice.fail(f"the controller's netlist: {error}")
        print(f"idd_ctrl_ua = {logic['idd_ctrl_ua']:.3f}")
        print(f"ctrl_cpu_s = {logic['ctrl_cpu_s']:.1f}")
        print(f"idd_ua = {current + found['ibuffers_ua'] + logic['idd_ctrl_ua']:.2f}")
    for capacitor, word in zip(range(9, 4, -1), events["trim"]):
        print(f"trim_c{capacitor} = {word}")
    try:
        report_stress(stressed, os.path.join(folder, "waves.raw"))
    except (ValueError, OSError) as error:
        spice.fail(str(error))
    pool.shutdown()
    print(f"cpu_s = {time.process_time() - started + measure.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
