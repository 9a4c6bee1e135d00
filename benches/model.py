"""Model bench: the corner's block simulations, the model's fits, its curves and figures, and at typical the
transistor chain that the model is compared with."""

import math
import os
import pathlib
import re

import numpy as np

from benches import patterns
from benches.bits import strobe_samples
from benches.stimulus import code_sources, pulse_source, step_marks
from benches.trim import environment, ngspice
from benches.waves import BenchError, column, read_table, run, supply_voltage
from model import chain
from model.fit import (FitError, clip_level, fit_limiter, fit_squarer, finite, integrating_band, resample,
                       span_integrals)

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model_decks"

# LNA PULSES
LNA_PULSES_MV = (20.0, 100.0, 200.0, 400.0, 800.0)
LNA_FIRST_NS, PULSE_SPACING_NS, PULSE_SPAN_NS = 12.0, 10.0, 4.0

# SQUARER BURSTS
SQUARER_BURSTS_MV = (8.0, 20.0, 50.0, 100.0, 200.0, 400.0, 800.0)
SQUARER_FIRST_NS = 15.0

# INTEGRATOR BITS
# Bench currents stand beside the squarer's outputs. Readings of the empty bits at code 16 are the baseline,
# and bits 5 and 6 read the DAC at codes 0 and 31.
SMALL_CHARGE_C, LARGE_CHARGE_C = 20e-15, 2e-12
EMPTY_BITS = (0, 2, 4)
SMALL_B_BIT, SMALL_A_BIT, CODE0_BIT, CODE31_BIT, LARGE_B_BIT = 1, 3, 5, 6, 7
INTEGRATOR_BITS = 8
INTEGRATOR_CODES = [16, 16, 16, 16, 16, 0, 31, 16]

# squarer output current after the EMF or the pins, the delay the rx benches place their windows by
SQUARER_DELAY_NS = 0.4

# TRANSISTOR CHAIN
REFERENCE_MV = (20.0, 40.0, 100.0, 400.0)
REFERENCE_BITS = 2 * len(REFERENCE_MV) + 1

# CURVES
AMPLITUDES_MV = np.geomspace(2.0, 1000.0, 121)
TARGET_BER = 1e-3
WORST_TRIM_ERROR_V = 1.5e-3

COMPARATOR_PAIR = ("xm1", "xm2", "xtail")
PELGROM_NMOS_V_M = 3.9e-9      # delvto of the kit's NMOS, 3.9 mV um


# DECKS
def simulate(env, folder, name, params=None, includes=(), blocks=()):
    """Writes NAME.sp around the deck body benches/model_decks/NAME.sp and runs it, and returns its log.

    With no environment the deck is not run again, and the log and tables of an earlier run in the folder are
    read instead (the sweep outside CI).
    """
    if env is None:
        log = folder / f"{name}.log"
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        return log.read_text(errors="replace")
    lines = [f"model: {name} of the model's block fits",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / 'spice' / block}" for block in blocks]
    lines += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    lines += [f".include {include}" for include in includes]
    lines += [f".include {DECKS / (name + '.sp')}", ".end", ""]
    ngspice(folder, name, "\n".join(lines))
    return (folder / f"{name}.log").read_text(errors="replace")


def printed(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the log prints {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def write(folder, name, text):
    (folder / name).write_text(text)
    return folder / name


def pulse_deck(env, folder, name, node, first_ns, amplitudes_mv):
    """Runs the deck NAME with Gaussian-windowed pulses 10 ns apart on node, and returns their centres in s."""
    centres = [first_ns + index * PULSE_SPACING_NS for index in range(len(amplitudes_mv))]
    bursts = [(centre, millivolts * 1e-3) for centre, millivolts in zip(centres, amplitudes_mv)]
    sources = pulse_source(node, node, bursts) + step_marks("steps", "steps", bursts)
    stimulus = write(folder, f"{name}_stim.inc", sources)
    simulate(env, folder, name, includes=[stimulus])
    return [centre * 1e-9 for centre in centres]


def current_pulses(name, plus, minus, pulses, sigma_ns):
    """A floating current source of Gaussian pulses, each given by its centre and differential charge.

    A current I out of the minus node into the plus node is a differential current of 2 I, so each pulse
    carries half its charge."""
    sigma = sigma_ns * 1e-9
    terms = [f"{0.5 * charge / (math.sqrt(2 * math.pi) * sigma):.6e}"
             f"*exp(-(time-{centre * 1e-9:.6e})^2/{2 * sigma * sigma:.6e})" for centre, charge in pulses]
    return "\n".join([f"b{name} {minus} {plus} i = 0"] + [f"+ + {term}" for term in terms]) + "\n"


# BLOCK FITS
def lna_block(env, folder):
    centres = pulse_deck(env, folder, "lna", "emf_pulses", LNA_FIRST_NS, LNA_PULSES_MV)

    ac = read_table(folder / "lna_ac.txt")
    frequency = finite("LNA frequency", column(ac, "frequency"))
    response = finite("LNA response", column(ac, "h_re")) + 1j * finite("LNA response", column(ac, "h_im"))
    noise = read_table(folder / "lna_noise.txt")
    noise_frequency = finite("LNA noise frequency", column(noise, "frequency"))
    density = finite("LNA noise", column(noise, "noise2"))

    tran = read_table(folder / "lna_tran.txt")
    time, wave = column(tran, "time"), column(tran, "vin")
    # the balun's two outputs sit at different levels, which the squarer's coupling takes off
    wave = wave - np.mean(wave[time < LNA_FIRST_NS * 1e-9 - 2 * PULSE_SPAN_NS * 1e-9])
    energies = span_integrals(time, wave**2, centres, PULSE_SPAN_NS * 1e-9)

    waves = [chain.lna_output(frequency, response, millivolts * 1e-3) for millivolts in LNA_PULSES_MV]
    linear_energies = np.array([np.sum(wave**2) * chain.TIME_STEP_S for wave in waves])

    def limiter_energy(index, limit):
        return np.sum((limit * np.tanh(waves[index] / limit))**2) * chain.TIME_STEP_S

    limit, scale = fit_limiter(energies, linear_energies, limiter_energy, np.max(np.abs(waves[-1])))
    return {"frequency": frequency, "response": response, "limit": limit, "noise_frequency": noise_frequency,
            "noise": density, "ac_match_db": 10 * math.log10(scale)}


def squarer_block(env, folder):
    centres = pulse_deck(env, folder, "squarer", "drive", SQUARER_FIRST_NS, SQUARER_BURSTS_MV)

    tran = read_table(folder / "squarer_tran.txt")
    time, vin, iout = column(tran, "time"), column(tran, "vin"), column(tran, "iout")
    span = PULSE_SPAN_NS * 1e-9
    charges = span_integrals(time, iout, centres, span)
    grid = np.arange(-span, span, chain.TIME_STEP_S)
    waveforms = [resample(time, vin, centre, grid) for centre in centres]
    full_scale, v1, v2, misfit = fit_squarer(waveforms, charges, chain.TIME_STEP_S)

    noise = read_table(folder / "squarer_noise.txt")
    squarer_noise = finite("squarer noise", column(noise, "squarer_noise"))
    frequency = finite("squarer noise frequency", column(noise, "frequency"))
    return {"full_scale": full_scale, "v1": v1, "v2": v2, "misfit_db": 20 * math.log10(math.exp(misfit)),
            "white_pa": 1e12 * float(np.interp(1e8, frequency, squarer_noise)), "noise_frequency": frequency,
            "noise": squarer_noise**2}


def core_noise_block(env, folder):
    log = simulate(env, folder, "core_noise")
    noise = read_table(folder / "core_noise.txt")
    frequency = finite("core noise frequency", column(noise, "frequency"))
    referred = finite("core noise", column(noise, "core_noise"))
    band = integrating_band(frequency, finite("core output noise", column(noise, "core_output")) / referred)
    inside = frequency <= band
    # the input-referred density is that of the floating source, whose current I is 2 I differential
    return {"frequency": frequency[inside], "density": (2 * referred[inside])**2, "band": band,
            "output_cm": printed(log, "output_cm")}


def pair_devices(netlist):
    """The comparator's input pair and tail, as drawn, for the noise deck."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"^\.subckt comparator .*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("the netlist has no comparator subcircuit")
    devices = {}
    for name in COMPARATOR_PAIR:
        line = re.search(rf"^{name} (.*)$", body.group(0), flags=re.MULTILINE | re.IGNORECASE)
        if not line:
            raise BenchError(f"the comparator has no device {name}")
        devices[name] = line.group(1).split("$")[0].split(";")[0].split()
    pins = {"xm1": "dp inp tail 0", "xm2": "dn inn tail 0", "xtail": "tail vdd 0 0"}
    lines = [f"{name} {pins[name]} {' '.join(fields[4:])}" for name, fields in devices.items()]

    def size(fields, key):
        found = [field for field in fields if field.lower().startswith(key + "=")]
        if len(found) != 1:
            raise BenchError(f"the comparator pair has no single {key}")
        return float(found[0].split("=")[1].lower().rstrip("u")) * 1e-6

    area = size(devices["xm1"], "w") * size(devices["xm1"], "l")
    return "\n".join(lines) + "\n", area


def comparator_block(env, folder, common_mode):
    log = simulate(env, folder, "comparator", params={"cm": common_mode})
    integration = printed(log, "integration_ns") * 1e-9
    if not 0 < integration < 5e-9:
        raise BenchError(f"the comparator's drains took {1e9 * integration:.2f} ns to fall")
    devices, area = pair_devices(folder / "cells.spice" if env is None else env["SIGNOFF_NETLIST"])
    write(folder, "pair_devices.inc", devices)
    simulate(env, folder, "pair_noise", params={"cm": common_mode})
    noise = read_table(folder / "pair_noise.txt")
    frequency = finite("pair noise frequency", column(noise, "frequency"))
    density = finite("pair noise", column(noise, "pair_noise"))**2
    band = frequency <= 1 / (2 * integration)
    return {"sigma": math.sqrt(chain.integrate(frequency[band], density[band])),
            "integration_ns": 1e9 * integration, "decision_ns": printed(log, "decision_ns"),
            "offset_sigma": math.sqrt(2) * PELGROM_NMOS_V_M / math.sqrt(area)}


def integrator_pulses():
    small_sigma = patterns.PULSE_SIGMA_NS / math.sqrt(2)
    after = patterns.PULSE_AFTER_WINDOW_NS + SQUARER_DELAY_NS
    pulses = [(patterns.window_b_ns(SMALL_B_BIT) + after, SMALL_CHARGE_C),
              (patterns.window_b_ns(SMALL_A_BIT) - patterns.CLOCK_PERIOD_NS + after, SMALL_CHARGE_C),
              (patterns.window_b_ns(LARGE_B_BIT) + after, LARGE_CHARGE_C)]
    return pulses, small_sigma


def integrator_block(env, folder, vdd):
    pulses, sigma = integrator_pulses()
    marks = [(centre, 0) for centre, _ in pulses]
    stimulus = write(folder, "integrator_stim.inc", current_pulses("inject", "sqp", "sqn", pulses, sigma)
                     + step_marks("steps", "steps", marks) + code_sources(INTEGRATOR_CODES, 0))
    simulate(env, folder, "integrator", includes=[stimulus])
    readings, _ = strobe_samples(read_table(folder / "integrator.txt"), vdd, INTEGRATOR_BITS)
    empty = readings[list(EMPTY_BITS)]
    gain_b = (readings[SMALL_B_BIT] - 0.5 * (empty[0] + empty[1])) / SMALL_CHARGE_C
    gain_a = -(readings[SMALL_A_BIT] - 0.5 * (empty[1] + empty[2])) / SMALL_CHARGE_C
    if gain_a <= 0 or gain_b <= 0:
        raise BenchError(f"window gains {gain_a:.3e} and {gain_b:.3e} V/C have the wrong sign")
    large = readings[LARGE_B_BIT] - empty.mean()
    # a higher code raises the threshold, so it lowers the reading
    step = (readings[CODE0_BIT] - readings[CODE31_BIT]) / 31
    if step <= 0:
        raise BenchError(f"the DAC moved the reading by {1e3 * step:.3f} mV a code, the wrong way")
    return {"gain_a": gain_a, "gain_b": gain_b, "clip": clip_level(large, gain_b * LARGE_CHARGE_C),
            "dac_step": step, "readings": readings}


def reference_readings(env, folder, vdd):
    """Comparator input for each reference pulse less the mean of its two empty neighbours, in volts."""
    bits = [2 * index + 1 for index in range(len(REFERENCE_MV))]
    bursts = [(patterns.window_b_ns(bit) + patterns.PULSE_AFTER_WINDOW_NS, millivolts * 1e-3)
              for bit, millivolts in zip(bits, REFERENCE_MV)]
    stimulus = write(folder, "reference_stim.inc", pulse_source("emf", "emf", bursts)
                     + step_marks("steps", "steps", bursts))
    simulate(env, folder, "reference", includes=[stimulus], blocks=["core.spice", "rx.spice"])
    readings, _ = strobe_samples(read_table(folder / "reference.txt"), vdd, REFERENCE_BITS)
    return np.array([readings[bit] - 0.5 * (readings[bit - 1] + readings[bit + 1]) for bit in bits])


# COMPARISON
def energy_error(model_readings, transistor_readings, judged):
    """Largest |10 log10(model / transistors)| of the integrated energy over the judged amplitudes."""
    model_readings = np.asarray(model_readings, dtype=float)
    transistor_readings = np.asarray(transistor_readings, dtype=float)
    judged = np.asarray(judged, dtype=bool)
    if model_readings.shape != transistor_readings.shape or not judged.any():
        raise BenchError("the comparison needs one transistor reading per model reading and one judged amplitude")
    if np.any(transistor_readings[judged] <= 0) or np.any(model_readings[judged] <= 0):
        raise BenchError(f"non-positive readings {transistor_readings.tolist()} against {model_readings.tolist()}")
    errors = 10 * np.log10(model_readings / transistor_readings)
    return float(np.max(np.abs(errors[judged]))), errors


def curves(model, folder):
    """Bit error rate and dynamic range against amplitude, as model_curves.csv in the run folder."""
    rows = []
    for millivolts in AMPLITUDES_MV:
        amplitude = millivolts * 1e-3
        rows.append((millivolts, model.reading(amplitude), model.linear_reading(amplitude),
                     model.bit_error_rate(amplitude, 0.0), model.bit_error_rate(amplitude, WORST_TRIM_ERROR_V)))
    header = "amplitude_mv,reading_v,linear_reading_v,ber_centred_trim,ber_worst_trim"
    np.savetxt(folder / "model_curves.csv", np.array(rows), delimiter=",", header=header, comments="")
    return np.array(rows)


def build_chain(env, folder, vdd):
    """The model of one corner, from its block simulations, and the fitted blocks."""
    lna = lna_block(env, folder)
    squarer = squarer_block(env, folder)
    core = core_noise_block(env, folder)
    comparator = comparator_block(env, folder, core["output_cm"])
    integrator = integrator_block(env, folder, vdd)
    model = chain.Chain(lna["frequency"], lna["response"], lna["limit"], lna["noise_frequency"], lna["noise"],
                        squarer["full_scale"], squarer["v1"], squarer["v2"], integrator["gain_a"],
                        integrator["gain_b"], integrator["clip"], integrator["dac_step"], core["frequency"],
                        core["density"], comparator["sigma"])
    return model, {"lna": lna, "squarer": squarer, "core": core, "comparator": comparator,
                   "integrator": integrator}


def main():
    env = environment()
    vdd = supply_voltage()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    model, blocks = build_chain(env, folder, vdd)
    lna, squarer, core = blocks["lna"], blocks["squarer"], blocks["core"]
    comparator, integrator = blocks["comparator"], blocks["integrator"]

    # BLOCK FIGURES
    gain = np.interp(chain.CARRIER_HZ, lna["frequency"], np.abs(lna["response"]))
    print(f"lna_gain_db = {20 * math.log10(gain):.3f}")
    print(f"lna_ac_match_db = {lna['ac_match_db']:.3f}")
    print(f"lna_limit_mv = {1e3 * lna['limit']:.1f}")
    print(f"squarer_gain_ua_per_v2 = {1e6 * model.squarer_gain:.2f}")
    print(f"squarer_full_scale_ua = {1e6 * squarer['full_scale']:.2f}")
    print(f"squarer_fit_misfit_db = {squarer['misfit_db']:.3f}")
    print(f"squarer_white_noise_pa = {squarer['white_pa']:.2f}")
    print(f"window_a_mv_per_fc = {1e-12 * integrator['gain_a']:.4f}")
    print(f"window_b_mv_per_fc = {1e-12 * integrator['gain_b']:.4f}")
    print(f"integrator_clip_mv = {1e3 * integrator['clip']:.1f}")
    print(f"dac_step_mv = {1e3 * integrator['dac_step']:.4f}")
    print(f"comparator_integration_ns = {comparator['integration_ns']:.3f}")
    print(f"comparator_offset_sigma_mv = {1e3 * comparator['offset_sigma']:.3f}")

    # NOISE (.noise estimates)
    weak = patterns.WEAK_MV * 1e-3
    squarer_only = chain.windowed_sigma(squarer["noise_frequency"], squarer["noise"], model.gain_a, model.gain_b)
    print(f"noise_squarer_mv = {1e3 * squarer_only:.3f}")
    print(f"noise_band_mhz = {1e-6 * core['band']:.1f}")
    print(f"noise_core_mv = {1e3 * model.core_sigma:.3f}")
    print(f"noise_lna_squared_mv = {1e3 * model.lna_square_sigma:.4f}")
    print(f"noise_lna_weak_mv = {1e3 * model.lna_cross_sigma(weak):.4f}")
    print(f"noise_comparator_mv = {1e3 * comparator['sigma']:.4f}")
    print(f"noise_zero_mv = {1e3 * model.zero_sigma:.3f}")

    # CURVES
    rows = curves(model, folder)
    print(f"weak_reading_mv = {1e3 * model.reading(weak):.3f}")
    print(f"threshold_mv = {1e3 * model.threshold:.3f}")
    zero_rate, one_rate = model.error_rates(weak, WORST_TRIM_ERROR_V)
    print(f"zero_error_rate = {zero_rate:.3e}")
    print(f"weak_one_error_rate = {one_rate:.3e}")
    least = chain.least_amplitude(model, TARGET_BER, WORST_TRIM_ERROR_V, rows[:, 0] * 1e-3)
    linear_end = rows[rows[:, 2] <= chain.LINEAR_SWING_V, 0]
    print(f"linear_end_mv = {linear_end.max():.1f}")
    if least is None:
        floor = 0.5 * model.error_rates(1.0, WORST_TRIM_ERROR_V)[0]
        print(f"model: no amplitude from 2 to 1000 mV reaches a bit error rate of {TARGET_BER:g}, because the "
              f"zeros alone give {floor:.2e} against the {1e3 * model.threshold:.2f} mV threshold less the "
              f"{1e3 * WORST_TRIM_ERROR_V:.1f} mV trim error (.noise estimate)")
        print("min_amplitude_mv = nan")
    else:
        print(f"min_amplitude_mv = {1e3 * least:.2f}")

    # AGREEMENT WITH THE TRANSISTORS
    # model_agreement is judged at typical alone, so the other corners skip the transistor chain
    if corner != "tt":
        return 0
    transistors = reference_readings(env, folder, vdd)
    amplitudes = [millivolts * 1e-3 for millivolts in REFERENCE_MV]
    predicted = np.array([model.reading(amplitude) for amplitude in amplitudes])
    judged = np.array([model.linear_reading(amplitude) <= chain.LINEAR_SWING_V for amplitude in amplitudes])
    worst, errors = energy_error(predicted, transistors, judged)
    np.savetxt(folder / "model_reference.csv", np.column_stack([REFERENCE_MV, predicted, transistors, judged]),
               delimiter=",", header="amplitude_mv,model_v,transistor_v,judged", comments="")
    for millivolts, mine, theirs, error, inside in zip(REFERENCE_MV, predicted, transistors, errors, judged):
        print(f"pulse {millivolts:5.0f} mV: model {1e3 * mine:8.3f} mV, transistors {1e3 * theirs:8.3f} mV, "
              f"{error:+.2f} dB{'' if inside else ', past the linear swing, not judged'}")
    print(f"energy_error_db = {worst:.3f}")
    return 0


if __name__ == "__main__":
    def guarded():
        try:
            return main()
        except FitError as error:
            raise BenchError(str(error)) from None

    run(guarded, "model")
