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
