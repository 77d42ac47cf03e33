"""Synthetic CML waves for the tests of the edge measurements."""

import numpy as np


def square(time, rises, falls, ramp=20e-12, start=-0.3):
    """A differential CML level of +-0.3 V with straight edges centred on the given crossings."""
    changes = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    points, values, level = [0.0], [start], start
    for at, sign in changes:
        points += [at - ramp / 2, at + ramp / 2]
        values += [level, 0.3 * sign]
        level = 0.3 * sign
    points.append(time[-1] + 1e-9)
    values.append(level)
    return np.interp(time, points, values)
