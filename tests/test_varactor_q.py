# ---------------------------------------------------------------------------
# test_varactor_q.py  Varactor slice Q and the varactor_q bench's reader
# ---------------------------------------------------------------------------

import math
import sys

import numpy as np
import pytest
from conftest import BENCHES, ROOT

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import varactor_q                      # noqa: E402
from model import tank                 # noqa: E402
from model.leeson import ModelError    # noqa: E402

F = 2.5e9
W = 2 * math.pi * F


# =========================== hand-computed slice ============================================

def test_slice_by_hand():
    # Slice 1 of one tank node: 220 fingers of 4 um by 0.5 um, contacted at both ends.
    # R_f = 48.2 * 4 / (12 * 0.5) = 32.1333 ohm, R_g = 32.1333 / 220 = 0.146061 ohm.
    r_gate = tank.gate_resistance(48.2, 4e-6, 0.5e-6, 220)
    assert r_gate == pytest.approx(0.146061, rel=1e-5)

    # Gate 3.2 pF at 2.5 GHz: w C = 5.02655e-2 S, Q_poly = 1 / (0.146061 * 5.02655e-2) = 136.21
    assert tank.capacitor_q(F, r_gate, 3.2e-12) == pytest.approx(136.21, rel=1e-4)

    # 120 cm2/Vs, 0.3 V, L = 0.5 um: 12 * 0.012 * 0.3 / (1.570796e10 * 2.5e-13) = 11.0008
    q_channel = tank.channel_q(F, 0.012, 0.3, 0.5e-6)
    assert q_channel == pytest.approx(11.0008, rel=1e-4)

    # R_ch = 1 / (5.02655e-2 * 11.0008) = 1.80842 ohm; R_s = 1.95448 ohm
    r_series = r_gate + tank.series_resistance(F, 3.2e-12, q_channel)
    assert r_series == pytest.approx(1.95448, rel=1e-4)

    # Behind a 4.5 pF MIM: C = 3.2 * 4.5 / 7.7 = 1.87013 pF, w C = 2.93776e-2 S,
    # Q = 1 / (1.95448 * 2.93776e-2) = 17.4164, R_p = 1.95448 * (1 + 17.4164^2) = 594.81 ohm
    c_slice = tank.series_capacitance(3.2e-12, 4.5e-12)
    assert c_slice == pytest.approx(1.87013e-12, rel=1e-5)
    q_slice = tank.capacitor_q(F, r_series, c_slice)
    assert q_slice == pytest.approx(17.4164, rel=1e-4)
    r_parallel = tank.parallel_resistance(r_series, q_slice)
    assert r_parallel == pytest.approx(594.81, rel=1e-4)

    # Two sides in series across the tank, two slices in parallel: 1189.6 // 3000 = 851.82 ohm
    assert tank.differential_resistance([r_parallel, 1500.0]) == pytest.approx(851.82, rel=1e-4)


def test_partly_inverted_channel():
    # Half the oxide capacitance inverted at a smooth overdrive of 40 mV: the layer sees 80 mV,
    # Q_i = 12 * 0.012 * 0.08 / (1.570796e10 * 2.5e-13) = 2.93354; C_i = 0.5 * 3.4 = 1.7 pF of
    # 2.4 pF, so the gate's channel Q is 2.93354 * 2.4 / 1.7 = 4.14147
    layer = tank.channel_q(F, 0.012, tank.layer_overdrive(0.04, 0.5), 0.5e-6)
    assert layer == pytest.approx(2.93354, rel=1e-5)
    assert tank.referred_q(layer, 0.5 * 3.4e-12, 2.4e-12) == pytest.approx(4.14147, rel=1e-5)


def test_mobility():
    # 0.0134626 * (358.15 / 303.15)^0.354389 = 0.0134626 * 1.060868 = 0.0142820 m2/Vs
    assert tank.mobility_at(0.0134626, 0.354389, 358.15, 303.15) == pytest.approx(0.0142820, rel=1e-5)
    assert tank.mobility_at(0.0134626, 0.354389, 303.15, 303.15) == 0.0134626
    # g L^2 / (C V_ov) = 0.02082 * (0.528e-6)^2 / (1.6795e-12 * 0.33737) = 0.010243
    assert tank.mobility_from_conductance(0.02082, 0.528e-6, 1.6795e-12, 0.33737) == \
        pytest.approx(0.010243, rel=1e-4)


# =========================== factors of two and swapped arguments ==========================

def test_one_end_contact_is_four_times_worse():
    # R_sh W / (12 L) contacted at both ends; a slip to 3 L or to 6 L shows as a factor 4 or 2
    both = tank.finger_resistance(48.2, 4e-6, 0.5e-6)
    assert both == pytest.approx(48.2 * 4 / (3 * 0.5) / 4, rel=1e-12)
    assert tank.finger_resistance(48.2, 8e-6, 0.5e-6) == pytest.approx(2 * both, rel=1e-12)
    assert tank.finger_resistance(48.2, 4e-6, 1e-6) == pytest.approx(both / 2, rel=1e-12)


def test_channel_q_scales():
    base = tank.channel_q(F, 0.012, 0.3, 0.5e-6)
    assert tank.channel_q(F, 0.012, 0.6, 0.5e-6) == pytest.approx(2 * base, rel=1e-12)
    assert tank.channel_q(2 * F, 0.012, 0.3, 0.5e-6) == pytest.approx(base / 2, rel=1e-12)
    # Q falls as L^2: half the length is four times the Q, never two
    assert tank.channel_q(F, 0.012, 0.3, 0.25e-6) == pytest.approx(4 * base, rel=1e-12)


def test_differential_is_twice_single_ended():
    # One slice: both sides in series, so twice its single-ended R_p, not half of it
    assert tank.differential_resistance([600.0]) == pytest.approx(1200.0, rel=1e-12)
    assert tank.differential_resistance([600.0, 600.0]) == pytest.approx(600.0, rel=1e-12)


def test_swapped_arguments_differ():
    # Length and overdrive swapped is far off, and a branch larger than the whole is flagged
    # by a lower Q, never a higher one
    right = tank.channel_q(F, 0.012, 0.3, 0.5e-6)
    assert tank.channel_q(F, 0.012, 0.5e-6, 0.3) != pytest.approx(right, rel=0.5)
    assert tank.referred_q(5.0, 1e-12, 2e-12) == pytest.approx(10.0)
    assert tank.referred_q(5.0, 2e-12, 1e-12) == pytest.approx(2.5)
    # R (1 + Q^2) with R and Q swapped
    assert tank.parallel_resistance(2.0, 20.0) != pytest.approx(tank.parallel_resistance(20.0, 2.0))
    # A length in um where m is meant gives a Q 1e12 too small, not a plausible one
    assert tank.channel_q(F, 0.012, 0.3, 0.5) < 1e-9


# =========================== bad input ======================================================

@pytest.mark.parametrize("call", [
    lambda: tank.finger_resistance(48.2, -4e-6, 0.5e-6),
    lambda: tank.finger_resistance("48.2", 4e-6, 0.5e-6),
    lambda: tank.gate_resistance(48.2, 4e-6, 0.5e-6, 0),
    lambda: tank.gate_resistance(48.2, 4e-6, 0.5e-6, 2.5),
    lambda: tank.gate_resistance(48.2, 4e-6, 0.5e-6, True),
    lambda: tank.capacitor_q(F, 0.1, 0.0),
    lambda: tank.capacitor_q(math.nan, 0.1, 1e-12),
    lambda: tank.channel_q(F, None, 0.3, 0.5e-6),
    lambda: tank.channel_q(F, 0.012, -0.1, 0.5e-6),
    lambda: tank.layer_overdrive(0.04, 0.0),
    lambda: tank.layer_overdrive(0.04, 1.5),
    lambda: tank.series_capacitance(1e-12, math.inf),
    lambda: tank.differential_resistance([]),
    lambda: tank.differential_resistance("600"),
    lambda: tank.differential_resistance([600.0, -1.0]),
    lambda: tank.mobility_at(0.0134, "0.35", 300.0, 303.15),
    lambda: tank.mobility_at(0.0134, 0.35, -233.15, 303.15),
])
def test_bad_input_is_refused(call):
    with pytest.raises(ModelError):
        call()


# =========================== bench reader ===================================================

def record_line(vc, slice_number, **changes):
    values = {"vc": vc, "slice": slice_number, "cgate": 3.2e-12, "cfull": 3.4e-12, "cmim": 4.5e-12,
              "fingers": 220, "width": 4e-6, "length": 5e-7, "leff": 5.28e-7, "gds": 0.04,
              "vgs": 1.3, "vov": 0.3, "vgs_low": 1.31, "vov_low": 0.31, "vgs_high": 1.29,
              "vov_high": 0.29}
    values.update(changes)
    return " ".join(f"{name}={value}" for name, value in values.items())


def tank_sweep(f_r=2.5e9, r_p=450.0, inductance=3e-9):
    capacitance = 1 / ((2 * np.pi * f_r) ** 2 * inductance)
    frequency = np.linspace(1.8e9, 3.2e9, 561)
    omega = 2 * np.pi * frequency
    impedance = 1 / (1 / r_p + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    header = " frequency         real(zdiff)       imag(zdiff)"
    return [header] + [f" {f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequency, impedance)]


def test_bench_reader_matches_the_hand_case():
    rows = varactor_q.read_record(["# header", record_line(0.2, 1), record_line(0.2, 2)])
    f_r = varactor_q.read_tank(tank_sweep())
    assert f_r == pytest.approx(2.5e9, rel=1e-4)
    assert varactor_q.inversion_share(rows[0]) == pytest.approx(1.0)

    points = varactor_q.evaluate(rows, {0.2: F}, 0.012)
    loss = points[0]["slices"][1]
    # Fully inverted: the layer's Q times C_gate / C_full = 11.0008 * 3.2 / 3.4 = 10.3537
    assert loss["q_channel"] == pytest.approx(10.3537, rel=1e-4)
    assert loss["q_poly"] == pytest.approx(136.21, rel=1e-4)
    lines = varactor_q.figures(points, 0.012)
    assert "q_channel1_vc0p2 = 10.35" in lines
    assert any(line.startswith("rp_var_min_ohm = ") for line in lines)


def test_depleted_slice_has_no_channel_loss():
    line = record_line(1.6, 2, vov=1e-10, vov_low=1e-10, vov_high=1e-10)
    rows = varactor_q.read_record([record_line(1.6, 1), line])
    loss = varactor_q.evaluate(rows, {1.6: F}, 0.012)[0]["slices"][2]
    assert loss["q_channel"] == math.inf
    assert loss["q_slice"] > loss["q_poly"]


@pytest.mark.parametrize("lines", [
    [],
    ["# only a comment"],
    [record_line(0.2, 1)],
    [record_line(0.2, 1), record_line(0.2, 3)],
    [record_line(0.2, 1), record_line(0.2, 2, cgate="nan")],
    [record_line(0.2, 1), record_line(0.2, 2, cgate="3.2e-12x")],
    [record_line(0.2, 1), record_line(0.2, 2).replace(" vov=0.3", "")],
])
def test_garbled_record_is_refused(lines):
    with pytest.raises(ModelError):
        varactor_q.read_record(lines)


def test_missing_model_values_are_refused():
    with pytest.raises(ModelError):
        varactor_q.read_model(["         u0             0.0134626", "       tnom   303.15"])
    model = varactor_q.read_model([" BSIM4v5 models", "   u0   0.0134626", "  ute   0.354389",
                                   "  tnom  303.15"])
    assert model == {"u0": 0.0134626, "ute": 0.354389, "tnom": 303.15}


def test_gate_that_did_not_move_is_refused():
    rows = varactor_q.read_record([record_line(0.2, 1, vgs_low=1.3, vgs_high=1.3), record_line(0.2, 2)])
    with pytest.raises(ModelError):
        varactor_q.evaluate(rows, {0.2: F}, 0.012)


def test_missing_tank_sweep_is_refused():
    rows = varactor_q.read_record([record_line(0.2, 1), record_line(0.2, 2)])
    with pytest.raises(ModelError):
        varactor_q.evaluate(rows, {0.55: F}, 0.012)
    with pytest.raises(ModelError):
        varactor_q.read_tank(tank_sweep()[:10])
