"""band: spread of peak output across 2.2, 2.44 and 2.7 GHz."""

from pauflo.bench import cpu_seconds, main, state, table

CARRIERS_MHZ = (2200, 2440, 2700)
REQUIRED = ["v(out)", "v(vdd2)", "i(vvdd2)", "v(vdd)", "i(vvdd)"]


def figures():
    found = {}
    for carrier in CARRIERS_MHZ:
        found[f"pout_{carrier}_dbm"] = state(table(f"band_{carrier}.txt", REQUIRED), carrier * 1e6)["pout_dbm"]
    powers = list(found.values())
    found["spread_db"] = max(powers) - min(powers)
    found["cpu_s"] = cpu_seconds()
    return found


if __name__ == "__main__":
    main(figures)
