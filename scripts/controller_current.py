#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices
import spice

TOP = "cupcal_ctrl"
RTL = "rtl/cupcal_ctrl.sv"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELLS = KIT + "/spice/sky130_fd_sc_hd.spice"
LOAD = "sky130_fd_sc_hd__buf_2"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_4"

PERIOD_NS = 312.5
FIRST_EDGE_NS = 100.5
RELEASE_NS = 1117.0
EDGE_NS = 1.0
FIRE_DELAY_NS = 5.0
MARGIN_NS = 10.0
FRAME_CYCLES = 16
FIRST_FIRE_CYCLE = 6
DECISION_BITS = 10
WORD_COUNT = 5
TRIM_BITS = 7
CALIBRATION_CYCLES = 16 + 5 * 70
FRAMES = 2
# without the hspice compatibility mode ngspice takes minutes to parse the
# kit's binned transistor models for thousands of instances
SIMULATOR = ("ngspice", "-b", "-D", "ngbehavior=hsa")
STALL_SECONDS = 120
TIMEOUT_SECONDS = 3600

POWER_PINS = {"vpwr": "vpwr", "vpb": "vpwr", "vgnd": "vgnd", "vnb": "vgnd"}
CONSTANTS = {"0": "vgnd", "1": "vpwr"}

# the node of each latch loop that follows the stored bit, read from the
# kit's transistor netlists. One node a latch is set, because ngspice clears
# the matrix row of every .ic node at every operating point iteration, and with
# both nodes of every latch set the operating point took 290 CPU seconds.
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": {"master": "a_761_289#", "slave": "a_1108_47#"},
    "sky130_fd_sc_hd__dfrtn_1": {"master": "a_761_289#", "slave": "a_1108_47#"},
    "sky130_fd_sc_hd__dfstp_1": {"master": "a_652_21#", "slave": "a_1032_413#"},
}

SEQUENTIAL = ("df", "dlx", "dlr", "dlclkp", "sdf", "sdlclkp", "edf")
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2


class Flop:
    def __init__(self, instance, cell, names):
        self.instance = instance
        self.cell = cell
        self.names = names


def parse_words(text):
    """Trim words of C9 down to C5."""
    try:
        words = [int(field) for field in text.split(",")]
    except ValueError:
        raise ValueError(f"trim words '{text}' are not integers")
    return check_words(words)


def check_words(words):
    if len(words) != WORD_COUNT:
        raise ValueError(f"{len(words)} trim words given, {WORD_COUNT} needed")
    if any(not 0 <= word < 2 ** TRIM_BITS for word in words):
        raise ValueError(f"trim words {words} outside 0 to {2 ** TRIM_BITS - 1}")
    return words


def parse_decisions(text):
    """Comparator decisions of each frame, b9 first."""
    return check_decisions([field.strip() for field in text.split(",")])


def check_decisions(frames):
    for frame in frames:
        if len(frame) != DECISION_BITS or set(frame) - {"0", "1"}:
            raise ValueError(f"decisions '{frame}' are not {DECISION_BITS} binary digits")
    return frames


def header_vdd(text):
    for line in text.splitlines():
        match = re.match(r"^\s*\.param\s+vdd\s*=\s*(" + spice.NUMBER + r")\s*$", line, re.I)
        if match:
            return float(match.group(1))
    raise ValueError("the header sets no vdd parameter")


# kit and Liberty

def kit_cells(text, names):
    """Pins and text of the named .subckt blocks of the kit's netlist."""
    found = {}
    current = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1] if fields[1] in names else None
            if current:
                found[current] = {"pins": [pin.lower() for pin in fields[2:]], "lines": []}
        if current:
            found[current]["lines"].append(line)
            if fields and fields[0].lower() == ".ends":
                current = None
    missing = sorted(set(names) - set(found))
    if missing:
        raise ValueError("no kit subcircuit for " + " ".join(missing))
    for name in names:
        if found[name]["lines"][-1].split()[0].lower() != ".ends":
            raise ValueError(f"subcircuit {name} has no .ends")
    return {name: {"pins": cell["pins"], "text": "\n".join(cell["lines"])}
            for name, cell in found.items()}


def wire_load(text):
    """Capacitance per length in farads and the fanout lengths of the default wire load."""
    unit = re.search(r'capacitive_load_unit\s*\(\s*(' + spice.NUMBER + r')\s*,\s*"?(\w+)"?\s*\)',
                     text)
    default = re.search(r'default_wire_load\s*:\s*"?([\w.]+)"?\s*;', text)
    if not unit or not default:
        raise ValueError("the Liberty has no capacitive load unit or default wire load")
    scales = {"pf": 1e-12, "ff": 1e-15}
    if unit.group(2).lower() not in scales:
        raise ValueError(f"capacitive load unit {unit.group(2)} not understood")
    name = re.escape(default.group(1))
    block = re.search(r'wire_load\s*\(\s*"?' + name + r'"?\s*\)\s*\{([^}]*)\}', text)
    if not block:
        raise ValueError(f"no wire load named {default.group(1)}")
    body = block.group(1)
    capacitance = re.search(r"\bcapacitance\s*:\s*(" + spice.NUMBER + r")\s*;", body)
    slope = re.search(r"\bslope\s*:\s*(" + spice.NUMBER + r")\s*;", body)
    lengths = {int(fanout): float(length) for fanout, length in re.findall(
        r"fanout_length\s*\(\s*(\d+)\s*,\s*(" + spice.NUMBER + r")\s*\)", body)}
    if not capacitance or not slope or not lengths:
        raise ValueError(f"wire load {default.group(1)} is incomplete")
    per_length = float(capacitance.group(1)) * float(unit.group(1)) * scales[unit.group(2).lower()]
    return {"per_length": per_length, "slope": float(slope.group(1)), "lengths": lengths}


def wire_capacitance(model, fanout):
    """Wire capacitance of a net by its fanout, extrapolated past the table by the slope."""
    if fanout < 1:
        return 0.0
    lengths = model["lengths"]
    largest = max(lengths)
    if fanout in lengths:
        length = lengths[fanout]
    elif fanout > largest:
        length = lengths[largest] + model["slope"] * (fanout - largest)
    else:
        raise ValueError(f"no wire length for fanout {fanout}")
    return model["per_length"] * length


# synthesised netlist

def synthesise(root, pdk_root, folder):
    liberty = os.path.join(pdk_root, LIBERTY)
    netlist = os.path.join(folder, "ctrl.json")
    # fsm recoding is left out so that every flop keeps the rtl's register encoding
    script = (f"read_liberty -lib {liberty}; read_slang {os.path.join(root, RTL)}; "
              f"synth -top {TOP} -flatten -nofsm; "
              f"dfflibmap -liberty {liberty} -dont_use *lpflow*; "
              f"abc -liberty {liberty} -dont_use *lpflow*; "
              f"opt_clean; check -assert; stat -liberty {liberty}; write_json {netlist}")
    log = os.path.join(folder, "yosys.log")
    tool(["yosys", "-q", "-l", log, "-p", script], os.path.join(folder, "yosys.stderr"))
    return netlist


def tool(command, log):
    """Run a program with its output kept in a log; a non-zero exit fails."""
    result = subprocess.run(command, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def read_module(text):
    try:
        module = json.loads(text)["modules"][TOP]
    except (ValueError, KeyError, TypeError):
        module = {}
    if not all(key in module for key in ("ports", "cells", "netnames")):
        raise ValueError(f"no {TOP} module in the synthesised netlist")
    return module


def bit_name(port, width, index):
    return port if width == 1 else f"{port}{index}"


def port_nets(module):
    """Deck names of the module's port bits, inputs first, each bus from its top bit."""
    nets = {}
    order = []
    for direction in ("input", "output"):
        for port, entry in module["ports"].items():
            if entry["direction"] != direction:
                continue
            width = len(entry["bits"])
            for index in range(width - 1, -1, -1):
                bit = entry["bits"][index]
                name = bit_name(port, width, index)
                if not isinstance(bit, int):
                    raise ValueError(f"port bit {name} is tied to {bit}")
                if bit in nets:
                    raise ValueError(f"port bits {nets[bit]} and {name} share a net")
                nets[bit] = name
                order.append(name)
    return nets, order


def register_names(module):
    """(register, bit position from the least significant) for every named net bit."""
    names = {}
    for name, entry in module["netnames"].items():
        if entry.get("hide_name") or not IDENTIFIER.match(name):
            continue
        for position, bit in enumerate(entry["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, []).append((name, position))
    return names


def spice_netlist(module, kit, load_model):
    """The module as a .subckt of kit cells with wire loads, and its flops by register."""
    nets, order = port_nets(module)
    names = register_names(module)
    outputs = {bit for port in module["ports"].values() if port["direction"] == "output"
               for bit in port["bits"]}

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise ValueError(f"cell pin tied to {bit}")
            return CONSTANTS[bit]
        return nets.get(bit, f"n{bit}")

    lines = [f".subckt {TOP} " + " ".join(order) + " vpwr vgnd"]
    fanout = {bit: 1 for bit in outputs}
    flops = []
    for number, (label, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in kit:
            raise ValueError(f"{label} is a {kind}, not a kit cell")
        instance = f"x{number}"
        connections = {pin.lower(): bits for pin, bits in cell["connections"].items()}
        directions = {pin.lower(): way for pin, way in cell.get("port_directions", {}).items()}
        pins = []
        for pin in kit[kind]["pins"]:
            if pin in POWER_PINS:
                pins.append(POWER_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise ValueError(f"{instance} pin {pin} has {len(bits)} bits")
                pins.append(net(bits[0]))
                if directions.get(pin) == "input" and isinstance(bits[0], int):
                    fanout[bits[0]] = fanout.get(bits[0], 0) + 1
            elif directions.get(pin, "output") == "output":
                pins.append(f"{instance}_{pin}")
            else:
                raise ValueError(f"input {pin} of {instance} is not connected")
        unknown = set(connections) - set(kit[kind]["pins"])
        if unknown:
            raise ValueError(f"{instance} connects pins {sorted(unknown)} that {kind} lacks")
        lines.append(f"{instance} {' '.join(pins)} {kind}")
        if kind in STORAGE:
            output = connections.get("q")
            if not output or not isinstance(output[0], int) or output[0] not in names:
                raise ValueError(f"flop {instance} drives no register")
            flops.append(Flop(instance, kind, names[output[0]]))
        elif kind.split("__")[-1].startswith(SEQUENTIAL):
            raise ValueError(f"{instance} is a {kind}, whose storage nodes are not known")

    for bit in sorted(fanout):
        capacitance = wire_capacitance(load_model, fanout[bit])
        if capacitance > 0:
            lines.append(f"cw_{net(bit)} {net(bit)} vgnd {capacitance:.4e}")
    lines.append(".ends")
    return "\n".join(lines) + "\n", order, flops


def register_bit(state, name, position):
    bits = state.get(name)
    if bits is None or position >= len(bits):
        return None
    value = bits[len(bits) - 1 - position]
    if value not in "01":
        raise ValueError(f"register {name} holds {bits} in the rtl run")
    return int(value)


def flop_value(flop, state):
    """The bit a flop holds in an rtl state; every register on its output must agree."""
    values = {register_bit(state, name, position) for name, position in flop.names}
    registers = ", ".join(f"{name}[{position}]" for name, position in flop.names)
    if None in values:
        raise ValueError(f"the rtl run gave no value for flop {flop.instance} ({registers})")
    if len(values) > 1:
        raise ValueError(f"the rtl registers on flop {flop.instance} disagree ({registers})")
    return values.pop()


def initial_conditions(flops, before, after, vdd, instance="xctrl"):
    """Node voltages of every flop: slaves hold the state before the first rising edge,
    masters the state after it, which for a flop clocked on falling edges is the same."""
    conditions = {}
    for flop in flops:
        held = {"slave": flop_value(flop, before), "master": flop_value(flop, after)}
        for stage, node in STORAGE[flop.cell].items():
            conditions[f"{instance}.{flop.instance}.{node}"] = vdd * held[stage]
    return conditions


def check_storage_nodes(kit):
    for cell, stages in STORAGE.items():
        if cell not in kit:
            continue
        text = kit[cell]["text"]
        for node in stages.values():
            if not re.search(r"(^|\s)" + re.escape(node) + r"(\s|$)", text, re.M):
                raise ValueError(f"{cell} has no node {node}")


# rtl run

def testbench(words, decisions, first, frames, flops, outputs):
    """Reset and calibration to the given words, then the given decisions."""
    names = sorted({name for flop in flops for name, _ in flop.names})
    count = len(decisions)
    limit = CALIBRATION_CYCLES + 16 + FRAME_CYCLES * (count + 2)
    lines = [
        "`timescale 1ns/1ps",
        "",
        "module ctrl_current_tb;",
        "",
        f"  localparam real PERIOD = {PERIOD_NS};",
        f"  localparam logic [0:{count * DECISION_BITS - 1}] DECISIONS = "
        f"{count * DECISION_BITS}'b{''.join(decisions)};",
        "",
        "  logic clk = 1'b0;",
        "  logic rst_n = 1'b0;",
        "  logic converting = 1'b0;",
        "  logic decision = 1'b0;",
        "  logic search_cmp = 1'b0;",
        "  logic cmp;",
        "  logic trk, rst, az, cal, en, dd, dh, clk_cmp, valid, cal_done, track;",
        "  logic [9:0] d, dout;",
        "  logic [34:0] trim;",
        "  logic [6:0] wanted [0:4];",
        "  logic [6:0] trial;",
        "  int fired = 0;",
        "",
        "  assign cmp = converting ? decision : search_cmp;",
        "",
        f"  {TOP} controller (.*);",
        "",
        "  initial begin",
        f"    #({FIRST_EDGE_NS});",
        "    forever begin",
        "      clk = 1'b1;",
        "      #(PERIOD / 2);",
        "      clk = 1'b0;",
        "      #(PERIOD / 2);",
        "    end",
        "  end",
        "",
        "  initial begin",
    ]
    lines += [f"    wanted[{capacitor}] = 7'd{word};"
              for capacitor, word in enumerate(reversed(words))]
    lines += [
        f"    #({RELEASE_NS});",
        "    rst_n = 1'b1;",
        "  end",
        "",
        # each capacitor's balance lies half a step above its wanted word, so
        # both passes and their rounded mean end on that word
        "  always @(posedge clk_cmp)",
        "    if (!converting) begin",
        "      trial = trim[7 * controller.capacitor +: 7];",
        f"      #({FIRE_DELAY_NS});",
        "      search_cmp = controller.pass ? trial <= wanted[controller.capacitor]",
        "                                   : trial > wanted[controller.capacitor];",
        "    end",
        "",
        "  always @(posedge clk_cmp)",
        f"    if (converting && fired < {count * DECISION_BITS}) begin",
        f"      #({FIRE_DELAY_NS});",
        "      decision = DECISIONS[fired];",
        "      fired = fired + 1;",
        "    end",
        "",
        "  initial begin",
        "    @(posedge cal_done);",
        "    decision = search_cmp;",
        "    converting = 1'b1;",
        "    #1;",
        '    $display("trim %0d %0d %0d %0d %0d", trim[34:28], trim[27:21], trim[20:14], '
        "trim[13:7], trim[6:0]);",
        f"    repeat ({FRAME_CYCLES * first}) @(negedge clk);",
        "    #(PERIOD / 4);",
        '    $display("input cmp %b", cmp);',
    ]
    lines += [f'    $display("before {name} %b", controller.{name});' for name in names]
    lines += [f"    for (int index = 0; index < {sample_count(frames)}; index++) begin",
              "      if (index == 1) begin"]
    lines += [f'        $display("after {name} %b", controller.{name});' for name in names]
    lines += ["      end"]
    lines += [f'      $display("out %0d {name} %b", index, {name});' for name in outputs]
    lines += [
        "      #(PERIOD / 2);",
        "    end",
        "    $finish(0);",
        "  end",
        "",
        "  initial begin",
        f"    #({FIRST_EDGE_NS + RELEASE_NS} + {limit} * PERIOD);",
        '    $display("stopped after %0d cycles", ' + str(limit) + ");",
        "    $finish(0);",
        "  end",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def read_rtl_run(text, outputs, count):
    """Trim words, states and output samples that the rtl bench printed; anything else fails."""
    run = {"trim": None, "cmp": None, "before": {}, "after": {}, "out": {}}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "trim" and len(fields) == 1 + WORD_COUNT:
            run["trim"] = [int(word) for word in fields[1:]]
        elif fields[:2] == ["input", "cmp"] and len(fields) == 3 and fields[2] in ("0", "1"):
            run["cmp"] = int(fields[2])
        elif kind in ("before", "after") and len(fields) == 3:
            run[kind][fields[1]] = fields[2]
        elif kind == "out" and len(fields) == 4 and fields[1].isdigit():
            run["out"].setdefault(int(fields[1]), {})[fields[2]] = fields[3]
        else:
            raise ValueError(f"unexpected line from the rtl run: {line.strip()}")
    if run["trim"] is None or run["cmp"] is None or not run["before"] or not run["after"]:
        raise ValueError("the rtl run ended before its frames")
    for index in range(count):
        sample = run["out"].get(index, {})
        missing = [name for name in outputs if name not in sample]
        if missing:
            raise ValueError(f"the rtl run gave no {' '.join(missing)} in sample {index}")
    return run


def expected_levels(run, ports, count):
    """The rtl's level on every deck output net in each sample."""
    expected = {}
    for sample in range(count):
        for port, width in ports:
            bits = run["out"][sample][port]
            if len(bits) != width or set(bits) - {"0", "1"}:
                raise ValueError(f"rtl output {port} is {bits} in sample {sample}")
            for index in range(width):
                expected[(sample, bit_name(port, width, index))] = int(bits[width - 1 - index])
    return expected


def level(volts, vdd):
    if volts >= HIGH_FRACTION * vdd:
        return 1
    if volts <= LOW_FRACTION * vdd:
        return 0
    return None


def mismatches(expected, sampled, vdd):
    """Output samples of the netlist that differ from the rtl or sit between levels."""
    found = []
    for key in sorted(expected):
        if key not in sampled:
            found.append(f"{key[1]} missing from sample {key[0]}")
            continue
        seen = level(sampled[key], vdd)
        if seen != expected[key]:
            found.append(f"{key[1]} in sample {key[0]} is {sampled[key]:.3f} V, "
                         f"rtl {expected[key]}")
    return found


# transistor run

def cmp_points(first, decisions, vdd):
    """cmp takes each decision FIRE_DELAY_NS after its fire and holds it to the next."""
    points = [(0.0, first * vdd)]
    for frame, bits in enumerate(decisions):
        for offset, bit in enumerate(bits):
            cycle = frame * FRAME_CYCLES + FIRST_FIRE_CYCLE + offset
            instant = FIRST_EDGE_NS + cycle * PERIOD_NS + FIRE_DELAY_NS
            points += [(instant, points[-1][1]), (instant + EDGE_NS, int(bit) * vdd)]
    return points


def window_ns(frames):
    start = FIRST_EDGE_NS - PERIOD_NS / 4
    return start, start + frames * FRAME_CYCLES * PERIOD_NS


def sample_count(frames):
    """Every half cycle of the frames from the starting state, and one past the next r0,
    where dout shows the last frame's code."""
    return 2 * FRAME_CYCLES * frames + 2


def sample_ns(index):
    return FIRST_EDGE_NS - PERIOD_NS / 4 + index * PERIOD_NS / 2


def deck(header, order, inputs, conditions, points, vdd, frames):
    start, stop = window_ns(frames)
    outputs = [name for name in order if name not in inputs]
    pwl = " ".join(f"{instant:.3f}n {value:.4f}" for instant, value in points)
    high_ns = PERIOD_NS / 2 - EDGE_NS
    wiring = {"clk": "clk_buffered", "rst_n": "rst_n", "cmp": "cmp"}
    lines = [
        "cupcal controller current",
        f".include {header}",
        ".include cells.spice",
        ".include ctrl.spice",
        "",
        "* supplies",
        f"vctrl vctrl 0 {vdd}",
        f"vload vload 0 {vdd}",
        "",
        "* stimulus",
        f"vclk clk 0 pulse(0 {vdd} {FIRST_EDGE_NS - EDGE_NS / 2}n {EDGE_NS}n {EDGE_NS}n "
        f"{high_ns}n {PERIOD_NS}n)",
        f"vrstn rst_n 0 {vdd}",
        f"vcmp cmp 0 pwl({pwl})",
        "",
        # the netlist has no clock tree, so one kit buffer on the controller's own
        # supply drives every clock pin and its charge is counted
        f"xclock clk 0 0 vctrl vctrl clk_buffered {CLOCK_BUFFER}",
        f"xctrl {' '.join(wiring.get(name, name) for name in order)} vctrl 0 {TOP}",
        "",
        "* loads as in the converter",
    ]
    lines += [f"xload_{name} {name} 0 0 vload vload load_{name} {LOAD}" for name in outputs]
    lines += ["", "* state after calibration"]
    entries = [f"v({node})={volts:.4f}" for node, volts in sorted(conditions.items())]
    lines += [".ic " + " ".join(entries[index:index + 4]) for index in range(0, len(entries), 4)]
    lines += [
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save i(vctrl) clk cmp " + " ".join(outputs),
        f"tran 10n {sample_ns(sample_count(frames) - 1) + MARGIN_NS:.1f}n",
        "write waves.raw",
        f"meas tran idd_average avg i(vctrl) from={start:.3f}n to={stop:.3f}n",
        "let idd_ctrl_ua = -1e6 * idd_average",
        "print idd_ctrl_ua",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sample_outputs(vectors, nets, count):
    times = vectors["time"]
    sampled = {}
    for name in nets:
        if name not in vectors:
            raise ValueError(f"output {name} was not saved")
        for index in range(count):
            sampled[(index, name)] = float(numpy.interp(sample_ns(index) * 1e-9, times,
                                                        vectors[name]))
    return sampled


def run_rtl(root, folder, words, decisions, first, frames, flops, ports):
    outputs = [port for port, _ in ports]
    bench = os.path.join(folder, "ctrl_current_tb.sv")
    with open(bench, "w") as handle:
        handle.write(testbench(words, decisions, first, frames, flops, outputs))
    compiled = os.path.join(folder, "ctrl_current_tb.vvp")
    tool(["iverilog", "-g2012", "-o", compiled, bench, os.path.join(root, RTL)],
         os.path.join(folder, "iverilog.log"))
    text = tool(["vvp", "-n", compiled], os.path.join(folder, "rtl.log"))
    run = read_rtl_run(text, outputs, sample_count(frames))
    if run["trim"] != list(words):
        raise ValueError(f"calibration in the rtl run gave words {run['trim']}, not {list(words)}")
    return run


def controller_current(header, words, decisions, folder, vdd=None, frames=FRAMES, root=None,
                       pdk_root=None):
    """Supply current of the controller's synthesised netlist over its last frames.

    words are the trim words of C9 down to C5 and decisions one string of ten
    comparator decisions (b9 first) for each frame after calibration. The
    frames before the last `frames` only set the starting state.
    """
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    root = root or os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise spice.SimulationError("PDK_ROOT is not set")
    words = check_words(list(words))
    decisions = check_decisions(list(decisions))
    if not 1 <= frames <= len(decisions):
        raise ValueError(f"{frames} frames asked of {len(decisions)} given")
    with open(header) as handle:
        header_text = handle.read()
    vdd = header_vdd(header_text) if vdd is None else vdd
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    with open(synthesise(root, pdk_root, folder)) as handle:
        module = read_module(handle.read())
    kinds = sorted({cell["type"] for cell in module["cells"].values()} | {LOAD, CLOCK_BUFFER})
    with open(os.path.join(pdk_root, KIT_CELLS)) as handle:
        kit = kit_cells(handle.read(), kinds)
    check_storage_nodes(kit)
    with open(os.path.join(pdk_root, LIBERTY)) as handle:
        load_model = wire_load(handle.read())
    subckt, order, flops = spice_netlist(module, kit, load_model)
    with open(os.path.join(folder, "ctrl.spice"), "w") as handle:
        handle.write(subckt)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("\n".join(kit[kind]["text"] for kind in kinds) + "\n")

    ports = [(port, len(entry["bits"])) for port, entry in module["ports"].items()
             if entry["direction"] == "output"]
    inputs = [port for port, entry in module["ports"].items() if entry["direction"] == "input"]
    first = len(decisions) - frames
    run = run_rtl(root, folder, words, decisions, first, frames, flops, ports)
    conditions = initial_conditions(flops, run["before"], run["after"], vdd)
    count = sample_count(frames)
    expected = expected_levels(run, ports, count)

    deck_path = os.path.join(folder, "ctrl_current.cir")
    points = cmp_points(run["cmp"], decisions[first:], vdd)
    with open(deck_path, "w") as handle:
        handle.write(deck(os.path.abspath(header), order, inputs, conditions, points, vdd, frames))
    text = spice.run(deck_path, os.path.join(folder, "ctrl_current.log"), timeout=TIMEOUT_SECONDS,
                     stall=STALL_SECONDS, program=SIMULATOR)
    current = spice.figures(text).get("idd_ctrl_ua")
    if current is None:
        raise spice.SimulationError("the controller's supply current was not measured")
    vectors = devices.read_raw(os.path.join(folder, "waves.raw"))
    nets = sorted({net for _, net in expected})
    wrong = mismatches(expected, sample_outputs(vectors, nets, count), vdd)
    if wrong:
        shown = "; ".join(wrong[:8])
        raise spice.SimulationError(f"{len(wrong)} netlist outputs differ from the rtl: {shown}")

    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (time.process_time() - started + spent.ru_utime - children.ru_utime
           + spent.ru_stime - children.ru_stime)
    return {"idd_ctrl_ua": current, "ctrl_frames": frames, "ctrl_cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description="Supply current of the synthesised controller")
    parser.add_argument("--header", help="models of the corner; $SIGNOFF_HEADER under signoff")
    parser.add_argument("--words", required=True, help="trim words C9 to C5, e.g. 58,59,60,60,60")
    parser.add_argument("--decisions", required=True,
                        help="ten decisions a frame, b9 first, frames separated by commas")
    parser.add_argument("--frames", type=int, default=FRAMES)
    parser.add_argument("--out", help="run folder; $SIGNOFF_DIR under signoff")
    arguments = parser.parse_args()
    try:
        vdd = None
        header, folder = arguments.header, arguments.out
        if header is None or folder is None:
            settings = spice.environment()
            header = header or settings["header"]
            folder = folder or settings["dir"]
            vdd = settings["vdd"]
        result = controller_current(header, parse_words(arguments.words),
                                    parse_decisions(arguments.decisions), folder, vdd,
                                    arguments.frames)
    except (spice.SimulationError, ValueError, OSError) as error:
        spice.fail(str(error))
    print(f"idd_ctrl_ua = {result['idd_ctrl_ua']:.3f}")
    print(f"ctrl_frames = {result['ctrl_frames']}")
    print(f"ctrl_cpu_s = {result['ctrl_cpu_s']:.1f}")


if __name__ == "__main__":
    main()
