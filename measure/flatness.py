import numpy as np

from .waveform import MeasureError


def flat_range(levels, values, reference, tolerance):
    """Range of levels around the reference over which values stay within tolerance of its value.

    An edge that falls between two levels is interpolated linearly; an edge that reaches the end
    of the sweep is returned as that level with its open flag set.
    """
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.ndim != 1 or len(levels) < 2:
        raise MeasureError("levels and values differ in count, or fewer than two levels")
    if not (np.isfinite(levels).all() and np.isfinite(values).all()):
        raise MeasureError("non-finite level or value")
    if (np.diff(levels) <= 0).any():
        raise MeasureError("levels must be strictly increasing")
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    matches = np.flatnonzero(np.isclose(levels, reference))
    if len(matches) != 1:
        raise MeasureError(f"the reference level {reference:g} is not among the levels")

    centre = int(matches[0])
    deviation = np.abs(values - values[centre])
    edges = []
    for step in (-1, 1):
        index = centre
        while 0 <= index + step < len(levels) and deviation[index + step] <= tolerance:
            index += step
        if not 0 <= index + step < len(levels):
            edges.append((float(levels[index]), True))
            continue
        outside = index + step
        fraction = (tolerance - deviation[index]) / (deviation[outside] - deviation[index])
        edges.append((float(levels[index] + fraction * (levels[outside] - levels[index])), False))
    (low, low_open), (high, high_open) = edges
    return low, high, low_open, high_open
