import math

import numpy as np
import pytest

from measure.model_fit import (admittance, clipped_cubic_fit, clipped_halves, fundamental_out, pole_fit,
                               switching_fit, switching_share)
from measure.waveform import MeasureError


# CUBIC
AMPLITUDES = np.array([0.013, 0.042, 0.074, 0.105, 0.132, 0.166])


def sweep(g1, g3, limit):
    return [fundamental_out(amplitude, g1, g3, limit) for amplitude in AMPLITUDES]


def test_clipped_cubic_fit_recovers_known_terms():
    g1, g3 = clipped_cubic_fit(AMPLITUDES, sweep(11.5e-3, 0.06, 0.6e-3), 0.6e-3)
    assert g1 == pytest.approx(11.5e-3, rel=1e-3)
    assert g3 == pytest.approx(0.06, rel=1e-2)


def test_clipped_cubic_fit_sees_the_clip_apart_from_the_cubic():
    # a pure clip must not be read as a cubic term
    g1, g3 = clipped_cubic_fit(AMPLITUDES, sweep(11.5e-3, 0.0, 0.5e-3), 0.5e-3)
    assert g1 == pytest.approx(11.5e-3, rel=1e-3)
    assert abs(g3) < 1e-3


def test_clipped_cubic_fit_keeps_the_sign_of_an_expanding_term():
    assert clipped_cubic_fit(AMPLITUDES, sweep(11.5e-3, -0.06, 2e-3), 2e-3)[1] == pytest.approx(-0.06, rel=1e-2)


@pytest.mark.parametrize("inputs, outputs, limit", [
    ([0.01, 0.02, 0.03], [1e-4, 2e-4], 1e-3),
    ([0.01, -0.02, 0.03], [1e-4, 2e-4, 3e-4], 1e-3),
    ([0.01, float("nan"), 0.03], [1e-4, 2e-4, 3e-4], 1e-3),
    ([0.03, 0.02, 0.01], [3e-4, 2e-4, 1e-4], 1e-3),
    ([0.01, 0.02, 0.03], [1e-4, 2e-4, 3e-4], 0.0),
])
def test_clipped_cubic_fit_refuses_garbled_sweeps(inputs, outputs, limit):
    with pytest.raises(MeasureError):
        clipped_cubic_fit(inputs, outputs, limit)


# CLIP
def clamped_fundamental(amplitude, limit):
    ratio = limit / amplitude
    return 2 * amplitude / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio**2))


def test_clipped_tone_has_the_closed_form_fundamental():
    # each side clipped at -limit alone gives x/2 plus x/2 clamped at +-limit
    amplitude, limit = 3e-3, 0.6e-3
    expected = amplitude / 2 + clamped_fundamental(amplitude / 2, limit)
    assert fundamental_out(amplitude, 1.0, 0.0, limit, points=8192) == pytest.approx(expected, rel=1e-4)
    assert fundamental_out(1e-3, 1.0, 0.0, limit) == pytest.approx(1e-3, rel=1e-6)


def test_clip_acts_on_each_half_alone():
    assert clipped_halves([4e-3, -4e-3, 0.5e-3], 1e-3) == pytest.approx([3e-3, -3e-3, 0.5e-3])


# POLES
def test_pole_fit_recovers_two_real_poles():
    frequency = np.geomspace(1e6, 4e9, 81)
    magnitude = np.abs(820 / ((1 + 1j * frequency / 210e6) * (1 + 1j * frequency / 1.3e9)))
    z0, first, second = pole_fit(frequency, magnitude)
    assert z0 == pytest.approx(820, rel=1e-3)
    assert first == pytest.approx(210e6, rel=1e-3)
    assert second == pytest.approx(1.3e9, rel=1e-3)


def test_pole_fit_refuses_a_resonance_and_a_garbled_table():
    frequency = np.geomspace(1e6, 4e9, 81)
    resonant = 1 / (1 - (frequency / 1e9) ** 2 + 0.1j * frequency / 1e9)
    with pytest.raises(MeasureError):
        pole_fit(frequency, resonant)
    flat = np.full(frequency.shape, 100.0)
    flat[5] = np.nan
    with pytest.raises(MeasureError):
        pole_fit(frequency, flat)


# SWITCHING
def test_switching_fit_recovers_width_and_delay():
    step = 2e-12
    time = np.arange(0, 80e-9 + step / 2, step)
    lo = 0.8 * np.sin(2 * math.pi * 1.85e9 * time)
    current = 0.3e-3 * np.cos(2 * math.pi * 1.9e9 * time)
    delay = 60e-12
    commutated = 0.9 * np.tanh(np.interp(time - delay, time, lo) / 0.12) * current + 5e-6
    width, found_delay, residual = switching_fit(time, lo, current, commutated, 40e-9, 40e-9, 1 / 1.85e9)
    assert width == pytest.approx(0.12, rel=0.03)
    assert found_delay == pytest.approx(delay, abs=3e-12)
    assert residual < 1e-3


def test_switching_fit_refuses_a_silent_output():
    time = np.arange(0, 80e-9 + 2.5e-12, 5e-12)
    lo = np.sin(2 * math.pi * 1.85e9 * time)
    with pytest.raises(MeasureError):
        switching_fit(time, lo, lo, np.zeros_like(time), 40e-9, 40e-9, 1 / 1.85e9)


def test_switching_share_runs_from_multiplier_to_hard_switch():
    assert switching_share(0.8, 1e-4) == pytest.approx(2 / math.pi, rel=1e-3)
    assert switching_share(1e-3, 1.0) == pytest.approx(1e-3 / 2, rel=1e-3)
    assert 0.5 * 0.8 / 0.2 > switching_share(0.8, 0.2) > switching_share(0.8, 0.4)
    with pytest.raises(MeasureError):
        switching_share(0.8, -0.1)


# PORTS
def test_admittance_gives_parallel_r_and_c():
    frequency = 1.85e9
    voltage = 0.4 + 0.1j
    current = voltage * (1 / 2200 + 2j * math.pi * frequency * 0.3e-12)
    resistance, capacitance = admittance(voltage, current, frequency)
    assert resistance == pytest.approx(2200, rel=1e-9)
    assert capacitance == pytest.approx(0.3e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        admittance(voltage, voltage * (1 / 2200 - 1j / 300), frequency)
    with pytest.raises(MeasureError):
        admittance(voltage, -current, frequency)
