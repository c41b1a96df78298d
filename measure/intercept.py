from dataclasses import dataclass

import numpy as np

from .signals import TWO_TONE_FUNDAMENTALS_HZ, TWO_TONE_IM3_HZ, TWO_TONE_LENGTH
from .spectrum import db, tone_amplitudes
from .waveform import MeasureError


@dataclass
class Intercept:
    iip3_dbm: float
    oip3_db: float


@dataclass
class TwoTone:
    lower_dbm: float  # 40 MHz product against the 50 MHz tone
    upper_dbm: float  # 70 MHz product against the 60 MHz tone
    iip3_dbm: float


def _levels(input_dbm, fundamental_db, im3_db):
    arrays = [np.atleast_1d(np.asarray(values, dtype=float))
              for values in (input_dbm, fundamental_db, im3_db)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise MeasureError("input, fundamental and IM3 levels differ in count")
    if not all(np.isfinite(array).all() for array in arrays):
        raise MeasureError("non-finite input, fundamental or IM3 level")
    return arrays


def iip3_per_level(input_dbm, fundamental_db, im3_db):
    input_dbm, fundamental_db, im3_db = _levels(input_dbm, fundamental_db, im3_db)
    return input_dbm + (fundamental_db - im3_db) / 2


def iip3_fit(input_dbm, fundamental_db, im3_db):
    """Intersection of a slope-1 line through the fundamentals and a slope-3 line through IM3."""
    input_dbm, fundamental_db, im3_db = _levels(input_dbm, fundamental_db, im3_db)
    if len(input_dbm) < 2 or (np.diff(input_dbm) <= 0).any():
        raise MeasureError("an intercept fit needs two or more strictly increasing input levels")

    # least squares with a fixed slope leaves only the mean offset
    fundamental_offset = np.mean(fundamental_db - input_dbm)
    im3_offset = np.mean(im3_db - 3 * input_dbm)
    iip3 = (fundamental_offset - im3_offset) / 2
    return Intercept(float(iip3), float(iip3 + fundamental_offset))


def two_tone_iip3(time, values, start, input_dbm, length=TWO_TONE_LENGTH):
    """IIP3 of each side of a two-tone IF output; the worse side is the figure."""
    low, high = TWO_TONE_FUNDAMENTALS_HZ
    im3_low, im3_high = TWO_TONE_IM3_HZ
    amplitudes = tone_amplitudes(time, values, start, length, [low, high, im3_low, im3_high])
    levels = [db(amplitude, f"tone at {frequency / 1e6:g} MHz")
              for amplitude, frequency in zip(amplitudes, [low, high, im3_low, im3_high])]

    lower = float(iip3_per_level(input_dbm, levels[0], levels[2])[0])
    upper = float(iip3_per_level(input_dbm, levels[1], levels[3])[0])
    return TwoTone(lower, upper, min(lower, upper))


def two_tone_sweep(input_dbm, waves, start):
    """IIP3 of each side fitted over every level of a two-tone sweep; the worse side is the figure.

    Each wave holds the IF output (column if_d) of one level.
    """
    if len(input_dbm) != len(waves):
        raise MeasureError("two-tone levels and waves differ in count")
    frequencies = [*TWO_TONE_FUNDAMENTALS_HZ, *TWO_TONE_IM3_HZ]
    levels = np.array([[db(amplitude, f"tone at {frequency / 1e6:g} MHz")
                        for amplitude, frequency in zip(
                            tone_amplitudes(wave.time, wave["if_d"], start, TWO_TONE_LENGTH, frequencies),
                            frequencies)]
                       for wave in waves])
    lower = iip3_fit(input_dbm, levels[:, 0], levels[:, 2]).iip3_dbm
    upper = iip3_fit(input_dbm, levels[:, 1], levels[:, 3]).iip3_dbm
    return TwoTone(lower, upper, min(lower, upper)), levels
