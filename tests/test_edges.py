import math

import numpy as np
import pytest

from sulma.edges import MeasureError, crossings, phase_errors, read_table, spread, spur_dbc, worst
from sulma.loop_figures import (COLUMNS, agreement_pct, count_errors, figures, first_error, fit_gain,
                                gain_fit_error_pct, model_step_response, settling, settling_basis, step_response,
                                without_step)

CASES = "tests/cases"


def sawtooth_edges(frequency, step, periods=8):
    """Rising edges of a clock whose phase ramps by step over each reference period of 16 edges."""
    index = np.arange(16 * periods)
    return index / frequency + step * (index % 16) / 16


def test_sawtooth_spur_matches_formula():
    for step in (1e-12, 2e-12, 5e-12):
        expected = 20 * math.log10(4e9 * step)
        assert spur_dbc(sawtooth_edges(4e9, step)) == pytest.approx(expected, abs=0.2)


def test_spur_doubles_with_offset():
    ratio = spur_dbc(sawtooth_edges(3e9, 4e-12)) - spur_dbc(sawtooth_edges(3e9, 2e-12))
    assert ratio == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_ignores_sign_of_offset_and_needs_whole_periods():
    assert spur_dbc(sawtooth_edges(4e9, -2e-12)) == pytest.approx(spur_dbc(sawtooth_edges(4e9, 2e-12)), abs=0.01)
    with pytest.raises(MeasureError):
        spur_dbc(sawtooth_edges(4e9, 2e-12, periods=1)[:20])


def test_clean_clock_has_no_spur():
    assert spur_dbc(np.arange(64) / 4e9) < -150


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 1e-9, 1001)
    # High from 0.2 ns to 0.7 ns, straight 10 ps edges
    value = np.interp(time, [0, 0.2e-9, 0.21e-9, 0.7e-9, 0.71e-9, 1e-9], [0, 0, 1, 1, 0, 0])
    assert crossings(time, value, 0.5) == pytest.approx([0.205e-9], abs=1e-13)
    assert crossings(time, value, 0.5, rising=False) == pytest.approx([0.705e-9], abs=1e-13)


def test_phase_error_sign_follows_late_ring():
    reference = np.array([4e-9, 8e-9])
    assert phase_errors(reference, reference + 20e-12, 1e-9) == pytest.approx([20e-12, 20e-12])
    assert phase_errors(reference, reference - 30e-12, 1e-9) == pytest.approx([-30e-12, -30e-12])


def test_phase_error_fails_on_lost_edge():
    with pytest.raises(MeasureError):
        phase_errors(np.array([4e-9, 8e-9]), np.array([4e-9]), 1e-9)


def test_worst_and_spread_in_both_orders():
    values = [3.0, -5.0, 4.0]
    assert worst(values) == worst(values[::-1]) == -5.0
    assert worst([2.0, -1.0]) == worst([-1.0, 2.0]) == 2.0
    assert spread(values) == spread(values[::-1]) == 9.0
    with pytest.raises(MeasureError):
        worst([])


def test_missing_and_garbled_tables_fail():
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/no_such_table.txt", COLUMNS)
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/garbled_table.txt", COLUMNS)
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/short_row_table.txt", COLUMNS)


def synthetic_loop(errors, fref=250e6, vdd=1.2, vcc=2.5, mux_offset=0.0):
    """A table of PFD pulses whose ring edges trail the reference by the given errors, and mux inputs whose
    natural edges trail the reference edges by mux_offset."""
    period, step = 1 / fref, 1e-12
    time = np.arange(0, (len(errors) + 1) * period, step)
    reference = np.zeros_like(time)
    ring = np.zeros_like(time)
    output = np.sin(2 * np.pi * 16 * fref * (time - 30e-12))
    for cycle, error in enumerate(errors, 1):
        edge = cycle * period
        reference += vdd * ((time > edge) & (time < edge + 2e-9))
        ring += vdd * ((time > edge + error) & (time < edge + error + 2e-9))
    vctrl = 0.6 + 0.001 * np.arange(len(time)) / len(time)
    ref_mux = np.sin(2 * np.pi * fref * time)
    ring_mux = np.sin(2 * np.pi * 16 * fref * (time - mux_offset))
    columns = [time, reference, ring, vctrl, output, np.full_like(time, -0.01), np.full_like(time, -0.002),
               ref_mux, ring_mux]
    return dict(zip(COLUMNS, columns))


def test_loop_figures_of_a_known_transient():
    errors = [-60e-12 * 0.8**cycle for cycle in range(20)]
    found, measured = figures(synthetic_loop(errors), 250e6, 1.2, 2.5, 1e-9)
    assert measured == pytest.approx(errors[:len(measured)], abs=2e-12)
    assert found["settled_error_ps"] == pytest.approx(60 * 0.8 ** (len(measured) - 8), abs=2)
    assert found["count_errors"] == 0
    assert found["power_mw"] == pytest.approx(2.5 * 10 + 1.2 * 2, rel=1e-3)
    assert found["spur_dbc"] < -80
    assert found["mux_offset_ps"] == pytest.approx(0, abs=0.1)


def test_mux_offset_sign_and_size():
    errors = [-60e-12 * 0.8**cycle for cycle in range(12)]
    for offset in (3e-12, -2e-12, 6e-12):
        found, _ = figures(synthetic_loop(errors, mux_offset=offset), 250e6, 1.2, 2.5, 1e-9)
        assert found["mux_offset_ps"] == pytest.approx(offset * 1e12, abs=0.1)


def test_first_error_takes_the_first_comparison_after_start():
    table = synthetic_loop([-56e-12, 30e-12, -10e-12])
    assert first_error(table, 250e6, 1.2, 1e-9) == pytest.approx(-56e-12, abs=1e-12)
    assert first_error(table, 250e6, 1.2, 5e-9) == pytest.approx(30e-12, abs=1e-12)
    late = synthetic_loop([25e-12, -40e-12])
    assert first_error(late, 250e6, 1.2, 1e-9) == pytest.approx(25e-12, abs=1e-12)


def test_first_error_fails_without_a_whole_comparison():
    table = synthetic_loop([-56e-12])
    with pytest.raises(MeasureError):
        first_error(table, 250e6, 1.2, 5e-9)
    table["ring_pfd"] = np.zeros_like(table["ring_pfd"])
    with pytest.raises(MeasureError):
        first_error(table, 250e6, 1.2, 1e-9)


def test_figures_stop_before_a_later_edge():
    errors = [-60e-12 * 0.8**cycle for cycle in range(12)] + [-40e-12] * 6
    found, measured = figures(synthetic_loop(errors), 250e6, 1.2, 2.5, 1e-9, 12.5e-9 * 4)
    assert len(measured) == 12
    assert found["settled_error_ps"] == pytest.approx(60 * 0.8 ** 4, abs=1)


def test_settling_gives_first_and_last_errors_and_lock_point():
    errors = [-56e-12 + 54e-12 * (1 - 0.85**cycle) for cycle in range(30)]
    found, measured = settling(synthetic_loop(errors), 250e6, 1.2, 1e-9)
    assert found["initial_error_ps"] == pytest.approx(56, abs=1)
    assert found["settled_error_ps"] == pytest.approx(abs(errors[-8]) * 1e12, abs=1)
    assert found["lock_point_ps"] == pytest.approx(np.mean(errors[-8:]) * 1e12, abs=1)
    assert found["vctrl"] == pytest.approx(0.6, abs=0.002)
    with pytest.raises(MeasureError):
        settling(synthetic_loop(errors[:6]), 250e6, 1.2, 1e-9)


def test_count_errors_finds_a_lost_and_an_extra_edge():
    reference = np.arange(5) * 4e-9
    output = np.arange(64) * 0.25e-9 + 0.1e-9
    assert count_errors(reference, output) == 0
    assert count_errors(reference, np.delete(output, 20)) == 1
    assert count_errors(reference, np.sort(np.append(output, [1.05e-9, 9.05e-9]))) == 2


def test_step_response_sign_and_scale():
    gain, step = 0.135, 20e-12
    errors = -2e-12 - step * (1 - gain) ** np.arange(10)
    response = step_response(errors, -2e-12, step)
    assert response == pytest.approx((1 - gain) ** np.arange(10))
    assert response == pytest.approx(model_step_response(gain, 10))
    assert agreement_pct(response, gain) == pytest.approx(0, abs=1e-9)
    # a doubled gain, a response of the wrong sign, a halved step and a carry the run does not have are far off
    assert agreement_pct(response, 2 * gain) > 10
    assert agreement_pct(step_response(errors, -2e-12, -step), gain) > 150
    assert agreement_pct(step_response(errors, -2e-12, 2 * step), gain) > 40
    assert agreement_pct(response, gain, -0.3) > 25
    with pytest.raises(MeasureError):
        step_response(errors, 0, 0)
    with pytest.raises(MeasureError):
        agreement_pct(response[:5], gain)
    with pytest.raises(MeasureError):
        model_step_response(2.5, 10)


def test_agreement_with_the_carry():
    gain, carry = 0.135, -0.33
    response = model_step_response(gain, 10, carry)
    assert response[1] == pytest.approx(1 + carry - gain)
    assert agreement_pct(response, gain, carry) == pytest.approx(0, abs=1e-9)
    assert agreement_pct(response, gain, -carry) > 50
    assert agreement_pct(response, gain) > 30


def synthetic(gain, carry, lock_point=-1e-12, span=0.4e-12, last=-0.5e-12, step=20e-12, lock=8, after=10):
    """Comparisons of a loop still settling from SPAN and LAST, in lock and then after a period step."""
    settling = settling_basis(gain, carry, lock + after) @ np.array([lock_point, span, last])
    settling[lock:] -= step * model_step_response(gain, after, carry)
    return settling[:lock], settling[lock:]


@pytest.mark.parametrize("gain, carry", [(0.135, 0.0), (0.135, -0.33), (0.2, -0.15), (0.1, 0.2)])
def test_fit_recovers_gain_and_carry(gain, carry):
    lock, after = synthetic(gain, carry)
    fitted, fitted_carry, lock_point = fit_gain(lock, after, 20e-12, 2e-12)
    assert fitted == pytest.approx(gain, abs=2e-4)
    assert fitted_carry == pytest.approx(carry, abs=2e-3)
    assert lock_point == pytest.approx(-1e-12, abs=0.02e-12)
    assert gain_fit_error_pct(fitted, gain) < 0.2


def test_settling_is_taken_off_the_response():
    # The loop is still settling when the step comes: against the lock errors' mean the response drifts by
    # about 4% of the step, and against the model's own settling it is the model's step response
    gain, carry = 0.175, -0.25
    lock, after = synthetic(gain, carry, span=2e-12, last=-2e-12)
    exact = step_response(after, without_step(lock, gain, carry, len(after)), 20e-12)
    assert exact == pytest.approx(model_step_response(gain, len(after), carry), abs=1e-9)
    assert agreement_pct(step_response(after, np.mean(lock), 20e-12), gain, carry) > 3


def test_fit_under_noise():
    # Ten seeded draws of noise on each of eight comparisons in lock and ten after a 20 ps step. With 1 ps rms
    # K comes back within 0.015 rms (11%) and 0.04 at worst; with 0.2 ps rms, about the residual of the
    # transistor run at tt, within 0.006 rms (4%) and 0.01 at worst. c comes back within 0.1.
    random = np.random.default_rng(7)
    for noise, spread_limit, worst_limit in ((1e-12, 0.015, 0.04), (0.2e-12, 0.006, 0.01)):
        for carry in (-0.25, 0.0):
            lock, after = synthetic(0.135, carry)
            fits = np.array([fit_gain(lock + random.normal(0, noise, 8), after + random.normal(0, noise, 10),
                                      20e-12, 2e-12)[:2] for _ in range(10)])
            assert np.sqrt(np.mean((fits[:, 0] - 0.135) ** 2)) < spread_limit
            assert np.max(np.abs(fits[:, 0] - 0.135)) < worst_limit
            assert np.max(np.abs(fits[:, 1] - carry)) < 0.1


def test_fit_fails_on_a_short_small_or_garbled_response():
    lock, after = synthetic(0.135, -0.2)
    with pytest.raises(MeasureError):
        fit_gain(lock, after[:5], 20e-12, 2e-12)
    with pytest.raises(MeasureError):
        fit_gain(lock[:3], after, 20e-12, 2e-12)
    with pytest.raises(MeasureError):
        fit_gain(lock, after, 20e-12, 8e-12)
    with pytest.raises(MeasureError):
        fit_gain(lock, after, -20e-12, 2e-12)
    with pytest.raises(MeasureError):
        fit_gain(lock, np.where(np.arange(10) == 4, np.nan, after), 20e-12, 2e-12)
    with pytest.raises(MeasureError):
        fit_gain(lock, np.full(10, -20e-12), 20e-12, 2e-12)


def test_gain_fit_error_in_both_orders():
    assert gain_fit_error_pct(0.1418, 0.135) == pytest.approx(5.037, abs=0.01)
    assert gain_fit_error_pct(0.135, 0.1418) == pytest.approx(4.795, abs=0.01)
    with pytest.raises(MeasureError):
        gain_fit_error_pct(0.135, 0.0)


def pumped_loop(errors, volts_per_second):
    """synthetic_loop with vctrl stepping by VOLTS_PER_SECOND times each error 0.1 period after its comparison."""
    table = synthetic_loop(errors)
    period, time = 1 / 250e6, table["time"]
    vctrl = np.full_like(time, 0.6)
    for cycle, error in enumerate(errors, 1):
        vctrl += volts_per_second * error * (time > cycle * period + 0.1 * period)
    table["vctrl"] = vctrl
    return table


def test_correction_slope_sign_and_scale():
    from sulma.loop_bench import correction_slope

    errors = [-12e-12, 9e-12, 2e-12, 6e-12, -3e-12, 1e-12]
    for gain in (0.4e9, -0.4e9):
        assert correction_slope(pumped_loop(errors, gain), 250e6, 1.2, 1e-9, 1) == pytest.approx(gain, rel=0.05)

    # a steady drift under every change (a pump's static offset) leaves the slope alone
    table = pumped_loop(errors, 0.4e9)
    table["vctrl"] = table["vctrl"] + 1e-4 * table["time"] / table["time"][-1]
    assert correction_slope(table, 250e6, 1.2, 1e-9, 1) == pytest.approx(0.4e9, rel=0.1)


def test_correction_slope_undecided_or_missing():
    from sulma.loop_bench import correction_slope

    flat = [-1.5e-12, -1.0e-12, -0.5e-12, -1.2e-12, -0.8e-12]
    assert correction_slope(pumped_loop(flat, 0.4e9), 250e6, 1.2, 1e-9, 1) is None
    with pytest.raises(MeasureError):
        correction_slope(pumped_loop([-10e-12, 8e-12, 2e-12], 0.4e9), 250e6, 1.2, 1e-9, 1)
    table = pumped_loop([-10e-12, 8e-12, 2e-12, 5e-12, -1e-12], 0.4e9)
    table["ring_pfd"] = np.zeros_like(table["ring_pfd"])
    with pytest.raises(MeasureError):
        correction_slope(table, 250e6, 1.2, 1e-9, 1)
