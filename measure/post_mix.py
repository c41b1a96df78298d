import sys

from .cli import run, signoff_dir
from .signals import IF_HZ, MAX_RAW_STEP, RF_HZ, SUM_HZ, WINDOW_LENGTH, WINDOW_START
from .spectrum import db, tone_amplitude, tone_amplitudes
from .waveform import MeasureError, average, read_wrdata

COLUMNS = ("rf_d", "if_d", "idd", "drop_p", "drop_n")


def measure():
    wave = read_wrdata(signoff_dir() / "mix.txt", COLUMNS)
    wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
    time = wave.time

    # TONES
    rf = tone_amplitude(time, wave["rf_d"], WINDOW_START, WINDOW_LENGTH, RF_HZ)
    wanted, image = tone_amplitudes(time, wave["if_d"], WINDOW_START, WINDOW_LENGTH, [IF_HZ, SUM_HZ])
    gain = db(wanted, "IF tone at 50 MHz") - db(rf, "RF tone at 1.9 GHz")
    rejection = db(wanted, "IF tone at 50 MHz") - db(image, "sum product at 3.75 GHz")

    # SUPPLY AND LOADS
    idd = average(time, wave["idd"], WINDOW_START, WINDOW_LENGTH)
    if idd <= 0:
        raise MeasureError(f"mean idd is {idd:.4g} A, the current drawn must be written as positive")
    drops = {}
    for name in ("drop_p", "drop_n"):
        drops[name] = average(time, wave[name], WINDOW_START, WINDOW_LENGTH)
        if drops[name] < 0:
            raise MeasureError(
                f"mean {name} is {drops[name]:.4g} V, the drop across a load must be written as positive"
            )

    return [
        ("gain_db", gain, 3),
        ("sum_rejection_db", rejection, 3),
        ("idd_ma", idd * 1e3, 4),
        ("load_drop_v", max(drops.values()), 4),
    ]


if __name__ == "__main__":
    sys.exit(run("post_mix", measure))
