import argparse
import cmath
import math
import sys

from .cli import run, signoff_dir
from .post_lo_margin import two_levels
from .settle import whole_periods
from .signals import IF_HZ, LO_HZ, MAX_RAW_STEP, RF_HZ, WINDOW_LENGTH, WINDOW_START
from .spectrum import db, tone_phasors
from .waveform import MeasureError, average, read_wrdata

IMAGE_HZ = 1.8e9
RUN_COLUMNS = ("rf_d", "if_i", "if_q")

# DESIGNED QUADRATURE
# With the wanted tone above the LO, the IF takes the RF phase less the LO phase, so the Q output
# lags the I output by 90 degrees when the Q quad's gates lead the I quad's gates by 90 degrees.
IF_PHASE_DEG = -90.0
GATE_PHASE_DEG = 90.0

# The LO gate run reads whole LO periods from here to its end, past the LO path's start.
LO_WINDOW_START = 10e-9

# A run whose RF tone is not 20 dB over the other tone's bin is the wrong run.
TONE_PURITY_DB = 20.0


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def quadrature(i_phasor, q_phasor, designed_deg, what):
    ratio_db = db(abs(q_phasor), f"Q {what}") - db(abs(i_phasor), f"I {what}")
    phase_deg = math.degrees(cmath.phase(q_phasor / i_phasor))
    return ratio_db, phase_deg, wrapped(phase_deg - designed_deg)


def image_rejection_db(ratio_db, error_deg):
    """IRR = |1 + g e^(j phi)|^2 / |1 - g e^(j phi)|^2 for amplitude ratio g and phase error phi."""
    imbalance = 10 ** (ratio_db / 20) * cmath.exp(1j * math.radians(error_deg))
    wanted, image = abs(1 + imbalance), abs(1 - imbalance)
    if wanted == 0 or image == 0:
        raise MeasureError(
            f"amplitude ratio {ratio_db:.4g} dB and phase error {error_deg:.4g} deg leave no finite rejection"
        )
    return 20 * math.log10(wanted / image)


class Run:
    """One transient of the pair: the RF tone at the pins and the 50 MHz phasors of both outputs."""

    def __init__(self, path, rf_hz=RF_HZ, columns=RUN_COLUMNS):
        self.wave = read_wrdata(path, columns)
        self.wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
        other_hz = IMAGE_HZ if rf_hz == RF_HZ else RF_HZ
        rf, other = self.phasors("rf_d", [rf_hz, other_hz])
        if abs(other) * 10 ** (TONE_PURITY_DB / 20) > abs(rf):
            raise MeasureError(
                f"{path}: the RF tone at {rf_hz / 1e9:g} GHz ({abs(rf):.4g} V) is not clear of"
                f" {other_hz / 1e9:g} GHz ({abs(other):.4g} V)"
            )
        self.rf = rf
        self.i = self.phasors("if_i", [IF_HZ])[0]
        self.q = self.phasors("if_q", [IF_HZ])[0]

    def phasors(self, column, frequencies):
        return tone_phasors(self.wave.time, self.wave[column], WINDOW_START, WINDOW_LENGTH, frequencies)

    def mean(self, column):
        return average(self.wave.time, self.wave[column], WINDOW_START, WINDOW_LENGTH)

    def gains(self):
        rf_db = db(abs(self.rf), "RF tone at the pins")
        return (db(abs(self.i), "I output at 50 MHz") - rf_db, db(abs(self.q), "Q output at 50 MHz") - rf_db)

    def quadrature(self):
        return quadrature(self.i, self.q, IF_PHASE_DEG, "output at 50 MHz")

    def irr_db(self):
        ratio_db, _, error_deg = self.quadrature()
        return image_rejection_db(ratio_db, error_deg)

    def wanted_sum(self):
        """I + jQ, which adds the wanted tone when Q lags I, over the RF tone at the pins."""
        return abs(self.i + 1j * self.q) / abs(self.rf)


# BENCHES
def measure_mix():
    run = Run(signoff_dir() / "iq_mix.txt", columns=RUN_COLUMNS + ("idd",))
    gain_i, gain_q = run.gains()
    ratio_db, phase_deg, error_deg = run.quadrature()

    idd = run.mean("idd")
    if idd <= 0:
        raise MeasureError(f"mean idd is {idd:.4g} A, the current drawn must be written as positive")
    offset_i, offset_q = run.mean("if_i"), run.mean("if_q")

    return [
        ("gain_i_db", gain_i, 3),
        ("gain_q_db", gain_q, 3),
        ("amplitude_ratio_db", ratio_db, 4),
        ("phase_q_deg", phase_deg, 3),
        ("phase_error_deg", error_deg, 3),
        ("irr_db", image_rejection_db(ratio_db, error_deg), 3),
        ("idd_ma", idd * 1e3, 4),
        ("offset_i_mv", offset_i * 1e3, 4),
        ("offset_q_mv", offset_q * 1e3, 4),
        ("offset_split_mv", (offset_i - offset_q) * 1e3, 4),
    ]


def measure_lo_margin():
    folder = signoff_dir()
    levels = two_levels(folder, "iq_lo_margin")

    nominal, reduced = (Run(folder / f"iq_lo_margin_{index}.txt") for index in range(2))
    nominal_gains, reduced_gains = nominal.gains(), reduced.gains()
    shift = max(abs(low - high) for low, high in zip(reduced_gains, nominal_gains))
    return [
        ("irr_db", reduced.irr_db(), 3),
        ("gain_i_db", reduced_gains[0], 3),
        ("gain_q_db", reduced_gains[1], 3),
        ("gain_shift_db", shift, 3),
        ("nominal_irr_db", nominal.irr_db(), 3),
        ("lo_backoff_db", levels[0] - levels[1], 1),
    ]


def measure_image():
    folder = signoff_dir()
    wanted = Run(folder / "iq_image_wanted.txt", RF_HZ)
    image = Run(folder / "iq_image_image.txt", IMAGE_HZ)
    rejection = db(wanted.wanted_sum(), "wanted tone at I + jQ") - db(image.wanted_sum(), "image tone at I + jQ")
    formula = wanted.irr_db()
    return [
        ("image_rejection_db", rejection, 3),
        ("irr_db", formula, 3),
        ("irr_error_db", rejection - formula, 3),
    ]


def measure_lo():
    wave = read_wrdata(signoff_dir() / "iq_lo.txt", ("gate_i", "gate_q"))
    period = 1 / LO_HZ
    length = whole_periods(wave.time, LO_WINDOW_START, period) * period
    wave.check_window(LO_WINDOW_START, length, MAX_RAW_STEP)
    gate_i, gate_q = (
        tone_phasors(wave.time, wave[name], LO_WINDOW_START, length, [LO_HZ])[0] for name in ("gate_i", "gate_q")
    )
    ratio_db, phase_deg, error_deg = quadrature(gate_i, gate_q, GATE_PHASE_DEG, "quad gates at 1.85 GHz")
    return [
        ("lo_phase_error_deg", error_deg, 3),
        ("lo_amplitude_ratio_db", ratio_db, 4),
        ("lo_phase_q_deg", phase_deg, 3),
        ("lo_gate_i_v", abs(gate_i), 4),
        ("lo_gate_q_v", abs(gate_q), 4),
    ]


BENCHES = {"mix": measure_mix, "lo_margin": measure_lo_margin, "image": measure_image, "lo": measure_lo}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post_iq")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    return run(f"post_iq {arguments.bench}", BENCHES[arguments.bench])


if __name__ == "__main__":
    sys.exit(main())
