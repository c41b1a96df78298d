import numpy as np
import pytest

RAMP_END = 10e-9
RUN_END = 260e-9
PERIOD = 1 / 1.85e9
IDD_FINAL = 5e-3
IDD_STEP = 5e-3
IDD_TAU = 21e-9
BIAS_FINAL = 0.9
BIAS_STEP = 0.3
BIAS_TAU = 15e-9


def settling(time, final, step, tau):
    """final approached from final + step, exponentially from the ramp end, linearly before it."""
    after = final + step * np.exp(-np.clip(time - RAMP_END, 0, None) / tau)
    return np.where(time < RAMP_END, (final + step) * time / RAMP_END, after)


def expected_settle(signals):
    """Settle time from closed-form period averages of each exponential."""
    count = int(np.floor((RUN_END - RAMP_END) / PERIOD + 1e-9))
    index = np.arange(count)
    last_outside = -1
    for final, step, tau, floor in signals:
        averages = final + step * tau / PERIOD * np.exp(-index * PERIOD / tau) * (1 - np.exp(-PERIOD / tau))
        band = max(0.02 * abs(averages[-1]), floor)
        deviation = np.abs(averages - averages[-1])
        outside = np.flatnonzero(deviation > band)
        if len(outside):
            boundary = outside[-1]
            margin = min(deviation[boundary] - band, band - deviation[boundary + 1])
            assert margin > 0.003 * band, "test case sits on a period boundary"
            last_outside = max(last_outside, boundary)
    return (last_outside + 1) * PERIOD


def quad_terminals(time, drain_peaks=(1.5, 1.4), source_dip=0.0):
    lo = np.cos(2 * np.pi * 1.85e9 * time)
    pulse = np.exp(-(((time - 150e-9) / 3e-9) ** 2))
    source = 0.5 - (0.5 + source_dip) * pulse * (source_dip > 0)
    return {
        "qg_p": 1.2 + 0.4 * lo,
        "qg_n": 1.2 - 0.4 * lo,
        "qs_p": np.full_like(time, 0.5),
        "qs_n": source,
        "qd_p": 1.5 + (drain_peaks[0] - 1.5) * pulse,
        "qd_n": 1.4 + (drain_peaks[1] - 1.4) * pulse,
    }


def write_startup(tools, folder, idd_step=IDD_STEP, idd_tau=IDD_TAU, bias_step=BIAS_STEP,
                  bias_tau=BIAS_TAU, run_end=RUN_END, tail=0.45, wobble=0.0, **quad):
    time = tools.jittered_time(run_end, 8e-12, 22e-12, seed=13)
    lo = np.cos(2 * np.pi * 1.85e9 * time + 0.9)
    columns = {
        "time": time,
        "idd": settling(time, IDD_FINAL, idd_step, idd_tau) + 0.2e-3 * lo,
        "b_cascode": settling(time, BIAS_FINAL, bias_step, bias_tau) + 0.02 * lo,
        "b_tail": tail + wobble * np.sin(2 * np.pi * 37e6 * time),
    }
    columns.update(quad_terminals(time, **quad))
    tools.write_wrdata(folder / "startup.txt", columns)


@pytest.mark.parametrize("direction", [-1, 1])
def test_supply_current_settle_from_either_side(tools, tmp_path, direction):
    write_startup(tools, tmp_path, idd_step=direction * IDD_STEP)

    figures = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END)).figures

    expected = expected_settle([
        (IDD_FINAL, direction * IDD_STEP, IDD_TAU, 1e-6),
        (BIAS_FINAL, BIAS_STEP, BIAS_TAU, 1e-3),
    ])
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, abs=1e-3)
    assert 75 < figures["settle_ns"] < 90


def test_node_resting_at_zero_is_judged_against_the_floor(tools, tmp_path):
    write_startup(tools, tmp_path, tail=0.0, wobble=0.4e-3)

    figures = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END)).figures

    expected = expected_settle([
        (IDD_FINAL, IDD_STEP, IDD_TAU, 1e-6),
        (BIAS_FINAL, BIAS_STEP, BIAS_TAU, 1e-3),
    ])
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, abs=1e-3)


@pytest.mark.parametrize("direction", [-1, 1])
def test_bias_node_settle_from_either_side(tools, tmp_path, direction):
    write_startup(tools, tmp_path, bias_step=direction * 0.6, bias_tau=30e-9)

    figures = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END)).figures

    expected = expected_settle([
        (IDD_FINAL, IDD_STEP, IDD_TAU, 1e-6),
        (BIAS_FINAL, direction * 0.6, 30e-9, 1e-3),
    ])
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, abs=1e-3)
    assert expected > 100e-9


@pytest.mark.parametrize("drain_peaks, largest", [((2.1, 1.9), 2.1), ((1.9, 2.15), 2.15)])
def test_quad_vmax_takes_the_largest_drain(tools, tmp_path, drain_peaks, largest):
    write_startup(tools, tmp_path, drain_peaks=drain_peaks)
    figures = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END)).figures
    assert figures["quad_vmax_v"] == pytest.approx(largest, abs=2e-3)


QUAD_STRESS = {
    "drain p over gate p": ({"qd_p": 1.2, "qg_p": -1.1}, 2.3),
    "drain n over gate n": ({"qd_n": 1.2, "qg_n": -1.1}, 2.3),
    "drain p over gate n": ({"qd_p": 1.2, "qg_n": -1.1}, 2.3),
    "drain n over gate p": ({"qd_n": 1.2, "qg_p": -1.1}, 2.3),
    "gate p under drain p": ({"qd_p": -1.1, "qg_p": 1.2}, 2.3),
    "gates apart": ({"qg_p": 0.6, "qg_n": -1.8}, 1.8),
    "drains apart": ({"qd_p": 1.4, "qd_n": -1.0}, 2.0),
}


@pytest.mark.parametrize("stress", QUAD_STRESS)
def test_quad_vmax_counts_only_device_terminals(tools, tmp_path, stress):
    pulses, largest = QUAD_STRESS[stress]
    time = tools.jittered_time(60e-9, 8e-12, 22e-12, seed=17)
    pulse = np.exp(-(((time - 40e-9) / 3e-9) ** 2))
    columns = {"time": time, "idd": np.full_like(time, 5e-3), "b_cascode": np.full_like(time, 0.9)}
    for name in ("qg_p", "qg_n", "qs_p", "qs_n", "qd_p", "qd_n"):
        columns[name] = 0.6 + pulses.get(name, 0.0) * pulse
    tools.write_wrdata(tmp_path / "startup.txt", columns)

    figures = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END)).figures

    assert figures["quad_vmax_v"] == pytest.approx(largest, abs=1e-3)


def test_quad_vmax_sees_a_source_below_ground(tools, tmp_path):
    write_startup(tools, tmp_path, source_dip=0.9)
    figures = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END)).figures
    assert figures["quad_vmax_v"] == pytest.approx(1.6 + 0.9, abs=5e-3)


def test_run_that_does_not_settle_fails(tools, tmp_path):
    write_startup(tools, tmp_path, wobble=0.05)
    result = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "b_tail has not settled" in result.stderr


def test_too_few_periods_fail(tools, tmp_path):
    write_startup(tools, tmp_path, run_end=20e-9)
    result = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "at least 20 are needed" in result.stderr


def test_settled_at_the_ramp_end_reads_zero(tools, tmp_path):
    write_startup(tools, tmp_path, idd_step=0.0, bias_step=0.0, run_end=60e-9)
    figures = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END)).figures
    assert figures["settle_ns"] == 0.0


def test_ramp_end_past_the_run_fails(tools, tmp_path):
    write_startup(tools, tmp_path, run_end=60e-9)
    result = tools.run_post("post_startup", tmp_path, "--ramp-end", "1e-6")
    assert result.returncode != 0
    assert "outside the data" in result.stderr


# TWO QUADS
def write_pair_startup(tools, folder, i_peaks, q_peaks, drop=()):
    time = tools.jittered_time(RUN_END, 8e-12, 22e-12, seed=23)
    lo = np.cos(2 * np.pi * 1.85e9 * time + 0.4)
    columns = {
        "time": time,
        "idd": settling(time, 2 * IDD_FINAL, 2 * IDD_STEP, IDD_TAU) + 0.4e-3 * lo,
        "b_cascode_i": settling(time, BIAS_FINAL, BIAS_STEP, BIAS_TAU) + 0.02 * lo,
        "b_cascode_q": settling(time, BIAS_FINAL, BIAS_STEP, BIAS_TAU) + 0.02 * lo,
    }
    for quad, peaks in (("i", i_peaks), ("q", q_peaks)):
        for name, values in quad_terminals(time, drain_peaks=peaks).items():
            columns[name.replace("_", f"_{quad}_", 1)] = values
    for name in drop:
        del columns[name]
    tools.write_wrdata(folder / "startup.txt", columns)


@pytest.mark.parametrize("i_peaks, q_peaks, largest", [
    ((2.05, 1.9), (1.8, 1.7), 2.05),
    ((1.8, 1.7), (1.9, 2.12), 2.12),
])
def test_two_quads_give_the_larger_terminal_voltage(tools, tmp_path, i_peaks, q_peaks, largest):
    write_pair_startup(tools, tmp_path, i_peaks, q_peaks)

    figures = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END),
                             "--quad", "i", "--quad", "q").figures

    expected = expected_settle([
        (2 * IDD_FINAL, 2 * IDD_STEP, IDD_TAU, 1e-6),
        (BIAS_FINAL, BIAS_STEP, BIAS_TAU, 1e-3),
    ])
    assert figures["quad_vmax_v"] == pytest.approx(largest, abs=2e-3)
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, abs=1e-3)


def test_missing_quad_column_fails(tools, tmp_path):
    write_pair_startup(tools, tmp_path, (1.9, 1.8), (1.9, 1.8), drop=("qd_q_n",))
    result = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END), "--quad", "i", "--quad", "q")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "qd_q_n" in result.stderr


def test_lone_quad_columns_do_not_serve_named_quads(tools, tmp_path):
    write_startup(tools, tmp_path)
    result = tools.run_post("post_startup", tmp_path, "--ramp-end", str(RAMP_END), "--quad", "i")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "qg_i_p" in result.stderr
