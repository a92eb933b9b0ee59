"""backoff: float-mode drain efficiency at 6 dB below the bench's own peak, at the trimmed operating point."""

import os
import resource
import time

from benches.backoff_search import F0, F_MIN, RECORD, Search
from pauflo.bench import cpu_seconds, main, run_dir, state, table
from pauflo.measure import backoff_value
from pauflo.waveform import MeasurementError

REQUIRED = RECORD


def read_states():
    """(index, mode, floated count, code) of every state the search ran, in run order."""
    path = run_dir() / "backoff_states.txt"
    if not path.is_file():
        raise MeasurementError("backoff_states.txt is missing")
    states = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            index, mode, count, code = (int(word) for word in words)
        except ValueError:
            raise MeasurementError(f"backoff_states.txt line {number} is not four integers: {line!r}") from None
        states.append((index, mode, count, code))
    if [item[0] for item in states] != list(range(len(states))):
        raise MeasurementError("backoff_states.txt does not number its states 0, 1, 2, ...")
    return states


def adjacent_pair(points, target):
    """The two adjacent floated counts whose state C brackets target, as ((count, dbm, de), ...)."""
    by_count = {count: (dbm, de) for count, dbm, de in points}
    for count in sorted(by_count):
        if count + 1 in by_count:
            upper, lower = by_count[count], by_count[count + 1]
            if upper[0] >= target >= lower[0]:
                return (count, *upper), (count + 1, *lower)
    raise MeasurementError(f"no two adjacent floated counts from F_MIN = {F_MIN} up bracket {target:.3f} dBm "
                           f"(state C at {sorted((c, round(d, 3)) for c, d, _ in points)})")


def budget_spent():
    """The search's note that its budget of LO cycles ran out, as (budget, cycles used, state), or None."""
    path = run_dir() / "backoff_budget.txt"
    if not path.is_file():
        return None
    try:
        budget, used, index = (int(word) for word in path.read_text().split())
    except ValueError:
        raise MeasurementError(f"backoff_budget.txt is not three numbers: {path.read_text()!r}") from None
    return budget, used, index


def figures():
    states = read_states()
    spent = budget_spent()

    # only the peak and state C
    peaks = [index for index, mode, _, _ in states if mode == 0]
    if peaks != [0]:
        raise MeasurementError("the first state, and only it, must be the ground-mode peak")
    if any(mode == 1 and count < F_MIN for _, mode, count, _ in states):
        raise MeasurementError(f"a float state floats fewer than F_MIN = {F_MIN} LSBs, which the decoder never does")
    below = [(index, count, code) for index, mode, count, code in states if mode == 1 and code < 63 - count]
    if below:
        index, count, code = below[0]
        raise MeasurementError(f"state {index} runs code {code} at {count} floated LSBs, below state C, "
                               f"which the search never does")

    measured = {index: state(table(f"backoff_{index}.txt", REQUIRED), F0) for index, *_ in states}
    peak = measured[0]["pout_dbm"]
    found = {"peak_dbm": peak}

    # 6 dB: state C (every non-floated cell ON) at two adjacent counts
    state_c = [(count, measured[index]["pout_dbm"], measured[index]["de_pct"])
               for index, mode, count, _ in states if mode == 1]
    floor = [dbm for count, dbm, _ in state_c if count == F_MIN]
    if floor and floor[0] < peak - 6:
        raise MeasurementError(f"state C at F_MIN = {F_MIN} lies below 6 dB back-off "
                               f"({floor[0]:.3f} dBm against {peak - 6:.3f} dBm)")
    try:
        first, second = adjacent_pair(state_c, peak - 6)
    except MeasurementError as error:
        if spent:
            raise MeasurementError(f"{error}; the search's budget of {spent[0]} LO cycles ran out in state {spent[2]}") from None
        raise
    value, *_ = backoff_value([first[1:], second[1:]], peak, 6)
    found.update({"de6_pct": value, "de6_fcount_lower": first[0], "de6_fcount_upper": second[0],
                  "de6_lower_dbm": first[1], "de6_upper_dbm": second[1]})

    found["states"] = len(states)
    found["cpu_s"] = cpu_seconds()
    return found


def command():
    """Run the search in one ngspice process, then judge the states it wrote."""
    started = time.monotonic()
    folder = run_dir()
    for name in ("backoff_states.txt", "backoff_budget.txt"):
        (folder / name).unlink(missing_ok=True)
    search = Search(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    try:
        search.run()
    finally:
        code = search.close()
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code}")
    found = figures()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cycles_used"] = search.used
    found["user_cpu_s"] = os.times().user + children.ru_utime
    found["wall_s"] = time.monotonic() - started
    return found


if __name__ == "__main__":
    main(command)
