"""backoff search: the peak, then state C at floated counts up to the adjacent pair around 6 dB back-off."""

import math
import os
import re
import sys
from pathlib import Path

from pauflo.bench import settled, state
from pauflo.ngspice import Session, text_of
from pauflo.waveform import MeasurementError, flattened, read_table

# Simulator settings of every state. The method overrides signoff's [spice] options, which come
# first in the deck. Trapezoidal integration with a 10 ps cap picked the same states and gave the same
# figures as gear with a 5 ps cap at every corner for about 0.7 of the CPU (doc/simulator-settings.md).
METHOD = "trap"
STEP_CAP = "10p"

# decoder floor on the floated count
F_MIN = 30

F0 = 2.44e9
RECORD = ["v(out)", "v(vdd2)", "i(vvdd2)", "v(vdd)", "i(vvdd)"]

# A state runs until the post script's settling test passes on its last 8 cycles, tried at each
# cycle end from cycle 13 (the window must start after 2 ns) up to 60 cycles.
EARLIEST = 13
LONGEST = 60

# The whole search gets 130 LO cycles, counted rather than timed, so that it ends within the bench's
# time at its slowest corner on any machine.
BUDGET = 130

# First count of state C. The 6 dB pairs of the CI run on commit 94596e6 lay between 36 and 41
# floated LSBs at the four corners, so a start at 40 reaches the pair in fewer states. The pair
# found does not depend on the start.
START_COUNT = 40
TOP_COUNT = 62


def log(message):
    print(message, file=sys.stderr, flush=True)


# 6 dB search

def six_db_step(runs, peak_dbm):
    """The next count of state C, or the lower count of the adjacent pair around 6 dB.

    runs holds (count, dBm) of state C in run order. Returns ("pair", count) or ("run", count).
    """
    target = peak_dbm - 6
    levels = dict(runs)
    above = [count for count, level in levels.items() if level >= target]
    below = [count for count, level in levels.items() if level < target]
    if above and below and max(above) > min(below):
        raise MeasurementError(f"state C does not fall with the floated count: {sorted(levels.items())}")
    if above and below and max(above) + 1 == min(below):
        return "pair", max(above)
    if below and min(below) <= F_MIN:
        raise MeasurementError(f"state C at F_MIN = {F_MIN} lies below 6 dB back-off "
                               f"({levels[min(below)]:.3f} dBm against {target:.3f} dBm)")
    if above and max(above) >= TOP_COUNT:
        raise MeasurementError(f"state C at {TOP_COUNT} floated LSBs lies above 6 dB back-off")

    count, level = runs[-1]
    crossing = None
    if len(runs) == 1:
        # A floated cell loads the summing node like a fraction of an ON cell, so state C gives
        # (63 - F)/(63 - F + a F) of the peak. Fit a here and solve for 6 dB.
        ratio = 10 ** ((level - peak_dbm) / 20)
        load = (63 - count) * (1 / ratio - 1) / count
        share = 10 ** (-6 / 20)
        crossing = 63 * (1 - share) / (1 - share + share * load)
    else:
        previous, previous_level = runs[-2]
        slope = (level - previous_level) / (count - previous)
        if slope < 0:
            crossing = count + (target - level) / slope

    if level >= target:
        guess = math.floor(crossing) if crossing is not None else count + 1
    else:
        guess = math.floor(crossing) + 1 if crossing is not None else count - 1
    lowest = max(above) + 1 if above else F_MIN
    highest = min(below) - 1 if below else TOP_COUNT
    return "run", min(max(guess, lowest), highest)


# Deck

def deck_text(header, netlist, fixture, title="backoff: peak and state C around 6 dB"):
    """The bench's deck: signoff's header and cells, then the core fixture without its own cells."""
    cells = text_of(netlist)
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", cells, re.MULTILINE | re.IGNORECASE)}
    extracted = re.search(r"\bxmp0_h\b", cells, re.IGNORECASE) is not None

    lines = [f"PAUFLO {title}, driven from benches/backoff_search.py",
             f".include {header}",
             f".option method={METHOD}",
             f".include {netlist}",
             ".param f0=2.44e9 code=63 fset=0"]
    for line in text_of(fixture).splitlines():
        include = re.match(r"\.include\s+\$ROOT/(\S+)", line)
        if include and include.group(1).startswith("circuits/"):
            name = Path(include.group(1)).stem.lower()
            if name not in defined:
                raise MeasurementError(f"{name} is not among the bench's cells in {netlist}")
        elif include:
            lines.extend(presets(Path(include.group(1)), extracted))
        else:
            lines.append(line)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def presets(path, extracted):
    """The .ic lines of an included file, on the flat net names when the array is extracted."""
    text = text_of(Path.cwd() / path)
    if not extracted:
        return text.splitlines()
    return [re.sub(r"v\([^)]*\)", lambda match: flattened(match.group(0)), line) for line in text.splitlines()]


def preset_nodes(lines):
    found = []
    for line in lines:
        if line.lower().startswith(".ic"):
            found += re.findall(r"(v\([^)]*\))=\{(\w+)\}", line)
    return found


# Running states

class Search:
    """States of pa_core run one after another in one ngspice process, each until it settles.

    name prefixes the deck and every file the states write, so that another bench can run states too.
    """

    def __init__(self, folder, header, netlist, name="backoff", title="backoff: peak and state C around 6 dB"):
        self.folder = Path(folder)
        self.name = name
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck_text(header, netlist, "benches/core_fixture.inc", title))
        self.session = Session(self.deck, self.folder / "run.log", self.folder)
        self.session.run("set wr_singlescale", "set wr_vecnames")
        self.used = 0
        self.states = []

    def close(self):
        return self.session.close()

    def spend(self, index):
        (self.folder / f"{self.name}_budget.txt").write_text(f"{BUDGET} {self.used} {index}\n")

    def simulate(self, mode, count, code):
        """Run one state until it settles. Returns its figures, or None when the budget ends it."""
        index = len(self.states)
        fset = max(count, F_MIN) if mode == 1 else 0
        cap = min(LONGEST, BUDGET - self.used)
        if cap < EARLIEST:
            log(f"state {index} not run: {cap} cycles of the budget of {BUDGET} are left")
            self.spend(index)
            return None

        record = self.folder / f"{self.name}_{index}.txt"
        stop = LONGEST / F0 + 2e-12
        self.session.run(f"alterparam fset = {fset}", f"alterparam code = {code}", "reset")
        for cycle in range(EARLIEST, cap + 1):
            pause = ["delete all", f"stop when time > {cycle / F0 + 1e-12:.6e}"]
            go = f"tran {STEP_CAP} {stop:.6e}" if cycle == EARLIEST else "resume"
            self.session.run(*pause, go)
            self.session.run(f"wrdata {record.name} {' '.join(RECORD)}")
            data = read_table(record, RECORD)
            if data["time"][-1] < cycle / F0:
                raise MeasurementError(f"state {index}: the transient ended at {data['time'][-1]:.6g} s, "
                                       f"short of cycle {cycle}; see run.log")
            if index == 0 and cycle == EARLIEST:
                self.check_presets()
            try:
                settled(data, F0)
            except MeasurementError as error:
                last_error = error
                continue
            break
        else:
            self.used += cap
            self.session.run("rusage time", "destroy all")
            if cap < LONGEST:
                log(f"state {index} fset {fset} code {code}: cut short at {cap} cycles, "
                    f"the budget of {BUDGET} cycles is spent ({last_error})")
                self.spend(index)
                return None
            raise MeasurementError(f"state {index} fset {fset} code {code} did not settle in {LONGEST} cycles: {last_error}")

        self.used += cycle
        self.session.run("rusage time", "destroy all")
        figures = state(data, F0)
        self.states.append((index, mode, fset, code))
        with open(self.folder / f"{self.name}_states.txt", "a") as states:
            states.write(f"{index} {mode} {fset} {code}\n")
        log(f"state {index} fset {fset} code {code}: {cycle} cycles, {figures['pout_dbm']:.4f} dBm, "
            f"{figures['de_pct']:.2f}%, {self.used} of {BUDGET} cycles used")
        return figures

    def check_presets(self):
        """The latch presets must reach the nets at time zero, on the names the netlist has."""
        nodes = preset_nodes(text_of(self.deck).splitlines())
        if not nodes:
            raise MeasurementError("the deck sets no latch presets")
        self.session.run(f"wrdata {self.name}_presets.txt " + " ".join(name for name, _ in nodes))
        data = read_table(self.folder / f"{self.name}_presets.txt", [name for name, _ in nodes])
        rails = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vdd2": float(os.environ["SIGNOFF_VDD2"])}
        wrong = [name for name, rail in nodes if abs(data[name][0] - rails[rail]) > 0.01]
        if wrong:
            raise MeasurementError(f"latch presets not met at time zero: {wrong[:4]}")
        log(f"{len(nodes)} latch presets hold at time zero")

    def run(self):
        peak = self.simulate(0, 0, 63)
        if peak is None:
            return
        peak_dbm = peak["pout_dbm"]

        # state C toward the adjacent pair around 6 dB
        runs = []
        count = START_COUNT
        while True:
            found = self.simulate(1, count, 63)
            if found is None:
                return
            runs.append((count, found["pout_dbm"]))
            verdict, count = six_db_step(runs, peak_dbm)
            if verdict == "pair":
                return
