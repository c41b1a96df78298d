import sys

from .cli import run, signoff_dir
from .signals import LO_HZ, MAX_RAW_STEP, WINDOW_LENGTH, WINDOW_START
from .spectrum import tone_phasors
from .waveform import MeasureError, read_wrdata

COLUMNS = ("vpin_p", "vpin_n", "ipin_p", "ipin_n")

# A pin current this small means the LO source was not connected or the current was not saved.
MIN_CURRENT = 1e-9


def phasor(wave, name):
    return complex(tone_phasors(wave.time, wave[name], WINDOW_START, WINDOW_LENGTH, [LO_HZ])[0])


def impedance(voltage, current, what):
    if abs(current) < MIN_CURRENT:
        raise MeasureError(f"{what}: LO current of {abs(current):.3g} A at 1.85 GHz, no impedance can be taken")
    return voltage / current


def measure():
    wave = read_wrdata(signoff_dir() / "lo_zin.txt", COLUMNS)
    wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
    voltage = {name: phasor(wave, name) for name in ("vpin_p", "vpin_n")}
    current = {name: phasor(wave, name) for name in ("ipin_p", "ipin_n")}

    # the differential current is the half difference, so a balanced port reads twice one side
    sides = {
        "p": impedance(voltage["vpin_p"], current["ipin_p"], "lo_p"),
        "n": impedance(voltage["vpin_n"], current["ipin_n"], "lo_n"),
        "diff": impedance(voltage["vpin_p"] - voltage["vpin_n"],
                          (current["ipin_p"] - current["ipin_n"]) / 2, "lo_p to lo_n"),
    }

    figures = []
    for side, value in sides.items():
        figures += [(f"lo_zin_{side}_re_ohm", value.real, 1), (f"lo_zin_{side}_im_ohm", value.imag, 1)]
    figures.append(("lo_pin_v_pk", abs(voltage["vpin_p"] - voltage["vpin_n"]) / 2, 4))
    return figures


if __name__ == "__main__":
    sys.exit(run("post_lo_zin", measure))
