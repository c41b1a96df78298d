import sys

from .cli import run, signoff_dir
from .intercept import two_tone_sweep
from .post_p1db import read_levels
from .signals import MAX_RAW_STEP, TWO_TONE_LENGTH, WINDOW_START
from .waveform import MeasureError, read_wrdata


def read_sweep(folder):
    levels = read_levels(folder / "two_tone_levels.txt")
    surplus = folder / f"two_tone_{len(levels)}.txt"
    if surplus.exists():
        raise MeasureError(f"{surplus.name} exists but two_tone_levels.txt lists {len(levels)} levels")
    waves = []
    for index in range(len(levels)):
        wave = read_wrdata(folder / f"two_tone_{index}.txt", ("if_d",))
        wave.check_window(WINDOW_START, TWO_TONE_LENGTH, MAX_RAW_STEP)
        waves.append(wave)
    return levels, waves


def measure():
    levels, waves = read_sweep(signoff_dir())
    result, tones = two_tone_sweep(levels, waves, WINDOW_START)
    return [
        ("iip3_dbm", result.iip3_dbm, 3),
        ("iip3_lower_dbm", result.lower_dbm, 3),
        ("iip3_upper_dbm", result.upper_dbm, 3),
    ]


if __name__ == "__main__":
    sys.exit(run("post_two_tone", measure))
