# ---------------------------------------------------------------------------
# swing.py  Tank swing of a current-limited complementary QVCO core
# ---------------------------------------------------------------------------

import math

import numpy as np

from .leeson import ModelError

PHASE_POINTS = 36000


def coupling_drive(y_high, y_low):
    """Attenuation a = |H| and lag = -arg H of the coupling gates, H = Y_c(f0) / Y_c(f_low).

    Y_c is the coupling pair's transadmittance from the other tank. Its series resistor against
    the gate capacitance makes H = 1 / (1 + j w R C_gs), so a = cos(lag) for a single pole."""
    if y_low == 0 or not (np.isfinite(y_high) and np.isfinite(y_low)):
        raise ModelError("the coupling transadmittance is zero or not finite")
    ratio = complex(y_high) / complex(y_low)
    attenuation, lag = abs(ratio), -math.atan2(ratio.imag, ratio.real)
    if not (0 < attenuation <= 1.05 and 0 <= lag < math.pi / 2):
        raise ModelError(f"coupling drive {attenuation:.3f} at {math.degrees(lag):.1f} degrees lag "
                         "is not a low-pass")
    return attenuation, lag


def _check_drive(attenuation, lag):
    if not (0 < attenuation <= 1.05 and 0 <= lag < math.pi / 2):
        raise ModelError(f"coupling drive {attenuation!r} at lag {lag!r} rad is outside the model")


def nmos_currents(attenuation, lag, offsets=(0.0, 0.0, 0.0, 0.0), points=PHASE_POINTS):
    """Fundamentals of the cross and coupling pairs' currents into the I tank, as phasors
    against the I tank voltage, in units of 2/pi of the NMOS current, and the coupling pair's
    conduction share.

    The cross and coupling NMOS are alike and share one source node, so in a switching core
    the device with the highest gate takes the NMOS current. With the I tank at cos(theta) and
    the Q tank at sin(theta) (I leads Q), the cross gates swing +/- cos(theta) and the coupling
    gates +/- a sin(theta - lag). Offsets are threshold shifts of the four devices (cross on
    TIP, cross on TIN, coupling on TIP, coupling on TIN) in units of the single-ended swing."""
    _check_drive(attenuation, lag)
    theta = np.linspace(0, 2 * math.pi, points, endpoint=False)
    tank = np.cos(theta)
    drive = attenuation * np.sin(theta - lag)
    gates = np.stack([-tank, tank, drive, -drive]) - np.asarray(offsets, dtype=float)[:, None]
    winner = np.argmax(gates, axis=0)
    injected = 0.5 * np.where((winner == 0) | (winner == 2), -1.0, 1.0)
    coupled = winner >= 2
    rotor = np.exp(-1j * theta) * 2 / (2 / math.pi)
    cross = complex(np.mean(np.where(coupled, 0.0, injected) * rotor))
    coupling = complex(np.mean(np.where(coupled, injected, 0.0) * rotor))
    return cross, coupling, float(np.mean(coupled))


def nmos_steering(attenuation, lag):
    """In-phase share c and coupling share s of the NMOS current, and the injection ratio m.

    c is the fundamental of the NMOS current in phase with the I tank, relative to a plain
    cross pair's 2/pi; the coupling pair conducts for a share s of the cycle. m is the
    coupling pair's fundamental over the cross pairs' (NMOS and PMOS)."""
    cross, coupling, share = nmos_currents(attenuation, lag)
    in_phase = (cross + coupling).real
    m = abs(coupling) / (abs(cross) + 1)
    return float(in_phase), share, float(m)


def core_current_phase(attenuation, lag, offsets=(0.0, 0.0, 0.0, 0.0)):
    """Phase of the whole core's fundamental current against the I tank voltage, rad: the
    PMOS pair's in-phase 2/pi and the NMOS pairs' share"""
    cross, coupling, _ = nmos_currents(attenuation, lag, offsets)
    return math.atan2((cross + coupling).imag, 1 + (cross + coupling).real)


def current_limited_vpp(i_tail, r_parallel, in_phase_share):
    """V_pp = 2 (2/pi) I R_p (1 + c): differential peak to peak.

    The PMOS pair steers its tail current I as a square wave, (2/pi) I at the fundamental; the
    NMOS half adds (2/pi) I c, so a core without coupling (c = 1) gives 2 (4/pi) I R_p."""
    for name, number in (("I", i_tail), ("R_p", r_parallel)):
        if not (math.isfinite(number) and number > 0):
            raise ModelError(f"{name} = {number!r} is not positive")
    if not (0 < in_phase_share <= 1):
        raise ModelError(f"in-phase share {in_phase_share!r} is not in (0, 1]")
    return 2 * (2 / math.pi) * i_tail * r_parallel * (1 + in_phase_share)


def voltage_limited_vpp(v_tail, v_common, v_source=0.0):
    """V_pp = 4 min(V_TL - V_cm, V_cm - V_S): each tank node swings about its common mode
    between the PMOS tail node and the NMOS sources, so the differential peak is twice the
    smaller headroom."""
    headroom = min(v_tail - v_common, v_common - v_source)
    if not (math.isfinite(headroom) and headroom > 0):
        raise ModelError(f"no headroom: tail {v_tail!r} V, common mode {v_common!r} V")
    return 4 * headroom


def swing_vpp(i_tail, r_parallel, in_phase_share, v_tail, v_common):
    """The smaller of the current and voltage limits, and which one binds"""
    current = current_limited_vpp(i_tail, r_parallel, in_phase_share)
    voltage = voltage_limited_vpp(v_tail, v_common)
    return (current, "current") if current <= voltage else (voltage, "voltage")


def swing_error_pct(model, transistors):
    """(model - transistors) / transistors, percent"""
    if not (math.isfinite(transistors) and transistors > 0 and math.isfinite(model)):
        raise ModelError(f"swing {transistors!r} V from the transistors is not positive")
    return 100 * (model - transistors) / transistors


# =========================== describing function =============================================

def fundamental(theta, current):
    """I_1 = 2 mean(i(theta) exp(-j theta)) of a differential current sampled evenly over half
    a cycle: a balanced core's current is odd about the half cycle, i(theta + pi) = -i(theta),
    so the half cycle gives the whole fundamental"""
    theta = np.asarray(theta, dtype=float)
    current = np.asarray(current, dtype=float)
    if theta.shape != current.shape or len(theta) < 4 or not np.all(np.isfinite(current)):
        raise ModelError("phases and currents must be equal finite lists of four or more")
    return complex(2 * np.mean(current * np.exp(-1j * theta)))


def crossing(grid, values, name):
    """Where values, sampled on a rising grid, pass through zero once, by linear interpolation"""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(grid) < 2 or grid.shape != values.shape or np.any(np.diff(grid) <= 0) \
            or not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: the grid must rise and its values be finite")
    sign = np.sign(values)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    if len(changes) != 1:
        raise ModelError(f"{name}: {len(changes)} zero crossings on the grid from {grid[0]:.4g} "
                         f"to {grid[-1]:.4g}, one expected")
    k = changes[0]
    share = values[k] / (values[k] - values[k + 1])
    return k, float(share), float(grid[k] + share * (grid[k + 1] - grid[k]))


def balanced_fundamental(commons, common_currents, fundamentals):
    """The fundamental where the cores' mean common-mode current vanishes, and that common
    mode. The PMOS tail feeds I into the tank, so the tank's common mode settles where the
    NMOS pairs take I back over the cycle; between grid points both are interpolated."""
    k, share, common = crossing(commons, common_currents, "common-mode balance")
    value = fundamentals[k] + share * (fundamentals[k + 1] - fundamentals[k])
    return complex(value), common


def describing_swing_vpp(amplitudes, fundamentals, r_parallel):
    """V_pp = 2 V, where R_p Re I_1(V) = V: the differential peak at which the cores' in-phase
    fundamental, balanced in common mode, just replaces the tank's loss"""
    if not (math.isfinite(r_parallel) and r_parallel > 0):
        raise ModelError(f"R_p = {r_parallel!r} is not positive")
    amplitudes = np.asarray(amplitudes, dtype=float)
    excess = r_parallel * np.real(np.asarray(fundamentals, dtype=complex)) - amplitudes
    return 2 * crossing(amplitudes, excess, "amplitude balance")[2]
