"""Edge times, phase errors and the reference spur of the closed-loop runs."""

import math

import numpy as np


class MeasureError(ValueError):
    """The input can't give the figure asked for."""


def read_table(path, columns):
    """Rows of numbers as written by ngspice's wrdata, one array per named column."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(columns)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows).T
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return dict(zip(columns, table))


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    before, after = value[index] - level, value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def phase_errors(reference, ring, window):
    """For each reference edge, the ring edge within +-window of it, as ring minus reference.

    A positive error is a late ring edge. A reference edge with no ring edge near it is an error:
    the loop lost an injection, and no phase error can be given for that cycle.
    """
    reference, ring = np.asarray(reference), np.asarray(ring)
    if not len(reference):
        raise MeasureError("no reference edge")
    errors = []
    for edge in reference:
        near = ring[np.abs(ring - edge) <= window]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} ring edges within {window * 1e12:.0f} ps of the reference edge at {edge * 1e9:.3f} ns")
        errors.append(near[0] - edge)
    return np.array(errors)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if not len(values):
        raise MeasureError("no value to choose from")
    return float(values[np.argmax(np.abs(values))])


def spread(values):
    """Largest minus smallest."""
    values = np.asarray(values, dtype=float)
    if not len(values):
        raise MeasureError("no value to choose from")
    return float(values.max() - values.min())


def spur_dbc(edges, per_reference=16):
    """Reference spur of a clock from its rising-edge times, in dBc.

    The edges must span whole reference periods. Their deviation from the best uniform grid is a
    phase modulation; its component at the reference frequency, a peak amplitude a in seconds, gives
    a sideband of pi f a relative to the carrier for small modulation. A sawtooth of height dt over
    the reference period so gives 20 log10(f dt).
    """
    edges = np.asarray(edges, dtype=float)
    count = len(edges) - len(edges) % per_reference
    if count < 2 * per_reference:
        raise MeasureError(f"{len(edges)} edges, fewer than two reference periods of {per_reference}")
    edges = edges[:count]
    index = np.arange(count)
    slope, start = np.polyfit(index, edges, 1)
    if slope <= 0:
        raise MeasureError("edge times do not increase")
    deviation = edges - (start + slope * index)
    component = 2 / count * np.sum(deviation * np.exp(-2j * np.pi * index / per_reference))
    amplitude = abs(component)
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(math.pi * amplitude / slope)
