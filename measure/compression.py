import numpy as np

from .waveform import MeasureError

MIN_LEVELS = 8
SMALL_SIGNAL_DB = 0.2


def gains_db(input_dbm, amplitudes):
    input_dbm = np.asarray(input_dbm, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if input_dbm.shape != amplitudes.shape or input_dbm.ndim != 1:
        raise MeasureError("input levels and output amplitudes differ in count")
    if len(input_dbm) < MIN_LEVELS:
        raise MeasureError(f"{len(input_dbm)} input levels, at least {MIN_LEVELS} are needed")
    if not np.isfinite(input_dbm).all() or (np.diff(input_dbm) <= 0).any():
        raise MeasureError("input levels must be finite and strictly increasing")
    if not (np.isfinite(amplitudes).all() and (amplitudes > 0).all()):
        raise MeasureError("every output amplitude must be finite and positive")
    return 20 * np.log10(amplitudes) - input_dbm


def p1db(input_dbm, amplitudes):
    """Input 1 dB compression point and the index of the last level below it."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    gains = gains_db(input_dbm, amplitudes)
    if abs(gains[1] - gains[0]) > SMALL_SIGNAL_DB:
        raise MeasureError(
            f"gain changes by {gains[1] - gains[0]:+.3f} dB between the two lowest levels,"
            " the lowest level is not small-signal"
        )

    compression = gains[0] - gains
    crossed = np.flatnonzero(compression >= 1)
    if len(crossed) == 0:
        raise MeasureError(
            f"no level reaches 1 dB of compression (largest {compression.max():.3f} dB"
            f" at {input_dbm[np.argmax(compression)]:.2f} dBm)"
        )
    upper = int(crossed[0])
    lower = upper - 1
    fraction = (1 - compression[lower]) / (compression[upper] - compression[lower])
    point = input_dbm[lower] + fraction * (input_dbm[upper] - input_dbm[lower])
    return float(point), lower
