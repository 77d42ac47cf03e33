import numpy as np
import pytest

from sulma import line_lap
from sulma.edges import MeasureError, read_table
from sulma.line_lap import (CLOSE, COLUMNS, ERRORS, HALF_REFERENCE, INJECT_AT, LAP, WINDOW_LEAD, carry_fit,
                            label, laps, nearer_band, schedule, secant, slips, worst)
from waves import square

PERIOD = 250.2e-12
STEP = 0.5e-12
REF_DELAY = 6e-12
# the lap of an on-time injection: the mux's reference path 4 ps faster than its ring path
RUNNING = 16 * PERIOD - 4e-12


def synthetic(natural, reference, carry, stop, slip=0.0, period=PERIOD, placement=REF_DELAY):
    """Table of a run whose first lap after the injection lasts RUNNING + carry * error + slip, the error
    being natural less reference edge. NATURAL None gives a free run. The bench places the reference's
    source PLACEMENT ahead of REFERENCE, and the edge reaches the mux REF_DELAY after its source."""
    time = np.arange(0, stop, STEP)
    first = 0.5e-9
    select, ref = schedule(natural, reference, placement)
    ref = [(at + REF_DELAY, high) for at, high in ref]
    if natural is not None:
        reference += REF_DELAY - placement
    if natural is None:
        rises = first + period * np.arange(int((stop - first) / period) + 1)
    else:
        count = int(round((natural - first) / period))
        before = natural - period * np.arange(count, -1, -1)
        error = natural - reference
        start = reference + RUNNING + carry * error + slip - LAP * period
        after = start + period * np.arange(1, 2 * LAP + 3)
        rises = np.concatenate([before, after])
        # the ring input stays high from the natural edge until the injected edge has gone round
        falls = np.concatenate([before[:-1], after - period]) + period / 2
    if natural is None:
        falls = rises + period / 2
    return {"time": time, "ring": square(time, rises, falls),
            "ref": square(time, [at for at, high in ref if high], [at for at, high in ref if not high], start=0.3),
            "out": np.zeros_like(time),
            "sel": square(time, [at for at, high in select if high], [at for at, high in select if not high], start=0.3)}


def injection(error, carry, slip=0.0, natural=INJECT_AT):
    reference = natural - error
    return laps(synthetic(natural, reference, carry, max(natural, reference) + 34 * PERIOD, slip))


@pytest.mark.parametrize("error", [-20e-12, -5e-12, 5e-12, 20e-12])
def test_laps_known_answer(error):
    found = injection(error, -0.3)
    assert found["error"] == pytest.approx(error, abs=0.02e-12)
    assert found["first"] == pytest.approx(RUNNING - 0.3 * error, abs=0.02e-12)
    assert found["second"] == pytest.approx(LAP * PERIOD, abs=0.02e-12)
    assert found["period"] == pytest.approx(PERIOD, abs=0.02e-12)


def test_carry_recovered_with_its_sign():
    for carry in (-0.3, 0.2):
        running = injection(0.0, carry)
        points = [injection(error, carry) for error in ERRORS]
        slope, singles = carry_fit(points, running)
        assert slope == pytest.approx(carry, abs=0.002)
        assert singles == pytest.approx([carry] * 4, abs=0.005)


def test_carry_fit_in_both_orders():
    # a carry that grows near lock: larger single points at +-5 ps than at +-20 ps
    def lap(error):
        return {"error": error, "first": RUNNING - 0.3 * error - 1e-12 * np.tanh(error / 5e-12)}

    running = lap(0.0)
    points = [lap(error) for error in ERRORS]
    slope, singles = carry_fit(points, running)
    backward_slope, backward = carry_fit(points[::-1], running)
    assert backward_slope == pytest.approx(slope)
    assert backward == pytest.approx(singles[::-1])
    assert worst(singles) == pytest.approx(singles[1]) and worst(backward) == pytest.approx(singles[1])
    assert singles[1] == pytest.approx(-0.3 - 0.2 * np.tanh(1), rel=1e-6)
    assert worst([-0.1, 0.4, -0.3]) == 0.4 and worst([0.4, -0.1, -0.5]) == -0.5


def test_carry_fit_refuses_what_it_cannot_fit():
    running = {"error": 0.0, "first": RUNNING}
    with pytest.raises(MeasureError):
        carry_fit([{"error": 5e-12, "first": RUNNING}], running)
    with pytest.raises(MeasureError):
        carry_fit([{"error": 5e-12, "first": RUNNING}, {"error": 5.2e-12, "first": RUNNING}], running)
    with pytest.raises(MeasureError):
        carry_fit([{"error": 0.5e-12, "first": RUNNING}, {"error": 20e-12, "first": RUNNING}], running)


def test_park_slip_known_answer():
    running = injection(0.0, -0.3)
    for park, slip in ((0.25e-9, 29e-12), (1.3e-9, -12e-12)):
        found = injection(-park, 0.0, slip=slip)
        first, second = slips(found, running)
        assert first == pytest.approx(slip, abs=0.02e-12)
        assert second == pytest.approx(0.0, abs=0.02e-12)


def test_lost_cycle_fails():
    table = synthetic(INJECT_AT, INJECT_AT, 0.0, INJECT_AT + 34 * PERIOD)
    rises = line_lap.crossings(table["time"], table["ring"], 0.0)
    gap = rises[-20]
    # the ring input held high over one period after the injection
    hold = (table["time"] > gap - PERIOD / 2) & (table["time"] < gap + PERIOD / 2)
    table["ring"][hold] = 0.3
    with pytest.raises(MeasureError):
        laps(table)


def test_missing_reference_edge_fails():
    table = synthetic(INJECT_AT, INJECT_AT, 0.0, INJECT_AT + 34 * PERIOD)
    table["ref"][:] = -0.3
    with pytest.raises(MeasureError):
        laps(table)


def test_stopped_ring_fails():
    table = synthetic(INJECT_AT, INJECT_AT, 0.0, INJECT_AT + 34 * PERIOD)
    table["ring"][:] = 0.3
    with pytest.raises(MeasureError):
        laps(table)


def test_short_run_fails():
    table = synthetic(INJECT_AT, INJECT_AT, 0.0, INJECT_AT + 20 * PERIOD)
    with pytest.raises(MeasureError):
        laps(table)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", COLUMNS)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0.2 0.3 0.4\n1e-12 0.1 nan? 0.3 0.4\n")
    with pytest.raises(MeasureError):
        read_table(garbled, COLUMNS)
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0.2 0.3 0.4\n1e-12 0.1 0.2 0.3\n")
    with pytest.raises(MeasureError):
        read_table(short, COLUMNS)


def test_labels():
    assert label(-20e-12, "ps") == "m20"
    assert label(5e-12, "ps") == "5"
    assert label(0.25e-9, "ns") == "0p25"
    assert label(1.3e-9, "ns") == "1p3"
    assert label(20e-9, "ns") == "20"


def test_schedule_holds_the_select_until_the_later_edge():
    select, ref = schedule(3.5e-9, 3.52e-9, REF_DELAY)
    assert select == [(CLOSE, False), (3.5e-9 - WINDOW_LEAD, True), (pytest.approx(3.58e-9), False)]
    assert ref[0] == (INJECT_AT - HALF_REFERENCE, False)
    assert ref[1] == (pytest.approx(3.52e-9 - REF_DELAY), True)
    select, _ = schedule(3.5e-9, 3.48e-9)
    assert select[-1] == (pytest.approx(3.56e-9), False)


def test_secant_and_band_choice():
    assert secant((0.6, 3.9e9), (0.7, 4.1e9)) == pytest.approx(0.65)
    assert secant((0.7, 4.1e9), (0.6, 3.9e9)) == pytest.approx(0.65)
    assert secant((0.6, 3.0e9), (0.7, 3.1e9)) == 0.9
    with pytest.raises(MeasureError):
        secant((0.6, 3.9e9), (0.7, 3.9e9))
    assert nearer_band((4, 3.9e9), (5, 4.3e9)) == 4
    assert nearer_band((5, 4.05e9), (4, 3.7e9)) == 5


def ring_frequency(band, control):
    """A tuning law with 9% between bands and 30% over the control range: band 4 at 0.6 V gives 3.90 GHz."""
    return 2.4e9 * 1.09 ** band * (1 + 0.5 * (control - 0.3))


def fake_run(carry, slip=0.0):
    """Stand-in for the line's run: edges from ring_frequency at the run's band and vctrl."""
    def run(folder, name, common, natural=None, reference=None, ref_delay=0.0, stop=None):
        band = sum(int(common[f"B{bit}"] > 0) << bit for bit in range(3))
        period = 1 / ring_frequency(band, float(common["VCTRL"]))
        if stop is None:
            stop = max(natural, reference) + (2 * LAP + 2) * line_lap.PERIOD
        parked = natural is not None and reference - natural > 0.2e-9
        if parked:
            return synthetic(natural, reference, 0.0, stop, slip, period, ref_delay)
        return synthetic(natural, reference, carry, stop, 0.0, period, ref_delay)
    return run


def test_measure_carry_end_to_end(monkeypatch, tmp_path):
    monkeypatch.setattr(line_lap, "run", fake_run(-0.35))
    common = {"VDD": 1.2, "VCC": 2.5}
    found = line_lap.measure_carry(tmp_path, common, log=lambda text: None)
    assert found["band"] == 4
    assert ring_frequency(4, found["vctrl"]) == pytest.approx(4e9, rel=line_lap.TOLERANCE)
    assert found["ref_delay"] == pytest.approx(REF_DELAY, abs=0.05e-12)
    assert found["carry"] == pytest.approx(-0.35, abs=0.002)
    errors = [found["laps"][f"error_{label(error, 'ps')}"]["error"] for error in ERRORS]
    assert errors == pytest.approx(list(ERRORS), abs=0.3e-12)
    monkeypatch.setattr(line_lap, "run", fake_run(0.25))
    assert line_lap.carry(tmp_path, common) == pytest.approx(0.25, abs=0.002)


def test_bench_prints_figures_and_fails_without_a_ring(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("VDD", "1.2"), ("VCC", "2.5")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(line_lap, "run", fake_run(-0.3, slip=31e-12))
    assert line_lap.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["carry"]) == pytest.approx(-0.3, abs=0.002)
    assert float(printed["carry_worst"]) == pytest.approx(-0.3, abs=0.005)
    for park in ("0p25", "1p3", "20"):
        assert float(printed[f"slip_{park}ns_ps"]) == pytest.approx(31, abs=0.05)

    def flat(*arguments, **keywords):
        table = fake_run(-0.3)(*arguments, **keywords)
        table["ring"][:] = 0.3
        return table

    monkeypatch.setattr(line_lap, "run", flat)
    assert line_lap.main([]) == 1
    assert "carry =" not in capsys.readouterr().out


def test_search_fails_when_no_band_reaches(monkeypatch, tmp_path):
    def slow(folder, name, common, **keywords):
        return synthetic(None, None, 0.0, keywords["stop"], period=1 / 3e9)

    monkeypatch.setattr(line_lap, "run", slow)
    with pytest.raises(MeasureError):
        line_lap.operating_point(tmp_path, {"VDD": 1.2, "VCC": 2.5}, log=lambda text: None)


def test_search_tunes_an_end_band_off_mid_scale(monkeypatch, tmp_path):
    """4 GHz lies above band 7's mid-scale (3.80 GHz at 0.6 V) or below band 0's (4.20 GHz at 0.6 V)."""
    for base, band in ((3.80e9 / 1.09 ** 7, 7), (4.20e9, 0)):
        def law(band_code, control, base=base):
            return base * 1.09 ** band_code * (1 + 0.5 * (control - 0.6))

        def run(folder, name, common, **keywords):
            code = sum(int(common[f"B{bit}"] > 0) << bit for bit in range(3))
            return synthetic(None, None, 0.0, keywords["stop"], period=1 / law(code, float(common["VCTRL"])))

        monkeypatch.setattr(line_lap, "run", run)
        found, control, _ = line_lap.operating_point(tmp_path, {"VDD": 1.2, "VCC": 2.5}, log=lambda text: None)
        assert found == band
        assert law(band, control) == pytest.approx(4e9, rel=line_lap.TOLERANCE)
        assert (control > 0.6) == (band == 7)
