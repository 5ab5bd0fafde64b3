#!/usr/bin/env python3
# Benco jitter budget

import argparse
import math
import os
import sys

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
F_LOW = 1e4
F_HIGH = 1e8
POINTS_PER_DECADE = 200


class BudgetError(Exception):
    pass


def say(text):
    print(f"noise budget: {text}", flush=True)


# Input files

def read_manifest(path):
    if not os.path.exists(path):
        raise BudgetError(f"no manifest {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            if "=" not in text:
                raise BudgetError(f"{path} line {number} is not 'name = value': {line.strip()}")
            key, value = (part.strip() for part in text.split("=", 1))
            if not key or not value:
                raise BudgetError(f"{path} line {number} is not 'name = value': {line.strip()}")
            values[key] = value
    return values


def number(manifest, key):
    if key not in manifest:
        raise BudgetError(f"the manifest has no {key}")
    try:
        value = float(manifest[key])
    except ValueError:
        raise BudgetError(f"{key} is not a number: {manifest[key]}") from None
    if not math.isfinite(value):
        raise BudgetError(f"{key} is not finite: {manifest[key]}")
    return value


def read_columns(path, minimum_rows=2):
    """Read a file written by ngspice's wrdata with wr_vecnames and wr_singlescale."""
    if not os.path.exists(path):
        raise BudgetError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise BudgetError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BudgetError(f"{path} line {number} holds a non-number") from None
    if not header or any(_is_number(name) for name in header):
        raise BudgetError(f"{path} has no header line")
    if len(rows) < minimum_rows:
        raise BudgetError(f"{path} holds fewer than {minimum_rows} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BudgetError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


# Spectra

def frequency_grid(f_low=F_LOW, f_high=F_HIGH, per_decade=POINTS_PER_DECADE):
    count = int(round(per_decade * math.log10(f_high / f_low))) + 1
    return np.logspace(math.log10(f_low), math.log10(f_high), count)


def interpolate_loglog(f_source, s_source, f):
    """Interpolate a positive spectrum on log axes, holding its ends flat."""
    f_source = np.asarray(f_source, dtype=float)
    s_source = np.asarray(s_source, dtype=float)
    if np.any(f_source <= 0) or np.any(np.diff(f_source) <= 0):
        raise BudgetError("a spectrum's frequencies must be positive and rising")
    if np.any(s_source < 0) or not np.all(np.isfinite(s_source)):
        raise BudgetError("a spectrum holds a negative or non-finite density")
    floor = max(np.max(s_source) * 1e-30, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(f_source), np.log(np.maximum(s_source, floor))))


def integrate(f, s, f_low=F_LOW, f_high=F_HIGH):
    """Integrate a density between f_low and f_high, each piece as a power law."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise BudgetError(f"the spectrum spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g} Hz")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise BudgetError("the spectrum holds a negative or non-finite density")
    keep = (f >= f_low * (1 - 1e-12)) & (f <= f_high * (1 + 1e-12))
    f = f[keep]
    s = s[keep]
    total = 0.0
    for f_a, f_b, s_a, s_b in zip(f[:-1], f[1:], s[:-1], s[1:]):
        ratio = f_b / f_a
        if s_a <= 0 or s_b <= 0:
            total += 0.5 * (s_a + s_b) * (f_b - f_a)
            continue
        slope = math.log(s_b / s_a) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s_a * f_a * math.log(ratio)
        else:
            total += s_a * f_a / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def jitter_seconds(f, s_phi, f0, f_low=F_LOW, f_high=F_HIGH):
    """Rms jitter from a one-sided phase noise density in rad^2/Hz."""
    if f0 <= 0:
        raise BudgetError("the carrier frequency must be positive")
    return math.sqrt(integrate(f, s_phi, f_low, f_high)) / (2 * math.pi * f0)


# Loop

def filter_impedance(f, r, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop_gain(f, loop):
    """Icp Kvco Z(s) / (N s), with half a reference period of sampling delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = filter_impedance(f, loop["r"], loop["c1"], loop["c2"])
    return loop["icp"] * loop["kvco"] * z / (loop["divide"] * s) * np.exp(-s * loop["t_ref"] / 2)


def loop_transfers(f, loop):
    gain = open_loop_gain(f, loop)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    high_pass = 1 / (1 + gain)
    vco = 2 * np.pi * loop["kvco"] / s
    return {
        "input": np.abs(gain * high_pass) ** 2,
        "vco": np.abs(high_pass) ** 2,
        "vctrl": np.abs(vco * high_pass) ** 2,
        "current": np.abs(filter_impedance(f, loop["r"], loop["c1"], loop["c2"]) * vco * high_pass) ** 2,
    }


def unity_gain_frequency(loop):
    def excess(log_f):
        return math.log(abs(open_loop_gain(np.array([math.exp(log_f)]), loop)[0]))

    low, high = math.log(1e4), math.log(1e9)
    if excess(low) <= 0 or excess(high) >= 0:
        raise BudgetError("the open-loop gain does not cross unity between 10 kHz and 1 GHz")
    return math.exp(brentq(excess, low, high, xtol=1e-9))


def phase_margin(loop):
    """Phase margin in degrees, with the filter's, the integrator's and the delay's phase added unwrapped."""
    f = unity_gain_frequency(loop)
    z = filter_impedance(np.array([f]), loop["r"], loop["c1"], loop["c2"])[0]
    phase = math.degrees(np.angle(z)) - 90 - math.degrees(math.pi * f * loop["t_ref"])
    return 180 + phase


# Pump noise through the detector's gate

def gate_weights(duty, harmonics):
    """Power of each harmonic of a gate that is on for duty of its period, d^2 sinc^2(k d), from k = 0."""
    k = np.arange(harmonics + 1)
    return duty ** 2 * np.sinc(k * duty) ** 2


def gated_noise(f, f_noise, s_noise, duty, f_ref):
    """Mean density of a stationary noise that a gate passes for duty of every reference period.

    Each harmonic k of the gate moves the noise near k f_ref down to f with the
    weight d^2 sinc^2(k d). Noise much wider than the reference then keeps d of
    its density, and noise narrower than the reference keeps about d^2. The
    harmonics past the end of the spectrum take its last density, so that the
    weights add up to d."""
    f = np.asarray(f, dtype=float)
    f_noise = np.asarray(f_noise, dtype=float)
    if not 0 < duty <= 1:
        raise BudgetError(f"the gate's duty {duty} lies outside 0 to 1")
    if f_ref <= 0:
        raise BudgetError("the reference frequency must be positive")
    harmonics = int(math.floor((f_noise[-1] - np.max(f)) / f_ref))
    if harmonics < 1:
        raise BudgetError(f"the noise stops at {f_noise[-1]:.3g} Hz, short of the reference's first harmonic")
    weights = gate_weights(duty, harmonics)
    folded = weights[0] * interpolate_loglog(f_noise, s_noise, f)
    for k in range(1, harmonics + 1):
        upper = interpolate_loglog(f_noise, s_noise, k * f_ref + f)
        lower = interpolate_loglog(f_noise, s_noise, np.maximum(np.abs(k * f_ref - f), f_noise[0]))
        folded = folded + weights[k] * (upper + lower)
    rest = duty - weights[0] - 2 * np.sum(weights[1:])
    top = interpolate_loglog(f_noise, s_noise, np.array([f_noise[-1]]))[0]
    return folded + max(rest, 0.0) * top


# Oscillator impulse sensitivity

def rising_crossings(t, v, level=0.0):
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def zero_crossings(t, v):
    """Times where v crosses zero either way, in order."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    index = np.nonzero(((v[:-1] < 0) & (v[1:] >= 0)) | ((v[:-1] > 0) & (v[1:] <= 0)))[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def kick_steps(kicked, reference, rising, kick_times, settle, guard, start_tolerance=1e-13):
    """Phase of the reference at each kick and the phase step that the kick left.

    kicked and reference are the zero crossings of the kicked run and of the
    same deck without kicks, and rising the reference's rising crossings. The
    two runs share their operating point and start, so the difference of their
    crossings holds the kicks' steps without the start's drift. Crossings
    within settle after a kick or guard before one are left out, and the rest
    between two kicks are averaged into that stretch's level."""
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    rising = np.asarray(rising, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    count = min(len(kicked), len(reference))
    if count < 4 or len(kick_times) == 0:
        raise BudgetError("the kicked run or its reference has too few crossings")
    times = reference[:count]
    shift = kicked[:count] - times
    before = times < kick_times[0] - guard
    if np.count_nonzero(before) < 2:
        raise BudgetError("fewer than two crossings come before the first kick")
    if np.max(np.abs(shift[before])) > start_tolerance:
        raise BudgetError("the kicked run and its reference part before the first kick, so they are not the same deck")
    bounds = np.append(kick_times, np.inf)
    levels = [float(np.mean(shift[before]))]
    for k, t_kick in enumerate(kick_times):
        inside = (times > t_kick + settle) & (times < bounds[k + 1] - guard)
        if not np.any(inside):
            raise BudgetError(f"no crossing settles between kick {k} at {t_kick * 1e9:.3f} ns and the next")
        levels.append(float(np.mean(shift[inside])))
    steps = []
    for k, t_kick in enumerate(kick_times):
        previous = rising[rising <= t_kick]
        following = rising[rising > t_kick]
        if len(previous) == 0 or len(following) == 0:
            raise BudgetError(f"kick {k} at {t_kick * 1e9:.3f} ns has no rising edge on both sides")
        period = following[0] - previous[-1]
        phase = 2 * math.pi * (t_kick - previous[-1]) / period
        steps.append((phase, -2 * math.pi * (levels[k + 1] - levels[k]) / period, period))
    return np.array(steps)


def fourier_fit(phases, values, harmonics, charges=None):
    """Least-squares Fourier series: c0, then (a_n, b_n) for each harmonic.

    With charges, values are phase shifts and the series is their ratio to the
    charge, fitted beside one offset that does not follow the charge's sign,
    and the offset is dropped."""
    phases = np.asarray(phases, dtype=float)
    weight = np.ones_like(phases) if charges is None else np.asarray(charges, dtype=float)
    # Scale the charges to about one, so the offset's column does not swamp them
    scale = np.max(np.abs(weight)) if np.any(weight) else 1.0
    weight = weight / scale
    unknowns = 2 * harmonics + 1 + (0 if charges is None else 1)
    if len(phases) < unknowns:
        raise BudgetError(f"{len(phases)} kicks cannot fit {harmonics} harmonics")
    if charges is not None and (np.all(weight > 0) or np.all(weight < 0)):
        raise BudgetError("kicks of one sign cannot tell the offset from the mean sensitivity")
    columns = [weight]
    for n in range(1, harmonics + 1):
        columns += [weight * np.cos(n * phases), weight * np.sin(n * phases)]
    if charges is not None:
        columns.append(np.ones_like(phases))
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients[:2 * harmonics + 1] / scale


def fourier_eval(coefficients, phases):
    result = np.full_like(np.asarray(phases, dtype=float), coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return result


def harmonic_powers(coefficients):
    """c0^2, then |c_n|^2 / 2 for each harmonic, the weights of noise at n f0."""
    powers = [coefficients[0] ** 2]
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        powers.append(0.5 * (coefficients[2 * n - 1] ** 2 + coefficients[2 * n] ** 2))
    return np.array(powers)


def stationary_phase_noise(f, coefficients, f_noise, s_noise, f0):
    """Open-loop phase noise from a stationary current noise through an ISF in rad/C."""
    powers = harmonic_powers(coefficients)
    folded = powers[0] * interpolate_loglog(f_noise, s_noise, f)
    for n in range(1, len(powers)):
        folded = folded + powers[n] * interpolate_loglog(f_noise, s_noise, np.array([n * f0]))[0]
    return folded / (2 * np.pi * f) ** 2


def cyclostationary_phase_noise(f, coefficients, phases, f_noise, s_noise):
    """Open-loop phase noise of a device whose noise follows the cycle.

    s_noise has one row for each bias point at the given phases. The density at
    the top frequency is taken as the white part, and what lies above it at
    lower frequencies as flicker, which only the ISF's mean turns into phase."""
    h = fourier_eval(coefficients, np.asarray(phases))
    white = s_noise[:, -1]
    white_term = np.mean(h ** 2 * white)
    flicker = np.maximum(s_noise - white[:, None], 0.0)
    mean_flicker = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    flicker_term = interpolate_loglog(f_noise, np.maximum(mean_flicker, white_term * 1e-12), f)
    return (white_term + flicker_term) / (2 * np.pi * f) ** 2


# Budget

def node_isf(node, harmonics):
    return fourier_fit(node["phase"], node["shift"], harmonics, node["charge"])


KICK_NODES = ("tank", "pair", "tail")


def kick_schedule(manifest):
    """Time and node of every kick: kick_order repeated kick_rounds times, one slot apart."""
    order = manifest.get("kick_order", "").split()
    if not order or any(name not in KICK_NODES for name in order):
        raise BudgetError(f"kick_order '{manifest.get('kick_order', '')}' must name {', '.join(KICK_NODES)}")
    missing = [name for name in KICK_NODES if name not in order]
    if missing:
        raise BudgetError(f"kick_order never kicks {', '.join(missing)}")
    rounds = number(manifest, "kick_rounds")
    if rounds < 1 or rounds != int(rounds):
        raise BudgetError(f"kick_rounds must be a whole number of rounds, not {rounds}")
    count = len(order) * int(rounds)
    times = number(manifest, "kick_first_s") + number(manifest, "kick_slot_s") * np.arange(count)
    return times, order * int(rounds)


def oscillator_wave(directory, name):
    wave = read_columns(os.path.join(directory, name))
    for column in ("time", "vdiff"):
        if column not in wave:
            raise BudgetError(f"{name} has no column {column}")
    return wave


def load_oscillator(directory, manifest):
    """Impulse sensitivity data of each kicked node, and the frequency of the run without kicks.

    Each node's kicks alternate in sign, the first one positive."""
    kicked = oscillator_wave(directory, manifest["kick_wave"])
    reference = oscillator_wave(directory, manifest["reference_wave"])
    times, names = kick_schedule(manifest)
    rising = rising_crossings(reference["time"], reference["vdiff"])
    steps = kick_steps(zero_crossings(kicked["time"], kicked["vdiff"]),
                       zero_crossings(reference["time"], reference["vdiff"]), rising, times,
                       number(manifest, "kick_settle_s"), number(manifest, "kick_guard_s"))
    nodes = {}
    for name in KICK_NODES:
        chosen = steps[[index for index, node in enumerate(names) if node == name]]
        signs = np.where(np.arange(len(chosen)) % 2 == 0, 1.0, -1.0)
        charges = number(manifest, f"q_{name}_c") * signs
        nodes[name] = {"phase": chosen[:, 0], "shift": chosen[:, 1], "charge": charges}
    period = float(np.median(steps[:, 2]))
    return nodes, 1 / period


# Hand estimates
# The channel noise factor is the long-channel 2/3, and every device is
# taken at the typical corner's 25 C.
CHANNEL_NOISE = 2.0 / 3.0
TEMPERATURE = 298.15

# Gate filter of the tail replica, as drawn in osc_tail
GATE_FILTER_OHM = 100e3
GATE_FILTER_F = 2e-12


def tank_loss(data, f0):
    """Parallel resistance and loaded Q of the tank at f0, from its differential admittance.

    Near resonance Y = G + jB with dB/df = 4 pi C, so Q = 2 pi f0 C / G = f0 (dB/df) / (2 G)."""
    for column in ("frequency", "y_re", "y_im"):
        if column not in data:
            raise BudgetError(f"the tank's admittance has no column {column}")
    frequency = data["frequency"]
    if not frequency[0] < f0 < frequency[-1]:
        raise BudgetError(f"the tank's admittance runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not across {f0:.4g} Hz")
    conductance = float(np.interp(f0, frequency, data["y_re"]))
    slope = float(np.interp(f0, frequency, np.gradient(data["y_im"], frequency)))
    if conductance <= 0 or slope <= 0:
        raise BudgetError(f"the tank at {f0:.4g} Hz has G = {conductance:.3g} S and dB/df = {slope:.3g} S/Hz, not a lossy resonator")
    return 1 / conductance, f0 * slope / (2 * conductance)


def leeson_phase_noise(f, f0, q, resistance, amplitude, excess):
    """One-sided phase noise 2 L(f) in rad^2/Hz, with L = (4 F k T R / V0^2) (f0 / (2 Q f))^2."""
    f = np.asarray(f, dtype=float)
    return 8 * excess * BOLTZMANN * TEMPERATURE * resistance / amplitude ** 2 * (f0 / (2 * q * f)) ** 2


def pair_excess(tail, resistance, amplitude, gate_ratio, drain_ratio):
    """Noise factor of the pair, 4 gamma I R / (pi V0) for a cross-coupled pair, times kB / kC^2.

    The gate swing is the tank's over kB, which widens the time both halves
    conduct by kB, and the drain noise reaches the tank through the drain
    transformer, divided by kC^2 in power."""
    return CHANNEL_NOISE * 4 * tail * resistance / (math.pi * amplitude) * gate_ratio / drain_ratio ** 2


def tail_excess(resistance, tail_resistance, drain_ratio):
    """Noise factor of the tail, R / (pi^2 R_tail kC^2), from its 4 k T / R_tail near 2 f0.

    The pair passes the tail's current to the tank as i sw(t) / 2, where sw
    switches between -1 and 1 with a fundamental of 4 / pi, so noise near
    2 f0 lands at f0 +- f with 1 / pi^2 of its density. It reaches the tank
    through the drain transformer, divided by kC^2 as the pair's own noise."""
    if tail_resistance <= 0:
        raise BudgetError(f"the tail's resistance {tail_resistance:.4g} Ohm is not positive")
    return resistance / (math.pi ** 2 * tail_resistance * drain_ratio ** 2)


def resistor_phase_noise(f, resistance, kvco):
    """One-sided phase noise in rad^2/Hz of a resistor's 4 k T R on vctrl, Kvco^2 / f^2 with the loop open."""
    f = np.asarray(f, dtype=float)
    return 4 * BOLTZMANN * TEMPERATURE * resistance * (kvco / f) ** 2


def thermal_density(gm):
    """Input-referred white density of one device, 4 k T gamma / gm, in V^2/Hz."""
    if gm <= 0:
        raise BudgetError(f"a transconductance of {gm:.4g} S has no thermal noise figure")
    return 4 * BOLTZMANN * TEMPERATURE * CHANNEL_NOISE / gm


def pair_density(gm_in, gm_load):
    """Input-referred density of a differential pair on a mirror, 2 (4 k T gamma / gm_in) (1 + gm_load / gm_in)."""
    return 2 * thermal_density(gm_in) * (1 + gm_load / gm_in)


def regulator_density(gain, gm_in, gm_load):
    """White density on the regulator's output, its error amplifier's input noise times the closed-loop gain squared."""
    if gain < 1:
        raise BudgetError(f"a regulator's closed-loop gain of {gain:.4g} lies below one")
    return gain ** 2 * pair_density(gm_in, gm_load)


def gate_bias_density(f, gm_in, gm_load, gm_replica, r_replica):
    """Density on vgate, (S_pair (1 + 1 / (gm_rep R_rep))^2 + 4 k T R_f) / (1 + (f / f_f)^2).

    The replica's amplifier holds the replica's source at vtail, so its input
    noise reaches the replica's gate with the replica's own Vgs change on top.
    The gate filter's resistor adds its 4 k T R_f, and the filter's pole
    f_f = 1 / (2 pi R_f C_f) cuts both."""
    if gm_replica <= 0 or r_replica <= 0:
        raise BudgetError("the replica's gm and resistance must be positive")
    source = pair_density(gm_in, gm_load) * (1 + 1 / (gm_replica * r_replica)) ** 2
    resistor = 4 * BOLTZMANN * TEMPERATURE * GATE_FILTER_OHM
    corner = 1 / (2 * math.pi * GATE_FILTER_OHM * GATE_FILTER_F)
    return (source + resistor) / (1 + (np.asarray(f, dtype=float) / corner) ** 2)


def stage_gain(stage, f_signal=None):
    """Power gain |H(f)|^2 = (onoise / inoise)^2 of a stage, and its value at f_signal or at the lowest frequency."""
    f = stage["frequency"]
    if np.any(stage["inoise_spectrum"] <= 0):
        raise BudgetError("a stage's input-referred noise is zero, so it has no gain")
    gain = (stage["onoise_spectrum"] / stage["inoise_spectrum"]) ** 2
    if f_signal is None:
        return gain, gain[0]
    if not f[0] <= f_signal <= f[-1]:
        raise BudgetError(f"the stage's noise does not reach {f_signal:.3g} Hz")
    return gain, float(np.interp(math.log(f_signal), np.log(f), gain))


def noise_bandwidth(stage, f_signal=None):
    """Noise bandwidth of a stage, the integral of |H(f)|^2 over |H(f_signal)|^2, with H = onoise / inoise.

    Without f_signal the gain at the lowest frequency is taken."""
    f = stage["frequency"]
    gain, reference = stage_gain(stage, f_signal)
    return integrate(f, gain, f[0], f[-1]) / reference


def sampled_edge_density(gm, bandwidth, slope, f_ref):
    """White density of an edge's timing error sampled once a reference period, 2 sigma^2 / f_ref.

    sigma^2 = (4 k T gamma / gm) B / slope^2 is the stage's thermal noise over
    its noise bandwidth B, referred to its input and divided by the slope."""
    if slope <= 0 or bandwidth <= 0 or f_ref <= 0:
        raise BudgetError("an edge needs a positive slope, noise bandwidth and reference frequency")
    return 2 * thermal_density(gm) * bandwidth / slope ** 2 / f_ref


def spot_dbc(f, s_phi, offset):
    return 10 * math.log10(float(np.interp(math.log(offset), np.log(f), s_phi)) / 2)


def hand_figures(name, label, f, f0, s_hand, s_passed, s_budget, offset):
    """A term's hand figure in fs from the part of s_hand that the loop passes, and both spot densities at offset."""
    spot = f"{offset / 1e6:g}mhz" if offset >= 1e6 else f"{offset / 1e3:g}khz"
    return {f"{name}_{label}_fs": jitter_seconds(f, s_passed, f0) * 1e15,
            f"{name}_dbc_{spot}": spot_dbc(f, s_budget, offset),
            f"{name}_{label}_dbc_{spot}": spot_dbc(f, s_hand, offset)}


def manifest_file(directory, manifest, key):
    if key not in manifest:
        raise BudgetError(f"the manifest names no {key} file")
    return os.path.join(directory, manifest[key])


def operating_values(path, names):
    """Named values from a file of ngspice operating-point figures, each positive."""
    data = read_columns(path, minimum_rows=1)
    values = {}
    for name in names:
        if name not in data:
            raise BudgetError(f"{path} has no value {name}")
        values[name] = float(data[name][0])
        if values[name] <= 0:
            raise BudgetError(f"{name} in {path} is {values[name]:.4g}, not positive")
    return values


HAND_OP = ("ldo_gain", "ldo_gm_in", "ldo_gm_load", "replica_gm_in", "replica_gm_load", "replica_gm",
           "replica_ohm", "tail_ohm")


def hand_oscillator(directory, manifest, f, f_run, parts, tail_ohm, above):
    """Leeson for the tank, and for the pair and the tail with their noise factors."""
    f0 = number(manifest, "f0_hz")
    amplitude = number(manifest, "tank_vdiff_v")
    resistance, q = tank_loss(read_columns(os.path.join(directory, manifest["tank_admittance"])), f_run)
    gate_ratio = 0.5 * amplitude / number(manifest, "gate_swing_v")
    drain_ratio = 0.5 * amplitude / number(manifest, "drain_swing_v")
    excess = {"tank": 1.0,
              "pair": pair_excess(number(manifest, "tail_a"), resistance, amplitude, gate_ratio, drain_ratio),
              "tail": tail_excess(resistance, tail_ohm, drain_ratio)}
    figures = {"tank_q": q, "tank_r_ohm": resistance, "gate_ratio": gate_ratio, "drain_ratio": drain_ratio,
               "pair_excess": excess["pair"], "tail_ohm": tail_ohm, "tail_excess": excess["tail"]}
    for name, factor in excess.items():
        leeson = leeson_phase_noise(f, f_run, q, resistance, amplitude, factor)
        label = "hand" if name == "tail" else "leeson"
        figures.update(hand_figures(f"oscillator_{name}", label, f, f0, leeson, leeson * above, parts[name], 1e6))
    return figures


def hand_supplies(manifest, f, pushed, op, above):
    """Regulator and gate bias, Kpush^2 S_v / f^2 above the crossover."""
    f0 = number(manifest, "f0_hz")
    supply = regulator_density(op["ldo_gain"], op["ldo_gm_in"], op["ldo_gm_load"]) * np.ones_like(f)
    gate = gate_bias_density(f, op["replica_gm_in"], op["replica_gm_load"], op["replica_gm"], op["replica_ohm"])
    figures = {"regulator_hand_nv": 1e9 * math.sqrt(supply[0])}
    for name, pushing_key, density in (("regulator", "push_osc_hz_per_v", supply),
                                       ("gate_bias", "push_gate_hz_per_v", gate)):
        s_phi = number(manifest, pushing_key) ** 2 * density / f ** 2
        figures.update(hand_figures(name, "hand", f, f0, s_phi, s_phi * above, pushed[name], 1e6))
    return figures


def hand_edges(directory, manifest, f, sources, edges, crossover):
    """Each edge's sampled thermal noise, (2 pi f0)^2 2 sigma^2 / f_ref below the crossover."""
    f0 = number(manifest, "f0_hz")
    f_ref = 1 / number(manifest, "t_ref_s")
    gm = operating_values(manifest_file(directory, manifest, "edge_gm"), sorted({edge[1] for edge in edges}))
    density = {"reference_buffer": 0.0, "detector": 0.0, "divider": 0.0}
    for source, stage, data, slope, f_signal in edges:
        density[source] += sampled_edge_density(gm[stage], noise_bandwidth(data, f_signal), slope, f_ref)
    figures = {}
    for name, value in density.items():
        s_phi = (2 * math.pi * f0) ** 2 * value * np.ones_like(f)
        figures.update(hand_figures(name, "hand", f, f0, s_phi, s_phi * (f < crossover), sources[name], 1e5))
    return figures


def hand_estimates(directory, manifest, f, loop, f_run, spectra):
    """Hand figures beside every term, each with the loop as a brick wall at its unity-gain frequency.

    The brick wall is a high-pass for the oscillator, the regulator and the
    gate bias, and a low-pass for the pump and the edges. The pump's figure
    is 2 pi N / Icp times the gated current, and the filter's 4 k T R on
    vctrl with the loop open."""
    f0 = number(manifest, "f0_hz")
    op = operating_values(manifest_file(directory, manifest, "hand_op"), HAND_OP)
    crossover = unity_gain_frequency(loop)
    above = (f >= crossover).astype(float)
    figures = hand_oscillator(directory, manifest, f, f_run, spectra["parts"], op["tail_ohm"], above)
    pump = (2 * math.pi * loop["divide"] / loop["icp"]) ** 2 * spectra["pump_current"]
    figures.update(hand_figures("pump", "hand", f, f0, pump, pump * (1 - above), spectra["sources"]["pump"], 1e5))
    figures["filter_hand_fs"] = jitter_seconds(f, resistor_phase_noise(f, loop["r"], loop["kvco"]) * above, f0) * 1e15
    figures.update(hand_supplies(manifest, f, spectra["pushed"], op, above))
    figures.update(hand_edges(directory, manifest, f, spectra["sources"], spectra["edges"], crossover))
    return figures


def bias_points(wave, edges, t_start, count):
    """Pair bias at count phases of the cycle that starts at the first edge after t_start."""
    edges = np.asarray(edges)
    later = edges[edges > t_start]
    if len(later) < 2:
        raise BudgetError("no whole cycle after the bias time")
    t0, t1 = later[0], later[1]
    phases = 2 * np.pi * np.arange(count) / count
    times = t0 + (t1 - t0) * np.arange(count) / count
    t = wave["time"]
    drain = np.interp(times, t, wave["v(drv_p)"])
    gate = np.interp(times, t, wave["v(xcore.gate_p)"])
    source = np.interp(times, t, wave["v(tail)"])
    tail = float(np.mean(wave["v(tail)"][(t >= t0) & (t < t1)]))
    return phases, drain, gate, source, tail


def pushed_phase_noise(f, pushing, f_source, density):
    """Open-loop phase noise from a voltage density in V/sqrt(Hz) through a pushing in Hz/V."""
    s_volts = interpolate_loglog(f_source, np.asarray(density, dtype=float) ** 2, f)
    return pushing ** 2 * s_volts / np.asarray(f, dtype=float) ** 2


# Edge noise of the detector's gates and the first divider
# Each row names the source it counts in, the stage's noise file, and the
# node in the detector's transient that drives the stage, with its edge.
# Both inputs have the same buffer and flop, so each of those stages counts
# twice, once with the reference's slopes and once with the feedback's.
EDGE_STAGES = (
    ("reference_buffer", "ref1", "v(ref)", "rise"),
    ("reference_buffer", "ref2", "v(xpfd.refn)", "fall"),
    ("detector", "ref1", "v(fb)", "rise"),
    ("detector", "ref2", "v(xpfd.fbn)", "fall"),
    ("detector", "set", "v(xpfd.ckr)", "rise"),
    ("detector", "q", "v(xpfd.xup.sbs)", "fall"),
    ("detector", "qb", "v(xpfd.qup)", "rise"),
    ("detector", "drive", "v(xpfd.qupb)", "fall"),
    ("detector", "up", "v(xpfd.xdrvup.qn)", "rise"),
    ("detector", "set", "v(xpfd.ckf)", "rise"),
    ("detector", "q", "v(xpfd.xdn.sbs)", "fall"),
    ("detector", "qb", "v(xpfd.qdn)", "rise"),
    ("detector", "drive", "v(xpfd.qdnb)", "fall"),
    ("detector", "dn", "v(xpfd.xdrvdn.qn)", "rise"),
)


def edge_slope(t, v, level, edge, t_start):
    """Mean |dv/dt| where v crosses level on the given edge after t_start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise BudgetError(f"an edge is rise or fall, not {edge}")
    index = index[t[index] >= t_start]
    if len(index) < 2:
        raise BudgetError(f"only {len(index)} {edge} edges through {level:.3f} V after {t_start * 1e9:.1f} ns")
    slopes = np.abs((v[index + 1] - v[index]) / (t[index + 1] - t[index]))
    return float(np.mean(slopes))


def edge_timing_noise(f, stage, slope, f_ref, f_signal=None):
    """One-sided density of an edge's timing error in s^2/Hz, sampled once a reference period.

    stage holds the stage's output and input-referred noise from .noise at its
    trip point. The output noise is referred to the input through the stage's
    gain at f_signal, or at the lowest frequency if none is given, and divided
    by the input's slope. Below half the reference frequency that density moves
    the crossing directly; the noise above it, band-limited by the stage's own
    response, folds into a white floor."""
    if slope <= 0:
        raise BudgetError("an edge's slope must be positive")
    f_noise = stage["frequency"]
    s_out = stage["onoise_spectrum"] ** 2
    _, reference_gain = stage_gain(stage, f_signal)
    above = f_noise >= f_ref / 2
    if np.count_nonzero(above) < 2:
        raise BudgetError(f"the stage's noise stops at {f_noise[-1]:.3g} Hz, below half the reference")
    folded = integrate(f_noise[above], s_out[above], f_noise[above][0], f_noise[-1]) / reference_gain
    low = interpolate_loglog(f_noise, s_out / reference_gain, f) * (np.asarray(f) < f_ref / 2)
    return (low + 2 * folded / f_ref) / slope ** 2


def edge_inputs(directory, manifest):
    """Source, stage, noise, input slope and signal frequency of every edge, the first divider's last."""
    f0 = number(manifest, "f0_hz")
    wave = read_columns(os.path.join(directory, manifest["edge_wave"]))
    bias = read_columns(os.path.join(directory, manifest["edge_bias"]), minimum_rows=1)
    settle = number(manifest, "edge_settle_s")
    stages = {}
    edges = []
    for source, stage, node, edge in EDGE_STAGES:
        if stage not in stages:
            stages[stage] = read_columns(os.path.join(directory, f"edge_{stage}.txt"))
        if stage not in bias or node not in wave:
            raise BudgetError(f"no trip point for {stage} or no waveform {node}")
        slope = edge_slope(wave["time"], wave[node], float(bias[stage][0]), edge, settle)
        edges.append((source, stage, stages[stage], slope, None))

    # The divider's amplifier sees the drain's sine, whose slope at its mean is 2 pi f a
    # Its input is coupled through a capacitor with a pole near 40 MHz, so its
    # noise is referred to the drain through the gain at the carrier.
    divider = read_columns(os.path.join(directory, "edge_divider.txt"))
    edges.append(("divider", "divider", divider, 2 * math.pi * f0 * number(manifest, "drain_swing_v"), f0))
    return edges


def edge_sources(f, f0, f_ref, edges, transfer):
    """Phase noise of the reference buffer, the detector's gates and the first divider."""
    timing = {"reference_buffer": np.zeros_like(f), "detector": np.zeros_like(f), "divider": np.zeros_like(f)}
    for source, _, data, slope, f_signal in edges:
        timing[source] = timing[source] + edge_timing_noise(f, data, slope, f_ref, f_signal=f_signal)
    return {name: (2 * math.pi * f0) ** 2 * value * transfer["input"] for name, value in timing.items()}


def budget(directory, manifest_name="budget.txt"):
    manifest = read_manifest(os.path.join(directory, manifest_name))
    loop = {
        "icp": number(manifest, "icp_a"),
        "kvco": number(manifest, "kvco_hz_per_v"),
        "divide": number(manifest, "divide"),
        "r": number(manifest, "r_ohm"),
        "c1": number(manifest, "c1_f"),
        "c2": number(manifest, "c2_f"),
        "t_ref": number(manifest, "t_ref_s"),
    }
    for key, value in loop.items():
        if value <= 0:
            raise BudgetError(f"the loop's {key} must be positive")
    f0 = number(manifest, "f0_hz")
    margin = phase_margin(loop)
    if margin <= 0:
        raise BudgetError(f"the loop's phase margin is {margin:.1f} degrees, and an unstable loop has no noise budget")
    f = frequency_grid()
    transfer = loop_transfers(f, loop)
    sources = {}

    # Pump and detector, on for the reset pulse of every cycle
    # ngspice writes noise densities in V/sqrt(Hz), so each is squared here.
    pump = read_columns(os.path.join(directory, manifest["pump_noise"]))
    pump_current = gated_noise(f, pump["frequency"], pump["onoise_spectrum"] ** 2,
                               number(manifest, "pump_duty"), 1 / loop["t_ref"])
    sources["pump"] = pump_current * transfer["current"]

    # Filter, open-circuit noise at vctrl
    lpf = read_columns(os.path.join(directory, manifest["filter_noise"]))
    sources["filter"] = interpolate_loglog(lpf["frequency"], lpf["onoise_spectrum"] ** 2, f) * transfer["vctrl"]

    # Regulator and gate bias through the oscillator's pushing
    pushed = {}
    for name, noise_key, pushing_key in (("regulator", "supply_noise", "push_osc_hz_per_v"),
                                         ("gate_bias", "gate_noise", "push_gate_hz_per_v")):
        data = read_columns(os.path.join(directory, manifest[noise_key]))
        pushed[name] = pushed_phase_noise(f, number(manifest, pushing_key), data["frequency"], data["onoise_spectrum"])
        sources[name] = pushed[name] * transfer["vco"]

    # Oscillator, from the kicks and the noise at each node
    nodes, f_run = load_oscillator(directory, manifest)
    harmonics = int(number(manifest, "isf_harmonics"))
    oscillator = np.zeros_like(f)
    parts = {}
    isf = {name: node_isf(nodes[name], harmonics) for name in nodes}
    for name in ("tank", "tail"):
        data = read_columns(os.path.join(directory, manifest[f"{name}_noise"]))
        parts[name] = stationary_phase_noise(f, isf[name], data["frequency"], data["onoise_spectrum"] ** 2, f_run)
    pair = read_columns(os.path.join(directory, manifest["pair_noise"]))
    pair_phases = read_columns(os.path.join(directory, manifest["pair_bias"]))["phase"]
    if any(f"point{k}" not in pair for k in range(len(pair_phases))):
        raise BudgetError(f"{manifest['pair_noise']} lacks a column for one of the {len(pair_phases)} bias points")
    pair_rows = np.array([pair[f"point{k}"] for k in range(len(pair_phases))]) ** 2
    # Both halves of the pair, the second half a cycle later, count alike
    parts["pair"] = 2 * cyclostationary_phase_noise(f, isf["pair"], pair_phases, pair["frequency"], pair_rows)
    for value in parts.values():
        oscillator = oscillator + value
    sources["oscillator"] = oscillator * transfer["vco"]
    edges = edge_inputs(directory, manifest)
    sources.update(edge_sources(f, f0, 1 / loop["t_ref"], edges, transfer))

    total = sum(sources.values())
    jitter = jitter_seconds(f, total, f0)
    variance = integrate(f, total)
    result = {
        "jitter_ps": jitter * 1e12,
        "bandwidth_mhz": unity_gain_frequency(loop) / 1e6,
        "phase_margin_deg": margin,
        "f_run_ghz": f_run / 1e9,
        "sources": {},
        "oscillator_parts": {},
    }
    for name, s_phi in sources.items():
        share = integrate(f, s_phi) / variance
        result["sources"][name] = {"jitter_fs": jitter_seconds(f, s_phi, f0) * 1e15, "share_pct": 100 * share}
    for name, s_phi in parts.items():
        result["oscillator_parts"][name] = jitter_seconds(f, s_phi * transfer["vco"], f0) * 1e15
    result["isf_pair_c0"] = isf["pair"][0]
    spectra = {"parts": parts, "pump_current": pump_current, "pushed": pushed, "sources": sources, "edges": edges}
    result["hand"] = hand_estimates(directory, manifest, f, loop, f_run, spectra)
    result["spectra"] = {"frequency": f, "total": total, **sources}
    return result


def plot(result, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spectra = result["spectra"]
    f = spectra["frequency"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name in ("oscillator", "pump", "filter", "regulator", "gate_bias", "reference_buffer", "detector", "divider"):
        axes.semilogx(f, 10 * np.log10(spectra[name] / 2), label=name.replace("_", " "))
    axes.semilogx(f, 10 * np.log10(spectra["total"] / 2), "k", linewidth=2, label="total")
    axes.set_xlabel("Offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Closed-loop phase noise by source, {result['jitter_ps']:.3f} ps rms (estimate)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"Estimate from .noise and the impulse sensitivity, {run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def command_oscillator(arguments):
    manifest = read_manifest(os.path.join(arguments.directory, arguments.manifest))
    nodes, f_run = load_oscillator(arguments.directory, manifest)
    print(f"f_run_hz = {f_run:.9g}")

    # Levels over two cycles of the run without kicks
    wave = oscillator_wave(arguments.directory, manifest["reference_wave"])
    for column in ("v(drv_p)", "v(xcore.gate_p)", "v(tail)", "i(vsense_tail)"):
        if column not in wave:
            raise BudgetError(f"{manifest['reference_wave']} has no column {column}")
    t = wave["time"]
    t_bias = number(manifest, "bias_time_s")
    late = (t >= t_bias) & (t <= t_bias + 2 / f_run)
    if np.count_nonzero(late) < 20:
        raise BudgetError(f"the run without kicks ends before {t_bias * 1e9:.2f} ns plus two cycles")
    vdiff = wave["vdiff"]
    print(f"tank_vdiff_v = {0.5 * (vdiff[late].max() - vdiff[late].min()):.4g}")
    print(f"tail_ma = {1e3 * np.mean(wave['i(vsense_tail)'][late]):.4g}")
    drain = wave["v(drv_p)"][late]
    gate = wave["v(xcore.gate_p)"][late]
    print(f"drain_mean_v = {np.mean(drain):.4g}")
    print(f"drain_swing_v = {0.5 * (drain.max() - drain.min()):.4g}")
    print(f"gate_swing_v = {0.5 * (gate.max() - gate.min()):.4g}")

    # Impulse sensitivity of each node
    harmonics = int(number(manifest, "isf_harmonics"))
    for name in KICK_NODES:
        coefficients = node_isf(nodes[name], harmonics)
        print(f"isf_{name}_rms = {math.sqrt(np.sum(harmonic_powers(coefficients))):.4g}")
        print(f"isf_{name}_c0 = {coefficients[0]:.4g}")
        print(f"isf_{name}_c1 = {math.hypot(coefficients[1], coefficients[2]):.4g}")

    # Pair bias points for the noise copies
    edges = rising_crossings(t, vdiff)
    phases, drain, gate, source, tail = bias_points(wave, edges, t_bias, arguments.count)
    path = os.path.join(arguments.directory, "pair_bias.txt")
    with open(path, "w") as handle:
        handle.write("phase drain gate source\n")
        for row in zip(phases, drain, gate, source):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    print(f"tail_v = {tail:.6g}")
    for k, row in enumerate(zip(drain, gate, source)):
        print(f"point{k} = " + " ".join(f"{value:.6g}" for value in row))


def command_budget(arguments):
    say(f"reading {arguments.directory}")
    result = budget(arguments.directory, arguments.manifest)
    print(f"jitter_ps = {result['jitter_ps']:.4g}")
    for name, figures in result["sources"].items():
        print(f"{name}_fs = {figures['jitter_fs']:.4g}")
        print(f"{name}_share_pct = {figures['share_pct']:.4g}")
    for name, value in result["oscillator_parts"].items():
        print(f"oscillator_{name}_fs = {value:.4g}")
    for name, value in result["hand"].items():
        print(f"{name} = {value:.4g}")
    print(f"isf_pair_c0 = {result['isf_pair_c0']:.4g}")
    print(f"bandwidth_mhz = {result['bandwidth_mhz']:.4g}")
    print(f"phase_margin_deg = {result['phase_margin_deg']:.4g}")
    print(f"f_run_ghz = {result['f_run_ghz']:.6g}")
    if arguments.png:
        plot(result, arguments.png, arguments.run)
        say(f"wrote {arguments.png}")


def rejection_db(data, name):
    """Rejection from the vdd pin in dB, from an AC run's real and imaginary columns."""
    for column in (f"{name}_re", f"{name}_im"):
        if column not in data:
            raise BudgetError(f"the AC data has no column {column}")
    magnitude = np.hypot(data[f"{name}_re"], data[f"{name}_im"])
    if np.any(magnitude <= 0):
        raise BudgetError(f"{name} has a zero transfer, which has no rejection in dB")
    return -20 * np.log10(magnitude)


def command_rejection(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = []
    for item in arguments.corners:
        if "=" not in item:
            raise BudgetError(f"a corner is given as NAME=PATH, not {item}")
        corner, path = item.split("=", 1)
        runs.append((corner, read_columns(path)))
    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.4), dpi=100, sharey=True)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    panels = (("osc", "ldo A, vdd_osc"), ("clk", "ldo B, vdd_clk"), ("div", "ldo C, vdd_div"))
    for axis, (name, title) in zip(axes, panels):
        for corner, data in runs:
            axis.semilogx(data["frequency"], rejection_db(data, name), styles.get(corner, "-"), label=corner)
        axis.axhline(30, color="grey", linewidth=0.8)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("Frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("Rejection from vdd (dB)")
    axes[0].legend(fontsize=8)
    figure.text(0.01, 0.01, f"AC run with the bias block at rated loads, schematic, {arguments.run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(arguments.png)
    plt.close(figure)
    say(f"wrote {arguments.png}")


def main(argv):
    parser = argparse.ArgumentParser(description="Benco jitter budget, an estimate from .noise and the ISF")
    commands = parser.add_subparsers(dest="command", required=True)
    bias = commands.add_parser("oscillator", help="pushing, ISF and pair bias points from the kick run")
    bias.add_argument("directory")
    bias.add_argument("--manifest", default="budget.txt")
    bias.add_argument("--count", type=int, default=16)
    total = commands.add_parser("budget", help="integrated jitter and each source's share")
    total.add_argument("directory")
    total.add_argument("--manifest", default="budget.txt")
    total.add_argument("--png")
    total.add_argument("--run", default="unnamed run")
    ldo = commands.add_parser("rejection", help="plot of the regulators' rejection from the vdd pin")
    ldo.add_argument("corners", nargs="+", help="NAME=PATH of each corner's AC data")
    ldo.add_argument("--png", required=True)
    ldo.add_argument("--run", default="unnamed run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "oscillator":
            command_oscillator(arguments)
        elif arguments.command == "rejection":
            command_rejection(arguments)
        else:
            command_budget(arguments)
    except BudgetError as problem:
        print(f"noise budget failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
