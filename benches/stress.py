"""stress: largest terminal voltage of any device in a floated cell, and in an ON cell at full scale and at state C.

A cell floats from the last fall of its N1 gate (gn) on, because its last ON transition can come after the
enable. Cell 0 of each side stays ON through the whole run, and the floated cells are ON until FULL_NS, so
both count as ON cells at full scale; cell 0 also counts at state C and through the entries between.
"""

import numpy as np

from pauflo.bench import cpu_seconds, main, table
from pauflo.measure import device_stress
from pauflo.waveform import MeasurementError
from pauflo.netlist import instance_devices, subckt_devices

from benches.gen_decks import (CELL, ENTRY_NS, FULL_NS, GROUPS, ON_RECORDED, PERIOD_NS, PRE_NS, RECORDED,
                               cell_connections)

# ON stress is taken after the enables' first edge has settled
ON_FROM = 1e-9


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


def worse(first, second):
    return second if first is None or second[0] > first[0] else first


def during(data, keep):
    return {name: values[keep] for name, values in data.items()}


def figures():
    ports, devices = subckt_devices(CELL, "pa_cell")
    data = table("stress.txt", ["v(out)"])
    time = data["time"]
    if time[-1] < (ENTRY_NS + PRE_NS + 2) * 1e-9:
        raise MeasurementError("the run ends before state C has settled")
    full = (time >= ON_FROM) & (time < FULL_NS * 1e-9)
    state_c = time >= (ENTRY_NS + PRE_NS + 0.5) * 1e-9
    worst, on_full, on_state_c, on_any, plates = None, None, None, None, []
    for side in "pn":
        for index in RECORDED:
            path = f"xdut.xm{side}{index}"
            cell = instance_devices(ports, devices, path, cell_connections(side, index))
            start = entry_time(time, data[f"v({path}.gn)"], scheduled(index))
            keep = time >= start
            worst = worse(worst, device_stress(during(data, keep), cell))
            on_full = worse(on_full, device_stress(during(data, full), cell))
            plates.append(data[f"v(xdut.pl_m{side}{index})"][keep])
        for index in ON_RECORDED:
            path = f"xdut.xm{side}{index}"
            cell = instance_devices(ports, devices, path, cell_connections(side, index))
            on_full = worse(on_full, device_stress(during(data, full), cell))
            on_state_c = worse(on_state_c, device_stress(during(data, state_c), cell))
            on_any = worse(on_any, device_stress(during(data, time >= ON_FROM), cell))
    on_any = worse(worse(on_any, on_full), on_state_c)
    plates = np.concatenate(plates)
    print(f"# worst while floating: {worst.device} {worst.pair} at {worst.time * 1e9:.3f} ns")
    print(f"# worst ON at full scale: {on_full.device} {on_full.pair} at {on_full.time * 1e9:.3f} ns")
    print(f"# worst ON at state C: {on_state_c.device} {on_state_c.pair} at {on_state_c.time * 1e9:.3f} ns")
    print(f"# worst ON: {on_any.device} {on_any.pair} at {on_any.time * 1e9:.3f} ns")
    return {"vmax_v": worst.volts, "on_vmax_v": on_any.volts, "on_full_vmax_v": on_full.volts,
            "on_state_c_vmax_v": on_state_c.volts, "plate_min_v": float(plates.min()),
            "plate_max_v": float(plates.max()), "cpu_s": cpu_seconds()}


if __name__ == "__main__":
    main(figures)
