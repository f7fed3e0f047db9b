"""Threshold crossings and interpolated values of sampled waveforms."""

import numpy as np

from measure.cli import MeasureError


# Logic levels swing to the supply, 1.62 V at least; a vector that never passes this
# has no edges, and half its own maximum would only find noise
LOWEST_HIGH = 0.5


def threshold(values):
    highest = float(np.max(values))
    if highest < LOWEST_HIGH:
        raise MeasureError(f"the vector never rises above {LOWEST_HIGH} V, so it has no logic edges")
    return 0.5 * highest


def crossings(time, values, level, rising):
    """Times where `values` crosses `level`, linearly interpolated.

    A sample exactly at the level counts as above it, so a waveform that passes
    through the level on a sample gives one crossing at that sample.
    """
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    start = time[index]
    span = time[index + 1] - start
    step = values[index + 1] - values[index]
    fraction = (level - values[index]) / step
    return start + np.clip(fraction, 0.0, 1.0) * span


def rising(time, values, level=None):
    return crossings(time, values, threshold(values) if level is None else level, True)


def falling(time, values, level=None):
    return crossings(time, values, threshold(values) if level is None else level, False)


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant * 1e9:.3f} ns lies outside the run ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return float(np.interp(instant, time, values))


def high_at(time, values, instant, level=None):
    return value_at(time, values, instant) >= (threshold(values) if level is None else level)


# The sampling edge kicks every line through its Cs. A line carries its pixel's own level
# until just before phi1e falls, so the lines are read this long before that edge.
LINE_LEAD = 2e-9


def line_levels(time, vectors, names, sample_falls, valid_fall):
    """Levels of the lines `names` just before the last phi1e fall ahead of `valid_fall`."""
    sample = last_before(sample_falls, valid_fall)
    if sample is None:
        raise MeasureError(f"valid falls at {ns(valid_fall)} with no phi1e fall before it")
    return np.array([value_at(time, vectors[name], sample - LINE_LEAD) for name in names])


def last_before(instants, instant):
    """Latest of the sorted `instants` that is strictly earlier than `instant`, or None."""
    index = np.searchsorted(instants, instant, side="left") - 1
    return float(instants[index]) if index >= 0 else None


def ns(instant):
    return f"{instant * 1e9:.3f} ns"
