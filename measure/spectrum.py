import math

import numpy as np

from .waveform import MeasureError, resample


def tone_bin(frequency, length):
    cycles = frequency * length
    index = round(cycles)
    if abs(cycles - index) > 1e-6:
        raise MeasureError(
            f"window of {length * 1e9:.6g} ns is not coherent with {frequency / 1e6:.6g} MHz"
            f" ({cycles:.6f} periods)"
        )
    if index < 1:
        raise MeasureError(f"tone at {frequency / 1e6:.6g} MHz is not above DC on this window")
    return index


def tone_phasors(time, values, start, length, frequencies):
    """Complex peak amplitude of each tone, cosine phase taken at the window start."""
    bins = [tone_bin(frequency, length) for frequency in frequencies]
    samples = resample(time, values, start, length)
    count = len(samples)
    for frequency, index in zip(frequencies, bins):
        if index >= count // 2:
            raise MeasureError(f"tone at {frequency / 1e6:.6g} MHz is above the resampled Nyquist")
    spectrum = np.fft.rfft(samples)
    return np.array([2 * spectrum[index] / count for index in bins])


def tone_amplitudes(time, values, start, length, frequencies):
    """Peak amplitude of each tone, read from the FFT of a uniformly resampled window."""
    return np.abs(tone_phasors(time, values, start, length, frequencies))


def tone_amplitude(time, values, start, length, frequency):
    return float(tone_amplitudes(time, values, start, length, [frequency])[0])


def db(amplitude, what="amplitude"):
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"{what} is {amplitude!r}, no level in dB can be taken")
    return 20 * math.log10(amplitude)


def line_spectrum(time, values, start, length):
    """Frequency and peak amplitude of every bin of a uniformly resampled window, DC left out."""
    samples = resample(time, values, start, length)
    count = len(samples)
    amplitudes = 2 * np.abs(np.fft.rfft(samples)) / count
    frequencies = np.arange(len(amplitudes)) / length
    return frequencies[1:], amplitudes[1:]
