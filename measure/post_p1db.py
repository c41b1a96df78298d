import math
import sys

import numpy as np

from .cli import run, signoff_dir
from .compression import p1db
from .signals import IF_HZ, MAX_RAW_STEP, WINDOW_LENGTH, WINDOW_START
from .spectrum import tone_amplitude
from .waveform import MeasureError, minimum, read_wrdata, resample


# SINKS
# The quad sinks see a dip at every LO crossing even at idle, so the loaded run is held
# against the idle run at the same instant (the LO phase is the same in every run).
SINKS = (("quad_sink", ("qsink_p", "qsink_n")), ("follower_sink", ("fsink_p", "fsink_n")))

# The last level under 1 dB moves with the corner, so the sinks are also read at one fixed
# level, the highest at or under the project's -11 dBm P1dB target.
FIXED_DBM = -11.0


def sink_drop(idle, loaded, name):
    idle_points = resample(idle.time, idle[name], WINDOW_START, WINDOW_LENGTH)
    loaded_points = resample(loaded.time, loaded[name], WINDOW_START, WINDOW_LENGTH)
    idle_mean = float(idle_points.mean())
    if not idle_mean > 0:
        raise MeasureError(f"{name}: idle current {idle_mean:.4g} A is not positive")
    drop = 100 * float(np.max(idle_points - loaded_points)) / idle_mean
    least = minimum(loaded.time, loaded[name], WINDOW_START, WINDOW_LENGTH)
    return drop, least, idle_mean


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

    columns = ["if_d", "vds_min"] + [name for _, pair in SINKS for name in pair]
    waves = []
    amplitudes = []
    for index in range(len(levels)):
        wave = read_wrdata(folder / f"p1db_{index}.txt", columns)
        wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
        waves.append(wave)
        amplitudes.append(tone_amplitude(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH, IF_HZ))

    point, last_linear = p1db(levels, amplitudes)
    loaded = waves[last_linear]
    figures = [
        ("ip1db_dbm", point, 3),
        ("quad_vds_min_v", minimum(loaded.time, loaded["vds_min"], WINDOW_START, WINDOW_LENGTH), 4),
    ]
    for sink, pair in SINKS:
        drops = [sink_drop(waves[0], loaded, name) for name in pair]
        drop, least, idle_mean = max(drops)
        figures += [
            (f"{sink}_drop_pct", drop, 2),
            (f"{sink}_least_ma", 1e3 * min(least for _, least, _ in drops), 4),
            (f"{sink}_idle_ma", 1e3 * idle_mean, 4),
        ]

    fixed = [index for index, level in enumerate(levels) if level <= FIXED_DBM]
    if not fixed:
        raise MeasureError(f"no level at or under {FIXED_DBM:g} dBm")
    fixed = max(fixed, key=lambda index: levels[index])
    figures.append(("fixed_level_dbm", levels[fixed], 1))
    for sink, pair in SINKS:
        drop = max(sink_drop(waves[0], waves[fixed], name)[0] for name in pair)
        figures.append((f"{sink}_drop_fixed_pct", drop, 2))
    return figures


if __name__ == "__main__":
    sys.exit(run("post_p1db", measure))
