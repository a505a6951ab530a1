# ---------------------------------------------------------------------------
# test_fm.py  FM noise figures from synthetic fm bench runs
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from conftest import sampled, write_wrdata

import fm
from waveform import MeasureError, read_record

F0       = 2.4e9
K1       = 0.9e9          # Hz per volt of the large slice's mean gate
K2       = 0.13e9         # Hz per volt of the small slice's mean gate
PUSH     = -3.5e7         # Hz per volt of tail bias
WEIGHTS  = (-2.0, -0.37)
START    = 1e-9

# Mean gates of each slice, PBCF, PGF and common mode of the four slope runs
RUNS = {
    "fm_lo.dat":   (0.8330, 1.1150, 0.6110, 0.7940, 0.5480),
    "fm_hi.dat":   (0.8800, 1.1880, 0.6110, 0.7730, 0.5450),
    "fm_vb2.dat":  (0.8797, 1.1130, 0.6110, 0.7729, 0.5446),
    "fm_step.dat": (0.8795, 1.1875, 0.6100, 0.7727, 0.5445),
}
VC = {"fm_lo.dat": 0.95, "fm_hi.dat": 1.05, "fm_vb2.dat": 1.05, "fm_step.dat": 1.05}


def tail_of(pbcf, pgf, weights=WEIGHTS):
    return weights[0] * pbcf + weights[1] * pgf


def frequency_of(g1, g2, pbcf, pgf, k1=K1, k2=K2, push=PUSH):
    low = RUNS["fm_lo.dat"]
    return F0 + k1 * (g1 - low[0]) + k2 * (g2 - low[1]) + push * (tail_of(pbcf, pgf) - tail_of(*low[2:4]))


def write_run(path, frequency, g1, g2, pbcf, pgf, cm, vc, duration=8e-9, grow=1.0, fast=0.0,
              names=("v(fm_g1)", "v(fm_g2)")):
    time = sampled(duration, step=1 / (F0 * 96))
    envelope = 0.6 * (1 + (grow - 1) * time / duration)
    i_signal = envelope * np.sin(2 * np.pi * frequency * time)
    q_signal = envelope * np.sin(2 * np.pi * frequency * time - np.pi / 2)
    columns = {
        "v(xdut.tip)": 0.6 + 0.5 * i_signal, "v(xdut.tin)": 0.6 - 0.5 * i_signal,
        "v(xdut.tqp)": 0.6 + 0.5 * q_signal, "v(xdut.tqn)": 0.6 - 0.5 * q_signal,
        names[0]: g1, names[1]: g2, "v(fm_cm)": cm, "v(xdut.xcore.pbcf)": pbcf,
        "v(xdut.xcore.pgf)": pgf, "v(vc)": vc, "v(xdut.xcore.fs)": fast,
    }
    return write_wrdata(path, time, columns)


def write_weights(folder, fast=3e-7):
    (folder / "fm_weights.txt").write_text(f"weight_fixed = {WEIGHTS[0]}\nweight_feedback = {WEIGHTS[1]}\n"
                                           f"fs_dc = {fast}\n")


def write_runs(folder, k1=K1, k2=K2, push=PUSH, **options):
    for name, (g1, g2, pbcf, pgf, cm) in RUNS.items():
        write_run(folder / name, frequency_of(g1, g2, pbcf, pgf, k1, k2, push), g1, g2, pbcf, pgf, cm,
                  VC[name], **options)
    write_weights(folder)


def slopes_of(folder):
    return fm.Slopes(*fm.read_runs(folder, START), WEIGHTS)


# ---------------------------------------------------------------------------
# Noise files
# ---------------------------------------------------------------------------

# Gates per volt of tail bias at the operating point, and per volt of each tap
GAMMA_DC  = (complex(0.2, -0.02), complex(0.23, 0.01))
VB1_GAIN  = (complex(0.1, -0.05), 0.001)
VB2_GAIN  = (0.002, complex(0.2, -0.1))
CM_AC     = 25.0
X_AC      = 100.0
TAIL_X    = 1e-7
OTHER_ROUTE = 0.5e-9 * complex(math.cos(0.7), math.sin(0.7))

# Amplitude of each source at slice 1, slice 2, the tail bias and the two taps, V/rtHz
SOURCES = {
    "onoise_r.xdut.xcore.xci.xrg1p.rbody": (2e-9, 0, 0, 1e-10, 0),
    "onoise_r.xdut.xcore.xci.xrg2p.rbody": (0, 5e-9, 0, 0, 1e-10),
    "onoise.m.xdut.xcore.xci.xmv1p1.msky130_fd_pr__pfet_01v8": (1e-9, 1e-9, 0, 0, 0),
    "onoise_r.xdut.xcore.xrc1.rbody": (VB1_GAIN[0] * 3e-9, VB1_GAIN[1] * 3e-9, 0, 3e-9, 0),
    "onoise.m.xdut.xbias.xmpm.msky130_fd_pr__nfet_01v8":
        (GAMMA_DC[0] * TAIL_X, GAMMA_DC[1] * TAIL_X, TAIL_X, 0, 0),
    "onoise_rlf1": (0.5e-9, 0.8e-9, 0, 1e-8, 2e-8),
    # A bias line that reaches slice 1 through its tap as well as through the tails
    "onoise_r.xdut.xbias.xrnf.rbody": (GAMMA_DC[0] * 1e-8 + OTHER_ROUTE, GAMMA_DC[1] * 1e-8, 1e-8, 0, 0),
}
# Each noise run as a combination of slice 1, slice 2, tail, VB1 and VB2
COMBINATIONS = {
    "g1": (1, 0, 0, 0, 0), "g2": (0, 1, 0, 0, 0), "tail": (0, 0, 1, 0, 0),
    "g12": (1, 1, 0, 0, 0), "g1x": (1, 0, 1, 0, 0), "g2x": (0, 1, 1, 0, 0),
    "g1q": (1, 0, 1j, 0, 0), "g2q": (0, 1, 1j, 0, 0),
    "vb1": (0, 0, 0, 1, 0), "vb2": (0, 0, 0, 0, 1),
}
AC = {
    "fm_ac_tail.txt": {"v(fm_g1)": GAMMA_DC[0] * X_AC, "v(fm_g2)": GAMMA_DC[1] * X_AC,
                       "v(fm_cm)": CM_AC, "v(fm_tail)": X_AC, "v(fm_quad)": 1j * X_AC},
    "fm_ac_vb1.txt": {"v(fm_g1)": VB1_GAIN[0] * 50, "v(fm_g2)": VB1_GAIN[1] * 50,
                      "v(fm_vb1)": 50, "v(fm_vb2)": 0.01},
    "fm_ac_vb2.txt": {"v(fm_g1)": VB2_GAIN[0] * 50, "v(fm_g2)": VB2_GAIN[1] * 50,
                      "v(fm_vb1)": 0.01, "v(fm_vb2)": 50},
}


def run_densities(key, sources=SOURCES):
    return {name: abs(sum(c * a for c, a in zip(COMBINATIONS[key], amplitudes))) ** 2
            for name, amplitudes in sources.items()}


def write_noise(path, densities, frequency=1e6, extra=""):
    lines = [f"frequency = {frequency:.10e}", "inoise_spectrum = 1.0000000000e+02"]
    total = 0.0
    for name, psd in densities.items():
        total += psd
        lines.append(f"{name} = {math.sqrt(psd):.10e}")
        part = ".id" if name.startswith("onoise.m") else "_thermal"
        lines.append(f"{name}{part} = {math.sqrt(0.9 * psd):.10e}")
    lines.append(f"onoise_spectrum = {math.sqrt(total):.10e}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def write_ac(path, values):
    path.write_text("".join(f"{name} = {complex(v).real:.10e},{complex(v).imag:.10e}\n"
                            for name, v in values.items()))


def write_small_signal(folder, sources=SOURCES):
    for key in COMBINATIONS:
        write_noise(folder / f"fm_noise_{key}.txt", run_densities(key, sources))
    for name, values in AC.items():
        write_ac(folder / name, values)


def expected_psd(k1, k2, push, cm_per_tail):
    """Groups and total of the inside sources, worked by hand from SOURCES"""
    running = [gamma * X_AC / CM_AC * cm_per_tail for gamma in GAMMA_DC]
    tail_slope = push + k1 * running[0] + k2 * running[1]
    at_dc = push + k1 * GAMMA_DC[0] + k2 * GAMMA_DC[1]
    gates = (k1 * 2e-9) ** 2 + (k2 * 5e-9) ** 2 + ((k1 + k2) * 1e-9) ** 2
    taps = abs(k1 * VB1_GAIN[0] + k2 * VB1_GAIN[1]) ** 2 * 9e-18
    tail = abs(tail_slope) ** 2 * TAIL_X ** 2 + abs(tail_slope * 1e-8 + k1 * OTHER_ROUTE) ** 2
    dc_tail = abs(at_dc) ** 2 * TAIL_X ** 2 + abs(at_dc * 1e-8 + k1 * OTHER_ROUTE) ** 2
    return {"gates": gates, "tap": taps, "tail": tail, "total": gates + taps + tail,
            "outside": (k1 * 0.5e-9 + k2 * 0.8e-9) ** 2, "dc_op": gates + taps + dc_tail}


def run_noise(capsys, folder):
    code = fm.main(["noise", "--dir", str(folder), "--start-ns", str(START * 1e9)])
    output = capsys.readouterr()
    return code, output


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if line and not line.startswith("#")}


# ---------------------------------------------------------------------------
# Slopes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("push", [PUSH, -PUSH])
def test_slopes_known(tmp_path, push):
    write_runs(tmp_path, push=push)
    slopes = slopes_of(tmp_path)
    assert slopes.k1 == pytest.approx(K1, rel=2e-3)
    assert slopes.k2 == pytest.approx(K2, rel=1e-2)
    assert slopes.kg == pytest.approx(K1 + K2, rel=2e-3)
    assert slopes.push == pytest.approx(push, rel=2e-2)
    high = RUNS["fm_hi.dat"]
    assert slopes.kvco == pytest.approx((frequency_of(*high[:4], push=push) - F0) / 0.1, rel=1e-3)
    d_tail = tail_of(*RUNS["fm_step.dat"][2:4]) - tail_of(*high[2:4])
    assert slopes.cm_per_tail == pytest.approx((0.5445 - 0.5450) / d_tail, rel=1e-6)


@pytest.mark.parametrize("k1, k2", [(2 * K1, K2), (K1, 2 * K2), (K2, K1)])
def test_slopes_tell_slices_apart(tmp_path, k1, k2):
    # Doubled or swapped slopes are read back as they were written, never as the defaults
    write_runs(tmp_path, k1=k1, k2=k2)
    slopes = slopes_of(tmp_path)
    assert slopes.k1 == pytest.approx(k1, rel=1e-2)
    assert slopes.k2 == pytest.approx(k2, rel=1e-2)


def test_swapped_slice_columns_fail(tmp_path):
    write_runs(tmp_path, names=("v(fm_g2)", "v(fm_g1)"))
    with pytest.raises(MeasureError, match="VB2 step"):
        slopes_of(tmp_path)


def test_swapped_runs_fail(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "fm_vb2.dat").rename(tmp_path / "spare.dat")
    (tmp_path / "fm_step.dat").rename(tmp_path / "fm_vb2.dat")
    (tmp_path / "spare.dat").rename(tmp_path / "fm_step.dat")
    with pytest.raises(MeasureError):
        slopes_of(tmp_path)


def test_window_means(tmp_path):
    write_run(tmp_path / "run.dat", F0, 0.75, 1.1, 0.64, 0.83, 0.55, 0.9)
    run = fm.Run(read_record(tmp_path / "run.dat"), START)
    assert run.frequency == pytest.approx(F0, rel=1e-7)
    assert run.mean[fm.GATE1] == pytest.approx(0.75)
    assert run.mean[fm.GATE2] == pytest.approx(1.1)
    assert run.tail(WEIGHTS) == pytest.approx(tail_of(0.64, 0.83))


@pytest.mark.parametrize("grow, fails", [(1.10, True), (0.90, False)])
def test_growing_envelope_fails(tmp_path, grow, fails):
    write_run(tmp_path / "run.dat", F0, 0.75, 1.1, 0.64, 0.83, 0.55, 0.9, grow=grow)
    record = read_record(tmp_path / "run.dat")
    if fails:
        with pytest.raises(MeasureError, match="still starting"):
            fm.Run(record, START)
    else:
        fm.Run(record, START)


def test_closed_bypass_fails(tmp_path):
    write_run(tmp_path / "run.dat", F0, 0.75, 1.1, 0.64, 0.83, 0.55, 0.9, fast=1.8)
    with pytest.raises(MeasureError, match="bypass is still closed"):
        fm.Run(read_record(tmp_path / "run.dat"), START)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_dbc_known():
    # 1 GHz/V on 10 nV/rtHz is 100 Hz^2/Hz, over 2 (1 MHz)^2
    assert fm.dbc_hz((1e9 * 10e-9) ** 2) == pytest.approx(10 * math.log10(100 / 2e12), abs=1e-9)
    with pytest.raises(MeasureError):
        fm.dbc_hz(0.0)


def test_source_totals_and_sides(tmp_path):
    path = write_noise(tmp_path / "noise.txt", run_densities("vb1"))
    sources = fm.read_sources(path)
    assert set(sources) == set(SOURCES)
    assert sources["onoise_rlf1"] == pytest.approx(1e-16, rel=1e-8)
    assert [fm.inside(name) for name in sorted(sources)] == [True] * 6 + [False]


class FakeSlopes:
    def __init__(self, k1, k2, push, cm_per_tail):
        self.k1, self.k2, self.push, self.cm_per_tail = k1, k2, push, cm_per_tail
        self.kg = k1 + k2


def noise_of(slopes):
    runs = {key: run_densities(key) for key in COMBINATIONS}
    ac = [tuple(complex(v) for v in AC[name].values())
          for name in ("fm_ac_tail.txt", "fm_ac_vb1.txt", "fm_ac_vb2.txt")]
    return fm.Noise(slopes, runs, *ac)


@pytest.mark.parametrize("cm_per_tail", [-0.2, 0.2])
@pytest.mark.parametrize("k1, k2", [(K1, K2), (K2, K1)])
def test_noise_known(cm_per_tail, k1, k2):
    slopes = FakeSlopes(k1, k2, PUSH, cm_per_tail)
    noise = noise_of(slopes)
    expected = expected_psd(k1, k2, PUSH, cm_per_tail)
    for group in ("gates", "tap", "tail"):
        assert noise.groups[group] == pytest.approx(expected[group], rel=1e-8)
    assert noise.psd[0] == pytest.approx(expected["total"], rel=1e-8)
    assert noise.psd[1] == pytest.approx(expected["outside"], rel=1e-8)
    assert noise.psd_dc[0] == pytest.approx(expected["dc_op"], rel=1e-8)
    assert noise.psd_push == pytest.approx(PUSH ** 2 * (TAIL_X ** 2 + 1e-16), rel=1e-8)


def test_noise_keeps_slice_correlation():
    # The source on both slices counts (K1 + K2)^2, not K1^2 + K2^2
    noise = noise_of(FakeSlopes(K1, K2, PUSH, -0.2))
    uncorrelated = (K1 * 2e-9) ** 2 + (K2 * 5e-9) ** 2 + (K1 ** 2 + K2 ** 2) * 1e-18
    assert noise.groups["gates"] != pytest.approx(uncorrelated, rel=1e-3)


def test_noise_needs_the_turned_sums():
    # Without the imaginary part of the cross-spectrum the bias line through the tap reads wrong
    runs = {key: run_densities(key) for key in COMBINATIONS}
    runs["g1q"] = {name: g + x for name, g, x in zip(runs["g1"], runs["g1"].values(),
                                                          runs["tail"].values())}
    ac = [tuple(complex(v) for v in AC[name].values())
          for name in ("fm_ac_tail.txt", "fm_ac_vb1.txt", "fm_ac_vb2.txt")]
    slopes = FakeSlopes(K1, K2, PUSH, -0.2)
    try:
        noise = fm.Noise(slopes, runs, *ac)
    except MeasureError:
        return
    assert noise.groups["tail"] != pytest.approx(expected_psd(K1, K2, PUSH, -0.2)["tail"], rel=1e-3)


@pytest.mark.parametrize("quad", [1.0 * X_AC, 2j * X_AC])
def test_bad_turn_fails(quad):
    runs = {key: run_densities(key) for key in COMBINATIONS}
    ac = [tuple(complex(v) for v in AC[name].values())
          for name in ("fm_ac_tail.txt", "fm_ac_vb1.txt", "fm_ac_vb2.txt")]
    ac[0] = ac[0][:4] + (complex(quad),)
    with pytest.raises(MeasureError, match="turned tail bias"):
        fm.Noise(FakeSlopes(K1, K2, PUSH, -0.2), runs, *ac)


def test_bench_end_to_end(tmp_path, capsys):
    write_runs(tmp_path)
    write_small_signal(tmp_path)
    code, output = run_noise(capsys, tmp_path)
    assert code == 0, output.err
    values = figures(output.out)
    slopes = slopes_of(tmp_path)
    expected = expected_psd(K1, K2, PUSH, slopes.cm_per_tail)
    assert values["pn_fm_dbc_hz"] == pytest.approx(10 * math.log10(expected["total"] / 2e12), abs=0.03)
    assert values["k1_ghz_v"] == pytest.approx(K1 * 1e-9, rel=2e-3)
    assert values["k2_ghz_v"] == pytest.approx(K2 * 1e-9, rel=1e-2)
    assert values["kg_ghz_v"] == pytest.approx((K1 + K2) * 1e-9, rel=2e-3)
    for group in ("gates", "tap", "tail"):
        assert values[f"pn_fm_{group}_dbc_hz"] == pytest.approx(
            10 * math.log10(expected[group] / 2e12), abs=0.03)


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read"),
    ("garbled", "not a 'name = value' line"),
    ("short", "the listed sources sum to"),
    ("offset", "noise at 2e+06 Hz"),
])
@pytest.mark.parametrize("key", ["tail", "g12", "vb2"])
def test_bad_noise_file_fails(tmp_path, capsys, damage, message, key):
    write_runs(tmp_path)
    write_small_signal(tmp_path)
    path = tmp_path / f"fm_noise_{key}.txt"
    densities = run_densities(key)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        write_noise(path, densities, extra="onoise_r.xdut.x1 = 1.0e-9 2.0e-9\n")
    elif damage == "short":
        largest = max(densities, key=densities.get)
        lines = path.read_text().splitlines()
        path.write_text("\n".join(line for line in lines if not line.startswith(largest + " =")))
    else:
        write_noise(path, densities, frequency=2e6)
    code, output = run_noise(capsys, tmp_path)
    assert code != 0
    assert output.out == ""
    assert message in output.err


@pytest.mark.parametrize("name", ["fm_vb2.dat", "fm_step.dat", "fm_ac_vb2.txt", "fm_ac_tail.txt"])
def test_missing_input_fails(tmp_path, capsys, name):
    write_runs(tmp_path)
    write_small_signal(tmp_path)
    (tmp_path / name).unlink()
    code, output = run_noise(capsys, tmp_path)
    assert code != 0 and output.out == "" and "cannot read" in output.err


def test_garbled_run_fails(tmp_path, capsys):
    write_runs(tmp_path)
    write_small_signal(tmp_path)
    path = tmp_path / "fm_vb2.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30]
    path.write_text("\n".join(lines) + "\n")
    code, output = run_noise(capsys, tmp_path)
    assert code != 0 and output.out == ""


def test_missing_ac_value_fails(tmp_path, capsys):
    write_runs(tmp_path)
    write_small_signal(tmp_path)
    write_ac(tmp_path / "fm_ac_vb1.txt", {"v(fm_g1)": 5.0, "v(fm_g2)": 0.05, "v(fm_vb1)": 50})
    code, output = run_noise(capsys, tmp_path)
    assert code != 0 and "no value for v(fm_vb2)" in output.err


@pytest.mark.parametrize("text, message", [
    ("weight_fixed = -2.0\nfs_dc = 0\n", "no value for weight_feedback"),
    ("weight_fixed = -2.0\nweight_feedback = -0.37\n", "no value for fs_dc"),
    ("weight_fixed = -2.0\nweight_feedback = -0.37\nfs_dc = 1.8\n", "bypass is closed"),
])
def test_bad_weights_fail(tmp_path, capsys, text, message):
    write_runs(tmp_path)
    write_small_signal(tmp_path)
    (tmp_path / "fm_weights.txt").write_text(text)
    code, output = run_noise(capsys, tmp_path)
    assert code != 0 and message in output.err


# ---------------------------------------------------------------------------
# Tone fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, degrees", [(3e-3, 30.0), (-3e-3, 30.0)])
def test_tone_phasor_known(amplitude, degrees):
    time = np.linspace(0, 100e-9, 2001)
    drift = 0.7 + 2e5 * time - 1e12 * time ** 2
    signal = drift + amplitude * np.cos(2 * np.pi * 20e6 * time + np.radians(degrees))
    phasor = fm.tone_phasor(time, signal, 20e6)
    assert abs(phasor) == pytest.approx(abs(amplitude), rel=1e-6)
    expected = degrees if amplitude > 0 else degrees - 180
    assert math.degrees(np.angle(phasor)) == pytest.approx(expected, abs=1e-4)


def test_tone_fit_needs_two_periods():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(MeasureError, match="less than two periods"):
        fm.tone_phasor(time, np.sin(2 * np.pi * 20e6 * time), 20e6)


def test_agreement_known():
    assert fm.agreement_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert fm.agreement_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    assert fm.phase_deg(1j, 1.0) == pytest.approx(90.0)


@pytest.mark.parametrize("deviation", [2e6, -2e6])
def test_tone_run_known(tmp_path, deviation):
    # Instantaneous frequency F0 + deviation cos(w t), gate 0.7 + 3 mV cos(w t)
    rate = 50e6
    time = sampled(60e-9, step=1 / (F0 * 96))
    phase = 2 * np.pi * F0 * time + deviation / rate * np.sin(2 * np.pi * rate * time)
    tone = np.cos(2 * np.pi * rate * time)
    i_signal, q_signal = 0.6 * np.sin(phase), 0.6 * np.sin(phase - np.pi / 2)
    columns = {
        "v(xdut.tip)": 0.6 + 0.5 * i_signal, "v(xdut.tin)": 0.6 - 0.5 * i_signal,
        "v(xdut.tqp)": 0.6 + 0.5 * q_signal, "v(xdut.tqn)": 0.6 - 0.5 * q_signal,
        "v(fm_g1)": 0.7 + 3e-3 * tone, "v(fm_g2)": 1.1 - 2e-3 * tone, "v(fm_cm)": 0.55,
        "v(xdut.xcore.pbcf)": 0.64 - 1e-3 * tone, "v(xdut.xcore.pgf)": 0.82, "v(vc)": 0.9,
        "v(xdut.xcore.fs)": 0.0,
    }
    tone_run = fm.Tone(read_record(write_wrdata(tmp_path / "tone.dat", time, columns)), START, rate, WEIGHTS)
    assert tone_run.fm.real == pytest.approx(deviation, rel=1e-2)
    assert abs(tone_run.fm.imag) < 2e-2 * abs(deviation)
    assert tone_run.node[fm.GATE1] == pytest.approx(3e-3, rel=1e-2, abs=5e-5)
    assert tone_run.node[fm.GATE2] == pytest.approx(-2e-3, rel=1e-2, abs=5e-5)
    assert tone_run.tail == pytest.approx(WEIGHTS[0] * -1e-3, rel=1e-2, abs=5e-5)
