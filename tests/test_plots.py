import importlib.util
import math
import shutil

import numpy as np
import pytest

from conftest import ROOT
from measure.waveform import MeasureError

START = 40e-9
LENGTH = 200e-9
A1 = 3.0
LEVELS = [-38.0, -34.0, -30.0, -26.0]


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load_plots()


def write_two_tone(tools, folder, name, cubic):
    """Runs of a cubic stage whose per-tone input amplitude in volts is 10^(level/20)."""
    time = tools.jittered_time(START + LENGTH, 5e-12, 9e-12, seed=23)
    runs = []
    for level in LEVELS:
        tones = 10 ** (level / 20) * (np.cos(2 * np.pi * 50e6 * time) + np.cos(2 * np.pi * 60e6 * time + 0.3))
        path = folder / f"{name}_{level:g}.txt"
        tools.write_wrdata(path, {"time": time, "if_d": A1 * tones + cubic * tones**3})
        runs.append((level, path))
    return runs


def closed_form_iip3(cubic):
    return 10 * math.log10(4 / 3 * abs(A1 / cubic))


def test_two_tone_intercepts_and_picture(tools, tmp_path):
    model = write_two_tone(tools, tmp_path, "model", -0.8)
    transistors = write_two_tone(tools, tmp_path, "transistors", -1.6)
    picture = tmp_path / "two_tone.png"

    written, intercepts = plots.plot_two_tone(model, transistors, picture, "extracted core", "two_tone bench at tt")

    assert intercepts["model"] == pytest.approx(closed_form_iip3(-0.8), abs=0.05)
    assert intercepts["transistors"] == pytest.approx(closed_form_iip3(-1.6), abs=0.05)
    assert written == picture
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 100_000


def test_two_tone_without_if_column_is_refused(tools, tmp_path):
    model = write_two_tone(tools, tmp_path, "model", -0.8)
    spoiled = tmp_path / "spoiled.txt"
    spoiled.write_text(model[1][1].read_text().replace("if_d", "if_x", 1))
    transistors = [model[0], (model[1][0], spoiled)] + model[2:]
    with pytest.raises(MeasureError, match="missing column"):
        plots.plot_two_tone(model, transistors, tmp_path / "two_tone.png", "schematic", "two_tone bench at tt")


def test_two_tone_needs_two_levels(tools, tmp_path):
    model = write_two_tone(tools, tmp_path, "model", -0.8)
    with pytest.raises(MeasureError, match="two or more"):
        plots.plot_two_tone(model, model[:1], tmp_path / "two_tone.png", "schematic", "two_tone bench at tt")


@pytest.mark.parametrize("cells, expected", [
    (["rf_input, extracted by Magic", "rf_gm, extracted by Magic", "lo_quad, extracted by Magic", "mixer_bias"],
     "extracted core"),
    (["rf_input", "rf_gm", "lo_quad", "mixer_bias"], "schematic"),
    (["rf_input, extracted by Magic", "rf_gm", "lo_quad", "mixer_bias"], None),
    (["rf_input", "rf_gm, extracted by Magic", "lo_quad, extracted by Magic", "mixer_bias"], None),
])
def test_view_is_read_from_the_simulated_cells(tmp_path, cells, expected):
    (tmp_path / "cells.spice").write_text("".join(f"* {cell}\n.subckt {cell.split(',')[0]} a b\n.ends\n"
                                                  for cell in cells))
    if expected is None:
        with pytest.raises(MeasureError, match="only part"):
            plots.view(tmp_path)
    else:
        assert plots.view(tmp_path) == expected


def write_lo_sweep(folder, gains):
    """Mix runs at tt as signoff lays them out, each with the gain that its post script printed."""
    for level, gain in gains.items():
        run = folder / f"tt_plo_dbm_{level:.1f}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* mix\n.param plo_dbm = 0\n.param plo_dbm = {level:g}\n")
        (run / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
        (run / "post.log").write_text(f"gain_db = {gain:.3f}\nsum_rejection_db = 40.068\n")
        (run / "cells.spice").write_text("* rf_input, extracted by Magic\n* rf_gm, extracted by Magic\n"
                                         "* lo_quad, extracted by Magic\n")


LO_GAINS = {-24.0: -29.811, -12.0: 9.6, 0.0: 9.704}


def test_lo_sweep_plots_a_missed_row_as_data(tmp_path):
    write_lo_sweep(tmp_path, LO_GAINS)
    picture = tmp_path / "gain_lo_power.png"

    written, runs, ranges = plots.plot_lo_power(tmp_path, picture, ["tt"], sorted(LO_GAINS))

    assert written == picture
    assert sorted(runs["tt"]) == sorted(LO_GAINS)
    low, high, low_open, high_open = ranges["tt"]
    assert -24 < low < -12 and not low_open
    assert high == 0 and high_open


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: shutil.rmtree(folder / "tt_plo_dbm_-12.0"), "no run at tt with plo_dbm = -12"),
    (lambda folder: (folder / "tt_plo_dbm_-12.0" / "post.log").write_text("gain_db = 9.6x\n"), "not a number"),
    (lambda folder: (folder / "tt_plo_dbm_-12.0" / "post.log").write_text("post_mix: error: missing file\n"),
     "printed no figure"),
    (lambda folder: (folder / "tt_plo_dbm_-12.0" / "post.log").write_text("sum_rejection_db = 40.1\n"),
     "printed no gain_db"),
])
def test_lo_sweep_with_a_missing_or_unread_run_is_refused(tmp_path, spoil, message):
    write_lo_sweep(tmp_path, LO_GAINS)
    spoil(tmp_path)
    with pytest.raises(MeasureError, match=message):
        plots.plot_lo_power(tmp_path, tmp_path / "gain_lo_power.png", ["tt"], sorted(LO_GAINS))


def test_a_command_bench_is_read_from_its_command_log(tmp_path):
    run = tmp_path / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("fit tt\niip3_dbm = 1.797\ngain_error_db = -0.008\n")
    assert plots.figures(run, ["iip3_dbm"]) == {"iip3_dbm": 1.797}
    (run / "command.log").write_text("bench: error: the front-end run failed\n")
    with pytest.raises(MeasureError, match="printed no figure"):
        plots.figures(run, ["iip3_dbm"])
