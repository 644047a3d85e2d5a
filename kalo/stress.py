# ------------------------------------------------------------------------
# stress.py
# Netlist flattening and worst terminal voltage
# ------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

from kalo.measure import MeasureError
from kalo.rawfile import lookup

MOSFET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")
KIT_PREFIX   = "sky130_fd_pr__"
GROUNDS      = {"0": "0", "gnd": "0"}
TOKEN        = re.compile(r"""(?:[^\s{'"]+|\{[^}]*\}|'[^']*'|"[^"]*")+""")
COMMENT      = re.compile(r"(\s\$|;|\s//).*$")
PAIRS        = ("vgs", "vgd", "vds", "vgb")


@dataclass(frozen=True)
class Device:
    name:   str
    model:  str
    drain:  str
    gate:   str
    source: str
    body:   str


@dataclass
class _Subckt:
    ports:    list
    elements: list


# ---------------------------------------------------------------- parsing

def _statements(text):
    """Logical lines, lower-cased, with comments removed and continuations joined."""
    statements = []
    for raw in text.lower().splitlines():
        line = COMMENT.sub("", " " + raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise MeasureError("netlist starts with a continuation line")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return [TOKEN.findall(re.sub(r"\s*=\s*", "=", line)) for line in statements]


def _nodes_and_name(tokens):
    plain = [token for token in tokens if "=" not in token and token != "params:"]
    return plain[1:-1], plain[-1]


def parse(text):
    """Subcircuit definitions and global nets of a SPICE netlist."""
    subckts = {}
    global_nets = set()
    current = None
    for tokens in _statements(text):
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError("nested .subckt definitions are not supported")
            if len(tokens) < 2:
                raise MeasureError(".subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = _Subckt(ports, [])
            subckts[tokens[1]] = current
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif keyword == ".global":
            global_nets.update(tokens[1:])
        elif current is not None and keyword[0] in "xm":
            current.elements.append(tokens)
    if current is not None:
        raise MeasureError("netlist ends inside a .subckt")
    return subckts, global_nets


# ---------------------------------------------------------------- flattening

def flatten(text, top):
    """MOSFETs under a top instance, with ngspice's hierarchical node names.

    top is the instance line as written in the testbench, for example
    'xdut vdd 0 ref data ... kalo_tx'. Ports map to the nets above them,
    ground and global nets keep their names, and every other net of an
    instance xdut.x1 is named xdut.x1.net.
    """
    subckts, global_nets = parse(text)
    tokens = TOKEN.findall(re.sub(r"\s*=\s*", "=", top.lower()))
    if not tokens or not tokens[0].startswith("x"):
        raise MeasureError(f"top instance {top!r} is not an X line")
    nets, name = _nodes_and_name(tokens)
    nets = [GROUNDS.get(net, net) for net in nets]
    devices = []
    _expand(subckts, global_nets, name, tokens[0], nets, devices, [])
    return devices


def _expand(subckts, global_nets, name, path, nets, devices, stack):
    if name not in subckts:
        raise MeasureError(f"subcircuit {name} is not defined")
    if name in stack:
        raise MeasureError(f"subcircuit {name} instantiates itself")
    subckt = subckts[name]
    if len(nets) != len(subckt.ports):
        raise MeasureError(f"{path}: {len(nets)} nets for the {len(subckt.ports)} ports of {name}")
    mapping = dict(zip(subckt.ports, nets))

    def node(net):
        if net in mapping:
            return mapping[net]
        if net in GROUNDS:
            return GROUNDS[net]
        if net in global_nets:
            return net
        return f"{path}.{net}"

    for tokens in subckt.elements:
        instance = f"{path}.{tokens[0]}"
        if tokens[0].startswith("m"):
            if len(tokens) < 6:
                raise MeasureError(f"{instance}: MOSFET line has fewer than four terminals")
            drain, gate, source, body = (node(net) for net in tokens[1:5])
            devices.append(Device(instance, tokens[5], drain, gate, source, body))
            continue

        terminals, model = _nodes_and_name(tokens)
        if MOSFET_MODEL.match(model):
            if len(terminals) != 4:
                raise MeasureError(f"{instance}: {model} needs four terminals")
            drain, gate, source, body = (node(net) for net in terminals)
            devices.append(Device(instance, model, drain, gate, source, body))
        elif model in subckts:
            _expand(subckts, global_nets, model, instance,
                    [node(net) for net in terminals], devices, stack + [name])
        elif not model.startswith(KIT_PREFIX):
            raise MeasureError(f"{instance}: subcircuit {model} is not defined")


# ---------------------------------------------------------------- stress

def vstress_max(vectors, devices):
    """Largest |Vgs|, |Vgd|, |Vds| or |Vgb| over devices and time.

    Returns (volts, device name, pair). A node without a vector is an error.
    """
    if not devices:
        raise MeasureError("no devices to check")
    cache = {}

    def voltage(net):
        if net not in cache:
            cache[net] = 0.0 if net == "0" else np.asarray(lookup(vectors, net), dtype=float)
        return cache[net]

    worst = (-1.0, "", "")
    for device in devices:
        drain, gate = voltage(device.drain), voltage(device.gate)
        source, body = voltage(device.source), voltage(device.body)
        differences = (gate - source, gate - drain, drain - source, gate - body)
        for pair, difference in zip(PAIRS, differences):
            value = float(np.max(np.abs(difference)))
            if value > worst[0]:
                worst = (value, device.name, pair)
    return worst
