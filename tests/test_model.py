# ---------------------------------------------------------------------------
# test_model.py  Leeson, tank, swing and quadrature model equations
# ---------------------------------------------------------------------------

import math
import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT))

from model import leeson, quadrature, swing, tank      # noqa: E402
from model.leeson import ModelError                    # noqa: E402

K_BOLTZMANN = 1.380649e-23


# =========================== Leeson ==========================================================

def test_textbook_oscillator():
    # V_pk = 0.6 V across R_p = 450 ohm: P_s = 0.36 / 900 = 0.4 mW.
    # F = 2 at 300 K: 2 F k T / P_s = 4 * 1.380649e-23 * 300 / 4e-4 = 4.1419e-17.
    # f0 = 2.4 GHz, Q_L = 12, 1 MHz: f0 / (2 Q df) = 100, so the bracket is 1 + 1e4.
    # L = 10 lg(4.1419e-17 * 10001) = -123.828 dBc/Hz.
    power = leeson.signal_power(0.6, 450)
    assert power == pytest.approx(4e-4, rel=1e-12)
    figure = leeson.leeson_dbc_hz(2.0, 300, power, 2.4e9, 12, 1e6)
    assert figure == pytest.approx(-123.8275, abs=1e-3)


def test_factor_of_two_in_swing_is_six_db():
    # Half the peak (peak to peak taken for peak, or the reverse) is 6.02 dB, never 3
    full = leeson.leeson_dbc_hz(2.0, 300, leeson.signal_power(0.6, 450), 2.4e9, 12, 1e6)
    half = leeson.leeson_dbc_hz(2.0, 300, leeson.signal_power(0.3, 450), 2.4e9, 12, 1e6)
    assert half - full == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_noise_factor_doubles_power():
    one = leeson.leeson_dbc_hz(1.0, 300, 4e-4, 2.4e9, 12, 1e6)
    two = leeson.leeson_dbc_hz(2.0, 300, 4e-4, 2.4e9, 12, 1e6)
    assert two - one == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_factor_of_tank_noise():
    # Active noise equal to the tank's own 4 k T / R_p doubles the noise: F = 2
    density = 4 * K_BOLTZMANN * 300 / 450
    assert leeson.noise_factor(density, 450, 300) == pytest.approx(2.0, rel=1e-12)
    assert leeson.noise_factor(0.0, 450, 300) == 1.0


def test_total_adds_powers_not_amplitudes():
    # Two equal parts are 3.01 dB above either; 20 lg would give 6.02
    assert leeson.total_dbc_hz(-120, -120) == pytest.approx(-120 + 10 * math.log10(2), abs=1e-9)
    assert leeson.total_dbc_hz(-115, -130) == pytest.approx(leeson.total_dbc_hz(-130, -115))
    assert leeson.total_dbc_hz(-115, -130) == pytest.approx(-114.8647, abs=1e-3)


def test_split_tail_gain():
    # Reference equation (2): K_I = 0.4 gives 20 lg 1.4 = 2.92 dB
    assert leeson.split_tail_gain_db(0.4) == pytest.approx(2.9226, abs=1e-3)


def test_celsius():
    assert leeson.kelvin(27) == pytest.approx(300.15)
    with pytest.raises(ModelError):
        leeson.kelvin(-300)


@pytest.mark.parametrize("arguments", [
    (0.5, 300, 4e-4, 2.4e9, 12, 1e6),       # F below 1
    (2.0, 300, 0.0, 2.4e9, 12, 1e6),        # no power
    (2.0, 300, 4e-4, 2.4e9, -12, 1e6),      # negative Q
    (2.0, 300, 4e-4, math.nan, 12, 1e6),    # garbled frequency
    (2.0, 300, 4e-4, 2.4e9, 12, None),      # missing offset
])
def test_bad_leeson_input(arguments):
    with pytest.raises(ModelError):
        leeson.leeson_dbc_hz(*arguments)


# =========================== phase weighting =================================================

def half_cycle(count=12):
    return np.pi * np.arange(count) / count


def test_stationary_noise_is_unchanged():
    assert leeson.phase_weighted_density(half_cycle(), np.full(12, 3e-22)) == pytest.approx(3e-22)


def test_noise_at_crossings_counts_more_than_at_peaks():
    # sin^2 noise sits at the zero crossings, where the phase is sensitive:
    # 2 mean(sin^4) = 3/4. cos^2 noise sits at the peaks: 2 mean(sin^2 cos^2) = 1/4.
    theta = half_cycle()
    crossings = leeson.phase_weighted_density(theta, np.sin(theta) ** 2)
    peaks = leeson.phase_weighted_density(theta, np.cos(theta) ** 2)
    assert crossings == pytest.approx(0.75, rel=1e-9)
    assert peaks == pytest.approx(0.25, rel=1e-9)


def test_full_cycle_is_accepted():
    theta = 2 * np.pi * np.arange(24) / 24
    assert leeson.phase_weighted_density(theta, np.sin(theta) ** 2) == pytest.approx(0.75)


@pytest.mark.parametrize("theta, density", [
    (np.linspace(0, np.pi, 12), np.ones(12)),            # both ends: not a whole half cycle
    (half_cycle()[:-1] ** 1.1, np.ones(11)),             # uneven
    (half_cycle(), np.ones(11)),                         # lengths differ
    (half_cycle(), np.r_[np.ones(11), np.nan]),          # garbled density
    (half_cycle(3), np.ones(3)),                         # too few
])
def test_bad_phases(theta, density):
    with pytest.raises(ModelError):
        leeson.phase_weighted_density(theta, density)


# =========================== tank ============================================================

def parallel_tank(r_p=450.0, inductance=3e-9, f_r=2.4e9, points=561):
    capacitance = 1 / ((2 * np.pi * f_r) ** 2 * inductance)
    frequency = np.linspace(1.8e9, 3.2e9, points)
    omega = 2 * np.pi * frequency
    admittance = 1 / r_p + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return frequency, 1 / admittance


def test_parallel_tank():
    # Q = R_p / (w0 L) = 450 / (2 pi 2.4e9 * 3e-9) = 9.947
    frequency, impedance = parallel_tank()
    f_r, r_p = tank.resonance(frequency, impedance)
    assert f_r == pytest.approx(2.4e9, rel=1e-4)
    assert r_p == pytest.approx(450, rel=1e-3)
    assert tank.q_from_phase_slope(frequency, impedance, f_r) == pytest.approx(9.947, rel=5e-3)
    assert tank.q_from_bandwidth(frequency, impedance, f_r) == pytest.approx(9.947, rel=5e-3)


def test_tank_of_twice_the_resistance():
    frequency, impedance = parallel_tank(r_p=900.0)
    f_r, r_p = tank.resonance(frequency, impedance)
    assert r_p == pytest.approx(900, rel=1e-3)
    assert tank.q_from_phase_slope(frequency, impedance, f_r) == pytest.approx(19.89, rel=5e-3)


def test_conjugate_sweep_is_refused():
    # A sign slip in the impedance's phase turns the crossing round
    frequency, impedance = parallel_tank()
    with pytest.raises(ModelError):
        tank.resonance(frequency, np.conj(impedance))


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "offband"])
def test_bad_sweep(change):
    frequency, impedance = parallel_tank()
    if change == "short":
        frequency, impedance = frequency[:5], impedance[:5]
    elif change == "nan":
        impedance[100] = np.nan
    elif change == "backwards":
        frequency = frequency[::-1].copy()
    else:
        frequency, impedance = parallel_tank(f_r=4e9)
    with pytest.raises(ModelError):
        tank.resonance(frequency, impedance)


# =========================== swing ===========================================================

def test_plain_complementary_core():
    # No coupling drive: the NMOS pair steers all its current in phase, so
    # V_pp = 2 (4/pi) I R_p = 2 * 1.2732 * 1 mA * 450 ohm = 1.1459 V
    in_phase, share, m = swing.nmos_steering(1e-6, 0.0)
    assert in_phase == pytest.approx(1.0, abs=1e-3)
    assert share == pytest.approx(0.0, abs=1e-3)
    assert swing.current_limited_vpp(1e-3, 450, in_phase) == pytest.approx(1.1459, abs=1e-3)


def test_coupling_without_lag():
    # Equal drives with no lag: each pair wins a quarter cycle either side, so the NMOS current
    # is a square wave turned by 45 degrees, in phase by cos 45 = 0.707, coupled half the time
    in_phase, share, m = swing.nmos_steering(1.0, 0.0)
    assert in_phase == pytest.approx(math.sqrt(0.5), abs=1e-3)
    assert share == pytest.approx(0.5, abs=1e-3)


def test_lag_turns_the_coupling_current_into_phase():
    # A lag moves the coupling current toward the I tank's phase and takes its share down
    shares = [swing.nmos_steering(math.cos(lag), lag) for lag in (0.2, 0.5, 0.8)]
    assert shares[0][0] < shares[1][0] < shares[2][0]
    assert shares[0][1] > shares[1][1] > shares[2][1]


def test_voltage_limit_picks_the_smaller_headroom():
    # Tail 1.5 V, common mode 0.6 V: headroom 0.6 V to the sources, 0.9 V to the tail
    assert swing.voltage_limited_vpp(1.5, 0.6) == pytest.approx(2.4)
    assert swing.voltage_limited_vpp(1.0, 0.6) == pytest.approx(1.6)
    assert swing.swing_vpp(1e-3, 450, 1.0, 0.85, 0.6) == (pytest.approx(1.0), "voltage")
    assert swing.swing_vpp(1e-3, 450, 1.0, 1.5, 0.6)[1] == "current"


def test_swing_error_sign():
    assert swing.swing_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert swing.swing_error_pct(1.0, 1.1) == pytest.approx(-9.0909, abs=1e-4)


def test_coupling_drive_of_one_pole():
    # H = 1 / (1 + j): |H| = 0.7071, 45 degrees of lag
    attenuation, lag = swing.coupling_drive(1 / (1 + 1j), 1.0)
    assert attenuation == pytest.approx(math.sqrt(0.5))
    assert math.degrees(lag) == pytest.approx(45.0)
    # A lead, as from swapped high and low points, is no low-pass
    with pytest.raises(ModelError):
        swing.coupling_drive(1.0, 1 / (1 + 1j))
    with pytest.raises(ModelError):
        swing.coupling_drive(1.0, 0.0)


@pytest.mark.parametrize("arguments", [(0.0, 450, 1.0), (1e-3, -450, 1.0), (1e-3, 450, 1.5),
                                       (math.nan, 450, 1.0)])
def test_bad_swing_input(arguments):
    with pytest.raises(ModelError):
        swing.current_limited_vpp(*arguments)


def test_fundamental_from_half_a_cycle():
    # i = 2 mA cos(theta - 30 deg), sampled over half a cycle: the whole fundamental, lagging
    theta = np.pi * np.arange(12) / 12
    value = swing.fundamental(theta, 2e-3 * np.cos(theta - np.pi / 6))
    assert abs(value) == pytest.approx(2e-3, rel=1e-9)
    assert math.degrees(np.angle(value)) == pytest.approx(-30.0, abs=1e-6)


def test_balance_interpolates_between_common_modes():
    # Common-mode current falls through zero a quarter of the way from 0.60 to 0.64 V
    value, common = swing.balanced_fundamental([0.56, 0.60, 0.64], [2e-4, 1e-4, -3e-4],
                                               [1e-3, 2e-3, 6e-3])
    assert common == pytest.approx(0.61)
    assert value == pytest.approx(3e-3)
    with pytest.raises(ModelError):
        swing.balanced_fundamental([0.56, 0.60, 0.64], [3e-4, 2e-4, 1e-4], [1, 2, 3])


def test_describing_swing_of_a_saturating_core():
    # R_p I_1 = 1.2 V tanh(V / 0.4 V) against V: 450 ohm, crossing near V = 1.16 V
    amplitudes = np.linspace(0.4, 1.6, 7)
    fundamentals = 1.2 * np.tanh(amplitudes / 0.4) / 450
    vpp = swing.describing_swing_vpp(amplitudes, fundamentals, 450)
    peak = vpp / 2
    assert 1.2 * math.tanh(peak / 0.4) == pytest.approx(peak, abs=0.02)
    # A core that never reaches the tank's loss has no swing on the grid
    with pytest.raises(ModelError):
        swing.describing_swing_vpp(amplitudes, 0.1 * fundamentals, 450)


# =========================== quadrature ======================================================

def test_error_per_detuning_without_lag():
    # No lag: Q / (2 m^2) = 12 / (2 * 0.09) = 66.7
    assert quadrature.error_per_detuning(12, 0.3, 0.0) == pytest.approx(66.667, rel=1e-4)


def test_lag_lowers_the_error():
    assert quadrature.error_per_detuning(12, 0.3, math.radians(45)) < \
        quadrature.error_per_detuning(12, 0.3, 0.0) / 2


def test_kit_sigmas():
    # A 10 x 10 um MIM: 4.7e-3 / 10.15 = 0.0463 %
    assert quadrature.mim_sigma(10, 10) == pytest.approx(4.7e-3 / 10.15)
    # Two 440 x 0.5 um PMOS: 5.856 mV / sqrt(440) = 0.279 mV
    assert quadrature.vth_sigma(5.856e-3, 440, 0.5, 2) == pytest.approx(2.7917e-4, rel=1e-4)


def test_prediction_is_positive_and_grows_with_q():
    options = dict(m=0.27, attenuation=0.7, lag=math.radians(50), f_tank=2.24e9, f0=2.22e9,
                   k1=0.12e9, k2=0.05e9, v_single=0.55)
    low = quadrature.Prediction(q_loaded=10, **options)
    high = quadrature.Prediction(q_loaded=20, **options)
    assert 0 < low.sigma < high.sigma
    assert high.terms["capacitors"] == pytest.approx(2 * low.terms["capacitors"])


def test_bad_injection_ratio():
    with pytest.raises(ModelError):
        quadrature.error_per_detuning(12, 0.0, 0.5)
