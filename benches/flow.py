"""flow: the stock ORFS flow on pa_decoder, with its routing violations and its slacks at slow and fast."""

import os
import shutil
import subprocess
from pathlib import Path

from pauflo.bench import main
from pauflo.flowreport import read_figures
from pauflo.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.sh"
OUTPUTS = ("logs", "objects", "reports", "results")
TAIL_LINES = 30


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "flow"


def command():
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)

    # ORFS's make keeps every result that is newer than its inputs, and config.mk and the hook
    # scripts are not among those, so every run starts from an empty folder.
    for name in OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)

    log = work / "flow.log"
    with open(log, "w") as handle:
        result = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-TAIL_LINES:]
        raise MeasurementError(f"the flow exited with {result.returncode}; the end of {log}:\n" + "\n".join(tail))

    return read_figures(work)


if __name__ == "__main__":
    main(command)
