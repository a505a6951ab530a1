# ---------------------------------------------------------------------------
# quadrature.py  Quadrature-error spread from the injection picture
# ---------------------------------------------------------------------------

import math

import numpy as np

from . import swing
from .leeson import ModelError

# =========================== kit mismatch figures ============================================
# Relative sigma of one device is the constant over sqrt(area in um2) (or sqrt(w) for a poly
# head), from the SKY130 models: models_global's matching constants, used in models_capacitors
# (cap_mim_m3_1 area), models_resistors (res_high_po body and head) and models_fet (delvto).
MIM_MATCH          = 4.7e-3     # sw_mm_cmim
MIM_DENSITY        = 2e-15      # F/um2, sw_cap_mim_ca
MIM_GROW           = 0.15       # um added to w and l, sw_cap_mim_dw
POLY_BODY_MATCH    = 2.06e-2    # sw_mm_sky130_fd_pr__res_high_po
POLY_HEAD_MATCH    = 6.3e-2     # sw_mm_sky130_fd_pr__res_generic_po_head
POLY_SHEET         = 325.0      # ohm/sq, sw_sky130_fd_pr__res_high_po_rs
POLY_HEAD          = 345.8312   # ohm um, rhead_ps
NMOS_LVT_VTH_MATCH = 5.456e-3   # V um, sw_mm_vth0 of nfet_01v8_lvt
PMOS_VTH_MATCH     = 5.856e-3   # V um, sw_mm_vth0 of pfet_01v8

# =========================== the drawn core ==================================================
# Sizes from the core's schematic, um
TANK_MIM        = (9.8, 9.8)              # differential, one per tank
COUPLING_MIMS   = ((47.5, 47.5), (24.8, 24.8))    # slice 1 and slice 2, one per tank node
VARACTORS       = ((440.0, 0.5, 2), (240.0, 0.5, 1))  # w, l and devices on each slice gate
COUPLING_NMOS   = (30.0, 0.15)
COUPLING_RESISTOR = (1.41, 6.0)
INDUCTANCE      = 3e-9


def mim_sigma(width, length):
    """sigma(dC/C) of one cap_mim_m3_1: MIM_MATCH / sqrt(w_c l_c), w_c = w + dw"""
    return MIM_MATCH / math.sqrt((width + MIM_GROW) * (length + MIM_GROW))


def mim_capacitance(width, length):
    return MIM_DENSITY * (width + MIM_GROW) * (length + MIM_GROW)


def resistor_sigma(width, length):
    """sigma(dR/R) of one res_high_po, its body and the head in series, as the kit models it"""
    body = POLY_SHEET * (length + 0.247) / width
    head = POLY_HEAD / (width + 0.1558)
    body_sigma = body * POLY_BODY_MATCH / math.sqrt(width * length)
    head_sigma = head * POLY_HEAD_MATCH / math.sqrt(width)
    return math.hypot(body_sigma, head_sigma) / (body + head)


def vth_sigma(match, width, length, devices=1):
    """sigma of the mean threshold of `devices` alike transistors, V"""
    return match / math.sqrt(width * length * devices)


def error_per_detuning(q_loaded, m, lag):
    """d(error)/d(dC/C) = Q (1 + m sin phi)^2 / (2 m (m + sin phi)), rad per unit.

    Each tank runs off resonance until tan(psi) = 2 Q delta equals the phase of its current,
    g(x) = m cos x / (1 + m sin x) with x = phi +/- error. The I and Q tanks' difference,
    Q dC/C, then needs an error of Q dC/C / (2 |g'(phi)|). With no coupling lag this is
    Q / (2 m^2), the injection picture of the plan (its Q (1 + m^2) / (2 m^2) is the
    small-angle form)."""
    if not (q_loaded > 0 and 0 < m < 1 and 0 <= lag < math.pi / 2):
        raise ModelError(f"Q = {q_loaded!r}, m = {m!r}, lag = {lag!r} rad are outside the model")
    sine = math.sin(lag)
    return q_loaded * (1 + m * sine) ** 2 / (2 * m * (m + sine))


def error_per_current_phase(m, lag):
    """d(error)/d(psi_I - psi_Q), rad per rad: a turn psi of one tank's current acts as a
    detuning Q dC/C = (1 + g^2) psi"""
    g = m * math.cos(lag) / (1 + m * math.sin(lag))
    return (1 + g ** 2) * error_per_detuning(1.0, m, lag)


def tank_capacitance(f_tank, inductance=INDUCTANCE):
    """C = 1 / ((2 pi f)^2 L), differential"""
    if not f_tank > 0:
        raise ModelError(f"resonance {f_tank!r} Hz is not positive")
    return 1 / ((2 * math.pi * f_tank) ** 2 * inductance)


def capacitor_sigma(c_tank):
    """sigma(dC/C) of one tank from its MIMs. The coupling MIMs are taken with the varactor at
    its largest capacitance, where a series MIM weighs most, so this is an upper bound. A
    single-ended capacitor C on one node moves the differential tank by C / 4."""
    variance = (mim_capacitance(*TANK_MIM) / c_tank * mim_sigma(*TANK_MIM)) ** 2
    for mim, (width, length, devices) in zip(COUPLING_MIMS, VARACTORS):
        coupling = mim_capacitance(*mim)
        varactor = 8.3e-15 * width * length * devices      # C_ox of the 4.1 nm oxide, F/um2
        weight = coupling * (varactor / (coupling + varactor)) ** 2 / (4 * c_tank)
        variance += 2 * (weight * mim_sigma(*mim)) ** 2
    return math.sqrt(variance)


def varactor_sigma(k1, k2, f0):
    """sigma(dC/C) of one tank from its varactors' thresholds: a gate on one node of one tank
    moves that tank by K_slice dV / f, with K_slice the slice's slope of the QVCO"""
    variance = 0.0
    for slope, (width, length, devices) in zip((k1, k2), VARACTORS):
        variance += 2 * (slope / f0 * vth_sigma(PMOS_VTH_MATCH, width, length, devices)) ** 2
    return math.sqrt(variance)


def lag_sigma(lag):
    """sigma of the I and Q coupling lags' difference, rad. phi = atan(w R C) gives
    d(phi) = sin(2 phi) / 2 dR/R; each path's lag is the mean of its two resistors."""
    path = resistor_sigma(*COUPLING_RESISTOR) / math.sqrt(2)
    return math.sqrt(2) * path * math.sin(2 * lag) / 2


def nmos_phase_sigma(attenuation, lag, v_single):
    """sigma of psi_I - psi_Q from the NMOS thresholds, rad: each of a core's four NMOS
    shifts the instants where it takes over the current. The PMOS pair steers alone, so its
    offset moves the duty cycle and not the fundamental's phase."""
    offset = vth_sigma(NMOS_LVT_VTH_MATCH, *COUPLING_NMOS) / v_single
    base = swing.core_current_phase(attenuation, lag)
    variance = 0.0
    for device in range(4):
        shifted = [0.0] * 4
        shifted[device] = offset
        variance += (swing.core_current_phase(attenuation, lag, shifted) - base) ** 2
    return math.sqrt(2 * variance)


class Prediction:
    """sigma of the quadrature error at one Vc, degrees, term by term"""

    def __init__(self, q_loaded, m, attenuation, lag, f_tank, f0, k1, k2, v_single):
        per_detuning = error_per_detuning(q_loaded, m, lag)
        per_phase = error_per_current_phase(m, lag)
        self.terms = {
            "capacitors": per_detuning * math.sqrt(2) * capacitor_sigma(tank_capacitance(f_tank)),
            "varactors": per_detuning * math.sqrt(2) * varactor_sigma(k1, k2, f0),
            "coupling lag": 0.5 * lag_sigma(lag),
            "nmos thresholds": per_phase * nmos_phase_sigma(attenuation, lag, v_single),
        }
        self.terms = {name: math.degrees(value) for name, value in self.terms.items()}
        self.sigma = float(np.sqrt(sum(value ** 2 for value in self.terms.values())))
