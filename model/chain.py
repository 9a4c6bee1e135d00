"""Behavioural model of the receiver chain, from the antenna EMF to the decision."""

from dataclasses import dataclass

import numpy as np
from scipy.special import erfc

# PULSE AND TIMING
CARRIER_HZ = 4.5e9
PULSE_SIGMA_S = 0.7e-9
WINDOW_S = 6e-9
WINDOW_SPACING_S = 25e-9        # window A to window B
STEP_CODES = 3
LINEAR_SWING_V = 0.25           # differential output over which the OTA keeps its gain

# time grid of one pulse, 2.5 ps over 16 ns
TIME_STEP_S = 2.5e-12
TIME_S = np.arange(-3200, 3200) * TIME_STEP_S


def tail(x):
    """Upper tail of the standard normal distribution, Q(x)."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2))


def emf_pulse(amplitude, time=TIME_S):
    """Gaussian-windowed carrier, A exp(-t^2/2s^2) cos(2 pi f t)."""
    return amplitude * np.exp(-time**2 / (2 * PULSE_SIGMA_S**2)) * np.cos(2 * np.pi * CARRIER_HZ * time)


def lna_output(frequency, response, amplitude):
    """Linear differential waveform at the squarer input for one EMF pulse, through a measured response."""
    grid = np.fft.rfftfreq(TIME_S.size, TIME_STEP_S)
    interpolated = np.interp(grid, frequency, response.real, left=0, right=0) \
        + 1j * np.interp(grid, frequency, response.imag, left=0, right=0)
    return np.fft.irfft(np.fft.rfft(emf_pulse(amplitude)) * interpolated, TIME_S.size)


def window_response(frequency, gain_a, gain_b, window=WINDOW_S, spacing=WINDOW_SPACING_S):
    """|H|^2 of a reading: window B straight less window A crossed, each of length T, D apart.

    A current of spectrum I(f) gives the reading (g_B e^{-j2pi f D} - g_A) T sinc(fT) I(f), up to a common phase.
    """
    shape = (window * np.sinc(frequency * window))**2
    return shape * np.abs(gain_b * np.exp(-2j * np.pi * frequency * spacing) - gain_a)**2


def integrate(frequency, density):
    """Trapezoidal integral over a frequency grid, which may be logarithmic."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def windowed_sigma(frequency, density, gain_a, gain_b):
    """rms reading of a current noise density through the two windows.

    The window response ripples with a period of 1/D (40 MHz), far finer than a .noise run's logarithmic grid,
    so the density is interpolated (log against log) onto a grid of a hundred points a ripple above 1 MHz.
    """
    positive = np.asarray(frequency, dtype=float) > 0
    frequency = np.asarray(frequency, dtype=float)[positive]
    density = np.asarray(density, dtype=float)[positive]
    step = 0.01 / WINDOW_SPACING_S
    fine = np.concatenate([frequency[frequency < 1e6], np.arange(1e6, frequency[-1], step), frequency[-1:]])
    floor = np.finfo(float).tiny
    resampled = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, floor))))
    return np.sqrt(integrate(fine, resampled * window_response(fine, gain_a, gain_b)))


@dataclass
class Chain:
    """Block parameters of one corner, each from that corner's block simulation.

    Every current is differential (into the positive output less into the negative one), every voltage at
    the squarer input or the comparator input is differential, and every noise density is one-sided.
    """

    lna_frequency: np.ndarray   # Hz
    lna_response: np.ndarray    # complex V/V from the EMF to the squarer input
    lna_limit: float            # V, limiter v = V_lim tanh(v_lin / V_lim)
    lna_noise_frequency: np.ndarray
    lna_noise: np.ndarray       # V^2/Hz at the squarer input, radiation resistance at 290 K
    squarer_full_scale: float   # A, squarer law i = I_max tanh(v / V_1) tanh(v / V_2)
    squarer_v1: float           # V
    squarer_v2: float           # V
    gain_a: float               # V/C at the comparator for charge in window A (crossed, so read negative)
    gain_b: float               # V/C for charge in window B
    clip: float                 # V, integrator clipping V = V_clip tanh(g Q / V_clip)
    dac_step: float             # V at the comparator for one code
    core_noise_frequency: np.ndarray
    core_noise: np.ndarray      # A^2/Hz, squarer, integrator and DAC referred to the squarer's output current
    comparator_sigma: float     # V rms at the comparator input, a .noise estimate

    # LNA
    def squarer_input(self, amplitude):
        """Differential waveform at the squarer input for one EMF pulse, with the LNA's limiting."""
        linear = lna_output(self.lna_frequency, self.lna_response, amplitude)
        return self.lna_limit * np.tanh(linear / self.lna_limit)

    # SQUARER
    def squarer_current(self, voltage):
        return self.squarer_full_scale * np.tanh(voltage / self.squarer_v1) * np.tanh(voltage / self.squarer_v2)

    def squarer_slope(self, voltage):
        """di/dv of the squarer law, which carries the LNA's noise into the output current."""
        first, second = np.tanh(voltage / self.squarer_v1), np.tanh(voltage / self.squarer_v2)
        return self.squarer_full_scale * ((1 - first**2) * second / self.squarer_v1
                                          + first * (1 - second**2) / self.squarer_v2)

    @property
    def squarer_gain(self):
        """Small-signal conversion gain k of i = k v^2, A/V^2."""
        return self.squarer_full_scale / (self.squarer_v1 * self.squarer_v2)

    def charge(self, amplitude):
        """Differential charge of one pulse, which lies inside its window."""
        return float(np.sum(self.squarer_current(self.squarer_input(amplitude))) * TIME_STEP_S)

    # INTEGRATOR
    def reading(self, amplitude):
        """Comparator input for a pulse in window B, less the reading of an empty bit."""
        return self.clip * np.tanh(self.gain_b * self.charge(amplitude) / self.clip)

    def linear_reading(self, amplitude):
        return self.gain_b * self.charge(amplitude)

    # NOISE AT THE COMPARATOR INPUT (.noise estimates)
    @property
    def core_sigma(self):
        """Squarer, integrator and DAC noise current over the two windows."""
        return windowed_sigma(self.core_noise_frequency, self.core_noise, self.gain_a, self.gain_b)

    @property
    def lna_square_sigma(self):
        """The LNA noise squared by the squarer, k^2 T integral N^2 df in each window."""
        variance = self.squarer_gain**2 * WINDOW_S * integrate(self.lna_noise_frequency, self.lna_noise**2)
        return np.sqrt((self.gain_a**2 + self.gain_b**2) * variance)

    def lna_cross_sigma(self, amplitude):
        """The LNA noise times the signal, the integral of N(f) |F[di/dv(s)](f)|^2 df, in window B."""
        slope = self.squarer_slope(self.squarer_input(amplitude))
        frequency = np.fft.rfftfreq(TIME_S.size, TIME_STEP_S)
        spectrum = np.abs(np.fft.rfft(slope) * TIME_STEP_S)**2
        density = np.interp(frequency, self.lna_noise_frequency, self.lna_noise, left=0, right=0)
        return self.gain_b * np.sqrt(integrate(frequency, density * spectrum))

    @property
    def zero_sigma(self):
        return float(np.sqrt(self.core_sigma**2 + self.lna_square_sigma**2 + self.comparator_sigma**2))

    def one_sigma(self, amplitude):
        return float(np.sqrt(self.zero_sigma**2 + self.lna_cross_sigma(amplitude)**2))

    # DECISION
    @property
    def threshold(self):
        return STEP_CODES * self.dac_step

    def error_rates(self, amplitude, trim_error):
        """Probability that a zero reads one and that a one reads zero, with the trim error against each."""
        trim_error = abs(trim_error)
        zero = tail((self.threshold - trim_error) / self.zero_sigma)
        one = tail((self.reading(amplitude) - self.threshold - trim_error) / self.one_sigma(amplitude))
        return float(zero), float(one)

    def bit_error_rate(self, amplitude, trim_error):
        """Equal numbers of ones and zeros."""
        zero, one = self.error_rates(amplitude, trim_error)
        return 0.5 * (zero + one)


def least_amplitude(chain, target, trim_error, amplitudes):
    """Least amplitude of the list at which the bit error rate is at most target, or None."""
    for amplitude in sorted(amplitudes):
        if chain.bit_error_rate(amplitude, trim_error) <= target:
            return amplitude
    return None
