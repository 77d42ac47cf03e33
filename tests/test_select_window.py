import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "select_window.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

LOW, HIGH = -0.3, 0.3


def bench_parts():
    """The bench's ring taps and reference, and its measurement, as the deck has them."""
    text = BENCH.read_text()
    taps = text[text.index(".param stop7"):text.index("rring_n ring_src_n ring_n 250") + 30]
    reference = text[text.index(".param first"):text.index("rref_n ref_src_n ref_n 250") + 27]
    measure = text[text.index(".options"):]
    return taps, reference, measure


def pwl(name, events):
    """A differential signal as a source on its _p node against a grounded _n node."""
    points = " ".join(f"{{{time}}} {level}" for time, level in events)
    return f"v{name}_p {name}_p 0 pwl(0 {LOW} {points})\nv{name}_n {name}_n 0 0\n"


def pulses(edges):
    """Rise and fall times (expressions) into PWL points with 10 ps edges."""
    events = []
    for rise, fall in edges:
        events += [(f"{rise}-5p", LOW), (f"{rise}+5p", HIGH), (f"{fall}-5p", HIGH), (f"{fall}+5p", LOW)]
    return events


# sel's fall after the later edge in the on time, 50 ps late and 20 ps early windows
ORDERS = {"early_worst": ("40p", "45p", "50p"), "on_time_worst": ("50p", "45p", "40p")}

# sel rises 20 ps after a ring fall on the first open, and 30 ps after a ring rise on the second
RING_FALL = "restart+3*delay+edge/2+{k}*period+stop7+stop11+stop13"


def synthetic_deck(delays, still_ring=False):
    taps, reference, measure = bench_parts()
    if still_ring:
        taps = re.sub(r"^xring_(p|n) ring_src_\1 tap .*$", r"vring_\1 ring_src_\1 0 {vcc}", taps, flags=re.MULTILINE)
    on, late, early = delays
    sel = [("n0-55p", f"n0+{on}"), ("n1-55p", f"r1+{late}"), ("n2-55p", f"n2+{early}"), ("n3-55p", "n3+300p"),
           ("n6-55p", "n6+40p"), ("n7-55p", "n7-60p+1900p"), ("n8-55p", "n8+40p"), ("n9-55p", "r9+30p"),
           ("n10-55p", "n10+40p"), ("n11-55p", "r11+35p"), ("n12-55p", "n12+40p"), ("n13-55p", "r13+40p"),
           ("fall_a+20p", "open1+held+200p"), ("fall_b+period/2+30p", "open2+held+200p")]
    win = [(f"n{w}-60p", f"n{w}+4*period") for w in (0, 1, 2, 3, 4, 5, 6, 8, 9, 10, 11, 12, 13)]
    win.insert(7, ("n7-60p", "n7+stop7+4*period"))
    missed = [("n3+400p", "n5-2*period"), ("n7+2.2n", "n8+2*period")]
    gref = [("n5-10p", "n5+8*period")]
    # the first ring fall after each open, in whole periods from the restart
    fall_a = f"({RING_FALL.format(k='ceil((open1-restart-3*delay-edge/2-stop7-stop11-stop13)/period)')})"
    fall_b = f"({RING_FALL.format(k='ceil((open2-restart-3*delay-edge/2-stop7-stop11-stop13)/period)')})"
    return f"""select_window measurement on synthetic edges
.param period=250p edge=25p
.param delay={{period/8}}
.param vcc=2.5 low={{vcc-0.3}} restart=2n
{taps}
{reference}
.param open1={{n13+4*period+12*period}} open2={{open1+6n+period/3}} held=3n
.param fall_a={{{fall_a}}} fall_b={{{fall_b}}}
{pwl("sel", pulses(sel))}{pwl("win", pulses(win))}{pwl("missed", pulses(missed))}{pwl("gref", pulses(gref))}
vcc_dut vcc_dut 0 {{vcc}}
rload vcc_dut 0 625
{measure}"""


def run(tmp_path, deck):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))
    return result, figures


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_figures_of_known_edges(tmp_path, order):
    result, figures = run(tmp_path, synthetic_deck(ORDERS[order]))
    assert result.returncode == 0, result.stdout[-2000:]
    for band, period in (("4g", 250.0), ("3g", 333.33)):
        delay = period / 8
        assert figures[f"window_lead_{band}_ps"] == pytest.approx(55, abs=1)
        assert figures[f"window_after_ring_fall_{band}_ps"] == pytest.approx(4 * delay - 60, abs=1)
        assert figures[f"sel_after_late_ref_{band}_ps"] == pytest.approx(45, abs=1)
        assert figures[f"sel_after_later_gate_{band}_ps"] == pytest.approx(50, abs=1)
        assert figures[f"sel_before_ring_fall_{band}_ps"] == pytest.approx(4 * delay - 50, abs=1)
        assert figures[f"backstop_after_natural_{band}_ps"] == pytest.approx(300, abs=1)
        assert figures[f"park_sel_after_ref_{band}_ps"] == pytest.approx(30, abs=1)
        assert figures[f"park_sel_before_ring_fall_{band}_ps"] == pytest.approx(4 * delay - 40, abs=1)
        assert figures[f"park_backstop_after_window_{band}_ps"] == pytest.approx(1900, abs=1)
        assert figures[f"open_after_ring_fall_{band}_ps"] == pytest.approx(20, abs=1)
        assert figures[f"open_before_ring_rise_{band}_ps"] == pytest.approx(-30, abs=1)
        assert figures[f"open_last_high_{band}_pct"] == pytest.approx(100 * 30 / period, abs=0.5)
    for flag in ("late_ref_injected", "no_ref_missed", "skip_ok", "mask_ok", "recover_ok", "window_check",
                 "park_missed_ok"):
        assert figures[flag] == 1, flag
    assert figures["select_power_mw"] == pytest.approx(10.0, rel=1e-3)
    assert figures["sel_swing_mv"] == pytest.approx(300, abs=1)


def test_ring_without_edges_prints_no_figure_and_fails(tmp_path):
    result, figures = run(tmp_path, synthetic_deck(ORDERS["early_worst"], still_ring=True))
    assert result.returncode != 0
    assert "no figure is printed" in result.stdout
    assert not [name for name in figures if name.endswith(("_ps", "_pct", "_mw"))]
