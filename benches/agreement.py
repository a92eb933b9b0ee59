"""agreement: the envelope model against the extracted array at full scale and at state C, trimmed."""

import csv
import os
import time

from benches.backoff_search import Search
from pauflo import envelope
from pauflo.bench import command_times, main, run_dir
from pauflo.waveform import MeasurementError

POINTS = [("fullscale", 0, 63), ("backoff6", 1, 63)]


def command():
    started = time.monotonic()
    folder = run_dir()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / "agreement_states.txt").unlink(missing_ok=True)

    # model and its trim
    parameters, points, model = envelope.run_model(folder, header, netlist)
    trimmed = model["trimmed_fcount"]

    # the same two states on the extracted array
    search = Search(folder, header, netlist, name="agreement",
                    title="agreement: full scale and state C at the model's trimmed fcount")
    measured = []
    try:
        for _, mode, code in POINTS:
            figures = search.simulate(mode, trimmed if mode == 1 else 0, code)
            if figures is None:
                raise MeasurementError("the state search's cycle budget ran out")
            measured.append(figures)
    finally:
        status = search.close()
    if status != 0:
        raise MeasurementError(f"ngspice exited with {status}")

    rows = []
    found = {"trimmed_fcount": trimmed}
    for (point, mode, code), transistors in zip(POINTS, measured):
        fcount = trimmed if mode == 1 else 0
        modelled = points[(mode, fcount, code)]
        model_dbm = envelope.dbm(modelled["pout_w"])
        rows.append([point, mode, fcount, code, f"{model_dbm:.4f}", f"{transistors['pout_dbm']:.4f}",
                     f"{modelled['de_pct']:.3f}", f"{transistors['de_pct']:.3f}"])
        found[f"model_{point}_dbm"] = model_dbm
        found[f"transistor_{point}_dbm"] = transistors["pout_dbm"]
        found[f"model_{point}_de_pct"] = modelled["de_pct"]
        found[f"transistor_{point}_de_pct"] = transistors["de_pct"]
    with open(folder / "agreement_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "mode", "fcount", "code", "model_dbm", "transistor_dbm", "model_de_pct",
                         "transistor_de_pct"])
        writer.writerows(rows)

    found["error_fs_db"] = abs(found["model_fullscale_dbm"] - found["transistor_fullscale_dbm"])
    found["error_bo6_db"] = abs(found["model_backoff6_dbm"] - found["transistor_backoff6_dbm"])
    found["cycles_used"] = search.used
    found.update(command_times(started))
    return found


if __name__ == "__main__":
    main(command)
