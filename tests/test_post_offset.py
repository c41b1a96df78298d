import numpy as np
import pytest


@pytest.mark.parametrize("offset", [3.7e-3, -2.9e-3, 0.0])
def test_offset_under_large_lo_ripple(tools, tmp_path, offset):
    time = tools.jittered_time(80e-9, 2e-12, 9e-12, seed=9)
    ripple = 0.2 * np.cos(2 * np.pi * 1.85e9 * time + 0.3) + 0.05 * np.cos(2 * np.pi * 3.7e9 * time)
    early = np.where(time < 39e-9, 0.5, 0.0)  # a start-up transient outside the window
    tools.write_wrdata(tmp_path / "offset.txt", {"time": time, "if_d": offset + ripple + early})

    figures = tools.run_post("post_offset", tmp_path).figures

    assert figures == {"vos_mv": pytest.approx(offset * 1e3, abs=0.01)}
