import math

import numpy as np
import pytest

from sulma.edges import MeasureError
from sulma.model_analysis import bandwidth, measured_transfer, peaking_db, step_model, transfer


def test_bandwidth_at_the_low_end_of_the_window():
    assert bandwidth(0.126, 187.5e6) / 1e6 == pytest.approx(4.0, abs=0.03)


def test_bandwidth_follows_k_and_fref():
    assert bandwidth(0.252, 187.5e6) / bandwidth(0.126, 187.5e6) == pytest.approx(2.15, abs=0.01)
    assert bandwidth(0.126, 250e6) / bandwidth(0.126, 187.5e6) == pytest.approx(250 / 187.5, rel=1e-9)


def test_peaking_known_answers():
    assert peaking_db(0.145) == pytest.approx(0.50, abs=0.01)
    assert peaking_db(0.18) == pytest.approx(0.61, abs=0.01)


def test_peaking_catches_a_doubled_gain():
    assert peaking_db(0.29) > 0.85
    assert peaking_db(0.0725) < 0.3


def test_closed_form_matches_the_time_step_model():
    for k in (0.135, 0.18):
        for omega in (0.05, 0.4, 1.2, 2.8):
            assert abs(transfer(k, omega)[0]) == pytest.approx(measured_transfer(k, omega), rel=1e-3)


def natural_errors(output, reference):
    """Natural edge less the next reference edge, from the period of each cycle's output edges."""
    period = 16 * (output[:, 1] - output[:, 0])
    return period[:-1] + reference[:-1] - reference[1:]


def test_time_step_model_corrects_the_period_the_right_way():
    # The ring starts 10 ps slow over 16 periods: the error decays by (1 - K) each cycle, keeping its sign
    k = 0.135
    reference = np.zeros(30)
    errors = natural_errors(step_model(k, reference, start=10e-12), reference)
    assert errors[0] == pytest.approx(10e-12, rel=1e-9)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(len(errors) - 1, 1 - k), rel=1e-9)


def test_reference_step_is_taken_at_once():
    # A reference 10 ps late from cycle 5: the injected edge follows it at once, and the period correction
    # that the early natural edge caused decays afterwards (thesis, equation 4.6)
    k = 0.135
    reference = np.where(np.arange(30) >= 5, 10e-12, 0.0)
    output = step_model(k, reference)
    assert output[5:, 0] == pytest.approx(np.full(25, 10e-12), rel=1e-12)
    errors = natural_errors(output, reference)
    assert errors[4] == pytest.approx(-10e-12, rel=1e-9)
    assert errors[5] == pytest.approx(k * 10e-12, rel=1e-9)
    assert errors[6:] / errors[5:-1] == pytest.approx(np.full(len(errors) - 6, 1 - k), rel=1e-9)


def test_unstable_gain_fails():
    for k in (0.0, -0.1, 2.0, math.nan):
        with pytest.raises(MeasureError):
            bandwidth(k, 250e6)
        with pytest.raises(MeasureError):
            peaking_db(k)
