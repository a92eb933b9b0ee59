"""stress: largest terminal voltage of any device in the floated cells, from the start of their entry on."""

from pathlib import Path

import numpy as np

from pauflo.bench import cpu_seconds, main, table
from pauflo.measure import device_stress
from pauflo.netlist import instance_devices, subckt_devices

ENTRY = 3e-9
RECORDED = (14, 11, 8)
CELL = Path("circuits/pa_cell.spice")


def recorded_devices():
    ports, devices = subckt_devices(CELL, "pa_cell")
    found = []
    for side, lo in (("p", "xdut.lo_a"), ("n", "xdut.lo_b")):
        for index in RECORDED:
            connections = {"rf": f"rf_{side}", "plate": f"xdut.xarray.pl_m{side}{index}", "lo": lo,
                           "en": f"en_m_{index}", "fl": f"fl_m_{index}", "vcasn": "xdut.vcasn",
                           "vcasp": "xdut.vcasp", "vpb": "xdut.vpb", "vdd": "vdd", "vdd2": "vdd2", "vss": "0"}
            found += instance_devices(ports, devices, f"xdut.xarray.xm{side}{index}", connections)
    return found


def figures():
    devices = recorded_devices()
    data = table("stress.txt", ["v(out)"])
    keep = data["time"] >= ENTRY
    nodes = {name: values[keep] for name, values in data.items()}
    volts, device, pair, when = device_stress(nodes, devices)
    plates = np.concatenate([nodes[f"v(xdut.xarray.pl_m{side}{index})"]
                             for side in "pn" for index in RECORDED])
    print(f"# worst: {device} {pair} at {when * 1e9:.3f} ns")
    return {"vmax_v": volts, "plate_min_v": float(plates.min()), "plate_max_v": float(plates.max()),
            "cpu_s": cpu_seconds()}


main(figures)
