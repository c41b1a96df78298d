import math

import numpy as np
import pytest

RF_AMPLITUDE = 0.02
IF_AMPLITUDE = 0.05
LO_HZ = 1.85e9


def rejection_db(ratio_db, error_deg):
    """Image rejection from its closed form in g and cos(phi)."""
    g = 10 ** (ratio_db / 20)
    cosine = math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + 2 * g * cosine + g * g) / (1 - 2 * g * cosine + g * g))


def iq_columns(time, ratio_db=0.0, error_deg=0.0, rf_hz=1.9e9, if_scale=1.0, offsets=(0.0, 0.0)):
    """Differential I and Q outputs of one run; the image tone reverses the sense of the Q phase."""
    lo = np.cos(2 * np.pi * LO_HZ * time + 0.7)
    sense = 1 if rf_hz > LO_HZ else -1
    q_phase = sense * math.radians(-90 + error_deg)
    i_amplitude = IF_AMPLITUDE * if_scale
    q_amplitude = i_amplitude * 10 ** (ratio_db / 20)
    return {
        "time": time,
        "rf_d": RF_AMPLITUDE * np.cos(2 * np.pi * rf_hz * time - 0.4) + 0.002 * lo,
        "if_i": offsets[0] + i_amplitude * np.cos(2 * np.pi * 50e6 * time + 0.3) + 0.01 * lo,
        "if_q": offsets[1] + q_amplitude * np.cos(2 * np.pi * 50e6 * time + 0.3 + q_phase) - 0.01 * lo,
    }


def write_mix(tools, folder, ratio_db=0.0, error_deg=0.0, offsets=(0.0, 0.0)):
    time = tools.jittered_time(80e-9, 2e-12, 8e-12, seed=3)
    columns = iq_columns(time, ratio_db, error_deg, offsets=offsets)
    columns["idd"] = 21e-3 + 2e-3 * np.cos(2 * np.pi * LO_HZ * time)
    tools.write_wrdata(folder / "iq_mix.txt", columns)


# MIX
def test_known_imbalance_gives_known_rejection(tools, tmp_path):
    write_mix(tools, tmp_path, ratio_db=0.2, error_deg=1.5, offsets=(2.5e-3, -1.0e-3))

    figures = tools.run_post("post_iq", tmp_path, "mix").figures

    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(IF_AMPLITUDE / RF_AMPLITUDE), abs=0.005)
    assert figures["gain_q_db"] - figures["gain_i_db"] == pytest.approx(0.2, abs=0.002)
    assert figures["amplitude_ratio_db"] == pytest.approx(0.2, abs=0.001)
    assert figures["phase_q_deg"] == pytest.approx(-88.5, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.01)
    assert rejection_db(0.2, 1.5) == pytest.approx(35.17, abs=0.01)
    assert figures["irr_db"] == pytest.approx(rejection_db(0.2, 1.5), abs=0.05)
    assert figures["idd_ma"] == pytest.approx(21.0, abs=1e-3)
    assert figures["offset_i_mv"] == pytest.approx(2.5, abs=1e-3)
    assert figures["offset_q_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["offset_split_mv"] == pytest.approx(3.5, abs=1e-3)


@pytest.mark.parametrize("error_deg", [-2.0, 2.0])
def test_phase_error_keeps_its_sign(tools, tmp_path, error_deg):
    write_mix(tools, tmp_path, ratio_db=-0.1, error_deg=error_deg)

    figures = tools.run_post("post_iq", tmp_path, "mix").figures

    assert figures["phase_error_deg"] == pytest.approx(error_deg, abs=0.01)
    assert figures["irr_db"] == pytest.approx(rejection_db(-0.1, error_deg), abs=0.05)


def test_crossed_lo_reads_near_180_and_no_rejection(tools, tmp_path):
    write_mix(tools, tmp_path, error_deg=178.0)

    figures = tools.run_post("post_iq", tmp_path, "mix").figures

    assert abs(figures["phase_error_deg"]) == pytest.approx(178.0, abs=0.01)
    assert figures["phase_q_deg"] == pytest.approx(88.0, abs=0.01)
    assert figures["irr_db"] < -30


def test_missing_file_fails(tools, tmp_path):
    result = tools.run_post("post_iq", tmp_path, "mix")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing file" in result.stderr


def test_garbled_file_fails(tools, tmp_path):
    write_mix(tools, tmp_path)
    path = tmp_path / "iq_mix.txt"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    result = tools.run_post("post_iq", tmp_path, "mix")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a number" in result.stderr


def test_short_run_fails(tools, tmp_path):
    time = tools.jittered_time(60e-9, 2e-12, 8e-12, seed=3)
    columns = iq_columns(time)
    columns["idd"] = np.full_like(time, 20e-3)
    tools.write_wrdata(tmp_path / "iq_mix.txt", columns)

    result = tools.run_post("post_iq", tmp_path, "mix")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "runs past the data" in result.stderr


# LO MARGIN
def test_lo_margin_takes_the_larger_shift(tools, tmp_path):
    time = tools.jittered_time(80e-9, 2e-12, 8e-12, seed=7)
    tools.write_wrdata(tmp_path / "iq_lo_margin_0.txt", iq_columns(time))
    reduced = iq_columns(time, ratio_db=0.3, error_deg=-1.0, if_scale=10 ** (-0.1 / 20))
    tools.write_wrdata(tmp_path / "iq_lo_margin_1.txt", reduced)
    (tmp_path / "lo_levels.txt").write_text("0\n-6\n")

    figures = tools.run_post("post_iq", tmp_path, "lo_margin").figures

    assert figures["gain_shift_db"] == pytest.approx(0.2, abs=0.002)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(IF_AMPLITUDE / RF_AMPLITUDE) - 0.1, abs=0.005)
    assert figures["gain_q_db"] - figures["gain_i_db"] == pytest.approx(0.3, abs=0.002)
    assert figures["irr_db"] == pytest.approx(rejection_db(0.3, -1.0), abs=0.05)
    assert figures["lo_backoff_db"] == 6.0


def test_lo_margin_without_its_second_run_fails(tools, tmp_path):
    time = tools.jittered_time(80e-9, 2e-12, 8e-12, seed=7)
    tools.write_wrdata(tmp_path / "iq_lo_margin_0.txt", iq_columns(time))
    (tmp_path / "lo_levels.txt").write_text("0\n-6\n")

    result = tools.run_post("post_iq", tmp_path, "lo_margin")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "iq_lo_margin_1.txt" in result.stderr


# IMAGE
@pytest.mark.parametrize("ratio_db, error_deg", [(0.15, 1.2), (-0.15, -1.2), (0.0, 3.0)])
def test_image_run_confirms_the_formula(tools, tmp_path, ratio_db, error_deg):
    time = tools.jittered_time(80e-9, 2e-12, 8e-12, seed=11)
    tools.write_wrdata(tmp_path / "iq_image_wanted.txt", iq_columns(time, ratio_db, error_deg))
    tools.write_wrdata(tmp_path / "iq_image_image.txt", iq_columns(time, ratio_db, error_deg, rf_hz=1.8e9, if_scale=0.9))

    figures = tools.run_post("post_iq", tmp_path, "image").figures

    assert figures["irr_db"] == pytest.approx(rejection_db(ratio_db, error_deg), abs=0.05)
    assert figures["image_rejection_db"] == pytest.approx(figures["irr_db"] - 20 * math.log10(0.9), abs=0.05)
    assert figures["irr_error_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.05)


def test_image_run_with_the_wanted_tone_fails(tools, tmp_path):
    time = tools.jittered_time(80e-9, 2e-12, 8e-12, seed=11)
    tools.write_wrdata(tmp_path / "iq_image_wanted.txt", iq_columns(time, 0.1, 1.0))
    tools.write_wrdata(tmp_path / "iq_image_image.txt", iq_columns(time, 0.1, 1.0))

    result = tools.run_post("post_iq", tmp_path, "image")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "1.8 GHz" in result.stderr


# LO GATES
def write_gates(tools, folder, lead_deg, ratio_db=0.0, stop=30e-9):
    time = tools.jittered_time(stop, 2e-12, 8e-12, seed=19)
    start = 0.4 * (1 - np.exp(-time / 2e-9))
    gate_i = start * np.cos(2 * np.pi * LO_HZ * time + 0.5)
    gate_q = start * 10 ** (ratio_db / 20) * np.cos(2 * np.pi * LO_HZ * time + 0.5 + math.radians(lead_deg))
    harmonics = 0.05 * np.cos(3 * 2 * np.pi * LO_HZ * time)
    tools.write_wrdata(folder / "iq_lo.txt", {"time": time, "gate_i": gate_i + harmonics, "gate_q": gate_q - harmonics})


@pytest.mark.parametrize("lead_deg, error_deg", [(90.6, 0.6), (89.3, -0.7), (-90.0, 180.0)])
def test_gate_phase_error(tools, tmp_path, lead_deg, error_deg):
    write_gates(tools, tmp_path, lead_deg, ratio_db=-0.05)

    figures = tools.run_post("post_iq", tmp_path, "lo").figures

    assert abs(figures["lo_phase_error_deg"]) == pytest.approx(abs(error_deg), abs=0.01)
    if abs(error_deg) < 90:
        assert figures["lo_phase_error_deg"] == pytest.approx(error_deg, abs=0.01)
    assert figures["lo_amplitude_ratio_db"] == pytest.approx(-0.05, abs=0.002)
    assert figures["lo_gate_i_v"] == pytest.approx(0.4, abs=0.002)


def test_gate_run_too_short_fails(tools, tmp_path):
    write_gates(tools, tmp_path, 90.0, stop=15e-9)
    result = tools.run_post("post_iq", tmp_path, "lo")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "whole periods" in result.stderr
