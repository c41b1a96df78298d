import numpy as np
import pytest

RF_AMPLITUDE = 0.05
SUM_DOWN_DB = 32.5


def write_mix(tools, folder, if_amplitude, drops):
    time = tools.jittered_time(80e-9, 2e-12, 8e-12, seed=5)
    lo = np.cos(2 * np.pi * 1.85e9 * time + 0.2)
    sum_amplitude = if_amplitude * 10 ** (-SUM_DOWN_DB / 20)
    tools.write_wrdata(folder / "mix.txt", {
        "time": time,
        "rf_d": RF_AMPLITUDE * np.cos(2 * np.pi * 1.9e9 * time - 0.5) + 0.01 * lo,
        "if_d": (
            0.004
            + if_amplitude * np.cos(2 * np.pi * 50e6 * time + 1.3)
            + sum_amplitude * np.sin(2 * np.pi * 3.75e9 * time)
            + 0.03 * lo
        ),
        "idd": 8e-3 + 2e-3 * lo,
        "drop_p": drops[0] + 0.05 * lo,
        "drop_n": drops[1] - 0.05 * lo,
    })


def test_gain_rejection_current_and_drop(tools, tmp_path):
    write_mix(tools, tmp_path, 0.1, (0.31, 0.27))

    figures = tools.run_post("post_mix", tmp_path).figures

    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.1 / RF_AMPLITUDE), abs=0.01)
    assert figures["sum_rejection_db"] == pytest.approx(SUM_DOWN_DB, abs=0.05)
    assert figures["idd_ma"] == pytest.approx(8.0, abs=1e-3)
    assert figures["load_drop_v"] == pytest.approx(0.31, abs=1e-4)


def test_doubled_output_adds_six_db(tools, tmp_path):
    single = tmp_path / "single"
    double = tmp_path / "double"
    single.mkdir()
    double.mkdir()
    write_mix(tools, single, 0.1, (0.3, 0.3))
    write_mix(tools, double, 0.2, (0.3, 0.3))

    difference = (tools.run_post("post_mix", double).figures["gain_db"]
                  - tools.run_post("post_mix", single).figures["gain_db"])

    assert difference == pytest.approx(20 * np.log10(2), abs=0.005)


@pytest.mark.parametrize("drops, larger", [((0.22, 0.35), 0.35), ((0.35, 0.22), 0.35), ((0.18, 0.12), 0.18)])
def test_load_drop_takes_the_larger_side(tools, tmp_path, drops, larger):
    write_mix(tools, tmp_path, 0.1, drops)
    assert tools.run_post("post_mix", tmp_path).figures["load_drop_v"] == pytest.approx(larger, abs=1e-4)


def test_negative_drop_is_refused(tools, tmp_path):
    write_mix(tools, tmp_path, 0.1, (0.3, -0.3))
    result = tools.run_post("post_mix", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "drop_n" in result.stderr
