"""Bandwidth and jitter-transfer peaking of the discrete-time MDLL model."""

import math

import numpy as np

from .edges import MeasureError

EDGES = 16
GRID_POINTS = 4001


def check_gain(k):
    if not math.isfinite(k) or not 0 < k < 2:
        raise MeasureError(f"loop gain K = {k!r} is outside 0 to 2, where the loop is unstable")


def bandwidth(k, fref):
    """-3 dB bandwidth in Hz of a loop whose error decays by (1 - K) each reference cycle."""
    check_gain(k)
    if k == 1:
        return math.inf
    return -math.log(abs(1 - k)) * fref / (2 * math.pi)


def period_correction(k, omega):
    """D(w): the natural edge's error over M periods for a unit reference jitter."""
    z = np.exp(1j * np.asarray(omega, dtype=float))
    return k * (1 - 1 / z) / (1 - (1 - k) / z)


def transfer(k, omega, edges=EDGES):
    """H(w), reference jitter to output jitter over all output edges, w = 2 pi f / fref.

    The capacitor integrates the pump's charge and each injection resets the ring's phase, so the loop is
    first order in the period error. With d[n] the natural edge's error over M ring periods and x[n] the
    reference edge's jitter, d[n+1] = (1 - K) d[n] + K (x[n+1] - x[n]). That is equation 4.3 of the
    thesis on the MDLL-based TDC (A Time-to-Digital Converter for ADC Jitter Error Cancellation, Section
    4.1.1),

        t_out(z) / t_err(z) = -K / (1 - (1 - K) z^-1),

    where a moving reference edge puts the time step t_err = -(1 - z^-1) x on the feedback path. Output
    edge k of cycle n copies the reference and then follows the corrected period, y[n, k] = x[n] + (k / M) d[n]
    for k = 0 .. M - 1, so over all output edges

        H(w) = (1 / M) sum_k (1 + (k / M) D(w)) exp(-j w k / M),   D(w) = K (1 - z^-1) / (1 - (1 - K) z^-1).
    """
    check_gain(k)
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    index = np.arange(edges)[:, None]
    correction = period_correction(k, omega)[None, :]
    return np.mean((1 + index / edges * correction) * np.exp(-1j * omega[None, :] * index / edges), axis=0)


def peaking_db(k, edges=EDGES):
    """Largest |H| in dB between zero and half the reference frequency, refined around the grid's peak."""
    omega = np.linspace(1e-6, math.pi, GRID_POINTS)
    magnitude = np.abs(transfer(k, omega, edges))
    best = int(np.argmax(magnitude))
    low, high = omega[max(best - 1, 0)], omega[min(best + 1, len(omega) - 1)]
    fine = np.linspace(low, high, 201)
    return float(20 * math.log10(max(np.max(np.abs(transfer(k, fine, edges))), magnitude[best])))


def step_model(k, reference, edges=EDGES, start=0.0):
    """Output edge errors of the time-step model for reference edge errors x[n], as an array [n, k]. start is
    the natural edge's error over the first cycle, with the reference still."""
    check_gain(k)
    reference = np.asarray(reference, dtype=float)
    period = np.zeros(len(reference))
    period[0] = start
    for cycle in range(1, len(reference)):
        error = period[cycle - 1] + reference[cycle - 1] - reference[cycle]
        period[cycle] = period[cycle - 1] - k * error
    return reference[:, None] + np.arange(edges)[None, :] / edges * period[:, None]


def measured_transfer(k, omega, cycles=4000, settle=400, edges=EDGES):
    """|H(w)| from the time-step model driven by a sinusoidal reference jitter, fitted over all output edges."""
    times = np.arange(cycles)
    output = step_model(k, np.sin(omega * times), edges)[settle:]
    moments = (times[settle:, None] + np.arange(edges)[None, :] / edges).ravel()
    basis = np.column_stack([np.sin(omega * moments), np.cos(omega * moments), np.ones_like(moments)])
    coefficients, *_ = np.linalg.lstsq(basis, output.ravel(), rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))
