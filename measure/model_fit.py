import math

import numpy as np

from .waveform import MeasureError, UNIFORM_STEP, check_window


def _positive(values, what):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.ndim != 1 or not (np.isfinite(values).all() and (values > 0).all()):
        raise MeasureError(f"{what} must be finite and positive")
    return values


# TRANSCONDUCTOR
def _sweep(input_amplitudes, output_amplitudes):
    inputs = _positive(input_amplitudes, "input amplitudes")
    outputs = _positive(output_amplitudes, "output amplitudes")
    if inputs.shape != outputs.shape:
        raise MeasureError("input and output amplitudes differ in count")
    if len(inputs) < 3 or (np.diff(inputs) <= 0).any():
        raise MeasureError("a sweep needs three or more strictly increasing input amplitudes")
    return inputs, outputs


def clipped_cubic_fit(input_amplitudes, output_amplitudes, limit):
    """G1 and G3 of the clipped cubic whose fundamental best follows a sine sweep, in dB.

    The lowest level fixes G1 for each trial G3, since a sine of amplitude a gives a fundamental of
    G1 a - 3/4 G3 a^3 below the clip. G3 is then searched over a grid and refined by bisection.
    """
    inputs, outputs = _sweep(input_amplitudes, output_amplitudes)
    if not (math.isfinite(limit) and limit > 0):
        raise MeasureError(f"clip level {limit!r} is not positive")
    small = outputs[0] / inputs[0]

    def residual(g3):
        g1 = small + 0.75 * g3 * inputs[0] ** 2
        if not g1 > 0:
            return math.inf, g1
        model = np.array([fundamental_out(amplitude, g1, g3, limit) for amplitude in inputs])
        if not (model > 0).all():
            return math.inf, g1
        return float(np.sum((20 * np.log10(model / outputs)) ** 2)), g1

    span = 4 * small / inputs[-1] ** 2
    grid = np.linspace(-span, span, 401)
    errors = [residual(g3)[0] for g3 in grid]
    best = int(np.argmin(errors))
    if not math.isfinite(errors[best]) or best in (0, len(grid) - 1):
        raise MeasureError("no clipped cubic follows the sweep within the searched range of G3")
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(60):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    g3 = (low + high) / 2
    return float(residual(g3)[1]), float(g3)


def path_cubic_fit(input_amplitudes, output_amplitudes, transconductance, limit):
    """G1 and G3 of the clipped cubic whose compression follows a whole path's output over a sine sweep.

    The output is scaled to the current that the small-signal transconductance gives at the lowest
    level, and then fitted as a quad current is, so only its compression sets G3.
    """
    inputs, outputs = _sweep(input_amplitudes, output_amplitudes)
    if not (math.isfinite(transconductance) and transconductance > 0):
        raise MeasureError(f"transconductance {transconductance!r} is not positive")
    return clipped_cubic_fit(inputs, outputs * transconductance * inputs[0] / outputs[0], limit)


def clipped_halves(current, limit):
    """Each side's signal current, the half of the differential one, held at or above -limit."""
    current = np.asarray(current, dtype=float)
    return np.maximum(current / 2, -limit) - np.maximum(-current / 2, -limit)


def fundamental_out(amplitude, g1, g3, limit, points=512):
    """Fundamental of the clipped cubic driven by a sine of the given amplitude."""
    phase = 2 * math.pi * np.arange(points) / points
    drive = amplitude * np.sin(phase)
    current = clipped_halves(g1 * drive - g3 * drive**3, limit)
    return float(2 * np.mean(current * np.sin(phase)))


# IF POLES
def pole_fit(frequency, magnitude):
    """Z0, f1 and f2 of |Z0 / ((1 + jf/f1)(1 + jf/f2))|, fitted to the magnitude.

    1/|Z|^2 is a0 + a1 f^2 + a2 f^4, so the fit is linear, and -f1^2 and -f2^2 are its roots in f^2.
    """
    frequency = _positive(frequency, "frequencies")
    magnitude = _positive(np.abs(np.asarray(magnitude)), "impedance magnitudes")
    if magnitude.shape != frequency.shape or len(frequency) < 3:
        raise MeasureError("a pole fit needs three or more points with one impedance each")

    scale = float(frequency.max())
    squared = (frequency / scale) ** 2
    weights = (magnitude / magnitude.max()) ** 2
    matrix = np.column_stack([np.ones_like(squared), squared, squared**2]) * weights[:, None]
    (a0, a1, a2), *_ = np.linalg.lstsq(matrix, np.ones_like(squared), rcond=None)
    if not (a0 > 0 and a1 > 0 and a2 > 0):
        raise MeasureError(f"|Z| does not fall as two real poles (a0 {a0:.3g}, a1 {a1:.3g}, a2 {a2:.3g})")
    discriminant = a1**2 - 4 * a0 * a2
    if discriminant < 0:
        raise MeasureError("the fitted poles are complex")
    first = (a1 - math.sqrt(discriminant)) / (2 * a2)
    second = (a1 + math.sqrt(discriminant)) / (2 * a2)
    if not first > 0:
        raise MeasureError("the fitted first pole is not above DC")
    return magnitude.max() / math.sqrt(a0), scale * math.sqrt(first), scale * math.sqrt(second)


# SWITCHING
def limited_lo(time, lo, vlim, tsw, start, stop, step=1e-12):
    """s on a uniform grid from start to stop, where tsw ds/dt + s = tanh(lo / vlim), starting settled.

    The drive is taken as linear over each step, which the update below integrates exactly.
    """
    if not (vlim > 0 and tsw > 0):
        raise MeasureError("vlim and tsw must be positive")
    grid = start + np.arange(int(round((stop - start) / step)) + 1) * step
    drive = np.tanh(np.interp(grid, time, lo) / vlim)
    decay = math.exp(-step / tsw)
    slope = np.diff(drive) / step
    settled = (1 - decay) * (drive[:-1] - slope * tsw) + slope * step
    state = np.empty_like(drive)
    state[0] = drive[0]
    for index in range(len(settled)):
        state[index + 1] = decay * state[index] + settled[index]
    return grid, state


def switching_fit(time, lo, current, commutated, start, length, period, vlim, step=UNIFORM_STEP):
    """tsw and delay of commutated = K s(t - delay) current, s the limited LO, by least squares.

    The commutated current is taken about its mean, so a constant imbalance of the loads drops out.
    s is odd over half an LO period, so the delay is found within it. The limited LO starts four
    periods before the window. Returns (tsw, delay, residual), the residual as a share of the
    commutated current's power.
    """
    lead = 4 * period
    check_window(time, start - lead, length + lead)
    count = int(round(length / step))
    grid = start + np.arange(count) * step
    drive = np.interp(grid, time, current)
    output = np.interp(grid, time, commutated)
    output = output - output.mean()
    power = float(np.dot(output, output))
    if not power > 0:
        raise MeasureError("the commutated current has no signal")

    laws = {}

    def residual(delay, tsw):
        if tsw not in laws:
            laws[tsw] = limited_lo(time, lo, vlim, tsw, start - lead, start + length)
        law_time, law = laws[tsw]
        product = np.interp(grid - delay, law_time, law) * drive
        norm = float(np.dot(product, product))
        if not norm > 0:
            return math.inf
        return power - float(np.dot(output, product)) ** 2 / norm

    half = period / 2
    best = min((residual(delay, tsw), delay, tsw)
               for tsw in np.geomspace(0.5e-12, 0.2 * period, 24) for delay in np.linspace(0, half, 32, endpoint=False))

    # REFINE
    error, delay, tsw = best
    delay_step, tsw_ratio = half / 32, (0.2 * period / 0.5e-12) ** (1 / 23)
    for _ in range(24):
        trials = [((delay + delay_step) % half, tsw), ((delay - delay_step) % half, tsw),
                  (delay, tsw * tsw_ratio), (delay, tsw / tsw_ratio)]
        trial_error, trial_delay, trial_tsw = min((residual(*trial), *trial) for trial in trials)
        if trial_error < error:
            error, delay, tsw = trial_error, trial_delay, trial_tsw
        else:
            delay_step /= 2
            tsw_ratio = math.sqrt(tsw_ratio)
    if not math.isfinite(error):
        raise MeasureError("no limited LO fits the commutated current")
    return float(tsw), float(delay), float(error / power)


def switching_share(lo_amplitude, vlim, tsw, frequency, periods=8, points=1024):
    """Share of an RF tone that the limited LO moves to the IF, half the magnitude of its fundamental.

    It tends to 2/pi / sqrt(1 + (2 pi f tsw)^2) when the LO is far above vlim.
    """
    if not (lo_amplitude > 0 and frequency > 0):
        raise MeasureError("LO amplitude and frequency must be positive")
    period = 1 / frequency
    step = period / points
    time = np.arange((periods + 1) * points + 1) * step
    lo = lo_amplitude * np.sin(2 * math.pi * frequency * time)
    law_time, law = limited_lo(time, lo, vlim, tsw, 0, time[-1], step)
    last = slice(periods * points, (periods + 1) * points)
    phase = 2 * math.pi * frequency * law_time[last]
    return float(abs(np.mean(law[last] * np.exp(-1j * phase))))


# PORTS
def admittance(voltage, current, frequency):
    """Parallel resistance and capacitance of a port from its voltage and current phasors."""
    if voltage == 0:
        raise MeasureError("port voltage phasor is zero")
    value = current / voltage
    if not value.real > 0:
        raise MeasureError(f"port conductance {value.real:.4g} S is not positive")
    capacitance = value.imag / (2 * math.pi * frequency)
    if capacitance < 0:
        raise MeasureError(f"port susceptance {value.imag:.4g} S is inductive")
    return 1 / value.real, capacitance
