"""model: monotonic steps in both modes and the trimmed mode step, on the envelope model."""

import os
import time

from pauflo import envelope
from pauflo.bench import command_times, main, run_dir


def parameter_figures(parameters):
    """The cell runs' main figures beside the rows, for the datasheet."""
    found = {key: value for key, value in parameters.items() if key.startswith(("r_on_", "r_off_", "plate_share_", "swing_"))}
    found["c_unit_msb_ff"] = parameters["c_unit_msb"] * 1e15
    found["c_node_ff"] = parameters["c_node"] * 1e15
    floated = envelope.series_c(parameters["c_unit_msb"], parameters["c_bottom_msb"])
    found["r"] = floated / parameters["c_unit_msb"]
    return found


def command():
    started = time.monotonic()
    folder = run_dir()
    parameters, points, found = envelope.run_model(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    envelope.write_codes(folder / "model_codes.csv", points, found["trimmed_fcount"])
    found.update(parameter_figures(parameters))
    found.update(command_times(started))
    return found


if __name__ == "__main__":
    main(command)
