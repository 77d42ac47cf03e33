from pathlib import Path

import numpy as np
import pytest

from sulma import mismatch_bench, spice
from sulma.edges import MeasureError, read_table
from sulma.mismatch_bench import (BENCH_PERIOD, COLUMNS, FINE_STEP, MAX_STEPS, REACH, REF_PERIOD,
                                  RING_PERIOD, SKEW_LIMIT, comparisons, estimate, fine, natural_edges,
                                  nominal_netlist, offset, rough_zero, run, stimulus, worst_offset, zero_beyond,
                                  zero_skew)
from waves import square

CASES = "tests/cases"
STEP = 0.5e-12
SLOPE = 0.12e-15 / 1e-12


def synthetic(skews, lock_skew, ref_delay=30e-12, ring_delay=26e-12, slope=SLOPE, warm_up=0.0, delay_slope=0.0,
              idle=0.0):
    """Mux inputs and output, and a pump current whose charge over each period is -slope (skew - lock_skew).
    The reference-to-output delay moves by delay_slope for each second of skew."""
    edges = natural_edges(len(skews) + 1)
    time = np.arange(0, edges[-1] + BENCH_PERIOD, STEP)
    ring_rises = edges[0] - 2 * RING_PERIOD + RING_PERIOD * np.arange(10 * len(edges) + 2)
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
from waves import square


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


def test_offset_of_a_pair_around_the_lock():
    fine = tuple(np.array(values) for values in ([1e-12, 9e-12], [0.6e-15, -0.6e-15], [30e-12] * 2, [26e-12] * 2))
    parts = offset(fine)
    assert parts["lock_skew"] == pytest.approx(5e-12, abs=1e-16)
    assert parts["mux_difference"] == pytest.approx(4e-12, abs=1e-16)
    assert parts["offset"] == pytest.approx(9e-12, abs=1e-16)
    assert not parts["beyond"]


def test_offset_extrapolates_a_pair_on_one_side():
    # 0.15 fC/ps and +0.45 fC at the later comparison: the lock lies 3 ps past it
    fine = tuple(np.array(values) for values in ([40e-12, 50e-12], [1.95e-15, 0.45e-15], [35e-12] * 2, [30e-12] * 2))
    parts = offset(fine)
    assert parts["beyond"]
    assert parts["lock_skew"] == pytest.approx(53e-12, abs=1e-16)
    assert parts["offset"] == pytest.approx(58e-12, abs=1e-16)


def test_zero_beyond_known_answer_in_both_orders():
    skews = np.array([40e-12, 50e-12])
    charges = -0.15e-15 / 1e-12 * (skews - 53e-12)
    assert zero_beyond(skews, charges) == pytest.approx(53e-12, abs=1e-16)
    assert zero_beyond(skews[::-1], charges[::-1]) == pytest.approx(53e-12, abs=1e-16)
    # all negative: the lock lies earlier than every comparison, from the two earliest
    skews = np.array([-30e-12, -40e-12, -20e-12])
    charges = -0.15e-15 / 1e-12 * (skews + 46e-12)
    assert zero_beyond(skews, charges) == pytest.approx(-46e-12, abs=1e-16)


def test_zero_beyond_refuses_far_zero_crossing_swapped_sign_and_garbage():
    skews = np.array([40e-12, 50e-12])
    with pytest.raises(MeasureError):
        zero_beyond(skews, -0.15e-15 / 1e-12 * (skews - 50e-12 - REACH - 1e-12))
    with pytest.raises(MeasureError):
        zero_beyond(skews, [0.5e-15, -0.5e-15])
    with pytest.raises(MeasureError):
        zero_beyond(skews, [0.5e-15, 1.5e-15])
    with pytest.raises(MeasureError):
        zero_beyond(skews, [np.nan, 0.5e-15])
    with pytest.raises(MeasureError):
        zero_beyond(skews[:1], [0.5e-15])


def test_rough_zero_between_the_pair_around_it():
    skews = np.array([-20e-12, 10e-12, 40e-12])
    # steeper at later skews, as the PFD and pump give near a late lock
    charges = np.array([9e-15, 5e-15, -1e-15])
    assert rough_zero(skews, charges) == pytest.approx(35e-12, abs=1e-16)
    assert rough_zero(skews[::-1], charges[::-1]) == pytest.approx(35e-12, abs=1e-16)
    charges = np.array([3e-15, -1.5e-15, -6e-15])
    assert rough_zero(skews, charges) == pytest.approx(0.0, abs=1e-16)


def test_rough_zero_on_one_side_uses_the_nearest_pair_within_the_limit():
    skews = np.array([-20e-12, 10e-12, 40e-12])
    assert rough_zero(skews, [9e-15, 6e-15, 3e-15]) == SKEW_LIMIT
    assert rough_zero(skews, [7e-15, 5e-15, 0.2e-15]) == pytest.approx(41.25e-12, abs=1e-16)
    assert rough_zero(skews, [-1e-15, -3e-15, -5e-15]) == pytest.approx(-35e-12, abs=1e-16)
    with pytest.raises(MeasureError):
        rough_zero(skews, [-5e-15, -3e-15, -1e-15])
    with pytest.raises(MeasureError):
        rough_zero(skews[:1], [1e-15])


def test_nominal_netlist_marks_only_the_named_blocks():
    text = "\n".join([
        "* cells", ".subckt pfd ref ring vdd vss", "XM1 a ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1", ".ends pfd",
        ".subckt inj_mux a b vcc vss", "XQ1 vcc a b vss npn13G2 nx=1", "XR1 b vss vss rppd w=1e-6 l=9e-6 m=1 b=0",
        ".ends inj_mux", "Xtop a b vcc 0 inj_mux"])
    lines = nominal_netlist(text, ["inj_mux"]).splitlines()
    assert lines[5].endswith("nx=1 mm_ok=0") and lines[6].endswith("b=0 mm_ok=0")
    assert "mm_ok" not in lines[2] and "mm_ok" not in lines[8]
    both = nominal_netlist(text, ["inj_mux", "pfd"]).splitlines()
    assert sum("mm_ok=0" in line for line in both) == 3
    assert nominal_netlist(text, []) == text + "\n"
    with pytest.raises(MeasureError):
        nominal_netlist(text, ["charge_pump"])


def test_a_run_stopped_for_its_time_step_is_repeated_at_the_last_limit(tmp_path, monkeypatch):
    skews = [-5e-12, 5e-12]
    table, _ = synthetic(skews, 2e-12)
    limits = []

    def fake(deck, text, minutes=30):
        limits.append(text.split("tran ")[1].split()[3])
        deck = Path(deck)
        if len(limits) == 1:
            deck.with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
            raise spice.SimulationError("exit code 1")
        np.savetxt(tmp_path / "fine6_6.txt", np.column_stack([table[name] for name in COLUMNS]))
        return ""

    monkeypatch.setattr(mismatch_bench.spice, "run", fake)
    common = {"HEADER": "h", "NETLIST": "n", "ROOT": ".", "VDD": 1.2, "VCC": 2.5, "LOW": 2.2, "EDGE": 25e-12,
              "SOURCE_R": 250, "B0": 0, "B1": 0, "B2": 0, "STEP": "1p", **{f"C{bit}": 0 for bit in range(7)}}
    found = run(tmp_path, "fine6", common, skews, (6,), warm_up=0.0)[6]
    assert limits == list(MAX_STEPS)
    assert found[1] == pytest.approx(-SLOPE * (np.array(skews) - 2e-12), abs=0.01e-15)


def test_other_failures_are_not_repeated(tmp_path, monkeypatch):
    calls = []

    def fake(deck, text, minutes=30):
        calls.append(deck)
        Path(deck).with_suffix(".log").write_text("Error: unknown subckt\n")
        raise spice.SimulationError("exit code 1")

    monkeypatch.setattr(mismatch_bench.spice, "run", fake)
    common = {"HEADER": "h", "NETLIST": "n", "ROOT": ".", "VDD": 1.2, "VCC": 2.5, "LOW": 2.2, "EDGE": 25e-12,
              "SOURCE_R": 250, "B0": 0, "B1": 0, "B2": 0, "STEP": "1p", **{f"C{bit}": 0 for bit in range(7)}}
    with pytest.raises(spice.SimulationError):
        run(tmp_path, "fine6", common, [-5e-12, 5e-12], (6,), warm_up=0.0)
    assert len(calls) == 1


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


def pairs_from(lock):
    """A stand-in for run(): the fine pair's comparisons for a charge that falls 0.15 fC/ps through lock."""
    calls = []

    def fake(folder, name, common, skews, controls, warm_up=None):
        calls.append(warm_up)
        skews = np.array(skews)
        return {controls[0]: (skews, -0.15e-15 / 1e-12 * (skews - lock), np.full(2, 35e-12), np.full(2, 30e-12))}
    return fake, calls


def test_fine_runs_a_second_pair_around_a_zero_outside_the_first(monkeypatch):
    fake, calls = pairs_from(20e-12)
    monkeypatch.setattr(mismatch_bench, "run", fake)
    found = fine(None, {}, 3, 5e-12)
    assert calls == [pytest.approx(5e-12), pytest.approx(20e-12)]
    assert len(found[0]) == 4
    assert offset(found)["lock_skew"] == pytest.approx(20e-12, abs=1e-16)


def test_fine_keeps_one_pair_around_the_lock_or_at_the_limit(monkeypatch):
    fake, calls = pairs_from(7e-12)
    monkeypatch.setattr(mismatch_bench, "run", fake)
    assert len(fine(None, {}, 6, 5e-12)[0]) == 2
    # a lock past the limit: the second pair would sit where the first one does
    fake, calls = pairs_from(-SKEW_LIMIT - FINE_STEP - 6e-12)
    monkeypatch.setattr(mismatch_bench, "run", fake)
    found = fine(None, {}, 6, -SKEW_LIMIT)
    assert calls == [-SKEW_LIMIT]
    parts = offset(found)
    assert parts["beyond"]
    assert parts["lock_skew"] == pytest.approx(-SKEW_LIMIT - FINE_STEP - 6e-12, abs=1e-16)
