# ---------------------------------------------------------------------------
# leeson.py  Leeson phase-noise estimate and its noise factor
# ---------------------------------------------------------------------------

import math

import numpy as np
from scipy.constants import k as BOLTZMANN, zero_Celsius


class ModelError(Exception):
    pass


def _positive(name, number):
    if not (isinstance(number, (int, float, np.floating)) and math.isfinite(number) and number > 0):
        raise ModelError(f"{name} = {number!r} is not a positive number")
    return float(number)


def kelvin(celsius):
    return _positive("temperature", celsius + zero_Celsius)


def signal_power(v_peak, r_parallel):
    """P_s = V_pk^2 / (2 R_p), W.

    Power dissipated in the tank's parallel resistance by a sinusoid of differential peak V_pk
    (Leeson, "A simple model of feedback oscillator noise spectrum", the signal power of the
    resonator)."""
    return _positive("V_pk", v_peak) ** 2 / (2 * _positive("R_p", r_parallel))


def leeson_dbc_hz(noise_factor, temperature, power, f0, q_loaded, offset):
    """L(df) = 10 lg[(2 F k T / P_s) (1 + (f0 / (2 Q_L df))^2)], dBc/Hz.

    Leeson, "A simple model of feedback oscillator noise spectrum", the 1/f^2 region; the
    flicker corner lies far below a 1 MHz offset here and is left out."""
    factor = _positive("F", noise_factor)
    if factor < 1:
        raise ModelError(f"F = {factor:g} is below 1")
    floor = 2 * factor * BOLTZMANN * _positive("T", temperature) / _positive("P_s", power)
    resonator = (_positive("f0", f0) / (2 * _positive("Q_L", q_loaded) * _positive("df", offset))) ** 2
    return 10 * math.log10(floor * (1 + resonator))


def phase_weighted_density(theta, density):
    """S_eff = 2 mean(S(theta) sin^2 theta), A^2/Hz.

    A sinusoidal tank V cos(theta) has the impulse sensitivity function -sin(theta), so a
    cyclostationary current noise S(theta) acts as stationary noise of density S_eff
    (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", section on
    cyclostationary noise sources). The phases must sample whole half-cycles evenly, because
    S(theta) of a balanced core repeats every half cycle."""
    theta = np.asarray(theta, dtype=float)
    density = np.asarray(density, dtype=float)
    if theta.ndim != 1 or theta.shape != density.shape or len(theta) < 4:
        raise ModelError("phases and densities must be equal lists of four or more")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(density))):
        raise ModelError("a phase or density is not finite")
    step = np.diff(theta)
    span = step.mean() * len(theta)
    if not np.allclose(step, step[0], rtol=1e-6) or abs(span / math.pi - round(span / math.pi)) > 1e-6 \
            or round(span / math.pi) < 1:
        raise ModelError("phases must be evenly spaced over whole half-cycles")
    return float(2 * np.mean(density * np.sin(theta) ** 2))


def noise_factor(active_density, r_parallel, temperature):
    """F = 1 + S_eff R_p / (4 k T).

    The tank's own loss gives 4 k T / R_p of differential current noise; the active devices
    add S_eff on top (Leeson's F as the excess noise of the sustaining amplifier)."""
    if not (math.isfinite(active_density) and active_density >= 0):
        raise ModelError(f"active noise {active_density!r} A^2/Hz is not a density")
    return 1 + active_density * _positive("R_p", r_parallel) / (4 * BOLTZMANN * _positive("T", temperature))


def split_tail_gain_db(k_i):
    """dL = 20 lg(1 + K_I), dB.

    Phase noise recovered by the feedback tail current in a current-limited core ("A uniform
    phase noise QVCO with a feedback current source", equation (2))."""
    if not (math.isfinite(k_i) and k_i >= 0):
        raise ModelError(f"K_I = {k_i!r} is not a current ratio")
    return 20 * math.log10(1 + k_i)


def total_dbc_hz(leeson, fm):
    """L_total = 10 lg(10^(L/10) + 10^(L_fm/10)), dBc/Hz: uncorrelated parts add as powers."""
    for name, number in (("Leeson figure", leeson), ("FM figure", fm)):
        if not math.isfinite(number):
            raise ModelError(f"{name} {number!r} is not finite")
    return 10 * math.log10(10 ** (leeson / 10) + 10 ** (fm / 10))
