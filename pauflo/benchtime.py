"""User CPU of every simulator run while signoff works, by run folder, and a summary in units of fullscale at tt.

ngspice's own analysis time leaves out a deck's control loop, so we read each ngspice process's user
CPU from /proc while it runs, keyed by its working folder. Sampling every second loses at most a
second a run.

    python3 -m pauflo.benchtime record build/benchtime.csv   # until stopped with SIGTERM or SIGINT
    python3 -m pauflo.benchtime summary build/benchtime.csv
"""

import csv
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

PROGRAMS = ("ngspice",)
PERIOD_S = 1.0
TICKS = os.sysconf("SC_CLK_TCK")


def processes():
    """(pid, start ticks, user CPU seconds, working folder) of every simulator process now running."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        if name not in PROGRAMS:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        found.append((int(entry.name), int(fields[19]), int(fields[11]) / TICKS, folder))
    return found


def record(path):
    runs = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    signal.signal(signal.SIGINT, lambda *_: stop.append(True))
    started = time.time()

    def write():
        with open(path, "w", newline="") as handle:
            out = csv.writer(handle)
            out.writerow(["folder", "user_cpu_s", "first_seen_s", "last_seen_s"])
            for (folder, _, _), (cpu, first, last) in sorted(runs.items(), key=lambda item: item[1][1]):
                out.writerow([folder, f"{cpu:.1f}", f"{first:.0f}", f"{last:.0f}"])

    while not stop:
        now = time.time() - started
        for pid, start, cpu, folder in processes():
            key = (folder, pid, start)
            first = runs.get(key, (0, now, now))[1]
            runs[key] = (cpu, first, now)
        write()
        time.sleep(PERIOD_S)
    write()


def run_name(folder):
    """The run's place under build/signoff (configuration, fault, bench and corner), or the folder itself."""
    match = re.search(r"build/signoff/(.+)$", folder) or re.search(r"/spec/([^/]+/[^/]+)$", folder)
    return match[1] if match else folder


def is_unit(name):
    """A run of fullscale at tt in the product's own configuration, not under a fault."""
    return name.endswith("fullscale/tt") and "fault" not in name


def summary(path):
    totals = defaultdict(float)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            totals[row["folder"]] += float(row["user_cpu_s"])
    units = [cpu for folder, cpu in totals.items() if is_unit(run_name(folder))]
    if len(units) != 1:
        print(f"benchtime: {len(units)} runs of fullscale at tt found, so no unit", file=sys.stderr)
        unit = None
    else:
        unit = units[0]
    print(f"{'run':60s} {'user CPU s':>10s} {'CPU min':>8s} {'units':>6s}")
    for folder, cpu in sorted(totals.items(), key=lambda item: run_name(item[0])):
        share = f"{cpu / unit:6.2f}" if unit else "     -"
        print(f"{run_name(folder)[-60:]:60s} {cpu:10.0f} {cpu / 60:8.1f} {share}")
    whole = sum(totals.values())
    print(f"all simulator runs: {whole:.0f} s, {whole / 60:.1f} CPU-minutes"
          + (f", {whole / unit:.1f} units of fullscale at tt ({unit:.0f} s)" if unit else ""))


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("record", "summary"):
        sys.exit("usage: python3 -m pauflo.benchtime record|summary FILE.csv")
    (record if sys.argv[1] == "record" else summary)(sys.argv[2])
