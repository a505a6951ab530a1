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
KG       = 0.8e9          # Hz per volt of mean gate
PUSH     = 5e7            # Hz per volt of tail bias
WEIGHTS  = (-2.0, -0.25)
START    = 1e-9

# Mean gate, PBC, PG and common mode of the three slope runs
RUNS = {
    "fm_lo.dat":   (0.7000, 0.640, 0.840, 0.550),
    "fm_hi.dat":   (0.7800, 0.640, 0.820, 0.550),
    "fm_step.dat": (0.7797, 0.630, 0.8199, 0.548),
}
VC = {"fm_lo.dat": 0.85, "fm_hi.dat": 0.95, "fm_step.dat": 0.95}


def tail_of(pbc, pg, weights=WEIGHTS):
    return weights[0] * pbc + weights[1] * pg


def frequency_of(gate, pbc, pg, kg=KG, push=PUSH):
    low = RUNS["fm_lo.dat"]
    return F0 + kg * (gate - low[0]) + push * (tail_of(pbc, pg) - tail_of(*low[1:3]))


def write_run(path, frequency, gate, pbc, pg, cm, vc, duration=8e-9, grow=1.0):
    time = sampled(duration, step=1 / (F0 * 96))
    envelope = 0.6 * (1 + (grow - 1) * time / duration)
    i_signal = envelope * np.sin(2 * np.pi * frequency * time)
    q_signal = envelope * np.sin(2 * np.pi * frequency * time - np.pi / 2)
    columns = {
        "v(xdut.tip)": 0.6 + 0.5 * i_signal, "v(xdut.tin)": 0.6 - 0.5 * i_signal,
        "v(xdut.tqp)": 0.6 + 0.5 * q_signal, "v(xdut.tqn)": 0.6 - 0.5 * q_signal,
        "v(fm_gate)": gate, "v(fm_cm)": cm, "v(xdut.pbc)": pbc, "v(xdut.xcore.pg)": pg, "v(vc)": vc,
    }
    return write_wrdata(path, time, columns)


def write_runs(folder, kg=KG, push=PUSH):
    for name, (gate, pbc, pg, cm) in RUNS.items():
        write_run(folder / name, frequency_of(gate, pbc, pg, kg, push), gate, pbc, pg, cm, VC[name])
    (folder / "fm_weights.txt").write_text(f"weight_fixed = {WEIGHTS[0]}\nweight_feedback = {WEIGHTS[1]}\n")


# ---------------------------------------------------------------------------
# Noise files
# ---------------------------------------------------------------------------

GAMMA_DC  = 0.1           # gate per volt of tail bias at the operating point
TAP_GAIN  = 0.6           # gate per volt of tap, for a disturbance at the tap
TAIL_PSD  = 1e-14
SOURCES = {
    # name: (gate, tail, tap) in V^2/Hz
    "onoise_r.xdut.xcore.xci.xrgp.rbody": (1e-18, 0.0, 9e-18),
    "onoise_r.xdut.xcore.xrdt.rbody": (TAP_GAIN ** 2 * 1e-18, 0.0, 1e-18),
    "onoise.m.xdut.xbias.xmpm.msky130_fd_pr__nfet_01v8": (GAMMA_DC ** 2 * TAIL_PSD, TAIL_PSD, 1e-18),
    "onoise_rlf1": (4e-20, 0.0, 1e-19),
}
AC_TAIL = {"v(fm_gate)": 100 * GAMMA_DC, "v(fm_cm)": 20.0, "v(fm_tail)": 100.0, "v(fm_tap)": 5.0}
AC_TAP = {"v(fm_gate)": complex(0, -TAP_GAIN * 50), "v(fm_tap)": complex(0, -50)}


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
    gate = {name: g for name, (g, x, t) in sources.items()}
    tail = {name: x for name, (g, x, t) in sources.items()}
    tap = {name: t for name, (g, x, t) in sources.items()}
    total = {name: g + x + 2 * GAMMA_DC * x for name, (g, x, t) in sources.items()}
    write_noise(folder / "fm_noise_gate.txt", gate)
    write_noise(folder / "fm_noise_tail.txt", tail)
    write_noise(folder / "fm_noise_sum.txt", total)
    write_noise(folder / "fm_noise_tap.txt", tap)
    write_ac(folder / "fm_ac_tail.txt", AC_TAIL)
    write_ac(folder / "fm_ac_tap.txt", AC_TAP)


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
    low, high, step = fm.read_runs(tmp_path, START)
    slopes = fm.Slopes(low, high, step, WEIGHTS)
    assert slopes.kg == pytest.approx(KG, rel=1e-3)
    assert slopes.push == pytest.approx(push, rel=1e-2)
    assert slopes.kvco == pytest.approx((high.frequency - low.frequency) / 0.1, rel=1e-6)
    assert slopes.cm_per_tail == pytest.approx(-0.002 / (tail_of(0.630, 0.8199) - tail_of(0.640, 0.820)),
                                               rel=1e-6)


def test_window_means(tmp_path):
    write_run(tmp_path / "run.dat", F0, 0.75, 0.64, 0.83, 0.55, 0.9)
    run = fm.Run(read_record(tmp_path / "run.dat"), START)
    assert run.frequency == pytest.approx(F0, rel=1e-7)
    assert run.mean[fm.GATE] == pytest.approx(0.75)
    assert run.tail(WEIGHTS) == pytest.approx(tail_of(0.64, 0.83))


@pytest.mark.parametrize("grow, fails", [(1.10, True), (0.90, False)])
def test_growing_envelope_fails(tmp_path, grow, fails):
    write_run(tmp_path / "run.dat", F0, 0.75, 0.64, 0.83, 0.55, 0.9, grow=grow)
    record = read_record(tmp_path / "run.dat")
    if fails:
        with pytest.raises(MeasureError, match="still starting"):
            fm.Run(record, START)
    else:
        fm.Run(record, START)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_dbc_known():
    # 1 GHz/V on 10 nV/rtHz is 100 Hz^2/Hz, over 2 (1 MHz)^2
    assert fm.dbc_hz((1e9 * 10e-9) ** 2) == pytest.approx(10 * math.log10(100 / 2e12), abs=1e-9)
    with pytest.raises(MeasureError):
        fm.dbc_hz(0.0)


def test_source_totals_and_sides(tmp_path):
    path = write_noise(tmp_path / "noise.txt", {name: g for name, (g, x, t) in SOURCES.items()})
    sources = fm.read_sources(path)
    assert set(sources) == set(SOURCES)
    assert sources["onoise_rlf1"] == pytest.approx(4e-20, rel=1e-8)
    assert [fm.inside(name) for name in sorted(sources)] == [True, True, True, False]


class FakeSlopes:
    def __init__(self, kg, push, cm_per_tail):
        self.kg, self.push, self.cm_per_tail = kg, push, cm_per_tail


@pytest.mark.parametrize("cm_per_tail, tail_slope", [(-0.2, 1e8), (0.2, 3e8)])
def test_noise_known(cm_per_tail, tail_slope):
    # Running gate pull per volt of tail: (10 / 20) * cm_per_tail; push 2e8 Hz/V
    slopes = FakeSlopes(1e9, 2e8, cm_per_tail)
    runs = [{name: values[k] for name, values in SOURCES.items()} for k in (0, 1)]
    total = {name: g + x + 2 * GAMMA_DC * x for name, (g, x, t) in SOURCES.items()}
    tap = {name: t for name, (g, x, t) in SOURCES.items()}
    ac_tail = tuple(complex(AC_TAIL[name]) for name in ("v(fm_gate)", "v(fm_cm)", "v(fm_tail)", "v(fm_tap)"))
    ac_tap = tuple(complex(AC_TAP[name]) for name in ("v(fm_gate)", "v(fm_tap)"))
    noise = fm.Noise(slopes, runs[0], runs[1], total, tap, ac_tail, ac_tap)

    gates = 1e18 * 1e-18
    taps = 1e18 * TAP_GAIN ** 2 * 1e-18
    tail = tail_slope ** 2 * TAIL_PSD
    assert noise.groups["gates"] == pytest.approx(gates, rel=1e-9)
    assert noise.groups["tap"] == pytest.approx(taps, rel=1e-9)
    assert noise.groups["tail"] == pytest.approx(tail, rel=1e-9)
    assert noise.psd[0] == pytest.approx(gates + taps + tail, rel=1e-9)
    assert noise.psd[1] == pytest.approx(1e18 * 4e-20, rel=1e-9)
    assert noise.coherence == pytest.approx(1.0, rel=1e-9)
    # The operating point alone: gate and tail lines with their own correlation
    dc = 1e18 * (gates / 1e18 + taps / 1e18 + GAMMA_DC ** 2 * TAIL_PSD) + 4e16 * TAIL_PSD \
        + 2 * 1e9 * 2e8 * GAMMA_DC * TAIL_PSD
    assert noise.psd_dc == pytest.approx(dc, rel=1e-9)


def test_bench_end_to_end(tmp_path, capsys):
    write_runs(tmp_path)
    write_small_signal(tmp_path)
    code, output = run_noise(capsys, tmp_path)
    assert code == 0, output.err
    values = figures(output.out)
    tail_slope = PUSH + KG * 0.5 * fm.Slopes(*fm.read_runs(tmp_path, START), WEIGHTS).cm_per_tail
    psd = KG ** 2 * (1e-18 + TAP_GAIN ** 2 * 1e-18) + tail_slope ** 2 * TAIL_PSD
    assert values["pn_fm_dbc_hz"] == pytest.approx(10 * math.log10(psd / 2e12), abs=0.02)
    assert values["kg_ghz_v"] == pytest.approx(KG * 1e-9, rel=1e-3)


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read"),
    ("garbled", "not a 'name = value' line"),
    ("short", "the listed sources sum to"),
    ("offset", "noise at 2e+06 Hz"),
])
def test_bad_noise_file_fails(tmp_path, capsys, damage, message):
    write_runs(tmp_path)
    write_small_signal(tmp_path)
    path = tmp_path / "fm_noise_tail.txt"
    tail = {name: x for name, (g, x, t) in SOURCES.items()}
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        write_noise(path, tail, extra="onoise_r.xdut.x1 = 1.0e-9 2.0e-9\n")
    elif damage == "short":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(line for line in lines if "xmpm.msky130_fd_pr__nfet_01v8 =" not in line))
    else:
        write_noise(path, tail, frequency=2e6)
    code, output = run_noise(capsys, tmp_path)
    assert code != 0
    assert output.out == ""
    assert message in output.err


def test_missing_weights_fail(tmp_path, capsys):
    write_runs(tmp_path)
    write_small_signal(tmp_path)
    (tmp_path / "fm_weights.txt").write_text("weight_fixed = -2.0\n")
    code, output = run_noise(capsys, tmp_path)
    assert code != 0 and "no value for weight_feedback" in output.err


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
        "v(fm_gate)": 0.7 + 3e-3 * tone, "v(fm_cm)": 0.55, "v(xdut.pbc)": 0.64 - 1e-3 * tone,
        "v(xdut.xcore.pg)": 0.82, "v(vc)": 0.9,
    }
    tone_run = fm.Tone(read_record(write_wrdata(tmp_path / "tone.dat", time, columns)), START, rate, WEIGHTS)
    assert tone_run.fm.real == pytest.approx(deviation, rel=1e-2)
    assert abs(tone_run.fm.imag) < 2e-2 * abs(deviation)
    assert tone_run.node[fm.GATE] == pytest.approx(3e-3, rel=1e-2, abs=5e-5)
    assert tone_run.tail == pytest.approx(WEIGHTS[0] * -1e-3, rel=1e-2, abs=5e-5)
