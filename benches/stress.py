"""stress: largest terminal voltage of any device in the recorded cells, by the state each cell is in."""

from typing import NamedTuple

import numpy as np

from pauflo.bench import cpu_seconds, main, table
from pauflo.measure import device_stress
from pauflo.netlist import instance_devices, subckt_devices
from pauflo.waveform import MeasurementError

from benches.gen_decks import (CELL, FULL_SCALE, OFF_SETTLED, PERIOD_NS, RECORDED, STATE_C_LARGEST, STATE_C_MIN,
                               STOP_NS, cell_connections, cell_path, states)

SIDES = "pn"
KIND = {"OFF": "off", "ON": "on", "PRE": "float", "FLOAT": "float"}

# A cell counts as turning on for this long after its enable leaves OFF or FLOAT. N1's gate starts
# to switch about 0.8 ns after the edge at tt, and the first cycles after that carry the peak.
TURN_ON_NS = 3.0

# A cell whose N1 gate has not followed its enables this long after the edge fails the run.
FOLLOW_NS = 2.5


class Worst(NamedTuple):
    volts: float
    device: str
    pair: str
    time: float
    cell: str


def gate_edges(time, gate):
    """Times of the first samples after each rise and each fall of the N1 gate through half its swing."""
    high = gate > 0.5 * np.max(gate)
    rises = time[1:][~high[:-1] & high[1:]]
    falls = time[1:][high[:-1] & ~high[1:]]
    return high, rises, falls


def segments(time, gate, changes, name):
    """(start, stop, kind, turned_on) spans of one cell, from its scheduled changes and its N1 gate.

    N1's gate is low in PRE and FLOAT, high in OFF and switching in ON. A cell that leaves ON keeps
    switching for up to about 1 ns after its enable moves, so that change is placed where the gate
    stops; every other change starts at the enable's edge. The gate must show each change.
    """
    merged = []
    for when, state in changes:
        if not merged or KIND[state] != merged[-1][1]:
            merged.append((when / 1e9, KIND[state]))
    high, rises, falls = gate_edges(time, gate)
    end = time[-1]
    starts = []
    for index in range(1, len(merged)):
        edge, kind = merged[index]
        before = merged[index - 1][1]
        stop = merged[index + 1][0] if index + 1 < len(merged) else end
        rising = rises[(rises >= edge) & (rises < stop)]
        falling = falls[(falls >= edge) & (falls < stop)]
        if kind == "float":
            found, level = falling[-1:], False
        elif kind == "off":
            found, level = rising[-1:], True
        elif before == "off":
            found, level = falling[:1], None
        else:
            found, level = rising[:1], None
        if level is not None and not found.size:
            found = np.array([edge])
        if not found.size or found[0] - edge > FOLLOW_NS * 1e-9:
            raise MeasurementError(f"{name}: N1's gate does not show the change to {kind} at {edge * 1e9:.3f} ns")
        shown = float(found[0])
        if level is not None and np.any(high[(time >= shown) & (time < stop)] != level):
            raise MeasurementError(f"{name}: N1's gate does not stay {'high' if level else 'low'} in {kind} "
                                   f"from {shown * 1e9:.3f} ns")
        start = shown if before == "on" else edge
        starts.append((start, kind, before != "on" and kind == "on"))
    return [(start, starts[index + 1][0] if index + 1 < len(starts) else np.inf, kind, turned_on)
            for index, (start, kind, turned_on) in enumerate(starts)]


def columns(data, devices):
    """The time and the node waveforms of one cell's devices."""
    nodes = {node for device in devices for node in device[1:] if node not in ("0", "vss")}
    found = {"time": data["time"]}
    for node in sorted(nodes):
        try:
            found[node] = data[f"v({node})"]
        except KeyError:
            raise MeasurementError(f"stress.txt has no vector v({node})") from None
    return found


def worse(first, second):
    return second if first is None or (second is not None and second.volts > first.volts) else first


def worst_in(data, devices, keep, cell):
    if not np.any(keep):
        return None
    found = device_stress({name: values[keep] for name, values in data.items()}, devices)
    return Worst(found.volts, found.device, found.pair, found.time, cell)


def span(time, bounds):
    return (time >= bounds[0] / 1e9) & (time < bounds[1] / 1e9)


def describe(label, found):
    if found is None:
        raise MeasurementError(f"no recorded cell was {label}")
    print(f"# worst {label}: {found.volts:.3f} V, {found.device} {found.pair} at {found.time * 1e9:.3f} ns "
          f"(cell {found.cell})")


def figures():
    ports, devices = subckt_devices(CELL, "pa_cell")
    changes = states()
    cells = [(side, cell) for side in SIDES for cell in RECORDED]
    gates = [f"v({cell_path(side, cell)}.gn)" for side, cell in cells]
    plates = [cell_connections(side, cell)["plate"] for side, cell in cells]
    data = table("stress.txt", ["v(out)"] + gates + [f"v({plate})" for plate in plates])
    time = data["time"]
    if time[-1] < STOP_NS * 1e-9 * (1 - 1e-6):
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.3f} ns, before {STOP_NS} ns")

    settled_cell, settled_from, settled_cycles = OFF_SETTLED
    settled = span(time, (settled_from, settled_from + settled_cycles * PERIOD_NS))
    worst = {}
    floated_plates = []
    for (side, cell), gate, plate in zip(cells, gates, plates):
        name = f"{cell} side {side}"
        instance = instance_devices(ports, devices, cell_path(side, cell), cell_connections(side, cell))
        local = columns(data, instance)
        masks = {key: np.zeros(time.size, bool) for key in ("float", "off", "turn-on", "steady")}
        for start, stop, kind, turned_on in segments(time, data[gate], changes[cell], name):
            inside = (time >= start) & (time < stop)
            if kind == "on":
                turning = inside & (time < start + TURN_ON_NS * 1e-9) if turned_on else np.zeros(time.size, bool)
                masks["turn-on"] |= turning
                masks["steady"] |= inside & ~turning
            else:
                masks[kind] |= inside
        on = masks["turn-on"] | masks["steady"]
        picks = dict(masks)
        picks.update({"full scale": on & span(time, FULL_SCALE), "state C at F_MIN": on & span(time, STATE_C_MIN),
                      "state C at the largest fcount": on & span(time, STATE_C_LARGEST)})
        if cell == settled_cell:
            if not np.all(masks["off"][settled]) or not np.any(settled):
                raise MeasurementError(f"{name} is not OFF over the settled window")
            picks["OFF settled"] = settled
        for key, keep in picks.items():
            worst[key] = worse(worst.get(key), worst_in(local, instance, keep, name))
        if np.any(masks["float"]):
            floated_plates.append(data[f"v({plate})"][masks["float"]])

    on_any = worse(worst["turn-on"], worst["steady"])
    labels = {"float": "floating", "off": "OFF", "OFF settled": "OFF at code 62, settled cycles",
              "turn-on": "ON, turning on", "steady": "ON, steady", "full scale": "ON at full scale",
              "state C at F_MIN": "ON at state C with F_MIN",
              "state C at the largest fcount": "ON at state C with the largest fcount"}
    for key, label in labels.items():
        describe(label, worst.get(key))
    if not floated_plates:
        raise MeasurementError("no recorded cell floated")
    floated_plates = np.concatenate(floated_plates)

    starts = [settled_from + cycle * PERIOD_NS for cycle in range(settled_cycles)]
    peaks = [data["v(out)"][span(time, (start, start + PERIOD_NS))].max() for start in starts]
    print(f"# output peaks over the settled OFF cycles: {', '.join(f'{peak:.3f}' for peak in peaks)} V")
    return {"vmax_v": worst["float"].volts, "off_vmax_v": worst["off"].volts,
            "off_settled_vmax_v": worst["OFF settled"].volts, "on_vmax_v": on_any.volts,
            "on_turnon_vmax_v": worst["turn-on"].volts, "on_steady_vmax_v": worst["steady"].volts,
            "on_full_vmax_v": worst["full scale"].volts, "on_state_c_vmax_v": worst["state C at F_MIN"].volts,
            "on_state_c_largest_vmax_v": worst["state C at the largest fcount"].volts,
            "plate_min_v": float(floated_plates.min()), "plate_max_v": float(floated_plates.max()),
            "cpu_s": cpu_seconds()}


if __name__ == "__main__":
    main(figures)
