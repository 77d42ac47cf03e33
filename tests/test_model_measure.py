import numpy as np
import pytest

from sulma.edges import MeasureError
from sulma import model_measure
from sulma.model_measure import (GRID, LAW_CODES, LAW_TOLERANCE, PUMP_CODES, block_deck, chain_latency,
                                 detector_gain, fit_pump_law, law_error, net_charges, paired_delays, pulse_overlap,
                                 settle_time, snake, bias_settle_from, BAND_SETTLE)


def law(unit, octaves, code):
    return unit * octaves[code >> 5] * (35 + (code & 31))


def test_pump_law_fit_recovers_unit_and_octaves():
    octaves = (1.0, 1.94, 3.75, 7.29)
    currents = {code: law(1.1e-6, octaves, code) for code in (0, 31, 32, 63, 64, 95, 96, 127)}
    unit, gains, residual = fit_pump_law(currents)
    assert unit == pytest.approx(1.1e-6, rel=1e-9)
    assert gains == pytest.approx(octaves, rel=1e-9)
    assert residual < 1e-9


def test_pump_law_fit_needs_two_codes_an_octave():
    currents = {code: law(1e-6, (1, 2, 4, 8), code) for code in (0, 31, 32, 63, 64, 95, 96)}
    with pytest.raises(MeasureError):
        fit_pump_law(currents)


def swapped(code, first, second):
    """The code that a decoder with bits first and second exchanged passes on."""
    if (code >> first & 1) != (code >> second & 1):
        code ^= (1 << first) | (1 << second)
    return code


def test_law_check_passes_a_pump_that_follows_the_law():
    octaves = (1.0, 1.94, 3.75, 7.29)
    unit, gains, _ = fit_pump_law({code: law(1.1e-6, octaves, code) for code in PUMP_CODES})
    # 1% low at every one-bit code, as a finite output resistance gives
    currents = {code: 0.99 * law(1.1e-6, octaves, code) for code in LAW_CODES}
    assert law_error(unit, gains, currents) == pytest.approx(1 / 0.99 - 1, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3, 4), (1, 6), (4, 5), (0, 2)])
def test_law_check_sees_a_swapped_decoder(first, second):
    octaves = (1.0, 1.94, 3.75, 7.29)
    currents = {code: law(1.1e-6, octaves, swapped(code, first, second)) for code in PUMP_CODES + LAW_CODES}
    unit, gains, _ = fit_pump_law({code: currents[code] for code in PUMP_CODES})
    assert law_error(unit, gains, {code: currents[code] for code in LAW_CODES}) > LAW_TOLERANCE


def test_law_check_needs_positive_currents():
    with pytest.raises(MeasureError):
        law_error(1e-6, (1, 2, 4, 8), {})
    with pytest.raises(MeasureError):
        law_error(1e-6, (1, 2, 4, 8), {1: 36e-6, 2: 0.0})


def test_detector_gain_and_offset_sign():
    icp = 100e-6
    offsets = np.array([-20e-12, -5e-12, 5e-12, 20e-12])
    # gain 0.9; zero charge with the ring edge 3 ps late
    charges = 0.9 * icp * (offsets - 3e-12)
    gain, offset = detector_gain(offsets, charges, icp)
    assert gain == pytest.approx(0.9, rel=1e-9)
    assert offset == pytest.approx(3e-12, abs=1e-16)
    gain, offset = detector_gain(offsets[::-1], charges[::-1], icp)
    assert gain == pytest.approx(0.9, rel=1e-9) and offset == pytest.approx(3e-12, abs=1e-16)


def test_reversed_detector_and_one_sided_offsets_fail():
    offsets = np.array([-20e-12, -5e-12, 5e-12, 20e-12])
    with pytest.raises(MeasureError):
        detector_gain(offsets, -1e-4 * offsets, 1e-4)
    with pytest.raises(MeasureError):
        detector_gain(np.array([5e-12, 20e-12, 50e-12]), np.array([1e-15, 2e-15, 3e-15]), 1e-4)


def test_net_charge_of_known_pulses():
    time = np.arange(0, 12e-9, 1e-12)
    current = np.zeros_like(time)
    current[(time > 1.0e-9) & (time < 1.1e-9)] = 100e-6
    current[(time > 5.0e-9) & (time < 5.05e-9)] = -100e-6
    charges = net_charges({"time": time, "current": current}, [1e-9, 5e-9], 4e-9)
    assert charges == pytest.approx([10e-15, -5e-15], rel=0.03)
    with pytest.raises(MeasureError):
        net_charges({"time": time, "current": current}, [9e-9], 4e-9)


def test_pulse_overlap_is_the_shorter_common_part():
    time = np.arange(0, 2e-9, 1e-12)
    up = 1.2 * ((time > 0.50e-9) & (time < 0.62e-9))
    down = 1.2 * ((time > 0.55e-9) & (time < 0.62e-9))
    assert pulse_overlap(time, up, down, 0.6, 0, 2e-9) == pytest.approx(70e-12, abs=2e-12)
    assert pulse_overlap(time, down, up, 0.6, 0, 2e-9) == pytest.approx(70e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        pulse_overlap(time, up, np.zeros_like(time), 0.6, 0, 2e-9)


def test_chain_latency_traces_back_through_dividers():
    # tap edges every 125 ps; each stage answers 40 ps after its input's edge and halves the rate
    tap = np.arange(0, 20e-9, 125e-12)
    first = tap[::2] + 40e-12
    second = first[::2] + 40e-12
    output = second[::2][5:8] + 40e-12
    assert chain_latency([tap, first, second], output) == pytest.approx(np.full(3, 120e-12), abs=1e-15)


def test_chain_latency_fails_without_a_recent_input_edge():
    tap = np.arange(0, 2e-9, 125e-12)
    first = tap[::2] + 40e-12
    with pytest.raises(MeasureError):
        chain_latency([tap, first], np.array([5e-9]))


def test_paired_delays_need_an_output_edge():
    assert paired_delays(np.array([1e-9, 2e-9]), np.array([1.03e-9, 2.04e-9]), 100e-12) == \
        pytest.approx([30e-12, 40e-12], abs=1e-16)
    with pytest.raises(MeasureError):
        paired_delays(np.array([1e-9, 2e-9]), np.array([1.03e-9]), 100e-12)


def test_settle_time_of_a_decay_and_an_unsettled_run():
    time = np.linspace(0, 100e-9, 10001)
    error = 0.5 * np.exp(-time / 5e-9)
    assert settle_time(time, error, 5e-3, 20e-9) == pytest.approx(5e-9 * np.log(100), rel=1e-3)
    with pytest.raises(MeasureError):
        settle_time(time, 0.5 * np.exp(-time / 50e-9), 5e-3, 20e-9)


def test_snake_covers_the_grid_without_jumps():
    segments = snake()
    assert {(band, round(vctrl, 1)) for band, vctrl in segments} == {(band, round(vctrl, 1)) for band in range(8)
                                                                    for vctrl in GRID}
    steps = [abs(b[1] - a[1]) for a, b in zip(segments, segments[1:])]
    assert max(steps) <= 0.1 + 1e-9


def test_snake_runs_the_first_point_of_a_band_after_the_settling_segments():
    segments = snake(settle=3)
    # band 0 starts at once; band 1 starts from the top with three segments ahead of its first point
    assert segments[:len(GRID)] == [(0, vctrl) for vctrl in GRID]
    assert segments[len(GRID):len(GRID) + 4] == [(1, GRID[-1])] * 4
    assert segments[len(GRID) + 4] == (1, GRID[-2])
    assert len(snake(settle=3)) - len(snake(settle=0)) == 3 * 7
    assert len(snake()) == 8 * len(GRID) + 7 * BAND_SETTLE


def test_ring_table_keeps_the_last_run_of_a_point_on_the_model_deck(monkeypatch, tmp_path):
    taken = {}

    def numbered(folder, name, common, segments, deck, minutes):
        taken["deck"] = deck
        taken["solver"] = common["SOLVER"]
        return [float(index) for index in range(len(segments))]

    monkeypatch.setattr(model_measure, "free_ring", numbered)
    table = model_measure.ring_table(tmp_path, {})
    segments = snake()
    last = max(index for index, segment in enumerate(segments) if segment == (1, GRID[-1]))
    assert table[(1, round(GRID[-1], 1))] == last and last == len(GRID) + BAND_SETTLE
    assert table[(0, round(GRID[0], 1))] == 0
    assert taken["deck"] == "benches/model_ring.sp" and len(table) == 8 * len(GRID) and taken["solver"] == ""


def test_ring_table_runs_again_with_klu_only_after_a_failed_operating_point(monkeypatch, tmp_path):
    from sulma import spice
    solvers = []

    def failing_once(message):
        def run(folder, name, common, segments, deck, minutes):
            solvers.append(common["SOLVER"])
            if len(solvers) == 1:
                (tmp_path / f"{name}.log").write_text(message)
                raise spice.SimulationError(f"{name}: ngspice failed")
            return [1e9 + index for index in range(len(segments))]
        return run

    monkeypatch.setattr(model_measure, "free_ring", failing_once("Error: Transient op failed, timestep too small\n"))
    table = model_measure.ring_table(tmp_path, {})
    assert solvers == ["", "klu"] and len(table) == 8 * len(GRID)

    # any other failure, a time-out among them, stops the bench
    solvers.clear()
    monkeypatch.setattr(model_measure, "free_ring", failing_once("Error: no such vector t0_p\n"))
    with pytest.raises(spice.SimulationError):
        model_measure.ring_table(tmp_path, {})
    assert solvers == [""]


def test_measure_joins_the_free_ring_run_beside_the_other_decks(monkeypatch, tmp_path):
    from sulma import model_measure

    known = model_measure.read_parameters("tests/cases/model_params_tt.txt")
    blocks = {key: value for key, value in known.items() if key not in ("ring", "corner", "vdd")}
    monkeypatch.setattr(model_measure, "block_parameters", lambda folder, common, report: dict(blocks))
    monkeypatch.setattr(model_measure, "ring_table", lambda folder, common: dict(known["ring"]))
    found = model_measure.measure(tmp_path, {"VDD": known["vdd"]}, "tt")
    assert found["ring"] == known["ring"] and found["pump_unit"] == known["pump_unit"]
    assert found["preset_high"] == known["preset_high"] and found["carry"] == known["carry"]

    # a failed ring run stops the bench, and so does a failed block deck
    def broken(*arguments):
        raise MeasureError("model_ring: the ring does not run")

    monkeypatch.setattr(model_measure, "ring_table", broken)
    with pytest.raises(MeasureError, match="ring does not run"):
        model_measure.measure(tmp_path, {"VDD": known["vdd"]}, "tt")
    monkeypatch.setattr(model_measure, "ring_table", lambda folder, common: dict(known["ring"]))
    monkeypatch.setattr(model_measure, "block_parameters", broken)
    with pytest.raises(MeasureError):
        model_measure.measure(tmp_path, {"VDD": known["vdd"]}, "tt")


def test_block_deck_takes_the_corner_and_netlist_of_the_bench(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n.lib cornerMOSlv.lib mos_tt\n.include ../build/netlists/bias.spice\n"
                     ".include ../spice/delay_line.sp\nvvcc vcc 0 {vcc}\n.end\n")
    lines = block_deck(bench, "/run/header.spice", "/run/cells.spice", root="/project").splitlines()
    assert lines == ["* title", ".include /run/header.spice", ".include /run/cells.spice",
                     ".include /project/spice/delay_line.sp", "vvcc vcc 0 {vcc}", ".end"]


PRESET_LOG = "out_code0_v = 0.3123\nout_code31_v = 0.8982\nstep_min_mv = 18.7\nsettle_ns = 65.1\n"
V2I_LOG = "step_ns = 4.08\nfailures = 0\n"


@pytest.fixture
def decks(monkeypatch, tmp_path):
    logs = {}
    monkeypatch.setattr(model_measure.spice, "run", lambda deck, text, minutes: logs[deck.name])
    return logs, {"HEADER": "/run/header.spice", "NETLIST": "/run/cells.spice"}, tmp_path


def test_preset_and_v2i_figures_come_from_their_benches(decks):
    logs, common, folder = decks
    logs["model_preset.sp"], logs["model_v2i.sp"] = PRESET_LOG, V2I_LOG
    assert model_measure.preset_dac(folder, common) == pytest.approx(
        {"preset_low": 0.3123, "preset_high": 0.8982, "preset_settle": 65.1e-9})
    assert model_measure.v2i_step(folder, common) == pytest.approx(4.08e-9)


@pytest.mark.parametrize("deck, log", [
    ("model_preset.sp", PRESET_LOG.replace("settle_ns = 65.1\n", "")),            # settling not printed
    ("model_preset.sp", PRESET_LOG + "out_code31_v = 0.9\n"),                     # printed twice
    ("model_v2i.sp", V2I_LOG.replace("failures = 0", "failures = 1")),             # a measure failed
    ("model_v2i.sp", V2I_LOG.replace("step_ns = 4.08", "step_ns = 1000")),          # the bench's failed value
])
def test_a_missing_or_failed_figure_stops_the_bench(decks, deck, log):
    logs, common, folder = decks
    logs["model_preset.sp"], logs["model_v2i.sp"] = PRESET_LOG, V2I_LOG
    logs[deck] = log
    with pytest.raises(MeasureError):
        model_measure.preset_dac(folder, common)
        model_measure.v2i_step(folder, common)


def select_table(rises, falls, stop=5.2e-9, step=1e-12):
    """The select deck's table: tap at 4 GHz, sel high between each rise and fall."""
    time = np.arange(0, stop, step)
    tap = np.sin(2 * np.pi * 4e9 * (time - 0.125e-9))
    sel = np.full_like(time, -0.3)
    for rise, fall in zip(rises, falls):
        sel[(time >= rise) & (time < fall)] = 0.3
    return {"time": time, "tap": tap, "sel": sel}


def test_select_latency_passes_over_opens_rise_and_needs_one_window():
    from sulma.model_measure import select_figures
    # the tap falls through zero at whole quarters of a nanosecond, so a rise at 4.04 ns is 40 ps late
    found = select_figures(select_table([0.43e-9, 4.04e-9], [1.09e-9, 4.9e-9]))
    assert found["select_latency"] == pytest.approx(40e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        select_figures(select_table([0.43e-9], [1.09e-9]))
    with pytest.raises(MeasureError):
        select_figures(select_table([2.04e-9, 4.04e-9], [2.5e-9, 4.9e-9]))


def bias_table(ramp, returns, pd_fall=150e-9):
    """Replica errors that fall from 0.5 V as exponentials: RAMP time constants from t=0 for the two powered
    cases, RETURNS from pd_fall for the two power-down cases (held at 0.5 V before it)."""
    time = np.linspace(0, 300e-9, 30001)
    table = {"time": time}
    for case, tau in zip(("low", "high"), ramp):
        table[f"{case}_rep"] = 0.5 * np.exp(-time / tau)
        table[f"{case}_ref"] = np.zeros_like(time)
    for case, tau in zip(("low_pd", "high_pd"), returns):
        table[f"{case}_rep"] = np.where(time < pd_fall, 0.5, 0.5 * np.exp(-(time - pd_fall) / tau))
        table[f"{case}_ref"] = np.zeros_like(time)
    return table


def test_bias_settle_takes_the_longest_of_ramp_and_return():
    # 5 mV from 0.5 V takes ln(100) time constants; the return counts from pd falling, not from zero
    step = np.log(100)
    assert bias_settle_from(bias_table((5e-9, 8e-9), (3e-9, 4e-9))) == pytest.approx(8e-9 * step, rel=1e-3)
    assert bias_settle_from(bias_table((8e-9, 5e-9), (3e-9, 4e-9))) == pytest.approx(8e-9 * step, rel=1e-3)
    assert bias_settle_from(bias_table((5e-9, 4e-9), (12e-9, 6e-9))) == pytest.approx(12e-9 * step, rel=1e-3)
    assert bias_settle_from(bias_table((5e-9, 4e-9), (6e-9, 12e-9))) == pytest.approx(12e-9 * step, rel=1e-3)


def test_bias_settle_fails_on_a_return_that_does_not_settle_or_a_missing_column():
    with pytest.raises(MeasureError):
        bias_settle_from(bias_table((5e-9, 4e-9), (6e-9, 100e-9)))
    table = bias_table((5e-9, 4e-9), (6e-9, 12e-9))
    del table["high_pd_ref"]
    with pytest.raises(KeyError):
        bias_settle_from(table)
