import math

import numpy as np
import pytest

from measure.spectrum import line_spectrum, tone_amplitudes, tone_phasors
from measure.waveform import MeasureError, average, resample, uniform_points

START = 40e-9
LENGTH = 40e-9


def test_tones_on_a_non_uniform_grid(tools):
    time = tools.jittered_time(80e-9, 1e-12, 4e-12, seed=3)
    if_amplitude = 0.3
    sum_amplitude = if_amplitude * 10 ** (-30 / 20)
    values = (
        0.25
        + if_amplitude * np.cos(2 * np.pi * 50e6 * time + 0.7)
        + 0.1 * np.sin(2 * np.pi * 1.9e9 * time - 1.1)
        + sum_amplitude * np.cos(2 * np.pi * 3.75e9 * time + 2.0)
    )

    measured = tone_amplitudes(time, values, START, LENGTH, [50e6, 1.9e9, 3.75e9, 1.85e9])

    assert measured[0] == pytest.approx(if_amplitude, rel=1e-3)
    assert measured[1] == pytest.approx(0.1, rel=1e-3)
    assert 20 * math.log10(measured[0] / measured[2]) == pytest.approx(30, abs=0.02)
    assert measured[3] < 1e-5


@pytest.mark.parametrize("frequency, length", [(1.234e9, 40e-9), (50e6, 41.3e-9), (1.9e9, 40.0001e-9)])
def test_non_coherent_window_is_refused(tools, frequency, length):
    time = tools.jittered_time(90e-9, 4e-12, 8e-12)
    values = np.cos(2 * np.pi * frequency * time)
    with pytest.raises(MeasureError, match="not coherent"):
        tone_amplitudes(time, values, START, length, [frequency])


def test_window_past_the_data_is_refused(tools):
    time = tools.jittered_time(70e-9, 4e-12, 8e-12)
    values = np.cos(2 * np.pi * 50e6 * time)
    with pytest.raises(MeasureError, match="runs past the data"):
        tone_amplitudes(time, values, START, LENGTH, [50e6])
    with pytest.raises(MeasureError, match="runs past the data"):
        average(time, values, START, LENGTH)


def test_uniform_grid_is_even_and_fine():
    for length in (40e-9, 200e-9, 40.001e-9, 1e-9 + 3e-12):
        count = uniform_points(length)
        assert count % 2 == 0
        assert length / count <= 5e-12 * (1 + 1e-12)
    assert uniform_points(40e-9) == 8000


def test_resample_starts_on_the_window():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 1.0, 3.0])
    samples = resample(time, values, 0.5e-9, 1e-9)
    assert len(samples) == 200
    assert samples[0] == pytest.approx(0.5)
    assert samples[100] == pytest.approx(1.0)
    assert samples[-1] == pytest.approx(1.99)


def test_line_spectrum_places_and_scales_the_tones(tools):
    time = tools.jittered_time(80e-9, 1e-12, 4e-12, seed=4)
    values = 0.1 + 0.2 * np.cos(2 * np.pi * 50e6 * time) + 0.002 * np.cos(2 * np.pi * 3.75e9 * time + 1.0)

    frequencies, amplitudes = line_spectrum(time, values, START, LENGTH)

    assert frequencies[0] == pytest.approx(25e6)
    assert amplitudes[np.argmin(abs(frequencies - 50e6))] == pytest.approx(0.2, rel=1e-3)
    assert amplitudes[np.argmin(abs(frequencies - 3.75e9))] == pytest.approx(0.002, rel=1e-2)
    assert np.sort(amplitudes)[-3] < 1e-5


def test_phasor_keeps_the_phase(tools):
    time = tools.jittered_time(80e-9, 1e-12, 4e-12, seed=6)
    values = 0.3 * np.cos(2 * np.pi * 1.85e9 * (time - START) - 0.6)
    phasor = tone_phasors(time, values, START, LENGTH, [1.85e9])[0]
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.6, abs=2e-3)
