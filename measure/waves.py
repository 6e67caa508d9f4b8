"""Small operations on sampled waveforms: crossings, values at instants, logic levels."""
import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made: the bench must fail rather than print a number."""


def crossings(t, v, level, direction):
    """Times where v crosses level, rising (+1) or falling (-1), by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError("direction must be +1 or -1")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def at(t, v, when):
    """v at the instants `when`, by linear interpolation; instants outside the record fail."""
    t = np.asarray(t, float)
    when = np.atleast_1d(np.asarray(when, float))
    if when.size and (when.min() < t[0] or when.max() > t[-1]):
        raise MeasureError(f"instant outside the record ({when.min():.4g} to {when.max():.4g} s)")
    return np.interp(when, t, np.asarray(v, float))


def bits(t, waves, when, high):
    """Unsigned integer from logic waves (LSB first) at each instant, thresholded at high/2."""
    value = np.zeros(np.atleast_1d(when).shape, dtype=int)
    for weight, wave in enumerate(waves):
        value |= (at(t, wave, when) > high / 2).astype(int) << weight
    return value


def mean_between(t, v, start, stop):
    """Time average of v over [start, stop]."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("averaging window outside the record")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    return np.trapezoid(values, grid) / (stop - start)
