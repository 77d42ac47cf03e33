"""Running ngspice decks made from the project's templates."""

import re
import subprocess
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
    """Write and run one deck in batch mode. Returns the log's text."""
    deck = Path(deck)
    deck.write_text(text)
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran over {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode or (found := ERROR.search(output)):
        line = found.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({line}); see {log}")
    return output


def values(text):
    """{name: [values]} of the 'name = number' lines of a log."""
    found = {}
    for name, number in VALUE.findall(text):
        found.setdefault(name.lower(), []).append(float(number))
    return found
