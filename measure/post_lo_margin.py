import sys

from .cli import run, signoff_dir
from .post_p1db import read_levels
from .signals import IF_HZ, MAX_RAW_STEP, RF_HZ, WINDOW_LENGTH, WINDOW_START
from .spectrum import db, tone_amplitude
from .waveform import MeasureError, read_wrdata


def gain_db(path):
    wave = read_wrdata(path, ("rf_d", "if_d"))
    wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
    rf = tone_amplitude(wave.time, wave["rf_d"], WINDOW_START, WINDOW_LENGTH, RF_HZ)
    wanted = tone_amplitude(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH, IF_HZ)
    return db(wanted, "IF tone at 50 MHz") - db(rf, "RF tone at 1.9 GHz")


def two_levels(folder, stem):
    """The nominal and the lower LO level of lo_levels.txt, with exactly the two runs STEM_0.txt and STEM_1.txt."""
    levels = read_levels(folder / "lo_levels.txt")
    if len(levels) != 2 or not levels[0] > levels[1]:
        raise MeasureError(f"lo_levels.txt: expected the nominal LO level and then a lower one, got {levels}")
    surplus = folder / f"{stem}_2.txt"
    if surplus.exists():
        raise MeasureError(f"{surplus.name} exists but lo_levels.txt lists two levels")
    return levels


def measure():
    folder = signoff_dir()
    levels = two_levels(folder, "lo_margin")

    nominal, reduced = (gain_db(folder / f"lo_margin_{index}.txt") for index in range(2))
    return [
        ("gain_db", nominal, 3),
        ("reduced_lo_gain_db", reduced, 3),
        ("lo_backoff_db", levels[0] - levels[1], 1),
        ("gain_shift_db", abs(nominal - reduced), 3),
    ]


if __name__ == "__main__":
    sys.exit(run("post_lo_margin", measure))
