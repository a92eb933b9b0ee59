"""One ngspice process driven through its pipe mode, for benches whose search runs in Python."""

import itertools
import subprocess
from pathlib import Path

from .waveform import MeasurementError


class Session:
    """ngspice -p on a deck, with every line it prints copied to a log.

    Each call to run() sends a batch of commands and waits for an echoed marker, so the batch has
    finished, a paused transient included, when run() returns its output lines.
    """

    def __init__(self, deck, log, folder):
        self.log = open(log, "w")
        self.markers = itertools.count()
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run("set nomoremode", "set noaskquit")

    def run(self, *commands):
        marker = f"pauflo-sync-{next(self.markers)}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasurementError(f"ngspice ended before {commands[0]!r}; see {self.log.name}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return lines
            lines.append(line.rstrip("\n"))
        self.log.flush()
        raise MeasurementError(f"ngspice ended during {commands[0]!r} (exit {self.process.wait()}); "
                               f"see {self.log.name}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
        code = self.process.wait()
        self.log.close()
        return code


def text_of(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None
