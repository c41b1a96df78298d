import math

import numpy as np
import pytest

START = 40e-9
LENGTH = 200e-9
A1 = 3.0
A3 = -0.8


def write_sweep(tools, folder, amplitudes, extra_70=0.0):
    levels = [20 * math.log10(amplitude) for amplitude in amplitudes]
    (folder / "two_tone_levels.txt").write_text("".join(f"{level}\n" for level in levels))
    for index, amplitude in enumerate(amplitudes):
        time = tools.jittered_time(START + LENGTH, 2e-12, 8e-12, seed=index + 3)
        tones = amplitude * (np.cos(2 * np.pi * 50e6 * time) + np.cos(2 * np.pi * 60e6 * time))
        output = A1 * tones + A3 * tones**3 + extra_70 * amplitude**3 * np.cos(2 * np.pi * 70e6 * time)
        tools.write_wrdata(folder / f"two_tone_{index}.txt", {"time": time, "if_d": output})
    return levels


def test_sweep_gives_the_cubic_intercept(tools, tmp_path):
    write_sweep(tools, tmp_path, [0.01, 0.02])
    figures = tools.run_post("post_two_tone", tmp_path).figures
    expected = 10 * math.log10(4 / 3 * abs(A1 / A3))
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["iip3_lower_dbm"] == pytest.approx(expected, abs=0.05)


def test_sweep_takes_the_worse_side(tools, tmp_path):
    # an extra product in phase with the cubic's at 70 MHz triples the upper side
    write_sweep(tools, tmp_path, [0.01, 0.02], extra_70=2 * 0.75 * A3)
    figures = tools.run_post("post_two_tone", tmp_path).figures
    plain = 10 * math.log10(4 / 3 * abs(A1 / A3))
    assert figures["iip3_upper_dbm"] == pytest.approx(plain - 10 * math.log10(3), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(figures["iip3_upper_dbm"])
    assert figures["iip3_lower_dbm"] == pytest.approx(plain, abs=0.05)


def test_sweep_refuses_missing_and_garbled_runs(tools, tmp_path):
    write_sweep(tools, tmp_path, [0.01, 0.02])
    (tmp_path / "two_tone_1.txt").unlink()
    assert tools.run_post("post_two_tone", tmp_path).returncode != 0

    write_sweep(tools, tmp_path, [0.01, 0.02])
    text = (tmp_path / "two_tone_0.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "two_tone_0.txt").write_text("\n".join(text) + "\n")
    assert tools.run_post("post_two_tone", tmp_path).returncode != 0

    write_sweep(tools, tmp_path, [0.01, 0.02])
    (tmp_path / "two_tone_levels.txt").write_text("-40\n")
    assert tools.run_post("post_two_tone", tmp_path).returncode != 0
