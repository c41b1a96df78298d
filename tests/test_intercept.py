import math

import numpy as np
import pytest

from measure.intercept import iip3_fit, iip3_per_level, two_tone_iip3

START = 40e-9
LENGTH = 200e-9
A1 = 3.0
A3 = -0.8


def cubic_two_tone(tools, amplitude, extra_40=0.0, extra_70=0.0):
    time = tools.jittered_time(START + LENGTH, 5e-12, 20e-12, seed=7)
    tones = amplitude * (np.cos(2 * np.pi * 50e6 * time) + np.cos(2 * np.pi * 60e6 * time))
    output = A1 * tones + A3 * tones**3
    output += extra_40 * np.cos(2 * np.pi * 40e6 * time) + extra_70 * np.cos(2 * np.pi * 70e6 * time)
    return time, output


def closed_form_iip3(amplitude, im3):
    fundamental = abs(A1 * amplitude + 9 / 4 * A3 * amplitude**3)
    return 20 * math.log10(amplitude) + 10 * math.log10(fundamental / abs(im3))


def test_cubic_gives_the_closed_form_intercept(tools):
    amplitude = 0.05
    time, output = cubic_two_tone(tools, amplitude)
    input_db = 20 * math.log10(amplitude)

    result = two_tone_iip3(time, output, START, input_db)

    expected = closed_form_iip3(amplitude, 3 / 4 * A3 * amplitude**3)
    assert result.lower_dbm == pytest.approx(expected, abs=0.01)
    assert result.upper_dbm == pytest.approx(expected, abs=0.01)
    assert result.iip3_dbm == pytest.approx(expected, abs=0.01)
    small_signal = 10 * math.log10(4 / 3 * abs(A1 / A3))
    assert expected == pytest.approx(small_signal, abs=0.1)


@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_worse_side_is_taken(tools, worse):
    amplitude = 0.05
    im3 = 3 / 4 * A3 * amplitude**3
    extra = 2 * im3  # same phase as the cubic product, so the side grows to three times
    extras = {"extra_40": extra} if worse == "lower" else {"extra_70": extra}
    time, output = cubic_two_tone(tools, amplitude, **extras)
    input_db = 20 * math.log10(amplitude)

    result = two_tone_iip3(time, output, START, input_db)

    plain = closed_form_iip3(amplitude, im3)
    degraded = closed_form_iip3(amplitude, 3 * im3)
    sides = {"lower": result.lower_dbm, "upper": result.upper_dbm}
    other = "upper" if worse == "lower" else "lower"
    assert sides[worse] == pytest.approx(degraded, abs=0.01)
    assert sides[other] == pytest.approx(plain, abs=0.01)
    assert result.iip3_dbm == pytest.approx(degraded, abs=0.01)


def test_fit_of_ideal_lines():
    inputs = np.array([-30.0, -25.0, -20.0, -15.0])
    fundamentals = inputs + 8.0
    im3 = 3 * inputs - 4.0
    assert iip3_per_level(inputs, fundamentals, im3) == pytest.approx(np.full(4, 6.0))
    fit = iip3_fit(inputs, fundamentals, im3)
    assert fit.iip3_dbm == pytest.approx(6.0)
    assert fit.oip3_db == pytest.approx(14.0)
