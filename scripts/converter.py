#!/usr/bin/env python3
"""Whole converter on transistors: calibration, then four DC conversions."""
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure
import spice

PERIOD_NS = 312.5
FIRST_EDGE_NS = 100.5
RELEASE_NS = 1117.0
CODES = (51, 358, 665, 972)
CONTROLS = (["trk", "rst", "az", "en"] + [f"d{bit}" for bit in range(9, -1, -1)] + ["dd"]
            + [f"trim{bit}" for bit in range(34, -1, -1)] + ["clk_cmp"])
RTL = ["rtl/cupcal_ctrl.sv", "benches/cosim/ctrl_cosim.sv"]
STALL_SECONDS = 120


def compile_controller(root, folder):
    sources = [os.path.join(root, path) for path in RTL]
    cosim = os.path.join(folder, "ctrl_cosim.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", cosim] + sources, check=True)
    timing = os.path.join(folder, "ctrl_timing.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", timing,
                    os.path.join(root, "benches/cosim/ctrl_timing_tb.sv")] + sources, check=True)
    return cosim, timing


def sample_instants(timing, stop_ns):
    result = subprocess.run(["vvp", "-n", timing, f"+first_edge_ns={FIRST_EDGE_NS}",
                             f"+period_ns={PERIOD_NS}", f"+high_ns={PERIOD_NS / 2}",
                             f"+release_ns={RELEASE_NS}", f"+stop_ns={stop_ns}"],
                            capture_output=True, text=True, check=True)
    return [float(line.split()[2]) for line in result.stdout.splitlines()
            if line.startswith("event sample")]


def input_schedule(samples, vref):
    """Piecewise-linear input that holds each level across its sample instant."""
    levels = [(code + 0.5) * vref / 1024 for code in CODES]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        step = samples[index - 1] + 2000.0
        points += [(step, levels[index - 1]), (step + 100.0, levels[index])]
    return levels, points


def deck(settings, cosim, points, stop_ns, window):
    vdd = settings["vdd"]
    pwl = " ".join(f"{t:.1f}n {v:.6f}" for t, v in points)
    digital = " ".join("x" + name for name in CONTROLS)
    analog = " ".join("a" + name for name in CONTROLS)
    lines = [
        f"cupcal converter at {settings['corner']}",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {settings['root']}/spice/core.spice",
        "",
        "* supplies and reference",
        f"vdd vdd 0 {vdd}",
        f"vdig vdig 0 {vdd}",
        f"vrefsource vref_source 0 {settings['vref']}",
        "rref vref_source vref 2",
        "cref vref 0 100n",
        "",
        "* input behind the source impedance",
        f"vinsource vin_source 0 pwl({pwl})",
        "rin vin_source vin 100",
        "",
        "* clock and reset",
        f"vclk clk 0 pulse(0 {vdd} {FIRST_EDGE_NS - 0.5}n 1n 1n {PERIOD_NS / 2 - 1}n {PERIOD_NS}n)",
        f"vrstn rstn 0 pwl(0 0 {RELEASE_NS - 0.5}n 0 {RELEASE_NS + 0.5}n {vdd})",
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
    ports = " ".join(["vin", "vref"] + CONTROLS[:-1] + ["clk_cmp", "cmp", "vdd", "0"])
    lines += [
        "",
        f"xcore {ports} core",
        "",
        ".control",
        "set num_threads=1",
        "save vin vref cmp i(vdd)",
        f"tran 2n {stop_ns:.1f}n",
        f"meas tran idd_average avg i(vdd) from={window[0]:.1f}n to={window[1]:.1f}n",
        "let idd_analog_ua = -1e6 * idd_average",
        "print idd_analog_ua",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    started = time.process_time()
    try:
        settings = spice.environment()
        folder = settings["dir"]
        cosim, timing = compile_controller(settings["root"], folder)
        samples = sample_instants(timing, 100000.0)
        if len(samples) < len(CODES):
            spice.fail(f"controller took only {len(samples)} samples in 100 us")
        levels, points = input_schedule(samples, settings["vref"])
        # fourth code loads at r0 of the fifth frame, twelve cycles after its sample
        stop_ns = samples[len(CODES) - 1] + 13 * PERIOD_NS + 200.0
        window = (samples[0] - 4 * PERIOD_NS, samples[len(CODES) - 1] + 12 * PERIOD_NS)
        deck_path = os.path.join(folder, "converter.cir")
        with open(deck_path, "w") as handle:
            handle.write(deck(settings, cosim, points, stop_ns, window))
        text = spice.run(deck_path, os.path.join(folder, "converter.log"), timeout=3000,
                         stall=STALL_SECONDS)
    except (spice.SimulationError, subprocess.CalledProcessError) as error:
        spice.fail(str(error))

    events = measure.controller_events(text)
    codes = [code for code, _ in events["code"]]
    if len(codes) < len(CODES):
        spice.fail(f"only {len(codes)} codes came out of the transistor run")
    ideal = [measure.ideal_code(level, settings["vref"]) for level in levels]
    for index, (code, target) in enumerate(zip(codes, ideal)):
        print(f"code_{index + 1} = {code}")
        print(f"ideal_{index + 1} = {target}")
    print(f"code_error_lsb = {measure.worst_code_error(codes[:len(CODES)], ideal)}")
    current = spice.figures(text).get("idd_analog_ua")
    if current is None:
        spice.fail("the supply current was not measured")
    print(f"idd_analog_ua = {current:.2f}")
    for capacitor, word in zip(range(9, 4, -1), events["trim"]):
        print(f"trim_c{capacitor} = {word}")
    print(f"cpu_s = {time.process_time() - started + measure.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
