import numpy as np
import pytest

from sulma.edges import MeasureError, read_table
from sulma.loop_bench import GRID, choose_band
from sulma.modes_bench import (COLUMNS, RUNS, STOPPED, check_running, control_waves, figures, missed_flag,
                               nominal_period, pulses, reference_wave, scenario_pulses, timeline)

PERIOD = 250e-12
FREF = 250e6


def square(highs, lows, start=0.1e-9, step=1e-12, edge=20e-12):
    """A differential square wave of +-0.3 V with the given high and low times, linear edges of EDGE."""
    corners = [(0.0, -0.3), (start - edge / 2, -0.3)]
    time = start
    for high, low in zip(highs, lows):
        corners += [(time + edge / 2, 0.3), (time + high - edge / 2, 0.3)]
        time += high
        corners += [(time + edge / 2, -0.3), (time + low - edge / 2, -0.3)]
        time += low
    corners.append((time + 0.1e-9, -0.3))
    points = np.arange(0, time + 0.1e-9, step)
    times, levels = zip(*corners)
    return points, np.interp(points, times, levels)


def test_pulses_give_high_and_low_times():
    time, value = square([100e-12, 130e-12], [150e-12, 120e-12])
    starts, ends, high = pulses(time, value)
    widths = ends - starts
    assert list(high) == [True, False, True]
    assert widths == pytest.approx([100e-12, 150e-12, 130e-12], abs=0.2e-12)


def test_pulses_keep_high_and_low_apart():
    # the inverse wave swaps which pulse is high
    time, value = square([100e-12, 130e-12], [150e-12, 120e-12])
    starts, ends, high = pulses(time, -value)
    assert list(high) == [False, True, False]
    assert (ends - starts) == pytest.approx([100e-12, 150e-12, 130e-12], abs=0.2e-12)


def test_pulses_fail_on_a_still_output():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        pulses(time, np.full_like(time, -0.3))
    with pytest.raises(MeasureError):
        pulses(time, np.where(time < 0.5e-9, -0.3, 0.3))


def test_nominal_period_over_two_reference_periods():
    count = 80
    time, value = square([PERIOD / 2] * count, [PERIOD / 2] * count)
    starts, ends, high = pulses(time, value)
    rising = ends[~high]
    assert nominal_period(rising, 0.5e-9, FREF) == pytest.approx(PERIOD, rel=1e-4)
    # a line at half or one and a half the frequency does not pass as steady injection
    time, value = square([PERIOD / 3] * count, [PERIOD / 3] * count)
    starts, ends, high = pulses(time, value)
    with pytest.raises(MeasureError):
        nominal_period(ends[~high], 0.5e-9, FREF)
    time, value = square([PERIOD] * count, [PERIOD] * count)
    starts, ends, high = pulses(time, value)
    with pytest.raises(MeasureError):
        nominal_period(ends[~high], 0.5e-9, FREF)
    with pytest.raises(MeasureError):
        nominal_period(rising[:10], 0.5e-9, FREF)


def test_scenario_extremes_in_both_orders():
    scenarios = [("first", 0.0), ("second", 1e-9)]
    starts = np.array([0.1e-9, 0.3e-9, 0.6e-9, 1.0e-9, 1.2e-9, 1.5e-9])
    widths = np.array([0.2e-9, 0.3e-9, 0.25e-9, 0.2e-9, 0.1e-9, 0.3e-9])
    high = np.array([True, False, True, False, True, False])
    found = scenario_pulses(starts, starts + widths, high, scenarios)
    # the pulse from 0.85 to 1.05 ns ends in the second scenario
    assert found["first"]["shortest"][0] == pytest.approx(0.2e-9)
    assert found["first"]["longest"][0] == pytest.approx(0.3e-9)
    assert found["second"]["shortest"][0] == pytest.approx(0.1e-9)
    assert found["second"]["shortest"][2] is True
    assert found["second"]["longest"][0] == pytest.approx(0.3e-9)
    backwards = widths[::-1]
    found = scenario_pulses(starts, starts + backwards, high, scenarios)
    assert found["first"]["shortest"][0] == pytest.approx(0.1e-9)
    assert found["first"]["shortest"][2] is False
    assert found["second"]["shortest"][0] == pytest.approx(0.2e-9)
    assert found["second"]["shortest"][2] is False


def test_repeated_scenario_keeps_its_worst():
    scenarios = [("hold", 0.0), ("other", 1e-9), ("hold", 2e-9)]
    starts = np.array([0.2e-9, 1.2e-9, 2.2e-9])
    for widths in ([0.2e-9, 0.3e-9, 0.1e-9], [0.1e-9, 0.3e-9, 0.2e-9]):
        found = scenario_pulses(starts, starts + np.array(widths), np.array([True, False, True]), scenarios)
        assert found["hold"]["shortest"][0] == pytest.approx(0.1e-9)
        assert found["hold"]["longest"][0] == pytest.approx(0.2e-9)


def test_scenario_without_a_pulse_fails():
    scenarios = [("first", 0.0), ("empty", 1e-9), ("last", 2e-9)]
    starts = np.array([0.1e-9, 2.1e-9])
    with pytest.raises(MeasureError):
        scenario_pulses(starts, starts + 0.2e-9, np.array([True, False]), scenarios)


def test_figures_find_a_cut_high_time():
    highs = [PERIOD / 2] * 70
    lows = [PERIOD / 2] * 70
    highs[60] = 0.3 * PERIOD
    time, value = square(highs, lows)
    table = {"time": time, "out": value}
    cut = 0.1e-9 + 60 * PERIOD
    nominal, shortest, found = figures(table, [("steady", 0.0), ("change", cut - 1e-12)], 0.5e-9, FREF, time[-1])
    assert nominal == pytest.approx(PERIOD, rel=1e-4)
    assert shortest == pytest.approx(30, abs=0.2)
    assert found["steady"]["shortest"][0] == pytest.approx(PERIOD / 2, abs=0.2e-12)
    assert found["change"]["shortest"][2] is True


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "modes.txt"
    path.write_text("0 0.1 0 0.2 0.6\n1e-12 0.1 0 0.2\n")
    with pytest.raises(MeasureError):
        read_table(path, COLUMNS)
    path.write_text("0 0.1 0 0.2 0.6\n1e-12 0.1 x 0.2 0.6\n")
    with pytest.raises(MeasureError):
        read_table(path, COLUMNS)
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.txt", COLUMNS)


@pytest.mark.parametrize("settings", RUNS)
def test_timeline_is_ordered_and_drives_every_control(settings):
    _, fref, _, shifts, power_down = settings
    edges, changes, scenarios, stop, steady = timeline(fref, shifts, power_down)
    starts = [start for _, start in scenarios]
    assert starts == sorted(starts) and starts[-1] < stop
    assert {name for name, _ in scenarios} >= {"ref_lost", "park_lost", "to_power_down", "holdover_to_power_down"}
    waves = control_waves(changes, 1.2)
    assert set(waves) == {"open", "ref_en", "mask", "pfd_rst", "align", "park"}
    for points in waves.values():
        times = [float(word) for word in points.split()[0::2]]
        assert times == sorted(times)
    assert reference_wave(edges, fref, 1.2).startswith("0 0")
    with pytest.raises(MeasureError):
        reference_wave([1e-9, 1e-9 + 1 / fref / 4], fref, 1.2)


def rises(changes, level):
    return [time for time, levels in changes if levels.get("align") == level]


@pytest.mark.parametrize("fref", [250e6, 187.5e6])
def test_rephases_park_one_period_after_the_alignment_and_shift_the_reference(fref):
    period = 1 / fref
    edges, changes, scenarios, _, steady = timeline(fref, (0.25, 0.5, 0.75), (4.0, 4.5))
    aligned, parked = rises(changes, 1), [time for time, levels in changes if levels.get("park") == 1]
    assert len(aligned) == 4 and len(parked) == 4
    assert np.allclose(np.array(parked) - np.array(aligned), period, atol=1e-9 * period)
    # the returns move the reference by the given share of four ring periods
    step = period / 4
    spacing = np.diff(edges)
    jumps = spacing[~np.isclose(spacing, period, rtol=1e-6, atol=0)]
    assert any(np.isclose(jumps, 3 * period + 0.25 * step, rtol=1e-6, atol=0))
    assert sum(np.isclose(jumps, period + 0.25 * step, rtol=1e-6, atol=0)) == 2
    # no reference edge between the alignment of park_lost and the end of the run after its sample
    start = dict(scenarios)["park_lost"]
    assert len([edge for edge in edges if edge > start]) == 1


def test_output_that_stops_fails_in_either_level():
    time, value = square([125e-12] * 10 + [STOPPED + 0.2e-9] + [125e-12] * 10, [125e-12] * 21)
    starts, ends, _ = pulses(time, value)
    with pytest.raises(MeasureError, match="stopped"):
        check_running(starts, ends, time[-1])
    time, value = square([125e-12] * 21, [125e-12] * 10 + [STOPPED + 0.2e-9] + [125e-12] * 10)
    starts, ends, _ = pulses(time, value)
    with pytest.raises(MeasureError, match="stopped"):
        check_running(starts, ends, time[-1])
    # a parked lap of 2.5 ns passes, and so does a stop after the power-down write
    time, value = square([125e-12] * 21, [125e-12] * 10 + [2.5e-9] + [125e-12] * 10)
    starts, ends, _ = pulses(time, value)
    check_running(starts, ends, ends[-1])
    with pytest.raises(MeasureError, match="stopped at"):
        check_running(starts, ends, ends[-1] + STOPPED + 1e-9)


SEARCH = [3.149e9, 3.597e9, 3.958e9, 4.478e9, 4.997e9, 5.555e9, 6.226e9, 6.883e9]


def linear_table(low, high):
    return list(np.linspace(low, high, len(GRID)))


def measurer(tables, asked):
    def measure(candidates):
        asked.append(list(candidates))
        return {band: tables[band] for band in candidates}
    return measure


def test_band_choice_keeps_the_nearest_band_when_it_needs_vctrl_nearest_mid_scale():
    tables = {2: linear_table(3.45e9, 4.37e9), 3: linear_table(3.95e9, 4.95e9)}
    asked = []
    band, found = choose_band(SEARCH, measurer(tables, asked), 4.0e9)
    assert asked == [[2, 3]]
    assert band == 2 and set(found) == {2, 3}


def test_band_choice_takes_the_neighbour_nearer_mid_scale():
    # the nearest band at mid-scale holds 4 GHz only at 0.83 V, its neighbour at 0.45 V
    tables = {2: linear_table(3.2e9, 4.1e9), 3: linear_table(3.85e9, 4.45e9)}
    band, _ = choose_band(SEARCH, measurer(tables, []), 4.0e9)
    assert band == 3


def test_band_choice_passes_over_a_table_that_does_not_rise():
    falling = linear_table(3.85e9, 4.45e9)
    falling[4], falling[5] = falling[5], falling[4]
    tables = {2: linear_table(3.2e9, 4.1e9), 3: falling}
    band, _ = choose_band(SEARCH, measurer(tables, []), 4.0e9)
    assert band == 2
    with pytest.raises(MeasureError):
        choose_band(SEARCH, measurer({2: falling[::-1], 3: falling}, []), 4.0e9)


def test_band_choice_at_the_top_band_measures_it_alone():
    asked = []
    band, _ = choose_band(SEARCH, measurer({7: linear_table(6.0e9, 7.5e9)}, asked), 7.6e9)
    assert asked == [[7]] and band == 7


MISSED_SCENARIOS = [("injection", 11e-9), ("ref_lost", 15e-9), ("ref_return", 25e-9), ("to_holdover", 30e-9),
                    ("from_holdover", 32e-9), ("park_lost", 40e-9), ("holdover_to_power_down", 50e-9)]


def flag(changes, stop=55e-9, vdd=1.2):
    """The missed flag as a table: high from reset, then the given (time, level) changes with 50 ps edges."""
    corners = [(0.0, vdd)]
    for time, level in changes:
        corners += [(time, corners[-1][1]), (time + 50e-12, level * vdd)]
    corners.append((stop, corners[-1][1]))
    time = np.arange(0, stop, 5e-12)
    times, levels = zip(*corners)
    return {"time": time, "missed": np.interp(time, times, levels)}


def test_missed_flag_rises_after_the_reference_stops_in_steady_injection_and_in_a_park():
    table = flag([(9.7e-9, 0), (17.6e-9, 1), (27e-9, 0), (44e-9, 1)])
    found = missed_flag(table, MISSED_SCENARIOS, 1.2)
    assert found == pytest.approx([17.6e-9 + 25e-12, 44e-9 + 25e-12], abs=5e-12)


def test_missed_flag_high_with_the_reference_present_is_a_lost_injection():
    table = flag([(9.7e-9, 0), (13.7e-9, 1)])
    with pytest.raises(MeasureError, match="13.7"):
        missed_flag(table, MISSED_SCENARIOS, 1.2)
    # never cleared after reset: no window took its edge
    with pytest.raises(MeasureError, match="from the start"):
        missed_flag(flag([]), MISSED_SCENARIOS, 1.2)
    # a re-phase that leaves a window missed before forced holdover
    with pytest.raises(MeasureError, match="forced holdover"):
        missed_flag(flag([(9.7e-9, 0), (17.6e-9, 1), (44e-9, 0)]), MISSED_SCENARIOS, 1.2)
    # the last injected window resolves after forced holdover begins, and masked windows miss later
    table = flag([(9.7e-9, 0), (17.6e-9, 1), (30.2e-9, 0), (32.5e-9, 1), (35e-9, 0), (44e-9, 1)])
    assert missed_flag(table, MISSED_SCENARIOS, 1.2)[1] == pytest.approx(44e-9 + 25e-12, abs=5e-12)
    # a flag already high from masked windows when the parked lap starts need only stay high
    table = flag([(9.7e-9, 0), (17.6e-9, 1), (27e-9, 0), (33e-9, 1)])
    assert missed_flag(table, MISSED_SCENARIOS, 1.2)[1] == pytest.approx(40e-9)


def test_missed_flag_that_stays_low_fails():
    with pytest.raises(MeasureError, match="ref_lost"):
        missed_flag(flag([(9.7e-9, 0)]), MISSED_SCENARIOS, 1.2)
    # a rise that falls again before the return is not a held flag
    with pytest.raises(MeasureError, match="ref_lost"):
        missed_flag(flag([(9.7e-9, 0), (17.6e-9, 1), (20e-9, 0)]), MISSED_SCENARIOS, 1.2)
    # no miss in the parked lap whose reference stopped
    with pytest.raises(MeasureError, match="park_lost"):
        missed_flag(flag([(9.7e-9, 0), (17.6e-9, 1), (27e-9, 0)]), MISSED_SCENARIOS, 1.2)
