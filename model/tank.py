# ---------------------------------------------------------------------------
# tank.py  Resonance, parallel resistance and loaded Q from an AC sweep
# ---------------------------------------------------------------------------

import math

import numpy as np

from .leeson import ModelError, _positive

MINIMUM_POINTS = 20


def _sweep(frequency, impedance):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < MINIMUM_POINTS:
        raise ModelError(f"an AC sweep needs {MINIMUM_POINTS} or more frequency and impedance points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ModelError("the AC sweep holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("the AC sweep's frequencies must rise from above zero")
    return frequency, impedance


def resonance(frequency, impedance):
    """f_r where the phase of Z crosses zero from inductive to capacitive, and R_p = |Z(f_r)|.

    A parallel RLC tank is real only at resonance, where |Z| is its parallel resistance."""
    frequency, impedance = _sweep(frequency, impedance)
    phase = np.angle(impedance)
    falling = np.flatnonzero((phase[:-1] > 0) & (phase[1:] <= 0))
    if len(falling) != 1:
        raise ModelError(f"the phase of Z falls through zero {len(falling)} times in the sweep, once expected")
    k = falling[0]
    share = phase[k] / (phase[k] - phase[k + 1])
    f_r = frequency[k] + share * (frequency[k + 1] - frequency[k])
    magnitude = np.interp(f_r, frequency, np.abs(impedance))
    return float(f_r), float(magnitude)


def q_from_phase_slope(frequency, impedance, f_r):
    """Q_L = (f_r / 2) |d(arg Z)/df| at f_r.

    Z = R_p / (1 + j Q (f/f_r - f_r/f)) has d(arg Z)/df = -2 Q / f_r at resonance."""
    frequency, impedance = _sweep(frequency, impedance)
    phase = np.unwrap(np.angle(impedance))
    k = int(np.searchsorted(frequency, f_r))
    if k < 1 or k > len(frequency) - 1:
        raise ModelError(f"resonance at {f_r:.4e} Hz lies outside the sweep")
    slope = (phase[k] - phase[k - 1]) / (frequency[k] - frequency[k - 1])
    return float(0.5 * f_r * abs(slope))


def q_from_bandwidth(frequency, impedance, f_r):
    """Q_L = f_r / (f_high - f_low), the -3 dB points of |Z| about resonance."""
    frequency, impedance = _sweep(frequency, impedance)
    magnitude = np.abs(impedance)
    r_p = np.interp(f_r, frequency, magnitude)
    level = r_p / math.sqrt(2)
    below = frequency < f_r
    low_side, high_side = np.flatnonzero(below), np.flatnonzero(~below)
    low = low_side[magnitude[low_side] < level]
    high = high_side[magnitude[high_side] < level]
    if len(low) == 0 or len(high) == 0:
        raise ModelError("the sweep does not reach 3 dB below the peak on both sides")
    k, j = low[-1], high[0]
    f_low = np.interp(level, [magnitude[k], magnitude[k + 1]], [frequency[k], frequency[k + 1]])
    f_high = np.interp(level, [magnitude[j], magnitude[j - 1]], [frequency[j], frequency[j - 1]])
    return float(f_r / (f_high - f_low))


# ---------------------------------------------------------------------------
# Varactor loss
# ---------------------------------------------------------------------------

POLY_SHEET_OHM = 48.2      # gate poly, ohm/sq, from the Magic tech file's resist section


def _count(name, number):
    if isinstance(number, bool) or not isinstance(number, (int, np.integer)) or number < 1:
        raise ModelError(f"{name} = {number!r} is not a positive whole number")
    return int(number)


def _share(number):
    if not (isinstance(number, (int, float, np.floating)) and math.isfinite(number) and 0 < number <= 1):
        raise ModelError(f"inversion share {number!r} lies outside (0, 1]")
    return float(number)


def omega(frequency):
    return 2 * math.pi * _positive("f", frequency)


def finger_resistance(sheet, width, length):
    """R_f = R_sh W_f / (12 L), ohm, for one gate finger contacted at both ends.

    The gate current enters along the whole finger, so each half acts as a third of its
    end-to-end resistance (Razavi, Yan and Lee, "Impact of distributed gate resistance on the
    performance of MOS devices", the distributed gate model; R_sh W_f / (3 L) from one end)."""
    return _positive("R_sh", sheet) * _positive("W_f", width) / (12 * _positive("L", length))


def gate_resistance(sheet, width, length, fingers):
    """R_g = R_f / N, ohm: the fingers of a slice in parallel."""
    return finger_resistance(sheet, width, length) / _count("fingers", fingers)


def capacitor_q(frequency, resistance, capacitance):
    """Q = 1 / (w R C) of a capacitance C with series resistance R."""
    return 1 / (omega(frequency) * _positive("R", resistance) * _positive("C", capacitance))


def channel_q(frequency, mobility, overdrive, length):
    """Q_ch = 12 mu V_ov / (w L^2) of an inversion layer fed from source and drain.

    The layer is a distributed RC line of resistance L^2 / (mu Q_i) and capacitance C fed
    from both ends, which acts as a twelfth of its resistance in series with C (Andreani and
    Mattisson, "On the use of MOS varactors in RF VCOs", the section on the inversion-mode
    varactor); V_ov is the layer's charge over its capacitance."""
    return 12 * _positive("mu", mobility) * _positive("V_ov", overdrive) / (
        omega(frequency) * _positive("L", length) ** 2)


def layer_overdrive(overdrive, share):
    """V_i = V_ov / s, V: the inversion layer's charge over its capacitance.

    Q_i = C_ox V_ov with the model's smooth overdrive V_ov, so C_i = s C_ox with
    s = dV_ov/dV_GS: V_i is V_GS - V_th in strong inversion and n kT/q in weak inversion."""
    return _positive("V_ov", overdrive) / _share(share)


def referred_q(q_branch, c_branch, c_total):
    """Q = Q_b C / C_b of a lossy branch C_b beside lossless capacitance, C in all.

    The branch's conductance w C_b / Q_b is the whole loss (Lee, "The Design of CMOS
    Radio-Frequency Integrated Circuits", series-to-parallel transformations)."""
    return _positive("Q_b", q_branch) * _positive("C", c_total) / _positive("C_b", c_branch)


def series_resistance(frequency, capacitance, q):
    """R = 1 / (w C Q), ohm: the series resistance that gives a capacitance C its Q."""
    return 1 / (omega(frequency) * _positive("C", capacitance) * _positive("Q", q))


def series_capacitance(first, second):
    """C = C_1 C_2 / (C_1 + C_2), F."""
    return _positive("C_1", first) * _positive("C_2", second) / (first + second)


def parallel_resistance(resistance, q):
    """R_p = R_s (1 + Q^2), ohm: series R_s and C as a parallel pair at the same frequency
    (Lee, "The Design of CMOS Radio-Frequency Integrated Circuits", series-to-parallel
    transformations)."""
    return _positive("R_s", resistance) * (1 + _positive("Q", q) ** 2)


def differential_resistance(single_ended):
    """R_d = 1 / sum(1 / (2 R_p,k)), ohm, across a tank with slice k's R_p,k on each side.

    Each slice returns to VDD, an AC ground, from both tank nodes, so its two sides are in
    series across the tank and the slices are in parallel."""
    if isinstance(single_ended, (str, bytes)) or not hasattr(single_ended, "__iter__"):
        raise ModelError(f"{single_ended!r} is not a list of resistances")
    values = [_positive("R_p", value) for value in single_ended]
    if not values:
        raise ModelError("no slice resistance given")
    return 1 / sum(1 / (2 * value) for value in values)


def mobility_at(u0, ute, temperature, tnom):
    """mu(T) = U0 (T / TNOM)^UTE, m^2/Vs, temperatures in kelvin.

    BSIM4 with TEMPMOD = 0 ("BSIM4 MOSFET Model User's Manual", temperature dependence of
    mobility); field degradation is left out, so mu is the low-field value."""
    if not (isinstance(ute, (int, float, np.floating)) and math.isfinite(ute)):
        raise ModelError(f"UTE = {ute!r} is not a number")
    return _positive("U0", u0) * (_positive("T", temperature) / _positive("TNOM", tnom)) ** ute


def mobility_from_conductance(conductance, length, capacitance, overdrive):
    """mu = g L^2 / (C V_ov), m^2/Vs: the mobility that a channel's conductance at V_DS = 0 implies.

    g = mu C_ox (W / L) V_ov in strong inversion, and C = C_ox W L is the gate's capacitance
    there (Tsividis, "Operation and Modeling of the MOS Transistor", the linear region in
    strong inversion)."""
    return _positive("g", conductance) * _positive("L", length) ** 2 / (
        _positive("C", capacitance) * _positive("V_ov", overdrive))
