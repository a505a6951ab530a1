# ---------------------------------------------------------------------------
# test_leeson.py  Decks, readers and figures of the leeson bench
# ---------------------------------------------------------------------------

import math
import sys
from types import SimpleNamespace

import numpy as np
import pytest
from conftest import BENCHES, ROOT, sampled, write_wrdata

sys.path.insert(0, str(ROOT))

import leeson                                  # noqa: E402
from waveform import MeasureError              # noqa: E402

F0 = 2.4e9


# =========================== decks ===========================================================

def test_top_level_feeds_the_core_through_its_own_source():
    text = leeson.core_supply_top((ROOT / "spice" / "cadiq_qvco.spice").read_text())
    assert "VCORE  VDD  VDDC  0" in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith("XCORE")] == ["VDDC"]
    assert f".include {ROOT / 'spice' / 'cadiq_ind.spice'}" in text


def test_top_level_puts_pbc_behind_its_switch():
    text = leeson.core_supply_top((ROOT / "spice" / "cadiq_qvco.spice").read_text())
    core = [line.split() for line in text.splitlines() if line.startswith("XCORE")][0]
    assert core[5] == "PBCC"
    assert "RPBC   PBC  PBCC  1e-3" in text and "RPOFF  PBCC VDD   1e12" in text


def test_tail_current_reads_the_feedback_tails_apart(tmp_path):
    # 0.2 mA of bias, two 1.0 mA fixed tails, two 0.3 mA feedback tails, 0.1 mA of replicas
    (tmp_path / "tank_op.txt").write_text("disabled_a = 3e-4\nenabled_a = 2.9e-3\n"
                                          "feedback_only_a = 8e-4\nfeedback_base_a = 2e-4\n")
    runs = SimpleNamespace(core_a=2.9e-3)
    running, fixed, k_i = leeson.tail_current(str(tmp_path), runs)
    assert running == pytest.approx(1.3e-3)
    assert fixed == pytest.approx(1.0e-3)
    assert k_i == pytest.approx(0.3)


def test_tail_current_without_the_feedback_runs_is_refused(tmp_path):
    (tmp_path / "tank_op.txt").write_text("disabled_a = 3e-4\nenabled_a = 2.9e-3\n")
    with pytest.raises(MeasureError):
        leeson.tail_current(str(tmp_path), SimpleNamespace(core_a=2.9e-3))


def test_top_level_without_core_is_refused():
    with pytest.raises(MeasureError):
        leeson.core_supply_top(".include cadiq_ind.spice\nXBIAS VDD VSS cadiq_bias\n")


def test_fm_deck_keeps_the_fm_bench(tmp_path):
    environment = {"header": "h.spice", "netlist": "n.spice"}
    deck = leeson.fm_deck(0.9, environment, str(tmp_path / "top.spice"))
    assert deck.startswith("* Cadiq leeson: fm runs at Vc = 0.9 V\n")
    assert ".param vc=0.9" in deck
    assert deck.count(leeson.EXTRA_NETS) == 4
    assert deck.count("tran 6p 34n 26n") == 4
    assert f".include {BENCHES / 'fixture.inc'}" in deck


def test_forced_deck_phases():
    environment = {"header": "h.spice", "netlist": "n.spice"}
    deck = leeson.forced_deck(0.9, environment, "top.spice", 0.6, 0.5, F0, 1.0, 0.0, [0.5], [0.6])
    # Phase 0: I at its peak, Q at the common mode; phase 6 of 12 is a quarter cycle on
    assert "alter vfip dc = 0.850000" in deck and "alter vfqp dc = 0.600000" in deck
    quarter = deck.split("* Phase 6")[1]
    assert "alter vfip dc = 0.600000" in quarter and "alter vfqp dc = 0.850000" in quarter
    assert deck.count("noise v(lz_out)") == 2 * leeson.PHASES


def test_forced_deck_lags_the_coupling_drive():
    # Half the drive, 90 degrees late: at phase 0 the Q tank sits at -a V / 2 on its P side
    environment = {"header": "h.spice", "netlist": "n.spice"}
    deck = leeson.forced_deck(0.9, environment, "top.spice", 0.6, 0.5, F0, 0.5, math.pi / 2,
                              [0.5, 0.6], [0.55, 0.6, 0.65])
    assert "alter vfqp dc = 0.475000" in deck.split("* Phase 1")[0]
    assert deck.count("\nop\n") == leeson.PHASES * (2 * 3 + 2)


# =========================== readers =========================================================

def write_sweep(path, header="frequency z_re z_im"):
    frequency = np.linspace(1.8e9, 3.2e9, 50)
    rows = np.column_stack([frequency, np.full(50, 400.0), np.zeros(50)])
    with open(path, "w") as handle:
        handle.write(f" {header}\n")
        np.savetxt(handle, rows)
    return path


def test_sweep_reader(tmp_path):
    frequency, impedance = leeson.read_sweep(write_sweep(tmp_path / "tank_ac.dat"))
    assert len(frequency) == 50 and impedance[0] == 400


@pytest.mark.parametrize("header", ["frequency z_im z_re", "time z_re z_im"])
def test_sweep_with_other_columns_is_refused(tmp_path, header):
    with pytest.raises(MeasureError):
        leeson.read_sweep(write_sweep(tmp_path / "tank_ac.dat", header))


def test_missing_and_garbled_sweep(tmp_path):
    with pytest.raises(MeasureError):
        leeson.read_sweep(tmp_path / "none.dat")
    path = write_sweep(tmp_path / "tank_ac.dat")
    path.write_text(path.read_text() + "1e9 oops 0\n")
    with pytest.raises(MeasureError):
        leeson.read_sweep(path)


def write_noise(path, inside, outside, frequency=F0):
    total = math.sqrt(inside ** 2 + outside ** 2)
    path.write_text(f"frequency = {frequency:.10e}\n"
                    f"inoise_spectrum = 1.0\n"
                    f"onoise_spectrum = {total:.10e}\n"
                    f"onoise.m.xdut.xcore.m1.msky130_fd_pr__nfet_01v8_lvt = {inside:.10e}\n"
                    f"onoise_rsense = {outside:.10e}\n")


def test_active_density_takes_the_macro_enabled_less_disabled(tmp_path):
    write_noise(tmp_path / "noise_0_on.txt", 3e-11, 1e-9)
    write_noise(tmp_path / "noise_0_off.txt", 1e-11, 1e-9)
    active, passive = leeson.active_density(str(tmp_path), 0, F0)
    assert active == pytest.approx(9e-22 - 1e-22, rel=1e-6)
    assert passive == pytest.approx(1e-22, rel=1e-6)


def test_noise_at_another_frequency_is_refused(tmp_path):
    write_noise(tmp_path / "noise_0_on.txt", 3e-11, 1e-9, frequency=1e6)
    write_noise(tmp_path / "noise_0_off.txt", 1e-11, 1e-9)
    with pytest.raises(MeasureError):
        leeson.active_density(str(tmp_path), 0, F0)


def test_missing_noise_run(tmp_path):
    write_noise(tmp_path / "noise_0_on.txt", 3e-11, 1e-9)
    with pytest.raises(MeasureError):
        leeson.active_density(str(tmp_path), 0, F0)


def write_transient(path, vpp, frequency, common=0.6, tail=1.3, supply=2.2e-3):
    time = sampled(12e-9, step=1 / (frequency * 64))
    i_signal = 0.5 * vpp * np.sin(2 * np.pi * frequency * time)
    q_signal = 0.5 * vpp * np.sin(2 * np.pi * frequency * time - np.pi / 2)
    columns = {"v(xdut.tip)": common + 0.5 * i_signal, "v(xdut.tin)": common - 0.5 * i_signal,
               "v(xdut.tqp)": common + 0.5 * q_signal, "v(xdut.tqn)": common - 0.5 * q_signal,
               "v(fm_cm)": common, "v(xdut.xcore.xci_tl)": tail, "i(v.xdut.vcore)": supply}
    write_wrdata(path, time, columns)


def test_transients_average_the_two_slope_runs(tmp_path):
    write_transient(tmp_path / "fm_lo.dat", 1.0, 2.30e9, supply=2.0e-3)
    write_transient(tmp_path / "fm_hi.dat", 1.2, 2.34e9, supply=2.4e-3)
    runs = leeson.Transients(str(tmp_path), 2e-9)
    assert runs.vpp == pytest.approx(1.1, rel=2e-3)
    assert runs.f0 == pytest.approx(2.32e9, rel=1e-4)
    assert runs.core_a == pytest.approx(2.2e-3, rel=1e-6)
    assert runs.v_common == pytest.approx(0.6) and runs.v_tail == pytest.approx(1.3)


def test_transient_without_the_core_supply_is_refused(tmp_path):
    write_transient(tmp_path / "fm_lo.dat", 1.0, 2.30e9)
    write_transient(tmp_path / "fm_hi.dat", 1.2, 2.34e9)
    path = tmp_path / "fm_hi.dat"
    path.write_text(path.read_text().replace("i(v.xdut.vcore)", "i(v.xdut.vother)", 1))
    with pytest.raises(MeasureError):
        leeson.Transients(str(tmp_path), 2e-9)


# =========================== figures =========================================================

def point(vc, pn, error, total):
    return SimpleNamespace(vc=vc, leeson_dbc_hz=pn, swing_error=error, total_dbc_hz=total,
                           noise_factor=10.0, quad=SimpleNamespace(sigma=0.4))


def figure_values(points):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in leeson.figures(points)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_across_tuning_in_either_order(order):
    points = [point(0.2, -116.0, -3.0, -114.0), point(0.9, -113.5, 20.0, -112.0),
              point(1.6, -115.0, 6.5, -113.0)][::order]
    values = figure_values(points)
    assert values["pn_dbc_hz"] == -113.5
    assert values["spread_db"] == pytest.approx(2.5)
    # The middle point's error is not judged: only the two Vc ends are
    assert values["swing_error_pct"] == pytest.approx(6.5)
    assert values["pn_total_dbc_hz"] == -112.0


@pytest.mark.parametrize("errors, worst", [((-7.0, 6.5), 7.0), ((6.5, -7.0), 7.0)])
def test_swing_error_magnitude_at_either_end(errors, worst):
    points = [point(0.2, -116.0, errors[0], -114.0), point(1.6, -115.0, errors[1], -113.0)]
    assert figure_values(points)["swing_error_pct"] == pytest.approx(worst)


def test_figures_need_both_ends():
    with pytest.raises(MeasureError):
        leeson.figures([point(0.2, -116.0, 1.0, -114.0)])


def write_forced_grid(folder, balanced_up_to):
    """Cores whose in-phase fundamental gives R_p I_1 = 1.1 V at every amplitude, and whose
    common-mode current crosses zero at 0.625 V up to the given amplitude"""
    amplitudes, commons = leeson.describing_grid(2.0, 0.6)
    theta = leeson.phase_points()
    lines = []
    for j, amplitude in enumerate(amplitudes):
        for c, level in enumerate(commons):
            differential = 1.1 / 450 * np.cos(theta)
            common = (0.625 - level) if j <= balanced_up_to else 1.0 + level
            for k in range(leeson.PHASES):
                lines.append(f"d_{j}_{c}_{k}_on = {differential[k]:.9e}")
                lines.append(f"s_{j}_{c}_{k}_on = {common:.9e}")
        for k in range(leeson.PHASES):
            lines.append(f"d_{j}_0_{k}_off = 0")
            lines.append(f"s_{j}_0_{k}_off = 0")
    (folder / "forced_op.txt").write_text("\n".join(lines) + "\n")
    return amplitudes


def test_describing_function_finds_the_swing(tmp_path):
    # Grid peaks 0.6 to 1.4 V; R_p I_1 = 1.1 V crosses V at 1.1 V, so 2.2 Vpp at 0.625 V
    write_forced_grid(tmp_path, balanced_up_to=4)
    vpp, common = leeson.describing_function(str(tmp_path), 450, 2.0, 0.6)
    assert vpp == pytest.approx(2.2, rel=1e-6)
    assert common == pytest.approx(0.625, abs=1e-9)


def test_describing_function_stops_where_the_balance_is_lost(tmp_path):
    # No balance above 1.2 V peak: the swing still lies on the balanced part of the grid
    write_forced_grid(tmp_path, balanced_up_to=3)
    assert leeson.describing_function(str(tmp_path), 450, 2.0, 0.6)[0] == pytest.approx(2.2, rel=1e-6)
    # No balance above 0.8 V: the crossing is never reached, which must fail
    write_forced_grid(tmp_path, balanced_up_to=1)
    with pytest.raises(leeson.ModelError):
        leeson.describing_function(str(tmp_path), 450, 2.0, 0.6)
