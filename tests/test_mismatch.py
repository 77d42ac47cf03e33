import numpy as np
import pytest

from sulma.edges import MeasureError, read_table
from sulma.mismatch_bench import (BENCH_PERIOD, COLUMNS, REF_PERIOD, RING_PERIOD, SKEW_LIMIT, comparisons, estimate,
                                  natural_edges, offset, stimulus, worst_offset, zero_skew)

CASES = "tests/cases"
STEP = 0.5e-12
SLOPE = 0.12e-15 / 1e-12


def square(time, rises, falls, ramp=20e-12):
    """A differential CML level of +-0.3 V with straight edges centred on the given crossings."""
    changes = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    points, values, level = [0.0], [-0.3], -0.3
    for at, sign in changes:
        points += [at - ramp / 2, at + ramp / 2]
        values += [level, 0.3 * sign]
        level = 0.3 * sign
    points.append(time[-1] + 1e-9)
    values.append(level)
    return np.interp(time, points, values)


def synthetic(skews, lock_skew, ref_delay=30e-12, ring_delay=26e-12, slope=SLOPE, warm_up=0.0, delay_slope=0.0,
              idle=0.0):
    """Mux inputs and output, and a pump current whose charge over each period is -slope (skew - lock_skew).
    The reference-to-output delay moves by delay_slope for each second of skew."""
    edges = natural_edges(len(skews) + 1)
    time = np.arange(0, edges[-1] + BENCH_PERIOD, STEP)
    ring_rises = edges[0] - 4 * RING_PERIOD + RING_PERIOD * np.arange(10 * len(edges) + 4)
    ring = square(time, ring_rises, ring_rises + RING_PERIOD / 2)
    references = edges + np.array([warm_up, *skews])
    reference = square(time, references, edges + BENCH_PERIOD / 2)
    # the output follows the ring except in each comparison, where it takes the reference edge
    output_rises = [rise + ring_delay for rise in ring_rises if np.min(np.abs(rise - edges)) > 1e-12]
    output_rises += list(references + ref_delay + delay_slope * np.array([warm_up, *skews]))
    output = square(time, sorted(output_rises), ring_rises + RING_PERIOD / 2 + ring_delay)
    current = np.full_like(time, idle)
    for edge, skew in zip(edges, [warm_up, *skews]):
        # 100 ps of current with 10 ps ramps
        pulse = np.interp(time, edge + np.array([45, 55, 145, 155]) * 1e-12, [0, 1, 1, 0])
        current += pulse * -slope * (skew - lock_skew) / 100e-12
    return {"time": time, "ring": ring, "ref": reference, "out": output, "current": current,
            "ref_pfd": np.zeros_like(time), "ring_pfd": np.zeros_like(time)}, edges[1:]


def test_zero_skew_known_answer():
    skews = np.array([-12, 0, 12, 24]) * 1e-12
    for lock in (3e-12, 6e-12, -9e-12):
        charges = -SLOPE * (skews - lock)
        assert zero_skew(skews, charges) == pytest.approx(lock, abs=1e-15)


def test_zero_skew_follows_a_curved_charge():
    skews = np.array([-21, -7, 7, 21]) * 1e-12
    for lock in (-15e-12, -2e-12, 4e-12, 16e-12):
        shift = (skews - lock) * 1e12
        charges = (-0.15 * shift - 0.002 * shift ** 2) * 1e-15
        assert zero_skew(skews, charges) == pytest.approx(lock, abs=1e-16)


def test_zero_skew_in_both_orders():
    skews = np.array([-12, 0, 12, 24]) * 1e-12
    charges = -SLOPE * (skews - 5e-12)
    assert zero_skew(skews[::-1], charges[::-1]) == pytest.approx(5e-12, abs=1e-15)
    order = [2, 0, 3, 1]
    assert zero_skew(skews[order], charges[order]) == pytest.approx(5e-12, abs=1e-15)


def test_zero_skew_refuses_swapped_sign_no_crossing_and_garbage():
    skews = np.array([-12, 0, 12, 24]) * 1e-12
    with pytest.raises(MeasureError):
        zero_skew(skews, SLOPE * (skews - 5e-12))
    with pytest.raises(MeasureError):
        zero_skew(skews, -SLOPE * (skews - 40e-12))
    with pytest.raises(MeasureError):
        zero_skew(skews, [1e-15, np.nan, -1e-15, -2e-15])
    with pytest.raises(MeasureError):
        zero_skew(skews[:1], [1e-15])
    with pytest.raises(MeasureError):
        zero_skew([0, 0, 12e-12], [1e-15, 1e-15, -1e-15])
    with pytest.raises(MeasureError):
        zero_skew(skews, [1e-15, -1e-15, 1e-15, -2e-15])


def test_comparisons_read_skew_charge_and_delays():
    skews = [-12e-12, 0.0, 12e-12, 24e-12]
    table, edges = synthetic(skews, 5e-12)
    measured, charges, ref_delays, ring_delays = comparisons(table, edges)
    assert measured == pytest.approx(skews, abs=0.05e-12)
    assert charges == pytest.approx(-SLOPE * (np.array(skews) - 5e-12), abs=0.01e-15)
    assert ref_delays == pytest.approx([30e-12] * 4, abs=0.05e-12)
    assert ring_delays == pytest.approx([26e-12] * 4, abs=0.05e-12)


def test_idle_current_counts_over_a_whole_reference_period():
    skews = [-12e-12, 0.0, 12e-12, 24e-12]
    table, edges = synthetic(skews, 5e-12, idle=0.1e-6)
    charges = comparisons(table, edges)[1]
    assert charges == pytest.approx(-SLOPE * (np.array(skews) - 5e-12) + 0.1e-6 * REF_PERIOD, abs=0.01e-15)
    assert REF_PERIOD == pytest.approx(4e-9)


def test_offset_adds_mux_difference_to_lock_skew():
    table, edges = synthetic([-12e-12, 0.0, 12e-12, 24e-12], 5e-12, ref_delay=30e-12, ring_delay=26e-12)
    parts = offset(comparisons(table, edges))
    assert parts["lock_skew"] == pytest.approx(5e-12, abs=0.05e-12)
    assert parts["mux_difference"] == pytest.approx(4e-12, abs=0.05e-12)
    assert parts["offset"] == pytest.approx(9e-12, abs=0.1e-12)
    table, edges = synthetic([-12e-12, 0.0, 12e-12, 24e-12], 10e-12, ref_delay=26e-12, ring_delay=30e-12)
    assert offset(comparisons(table, edges))["offset"] == pytest.approx(6e-12, abs=0.1e-12)


def test_reference_delay_is_taken_at_the_lock_skew():
    table, edges = synthetic([-12e-12, 0.0, 12e-12, 24e-12], 5e-12, delay_slope=0.05)
    parts = offset(comparisons(table, edges))
    assert parts["mux_difference"] == pytest.approx(4.25e-12, abs=0.05e-12)
    assert parts["offset"] == pytest.approx(9.25e-12, abs=0.1e-12)


def test_estimate_is_the_straight_line_zero_within_the_limit():
    assert estimate((-16e-12, 16e-12), (2e-15, -2e-15)) == pytest.approx(0.0, abs=1e-16)
    assert estimate((-16e-12, 16e-12), (3e-15, -1e-15)) == pytest.approx(8e-12, abs=1e-16)
    assert estimate((-16e-12, 16e-12), (-1e-15, -3e-15)) == pytest.approx(-32e-12, abs=1e-16)
    assert estimate((-16e-12, 16e-12), (9e-15, 7e-15)) == SKEW_LIMIT
    with pytest.raises(MeasureError):
        estimate((-16e-12, 16e-12), (-2e-15, 2e-15))
    # a first comparison that hardly pumps
    with pytest.raises(MeasureError):
        estimate((-16e-12, 16e-12), (-0.001e-15, -0.5e-15))


def test_fine_run_alone_when_it_straddles_the_zero():
    fine = tuple(np.array(values) for values in ([1e-12, 9e-12], [0.6e-15, -0.6e-15], [30e-12] * 2, [26e-12] * 2))
    coarse = tuple(np.array(values) for values in ([-16e-12, 16e-12], [9e-15, -9e-15], [50e-12] * 2, [26e-12] * 2))
    assert offset(fine, coarse)["lock_skew"] == pytest.approx(5e-12, abs=1e-16)
    assert offset(fine, coarse)["mux_difference"] == pytest.approx(4e-12, abs=1e-16)
    # a fine run that stays on one side is joined with the coarse one
    late = (fine[0], fine[1] + 2e-15, fine[2], fine[3])
    parts = offset(late, coarse)
    assert 9e-12 < parts["lock_skew"] < 16e-12


def test_lost_edges_fail():
    table, edges = synthetic([-12e-12, 0.0, 12e-12, 24e-12], 5e-12)
    quiet = dict(table, ref=np.full_like(table["ref"], -0.3))
    with pytest.raises(MeasureError):
        comparisons(quiet, edges)
    flat = dict(table, out=np.full_like(table["out"], -0.3))
    with pytest.raises(MeasureError):
        comparisons(flat, edges)
    short = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(MeasureError):
        comparisons(short, edges)


def test_worst_offset_keeps_sign_in_both_orders():
    found = {0.3: {"offset": 2e-12}, 0.6: {"offset": -5e-12}, 0.9: {"offset": 4e-12}}
    assert worst_offset(found) == -5e-12
    assert worst_offset(dict(reversed(list(found.items())))) == -5e-12
    assert worst_offset({0.3: {"offset": 3e-12}, 0.6: {"offset": -1e-12}}) == 3e-12
    with pytest.raises(MeasureError):
        worst_offset({})


def test_stimulus_places_reference_at_each_skew():
    for warm_up, first in ((None, []), (3e-12, [3e-12])):
        values, edges = stimulus([-12e-12, 24e-12], 2.5, warm_up=warm_up)
        points = np.array(values["REF_P"].split(), dtype=float).reshape(-1, 2)
        rises = np.array([(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if b[1] > a[1]])
        assert len(edges) == 2
        assert rises - natural_edges(len(rises)) == pytest.approx(first + [-12e-12, 24e-12], abs=1e-16)
        assert rises[-2:] - edges == pytest.approx([-12e-12, 24e-12], abs=1e-16)
        assert np.all(np.diff(points[:, 0]) > 0)


def test_missing_and_garbled_tables_fail():
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/no_such_table.txt", COLUMNS)
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/mismatch_garbled_table.txt", COLUMNS)
