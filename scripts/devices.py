"""Terminal voltages of the core's transistors over a transient run."""
import re

import numpy

MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
GROUND = {"0", "gnd"}

# a device counts as off, for its gate-to-bulk voltage, while neither its
# gate-to-source nor its gate-to-drain voltage turns it on by this much
ON_VOLTS = 0.5


class Device:
    def __init__(self, name, polarity, drain, gate, source, bulk, cell=None):
        self.name = name
        self.polarity = polarity
        self.nodes = {"d": drain, "g": gate, "s": source, "b": bulk}
        self.cell = cell


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and body lines of every .subckt in a netlist, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance(line):
    """Name, nets and cell of an X line, parameters left out."""
    fields = [field.lower() for field in line.split() if "=" not in field]
    if len(fields) < 3 or not fields[0].startswith("x"):
        raise ValueError(f"not an instance: {line}")
    return fields[0], fields[1:-1], fields[-1]


def transistors(cells, cell):
    """Kit MOS devices of one cell as (name, polarity, d, g, s, b) in its own nets."""
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    devices = []
    for line in cells[cell][1]:
        if not line.lower().startswith("x"):
            continue
        name, nets, model = instance(line)
        match = MOS_MODEL.match(model)
        if not match:
            continue
        if len(nets) != 4:
            raise ValueError(f"{name} in {cell} has {len(nets)} terminals")
        devices.append((name, match.group(1)) + tuple(nets))
    return devices


def core_devices(netlist, core, core_nets, selection):
    """Devices of the core's instances with their nets named as ngspice saves them.

    core_nets maps the core's ports to the deck's nets. selection maps a cell
    name to None for all its devices, or to the device names to keep.
    """
    cells = subcircuits(netlist + "\n" + core)
    if "core" not in cells:
        raise ValueError("no core subcircuit")
    core_ports, core_body = cells["core"]
    if len(core_ports) != len(core_nets):
        raise ValueError(f"core has {len(core_ports)} ports, {len(core_nets)} nets given")
    outer = dict(zip(core_ports, (net.lower() for net in core_nets)))

    def deck_net(net):
        if net in outer:
            return outer[net]
        return f"xcore.{net}"

    devices = []
    for line in core_body:
        if not line.lower().startswith("x"):
            continue
        name, nets, cell = instance(line)
        if cell not in selection:
            continue
        ports = cells[cell][0] if cell in cells else None
        if ports is None or len(ports) != len(nets):
            raise ValueError(f"{name} does not match the ports of {cell}")
        inner = dict(zip(ports, (deck_net(net) for net in nets)))
        keep = selection[cell]
        for device, polarity, *terminals in transistors(cells, cell):
            if keep is not None and device not in keep:
                continue
            named = [inner.get(net, f"xcore.{name}.{net}") for net in terminals]
            devices.append(Device(f"xcore.{name}.{device}", polarity, *named, cell=cell))
    if not devices:
        raise ValueError("no devices selected")
    return devices


def nodes(devices):
    """Every non-ground net that the devices touch, sorted."""
    return sorted({net for device in devices for net in device.nodes.values()} - GROUND)


def read_raw(path):
    """Vectors of a binary ngspice raw file of a real transient analysis."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            reading = True
        elif reading:
            fields = line.split()
            if len(fields) >= 3:
                names.append(fields[1].lower())
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path} has a garbled header")
    body = numpy.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if body.size < count * points:
        raise ValueError(f"{path} holds {body.size} values, expected {count * points}")
    body = body[:count * points].reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = body[:, index]
    return vectors


def after(vectors, start):
    """The vectors from a start time on, in seconds."""
    if "time" not in vectors:
        raise ValueError("no time vector")
    keep = vectors["time"] >= start
    if not keep.any():
        raise ValueError(f"nothing after {start} s")
    return {name: values[keep] for name, values in vectors.items()}


def voltage(vectors, net):
    if net in GROUND:
        return 0.0
    if net not in vectors:
        raise ValueError(f"net {net} was not saved")
    return vectors[net]


def device_peak(device, vectors):
    """Largest |Vgs|, |Vgd|, |Vds| of one device, and |Vgb| while it is off."""
    drain, gate, source, bulk = (voltage(vectors, device.nodes[key]) for key in "dgsb")
    gate_source = gate - source
    gate_drain = gate - drain
    sign = 1.0 if device.polarity == "n" else -1.0
    turned_on = numpy.maximum(sign * gate_source, sign * gate_drain) >= ON_VOLTS
    gate_bulk = numpy.where(turned_on, 0.0, gate - bulk)
    peaks = {
        "gs": numpy.max(numpy.abs(gate_source)),
        "gd": numpy.max(numpy.abs(gate_drain)),
        "ds": numpy.max(numpy.abs(drain - source)),
        "gb": numpy.max(numpy.abs(gate_bulk)),
    }
    pair = max(peaks, key=peaks.get)
    return float(peaks[pair]), pair


def worst_device(devices, vectors):
    """(peak, device name, terminal pair) of the most stressed device."""
    worst = None
    for device in devices:
        peak, pair = device_peak(device, vectors)
        if worst is None or peak > worst[0]:
            worst = (peak, device.name, pair)
    if worst is None:
        raise ValueError("no devices")
    return worst


def worst_by_cell(devices, vectors):
    """(peak, device name, terminal pair) of the most stressed device of each cell."""
    cells = {}
    for device in devices:
        cells.setdefault(device.cell, []).append(device)
    return {cell: worst_device(members, vectors) for cell, members in sorted(cells.items())}


def lowest(vectors, nets):
    """(lowest voltage, net) over a group of nets."""
    if not nets:
        raise ValueError("no nets")
    return min((float(numpy.min(voltage(vectors, net))), net) for net in nets)
