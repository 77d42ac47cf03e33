import os
import stat

import pytest

from sulma import spice

# Stand-in for ngspice: spends CPU, prints a value and a warning, and exits with the deck's first word
FAKE = """#!/usr/bin/env python3
import sys, time
deck = open(sys.argv[2]).read().split()
start = time.process_time()
while time.process_time() - start < float(deck[1]):
    pass
print("gain = 2.5")
print("warning on stderr", file=sys.stderr)
sys.exit(int(deck[0]))
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def cpu_line(text):
    lines = [line for line in text.splitlines() if line.startswith("ngspice CPU time")]
    assert len(lines) == 1
    return float(lines[0].split()[3])


def test_log_ends_with_the_runs_own_cpu_time(fake_ngspice):
    text = spice.run(fake_ngspice / "deck.sp", "0 0.6")
    assert spice.values(text) == {"gain": [2.5]}
    assert "warning on stderr" in text
    assert cpu_line(text) == pytest.approx(0.6, abs=0.25)
    assert (fake_ngspice / "deck.log").read_text() == text

    # a longer run reads longer, and the CPU line is no figure
    longer = spice.run(fake_ngspice / "long.sp", "0 1.5")
    assert cpu_line(longer) == pytest.approx(1.5, abs=0.25)
    assert cpu_line(longer) > cpu_line(text)


def test_failed_run_raises_and_keeps_its_log(fake_ngspice):
    with pytest.raises(spice.SimulationError, match="exit code 3"):
        spice.run(fake_ngspice / "deck.sp", "3 0")
    assert "ngspice CPU time" in (fake_ngspice / "deck.log").read_text()


def test_run_over_its_time_is_stopped(fake_ngspice):
    with pytest.raises(spice.SimulationError, match="ran over"):
        spice.run(fake_ngspice / "deck.sp", "0 30", minutes=0.02)
