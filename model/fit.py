"""Block parameters of the model from the block simulations' tables."""

import numpy as np
from scipy.optimize import brentq, least_squares


class FitError(Exception):
    pass


def finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{name}: no values, or values that are not numbers")
    return values


# PULSE SPANS
def span_integrals(time, values, centres, half_width):
    """Integral of values over centre +- half_width for each centre, less the same integral over the empty
    span just before the first pulse, which holds the baseline."""
    time = finite("time", time)
    values = finite("values", values)
    first = min(centres) - 2 * half_width
    if first - half_width < time[0] or max(centres) + half_width > time[-1]:
        raise FitError("the pulses or their baseline span lie outside the run")

    def integral(centre):
        inside = (time >= centre - half_width) & (time <= centre + half_width)
        if np.count_nonzero(inside) < 10:
            raise FitError(f"too few points in the span at {centre:.3e} s")
        return float(np.trapezoid(values[inside], time[inside]))

    baseline = integral(first)
    return np.array([integral(centre) - baseline for centre in centres])


def resample(time, values, centre, grid):
    """values on a uniform grid centred on a pulse."""
    return np.interp(grid + centre, time, values)


# LNA LIMITING
def fit_limiter(energies, linear_energies, limiter_energy, start):
    """V_lim such that limiter_energy(index, V_lim) follows the simulated pulse energies.

    The smallest pulse sets no bound on V_lim, so each energy is taken against the linear prediction scaled to
    the smallest pulse, and that scale is returned as well.
    """
    energies = finite("LNA pulse energies", energies)
    linear_energies = finite("linear pulse energies", linear_energies)
    if np.any(energies <= 0) or np.any(linear_energies <= 0):
        raise FitError(f"non-positive LNA pulse energies {energies.tolist()}")
    scale = energies[0] / linear_energies[0]
    target = np.log(energies / (scale * linear_energies))

    def residual(parameters):
        limit = np.exp(parameters[0])
        model = np.array([limiter_energy(index, limit) for index in range(energies.size)])
        return np.log(model / linear_energies) - target

    result = least_squares(residual, [np.log(start)])
    if not result.success:
        raise FitError(f"the limiter fit did not converge: {result.message}")
    return float(np.exp(result.x[0])), scale


# SQUARER LAW
def squarer_law(voltage, full_scale, v1, v2):
    return full_scale * np.tanh(voltage / v1) * np.tanh(voltage / v2)


def fit_squarer(waveforms, charges, step):
    """I_max, V_1 and V_2 of i = I_max tanh(v/V_1) tanh(v/V_2) from each burst's pin waveform and charge."""
    charges = finite("squarer burst charges", charges)
    if np.any(charges <= 0):
        raise FitError(f"non-positive squarer burst charges {charges.tolist()}")
    squares = np.array([np.sum(wave**2) * step for wave in waveforms])
    gain = float(np.median(charges[:2] / squares[:2]))   # small-signal k from the two least bursts
    peak = max(float(np.max(np.abs(wave))) for wave in waveforms)

    def residual(parameters):
        full_scale, v1, v2 = np.exp(parameters)
        model = np.array([np.sum(squarer_law(wave, full_scale, v1, v2)) * step for wave in waveforms])
        if np.any(model <= 0):
            return np.full(charges.size, 10.0)
        return np.log(model / charges)

    start = np.log([gain * peak**2, peak, peak])
    result = least_squares(residual, start)
    if not result.success:
        raise FitError(f"the squarer fit did not converge: {result.message}")
    full_scale, v1, v2 = np.exp(result.x)
    return float(full_scale), float(v1), float(v2), float(np.max(np.abs(residual(result.x))))


# INTEGRATOR
def integrating_band(frequency, transimpedance, reference=1e6):
    """Highest frequency up to which the integrator still integrates a current at its input.

    Above it the input-referred density of a .noise run is the OTA's voltage noise over a falling
    transimpedance rather than a current that the windows integrate. The band ends where the transimpedance
    falls 6 dB below the integrator's 1/f line through its value at the reference frequency.
    """
    frequency = finite("noise frequency", frequency)
    transimpedance = finite("transimpedance", transimpedance)
    line = np.interp(reference, frequency, transimpedance) * reference / frequency
    below = np.nonzero((frequency > reference) & (transimpedance < 0.5 * line))[0]
    if below.size == 0:
        raise FitError("the integrator's transimpedance never leaves its 1/f line")
    return float(frequency[below[0]])


def clip_level(reading, linear):
    """V_clip with V_clip tanh(linear / V_clip) equal to the reading of a pulse that clips."""
    if not 0 < reading < 0.98 * linear:
        raise FitError(f"the large pulse read {1e3 * reading:.1f} mV against {1e3 * linear:.1f} mV unclipped, "
                       "so it sets no clipping level")
    return float(brentq(lambda level: level * np.tanh(linear / level) - reading, 0.5 * reading, 100 * linear))

