"""Device lists from the project's own hand-written SPICE, for the stress measurement."""

import re
from pathlib import Path

from .waveform import MeasurementError

MOS = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:n|p)mos)\b", re.I)


def subckt_devices(path, name):
    """Ports and MOS devices (name, drain, gate, source, bulk) of one .subckt in a file."""
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise MeasurementError(f"no .subckt {name} in {path}")
    ports = [word for word in found[1].split() if "=" not in word]
    devices = [match.groups()[:5] for match in map(MOS.match, found[2].splitlines()) if match]
    if not devices:
        raise MeasurementError(f".subckt {name} in {path} has no MOS device")
    return ports, devices


def instance_devices(ports, devices, path, connections):
    """The devices of one instance, with nodes named as ngspice saves them.

    connections maps each port to its net outside; every other node is path.node.
    """
    missing = [port for port in ports if port not in connections]
    if missing:
        raise MeasurementError(f"instance {path} has no net for ports {missing}")

    def net(node):
        return connections[node] if node in connections else f"{path}.{node}"

    return [(f"{path}.{name}", net(drain), net(gate), net(source), net(bulk))
            for name, drain, gate, source, bulk in devices]


RESISTOR = re.compile(r"^(R\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(\d+(?:\.\d*)?(?:e[+-]?\d+)?)(meg|[fpnumkg])?", re.I)


def spice_value(text):
    """A SPICE number or a brace expression of numbers and + - * / ( ), with unit suffixes."""
    body = text[1:-1] if text.startswith("{") and text.endswith("}") else text
    if not re.fullmatch(r"[0-9eE.+\-*/() a-zA-Z]+", body):
        raise MeasurementError(f"cannot read the value {text!r}")
    python = NUMBER.sub(lambda m: repr(float(m[1]) * SUFFIX.get((m[2] or "").lower(), 1.0)), body)
    if re.search(r"[a-zA-Z]", python.replace("e+", "").replace("e-", "")):
        raise MeasurementError(f"cannot read the value {text!r}")
    try:
        return float(eval(python, {"__builtins__": {}}))
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise MeasurementError(f"cannot read the value {text!r}: {error}") from None


def subckt_resistors(path, name):
    """Plain resistors (name, node, node, ohms) of one .subckt in a file."""
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise MeasurementError(f"no .subckt {name} in {path}")
    resistors = []
    for line in found[2].splitlines():
        match = RESISTOR.match(line.strip())
        if match:
            resistors.append((match[1], match[2], match[3], spice_value(match[4])))
    return resistors
