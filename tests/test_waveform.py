# ---------------------------------------------------------------------------
# test_waveform.py  Measurement functions on signals with known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from conftest import F0, sampled, stress_nets, tone, write_wrdata

import waveform
from waveform import MeasureError


# ---------------------------------------------------------------------------
# Reading records
# ---------------------------------------------------------------------------

def test_names_match_in_both_forms_and_any_case(tmp_path):
    time = sampled(1e-9)
    path = write_wrdata(tmp_path / "a.dat", time, {"v(XDUT.XCORE.TIP)": 1.0, "xdut.xcore.Tin": 2.0})
    record = waveform.read_record(path)
    assert record.column("xdut.xcore.tip")[0] == 1.0
    assert record.column("V(xdut.xcore.TIP)")[0] == 1.0
    assert record.column("v(xdut.xcore.tin)")[-1] == 2.0
    assert record.difference("xdut.xcore.tin", "xdut.xcore.tip")[3] == 1.0
    assert np.allclose(record.time, time)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        waveform.read_record(tmp_path / "none.dat")


def test_missing_column_fails(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", sampled(1e-9), {"v(tip)": 1.0})
    with pytest.raises(MeasureError, match="no column for tin"):
        waveform.read_record(path).column("tin")


def test_text_in_a_row_fails_with_its_line(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", sampled(1e-9), {"v(tip)": 1.0})
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("1.00000000e+00", "garbage")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"a\.dat:6: not a number"):
        waveform.read_record(path)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "0 data rows"),
    (lambda lines: lines[:2], "1 data rows"),
    (lambda lines: [lines[0]] + [lines[1] + " 3.0"] + lines[2:], "3 values where the header names 2"),
    (lambda lines: lines[:4] + [lines[4].replace("1.00000000e+00", "nan")] + lines[5:], "not finite"),
    (lambda lines: ["v(tip) time"] + lines[1:], "header must start with time"),
    (lambda lines: [], "header must start with time"),
    (lambda lines: lines[:3] + [lines[1]] + lines[3:], "time steps back"),
])
def test_garbled_records_fail(tmp_path, edit, message):
    path = write_wrdata(tmp_path / "a.dat", sampled(1e-9), {"v(tip)": 1.0})
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        waveform.read_record(path)


def test_repeated_time_points_are_dropped(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", sampled(1e-9), {"v(tip)": 1.0})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + [lines[3]] + lines[4:]) + "\n")
    record = waveform.read_record(path)
    assert len(record.time) == len(lines) - 1
    assert np.all(np.diff(record.time) > 0)


# ---------------------------------------------------------------------------
# Crossings and frequency
# ---------------------------------------------------------------------------

def test_rising_crossings_land_on_rising_edges():
    time = sampled(5 / F0)
    crossings = waveform.rising_crossings(time, tone(time, 1.0, degrees=-30.0))
    expected = (np.arange(5) + 30 / 360) / F0
    assert np.allclose(crossings, expected, atol=2e-3 / F0)


@pytest.mark.parametrize("frequency", [2.4e9, 2.25e9, 2.68e9])
def test_frequency_of_a_sine(frequency):
    time = sampled(20e-9, jitter=0.3)
    signal = tone(time, 0.6, frequency, degrees=17.0)
    measured = waveform.frequency(time, signal, waveform.fraction_time(time, 0.5))
    assert measured == pytest.approx(frequency, rel=1e-4)


def test_frequency_ignores_an_offset_smaller_than_the_swing():
    time = sampled(20e-9)
    measured = waveform.frequency(time, tone(time, 0.6, offset=0.2), 10e-9)
    assert measured == pytest.approx(F0, rel=1e-4)


def test_frequency_over_a_window_only():
    time = sampled(40e-9)
    signal = np.where(time < 20e-9, tone(time, 1.0, 2.0e9), tone(time, 1.0, 2.5e9))
    assert waveform.frequency(time, signal, 5e-9, 15e-9) == pytest.approx(2.0e9, rel=1e-4)
    assert waveform.frequency(time, signal, 25e-9, 35e-9) == pytest.approx(2.5e9, rel=1e-4)


@pytest.mark.parametrize("signal, message", [
    (lambda time: np.zeros_like(time), "0 whole cycles"),
    (lambda time: tone(time, 0.1, offset=0.3), "0 whole cycles"),
    (lambda time: np.where(time > 19e-9, tone(time, 1.0), -1.0), "whole cycles"),
])
def test_no_oscillation_fails(signal, message):
    time = sampled(20e-9)
    with pytest.raises(MeasureError, match=message):
        waveform.frequency(time, signal(time), 10e-9)


def test_coarse_record_fails():
    time = sampled(20e-9, step=1 / (F0 * 6))
    with pytest.raises(MeasureError, match="time points a cycle"):
        waveform.frequency(time, tone(time, 1.0), 10e-9)


def test_irregular_crossings_fail():
    time = sampled(20e-9)
    signal = tone(time, 1.0) + tone(time, 0.9, 3 * F0, degrees=90.0)
    with pytest.raises(MeasureError, match="not a steady oscillation"):
        waveform.frequency(time, signal, 10e-9)


# ---------------------------------------------------------------------------
# Swing
# ---------------------------------------------------------------------------

def test_swing_of_a_sine_on_a_coarse_uneven_grid():
    time = sampled(20e-9, step=1 / (F0 * 12), jitter=0.3)
    measured = waveform.swing(time, tone(time, 0.6, degrees=40.0, offset=0.05), 10e-9)
    assert measured == pytest.approx(1.2, rel=5e-3)


def test_swing_uses_the_second_half_only():
    time = sampled(20e-9)
    amplitude = np.where(time < 10e-9, 0.2, 0.6)
    measured = waveform.swing(time, amplitude * np.sin(2 * np.pi * F0 * time), 10e-9)
    assert measured == pytest.approx(1.2, rel=1e-3)


def test_swing_of_a_flat_line_fails():
    time = sampled(20e-9)
    with pytest.raises(MeasureError):
        waveform.swing(time, np.full_like(time, 0.4), 10e-9)


# ---------------------------------------------------------------------------
# Quadrature error
# ---------------------------------------------------------------------------

def test_wrap_degrees():
    assert waveform.wrap_degrees(-180.0) == 180.0
    assert waveform.wrap_degrees(180.0) == 180.0
    assert waveform.wrap_degrees(181.0) == pytest.approx(-179.0)
    assert waveform.wrap_degrees(-270.0) == pytest.approx(90.0)
    assert waveform.wrap_degrees(3.0) == pytest.approx(3.0)


@pytest.mark.parametrize("lead, error", [
    (90.0, 0.0),      # I leads Q by 90 degrees
    (93.0, 3.0),      # Q lags by 93 degrees
    (87.0, -3.0),     # Q lags by 87 degrees
    (-90.0, 180.0),   # Q leads I: the wrong sequence
    (-93.0, 177.0),
    (-87.0, -177.0),
])
def test_quadrature_error_sign_and_wrap(lead, error):
    time = sampled(20e-9, jitter=0.3)
    i_signal = tone(time, 0.6, degrees=25.0)
    q_signal = tone(time, 0.6, degrees=25.0 - lead)
    measured = waveform.quadrature_error(time, i_signal, q_signal, 15e-9)
    assert -180.0 < measured <= 180.0
    assert abs(waveform.wrap_degrees(measured - error)) < 0.02
    if abs(error) < 170.0:
        assert measured == pytest.approx(error, abs=0.02)


def test_quadrature_error_ignores_offset_and_amplitude():
    time = sampled(20e-9, step=1 / (F0 * 12))
    i_signal = tone(time, 0.6, offset=0.1)
    q_signal = tone(time, 0.3, degrees=-93.0, offset=-0.05)
    assert waveform.quadrature_error(time, i_signal, q_signal, 15e-9) == pytest.approx(3.0, abs=0.05)


def test_quadrature_error_uses_the_window_only():
    time = sampled(20e-9)
    i_signal = tone(time, 0.6)
    q_signal = np.where(time < 14e-9, tone(time, 0.6, degrees=90.0), tone(time, 0.6, degrees=-92.0))
    assert waveform.quadrature_error(time, i_signal, q_signal, 15e-9) == pytest.approx(2.0, abs=0.02)


def test_quadrature_error_needs_both_signals():
    time = sampled(20e-9)
    with pytest.raises(MeasureError, match="Q"):
        waveform.quadrature_error(time, tone(time, 0.6), np.zeros_like(time), 15e-9)
    with pytest.raises(MeasureError, match="not one frequency"):
        waveform.quadrature_error(time, tone(time, 0.6), tone(time, 0.6, 1.5 * F0), 15e-9)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def logistic(time, enable, initial, final, growth):
    """Envelope that grows as exp(t/growth) from initial and levels off at final."""
    ratio = final / initial - 1
    after = np.maximum(time - enable, 0.0)
    return final / (1 + ratio * np.exp(-after / growth))


def test_t90_of_a_logistic_envelope():
    enable, initial, final, growth = 5e-9, 1e-3, 0.6, 2e-9
    time = sampled(50e-9, jitter=0.3)
    signal = logistic(time, enable, initial, final, growth) * np.sin(2 * np.pi * F0 * time)
    expected = growth * np.log(9 * (final / initial - 1))
    measured = waveform.startup_time(time, signal, enable)
    assert measured == pytest.approx(expected, abs=0.03e-9)
    assert 17.0e-9 < measured < 17.4e-9


def test_t90_halving_the_seed_adds_ln2_growth_times():
    enable, final, growth = 5e-9, 0.6, 2e-9
    time = sampled(50e-9)
    carrier = np.sin(2 * np.pi * F0 * time)
    full = waveform.startup_time(time, logistic(time, enable, 1e-3, final, growth) * carrier, enable)
    half = waveform.startup_time(time, logistic(time, enable, 0.5e-3, final, growth) * carrier, enable)
    assert half - full == pytest.approx(growth * np.log(2), rel=0.02)


def test_t90_waits_until_the_envelope_stays_up():
    # Envelope rises past 90% at 10 ns, sags to 80% at 15 ns and crosses 90%
    # for good at 17.5 ns on its way to 100% at 20 ns.
    time = sampled(40e-9)
    amplitude = np.interp(time, [0, 10e-9, 12.5e-9, 15e-9, 20e-9], [0.01, 0.9, 0.95, 0.8, 1.0])
    signal = amplitude * np.sin(2 * np.pi * F0 * time)
    assert waveform.startup_time(time, signal, 0.0) == pytest.approx(17.5e-9, abs=0.02e-9)


def test_t90_is_measured_from_the_enable_edge():
    time = sampled(40e-9)
    amplitude = np.interp(time, [0, 4e-9, 14e-9, 40e-9], [0.01, 0.01, 1.0, 1.0])
    signal = amplitude * np.sin(2 * np.pi * F0 * time)
    expected = 4e-9 + 0.89 / 0.99 * 10e-9
    assert waveform.startup_time(time, signal, 0.0) == pytest.approx(expected, abs=0.02e-9)
    assert waveform.startup_time(time, signal, 4e-9) == pytest.approx(expected - 4e-9, abs=0.02e-9)


def test_t90_unresolved_or_unsettled_fails():
    time = sampled(40e-9)
    carrier = np.sin(2 * np.pi * F0 * time)
    with pytest.raises(MeasureError, match="first cycle"):
        waveform.startup_time(time, 0.6 * carrier, 0.0)
    falling = np.interp(time, [0, 38e-9, 40e-9], [1.0, 1.0, 0.5])
    with pytest.raises(MeasureError, match="ends below"):
        waveform.startup_time(time, falling * carrier, 0.0)
    with pytest.raises(MeasureError, match="whole cycles"):
        waveform.startup_time(time, np.zeros_like(time), 0.0)


# ---------------------------------------------------------------------------
# Counter bits
# ---------------------------------------------------------------------------

def test_count_reads_bits_at_the_end(tmp_path):
    time = sampled(1e-9)
    value = 0b1011_0000_0000_0001_0011
    columns = {}
    for k in range(20):
        final = 1.8 if value >> k & 1 else 0.0
        columns[f"v(cnt{k})"] = np.where(time < 0.5e-9, 1.8 - final, final)
    record = waveform.read_record(write_wrdata(tmp_path / "c.dat", time, columns))
    assert waveform.read_count(record) == value

    del columns["v(cnt7)"]
    record = waveform.read_record(write_wrdata(tmp_path / "c.dat", time, columns))
    with pytest.raises(MeasureError, match="no column for cnt7"):
        waveform.read_count(record)


def test_logic_threshold_is_half_a_volt(tmp_path):
    time = sampled(1e-9)
    record = waveform.read_record(write_wrdata(tmp_path / "c.dat", time, {"a": 0.55, "b": 0.45}))
    assert waveform.logic_high(record, "a")
    assert not waveform.logic_high(record, "b")


# ---------------------------------------------------------------------------
# Netlist and stress
# ---------------------------------------------------------------------------

def test_netlist_hierarchy_and_terminals(stress_case):
    netlist = waveform.read_netlist(stress_case)
    devices = {device.path: device for device in waveform.kit_devices(netlist, "xdut")}
    assert sorted(devices) == ["xdut.xhalf.xc1", "xdut.xhalf.xm2", "xdut.xhalf.xr1", "xdut.xm1"]
    assert devices["xdut.xm1"].terminals == {"d": "tip", "g": "tin", "s": "0", "b": "0"}
    assert devices["xdut.xhalf.xm2"].terminals == {
        "d": "xdut.xhalf.mid", "g": "tin", "s": "xdut.xhalf.tail", "b": "0"}
    assert devices["xdut.xhalf.xr1"].terminals == {"r0": "vdd", "r1": "tip", "b": "0"}
    assert devices["xdut.xhalf.xc1"].terminals == {"c0": "xdut.xhalf.mid", "c1": "tip"}
    assert [d.path for d in waveform.kit_devices(netlist, "xdut.xhalf")] == \
        ["xdut.xhalf.xm2", "xdut.xhalf.xr1", "xdut.xhalf.xc1"]


def test_stress_finds_the_worst_pair_inside_a_subcircuit(stress_case):
    time = sampled(5e-9)
    record = waveform.read_record(write_wrdata(stress_case / "osc.dat", time, stress_nets(time)))
    devices = waveform.kit_devices(waveform.read_netlist(stress_case), "xdut")
    stress = waveform.device_stress(record, devices)
    assert stress.value == pytest.approx(2.1, abs=1e-3)
    assert stress.device.path == "xdut.xhalf.xm2"
    assert stress.pair == ("d", "b")
    assert np.sin(2 * np.pi * F0 * stress.time) == pytest.approx(1.0, abs=1e-3)


def test_stress_with_the_drain_swing_lowered_moves_to_the_resistor(stress_case):
    time = sampled(5e-9)
    nets = stress_nets(time)
    nets["v(XDUT.XHALF.MID)"] = 1.0 + 0.5 * np.sin(2 * np.pi * F0 * time)
    record = waveform.read_record(write_wrdata(stress_case / "osc.dat", time, nets))
    stress = waveform.device_stress(record, waveform.kit_devices(waveform.read_netlist(stress_case), "xdut"))
    assert stress.value == pytest.approx(1.8, abs=1e-9)
    assert (stress.device.path, stress.pair) == ("xdut.xhalf.xr1", ("r0", "b"))


def test_stress_with_an_unsaved_net_fails(stress_case):
    time = sampled(5e-9)
    nets = stress_nets(time)
    del nets["xdut.xhalf.tail"]
    record = waveform.read_record(write_wrdata(stress_case / "osc.dat", time, nets))
    devices = waveform.kit_devices(waveform.read_netlist(stress_case), "xdut")
    with pytest.raises(MeasureError, match=r"xdut\.xhalf\.tail \(terminal s of xdut\.xhalf\.xm2\)"):
        waveform.device_stress(record, devices)


@pytest.mark.parametrize("old, new, message", [
    ("xhalf vdd vss tin tip cadiq_half", "xhalf vdd vss tin tip cadiq_other", "cadiq_other is not defined"),
    ("xhalf vdd vss tin tip cadiq_half", "xhalf vdd vss tin cadiq_half", "3 nodes on cadiq_half"),
    ("sky130_fd_pr__nfet_01v8 W=2", "sky130_fd_pr__nfet_g5v0d10v5 W=2", "not a known 1.8 V device"),
    (".ENDS cadiq_pair", "", "has no .ends"),
])
def test_broken_netlists_fail(stress_case, old, new, message):
    cells = stress_case / "cells.spice"
    assert old in cells.read_text()
    cells.write_text(cells.read_text().replace(old, new))
    with pytest.raises(MeasureError, match=message):
        waveform.kit_devices(waveform.read_netlist(stress_case), "xdut")


def test_missing_cells_or_prefix_fails(stress_case):
    with pytest.raises(MeasureError, match="no kit device under xbuf"):
        waveform.kit_devices(waveform.read_netlist(stress_case), "xbuf")
    (stress_case / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice"):
        waveform.read_netlist(stress_case)
