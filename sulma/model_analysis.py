"""The MDLL's time-step model and what follows from it: step responses, jitter transfer, bandwidth and peaking."""

import math

import numpy as np

from .edges import MeasureError

EDGES = 16
GRID_POINTS = 4001


def check_loop(k, carry=0.0):
    """Both poles of the error's recursion must lie inside the unit circle."""
    if not math.isfinite(k) or not math.isfinite(carry) or not 0 < k < 2:
        raise MeasureError(f"loop gain K = {k!r} is outside 0 to 2, where the loop is unstable")
    poles = np.roots([1, -(1 + carry - k), carry])
    if np.max(np.abs(poles)) >= 1:
        raise MeasureError(f"loop gain K = {k:.4g} with a carry of {carry:.4g} puts a pole at "
                           f"{np.max(np.abs(poles)):.3f}, outside the unit circle")


def time_step(k, reference, carry=0.0, start=0.0, edges=EDGES, last=0.0):
    """Run the loop cycle by cycle for reference edge errors x[n]. Returns the output edges [n, k] and the
    natural edge's error e[n] against reference edge n + 1 (one fewer than the cycles).

    Lap n starts on the injected edge, x[n] plus the carry c times the last lap's error, and spans P[n], the
    ring's sixteen periods less the nominal. The pump then takes K e[n] off the span. That gives
    e[n+1] = (1 + c - K) e[n] - c e[n-1] for a still reference. START is P[0] and LAST the error of the lap
    before the first."""
    check_loop(k, carry)
    reference = np.asarray(reference, dtype=float)
    output = np.empty((len(reference), edges))
    errors = np.zeros(max(len(reference) - 1, 0))
    span = start
    for cycle in range(len(reference)):
        lap = reference[cycle] + carry * last
        output[cycle] = lap + np.arange(edges) / edges * span
        if cycle + 1 < len(reference):
            last = lap + span - reference[cycle + 1]
            errors[cycle] = last
            span -= k * last
    return output, errors


def step_model(k, reference, edges=EDGES, start=0.0, carry=0.0):
    """Output edge errors of the time-step model, as an array [n, k]."""
    return time_step(k, reference, carry, start, edges)[0]


def frequency_step_response(k, cycles, carry=0.0):
    """Natural edge errors after the reference period grows by a step, as a share of the step and with the sign
    taken off: 1 on the first comparison after the step, (1 - K)^n with no carry."""
    if cycles < 1:
        raise MeasureError("a step response needs at least one cycle")
    reference = np.concatenate([[0.0], np.arange(1, cycles + 1, dtype=float)])
    return -time_step(k, reference, carry)[1]


def phase_step_response(k, cycles, carry=0.0):
    """Natural edge errors from the comparison of a reference edge late by a step on, as a share of the step and
    with the sign taken off: 1, then c - K, and -K (1 - K)^(n-1) from the second on with no carry."""
    if cycles < 1:
        raise MeasureError("a step response needs at least one cycle")
    reference = np.concatenate([[0.0], np.ones(cycles)])
    return -time_step(k, reference, carry)[1]


def transfer(k, omega, carry=0.0, edges=EDGES):
    """H(w), reference jitter to output jitter over all output edges, w = 2 pi f / fref, the z-transform of
    time_step.

    With Q(z) = z^2 - (1 + c - K) z + c, the error is E = -X z (z - 1)^2 / Q and the span P = K X z (z - 1) / Q.
    Output edge k of a cycle is x[n] + c e[n-1] + (k / M) P[n], so over all output edges

        H(w) = (1 / M) sum_k (1 - c (z - 1)^2 / Q + (k / M) K z (z - 1) / Q) exp(-j w k / M).

    With no carry that is equation 4.3 of the thesis on the MDLL-based TDC (A Time-to-Digital Converter for ADC
    Jitter Error Cancellation, Section 4.1.1)."""
    check_loop(k, carry)
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    z = np.exp(1j * omega)[None, :]
    q = z * z - (1 + carry - k) * z + carry
    index = np.arange(edges)[:, None]
    edge = 1 - carry * (z - 1) ** 2 / q + index / edges * k * z * (z - 1) / q
    return np.mean(edge * np.exp(-1j * omega[None, :] * index / edges), axis=0)


def correction(k, omega, carry=0.0):
    """L(w) = K z / Q(z), the span's correction of a step in the ring's own period: 1 at zero frequency, and
    K / (1 - (1 - K) z^-1) with no carry."""
    check_loop(k, carry)
    z = np.exp(1j * np.atleast_1d(np.asarray(omega, dtype=float)))
    return k * z / (z * z - (1 + carry - k) * z + carry)


def bandwidth(k, fref, carry=0.0):
    """Lowest frequency in Hz at which |L| falls to -3 dB, or infinity if it stays above up to fref / 2."""
    omega = np.linspace(0, math.pi, GRID_POINTS)
    low = np.abs(correction(k, omega, carry)) < 1 / math.sqrt(2)
    if not np.any(low):
        return math.inf
    above, below = omega[np.argmax(low) - 1], omega[np.argmax(low)]
    for _ in range(60):
        middle = (above + below) / 2
        if abs(correction(k, middle, carry)[0]) < 1 / math.sqrt(2):
            below = middle
        else:
            above = middle
    return (above + below) / 2 * fref / (2 * math.pi)


def peaking_db(k, carry=0.0, edges=EDGES):
    """Largest |H| in dB between zero and half the reference frequency, refined around the grid's peak."""
    omega = np.linspace(1e-6, math.pi, GRID_POINTS)
    magnitude = np.abs(transfer(k, omega, carry, edges))
    best = int(np.argmax(magnitude))
    low, high = omega[max(best - 1, 0)], omega[min(best + 1, len(omega) - 1)]
    fine = np.linspace(low, high, 201)
    return float(20 * math.log10(max(np.max(np.abs(transfer(k, fine, carry, edges))), magnitude[best])))


def measured_transfer(k, omega, carry=0.0, cycles=4000, settle=400, edges=EDGES):
    """|H(w)| from the time-step model driven by a sinusoidal reference jitter, fitted over all output edges."""
    times = np.arange(cycles)
    output = step_model(k, np.sin(omega * times), edges, carry=carry)[settle:]
    moments = (times[settle:, None] + np.arange(edges)[None, :] / edges).ravel()
    basis = np.column_stack([np.sin(omega * moments), np.cos(omega * moments), np.ones_like(moments)])
    coefficients, *_ = np.linalg.lstsq(basis, output.ravel(), rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))
