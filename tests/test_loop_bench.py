import numpy as np
import pytest

from sulma.edges import MeasureError
from sulma import loop_bench, loop_figures
from sulma.loop_bench import (GRID, SETTLING_LAPS, error_fit, model_carry, phase_slope, preset_for, pump_code,
                              reference_wave, released, ring_table, sequence, volts_for)

TABLE = [3.40e9, 3.52e9, 3.64e9, 3.76e9, 3.88e9, 4.00e9, 4.12e9]


def test_preset_inverts_the_tuning_table():
    assert preset_for(TABLE, 3.70e9) == pytest.approx(0.55, abs=1e-9)
    assert preset_for(TABLE, 3.0e9) == 0.3
    assert preset_for(TABLE, 5.0e9) == 0.9
    with pytest.raises(MeasureError):
        preset_for(TABLE[::-1], 3.70e9)


def test_phase_slope_is_negative_and_scales_with_gain():
    slope = phase_slope(TABLE, 0.6)
    # 16 periods at 3.76 GHz shorten by 16 * 1.2 GHz/V / f^2
    assert slope == pytest.approx(-16 * 1.2e9 / 3.76e9 ** 2, rel=1e-6)
    steeper = [TABLE[0] + 2 * (f - TABLE[0]) for f in TABLE]
    assert phase_slope(steeper, 0.3) == pytest.approx(2 * phase_slope(TABLE, 0.3), rel=1e-6)


def test_error_fit_in_both_orders_and_its_inverse():
    first, second = (0.60, 40e-12), (0.64, -48e-12)
    for fit in (error_fit(first, second), error_fit(second, first)):
        assert fit[1] == pytest.approx(-2.2e-9)
        assert volts_for(fit, 40e-12) == pytest.approx(0.60)
        assert volts_for(fit, 0.0) == pytest.approx(0.60 + 40e-12 / 2.2e-9)
        assert volts_for(fit, -1e-9) == GRID[-1]
    with pytest.raises(MeasureError):
        error_fit((0.60, -40e-12), (0.64, 48e-12))
    with pytest.raises(MeasureError):
        error_fit((0.60, 40e-12), (0.60, -48e-12))


def test_behavioural_ring_follows_the_fit():
    fit = error_fit((0.60, 40e-12), (0.64, -48e-12))
    points = [float(word) for word in ring_table(fit, 250e6, 1.2).split(",")]
    volts, frequencies = np.array(points[0::2]), np.array(points[1::2])
    assert volts[0] == 0 and volts[-1] == 1.2
    errors = 16 / frequencies - 4e-9
    inside = errors > -1.9e-9
    assert errors[inside] == pytest.approx(fit[0] + fit[1] * volts[inside], abs=1e-14)
    assert np.all(np.diff(frequencies) >= 0)


LAW = {"pump_unit": 1.114e-6, "pump_octave": [1.0, 1.94, 3.75, 7.29], "cap": 2.0e-12}


def test_pump_code_follows_the_target_gain():
    low, gain_low = pump_code(-1.36e-9, LAW)
    high, gain_high = pump_code(-0.68e-9, LAW)
    assert high > low
    assert gain_low == pytest.approx(0.142, rel=0.04) and gain_high == pytest.approx(0.142, rel=0.04)

    # 1.03 x 1.114 uA x 3.75 x (35 + 14) x 1.36 ns / 2 pF = 0.1434, nearer 0.142 than 0.1404 one code lower
    assert low == 64 + 14


def test_pump_code_makes_up_for_the_corners_pump_and_capacitor():
    typical, _ = pump_code(-1.36e-9, LAW)
    weak, gain_weak = pump_code(-1.36e-9, LAW | {"pump_unit": 0.8 * LAW["pump_unit"]})
    large, gain_large = pump_code(-1.36e-9, LAW | {"cap": 1.25 * LAW["cap"]})
    assert weak > typical and large > typical
    assert gain_weak == pytest.approx(0.142, rel=0.04) and gain_large == pytest.approx(0.142, rel=0.04)


def test_reference_period_grows_only_after_the_step():
    timing, restart = sequence(250e6, 4)
    plain = reference_wave(timing, 1.2)
    assert plain.startswith("PULSE(0 1.2 1e-09 50p 50p")
    stepped = reference_wave(timing, 1.2, restart + 1.5 / 250e6, 20e-12)
    numbers = [float(word) for word in stepped[4:-1].split()]
    rises = np.array(numbers[2::8])
    edges = 1e-9 + np.arange(len(rises)) * 4e-9
    shift = rises - edges
    late = edges > restart + 1.5 / 250e6
    assert shift[~late] == pytest.approx(0, abs=1e-15)
    assert shift[late] == pytest.approx(20e-12 * np.arange(1, np.sum(late) + 1), abs=1e-15)
    assert np.diff(rises[late]) == pytest.approx(np.full(np.sum(late) - 1, 4.02e-9), rel=1e-9)


def test_carry_comes_from_the_parameters():
    with pytest.raises(MeasureError):
        model_carry({"cap": 2e-12})
    assert model_carry({"carry": -0.3}) == -0.3
    for garbled in (1.5, -1.0, float("nan")):
        with pytest.raises(MeasureError):
            model_carry({"carry": garbled})


@pytest.mark.parametrize("fref", [187.5e6, 250e6])
def test_pfd_released_after_the_settling_laps_while_the_reference_is_low(fref):
    period = 1 / fref
    timing, restart = sequence(fref, 10)
    run = released(restart, fref)
    assert run - restart == pytest.approx((SETTLING_LAPS + 0.5) * period, rel=1e-5)
    # the reference's rising edges sit on whole periods from the restart, so the release falls between them
    assert (run - restart) / period % 1 == pytest.approx(0.5, abs=1e-4)
    assert float(timing["STOP"]) == pytest.approx(run + 10.1 * period, rel=1e-5)


@pytest.mark.parametrize("fref", [187.5e6, 250e6])
def test_release_ramp_starts_after_the_reference_falls(fref):
    timing, restart = sequence(fref, 10)
    ramp = float(timing["RUN"])
    assert ramp - released(restart, fref) == pytest.approx(100e-12, abs=1e-15)
    assert float(timing["RUN_END"]) - ramp == pytest.approx(0.2e-9, abs=1e-15)

    # every corner of the reference pulse lies at least 40 ps from the ramp's ends
    delay, period, high = (float(timing[key]) for key in ("REF_DELAY", "REF_PERIOD", "REF_HIGH"))
    corners = [delay + edge * period + shift for edge in range(12) for shift in (0, 50e-12, 50e-12 + high, 100e-12 + high)]
    for end in (ramp, float(timing["RUN_END"])):
        assert min(abs(end - corner) for corner in corners) > 40e-12


def test_neighbour_is_on_the_targets_side():
    bands = [2.0e9, 2.5e9, 3.1e9, 3.9e9]
    assert loop_bench.neighbour(bands, 3.0e9) == (2, 1)
    assert loop_bench.neighbour(bands, 3.2e9) == (2, 3)
    assert loop_bench.neighbour(bands, 4.5e9) == (3, None)
    assert loop_bench.neighbour(bands, 1.5e9) == (0, None)


def test_central_band_prefers_the_target_nearest_mid_scale():
    low = [2.60e9, 2.68e9, 2.76e9, 2.84e9, 2.92e9, 2.97e9, 3.01e9]
    high = [2.90e9, 3.00e9, 3.10e9, 3.20e9, 3.30e9, 3.40e9, 3.50e9]
    assert loop_bench.central_band({3: low, 4: high}, 3.0e9) == 4
    assert loop_bench.central_band({4: high, 3: low}, 3.0e9) == 4
    assert loop_bench.central_band({3: low, 4: high}, 2.85e9) == 3
    assert loop_bench.central_band({4: high, 3: low}, 2.85e9) == 3


def test_central_band_passes_over_a_garbled_table():
    garbled = [3.0e9, 2.9e9, 3.1e9, 3.2e9, 3.3e9, 3.4e9, 3.5e9]
    edge = [2.60e9, 2.68e9, 2.76e9, 2.84e9, 2.92e9, 2.97e9, 3.01e9]
    assert loop_bench.central_band({2: garbled, 3: edge}, 3.0e9) == 3
    assert loop_bench.central_band({3: edge, 2: garbled}, 3.0e9) == 3
    with pytest.raises(MeasureError):
        loop_bench.central_band({2: garbled}, 3.2e9)


@pytest.mark.parametrize("fref", [187.5e6, 250e6])
def test_transistor_run_compares_ten_cycles_and_the_rows_judge_eight(fref):
    timing, restart = sequence(fref, loop_bench.LOCK_CYCLES)
    run, stop = released(restart, fref), float(timing["STOP"])
    delay, period = float(timing["REF_DELAY"]), float(timing["REF_PERIOD"])
    edges = delay + np.arange(200) * period
    assert np.count_nonzero((edges > run) & (edges < stop)) == 10
    assert loop_figures.SETTLED_CYCLES == 8


@pytest.mark.parametrize("decay, within", [(0.89, 2.5e-12), (0.86, 1.2e-12)])
def test_settling_run_leaves_eight_settled_cycles(decay, within):
    # the error closes from the early start on the lock point by a constant share each comparison, as the
    # settling run did at tt (0.89 a cycle) and as K = 0.14 would
    lock = -1.6e-12
    for fref in (187.5e6, 250e6):
        start = -loop_bench.early_target(fref)
        errors = lock + (start - lock) * decay ** np.arange(loop_bench.SETTLING_CYCLES)
        assert np.max(np.abs(loop_figures.settled(errors) - lock)) < within
        assert abs(errors[0]) > 50e-12


def test_transistor_run_starts_5_ps_early_of_the_fits_zero():
    fit = error_fit((0.60, 40e-12), (0.64, -48e-12))
    start, zero = volts_for(fit, loop_bench.START_ERROR), volts_for(fit, 0.0)
    # a higher vctrl runs the ring faster, so the natural edge comes early
    assert start > zero
    assert fit[0] + fit[1] * start == pytest.approx(-5e-12, abs=1e-15)
    assert start - zero == pytest.approx(5e-12 / 2.2e-9, rel=1e-9)


def test_preset_code_rounds_to_the_nearest_step_or_up():
    levels = (0.3, 0.9)
    step = 0.6 / 31
    assert loop_bench.preset_code(0.3 + 10.4 * step, levels) == 10
    assert loop_bench.preset_code(0.3 + 10.6 * step, levels) == 11
    assert loop_bench.preset_code(0.3 + 10.1 * step, levels, upward=True) == 11
    assert loop_bench.preset_code(0.3 + 10 * step, levels, upward=True) == 10
    assert loop_bench.preset_code(0.1, levels) == 0
    assert loop_bench.preset_code(1.2, levels, upward=True) == 31
    assert loop_bench.preset_volts(31, levels) == pytest.approx(0.9)
    assert loop_bench.preset_volts(loop_bench.preset_code(0.55, levels), levels) == pytest.approx(0.55, abs=step / 2)
    with pytest.raises(MeasureError):
        loop_bench.preset_code(0.5, (0.9, 0.3))


def test_preset_code_drives_the_five_bits():
    found = loop_bench.codes({"VDD": 1.2}, 0, 0, 17)
    assert [found[f"P{bit}"] for bit in range(5)] == [1.2, 0, 0, 0, 1.2]


def test_dac_level_interpolates_the_held_runs_in_either_order():
    levels = (0.3, 0.9)
    assert loop_bench.dac_level(12, (10, 14), (0.50, 0.58), levels) == pytest.approx(0.54)
    assert loop_bench.dac_level(12, (14, 10), (0.58, 0.50), levels) == pytest.approx(0.54)
    assert loop_bench.dac_level(9, (10, 14), (0.50, 0.58), levels) == pytest.approx(0.48)
    assert loop_bench.dac_level(31, (20, 20), (0.7, 0.7), levels) == pytest.approx(0.9)


def test_trim_charge_moves_vctrl_by_its_volts():
    points = [float(value) for value in loop_bench.trim_wave(10e-9, -6e-3, 2e-12).split()]
    times, currents = np.array(points[0::2]), np.array(points[1::2])
    charge = np.trapezoid(currents, times) if hasattr(np, "trapezoid") else np.trapz(currents, times)
    assert charge / 2e-12 == pytest.approx(-6e-3, rel=0.03)
    assert times[np.nonzero(currents)[0][0]] > 10e-9


def write_bias(path, vctrl_drift):
    time = np.linspace(0, 20e-9, 201)
    vctrl = 0.6 + vctrl_drift * time / time[-1]
    rows = np.column_stack([time, np.full_like(time, 2.1), np.full_like(time, 2.1005), vctrl])
    np.savetxt(path, rows)
    return path


def test_bias_check_passes_a_settled_preset_and_fails_a_moving_one(tmp_path):
    loop_bench.check_bias(write_bias(tmp_path / "steady.txt", 0.4e-3), 15e-9, 10e-9)
    with pytest.raises(MeasureError, match="preset DAC"):
        loop_bench.check_bias(write_bias(tmp_path / "rising.txt", 3e-3), 15e-9, 10e-9)
    with pytest.raises(MeasureError, match="preset DAC"):
        loop_bench.check_bias(write_bias(tmp_path / "falling.txt", -3e-3), 15e-9, 10e-9)


def test_bias_check_fails_without_the_vctrl_column(tmp_path):
    path = tmp_path / "short.txt"
    np.savetxt(path, np.column_stack([np.linspace(0, 1e-9, 5), np.ones(5), np.ones(5)]))
    with pytest.raises(MeasureError):
        loop_bench.check_bias(path, 0.5e-9, 0.5e-9)


@pytest.mark.parametrize("fref", [187.5e6, 250e6])
def test_rephase_aligns_before_the_sample_and_parks_across_the_restart(fref):
    period = 1 / fref
    timing, restart = sequence(fref, 10)
    align, park, unpark = (float(timing[key]) for key in ("ALIGN", "PARK", "UNPARK"))
    # align follows the falling edge before the sample, park the next, and park falls after the parked edge
    assert restart - 1.5 * period < align < restart - period - 0.2e-9
    assert park - align == pytest.approx(period, rel=1e-6)
    assert park < restart < unpark < restart + period
    # the line has run free for at least a nanosecond before the alignment
    assert align - float(timing["CLOSE_END"]) > 1e-9
    # the trim's charge is in before the pump and the PFD are released
    trim = loop_bench.trim_wave(float(timing["PRESET_OFF_END"]) + 0.1e-9, 1e-3, 2e-12).split()
    assert float(trim[-2]) < float(timing["RUN"])
    assert float(timing["PRESET_OFF"]) > unpark
