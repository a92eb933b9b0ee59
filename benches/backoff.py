"""backoff: float-mode drain efficiency at exactly 6 dB and 12 dB below the bench's own peak."""

from pauflo.bench import cpu_seconds, main, state, table
from pauflo.measure import backoff_value

F0 = 2.44e9
FLOAT_STATES = 5
REQUIRED = ["v(out)", "v(vdd2)", "i(vvdd2)", "v(vdd)", "i(vvdd)"]


def figures():
    peak = state(table("backoff_0.txt", REQUIRED), F0)
    floats = [state(table(f"backoff_{k}.txt", REQUIRED), F0) for k in range(1, FLOAT_STATES + 1)]
    points = [(found["pout_dbm"], found["de_pct"]) for found in floats]
    found = {"peak_dbm": peak["pout_dbm"], "state_c_dbm": floats[0]["pout_dbm"]}
    for backoff in (6, 12):
        value, target, lower, upper = backoff_value(points, peak["pout_dbm"], backoff)
        found[f"de{backoff}_pct"] = value
        found[f"de{backoff}_lower_state"] = lower + 1
        found[f"de{backoff}_upper_state"] = upper + 1
    for k, item in enumerate(floats, start=1):
        found[f"state{k}_dbm"] = item["pout_dbm"]
        found[f"state{k}_de_pct"] = item["de_pct"]
    found["cpu_s"] = cpu_seconds()
    return found


if __name__ == "__main__":
    main(figures)
