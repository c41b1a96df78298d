#!/usr/bin/env python3
import argparse
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.compression import p1db  # noqa: E402
from measure.flatness import flat_range  # noqa: E402
from measure.intercept import two_tone_sweep  # noqa: E402
from measure.post_p1db import read_levels  # noqa: E402
from measure.signals import (  # noqa: E402
    IF_HZ, MAX_RAW_STEP, RF_HZ, SUM_HZ, TWO_TONE_FUNDAMENTALS_HZ, TWO_TONE_IM3_HZ,
    TWO_TONE_LENGTH, WINDOW_LENGTH, WINDOW_START,
)
from measure.spectrum import db, line_spectrum, tone_amplitude, tone_amplitudes  # noqa: E402
from measure.waveform import MeasureError, read_wrdata  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DRAWN_CELLS = ("rf_input", "rf_gm", "lo_quad")
FIGURE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S*)\s*$")
LO_TOLERANCE_DB = 0.5
LO_RUN = re.compile(r"^(?P<corner>[a-z_]+?)_plo_dbm_(?P<level>-?\d+(\.\d+)?)$")
RUN_LOGS = ("run.log", "post.log", "command.log")  # a deck and its post script, or a command bench
SPECTRUM_TOP_HZ = 8e9


# RUN FOLDERS

def view(folder, cells=DRAWN_CELLS, extracted_name="extracted core"):
    """The drawn cells extracted or the schematic, from the netlist that signoff simulated in this run."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    extracted = [f"* {cell}, extracted" in text for cell in cells]
    if all(extracted):
        return extracted_name
    if not any(extracted):
        return "schematic"
    raise MeasureError(f"{path}: only part of the core is extracted")


def figures(folder, names):
    """The named figures that one run printed, from the log of its deck or command and of its post script."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run")
    printed = {}
    for log in RUN_LOGS:
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    printed[match["name"]] = match["value"]
    if not printed:
        raise MeasureError(f"{folder}: the run printed no figure")

    values = {}
    for name in names:
        if name not in printed:
            raise MeasureError(f"{folder}: the run printed no {name}")
        try:
            values[name] = float(printed[name])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise MeasureError(f"{folder}: {name} = {printed[name]!r} is not a number")
    return values


def common_view(folders, cells=DRAWN_CELLS, extracted_name="extracted core"):
    views = {view(folder, cells, extracted_name) for folder in folders}
    if len(views) != 1:
        raise MeasureError(f"runs mix the extracted core and the schematic: {sorted(views)}")
    return views.pop()


def mismatch_run(folder, bench, corner, names, cells=DRAWN_CELLS):
    """The view, the matched run's figures, each sample's figures and the sample folders of one signoff sim run."""
    runs = Path(folder) / "spec" / bench
    samples = sorted(runs.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        raise MeasureError(f"{runs}: fewer than two mismatch samples at {corner}")
    matched = runs / corner
    values = [figures(path, names) for path in samples]
    return common_view(samples + [matched], cells), figures(matched, names), values, samples


def lo_runs(folder, corners, levels):
    """LO sweep folders of one signoff sim run, as {corner: {level: folder}}, one for each corner and level.

    signoff names a folder CORNER_plo_dbm_LEVEL and adds _vdd_ or _temp_ for the rows that
    carry their own conditions; those are left out.
    """
    runs = {}
    for path in sorted(Path(folder).glob("*_plo_dbm_*")):
        match = LO_RUN.match(path.name)
        if not match or match["corner"] not in CORNERS:
            continue
        level = float(match["level"])
        deck = (path / "run.sp").read_text()
        settings = re.findall(r"^\.param plo_dbm\s*=\s*(\S+)\s*$", deck, re.MULTILINE)
        # ngspice keeps the last value of a repeated .param, and signoff appends its own
        if not settings or float(settings[-1]) != level:
            raise MeasureError(f"{path}: run.sp does not end with plo_dbm = {level:g}")
        runs.setdefault(match["corner"], {})[level] = path

    for corner in corners:
        for level in levels:
            if level not in runs.get(corner, {}):
                raise MeasureError(f"{folder}: no run at {corner} with plo_dbm = {level:g}")
    return {corner: {level: runs[corner][level] for level in levels} for corner in corners}


def save(figure, picture):
    # a palette image keeps the file well under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    picture = Path(picture)
    picture.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(picture, optimize=True)
    return picture


def describe_range(low, high, low_open, high_open):
    return f"{low:+.1f}{' (sweep end)' * low_open} to {high:+.1f}{' (sweep end)' * high_open} dBm"


def corner_list(corners):
    names = list(corners)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# COMPRESSION

def compression_curve(folder):
    """Available RF power, conversion gain and the input P1dB of one p1db run."""
    folder = Path(folder)
    levels = read_levels(folder / "p1db_levels.txt")
    gains = []
    amplitudes = []
    for index in range(len(levels)):
        wave = read_wrdata(folder / f"p1db_{index}.txt", ("rf_d", "if_d"))
        wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
        rf = tone_amplitude(wave.time, wave["rf_d"], WINDOW_START, WINDOW_LENGTH, RF_HZ)
        wanted = tone_amplitude(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH, IF_HZ)
        amplitudes.append(wanted)
        gains.append(db(wanted, "IF tone at 50 MHz") - db(rf, "RF tone at 1.9 GHz"))
    point, _ = p1db(levels, amplitudes)
    return np.array(levels), np.array(gains), point


def plot_compression(folder, picture, corners):
    runs = {corner: Path(folder) / corner for corner in corners}
    for run in runs.values():
        figures(run, ("ip1db_dbm",))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    points = {}
    for corner, run in runs.items():
        levels, gains, point = compression_curve(run)
        points[corner] = point
        colour = CORNERS[corner]
        axes.plot(levels, gains, "o-", color=colour, markersize=4, label=f"{corner}, P1dB {point:.2f} dBm")
        axes.plot(point, np.interp(point, levels, gains), "D", color=colour, markersize=8,
                  markerfacecolor="none")
        axes.axvline(point, color=colour, linestyle=":", linewidth=1)

    axes.set_xlabel("available RF power, 100 ohm differential (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Gain compression, LO 0 dBm\np1db bench at {corner_list(runs)}, {common_view(runs.values())}",
                   fontsize=9)
    figure.tight_layout()
    return save(figure, picture), points


# IF SPECTRUM

def plot_spectrum(folder, picture, corner="tt"):
    wave = read_wrdata(Path(folder) / "mix.txt", ("if_d",))
    wave.check_window(WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
    frequencies, amplitudes = line_spectrum(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH)
    wanted, image = tone_amplitudes(wave.time, wave["if_d"], WINDOW_START, WINDOW_LENGTH, [IF_HZ, SUM_HZ])
    wanted_db = db(wanted, "IF tone at 50 MHz")
    image_db = db(image, "sum product at 3.75 GHz")

    # a floor keeps the empty bins of the resampled window off the bottom of the axis
    levels = 20 * np.log10(np.maximum(amplitudes, 1e-9))
    shown = frequencies <= SPECTRUM_TOP_HZ
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.vlines(frequencies[shown] / 1e9, -180, levels[shown], color="tab:blue", linewidth=0.8)
    for frequency, level, name in ((IF_HZ, wanted_db, "50 MHz IF"), (SUM_HZ, image_db, "3.75 GHz sum")):
        axes.plot(frequency / 1e9, level, "v", color="tab:red", markersize=7)
        axes.annotate(f"{name}\n{level:.1f} dBV", (frequency / 1e9, level), textcoords="offset points",
                      xytext=(8, 4), fontsize=8)
    axes.text(0.98, 0.95, f"sum product {wanted_db - image_db:.1f} dB below the IF", transform=axes.transAxes,
              ha="right", va="top", fontsize=8)

    axes.set_xlim(0, SPECTRUM_TOP_HZ / 1e9)
    axes.set_ylim(-140, wanted_db + 15)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("IF output, differential (dBV peak)")
    axes.grid(True, alpha=0.3)
    axes.set_title(f"IF output spectrum, RF -30 dBm, LO 0 dBm\nmix bench at {corner}, {view(folder)}",
                   fontsize=9)
    figure.tight_layout()
    return save(figure, picture), wanted_db - image_db


# LO POWER

def lo_sweep(runs):
    levels = np.array(sorted(runs))
    gains = np.array([figures(runs[level], ("gain_db",))["gain_db"] for level in levels])
    return levels, gains


def plot_lo_power(folder, picture, corners, levels):
    runs = lo_runs(folder, corners, levels)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    ranges = {}
    lowest = np.inf
    for corner in runs:
        levels, gains = lo_sweep(runs[corner])
        ranges[corner] = flat_range(levels, gains, 0.0, LO_TOLERANCE_DB)
        colour = CORNERS[corner]
        axes.plot(levels, gains, "o-", color=colour, markersize=4,
                  label=f"{corner}, within 0.5 dB from {describe_range(*ranges[corner])}")
        reference = gains[np.flatnonzero(levels == 0)[0]]
        axes.axhspan(reference - LO_TOLERANCE_DB, reference + LO_TOLERANCE_DB, color=colour, alpha=0.08)
        lowest = min(lowest, gains.min(), reference - LO_TOLERANCE_DB)

    axes.set_xlabel("available LO power, 100 ohm differential (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(True, alpha=0.3)
    # room under the lowest band for the legend
    axes.set_ylim(bottom=lowest - 2.5)
    axes.legend(fontsize=7, loc="lower center")
    folders = [path for sweep in runs.values() for path in sweep.values()]
    axes.set_title(f"Gain against LO power, RF -30 dBm\nmix bench at {corner_list(ranges)}, "
                   f"{common_view(folders)}", fontsize=9)
    figure.tight_layout()
    return save(figure, picture), runs, ranges


# TWO-TONE

def two_tone_levels(runs):
    """Per-tone input, mean fundamental and worse IM3 output levels of two-tone runs, and their intercept."""
    if len(runs) < 2:
        raise MeasureError("a two-tone plot needs two or more input levels")
    runs = sorted(runs, key=lambda run: run[0])
    waves = []
    for _, path in runs:
        wave = read_wrdata(path, ("if_d",))
        wave.check_window(WINDOW_START, TWO_TONE_LENGTH, MAX_RAW_STEP)
        waves.append(wave)
    result, tones = two_tone_sweep([level for level, _ in runs], waves, WINDOW_START)
    inputs = np.array([float(level) for level, _ in runs])
    return inputs, tones[:, :2].mean(axis=1), tones[:, 2:].max(axis=1), result.iip3_dbm


def two_tone_runs(folder):
    """(per-tone input level, wrdata file) of every level of a two-tone run folder."""
    levels = read_levels(Path(folder) / "two_tone_levels.txt")
    return [(level, Path(folder) / f"two_tone_{index}.txt") for index, level in enumerate(levels)]


def plot_two_tone(model, transistors, picture, netlist, run):
    """Model against transistors at tt: fundamental and IM3 against input, with the lines to the intercept.

    model and transistors are lists of (per-tone input level in dBm, wrdata file with time and
    if_d) of runs with tones at 1.90 and 1.91 GHz; netlist (extracted core or schematic) and run
    (bench and corner) name the transistor runs in the title. Returns the IIP3 of each, from the
    worse side as the benches take it.
    """
    styles = {"model": ("tab:orange", "s", model), "transistors": ("tab:blue", "o", transistors)}
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    intercepts = {}
    for name, (colour, marker, runs) in styles.items():
        inputs, fundamentals, im3, iip3 = two_tone_levels(runs)
        intercepts[name] = iip3
        oip3 = iip3 + float(np.mean(fundamentals - inputs))
        axes.plot(inputs, fundamentals, marker, color=colour, label=f"{name}, fundamental")
        axes.plot(inputs, im3, marker, color=colour, markerfacecolor="none", label=f"{name}, IM3")
        line = np.array([inputs.min(), iip3])
        axes.plot(line, oip3 + (line - iip3), "-", color=colour, linewidth=1)
        axes.plot(line, oip3 + 3 * (line - iip3), "--", color=colour, linewidth=1)
        axes.plot(iip3, oip3, "x", color=colour, markersize=8, label=f"{name}, IIP3 {iip3:.1f} dBm")

    axes.set_xlabel("available RF power per tone (dBm)")
    axes.set_ylabel("IF output per tone, differential (dBV peak)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Two-tone, model against transistors\n{run}, {netlist}", fontsize=9)
    figure.tight_layout()
    return save(figure, picture), intercepts


# DATASHEET

def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("runs", type=Path, help="folder of the datasheet's signoff sim runs")
    parser.add_argument("pictures", type=Path, help="folder for the PNG files")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the p1db and mix runs")
    parser.add_argument("--lo-dbm", required=True, help="LO levels of the mix runs, as in --lo-dbm=-6,0,6")
    arguments = parser.parse_args(argv)
    runs = arguments.runs
    pictures = arguments.pictures
    corners = arguments.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"no colour for the corners {', '.join(unknown)}")
    try:
        levels = [float(level) for level in arguments.lo_dbm.split(",")]
    except ValueError:
        parser.error(f"--lo-dbm {arguments.lo_dbm!r} is not a list of levels")

    try:
        picture, points = plot_compression(runs / "p1db" / "spec" / "p1db", pictures / "gain_compression.png",
                                         corners)
        print(f"plot: {picture}")
        for corner, point in points.items():
            print(f"  input P1dB at {corner}: {point:.2f} dBm")

        picture, sweeps, ranges = plot_lo_power(runs / "lo_power" / "spec" / "mix", pictures / "gain_lo_power.png",
                                                corners, levels)
        print(f"plot: {picture}")
        for corner, edges in ranges.items():
            print(f"  gain within {LO_TOLERANCE_DB} dB of 0 dBm at {corner}: {describe_range(*edges)}")

        if "tt" not in sweeps or 0.0 not in sweeps["tt"]:
            raise MeasureError("no mix run at tt with 0 dBm of LO")
        picture, rejection = plot_spectrum(sweeps["tt"][0.0], pictures / "if_spectrum.png")
        print(f"plot: {picture}")
        print(f"  sum product at tt: {rejection:.2f} dB below the IF")

        transistor_folder = runs / "two_tone" / "spec" / "two_tone" / "tt"
        model_folder = runs / "model" / "spec" / "model" / "tt"
        for folder in (transistor_folder, model_folder):
            figures(folder, ("iip3_dbm",))
        picture, intercepts = plot_two_tone(
            two_tone_runs(model_folder / "model_two_tone"), two_tone_runs(transistor_folder), pictures / "two_tone.png",
            common_view([transistor_folder, model_folder]), "two_tone and model benches, tt")
        print(f"plot: {picture}")
        for name, iip3 in intercepts.items():
            print(f"  IIP3 at tt, {name}: {iip3:.2f} dBm")
    except (MeasureError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
