import math

import numpy as np
import pytest

from sulma.edges import MeasureError
from sulma.model_analysis import (bandwidth, correction, frequency_step_response, measured_transfer, peaking_db,
                                  phase_step_response, step_model, time_step, transfer)

FREF = 250e6


def first_order_corner(k, fref):
    """-3 dB of K / (1 - (1 - K) z^-1): cos w = 1 - K^2 / (2 (1 - K))."""
    return math.acos(1 - k * k / (2 * (1 - k))) * fref / (2 * math.pi)


def peak_frequency(k, carry):
    omega = np.linspace(1e-4, math.pi, 20001)
    return omega[np.argmax(np.abs(transfer(k, omega, carry)))] * FREF / (2 * math.pi)


def test_bandwidth_at_the_low_end_of_the_window():
    assert bandwidth(0.126, 187.5e6) / 1e6 == pytest.approx(4.0, abs=0.03)


def test_bandwidth_without_carry_is_the_first_order_corner():
    for k, fref in ((0.126, 187.5e6), (0.252, 187.5e6), (0.145, 250e6)):
        assert bandwidth(k, fref) == pytest.approx(first_order_corner(k, fref), rel=1e-6)
    assert bandwidth(0.252, 187.5e6) / bandwidth(0.126, 187.5e6) == pytest.approx(2.168, abs=0.002)
    assert bandwidth(0.126, 250e6) / bandwidth(0.126, 187.5e6) == pytest.approx(250 / 187.5, rel=1e-6)


def test_a_negative_carry_slows_the_loop():
    # The bandwidth follows the slow pole, 0.899 at c = -0.3 against 0.865 with no carry
    slow = (0.565 + math.sqrt(0.565 ** 2 + 4 * 0.3)) / 2
    assert bandwidth(0.135, FREF, -0.3) / bandwidth(0.135, FREF) == pytest.approx(math.log(slow) / math.log(0.865),
                                                                                  abs=0.01)
    assert bandwidth(0.135, FREF, 0.3) > bandwidth(0.135, FREF)


def test_peaking_without_carry():
    assert peaking_db(0.135) == pytest.approx(0.46, abs=0.01)
    assert peaking_db(0.145) == pytest.approx(0.50, abs=0.01)
    assert peaking_db(0.18) == pytest.approx(0.61, abs=0.01)


def test_peaking_catches_a_doubled_gain():
    assert peaking_db(0.29) > 0.85
    assert peaking_db(0.0725) < 0.3


def test_peaking_with_carry_near_half_the_reference():
    # The design review gives 1.3 and 2.8 dB near 110 MHz at K = 0.135, to a tenth of a dB
    assert peaking_db(0.135, -0.2) == pytest.approx(1.3, abs=0.05)
    assert peaking_db(0.135, -0.3) == pytest.approx(2.8, abs=0.05)
    assert 100e6 < peak_frequency(0.135, -0.3) < FREF / 2
    assert 85e6 < peak_frequency(0.135, -0.2) < FREF / 2


def test_peaking_catches_a_swapped_carry_or_a_doubled_gain():
    for carry, expected in ((-0.2, 1.3), (-0.3, 2.8)):
        assert abs(peaking_db(0.135, -carry) - expected) > 0.5
        assert abs(peaking_db(0.27, carry) - expected) > 0.5
        assert abs(peaking_db(0.0675, carry) - expected) > 0.3


@pytest.mark.parametrize("carry", [0.0, -0.2, -0.3, 0.25])
def test_transfer_matches_a_direct_run(carry):
    for k in (0.135, 0.18):
        for omega in (0.05, 0.4, 1.2, 2.8):
            assert abs(transfer(k, omega, carry)[0]) == pytest.approx(measured_transfer(k, omega, carry), rel=1e-3)


def z_transform(sequence, z):
    return np.sum(np.asarray(sequence) * z ** -np.arange(len(sequence)))


@pytest.mark.parametrize("carry", [0.0, -0.3, 0.2])
def test_step_responses_match_the_z_transform(carry):
    # A period step gives the error E = z^2 / Q and the span K z^2 / ((z - 1) Q), the step response of
    # L = K z / Q; a phase step gives E = z (z - 1) / Q. Summed at |z| = 1.3, where 400 cycles converge.
    k, cycles = 0.135, 400
    for z in (1.3, 1.3 * np.exp(0.7j), 1.3 * np.exp(2.5j)):
        q = z * z - (1 + carry - k) * z + carry
        assert z_transform(frequency_step_response(k, cycles, carry), z) == pytest.approx(z * z / q, rel=1e-9)
        assert z_transform(phase_step_response(k, cycles, carry), z) == pytest.approx(z * (z - 1) / q, rel=1e-9)
        spans = k * np.cumsum(np.concatenate([[0.0], frequency_step_response(k, cycles - 1, carry)]))
        assert z_transform(spans, z) == pytest.approx(k * z * z / ((z - 1) * q), rel=1e-9)


def test_correction_is_whole_at_zero_frequency():
    for carry in (0.0, -0.3):
        assert abs(correction(0.135, 0.0, carry)[0]) == pytest.approx(1, rel=1e-12)


def test_frequency_step_without_carry_decays_by_one_less_k():
    k = 0.135
    assert frequency_step_response(k, 12) == pytest.approx((1 - k) ** np.arange(12), rel=1e-12)


def test_frequency_step_with_carry_follows_the_recursion():
    k, carry = 0.135, -0.33
    response = frequency_step_response(k, 8, carry)
    assert response[:3] == pytest.approx([1, 1 + carry - k, (1 + carry - k) ** 2 - carry], rel=1e-12)
    assert response[3:] == pytest.approx((1 + carry - k) * response[2:-1] - carry * response[1:-2], rel=1e-12)
    # a swapped carry or a doubled gain gives another response
    assert np.max(np.abs(frequency_step_response(k, 8, -carry) - response)) > 0.3
    assert np.max(np.abs(frequency_step_response(2 * k, 8, carry) - response)) > 0.1


def test_phase_step_returns_as_minus_k():
    # A reference 1 late: the first comparison sees it whole, and the injection puts the ring on it, so the
    # next sees only the span's correction K less the carry of the first error (thesis, equation 4.6)
    k = 0.135
    assert phase_step_response(k, 6) == pytest.approx(np.concatenate([[1], -k * (1 - k) ** np.arange(5)]), rel=1e-12)
    assert phase_step_response(k, 3, -0.33)[1] == pytest.approx(-0.33 - k, rel=1e-12)


def test_time_step_model_corrects_the_period_the_right_way():
    # The ring starts 10 ps slow over 16 periods: the error decays by (1 - K) each cycle, keeping its sign
    k = 0.135
    _, errors = time_step(k, np.zeros(30), start=10e-12)
    assert errors[0] == pytest.approx(10e-12, rel=1e-9)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(len(errors) - 1, 1 - k), rel=1e-9)


def test_reference_step_is_taken_at_once():
    # A reference 10 ps late from cycle 5: the injected edge follows it at once, and the edges of each cycle
    # spread by the span
    k = 0.135
    reference = np.where(np.arange(30) >= 5, 10e-12, 0.0)
    output = step_model(k, reference)
    assert output[5:, 0] == pytest.approx(np.full(25, 10e-12), rel=1e-12)
    assert 16 * (output[6, 1] - output[6, 0]) == pytest.approx(k * 10e-12, rel=1e-9)


def test_carry_moves_the_next_injected_edge():
    k, carry = 0.135, -0.3
    reference = np.where(np.arange(10) >= 3, 10e-12, 0.0)
    output, errors = time_step(k, reference, carry)
    assert errors[2] == pytest.approx(-10e-12, rel=1e-9)
    assert output[3, 0] == pytest.approx(10e-12 + carry * errors[2], rel=1e-9)


def test_unstable_loops_fail():
    for k in (0.0, -0.1, 2.0, math.nan):
        with pytest.raises(MeasureError):
            bandwidth(k, 250e6)
        with pytest.raises(MeasureError):
            peaking_db(k)
    for carry in (1.1, -1.0, math.nan):
        with pytest.raises(MeasureError):
            peaking_db(0.135, carry)
        with pytest.raises(MeasureError):
            frequency_step_response(0.135, 10, carry)
    with pytest.raises(MeasureError):
        frequency_step_response(0.135, 0)
