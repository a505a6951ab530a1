# ---------------------------------------------------------------------------
# test_tuning_port.py  Tuning-port figures from synthetic AC and tone runs
# ---------------------------------------------------------------------------

import math
import tomllib

import numpy as np
import pytest
from conftest import ROOT, sampled, write_wrdata
from test_fm import write_runs

import fm
import tuning_port
from waveform import normal_name

K1, K2, PUSH = 0.9e9, 0.13e9, -3.5e7
SLICE1, SLICE2, TAIL = 0.49, 0.78, 0.03       # gates and tail line per volt of VC at DC
CIN      = 20e-12
SWEEP    = 1e3 * 10 ** (np.arange(61) / 20)   # ac dec 20 1k 1meg
POLE_HZ  = 6e6


def one_pole(frequency, pole=POLE_HZ):
    return 1 / (1 + 1j * np.asarray(frequency) / pole)


def loop_filter(frequency):
    """v(vc) per volt of vtune, any shape: every figure is read per volt of v(vc)"""
    return 1 / (1 + 1j * np.asarray(frequency) / 80e3)


def vectors(frequency, paths=(one_pole, one_pole, one_pole), cin=CIN):
    frequency = np.asarray(frequency, dtype=float)
    vc = loop_filter(frequency)
    return {
        "v(vc)": vc,
        "v(fm_g1)": vc * SLICE1 * paths[0](frequency),
        "v(fm_g2)": vc * SLICE2 * paths[1](frequency),
        "v(fm_tail)": vc * TAIL * paths[2](frequency),
        "xdut:vc#branch": vc * (1e-7 + 2j * np.pi * frequency * cin),
    }


def write_sweep(path, frequency, columns):
    """AC wrdata: each complex vector as a real and an imaginary column under one name"""
    names = ["frequency"]
    table = [np.asarray(frequency, dtype=float)]
    for name, values in columns.items():
        names += [name, name]
        table += [np.real(values), np.imag(values)]
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<15} " for name in names) + "\n")
        np.savetxt(handle, np.column_stack(table), fmt="% .8e", delimiter="  ")
    return path


def write_port(folder, paths=(one_pole, one_pole, one_pole), sweep=SWEEP, dc=1.0):
    write_runs(folder)
    write_sweep(folder / tuning_port.DC_FILE, [dc], vectors([dc], paths))
    write_sweep(folder / tuning_port.AC_FILE, sweep, vectors(sweep, paths))


def port_of(paths, sweep=SWEEP, k=(K1, K2, PUSH)):
    """The figures straight from the vectors, named as read_sweep names them"""
    def named(frequency):
        return {normal_name(name): values for name, values in vectors(frequency, paths).items()}
    dc = np.array([1.0])
    return tuning_port.Port(*k, (dc, named(dc)), (sweep, named(sweep)))


def run(capsys, folder, bench="port", *extra):
    code = tuning_port.main([bench, "--dir", str(folder), "--start-ns", "1", *extra])
    output = capsys.readouterr()
    return code, output


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if line}


def row_limits(name):
    config = tomllib.loads((ROOT / "signoff" / "cadiq.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == name)
    return row.get("min", -math.inf), row.get("max", math.inf)


def judged(name, value):
    low, high = row_limits(name)
    return low <= value <= high


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_one_pole_known():
    # A pole at 6 MHz: 0.118 dB down and 9.46 degrees late at 1 MHz, the band's worst
    port = port_of((one_pole, one_pole, one_pole))
    assert port.gain_db == pytest.approx(-10 * math.log10(1 + (1e6 / POLE_HZ) ** 2), abs=1e-6)
    assert port.lag_deg == pytest.approx(math.degrees(math.atan(1e6 / POLE_HZ)), abs=1e-5)
    assert port.gain_at == pytest.approx(1e6) and port.lag_at == pytest.approx(1e6)
    assert port.kvco.real == pytest.approx(K1 * SLICE1 + K2 * SLICE2 + PUSH * TAIL, rel=1e-6)
    assert port.cin == pytest.approx(CIN, rel=1e-6)


@pytest.mark.parametrize("pole, gain_met, lag_met", [(6e6, True, True), (3e6, True, False),
                                                     (1e6, False, False)])
def test_rows_judge_a_pole(pole, gain_met, lag_met):
    # 6 MHz is the budget's pole; at 3 MHz the lag fails first (18.4 degrees, 0.97 dB)
    path = lambda frequency: one_pole(frequency, pole)              # noqa: E731
    port = port_of((path, path, path))
    assert judged("tuning_port", port.gain_db) is gain_met
    assert judged("tuning_port_lag", port.lag_deg) is lag_met


def test_lead_is_a_negative_lag():
    zero = lambda frequency: 1 + 1j * np.asarray(frequency) / POLE_HZ   # noqa: E731
    port = port_of((zero, zero, zero))
    assert port.lag_deg == pytest.approx(-math.degrees(math.atan(1e3 / POLE_HZ)), abs=1e-5)
    assert port.gain_db == pytest.approx(10 * math.log10(1 + (1e6 / POLE_HZ) ** 2), abs=1e-6)


def test_paths_weighted_by_their_slopes():
    # Only the small slice has the pole: its share of K_VCO sets the droop
    flat = lambda frequency: np.ones_like(np.asarray(frequency), dtype=complex)  # noqa: E731
    slow = lambda frequency: one_pole(frequency, 1e6)                             # noqa: E731
    port = port_of((flat, slow, flat))
    total = K1 * SLICE1 + K2 * SLICE2 + PUSH * TAIL
    expected = (total - K2 * SLICE2 + K2 * SLICE2 * one_pole(1e6, 1e6)) / total
    assert port.gain_db == pytest.approx(20 * math.log10(abs(expected)), abs=1e-6)
    assert port.lag_deg == pytest.approx(-math.degrees(np.angle(expected)), abs=1e-4)
    # Slopes swapped between the slices give another answer, never the same one
    swapped = port_of((flat, slow, flat), k=(K2, K1, PUSH))
    assert abs(swapped.gain_db - port.gain_db) > 0.1


@pytest.mark.parametrize("scale", [2.0, -1.0, -2.0])
def test_scaled_or_negative_kvco_keeps_the_ratio(scale):
    # K_VCO doubled or of the other sign moves kvco only, never the flatness
    base = port_of((one_pole, one_pole, one_pole))
    port = port_of((one_pole, one_pole, one_pole), k=(scale * K1, scale * K2, scale * PUSH))
    assert port.kvco.real == pytest.approx(scale * base.kvco.real, rel=1e-9)
    assert port.gain_db == pytest.approx(base.gain_db, abs=1e-9)
    assert port.lag_deg == pytest.approx(base.lag_deg, abs=1e-9)


def test_gate_against_its_slope_moves_the_figure():
    # A slice whose gate moves against VC with a pole, where the other moves with it, pulls the
    # ratio up instead of down: the sign of each path counts
    flat = lambda frequency: np.ones_like(np.asarray(frequency), dtype=complex)  # noqa: E731
    inverted = lambda frequency: -one_pole(frequency, 1e6)                        # noqa: E731
    port = port_of((flat, inverted, flat))
    assert port.gain_db > 0 and port.lag_deg < 0


# ---------------------------------------------------------------------------
# The worst point is picked whichever way round
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([0.5, -0.8], -0.8), ([-0.8, 0.5], -0.8), ([-0.5, 0.8], 0.8), ([0.8, -0.5], 0.8),
])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert tuning_port.worst(values) == expected


def ratio_path(shape):
    """A path whose K_VCO ratio over the sweep is shape(frequency), the same on every node"""
    return lambda frequency: np.where(np.asarray(frequency) < 100, 1.0, shape(np.asarray(frequency)))


def bump(gain_db, lag_deg, centre):
    """A ratio of gain_db and lag_deg at centre, falling away on a log scale"""
    def shape(frequency):
        weight = np.exp(-np.log10(frequency / centre) ** 2 / 0.05)
        return 10 ** (gain_db * weight / 20) * np.exp(-1j * np.radians(lag_deg) * weight)
    return shape


@pytest.mark.parametrize("early, late, gain, lag", [
    ((0.5, 7.0), (-0.8, 4.0), -0.8, 7.0),
    ((-0.8, 4.0), (0.5, 7.0), -0.8, 7.0),
    ((-0.5, 3.0), (0.8, -6.0), 0.8, 3.0),
    ((0.8, -6.0), (-0.5, 3.0), 0.8, 3.0),
])
def test_port_picks_the_worst_either_way(early, late, gain, lag):
    first, second = bump(*early, 1e4), bump(*late, 10 ** 5.5)
    path = ratio_path(lambda frequency: first(frequency) * second(frequency))
    port = port_of((path, path, path))
    assert port.gain_db == pytest.approx(gain, abs=1e-3)
    assert port.lag_deg == pytest.approx(lag, abs=1e-3)


# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------

def test_bench_end_to_end(tmp_path, capsys):
    write_port(tmp_path)
    code, output = run(capsys, tmp_path)
    assert code == 0, output.err
    values = figures(output.out)
    slopes = fm.Slopes(*fm.read_runs(tmp_path, 1e-9), fm.read_weights(tmp_path))
    expected_kvco = slopes.k1 * SLICE1 + slopes.k2 * SLICE2 + slopes.push * TAIL
    assert values["gain_db"] == pytest.approx(-10 * math.log10(1 + (1e6 / POLE_HZ) ** 2), abs=1e-4)
    assert values["lag_deg"] == pytest.approx(math.degrees(math.atan(1e6 / POLE_HZ)), abs=1e-3)
    assert values["kvco_ghz_v"] == pytest.approx(expected_kvco * 1e-9, rel=1e-5)
    assert values["cin_pf"] == pytest.approx(CIN * 1e12, abs=1e-3)
    assert values["tail_share_pct"] == pytest.approx(100 * slopes.push * TAIL / expected_kvco, abs=1e-3)


def damage_header(path):
    text = path.read_text()
    path.write_text(text.replace("frequency", "time", 1))


def damage_row(path):
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][:40]
    path.write_text("\n".join(lines) + "\n")


def damage_number(path):
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[2] = "nan"
    lines[-1] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def damage_column(path):
    # The ammeter's vector dropped: its two columns gone
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields[:-2]) for fields in lines) + "\n")


def damage_half(path):
    # Only the real part of the last vector written
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields[:-1]) for fields in lines) + "\n")


@pytest.mark.parametrize("name", [tuning_port.AC_FILE, tuning_port.DC_FILE])
@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "cannot read"),
    (damage_header, "header must start with frequency"),
    (damage_row, "values where the header names"),
    (damage_number, "not finite"),
    (damage_column, "xdut:vc#branch in 0 columns"),
    (damage_half, "xdut:vc#branch in 1 columns"),
    (lambda path: path.write_text(path.read_text().splitlines()[0] + "\n"), "no data rows"),
])
def test_bad_ac_record_fails(tmp_path, capsys, name, damage, message):
    write_port(tmp_path)
    damage(tmp_path / name)
    code, output = run(capsys, tmp_path)
    assert code != 0 and output.out == ""
    assert message in output.err


@pytest.mark.parametrize("sweep, message", [
    (SWEEP[1:], "no point at 1000 Hz"),
    (SWEEP[:-1], "no point at 1e+06 Hz"),
    (SWEEP[::-1], "not positive and rising"),
])
def test_short_or_reversed_sweep_fails(tmp_path, capsys, sweep, message):
    write_port(tmp_path, sweep=sweep)
    code, output = run(capsys, tmp_path)
    assert code != 0 and message in output.err


def test_dc_point_above_dc_fails(tmp_path, capsys):
    write_port(tmp_path, dc=1e3)
    code, output = run(capsys, tmp_path)
    assert code != 0 and "one point at 10 Hz or below" in output.err


def test_dc_point_with_a_turn_fails(tmp_path, capsys):
    # A pole at 100 Hz turns the 1 Hz point by 0.6 degrees: no DC value
    slow = lambda frequency: one_pole(frequency, 100.0)     # noqa: E731
    write_port(tmp_path, paths=(slow, slow, slow))
    code, output = run(capsys, tmp_path)
    assert code != 0 and "not a DC value" in output.err


@pytest.mark.parametrize("name", ["fm_lo.dat", "fm_step.dat", "fm_weights.txt"])
def test_missing_slope_run_fails(tmp_path, capsys, name):
    write_port(tmp_path)
    (tmp_path / name).unlink()
    code, output = run(capsys, tmp_path)
    assert code != 0 and output.out == "" and "cannot read" in output.err


# ---------------------------------------------------------------------------
# Tone check
# ---------------------------------------------------------------------------

CARRIER  = 200e6          # a slow carrier keeps the record short; the fit does not depend on it
TONE_HZ  = 1e6
TONE_V   = 3e-3
START    = 300e-9


def write_tone(folder, deviation, degrees):
    """Instantaneous frequency CARRIER + deviation cos(w t + degrees), VC 0.9 V + 3 mV cos(w t
    + 20 degrees), over 2.4 us"""
    time = sampled(2.4e-6, step=1 / (CARRIER * 48))
    angle = 2 * np.pi * TONE_HZ * time
    phase = 2 * np.pi * CARRIER * time + deviation / TONE_HZ * np.sin(angle + np.radians(degrees))
    i_signal, q_signal = 0.6 * np.sin(phase), 0.6 * np.sin(phase - np.pi / 2)
    columns = {
        "v(xdut.tip)": 0.6 + 0.5 * i_signal, "v(xdut.tin)": 0.6 - 0.5 * i_signal,
        "v(xdut.tqp)": 0.6 + 0.5 * q_signal, "v(xdut.tqn)": 0.6 - 0.5 * q_signal,
        "v(fm_g1)": 0.7 + SLICE1 * TONE_V * np.cos(angle + np.radians(20)),
        "v(fm_g2)": 1.1 + SLICE2 * TONE_V * np.cos(angle + np.radians(20)),
        "v(fm_cm)": 0.55, "v(xdut.xcore.pbcf)": 0.64, "v(xdut.xcore.pgf)": 0.82,
        "v(vc)": 0.9 + TONE_V * np.cos(angle + np.radians(20)), "v(xdut.xcore.fs)": 0.0,
    }
    write_wrdata(folder / tuning_port.TONE_RUN, time, columns)
    (folder / tuning_port.TONE_SET).write_text(f"tone_a = 3e-6\ntone_hz = {TONE_HZ}\n")


@pytest.mark.parametrize("scale, agreement", [(1.0, 0.0), (2.0, 20 * math.log10(2)), (-1.0, 0.0)])
def test_tone_against_ac(tmp_path, capsys, scale, agreement):
    # The tone follows the one-pole AC figure at 1 MHz: twice the deviation reads 6 dB over it,
    # and a deviation of the other sign reads 180 degrees off
    write_port(tmp_path)
    port = tuning_port.port_of(tmp_path, tuning_port.slopes_of(tmp_path, 1e-9)[0])
    kvco_tone = port.kvco * one_pole(TONE_HZ)
    write_tone(tmp_path, scale * abs(kvco_tone) * TONE_V, 20 + math.degrees(np.angle(kvco_tone)))
    code, output = run(capsys, tmp_path, "tone", "--tone-start-ns", str(START * 1e9))
    assert code == 0, output.err
    values = figures(output.out)
    assert values["tone_vc_mv"] == pytest.approx(TONE_V * 1e3, rel=1e-3)
    assert values["agreement_db"] == pytest.approx(agreement, abs=0.01)
    assert abs(values["phase_deg"]) == pytest.approx(0 if scale > 0 else 180, abs=0.2)
    if scale == 1.0:
        assert values["lag_tone_deg"] == pytest.approx(math.degrees(math.atan(1 / 6)), abs=0.2)
        assert values["lag_ac_deg"] == pytest.approx(math.degrees(math.atan(1 / 6)), abs=1e-3)


@pytest.mark.parametrize("name", [tuning_port.TONE_RUN, tuning_port.TONE_SET])
def test_tone_without_its_run_fails(tmp_path, capsys, name):
    write_port(tmp_path)
    write_tone(tmp_path, 1e6, 0.0)
    (tmp_path / name).unlink()
    code, output = run(capsys, tmp_path, "tone", "--tone-start-ns", str(START * 1e9))
    assert code != 0 and output.out == "" and "cannot read" in output.err
