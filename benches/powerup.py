"""powerup: device voltages of one cell while the rails come up, and the state its level shifters land in.

Under reset the cell must come up OFF: the on latch (h) at vdd and the hold latch (q) at vdd2.
"""

from pauflo.bench import cpu_seconds, main, table
from pauflo.measure import device_stress
from pauflo.netlist import instance_devices, subckt_devices


def figures():
    ports, devices = subckt_devices("circuits/pa_cell.spice", "pa_cell")
    connections = {port: port for port in ports}
    connections.update(vss="0", lon="lo_an", lop="lo_ap")
    devices = instance_devices(ports, devices, "xcell", connections)
    data = table("powerup.txt", ["v(vdd)", "v(vdd2)", "v(xcell.h)", "v(xcell.q)"])
    volts, device, pair, when = device_stress(data, devices)
    print(f"# worst: {device} {pair} at {when * 1e9:.2f} ns")
    end = -1
    return {"powerup_vmax_v": volts,
            "powerup_on_latch_above_vdd_v": data["v(xcell.h)"][end] - data["v(vdd)"][end],
            "powerup_hold_latch_below_vdd2_v": data["v(vdd2)"][end] - data["v(xcell.q)"][end],
            "cpu_s": cpu_seconds()}


if __name__ == "__main__":
    main(figures)
