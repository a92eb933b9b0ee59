"""stress: largest terminal voltage of any device in a floated cell, from the moment it stops switching.

A cell floats from the last fall of its N1 gate (gn) on, because its last ON transition can come after the
enable. Before that moment the cell is ON, and the ON-state peak is printed as on_vmax_v for the datasheet.
"""

import numpy as np

from pauflo.bench import cpu_seconds, main, table
from pauflo.measure import device_stress
from pauflo.waveform import MeasurementError
from pauflo.netlist import instance_devices, subckt_devices

from benches.gen_decks import CELL, ENTRY_NS, GROUPS, PERIOD_NS, RECORDED, cell_connections


def entry_time(time, gate, earliest):
    """Last fall of the cell's N1 gate through half its swing; it must come after the scheduled entry."""
    high = gate > 0.5 * max(gate)
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if not falls.size or time[falls[-1] + 1] < earliest:
        raise MeasurementError("the cell's N1 gate does not fall after its entry")
    if high[-1]:
        raise MeasurementError("the cell's N1 gate is high at the end, so the cell never floated")
    return time[falls[-1] + 1]


def scheduled(index):
    """Scheduled entry of a recorded cell; group B enters half an LO period after the others."""
    group = next(name for name, cells in GROUPS.items() if index in cells)
    return (ENTRY_NS + (PERIOD_NS / 2 if group == "B" else 0)) * 1e-9


def figures():
    ports, devices = subckt_devices(CELL, "pa_cell")
    data = table("stress.txt", ["v(out)"])
    worst, on_worst, plates = None, None, []
    for side in "pn":
        for index in RECORDED:
            path = f"xdut.xarray.xm{side}{index}"
            cell = instance_devices(ports, devices, path, cell_connections(side, index))
            start = entry_time(data["time"], data[f"v({path}.gn)"], scheduled(index))
            keep = data["time"] >= start
            nodes = {name: values[keep] for name, values in data.items()}
            found = device_stress(nodes, cell)
            if worst is None or found[0] > worst[0]:
                worst = found
            if index in GROUPS["A"] + GROUPS["B"]:
                before = (data["time"] >= 1e-9) & ~keep
                found = device_stress({name: values[before] for name, values in data.items()}, cell)
                if on_worst is None or found[0] > on_worst[0]:
                    on_worst = found
            plates.append(nodes[f"v(xdut.xarray.pl_m{side}{index})"])
    volts, device, pair, when = worst
    plates = np.concatenate(plates)
    print(f"# worst: {device} {pair} at {when * 1e9:.3f} ns")
    print(f"# worst while ON: {on_worst[1]} {on_worst[2]} at {on_worst[3] * 1e9:.3f} ns")
    return {"vmax_v": volts, "on_vmax_v": on_worst[0], "plate_min_v": float(plates.min()), "plate_max_v": float(plates.max()),
            "cpu_s": cpu_seconds()}


if __name__ == "__main__":
    main(figures)
