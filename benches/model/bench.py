import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure.cli import run, signoff_dir  # noqa: E402
from measure.compression import p1db  # noqa: E402
from measure.intercept import two_tone_iip3, two_tone_sweep  # noqa: E402
from measure.ngspice import run_deck  # noqa: E402
from measure.model_fit import (admittance, fundamental_out, path_cubic_fit, pole_fit, switching_fit,  # noqa: E402
                               switching_share)
from measure.post_p1db import read_levels  # noqa: E402
from measure.post_two_tone import read_sweep  # noqa: E402
from measure.signals import (IF_HZ, LO_HZ, MAX_RAW_STEP, RF_HZ, TWO_TONE_LENGTH, WINDOW_LENGTH,  # noqa: E402
                             WINDOW_START)
from measure.spectrum import db, tone_amplitude, tone_amplitudes, tone_phasors  # noqa: E402
from measure.waveform import MeasureError, average, read_wrdata  # noqa: E402

DECKS = ROOT / "benches" / "model"
REFERENCE = 100e-6  # A, the fixtures' ibias source
LO_LIMIT = 14e-3  # V, vlim of the model
RF_DBM = -30.0  # the mix bench's RF level
TWO_TONE_DBM = -25.0  # available power of each tone in the whole path's two-tone
OSDI = ROOT / "build" / "model" / "folded_mixer.osdi"


# SIMULATION
def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise MeasureError(f"{name} does not name a file")
    return Path(value)


def simulate(folder, title, body, transistors=True):
    """Run one deck in a folder of its own; the kit and the cells are included for transistor decks."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [title]
    if transistors:
        lines += [f".include {environment_file('SIGNOFF_HEADER')}", f".include {environment_file('SIGNOFF_NETLIST')}"]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    run_deck(folder, "deck.sp", "deck.log", {"ROOT": str(ROOT)})
    return folder


def deck_text(path):
    title, body = path.read_text().split("\n", 1)
    return title, body


# TRANSISTOR RUNS
def gain(rf, output):
    return db(output, "IF tone at 50 MHz") - db(rf, "RF tone at 1.9 GHz")


def sweep_gains(folder, name):
    """Levels of one single-tone sweep with the RF pin and IF amplitudes of each."""
    levels = read_levels(folder / f"{name}_levels.txt")
    if (folder / f"{name}_{len(levels)}.txt").exists():
        raise MeasureError(f"{name}_levels.txt lists fewer levels than the deck wrote")
    rf, output = [], []
    for index in range(len(levels)):
        wave = read_wrdata(folder / f"{name}_{index}.txt", ("rf_d", "if_d"))
        wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
        rf.append(tone_amplitude(wave.time, wave["rf_d"], WINDOW_START, WINDOW_LENGTH, RF_HZ))
        output.append(tone_amplitude(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH, IF_HZ))
    return levels, np.array(rf), np.array(output)


def whole_path(folder):
    title, body = deck_text(DECKS / "whole.sp")
    run_folder = simulate(folder / "whole", title, body)

    rf_levels, rf, output = sweep_gains(run_folder, "whole_rf")
    if rf_levels[0] != RF_DBM:
        raise MeasureError(f"the whole path's RF sweep starts at {rf_levels[0]} dBm, not {RF_DBM}")
    lo_levels, lo_rf, lo_output = sweep_gains(run_folder, "whole_lo")
    gains = {0.0: gain(rf[0], output[0])}
    gains.update({level: gain(pin, out) for level, pin, out in zip(lo_levels, lo_rf, lo_output)})

    wave = read_wrdata(run_folder / "whole_two_tone.txt", ("if_d",))
    wave.check_window(WINDOW_START, TWO_TONE_LENGTH, MAX_RAW_STEP)
    intercept = two_tone_iip3(wave.time, wave["if_d"], WINDOW_START, TWO_TONE_DBM)
    return {"rf_levels": rf_levels, "rf": rf, "output": output, "lo_gains": gains, "two_tone": intercept}


def systematic_offset(folder):
    title, body = deck_text(ROOT / "benches" / "offset.sp")
    wave = read_wrdata(simulate(folder / "offset", title, body) / "offset.txt", ("if_d",))
    wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
    return average(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH)


def front_end(folder, hold):
    run_folder = folder / "frontend"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "frontend_hold.spice").write_text(f".param vhold_p={hold[0]:.6f} vhold_n={hold[1]:.6f}\n")
    title, body = deck_text(DECKS / "frontend.sp")
    simulate(run_folder, title, body)

    wave = read_wrdata(run_folder / "frontend.txt", ("rf_d", "rf_i", "lo_d", "lo_i", "quad_p", "quad_n", "commutated"))
    wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
    return wave


def injected_tones(text):
    """Frequency and differential amplitude of each current tone that the IF path deck injects."""
    tones = []
    for match in re.finditer(r"^iinject_p\S* 0 qd_p dc 0 sin\(0 ([\d.]+)u ([\d.]+)meg 0 0 0\)$", text, re.M):
        tones.append((float(match[2]) * 1e6, 2 * float(match[1]) * 1e-6))
    if len(tones) < 3 or len(tones) != text.count("iinject_n"):
        raise MeasureError("the IF path deck must inject three or more tones into both drains")
    return sorted(tones)


def if_path(folder):
    run_folder = folder / "poles"
    run_folder.mkdir(parents=True, exist_ok=True)
    title, body = deck_text(DECKS / "poles.sp")
    tones = injected_tones(body)
    simulate(run_folder, title, body)

    wave = read_wrdata(run_folder / "poles.txt", ("if_d", "output_cm", "supply", "reference", "qd_p", "qd_n"))
    wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
    frequencies = [frequency for frequency, _ in tones]
    outputs = tone_amplitudes(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH, frequencies)
    magnitudes = [output / amplitude for output, (_, amplitude) in zip(outputs, tones)]
    operating = {name: average(wave.time, wave[name], WINDOW_START, WINDOW_LENGTH)
                 for name in ("output_cm", "supply", "reference", "qd_p", "qd_n")}
    return np.array(frequencies), np.array(magnitudes), operating


# FIT
def fit(folder):
    frequency, magnitude, operating = if_path(folder)
    small = front_end(folder, (operating["qd_p"], operating["qd_n"]))
    whole = whole_path(folder)
    offset = systematic_offset(folder)
    time = small.time

    # TRANSCONDUCTOR AND CLIP
    # The front end gives the small-signal transconductance and the clip, and the whole path's
    # compression gives the third order, which the quad and the followers add to.
    current = small["quad_p"] - small["quad_n"]
    rf_amplitude = tone_amplitude(time, small["rf_d"], WINDOW_START, WINDOW_LENGTH, RF_HZ)
    quad_amplitude = tone_amplitude(time, current, WINDOW_START, WINDOW_LENGTH, RF_HZ)
    limit = average(time, (small["quad_p"] + small["quad_n"]) / 2, WINDOW_START, WINDOW_LENGTH)
    if not limit > 0:
        raise MeasureError(f"mean quad current of a side is {limit:.4g} A, not positive")
    g1, g3 = path_cubic_fit(whole["rf"], whole["output"], quad_amplitude / rf_amplitude, limit)

    # PORTS
    rf_v, rf_i = (tone_phasors(time, small[name], WINDOW_START, WINDOW_LENGTH, [RF_HZ])[0] for name in ("rf_d", "rf_i"))
    lo_v, lo_i = (tone_phasors(time, small[name], WINDOW_START, WINDOW_LENGTH, [LO_HZ])[0] for name in ("lo_d", "lo_i"))
    rrf, crf = admittance(rf_v, rf_i, RF_HZ)
    rlo, clo = admittance(lo_v, lo_i, LO_HZ)

    # SWITCHING AND IF PATH
    # The limited LO sets the shape of the switching, and the share of the RF current that reaches the
    # IF is then taken at the IF itself, where the fit of the whole waveform would weigh the sum products too.
    tsw, delay, residual = switching_fit(time, small["lo_d"], current, small["commutated"],
                                         WINDOW_START, WINDOW_LENGTH, 1 / LO_HZ, LO_LIMIT)
    commutated_if = tone_amplitude(time, small["commutated"], WINDOW_START, WINDOW_LENGTH, IF_HZ)
    kq = commutated_if / (quad_amplitude * switching_share(abs(lo_v), LO_LIMIT, tsw, LO_HZ))
    z0, fp1, fp2 = pole_fit(frequency, magnitude)

    parameters = {
        "g1": g1, "g3": g3, "i2": limit, "kc": kq * z0, "tsw": tsw, "vlim": LO_LIMIT, "fp1": fp1, "fp2": fp2,
        "vos": offset, "vcm": operating["output_cm"], "rrf": rrf, "crf": crf, "rlo": rlo, "clo": clo,
        "rbias": operating["reference"] / REFERENCE, "idd": operating["supply"],
    }
    details = {
        "front_gain": quad_amplitude / rf_amplitude, "kq": kq, "z0": z0, "delay": delay, "residual": residual,
        "lo_amplitude": abs(lo_v), "frequency": frequency, "magnitude": magnitude,
    }
    return parameters, details, whole


# MODEL RUNS
def model_runs(folder, parameters):
    if not OSDI.is_file():
        raise MeasureError(f"missing {OSDI}; run make model")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise MeasureError("SIGNOFF_VDD is not set")
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    results = {}
    for name in ("model_mix", "model_two_tone", "model_p1db"):
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "folded_mixer.osdi").write_bytes(OSDI.read_bytes())
        (run_folder / "model_card.spice").write_text(
            f".param vdd={vdd}\n.model mixer_model folded_mixer {card}\n")
        (run_folder / "model_fixture.spice").write_text((DECKS / "model_fixture.spice").read_text())
        title, body = deck_text(DECKS / f"{name}.sp")
        results[name] = simulate(run_folder, title, body, transistors=False)
    return results


def two_tone_intercept(folder):
    levels, waves = read_sweep(folder)
    return two_tone_sweep(levels, waves, WINDOW_START)[0].iip3_dbm


def compression_point(folder):
    levels = read_levels(folder / "model_p1db_levels.txt")
    amplitudes = []
    for index in range(len(levels)):
        wave = read_wrdata(folder / f"model_p1db_{index}.txt", ("if_d",))
        wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
        amplitudes.append(tone_amplitude(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH, IF_HZ))
    return p1db(levels, amplitudes)[0]


def measure():
    folder = signoff_dir()
    parameters, details, whole = fit(folder)

    # LOG
    print(f"front end at {RF_DBM:.0f} dBm: {details['front_gain'] * 1e3:.4f} mS")
    print("whole path, level: RF pin amplitude, compression, the fitted model's compression (dB)")
    rf, output = whole["rf"], whole["output"]
    for level, pin, out in zip(whole["rf_levels"], rf, output):
        compression = gain(pin, out) - gain(rf[0], output[0])
        fitted = (gain(pin, fundamental_out(pin, parameters["g1"], parameters["g3"], parameters["i2"]))
                  - gain(rf[0], fundamental_out(rf[0], parameters["g1"], parameters["g3"], parameters["i2"])))
        print(f"  {level:6.1f} dBm: {pin * 1e3:8.3f} mV, {compression:7.3f}, {fitted:7.3f}")
    two_tone = whole["two_tone"]
    print(f"whole path two-tone at {TWO_TONE_DBM:.0f} dBm a tone: {two_tone.lower_dbm:.3f} dBm below,"
          f" {two_tone.upper_dbm:.3f} dBm above")
    print(f"switching: commutated share {details['kq']:.4f}, delay {details['delay'] * 1e12:.1f} ps,"
          f" residual {details['residual']:.4f}, LO pin amplitude {details['lo_amplitude'] * 1e3:.1f} mV")
    print(f"IF path: {details['z0']:.2f} ohm at DC; measured, fitted (ohm):")
    for frequency, magnitude in zip(details["frequency"], details["magnitude"]):
        fitted = details["z0"] / abs((1 + 1j * frequency / parameters["fp1"]) * (1 + 1j * frequency / parameters["fp2"]))
        print(f"  {frequency / 1e6:7.1f} MHz: {magnitude:8.2f}, {fitted:8.2f}")
    print("model card: " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items()))

    # MODEL AGAINST THE TRANSISTORS
    runs = model_runs(folder, parameters)
    levels, model_rf, model_output = sweep_gains(runs["model_mix"], "model_mix")
    model_gains = {level: gain(pin, out) for level, pin, out in zip(levels, model_rf, model_output)}
    transistor_gains = whole["lo_gains"]
    if sorted(model_gains) != sorted(transistor_gains):
        raise MeasureError(f"LO levels differ: model {sorted(model_gains)}, transistors {sorted(transistor_gains)} dBm")
    print("LO level: model gain, transistor gain (dB)")
    for level in sorted(model_gains):
        print(f"  {level:5.1f} dBm: {model_gains[level]:7.3f}, {transistor_gains[level]:7.3f}")
    lo_error = max(abs(model_gains[level] - transistor_gains[level]) for level in model_gains)

    model_iip3 = two_tone_intercept(runs["model_two_tone"])

    # MODEL P1DB
    # A fit of a broken path can leave the model compressing at the lowest level. Its P1dB is then left out
    # with the reason, so that the agreement figures, which show the break, still reach the rows.
    try:
        point = [("ip1db_dbm", compression_point(runs["model_p1db"]), 3)]
    except MeasureError as error:
        print(f"model: model P1dB left out: {error}", file=sys.stderr)
        point = []

    return [
        ("gain_db", model_gains[0.0], 3),
        ("transistor_gain_db", transistor_gains[0.0], 3),
        ("gain_error_db", model_gains[0.0] - transistor_gains[0.0], 3),
        ("iip3_dbm", model_iip3, 3),
        ("transistor_iip3_dbm", two_tone.iip3_dbm, 3),
        ("iip3_error_db", model_iip3 - two_tone.iip3_dbm, 3),
        ("lo_gain_error_db", lo_error, 3),
        *point,
        ("g1_ms", parameters["g1"] * 1e3, 4),
        ("g3_ma_per_v3", parameters["g3"] * 1e3, 4),
        ("i2_ma", parameters["i2"] * 1e3, 4),
        ("kc_ohm", parameters["kc"], 2),
        ("tsw_ps", parameters["tsw"] * 1e12, 3),
        ("fp1_mhz", parameters["fp1"] / 1e6, 2),
        ("fp2_mhz", parameters["fp2"] / 1e6, 2),
        ("vos_mv", parameters["vos"] * 1e3, 4),
    ]


if __name__ == "__main__":
    sys.exit(run("model", measure))
