import numpy as np
import pytest

LO_HZ = 1.85e9
EMF = 0.447


def write_port(tools, folder, side_p, side_n, balance=1.0):
    """Pins driven in antiphase through 50 ohm, each side a fixed impedance at the LO."""
    time = tools.jittered_time(80e-9, 2e-12, 8e-12, seed=19)
    phase = np.exp(1j * 2 * np.pi * LO_HZ * time)
    current_p = EMF / (side_p + 50)
    current_n = -balance * EMF / (side_n + 50)
    harmonic = np.cos(2 * np.pi * 2 * LO_HZ * time + 0.4)
    tools.write_wrdata(folder / "lo_zin.txt", {
        "time": time,
        "vpin_p": 0.9 + np.real(current_p * side_p * phase) + 0.01 * harmonic,
        "vpin_n": 0.9 + np.real(current_n * side_n * phase) + 0.01 * harmonic,
        "ipin_p": 2e-6 + np.real(current_p * phase) + 5e-6 * harmonic,
        "ipin_n": 2e-6 + np.real(current_n * phase) + 5e-6 * harmonic,
    })


@pytest.mark.parametrize("side", [1100 - 1300j, 3400 - 3300j, 800 + 200j])
def test_balanced_port_reads_each_side_and_twice_in_differential(tools, tmp_path, side):
    write_port(tools, tmp_path, side, side)

    figures = tools.run_post("post_lo_zin", tmp_path).figures

    for name in ("p", "n"):
        assert figures[f"lo_zin_{name}_re_ohm"] == pytest.approx(side.real, abs=0.002 * abs(side))
        assert figures[f"lo_zin_{name}_im_ohm"] == pytest.approx(side.imag, abs=0.002 * abs(side))
    assert figures["lo_zin_diff_re_ohm"] == pytest.approx(2 * side.real, abs=0.004 * abs(side))
    assert figures["lo_zin_diff_im_ohm"] == pytest.approx(2 * side.imag, abs=0.004 * abs(side))
    assert figures["lo_pin_v_pk"] == pytest.approx(abs(EMF * side / (side + 50)), rel=2e-3)


def test_unequal_sides_are_kept_apart(tools, tmp_path):
    side_p, side_n = 1100 - 1300j, 2000 - 500j
    write_port(tools, tmp_path, side_p, side_n)

    figures = tools.run_post("post_lo_zin", tmp_path).figures

    assert figures["lo_zin_p_re_ohm"] == pytest.approx(side_p.real, abs=5)
    assert figures["lo_zin_p_im_ohm"] == pytest.approx(side_p.imag, abs=5)
    assert figures["lo_zin_n_re_ohm"] == pytest.approx(side_n.real, abs=5)
    assert figures["lo_zin_n_im_ohm"] == pytest.approx(side_n.imag, abs=5)

    voltage = EMF * side_p / (side_p + 50) + EMF * side_n / (side_n + 50)
    current = (EMF / (side_p + 50) + EMF / (side_n + 50)) / 2
    differential = voltage / current
    assert figures["lo_zin_diff_re_ohm"] == pytest.approx(differential.real, abs=10)
    assert figures["lo_zin_diff_im_ohm"] == pytest.approx(differential.imag, abs=10)


def test_open_pin_is_refused(tools, tmp_path):
    write_port(tools, tmp_path, 1100 - 1300j, 1100 - 1300j, balance=0.0)
    result = tools.run_post("post_lo_zin", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "lo_n" in result.stderr
