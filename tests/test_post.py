# ---------------------------------------------------------------------------
# test_post.py  Bench figures from synthetic run folders
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import F0, ROOT, differential, sampled, stress_nets, tanks, tone, write_wrdata

import post
import waveform


def run(folder, *arguments):
    return post.main([*arguments, "--dir", str(folder)])


def figures(text):
    values = {}
    for line in text.splitlines():
        if line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def measured(capsys, folder, *arguments):
    code = run(folder, *arguments)
    output = capsys.readouterr()
    assert code == 0, output.err
    assert output.err == ""
    return figures(output.out), output.out


def refused(capsys, folder, *arguments, message):
    code = run(folder, *arguments)
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    assert message in output.err
    return output.err


def oscillation(path, time, i_amplitude=1.0, q_amplitude=1.0, frequency=F0, q_lag=90.0, **more):
    i_signal = tone(time, i_amplitude, frequency)
    q_signal = tone(time, q_amplitude, frequency, degrees=-q_lag)
    return write_wrdata(path, time, {**tanks(time, i_signal, q_signal), **more})


# ---------------------------------------------------------------------------
# tune
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("f_lo, f_hi", [(2.30e9, 2.60e9), (2.60e9, 2.30e9)])
def test_tune_both_orders(tmp_path, capsys, f_lo, f_hi):
    time = sampled(20e-9, jitter=0.3)
    oscillation(tmp_path / "tune_lo.dat", time, frequency=f_lo)
    oscillation(tmp_path / "tune_hi.dat", time, frequency=f_hi)
    values, _ = measured(capsys, tmp_path, "tune")
    assert values["f_vc_lo_ghz"] == pytest.approx(f_lo / 1e9, rel=1e-4)
    assert values["f_vc_hi_ghz"] == pytest.approx(f_hi / 1e9, rel=1e-4)
    assert values["f_low_ghz"] == pytest.approx(2.30, rel=1e-4)
    assert values["f_high_ghz"] == pytest.approx(2.60, rel=1e-4)


def test_tune_missing_file_or_column_fails(tmp_path, capsys):
    time = sampled(20e-9)
    oscillation(tmp_path / "tune_lo.dat", time)
    refused(capsys, tmp_path, "tune", message="tune_hi.dat: cannot read")

    signal = tone(time, 1.0)
    write_wrdata(tmp_path / "tune_hi.dat", time, {"v(tip)": 0.9 + signal, "v(tqp)": 0.9})
    refused(capsys, tmp_path, "tune", message="no column for tin")


def test_tune_flat_line_fails(tmp_path, capsys):
    time = sampled(20e-9)
    oscillation(tmp_path / "tune_lo.dat", time)
    oscillation(tmp_path / "tune_hi.dat", time, i_amplitude=0.0)
    refused(capsys, tmp_path, "tune", message="whole cycles")


# ---------------------------------------------------------------------------
# osc
# ---------------------------------------------------------------------------

def osc_record(folder, i_amplitude, q_amplitude, drop=None):
    time = sampled(10e-9)
    nets = {name: value for name, value in stress_nets(time).items() if "(TI" not in name}
    nets.pop(drop, None)
    return oscillation(folder / "osc.dat", time, i_amplitude, q_amplitude, **nets)


@pytest.mark.parametrize("i_amplitude, q_amplitude", [(0.5, 0.7), (0.7, 0.5)])
def test_osc_swing_both_orders_and_stress(stress_case, capsys, i_amplitude, q_amplitude):
    osc_record(stress_case, i_amplitude, q_amplitude)
    values, text = measured(capsys, stress_case, "osc")
    assert values["swing_i_vpp"] == pytest.approx(2 * i_amplitude, rel=2e-3)
    assert values["swing_q_vpp"] == pytest.approx(2 * q_amplitude, rel=2e-3)
    assert values["swing_vpp"] == pytest.approx(1.0, rel=2e-3)
    assert values["stress_v"] == pytest.approx(2.1, abs=1e-3)
    assert values["f_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert "# stress_v set by xdut.xhalf.xm2 (sky130_fd_pr__nfet_01v8_lvt) d-b" in text


def gate_record(folder, offsets, bias=(0.8, 1.1)):
    """Two gates swinging 0.25 V about their bias plus an offset, and their bias file"""
    time = sampled(10e-9)
    nets = {name: value for name, value in stress_nets(time).items() if "(TI" not in name}
    gates = {f"v(xdut.xcore.g{k})": tone(time, 0.25, degrees=30.0, offset=volts + offset)
             for k, (volts, offset) in enumerate(zip(bias, offsets))}
    oscillation(folder / "osc.dat", time, 0.5, 0.5, **nets, **gates)
    lines = ["* operating point"] + [f"xdut.xcore.g{k} = {volts}" for k, volts in enumerate(bias)]
    (folder / "gate_bias.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("offsets, net", [((3e-3, -2e-3), "g0"), ((-2e-3, 3e-3), "g1")])
def test_osc_gate_offset_both_orders(stress_case, capsys, offsets, net):
    gate_record(stress_case, offsets)
    values, text = measured(capsys, stress_case, "osc", "--gate-bias", "gate_bias.txt")
    assert values["gate_offset_mv"] == pytest.approx(3.0, abs=0.05)
    assert f"# gate_offset_mv set by xdut.xcore.{net}" in text


def test_osc_gate_offset_ignores_a_part_cycle(stress_case, capsys):
    gate_record(stress_case, (0.0, 0.0))
    values, _ = measured(capsys, stress_case, "osc", "--gate-bias", "gate_bias.txt")
    assert values["gate_offset_mv"] < 0.05


def test_osc_gate_offset_in_volts_would_read_1000_times_low(stress_case, capsys):
    gate_record(stress_case, (2e-3, 0.0))
    values, _ = measured(capsys, stress_case, "osc", "--gate-bias", "gate_bias.txt")
    assert values["gate_offset_mv"] > 1.0


def test_osc_gate_offset_needs_its_bias_file(stress_case, capsys):
    osc_record(stress_case, 0.5, 0.5)
    refused(capsys, stress_case, "osc", "--gate-bias", "gate_bias.txt", message="gate_bias.txt: cannot read")


def test_osc_garbled_bias_line_fails(stress_case, capsys):
    gate_record(stress_case, (0.0, 0.0))
    with open(stress_case / "gate_bias.txt", "a") as handle:
        handle.write("xdut.xcore.g2 = 0.8x\n")
    refused(capsys, stress_case, "osc", "--gate-bias", "gate_bias.txt", message="not a 'net = volts' line")


def test_osc_bias_of_an_unsaved_gate_fails(stress_case, capsys):
    gate_record(stress_case, (0.0, 0.0))
    with open(stress_case / "gate_bias.txt", "a") as handle:
        handle.write("xdut.xcore.g9 = 0.8\n")
    refused(capsys, stress_case, "osc", "--gate-bias", "gate_bias.txt", message="no column for xdut.xcore.g9")


def test_osc_unsaved_net_fails(stress_case, capsys):
    osc_record(stress_case, 0.5, 0.5, drop="xdut.xhalf.tail")
    refused(capsys, stress_case, "osc", message="net xdut.xhalf.tail (terminal s of xdut.xhalf.xm2)")


def test_osc_top_prefix_selects_the_macro(stress_case, capsys):
    osc_record(stress_case, 0.5, 0.5)
    refused(capsys, stress_case, "osc", "--top", "xload.x1", message="no kit device under xload.x1")
    values, text = measured(capsys, stress_case, "osc", "--top", "xload")
    assert values["stress_v"] == pytest.approx(3.0)
    assert "xload (sky130_fd_pr__pfet_01v8) d-s" in text


# ---------------------------------------------------------------------------
# quad and lo
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("q_lag, error", [(93.0, 3.0), (87.0, -3.0), (-90.0, 180.0)])
def test_quad_error(tmp_path, capsys, q_lag, error):
    oscillation(tmp_path / "quad.dat", sampled(20e-9, jitter=0.3), q_lag=q_lag)
    values, _ = measured(capsys, tmp_path, "quad")
    assert -180.0 < values["error_deg"] <= 180.0
    assert abs(waveform.wrap_degrees(values["error_deg"] - error)) < 0.02
    assert values["f_ghz"] == pytest.approx(2.4, rel=1e-4)


def test_quad_garbled_row_fails(tmp_path, capsys):
    path = oscillation(tmp_path / "quad.dat", sampled(20e-9))
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[2] = "0.9V"
    lines[100] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    refused(capsys, tmp_path, "quad", message="quad.dat:101: not a number")


def test_lo_figures(tmp_path, capsys):
    time = sampled(20e-9, jitter=0.3)
    columns = {}
    columns.update(differential("v(xdut.loip)", "v(xdut.loin)", tone(time, 0.35)))
    columns.update(differential("loqp", "loqn", tone(time, 0.3, degrees=-88.0)))
    write_wrdata(tmp_path / "lo.dat", time, columns)
    refused(capsys, tmp_path, "lo", message="no column for loip")

    columns = {name.replace("xdut.", ""): value for name, value in columns.items()}
    write_wrdata(tmp_path / "lo.dat", time, columns)
    values, _ = measured(capsys, tmp_path, "lo")
    assert values["error_deg"] == pytest.approx(-2.0, abs=0.02)
    assert values["swing_i_vpp"] == pytest.approx(0.70, rel=2e-3)
    assert values["swing_q_vpp"] == pytest.approx(0.60, rel=2e-3)
    assert values["f_ghz"] == pytest.approx(2.4, rel=1e-4)


# ---------------------------------------------------------------------------
# startup
# ---------------------------------------------------------------------------

ENABLE = 5e-9


def growing(time, growth, initial=1e-3, final=0.6):
    ratio = final / initial - 1
    after = np.maximum(time - ENABLE, 0.0)
    return final / (1 + ratio * np.exp(-after / growth))


def t90_expected(growth, initial=1e-3, final=0.6):
    return growth * np.log(9 * (final / initial - 1))


@pytest.mark.parametrize("i_growth, q_growth", [(2.5e-9, 2.0e-9), (2.0e-9, 2.5e-9)])
def test_startup_slower_tank_both_orders(tmp_path, capsys, i_growth, q_growth):
    time = sampled(60e-9, jitter=0.3)
    phase = 2 * np.pi * F0 * time
    i_signal = growing(time, i_growth) * np.sin(phase)
    q_signal = growing(time, q_growth) * np.sin(phase - np.pi / 2)
    write_wrdata(tmp_path / "startup.dat", time, tanks(time, i_signal, q_signal))
    values, _ = measured(capsys, tmp_path, "startup", "--enable-ns", "5")
    assert values["t90_i_ns"] == pytest.approx(1e9 * t90_expected(i_growth), abs=0.03)
    assert values["t90_q_ns"] == pytest.approx(1e9 * t90_expected(q_growth), abs=0.03)
    assert values["t90_ns"] == pytest.approx(1e9 * t90_expected(2.5e-9), abs=0.03)
    assert values["error_deg"] == pytest.approx(0.0, abs=0.02)


def test_startup_needs_the_enable_edge_and_both_tanks(tmp_path, capsys):
    time = sampled(60e-9)
    phase = 2 * np.pi * F0 * time
    i_signal = growing(time, 2e-9) * np.sin(phase)
    write_wrdata(tmp_path / "startup.dat", time, tanks(time, i_signal, 0.0 * time))
    refused(capsys, tmp_path, "startup", message="startup needs --enable-ns")
    refused(capsys, tmp_path, "startup", "--enable-ns", "70", message="outside the record")
    refused(capsys, tmp_path, "startup", "--enable-ns", "5", message="tqp - tqn: 0 whole cycles")


# ---------------------------------------------------------------------------
# count
# ---------------------------------------------------------------------------

def count_record(path, value, done=1.8, frequency=F0, nets=None):
    time = sampled(160e-9)
    columns = {"vdd": 1.8}
    columns.update(differential("tip", "tin", tone(time, 0.6, frequency)))
    if nets is not None:
        columns.update(nets(time))
    columns["win"] = np.where((time > 20e-9) & (time < 148e-9), 1.8, 0.0)
    columns["done"] = np.where(time > 150e-9, done, 0.0)
    for k in range(20):
        columns[f"v(cnt{k})"] = np.where(time > 150e-9, 1.8 * (value >> k & 1), 0.0)
    return write_wrdata(path, time, columns)


@pytest.mark.parametrize("value, frequency", [(19, 2.4e9), (20, 2.52e9), (0b1000_0000_0000_0001_0011, 2.4e9)])
def test_count_figures(tmp_path, capsys, value, frequency):
    count_record(tmp_path / "count.dat", value, frequency=frequency)
    values, _ = measured(capsys, tmp_path, "count", "--window-ns", "20,128")
    expected = frequency * 128e-9 / 16
    assert values["count"] == value
    assert values["expected"] == pytest.approx(expected, abs=1e-3)
    assert values["error_counts"] == pytest.approx(value - expected, abs=1e-3)
    assert values["f_ghz"] == pytest.approx(frequency / 1e9, rel=1e-5)


def macro_nets(time, drop=None):
    nets = {name: value for name, value in stress_nets(time).items() if "(TI" not in name}
    nets.pop(drop, None)
    return nets


def test_count_stress_on_the_named_devices_only(stress_case, capsys):
    count_record(stress_case / "count.dat", 19, nets=macro_nets)
    values, text = measured(capsys, stress_case, "count", "--window-ns", "20,128")
    assert "stress_v" not in values

    values, text = measured(capsys, stress_case, "count", "--window-ns", "20,128", "--stress-top", "xdut")
    assert values["count"] == 19
    assert values["stress_v"] == pytest.approx(2.1, abs=1e-3)
    assert "# stress_v set by xdut.xhalf.xm2 (sky130_fd_pr__nfet_01v8_lvt) d-b" in text

    values, text = measured(capsys, stress_case, "count", "--window-ns", "20,128", "--stress-top", "xload")
    assert values["stress_v"] == pytest.approx(3.0)


def test_count_stress_refuses_an_unsaved_net_or_an_empty_prefix(stress_case, capsys):
    count_record(stress_case / "count.dat", 19, nets=lambda time: macro_nets(time, drop="xdut.xhalf.tail"))
    refused(capsys, stress_case, "count", "--window-ns", "20,128", "--stress-top", "xdut",
            message="net xdut.xhalf.tail (terminal s of xdut.xhalf.xm2)")

    count_record(stress_case / "count.dat", 19, nets=macro_nets)
    refused(capsys, stress_case, "count", "--window-ns", "20,128", "--stress-top", "xdut.xtspc",
            message="no kit device under xdut.xtspc")


def test_stress_alone_reads_the_named_record(stress_case, capsys):
    time = sampled(10e-9)
    write_wrdata(stress_case / "chain.dat", time, {"v(tip)": 0.9, "v(tin)": 0.9, **macro_nets(time)})
    values, text = measured(capsys, stress_case, "stress", "--record", "chain.dat", "--stress-top", "xdut")
    assert values == {"stress_v": pytest.approx(2.1, abs=1e-3)}
    assert "xdut.xhalf.xm2" in text

    refused(capsys, stress_case, "stress", "--stress-top", "xdut", message="stress needs --record")
    refused(capsys, stress_case, "stress", "--record", "chain.dat", message="stress needs --record")
    refused(capsys, stress_case, "stress", "--record", "none.dat", "--stress-top", "xdut",
            message="none.dat: cannot read")


def test_count_refuses_bad_runs(tmp_path, capsys):
    count_record(tmp_path / "count.dat", 19, done=0.3)
    refused(capsys, tmp_path, "count", "--window-ns", "20,128", message="done is low")
    count_record(tmp_path / "count.dat", 19)
    refused(capsys, tmp_path, "count", message="count needs --window-ns")
    refused(capsys, tmp_path, "count", "--window-ns", "40,128", message="outside the record")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_wrong_sequence_never_prints_minus_180(tmp_path, capsys):
    oscillation(tmp_path / "quad.dat", sampled(20e-9), q_lag=-90.0 + 2e-4)
    values, text = measured(capsys, tmp_path, "quad")
    assert "error_deg = 180.000" in text


def test_command_line_uses_signoff_dir(tmp_path):
    oscillation(tmp_path / "quad.dat", sampled(20e-9), q_lag=93.0)
    command = [sys.executable, "benches/post.py", "quad"]
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "error_deg = 3.000"

    (tmp_path / "quad.dat").unlink()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "quad.dat: cannot read" in done.stderr

    environment.pop("SIGNOFF_DIR")
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_startup_tank_that_never_starts_fails_the_row_instead_of_erring(tmp_path, capsys):
    # The 1 mV kick decays on the I tank; Q starts. t90 of the I tank stands as the record's
    # length from the enable edge, a lower bound, and the quadrature error is left out.
    time = sampled(60e-9)
    phase = 2 * np.pi * F0 * time
    i_signal = 1e-3 * np.exp(-np.maximum(time - ENABLE, 0.0) / 20e-9) * np.sin(phase)
    q_signal = growing(time, 2e-9) * np.sin(phase - np.pi / 2)
    write_wrdata(tmp_path / "startup.dat", time, tanks(time, i_signal, q_signal))
    values, out = measured(capsys, tmp_path, "startup", "--enable-ns", "5")
    assert values["t90_i_ns"] == pytest.approx(1e9 * (time[-1] - ENABLE), abs=1e-3)
    assert values["t90_ns"] == values["t90_i_ns"]
    assert values["t90_q_ns"] == pytest.approx(1e9 * t90_expected(2e-9), abs=0.03)
    assert "error_deg" not in values
    assert "tip - tin has not started" in out


def test_startup_kick_that_dies_out_counts_as_not_started(tmp_path, capsys):
    # The I tank's kick decays to nothing, so no cycle is left in the last tenth of the record
    time = sampled(60e-9)
    phase = 2 * np.pi * F0 * time
    i_signal = np.where(time < 20e-9, 1e-3 * np.exp(-np.maximum(time - ENABLE, 0.0) / 5e-9), 0.0) \
        * np.sin(phase)
    q_signal = growing(time, 2e-9) * np.sin(phase - np.pi / 2)
    write_wrdata(tmp_path / "startup.dat", time, tanks(time, i_signal, q_signal))
    values, out = measured(capsys, tmp_path, "startup", "--enable-ns", "5")
    assert values["t90_i_ns"] == pytest.approx(1e9 * (time[-1] - ENABLE), abs=1e-3)
    assert "tip - tin has not started: envelope 0.00 mV" in out
