import math

import numpy as np
import pytest

from benches import model as bench
from benches.waves import BenchError
from model import chain
from model.fit import (FitError, clip_level, fit_limiter, fit_squarer, integrating_band, span_integrals,
                       squarer_law)

WIDE = np.linspace(0.0, 50e9, 501)


def ideal_chain(gain=2.0, k=1e-3, gain_a=1e12, gain_b=1e12, step=1e-3, comparator=1e-3):
    """A flat LNA, a small-signal squarer and no clipping: a pure square law through the chain."""
    return chain.Chain(WIDE, np.full(WIDE.size, gain, dtype=complex), 1e6, WIDE, np.zeros(WIDE.size),
                       k * 1e6 * 1e6, 1e6, 1e6, gain_a, gain_b, 1e6, step, WIDE, np.zeros(WIDE.size), comparator)


# CHAIN
def test_pure_square_law_gives_the_pulse_energy():
    model = ideal_chain()
    # integral of (G A exp(-t^2/2s^2) cos wt)^2 dt is G^2 A^2 sqrt(pi) s / 2 when w s >> 1
    energy = 2.0**2 * 0.02**2 * math.sqrt(math.pi) * chain.PULSE_SIGMA_S / 2
    assert model.charge(0.02) == pytest.approx(1e-3 * energy, rel=1e-3)
    assert model.reading(0.04) / model.reading(0.02) == pytest.approx(4.0, rel=1e-6)


def test_flat_response_leaves_the_pulse_alone():
    model = ideal_chain(gain=1.0)
    assert np.max(np.abs(model.squarer_input(0.1) - chain.emf_pulse(0.1))) < 1e-6


def test_limiter_and_clipping_compress():
    model = ideal_chain()
    model.lna_limit = 0.05
    assert model.charge(0.4) < 0.5 * 100 * model.charge(0.04)
    model = ideal_chain()
    model.clip = 0.1
    assert model.reading(1.0) == pytest.approx(0.1, rel=1e-3)


def test_gaussian_tail():
    assert chain.tail(3.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert chain.tail(0.0) == pytest.approx(0.5)


def test_white_noise_over_two_windows():
    frequency = np.linspace(0.0, 100 / chain.WINDOW_S, 400001)
    density = np.full(frequency.size, 1e-24)

    def variance(gain_a, gain_b):
        return chain.integrate(frequency, density * chain.window_response(frequency, gain_a, gain_b))

    assert variance(1.0, 1.0) == pytest.approx(1e-24 * chain.WINDOW_S, rel=0.01)
    assert variance(1.0, 2.0) == pytest.approx(2.5e-24 * chain.WINDOW_S, rel=0.01)
    assert variance(2.0, 1.0) == pytest.approx(variance(1.0, 2.0), rel=1e-6)


def test_windowed_sigma_resolves_the_ripple_of_a_coarse_grid():
    frequency = np.geomspace(1e3, 100 / chain.WINDOW_S, 141)
    density = np.full(frequency.size, 1e-24)
    expected = np.sqrt(1e-24 * chain.WINDOW_S * (1.0 + 4.0) / 2)
    assert chain.windowed_sigma(frequency, density, 1.0, 2.0) == pytest.approx(expected, rel=0.01)
    assert chain.windowed_sigma(frequency, density, 2.0, 1.0) == pytest.approx(expected, rel=0.01)


def test_equal_windows_cancel_a_slow_current():
    frequency = np.array([1e3, 2e3])
    assert np.all(chain.window_response(frequency, 1.0, 1.0) < 1e-6 * chain.WINDOW_S**2)
    assert np.all(chain.window_response(frequency, 1.0, 1.2) > 0.03 * chain.WINDOW_S**2)


def test_trim_error_counts_against_both_kinds():
    model = ideal_chain(comparator=1e-3)
    for error in (1e-3, -1e-3):
        zero, one = model.error_rates(0.02, error)
        assert zero == pytest.approx(chain.tail((3e-3 - 1e-3) / 1e-3))
        assert one == pytest.approx(chain.tail((model.reading(0.02) - 3e-3 - 1e-3) / model.one_sigma(0.02)))


def test_least_amplitude_takes_the_first_that_meets_the_target():
    model = ideal_chain(comparator=1e-4, step=1e-3)
    amplitudes = [0.01, 0.02, 0.05, 0.1, 0.2]
    found = chain.least_amplitude(model, 1e-3, 0.0, amplitudes)
    assert found == chain.least_amplitude(model, 1e-3, 0.0, list(reversed(amplitudes)))
    assert model.bit_error_rate(found, 0.0) <= 1e-3
    noisy = ideal_chain(comparator=10.0)
    assert chain.least_amplitude(noisy, 1e-3, 0.0, amplitudes) is None


# FITS
def test_span_integrals_take_off_the_baseline():
    time = np.linspace(0, 40e-9, 40001)
    values = 1e-6 + np.exp(-((time - 20e-9) / 0.5e-9)**2) * 1e-3
    found = span_integrals(time, values, [20e-9], 4e-9)
    assert found[0] == pytest.approx(1e-3 * math.sqrt(math.pi) * 0.5e-9, rel=1e-4)


def test_span_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(FitError):
        span_integrals(time, np.zeros(time.size), [9e-9], 4e-9)


def test_squarer_fit_recovers_its_law():
    step = 2.5e-12
    grid = np.arange(-4e-9, 4e-9, step)
    waves = [amplitude * np.exp(-grid**2 / (2 * 0.7e-9**2)) * np.cos(2 * np.pi * 4.5e9 * grid)
             for amplitude in (0.008, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8)]
    charges = np.array([np.sum(squarer_law(wave, 2e-3, 0.3, 0.5)) * step for wave in waves])
    full_scale, v1, v2, misfit = fit_squarer(waves, charges, step)
    assert full_scale / (v1 * v2) == pytest.approx(2e-3 / 0.15, rel=1e-3)
    assert sorted([v1, v2]) == pytest.approx([0.3, 0.5], rel=1e-2)
    assert misfit < 1e-3


def test_squarer_fit_fails_on_garbled_charges():
    grid = np.arange(-4e-9, 4e-9, 2.5e-12)
    waves = [np.cos(grid * 1e10) * amplitude for amplitude in (0.01, 0.02, 0.04)]
    with pytest.raises(FitError):
        fit_squarer(waves, [1e-15, float("nan"), 4e-15], 2.5e-12)
    with pytest.raises(FitError):
        fit_squarer(waves, [1e-15, -2e-15, 4e-15], 2.5e-12)


def test_limiter_fit_recovers_its_level():
    grid = np.linspace(-3, 3, 601)
    waves = [amplitude * np.exp(-grid**2) for amplitude in (0.02, 0.1, 0.2, 0.4, 0.8)]
    linear = np.array([np.sum(wave**2) for wave in waves])

    def energy(index, limit):
        return np.sum((limit * np.tanh(waves[index] / limit))**2)

    simulated = 1.1 * np.array([energy(index, 0.5) for index in range(len(waves))])
    limit, scale = fit_limiter(simulated, linear, energy, 1.0)
    assert limit == pytest.approx(0.5, rel=1e-3)
    assert scale == pytest.approx(1.1 * energy(0, 0.5) / linear[0], rel=1e-6)


def test_clip_level_inverts_the_clipping():
    level = clip_level(0.4 * math.tanh(1.5 / 0.4), 1.5)
    assert level == pytest.approx(0.4, rel=1e-6)
    with pytest.raises(FitError):
        clip_level(1.5, 1.5)


def test_integrating_band_ends_where_the_integrator_stops():
    frequency = np.geomspace(1e3, 1e11, 161)
    ideal = 1 / (2 * np.pi * frequency * 0.3e-12)
    transimpedance = ideal / np.sqrt(1 + (frequency / 1e8)**2)
    assert integrating_band(frequency, transimpedance) == pytest.approx(1.73e8, rel=0.15)
    with pytest.raises(FitError):
        integrating_band(frequency, ideal)


# BENCH
def test_energy_error_takes_the_worst_judged_amplitude_in_either_order():
    model_readings = [1.0, 2.0, 4.0]
    transistors = [1.1, 1.9, 2.0]
    judged = [True, True, False]
    worst, errors = bench.energy_error(model_readings, transistors, judged)
    assert worst == pytest.approx(abs(10 * math.log10(1.0 / 1.1)))
    assert errors[2] == pytest.approx(10 * math.log10(2.0))
    again, _ = bench.energy_error(model_readings[::-1], transistors[::-1], judged[::-1])
    assert again == pytest.approx(worst)


def test_energy_error_fails_on_missing_or_garbled_readings():
    with pytest.raises(BenchError):
        bench.energy_error([1.0, 2.0], [1.0], [True, True])
    with pytest.raises(BenchError):
        bench.energy_error([1.0, 2.0], [1.0, -2.0], [True, True])
    with pytest.raises(BenchError):
        bench.energy_error([1.0], [1.0], [False])


def test_printed_value_must_appear_once():
    assert bench.printed("a = 1\noutput_cm = 6.8e-01\n", "output_cm") == pytest.approx(0.68)
    with pytest.raises(BenchError):
        bench.printed("a = 1\n", "output_cm")
    with pytest.raises(BenchError):
        bench.printed("output_cm = 1\noutput_cm = 2\n", "output_cm")
    with pytest.raises(BenchError):
        bench.printed("output_cm = nothing\n", "output_cm")


def test_pair_devices_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator inp inn strobe run rx_data done dump vdd vss\n"
                       "xm1 dp inp tail vss sg13_lv_nmos w=24u l=0.34u ng=12\n"
                       "xm2 dn inn tail vss sg13_lv_nmos w=24u l=0.34u ng=12\n"
                       "xtail tail evaluate vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ tail\n"
                       ".ends comparator\n")
    devices, area = bench.pair_devices(netlist)
    assert "xm1 dp inp tail 0 sg13_lv_nmos w=24u l=0.34u ng=12" in devices
    assert "xtail tail vdd 0 0 sg13_lv_nmos w=8u l=0.13u ng=4" in devices
    assert area == pytest.approx(24e-6 * 0.34e-6)
    netlist.write_text(".subckt comparator a b\nxm1 dp inp tail vss sg13_lv_nmos w=24u l=0.34u\n.ends\n")
    with pytest.raises(BenchError):
        bench.pair_devices(netlist)


def test_current_pulses_carry_half_the_differential_charge():
    text = bench.current_pulses("inject", "sqp", "sqn", [(100.0, 20e-15)], 0.5)
    assert text.startswith("binject sqn sqp i = 0")
    peak = float(text.split("+ + ")[1].split("*")[0])
    assert peak * math.sqrt(2 * math.pi) * 0.5e-9 == pytest.approx(10e-15, rel=1e-5)
