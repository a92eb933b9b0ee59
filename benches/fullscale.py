"""fullscale: peak output, drain efficiency, supply power, HD3, the loss split and the switching of one cell.

A switch conducts while its drive exceeds 0.3 V: N1's gate to vss, or vdd2 to P1's coupled gate. The kit's
sg13_lv devices pass about 1 uA per um of width only at 0.43 V to 0.48 V at the four corners, so 0.3 V
counts as conducting well before a device carries any real current. The overlap is the share of the
LO cycle in which N1 and P1 of MSB cell 7 on side p both conduct.
"""

from pauflo.bench import cpu_seconds, main, state, table
from pauflo.measure import overlap_fraction, resistor_loss, transition_fraction
from pauflo.netlist import subckt_resistors
from pauflo.waveform import MeasurementError, settled_window

F0 = 2.44e9
CONDUCTS_V = 0.3
CELL = "xdut.xmp7"
PLATE = "xdut.pl_mp7"
PORTS = {"rf_p": "rf_p", "rf_n": "rf_n", "out": "out", "vss": "0"}


def node(name):
    name = PORTS.get(name, f"xbalun.{name}")
    return None if name == "0" else f"v({name})"


def figures():
    resistors = subckt_resistors("circuits/balun.spice", "balun")
    if not resistors:
        raise MeasurementError("the balun has no loss resistor")
    nodes = {node(end) for _, a, b, _ in resistors for end in (a, b)} - {None}
    data = table("fullscale.txt", ["v(out)", "v(vdd2)", "i(vvdd2)", "v(vdd)", "i(vvdd)", f"v({CELL}.gn)",
                                   f"v({CELL}.gpp)", f"v({PLATE})"] + sorted(nodes))
    found = state(data, F0)
    time = data["time"]
    window = settled_window(time, data["v(out)"], F0, 8, earliest=2e-9, current=data["i(vvdd2)"],
                            current_tolerance=0.01)

    # loss split: resistors named Rs tune the array halves, the rest form the balun
    losses = {"series": 0.0, "lattice": 0.0}
    for name, a, b, ohms in resistors:
        va = data[node(a)] if node(a) else 0.0 * time
        vb = data[node(b)] if node(b) else 0.0 * time
        losses["series" if name.lower().startswith("rs") else "lattice"] += resistor_loss(time, va, vb, ohms, window)
    load_mw = 10 ** (found["pout_dbm"] / 10)
    array_mw = found["pvdd2_mw"] - load_mw - 1e3 * (losses["series"] + losses["lattice"])
    found.update(
        pload_mw=load_mw,
        loss_series_mw=1e3 * losses["series"],
        loss_lattice_mw=1e3 * losses["lattice"],
        loss_array_mw=array_mw,
        loss_array_pct=100 * array_mw / found["pvdd2_mw"],
    )

    # switching of one MSB cell
    n_drive = data[f"v({CELL}.gn)"]
    p_drive = data["v(vdd2)"] - data[f"v({CELL}.gpp)"]
    found.update(
        overlap_pct=100 * overlap_fraction(time, n_drive, p_drive, window, CONDUCTS_V),
        n1_on_pct=100 * overlap_fraction(time, n_drive, 1.0 + 0 * time, window, CONDUCTS_V),
        p1_on_pct=100 * overlap_fraction(time, p_drive, 1.0 + 0 * time, window, CONDUCTS_V),
        p1_gate_top_v=float(max(-p_drive[(time >= window.start) & (time <= window.stop)])),
        transition_pct=100 * transition_fraction(time, data[f"v({PLATE})"], data["v(vdd2)"], window),
    )
    found["cpu_s"] = cpu_seconds()
    return found


if __name__ == "__main__":
    main(figures)
