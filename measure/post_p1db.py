import math
import sys

from .cli import run, signoff_dir
from .compression import p1db
from .signals import IF_HZ, MAX_RAW_STEP, WINDOW_LENGTH, WINDOW_START
from .spectrum import tone_amplitude
from .waveform import MeasureError, minimum, read_wrdata


def read_levels(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"missing file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    levels = []
    for number, line in enumerate(lines, start=1):
        try:
            level = float(line)
        except ValueError:
            raise MeasureError(f"{path}: line {number}: not a power in dBm: {line!r}") from None
        if not math.isfinite(level):
            raise MeasureError(f"{path}: line {number}: non-finite power {line.strip()!r}")
        levels.append(level)
    if not levels:
        raise MeasureError(f"{path}: no levels")
    return levels


def measure():
    folder = signoff_dir()
    levels = read_levels(folder / "p1db_levels.txt")
    surplus = folder / f"p1db_{len(levels)}.txt"
    if surplus.exists():
        raise MeasureError(f"{surplus.name} exists but p1db_levels.txt lists {len(levels)} levels")

    amplitudes = []
    vds_minima = []
    for index in range(len(levels)):
        wave = read_wrdata(folder / f"p1db_{index}.txt", ["if_d", "vds_min"])
        wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
        amplitudes.append(tone_amplitude(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH, IF_HZ))
        vds_minima.append(minimum(wave.time, wave["vds_min"], WINDOW_START, WINDOW_LENGTH))

    point, last_linear = p1db(levels, amplitudes)
    return [("ip1db_dbm", point, 3), ("quad_vds_min_v", vds_minima[last_linear], 4)]


if __name__ == "__main__":
    sys.exit(run("post_p1db", measure))
