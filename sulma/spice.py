"""Running ngspice decks made from the project's templates."""

import os
import re
import subprocess
import tempfile
import threading
from pathlib import Path

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses|"
                   r"is not a valid .* line|Unable to open", re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or printed an error."""


def fill(template, values):
    """The template's text with each @NAME@ replaced; a name left over is an error."""
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    if left := re.findall(r"@[A-Z_]+@", text):
        raise SimulationError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def run(deck, text, minutes=30):
    """Write and run one deck in batch mode. Returns the log's text, which ends with ngspice's CPU time."""
    deck = Path(deck)
    deck.write_text(text)
    log = deck.with_suffix(".log")
    stopped = threading.Event()

    def stop(process):
        stopped.set()
        process.kill()

    with tempfile.TemporaryFile("w+") as standard, tempfile.TemporaryFile("w+") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=standard, stderr=errors)

        # Reaped with wait4 for the run's own CPU time, which the bench's other runs in parallel threads would
        # blur in the process's children total. The timer stands in for wait's timeout.
        timer = threading.Timer(minutes * 60, stop, (process,))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        standard.seek(0)
        errors.seek(0)
        output = standard.read() + errors.read()
    output += f"\nngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s\n"
    log.write_text(output)
    if stopped.is_set():
        raise SimulationError(f"{deck}: ngspice ran over {minutes} minutes")
    if process.returncode or (found := ERROR.search(output)):
        line = found.group(0) if process.returncode == 0 else f"exit code {process.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({line}); see {log}")
    return output


def values(text):
    """{name: [values]} of the 'name = number' lines of a log."""
    found = {}
    for name, number in VALUE.findall(text):
        found.setdefault(name.lower(), []).append(float(number))
    return found
