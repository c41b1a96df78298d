import math

import numpy as np
import pytest

from measure.compression import p1db
from measure.waveform import MeasureError

SOURCE_OHMS = 50.0
GAIN = 4.0
CUBIC = 13.7
LEVELS = np.arange(-28.0, -5.0, 2.0)
QUAD_IDLE = 0.6e-3
FOLLOWER_IDLE = 1.0e-3


def emf_amplitude(available_dbm):
    return math.sqrt(8 * SOURCE_OHMS * 10 ** ((available_dbm - 30) / 10))


def fundamental(available_dbm):
    amplitude = emf_amplitude(available_dbm)
    return GAIN * amplitude - 3 / 4 * CUBIC * amplitude**3


def analytic_p1db():
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 * GAIN / (3 * CUBIC))
    return 10 * math.log10(amplitude**2 / (8 * SOURCE_OHMS)) + 30


def interpolated_p1db():
    gains = np.array([20 * math.log10(fundamental(level)) - level for level in LEVELS])
    compression = gains[0] - gains
    upper = int(np.argmax(compression >= 1))
    lower = upper - 1
    fraction = (1 - compression[lower]) / (compression[upper] - compression[lower])
    return LEVELS[lower] + fraction * (LEVELS[upper] - LEVELS[lower]), lower


def sink_currents(time, index, idle_quad=QUAD_IDLE):
    # the LO-crossing notch is the same at every level; the RF notch deepens by 0.5 percent a level
    crossing = np.cos(2 * np.pi * 3.7e9 * time) ** 8
    rf_notch = np.maximum(np.cos(2 * np.pi * 1.9e9 * time), 0) ** 4
    quad = idle_quad * (1 - 0.06 * crossing - 0.005 * index * rf_notch)
    follower = FOLLOWER_IDLE * (1 - 0.002 * index * rf_notch)
    return {"qsink_p": quad, "qsink_n": quad * 1.001, "fsink_p": follower, "fsink_n": follower}


def write_sweep(tools, folder, levels, idle_quad=QUAD_IDLE):
    folder.mkdir(exist_ok=True)
    (folder / "p1db_levels.txt").write_text("".join(f"{level:g}\n" for level in levels))
    time = tools.jittered_time(80e-9, 4e-12, 9e-12, seed=11, start=30e-9)
    for index, level in enumerate(levels):
        amplitude = emf_amplitude(level)
        drive = amplitude * np.cos(2 * np.pi * 50e6 * time + 0.4)
        if_d = GAIN * drive - CUBIC * drive**3 + 0.02 * np.cos(2 * np.pi * 1.85e9 * time)
        vds_min = 0.6 - 0.05 * index + 0.04 * np.cos(2 * np.pi * 1.85e9 * time)
        tools.write_wrdata(folder / f"p1db_{index}.txt", {
            "time": time,
            "rf_d": amplitude / 2 * np.cos(2 * np.pi * 1.9e9 * time),
            "if_d": if_d,
            "vds_min": vds_min,
            **sink_currents(time, index, idle_quad),
        })


def test_post_p1db_finds_the_cubic_point(tools, tmp_path):
    write_sweep(tools, tmp_path, LEVELS)

    figures = tools.run_post("post_p1db", tmp_path).figures

    expected, last_linear = interpolated_p1db()
    assert figures["ip1db_dbm"] == pytest.approx(expected, abs=2e-3)
    assert figures["ip1db_dbm"] == pytest.approx(analytic_p1db(), abs=0.1)
    assert figures["quad_vds_min_v"] == pytest.approx(0.56 - 0.05 * last_linear, abs=1e-3)


def test_post_p1db_holds_the_sinks_against_idle(tools, tmp_path):
    write_sweep(tools, tmp_path, LEVELS)

    figures = tools.run_post("post_p1db", tmp_path).figures

    _, last_linear = interpolated_p1db()
    crossing_mean = 1 - 0.06 * 35 / 128
    assert figures["quad_sink_drop_pct"] == pytest.approx(0.5 * last_linear / crossing_mean, abs=0.03)
    assert figures["follower_sink_drop_pct"] == pytest.approx(0.2 * last_linear, abs=0.01)
    assert figures["quad_sink_idle_ma"] == pytest.approx(0.6 * crossing_mean, abs=1e-3)
    assert figures["quad_sink_least_ma"] == pytest.approx(0.6 * (0.94 - 0.005 * last_linear), abs=2e-3)
    assert figures["follower_sink_least_ma"] == pytest.approx(1 - 0.002 * last_linear, abs=1e-3)


def test_post_p1db_reads_the_sinks_at_the_fixed_level(tools, tmp_path):
    write_sweep(tools, tmp_path, LEVELS)

    figures = tools.run_post("post_p1db", tmp_path).figures

    fixed = int(np.flatnonzero(LEVELS <= -11)[-1])
    crossing_mean = 1 - 0.06 * 35 / 128
    assert figures["fixed_level_dbm"] == LEVELS[fixed]
    assert figures["quad_sink_drop_fixed_pct"] == pytest.approx(0.5 * fixed / crossing_mean, abs=0.03)
    assert figures["follower_sink_drop_fixed_pct"] == pytest.approx(0.2 * fixed, abs=0.01)


def test_post_p1db_refuses_a_dead_sink(tools, tmp_path):
    write_sweep(tools, tmp_path, LEVELS, idle_quad=0.0)
    result = tools.run_post("post_p1db", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not positive" in result.stderr


def test_post_p1db_refuses_a_sweep_without_compression(tools, tmp_path):
    write_sweep(tools, tmp_path, LEVELS - 12)
    result = tools.run_post("post_p1db", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no level reaches 1 dB" in result.stderr


def test_interpolation_between_bracketing_levels():
    levels = np.arange(-20.0, -12.0)
    compression = np.array([0, 0.05, 0.1, 0.3, 0.6, 1.4, 2.5, 0.5])
    amplitudes = 10 ** ((levels + 10 - compression) / 20)
    point, last_linear = p1db(levels, amplitudes)
    assert point == pytest.approx(-16 + 0.4 / 0.8)
    assert last_linear == 4


def test_refuses_large_signal_start():
    levels = np.arange(-20.0, -12.0)
    compression = np.array([0, 0.3, 0.6, 1, 1.5, 2, 3, 4])
    with pytest.raises(MeasureError, match="not small-signal"):
        p1db(levels, 10 ** ((levels - compression) / 20))


@pytest.mark.parametrize("levels", [np.arange(-20.0, -13.0), np.arange(-13.0, -21.0, -1.0)])
def test_refuses_short_or_unordered_sweeps(levels):
    with pytest.raises(MeasureError):
        p1db(levels, np.ones_like(levels))
