import sys

from .cli import run, signoff_dir
from .signals import MAX_RAW_STEP, WINDOW_LENGTH, WINDOW_START
from .waveform import average, read_wrdata


def measure():
    wave = read_wrdata(signoff_dir() / "offset.txt", ["if_d"])
    wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
    offset = average(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH)
    return [("vos_mv", offset * 1e3, 4)]


if __name__ == "__main__":
    sys.exit(run("post_offset", measure))
