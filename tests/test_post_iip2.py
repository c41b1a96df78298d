import math

import numpy as np
import pytest

RF_AMPLITUDE = 0.012
GAIN = 3.0
LEVEL_DBM = -25.0


def write_iip2(tools, folder, im2, blockers=(0.026, 0.024), gain=GAIN, early_im2=0.0, level=LEVEL_DBM):
    time = tools.jittered_time(80e-9, 2e-12, 5e-12, seed=7)
    lo = np.cos(2 * np.pi * 1.85e9 * time + 0.4)
    tools.write_wrdata(folder / "iip2_wanted.txt", {
        "time": time,
        "rf_d": RF_AMPLITUDE * np.cos(2 * np.pi * 1.9e9 * time - 0.3) + 0.01 * lo,
        "if_d": 0.002 + gain * RF_AMPLITUDE * np.cos(2 * np.pi * 50e6 * time + 0.9) + 0.02 * lo,
    })

    time = tools.jittered_time(120e-9, 2e-12, 5e-12, seed=8)
    lo = np.cos(2 * np.pi * 1.85e9 * time + 0.4)
    low, high = blockers
    # a product present only before 80 ns, which a window read too early would pick up
    early = np.where(time < 80e-9, early_im2, 0.0)
    tools.write_wrdata(folder / "iip2_blockers.txt", {
        "time": time,
        "rf_d": (low * np.cos(2 * np.pi * 1.975e9 * time) + high * np.cos(2 * np.pi * 2.025e9 * time)
                 + 0.01 * lo),
        "if_d": (0.002 + im2 * np.cos(2 * np.pi * 50e6 * time + 0.5)
                 + early * np.cos(2 * np.pi * 50e6 * time)
                 + 0.05 * np.cos(2 * np.pi * 125e6 * time) + 0.04 * np.cos(2 * np.pi * 175e6 * time)
                 + 0.02 * lo),
    })
    (folder / "iip2_level.txt").write_text(f"{level}\n")


def expected_iip2(im2, blockers=(0.026, 0.024), gain=GAIN):
    return LEVEL_DBM + 20 * math.log10(math.sqrt(blockers[0] * blockers[1]) * gain / im2)


def test_known_intercept(tools, tmp_path):
    write_iip2(tools, tmp_path, 20e-6)

    figures = tools.run_post("post_iip2", tmp_path).figures

    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert figures["im2_out_uv"] == pytest.approx(20.0, rel=5e-3)
    assert figures["im2_real_uv"] == pytest.approx(20 * math.cos(0.5), rel=5e-3)
    assert figures["im2_imag_uv"] == pytest.approx(20 * math.sin(0.5), rel=5e-3)
    assert figures["im2_ppm"] == pytest.approx(20e-6 / GAIN / math.sqrt(0.026 * 0.024) * 1e6, rel=5e-3)
    assert figures["iip2_dbm"] == pytest.approx(expected_iip2(20e-6), abs=0.05)


def test_doubled_product_and_doubled_gain(tools, tmp_path):
    folders = {name: tmp_path / name for name in ("base", "product", "gain")}
    for folder in folders.values():
        folder.mkdir()
    write_iip2(tools, folders["base"], 20e-6)
    write_iip2(tools, folders["product"], 40e-6)
    write_iip2(tools, folders["gain"], 20e-6, gain=2 * GAIN)

    base = tools.run_post("post_iip2", folders["base"]).figures["iip2_dbm"]
    product = tools.run_post("post_iip2", folders["product"]).figures["iip2_dbm"]
    gain = tools.run_post("post_iip2", folders["gain"]).figures["iip2_dbm"]

    assert base - product == pytest.approx(20 * math.log10(2), abs=0.05)
    assert gain - base == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("blockers", [(0.030, 0.020), (0.020, 0.030)])
def test_unequal_blockers_in_either_order(tools, tmp_path, blockers):
    write_iip2(tools, tmp_path, 20e-6, blockers=blockers)
    figures = tools.run_post("post_iip2", tmp_path).figures
    assert figures["blocker_mv"] == pytest.approx(1e3 * math.sqrt(0.03 * 0.02), rel=1e-3)
    assert figures["iip2_dbm"] == pytest.approx(expected_iip2(20e-6, blockers), abs=0.05)


def test_blockers_start_is_left_out(tools, tmp_path):
    write_iip2(tools, tmp_path, 20e-6, early_im2=200e-6)
    assert tools.run_post("post_iip2", tmp_path).figures["iip2_dbm"] == pytest.approx(expected_iip2(20e-6), abs=0.05)


def test_missing_and_garbled_inputs_fail(tools, tmp_path):
    write_iip2(tools, tmp_path, 20e-6)
    (tmp_path / "iip2_wanted.txt").unlink()
    assert tools.run_post("post_iip2", tmp_path).returncode != 0

    write_iip2(tools, tmp_path, 20e-6)
    lines = (tmp_path / "iip2_blockers.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "iip2_blockers.txt").write_text("\n".join(lines) + "\n")
    result = tools.run_post("post_iip2", tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    write_iip2(tools, tmp_path, 20e-6)
    (tmp_path / "iip2_level.txt").write_text("-25\n-20\n")
    assert tools.run_post("post_iip2", tmp_path).returncode != 0

    write_iip2(tools, tmp_path, 20e-6)
    (tmp_path / "iip2_level.txt").unlink()
    assert tools.run_post("post_iip2", tmp_path).returncode != 0


def test_short_blockers_run_fails(tools, tmp_path):
    write_iip2(tools, tmp_path, 20e-6)
    lines = (tmp_path / "iip2_blockers.txt").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 110e-9]
    (tmp_path / "iip2_blockers.txt").write_text("\n".join([lines[0], *kept]) + "\n")
    assert tools.run_post("post_iip2", tmp_path).returncode != 0
