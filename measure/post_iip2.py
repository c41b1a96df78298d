import math
import sys

from .cli import run, signoff_dir
from .post_p1db import read_levels
from .signals import (BLOCKER_HZ, BLOCKER_WINDOW_START, IF_HZ, MAX_RAW_STEP, RF_HZ, WINDOW_LENGTH,
                      WINDOW_START)
from .spectrum import db, tone_amplitudes, tone_phasors
from .waveform import MeasureError, read_wrdata

COLUMNS = ("rf_d", "if_d")


def read_blocker_level(path):
    levels = read_levels(path)
    if len(levels) != 1:
        raise MeasureError(f"{path}: {len(levels)} levels, the blockers' run has one")
    return levels[0]


def measure():
    folder = signoff_dir()

    # GAIN AT 50 MHZ
    wanted = read_wrdata(folder / "iip2_wanted.txt", COLUMNS)
    wanted.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
    [rf] = tone_amplitudes(wanted.time, wanted["rf_d"], WINDOW_START, WINDOW_LENGTH, [RF_HZ])
    [output] = tone_amplitudes(wanted.time, wanted["if_d"], WINDOW_START, WINDOW_LENGTH, [IF_HZ])
    gain_db = db(output, "IF tone at 50 MHz") - db(rf, "RF tone at 1.9 GHz")

    # BLOCKERS
    blockers = read_wrdata(folder / "iip2_blockers.txt", COLUMNS)
    blockers.check_window(BLOCKER_WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
    low, high = tone_amplitudes(blockers.time, blockers["rf_d"], BLOCKER_WINDOW_START, WINDOW_LENGTH,
                                list(BLOCKER_HZ))
    [im2] = tone_phasors(blockers.time, blockers["if_d"], BLOCKER_WINDOW_START, WINDOW_LENGTH, [IF_HZ])
    level_dbm = read_blocker_level(folder / "iip2_level.txt")

    # INTERCEPT
    # The product goes with the two blockers' product, so their geometric mean stands for the
    # blocker amplitude at the pins.
    blocker = math.sqrt(low * high)
    db(blocker, "blocker at the pins")
    im2_input = abs(im2) / 10 ** (gain_db / 20)
    ratio = im2_input / blocker
    iip2_dbm = level_dbm - db(ratio, "50 MHz product")

    return [
        ("gain_db", gain_db, 3),
        ("blocker_mv", blocker * 1e3, 4),
        ("im2_out_uv", abs(im2) * 1e6, 4),
        ("im2_real_uv", im2.real * 1e6, 4),
        ("im2_imag_uv", im2.imag * 1e6, 4),
        ("im2_phase_deg", math.degrees(math.atan2(im2.imag, im2.real)), 2),
        ("im2_ppm", ratio * 1e6, 4),
        ("iip2_dbm", iip2_dbm, 2),
    ]


if __name__ == "__main__":
    sys.exit(run("post_iip2", measure))
