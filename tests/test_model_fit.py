import math

import numpy as np
import pytest

from measure.model_fit import (admittance, clipped_cubic_fit, clipped_halves, fundamental_out, limited_lo,
                               path_cubic_fit, pole_fit, switching_fit, switching_share)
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


def test_path_cubic_fit_reads_the_third_order_from_compression_alone():
    # the path's own scale drops out, and G1 is held at the given transconductance
    outputs = [820 * current for current in sweep(11.5e-3, 0.09, 0.6e-3)]
    g1, g3 = path_cubic_fit(AMPLITUDES[:4], outputs[:4], 11.5e-3 - 0.75 * 0.09 * AMPLITUDES[0] ** 2, 0.6e-3)
    assert g1 == pytest.approx(11.5e-3, rel=1e-3)
    assert g3 == pytest.approx(0.09, rel=1e-2)


def test_path_cubic_fit_refuses_a_missing_transconductance():
    with pytest.raises(MeasureError):
        path_cubic_fit(AMPLITUDES, sweep(11.5e-3, 0.09, 0.6e-3), float("nan"), 0.6e-3)
    with pytest.raises(MeasureError):
        path_cubic_fit(AMPLITUDES, sweep(11.5e-3, 0.09, 0.6e-3), -11.5e-3, 0.6e-3)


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
LO_HZ = 1.85e9


def test_limited_lo_is_a_lagged_square():
    # far above vlim the drive is a square, and one pole leaves exp(-t/tsw) after each edge
    step = 0.5e-12
    time = np.arange(0, 4e-9, step)
    lo = np.sin(2 * math.pi * LO_HZ * time)
    grid, law = limited_lo(time, lo, 1e-4, 20e-12, 0, time[-1], step)
    edge = 2 / LO_HZ
    after = np.interp(edge + 20e-12, grid, law)
    assert after == pytest.approx(1 - 2 * math.exp(-1), abs=1e-2)
    assert np.interp(edge - 1e-12, grid, law) == pytest.approx(-1, abs=1e-4)


def test_switching_fit_recovers_edge_and_delay():
    step = 2e-12
    time = np.arange(0, 80e-9 + step / 2, step)
    lo = 0.8 * np.sin(2 * math.pi * LO_HZ * time)
    current = 0.3e-3 * np.cos(2 * math.pi * 1.9e9 * time)
    delay = 60e-12
    grid, law = limited_lo(time, lo, 14e-3, 12e-12, 0, time[-1], 1e-12)
    commutated = 0.9 * np.interp(time - delay, grid, law) * current + 5e-6
    edge, found_delay, residual = switching_fit(time, lo, current, commutated, 40e-9, 40e-9, 1 / LO_HZ, 14e-3)
    assert edge == pytest.approx(12e-12, rel=0.03)
    assert found_delay == pytest.approx(delay, abs=3e-12)
    assert residual < 1e-3


def test_switching_fit_refuses_a_silent_output():
    time = np.arange(0, 80e-9 + 2.5e-12, 5e-12)
    lo = np.sin(2 * math.pi * LO_HZ * time)
    with pytest.raises(MeasureError):
        switching_fit(time, lo, lo, np.zeros_like(time), 40e-9, 40e-9, 1 / LO_HZ, 14e-3)


def test_switching_share_holds_with_lo_power():
    # a hard limit and one pole give 2/pi / sqrt(1 + (2 pi f tsw)^2) at any LO amplitude
    edge = 2 * math.pi * LO_HZ * 20e-12
    expected = 2 / math.pi / math.sqrt(1 + edge**2)
    assert switching_share(0.89, 1e-4, 20e-12, LO_HZ) == pytest.approx(expected, rel=1e-3)
    assert switching_share(0.45, 14e-3, 20e-12, LO_HZ) == pytest.approx(switching_share(1.78, 14e-3, 20e-12, LO_HZ),
                                                                        rel=1e-3)
    # an LO far under vlim is a multiplier again
    assert switching_share(1e-3, 1.0, 1e-15, LO_HZ) == pytest.approx(1e-3 / 2, rel=1e-3)
    with pytest.raises(MeasureError):
        switching_share(0.8, 14e-3, -1e-12, LO_HZ)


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
