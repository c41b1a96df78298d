import numpy as np
import pytest

RF_AMPLITUDE = 0.05


def write_levels(tools, folder, levels, if_amplitudes):
    (folder / "lo_levels.txt").write_text("".join(f"{level:g}\n" for level in levels))
    time = tools.jittered_time(80e-9, 2e-12, 8e-12, seed=7)
    lo = np.cos(2 * np.pi * 1.85e9 * time + 0.2)
    for index, amplitude in enumerate(if_amplitudes):
        tools.write_wrdata(folder / f"lo_margin_{index}.txt", {
            "time": time,
            "rf_d": RF_AMPLITUDE * np.cos(2 * np.pi * 1.9e9 * time - 0.5) + 0.01 * lo,
            "if_d": 0.003 + amplitude * np.cos(2 * np.pi * 50e6 * time + 1.1) + 0.03 * lo,
        })


@pytest.mark.parametrize("ratio", [0.9, 1.05])
def test_shift_is_the_gain_difference_either_way(tools, tmp_path, ratio):
    write_levels(tools, tmp_path, [0, -6], [0.1, 0.1 * ratio])

    figures = tools.run_post("post_lo_margin", tmp_path).figures

    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.1 / RF_AMPLITUDE), abs=0.01)
    assert figures["reduced_lo_gain_db"] == pytest.approx(20 * np.log10(0.1 * ratio / RF_AMPLITUDE), abs=0.01)
    assert figures["gain_shift_db"] == pytest.approx(abs(20 * np.log10(ratio)), abs=0.005)
    assert figures["lo_backoff_db"] == 6


@pytest.mark.parametrize("levels", [[0], [-6, 0], [0, -6, -9]])
def test_wrong_level_lists_are_refused(tools, tmp_path, levels):
    write_levels(tools, tmp_path, levels, [0.1] * len(levels))
    result = tools.run_post("post_lo_margin", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_run_is_refused(tools, tmp_path):
    write_levels(tools, tmp_path, [0, -6], [0.1, 0.1])
    (tmp_path / "lo_margin_1.txt").unlink()
    result = tools.run_post("post_lo_margin", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
