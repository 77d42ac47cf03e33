import numpy as np
import pytest

from sulma.align_bench import (COLUMNS, figures, leads, level_wave, operating_point, phase_gap, reference_wave,
                               schedule)
from sulma.edges import MeasureError, read_table
from sulma.loop_bench import GRID
from waves import square

FREF = 250e6
RING = 1 / (16 * FREF)
VDD = 1.2
STEP = 1e-12


def cmos(time, rises, falls, start=0.0):
    """A CMOS level with 30 ps edges centred on the given crossings."""
    return square(time, rises, falls, ramp=30e-12, start=-0.3 if start == 0 else 0.3) / 0.6 * VDD + VDD / 2


def core_table(reference, natural, stop=12e-9, ring=RING, restart=2.5e-9, tc=4.0e-9, window=None):
    """The bench's columns for one alignment: a free ring whose rising edges include NATURAL, one reference
    edge at the mux, the restart, the new count's tc and its window just ahead of the natural edge."""
    time = np.arange(0, stop, STEP)
    rises = natural + ring * np.arange(-int(natural / ring), int((stop - natural) / ring))
    rises = rises[(rises > 0.05e-9) & (rises < stop - 0.1e-9)]
    table = {"time": time,
             "ring": square(time, rises, rises + ring / 2),
             "reference": square(time, [reference], [reference + 2e-9]),
             "window": square(time, [natural - 60e-12] if window is None else window,
                              [natural + 200e-12] if window is None else [w + 260e-12 for w in window]),
             "tc": cmos(time, [1.0e-9, tc], [1.0e-9 + 4 * ring, tc + 4 * ring]),
             "restart": cmos(time, [restart + 4 * ring], [restart], start=1)}
    return table


def test_lead_of_a_known_alignment():
    table = core_table(reference=1.6e-9, natural=1.6e-9 + 16 * RING - 50e-12)
    (reference, natural, lap, lead), = leads(table, [(1.5e-9, 3.0e-9)], FREF, VDD)
    assert reference == pytest.approx(1.6e-9, abs=0.5e-12)
    assert lap == pytest.approx(RING, rel=1e-3)
    assert lead == pytest.approx(50e-12, abs=1e-12)


def test_lead_takes_rising_edges_and_its_own_lap():
    # the ring's falling edges lie half a period off, so taking them would move the lead by 125 ps; a slower
    # ring moves the next reference by 16 of its own periods
    slow = RING * 1.01
    table = core_table(reference=1.6e-9, natural=1.6e-9 + 16 * slow + 30e-12, ring=slow)
    (_, _, lap, lead), = leads(table, [(1.5e-9, 3.0e-9)], FREF, VDD)
    assert lap == pytest.approx(slow, rel=1e-3)
    assert lead == pytest.approx(-30e-12, abs=1e-12)


def test_lead_fails_without_one_restart():
    table = core_table(reference=1.6e-9, natural=1.6e-9 + 16 * RING - 50e-12)
    with pytest.raises(MeasureError):
        leads(table, [(3.0e-9, 4.0e-9)], FREF, VDD)
    table["restart"] = cmos(table["time"], [2.6e-9, 2.9e-9], [2.5e-9, 2.8e-9], start=1)
    with pytest.raises(MeasureError):
        leads(table, [(1.5e-9, 3.0e-9)], FREF, VDD)


def test_lead_fails_without_a_window_or_a_tc():
    table = core_table(reference=1.6e-9, natural=1.6e-9 + 16 * RING - 50e-12, window=[])
    with pytest.raises(MeasureError):
        leads(table, [(1.5e-9, 3.0e-9)], FREF, VDD)
    table = core_table(reference=1.6e-9, natural=1.6e-9 + 16 * RING - 50e-12, tc=9e-9)
    with pytest.raises(MeasureError):
        leads(table, [(1.5e-9, 3.0e-9)], FREF, VDD)


def test_lead_fails_without_a_reference_before_the_restart():
    table = core_table(reference=2.7e-9, natural=2.7e-9 + 16 * RING - 50e-12, restart=2.5e-9, tc=4.0e-9)
    with pytest.raises(MeasureError):
        leads(table, [(1.5e-9, 3.0e-9)], FREF, VDD)


def test_figures_in_both_orders():
    found = [(0.0, 0.0, RING, 1000e-12), (0.0, 0.0, RING * 1.001, 20e-12)]
    for entries in (found, found[::-1]):
        result = figures(entries, FREF)
        assert result["lead_min"] == pytest.approx(20e-12)
        assert result["lead_max"] == pytest.approx(1000e-12)
        assert result["lead_max_less_step"] == pytest.approx(1000e-12 - 4 * RING)
        assert result["ring_hz"] == pytest.approx(1 / (RING * 1.0005), rel=1e-6)


def test_figures_fail_off_frequency_or_empty():
    with pytest.raises(MeasureError):
        figures([(0.0, 0.0, RING * 1.05, 50e-12)], FREF)
    with pytest.raises(MeasureError):
        figures([], FREF)


def test_phase_gap():
    even = [(0.0, 0.0, RING, index * RING / 2 + 4 * RING * (index % 2)) for index in range(8)]
    assert phase_gap(even) == pytest.approx(RING / 2)
    bunched = [(0.0, 0.0, RING, index * RING / 4) for index in range(8)]
    assert phase_gap(bunched) == pytest.approx(4 * RING - 7 * RING / 4)
    with pytest.raises(MeasureError):
        phase_gap(even[:1])


def test_schedule_spreads_phases_over_four_ring_periods():
    edges, aligns, stop = schedule(FREF)
    steps = np.diff(edges) - 1 / FREF
    assert len(edges) == 8
    assert steps == pytest.approx(np.full(7, RING / 2))
    for edge, (start, end) in zip(edges, aligns):
        assert start < edge < end
    assert all(end < start for (_, end), (start, _) in zip(aligns, aligns[1:]))
    assert stop > edges[-1] + 16 * RING
    with pytest.raises(MeasureError):
        schedule(FREF, 0)


def test_waves():
    assert level_wave([(1e-9, 2e-9)], VDD) == "0 0 1e-09 0 1.1e-09 1.2 2e-09 1.2 2.1e-09 0"
    with pytest.raises(MeasureError):
        level_wave([(1e-9, 2e-9), (2.05e-9, 3e-9)], VDD)
    points = reference_wave([1e-9], FREF, VDD).split()
    assert points[2:4] == ["1e-09", "0"] and points[-2:] == ["3.05e-09", "0"]


def test_operating_point_from_the_ring_table():
    # band b runs at (3 + b / 4) GHz at 0.6 V and 5% more each 0.1 V
    ring = {(band, volts): (3e9 + band * 0.25e9) * (1 + 0.5 * (volts - 0.6)) for band in range(8) for volts in GRID}
    band, preset = operating_point({"ring": ring}, FREF)
    assert band == 4
    assert preset == pytest.approx(0.6 + 0.018, abs=1e-3)
    band, _ = operating_point({"ring": ring}, 187.5e6)
    assert band == 0


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table("tests/cases/short_row_table.txt", COLUMNS)
