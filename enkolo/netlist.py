"""Devices of a cell found by their nets, in a schematic or an extracted netlist.

Extracted netlists are flat and number their devices afresh, so benches that need
a device's current look it up by what it connects to. A schematic is flattened
the same way, with an inner net n of instance x1 named x1_n.
"""

import re
from dataclasses import dataclass

from .spice import BenchError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "body")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)[a-z]*$")


def value(text):
    """A SPICE number with its scale suffix (4u, 0.5e-6, 2meg)."""
    match = NUMBER.match(text.lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SCALE[match.group(2)]
    return float(match.group(1)) * scale


@dataclass(frozen=True)
class Device:
    path: tuple    # instance names from the cell down, lower case
    model: str     # a kit device
    nodes: tuple   # flat net names, in the order of the model's terminals
    params: tuple  # name=value tokens as written

    @property
    def nets(self):
        return dict(zip(TERMINALS, self.nodes))

    @property
    def width(self):
        """Total width over all fingers, m."""
        params = dict(token.split("=", 1) for token in self.params)
        if "w" not in params:
            raise BenchError(f"{'.'.join(self.path)} has no width")
        return value(params["w"])

    def probe(self, prefix, quantity="ids"):
        """ngspice vector of this device inside the instance path prefix (e.g. xcolumn.xcore)."""
        return f"@n.{prefix}.{'.'.join(self.path)}.n{self.model}[{quantity}]"

    def touches(self, net):
        return net in (self.nets["drain"], self.nets["source"])

    def line(self, renamed=None):
        """The device as one line of a flat subcircuit, with nets renamed where asked."""
        renamed = renamed or {}
        nodes = [renamed.get(node, node) for node in self.nodes]
        name = "_".join(self.path)
        if not name.startswith(self.path[-1][0]):
            name = self.path[-1][0] + name
        if self.model in ("c", "r"):
            return " ".join([name, *nodes, *self.params])
        return " ".join([name, *nodes, self.model, *self.params])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt as name: (ports, instance lines), names in lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {current[0]} has no .ends")
            current = (tokens[1], [t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise BenchError(".ends outside a subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and tokens[0][0] in "xcr":
            current[2].append(tokens)
    if current is not None:
        raise BenchError(f"subcircuit {current[0]} has no .ends")
    return found


def flatten(text, cell):
    """The kit devices of cell, with inner nets of instance x named x_net.

    Also returns each inner net's ngspice node below the cell (x.net), since a
    flat netlist keeps x_net as a plain node.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise BenchError(f"subcircuit {cell} not in the netlist")
    devices = []
    nodes = {}

    def walk(name, nets, path, depth):
        if depth > 8:
            raise BenchError(f"subcircuit {name} nests too deeply")
        for tokens in cells[name][1]:
            instance = tokens[0]
            if instance[0] in "cr":
                if len(tokens) < 4:
                    raise BenchError(f"{instance} in {name} has no value")
                mapped = [nets.setdefault(node, "_".join(path + (node,))) for node in tokens[1:3]]
                for node, net in zip(tokens[1:3], mapped):
                    nodes.setdefault(net, ".".join(path + (node,)))
                devices.append(Device(path + (instance,), instance[0], tuple(mapped), tuple(tokens[3:])))
                continue
            positional = [token for token in tokens[1:] if "=" not in token]
            if not positional:
                raise BenchError(f"{instance} in {name} has no subcircuit")
            model = positional[-1]
            mapped = []
            for node in positional[:-1]:
                if node not in nets:
                    nets[node] = "_".join(path + (node,))
                    nodes[nets[node]] = ".".join(path + (node,))
                mapped.append(nets[node])
            if model in cells:
                if len(cells[model][0]) != len(mapped):
                    raise BenchError(f"{instance} in {name} does not match the ports of {model}")
                walk(model, dict(zip(cells[model][0], mapped)), path + (instance,), depth + 1)
                continue
            if model in MOS and len(mapped) != 4:
                raise BenchError(f"{instance} in {name} has {len(mapped)} terminals")
            params = tuple(token for token in tokens[1:] if "=" in token)
            devices.append(Device(path + (instance,), model, tuple(mapped), params))

    walk(cell, {port: port for port in cells[cell][0]}, (), 0)
    if not any(device.model in MOS for device in devices):
        raise BenchError(f"subcircuit {cell} holds no MOS devices")
    return devices, nodes


# IDEAL ELEMENTS
# element letters that stand for an ideal source, amplifier, switch or delay
IDEAL = {
    "v": "voltage source", "i": "current source",
    "e": "controlled source", "f": "controlled source", "g": "controlled source",
    "h": "controlled source", "b": "behavioural source",
    "s": "switch", "w": "switch",
    "t": "transmission line", "o": "transmission line", "u": "transmission line",
    "a": "code model",
}


def ideal_elements(text):
    """Names and kinds of the ideal elements of a netlist, in the order written."""
    found = []
    for line in logical_lines(text):
        name = line.split()[0].lower()
        if name[0] in IDEAL:
            found.append((name, IDEAL[name[0]]))
    return found


def ports(text, cell):
    cells = subcircuits(text)
    if cell not in cells:
        raise BenchError(f"subcircuit {cell} not in the netlist")
    return cells[cell][0]


def select(devices, model, gate, terminal=None):
    """Devices of one model with their gate on gate and, if given, a drain or source on terminal."""
    return [device for device in devices
            if device.model == model and device.nets["gate"] == gate
            and (terminal is None or device.touches(terminal))]


def inner_net(devices, *names):
    """The first of names that some device uses; inner nets differ by extractor."""
    used = {net for device in devices for net in device.nodes}
    for name in names:
        if name in used:
            return name
    raise BenchError(f"none of the nets {', '.join(names)} is in the netlist")
