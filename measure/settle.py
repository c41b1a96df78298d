from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError, primitive

RELATIVE_BAND = 0.02
MIN_PERIODS = 20
TAIL_PERIODS = 10


@dataclass
class Settling:
    time: float  # from the start of the first period to the end of the last one outside
    last_outside: int  # period index, -1 if none
    signal: str  # the signal that was outside there


def whole_periods(time, start, period):
    if not time[0] <= start < time[-1]:
        raise MeasureError(
            f"start {start * 1e9:.3f} ns lies outside the data"
            f" ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)"
        )
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < MIN_PERIODS:
        raise MeasureError(
            f"{count} whole periods after {start * 1e9:.3f} ns, at least {MIN_PERIODS} are needed"
        )
    return count


def period_averages(time, values, start, period, count):
    edges = start + period * np.arange(count + 1)
    return np.diff(primitive(time, values, edges)) / period


def settle_time(time, signals, start, period):
    """Settle time of several signals against their last-period average.

    signals maps a name to (values, floor): a period is outside when its average differs
    from the final one by more than 2 % of the final value or by more than the floor,
    whichever is larger.
    """
    count = whole_periods(time, start, period)
    last_outside = -1
    culprit = ""
    for name, (values, floor) in signals.items():
        averages = period_averages(time, values, start, period, count)
        final = averages[-1]
        band = max(RELATIVE_BAND * abs(final), floor)
        outside = np.flatnonzero(np.abs(averages - final) > band)
        if len(outside) == 0:
            continue
        if outside[-1] >= count - TAIL_PERIODS:
            raise MeasureError(
                f"{name} has not settled: period {outside[-1]} of {count} is"
                f" {averages[outside[-1]] - final:+.4g} from its final value {final:.6g}"
                f" (band {band:.3g})"
            )
        if outside[-1] > last_outside:
            last_outside = int(outside[-1])
            culprit = name
    return Settling((last_outside + 1) * period, last_outside, culprit)
