# ---------------------------------------------------------------------------
# tank.py  Resonance, parallel resistance and loaded Q from an AC sweep
# ---------------------------------------------------------------------------

import math

import numpy as np

from .leeson import ModelError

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
