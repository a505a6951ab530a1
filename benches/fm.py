#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fm.py  FM noise at 1 MHz offset from the fm benches
# ---------------------------------------------------------------------------

import argparse
import cmath
import math
import os
import re
import sys

import numpy as np

# benches/waveform.py, ahead of any module of the same name
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import waveform                                # noqa: E402
from waveform import MeasureError              # noqa: E402

OFFSET_HZ     = 1e6       # offset of the phase-noise figure
IREF_STEP     = 0.01      # relative IREF step of the fourth transient
VC_STEP_V     = 0.1       # Vc + 50 mV less Vc - 50 mV
NOISE_MATCH   = 1e-5      # sum of the listed sources against ngspice's total, relative
GROWTH_LIMIT  = 1.02      # envelope at the end of the window over its start
FS_LOW_V      = 0.1       # tail-gate bypass open below this
START_NS      = 26.0      # slope runs' frequency window from here to the end of the run
TONE_START_NS = 58.0      # fm_tone bench's tone fit windows from here
SLICE_ALONE   = 0.2       # the VB2 step moves slice 1 by at most this share of slice 2

TANK_I   = ("xdut.tip", "xdut.tin")
TANK_Q   = ("xdut.tqp", "xdut.tqn")
GATE1    = "fm_g1"
GATE2    = "fm_g2"
CM       = "fm_cm"
PBCF     = "xdut.xcore.pbcf"
PGF      = "xdut.xcore.pgf"
VC       = "vc"
FS       = "xdut.xcore.fs"

RUN_FILES   = ("fm_lo.dat", "fm_hi.dat", "fm_vb2.dat", "fm_step.dat")
NOISE_RUNS  = ("g1", "g2", "tail", "g12", "g1x", "g2x", "g1q", "g2q", "vb1", "vb2")


# ---------------------------------------------------------------------------
# Printed values
# ---------------------------------------------------------------------------

def _number(text):
    if "," in text:
        real, imaginary = text.split(",")
        return complex(float(real), float(imaginary))
    return float(text)


def read_values(path):
    """name = value lines as ngspice prints them, a complex value as re,im"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: '{line.strip()[:60]}'")
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = _number(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: '{text[:40]}'") from None
        if not cmath.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        values[name] = value
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def value(values, name, path, kind=float):
    key = name.lower()
    if key not in values:
        raise MeasureError(f"{path}: no value for {name}")
    number = values[key]
    if kind is float and isinstance(number, complex):
        raise MeasureError(f"{path}: {name} is complex where a real value was expected")
    return kind(number)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def source_path(name):
    """Instance path of an ngspice noise source: onoise_r.x1.r2 -> x1.r2, onoise_rlf1 -> rlf1"""
    rest = name[len("onoise") + 1:]
    return rest[2:] if re.match(r"[a-z]\.", rest) else rest


def source_totals(values):
    """The total of each noise source, without its parts (_thermal, .1overf, .id and so on)"""
    names = {name for name in values if name.startswith(("onoise_", "onoise."))} - {"onoise_spectrum"}
    totals = {}
    for name in names:
        cuts = [k for k, char in enumerate(name) if char in "._" and k > len("onoise")]
        if not any(name[:k] in names for k in cuts):
            totals[name] = values[name]
    return totals


def read_sources(path, offset=OFFSET_HZ):
    """Output noise power density of every source at the offset, V^2/Hz, by source name"""
    values = read_values(path)
    frequency = value(values, "frequency", path)
    if abs(frequency - offset) > 1e-6 * offset:
        raise MeasureError(f"{path}: noise at {frequency:g} Hz, {offset:g} Hz expected")
    total = value(values, "onoise_spectrum", path)

    totals = source_totals(values)
    if not totals:
        raise MeasureError(f"{path}: no noise source listed (noise run without a summary point?)")
    sources = {name: density ** 2 for name, density in totals.items()}
    listed = sum(sources.values())
    if abs(listed - total ** 2) > NOISE_MATCH * total ** 2:
        raise MeasureError(f"{path}: the listed sources sum to {math.sqrt(listed):.6e} V/rtHz, "
                           f"ngspice's total is {total:.6e}")
    return sources


def inside(name, top="xdut"):
    return source_path(name).startswith(top + ".")


def dbc_hz(frequency_psd, offset=OFFSET_HZ):
    """L(offset) of the FM term, from the frequency noise power density in Hz^2/Hz"""
    if not frequency_psd > 0:
        raise MeasureError(f"frequency noise {frequency_psd:g} Hz^2/Hz is not positive")
    return 10 * math.log10(frequency_psd / (2 * offset ** 2))


# ---------------------------------------------------------------------------
# Transients
# ---------------------------------------------------------------------------

def span_mean(time, signal, begin, end):
    """Mean from begin to end of a signal taken as linear between its time points"""
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (end - begin))


class Run:
    """Frequency and window means of one transient, over whole cycles of the I tank"""

    def __init__(self, record, start):
        time = record.time
        fast = record.column(FS)
        after = time >= start
        if not after.any():
            raise MeasureError(f"{record.path}: the run ends before {start * 1e9:.1f} ns")
        if np.max(fast[after]) > FS_LOW_V:
            raise MeasureError(f"{record.path}: the tail-gate bypass is still closed in the window "
                               f"(fs up to {np.max(fast[after]):.3f} V)")

        i_signal = record.difference(*TANK_I)
        q_signal = record.difference(*TANK_Q)
        crossings = waveform.cycles(time, i_signal, start, name="tip - tin")
        q_crossings = waveform.cycles(time, q_signal, start, name="tqp - tqn")
        f_i = (len(crossings) - 1) / (crossings[-1] - crossings[0])
        f_q = (len(q_crossings) - 1) / (q_crossings[-1] - q_crossings[0])
        if abs(f_i - f_q) > 1e-3 * f_i:
            raise MeasureError(f"{record.path}: I at {f_i * 1e-9:.6f} GHz and Q at "
                               f"{f_q * 1e-9:.6f} GHz, not one oscillation")
        self.frequency = 0.5 * (f_i + f_q)

        highs, lows = waveform.cycle_extremes(time, i_signal, crossings)
        swings = highs - lows
        if np.mean(swings[-3:]) > GROWTH_LIMIT * np.mean(swings[:3]):
            raise MeasureError(f"{record.path}: the envelope grows from {np.mean(swings[:3]):.4f} "
                               f"to {np.mean(swings[-3:]):.4f} V across the window, still starting")

        self.mean = {name: span_mean(time, record.column(name), crossings[0], crossings[-1])
                     for name in (GATE1, GATE2, CM, PBCF, PGF, VC)}

    def tail(self, weights):
        return weights[0] * self.mean[PBCF] + weights[1] * self.mean[PGF]


class Slopes:
    """Slice slopes K1 and K2 and tail pushing P from four transients: Vc - 50 mV, Vc + 50 mV,
    the latter with VB2 pulled back, and the latter with IREF up by IREF_STEP instead. Each
    step moves the frequency by K1 dG1 + K2 dG2 + P dX, with G1 and G2 the mean gates of the
    two slices and X the tail bias, so the three steps give the three slopes. kg = K1 + K2 is
    the slope per volt of all eight gates moving together."""

    def __init__(self, low, high, vb2, step, weights):
        runs = ((low, high), (high, vb2), (high, step))
        d_f = np.array([b.frequency - a.frequency for a, b in runs])
        matrix = np.array([[b.mean[GATE1] - a.mean[GATE1], b.mean[GATE2] - a.mean[GATE2],
                            b.tail(weights) - a.tail(weights)] for a, b in runs])
        if abs(matrix[0, 0]) < 1e-3:
            raise MeasureError(f"the Vc step moved slice 1 by {matrix[0, 0] * 1e3:.3f} mV only")
        if abs(matrix[1, 1]) < 1e-3:
            raise MeasureError(f"the VB2 step moved slice 2 by {matrix[1, 1] * 1e3:.3f} mV only")
        if abs(matrix[1, 0]) > SLICE_ALONE * abs(matrix[1, 1]):
            raise MeasureError(f"the VB2 step moved slice 1 by {matrix[1, 0] * 1e3:.3f} mV against "
                               f"{matrix[1, 1] * 1e3:.3f} mV of slice 2")
        if abs(matrix[2, 2]) < 1e-5:
            raise MeasureError(f"the IREF step moved the tail bias by {matrix[2, 2] * 1e6:.3f} uV only")
        self.k1, self.k2, self.push = np.linalg.solve(matrix, d_f)
        self.kg = self.k1 + self.k2

        d_vc = high.mean[VC] - low.mean[VC]
        if abs(d_vc) < 0.5 * VC_STEP_V:
            raise MeasureError(f"Vc moved by {d_vc * 1e3:.3f} mV between the slope runs")
        self.kvco = d_f[0] / d_vc
        self.frequency = 0.5 * (low.frequency + high.frequency)
        self.push_per_step = self.push * matrix[2, 2]
        self.cm_per_tail = (step.mean[CM] - high.mean[CM]) / matrix[2, 2]


def read_runs(folder, start, names=RUN_FILES):
    return [Run(waveform.read_record(os.path.join(folder, name)), start) for name in names]


def read_weights(folder):
    path = os.path.join(folder, "fm_weights.txt")
    values = read_values(path)
    fast = value(values, "fs_dc", path)
    if fast > FS_LOW_V:
        raise MeasureError(f"{path}: the tail-gate bypass is closed at the enabled operating point "
                           f"(fs = {fast:.3f} V)")
    return value(values, "weight_fixed", path), value(values, "weight_feedback", path)


def read_ac(folder, name, nodes):
    path = os.path.join(folder, name)
    values = read_values(path)
    return tuple(value(values, f"v({node})", path, complex) for node in nodes)


# ---------------------------------------------------------------------------
# FM noise
# ---------------------------------------------------------------------------

class Noise:
    """Frequency noise at the offset, source by source.

    Each source moves slice 1, slice 2 and the tail bias X, and the frequency by
    K1 g1 + K2 g2 + P x. The noise of each of the three and of their pairwise sums gives each
    source's powers and the real parts of its cross-spectra, and the sums of each slice with X
    turned by 90 degrees give the imaginary parts of the slice-to-X cross-spectra, which the
    bias lines need, since they reach the gates through the reference tap as well.

    The enabled operating point moves the tank common mode with the tail current one way, the
    running cores the other, and the gates follow the common mode through their coupling
    capacitors. That path is therefore taken out of each slice as computed at the operating
    point (gamma_dc per volt of X) and put back as it acts while running: the running
    common-mode slope from the IREF step times the common mode's pull on the slice at the
    offset. The frequency noise of a source is then |W + T x|^2, with W = K1 g1 + K2 g2 and
    T = P + K1 (gamma_run1 - gamma_dc1) + K2 (gamma_run2 - gamma_dc2).
    """

    def __init__(self, slopes, runs, ac_tail, ac_vb1, ac_vb2, top="xdut"):
        self.slopes = slopes
        missing = [key for key in NOISE_RUNS if key not in runs]
        if missing:
            raise MeasureError(f"no noise run for {', '.join(missing)}")
        g1_ac, g2_ac, cm_ac, x_ac, quad_ac = ac_tail
        if abs(x_ac) == 0 or abs(cm_ac) == 0:
            raise MeasureError("the tail injection moved neither the tail bias nor the common mode")
        turn = quad_ac / x_ac
        if not (0.99 < abs(turn) < 1.01 and abs(turn.imag) > 0.999 * abs(turn)):
            raise MeasureError(f"the turned tail bias is {abs(turn):.4f} times X at "
                               f"{math.degrees(cmath.phase(turn)):.2f} degrees, not 1 at 90")
        if abs(ac_vb1[2]) == 0 or abs(ac_vb2[3]) == 0:
            raise MeasureError("a tap injection did not move its tap")
        k1, k2, push = slopes.k1, slopes.k2, slopes.push
        self.gamma_dc = (g1_ac / x_ac, g2_ac / x_ac)
        self.gamma_run = (g1_ac / cm_ac * slopes.cm_per_tail, g2_ac / cm_ac * slopes.cm_per_tail)
        weighted_dc = k1 * self.gamma_dc[0] + k2 * self.gamma_dc[1]
        weighted_run = k1 * self.gamma_run[0] + k2 * self.gamma_run[1]
        self.tail_slope = push + weighted_run
        tail_term = push + weighted_run - weighted_dc
        # Weighted gate per volt of each tap
        per_vb1 = abs((k1 * ac_vb1[0] + k2 * ac_vb1[1]) / ac_vb1[2]) ** 2
        per_vb2 = abs((k1 * ac_vb2[0] + k2 * ac_vb2[1]) / ac_vb2[3]) ** 2

        names = set().union(*(runs[key] for key in NOISE_RUNS))
        self.inside = {name for name in names if inside(name, top)}
        if not self.inside:
            raise MeasureError(f"no noise source inside {top}")

        def total(key, side):
            chosen = self.inside if side == 0 else names - self.inside
            return sum(runs[key].get(name, 0.0) for name in chosen)

        self.density = {key: [total(key, 0), total(key, 1)] for key in NOISE_RUNS}
        self.tail = self.density["tail"]

        # Cross terms come from differences of printed sums, good to a few digits, so a source
        # may fall short of zero by this much
        floor = 1e-3 * (k1 ** 2 * self.density["g1"][0] + k2 ** 2 * self.density["g2"][0])
        rounding = 1e-9 * (self.density["g1"][0] + self.density["g2"][0] + self.tail[0])
        self.psd = [0.0, 0.0]
        self.network = [0.0, 0.0]
        self.psd_dc = [0.0, 0.0]
        groups = {"tail": 0.0, "tap": 0.0, "gates": 0.0}
        push_psd = 0.0
        tail_cross = 0.0
        for name in names:
            g1, g2, x, s12, s1x, s2x, s1q, s2q, b1, b2 = (runs[key].get(name, 0.0) for key in NOISE_RUNS)
            c12 = 0.5 * (s12 - g1 - g2)
            crosses = []
            for g, s_x, s_q in ((g1, s1x, s1q), (g2, s2x, s2q)):
                real = 0.5 * (s_x - g - x)
                turned = 0.5 * (s_q - g - abs(turn) ** 2 * x)
                cross = complex(real, (turned - real * turn.real) / turn.imag)
                if abs(cross) ** 2 > 1.02 * g * x + (1e-5 * (g + x) + rounding) ** 2:
                    raise MeasureError(f"{name}: its gate and tail cross-spectrum exceeds their powers")
                crosses.append(cross)
            gate_tail = k1 * crosses[0] + k2 * crosses[1]
            gate = k1 ** 2 * g1 + k2 ** 2 * g2 + 2 * k1 * k2 * c12
            network = gate + abs(weighted_dc) ** 2 * x - 2 * (weighted_dc.conjugate() * gate_tail).real
            psd = gate + abs(tail_term) ** 2 * x + 2 * (tail_term.conjugate() * gate_tail).real
            for label, number in (("weighted gate", gate), ("gate network", network), ("FM", psd)):
                if number < -0.01 * (k1 ** 2 * g1 + k2 ** 2 * g2) - floor:
                    raise MeasureError(f"{name}: its {label} noise is negative ({number:.3e} Hz^2/Hz)")
            network, psd = max(network, 0.0), max(psd, 0.0)

            side = 0 if name in self.inside else 1
            self.psd[side] += psd
            self.network[side] += network
            self.psd_dc[side] += gate + push ** 2 * x + 2 * push * gate_tail.real
            if side:
                continue
            push_psd += push ** 2 * x
            tail_cross += (weighted_dc.conjugate() * gate_tail).real
            from_taps = per_vb1 * b1 + per_vb2 * b2
            if x > 1e-6 * self.tail[0]:
                groups["tail"] += psd
            elif network > 0 and abs(network - from_taps) <= 0.05 * network:
                groups["tap"] += psd
            else:
                groups["gates"] += psd
        self.groups = groups
        self.psd_push = push_psd

        # Share of the gates' correlation with X that the tail-gate path explains
        expected = abs(weighted_dc) ** 2 * self.tail[0]
        self.coherence = tail_cross / expected if expected else math.inf


def noise_figures(folder, start, top="xdut"):
    runs = read_runs(folder, start)
    weights = read_weights(folder)
    slopes = Slopes(*runs, weights)

    ac_tail = read_ac(folder, "fm_ac_tail.txt", ("fm_g1", "fm_g2", "fm_cm", "fm_tail", "fm_quad"))
    ac_vb1 = read_ac(folder, "fm_ac_vb1.txt", ("fm_g1", "fm_g2", "fm_vb1", "fm_vb2"))
    ac_vb2 = read_ac(folder, "fm_ac_vb2.txt", ("fm_g1", "fm_g2", "fm_vb1", "fm_vb2"))
    noise_runs = {key: read_sources(os.path.join(folder, f"fm_noise_{key}.txt")) for key in NOISE_RUNS}
    noise = Noise(slopes, noise_runs, ac_tail, ac_vb1, ac_vb2, top)
    return slopes, noise, weights


def print_noise(slopes, noise, weights):
    lines = [
        f"pn_fm_dbc_hz = {dbc_hz(noise.psd[0]):.3f}",
        f"kvco_ghz_v = {slopes.kvco * 1e-9:.6f}",
        f"kg_ghz_v = {slopes.kg * 1e-9:.6f}",
        f"k1_ghz_v = {slopes.k1 * 1e-9:.6f}",
        f"k2_ghz_v = {slopes.k2 * 1e-9:.6f}",
        f"pn_fm_gates_dbc_hz = {dbc_hz(noise.groups['gates']):.3f}",
        f"pn_fm_tap_dbc_hz = {dbc_hz(noise.groups['tap']):.3f}",
        f"pn_fm_tail_dbc_hz = {dbc_hz(noise.groups['tail']):.3f}",
        f"pn_fm_push_dbc_hz = {dbc_hz(noise.psd_push):.3f}",
        f"pn_fm_dc_op_dbc_hz = {dbc_hz(noise.psd_dc[0]):.3f}",
        f"pn_fm_outside_dbc_hz = {dbc_hz(noise.psd[1]):.3f}",
        f"f_ghz = {slopes.frequency * 1e-9:.6f}",
        f"push_khz_pct = {slopes.push_per_step * 1e-3 / (100 * IREF_STEP):.3f}",
        f"g1_nv_rthz = {math.sqrt(noise.density['g1'][0]) * 1e9:.4f}",
        f"g2_nv_rthz = {math.sqrt(noise.density['g2'][0]) * 1e9:.4f}",
        f"gate_network_hz_rthz = {math.sqrt(noise.network[0]):.4f}",
        f"tail_nv_rthz = {math.sqrt(noise.tail[0]) * 1e9:.4f}",
        f"# tail weights {weights[0]:.5g} (PBCF) and {weights[1]:.5g} (PGF); common mode per volt of "
        f"tail bias {slopes.cm_per_tail:.4f} running; slices per volt of tail bias at 1 MHz "
        f"{abs(noise.gamma_dc[0]):.4f} and {abs(noise.gamma_dc[1]):.4f} at the operating point, "
        f"{abs(noise.gamma_run[0]):.4f} and {abs(noise.gamma_run[1]):.4f} running; "
        f"coherence {noise.coherence:.4f}",
    ]
    print("\n".join(lines))


# ---------------------------------------------------------------------------
# Tone check
# ---------------------------------------------------------------------------

def tone_phasor(time, samples, frequency, order=2):
    """Phasor p of the tone in samples = drift + Re(p exp(j 2 pi frequency t)), least squares,
    with a polynomial drift of the given order"""
    time = np.asarray(time, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if len(time) != len(samples) or len(time) < 2 * (order + 3):
        raise MeasureError(f"{len(samples)} samples are too few for a tone fit")
    if frequency * (time[-1] - time[0]) < 2:
        raise MeasureError(f"{(time[-1] - time[0]) * 1e9:.1f} ns hold less than two periods of "
                           f"{frequency * 1e-6:g} MHz")
    scaled = (time - time.mean()) / (time[-1] - time[0])
    angle = 2 * np.pi * frequency * time
    columns = [scaled ** k for k in range(order + 1)] + [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return complex(solution[-2], -solution[-1])


def cycle_means(time, signal, crossings):
    return np.array([span_mean(time, signal, begin, end)
                     for begin, end in zip(crossings[:-1], crossings[1:])])


class Tone:
    """Frequency modulation and node tones of one tone run, as phasors at the tone frequency"""

    def __init__(self, record, start, frequency, weights):
        time = record.time
        fm = []
        for pair, name in ((TANK_I, "tip - tin"), (TANK_Q, "tqp - tqn")):
            crossings = waveform.cycles(time, record.difference(*pair), start, name=name)
            middles = 0.5 * (crossings[1:] + crossings[:-1])
            fm.append(tone_phasor(middles, 1 / np.diff(crossings), frequency))
            if pair is TANK_I:
                i_crossings, i_middles = crossings, middles
        # The mean of I and Q, because a tone on one tank also turns I against Q
        self.fm = 0.5 * (fm[0] + fm[1])
        self.node = {name: tone_phasor(i_middles, cycle_means(time, record.column(name), i_crossings),
                                       frequency)
                     for name in (GATE1, GATE2, CM, PBCF, PGF, VC)}
        self.tail = weights[0] * self.node[PBCF] + weights[1] * self.node[PGF]


def agreement_db(measured, predicted):
    if abs(predicted) == 0:
        raise MeasureError("the prediction is zero")
    return 20 * math.log10(abs(measured) / abs(predicted))


def phase_deg(measured, predicted):
    return math.degrees(cmath.phase(measured / predicted))


TONES = ("gate1", "gate2", "tap", "tail")


def tone_figures(folder, start, tone_start=TONE_START_NS * 1e-9):
    runs = read_runs(folder, start)
    weights = read_weights(folder)
    slopes = Slopes(*runs, weights)
    k1, k2, push = slopes.k1, slopes.k2, slopes.push

    path = os.path.join(folder, "fm_tones.txt")
    tones = read_values(path)
    lines = [f"k1_ghz_v = {k1 * 1e-9:.6f}",
             f"k2_ghz_v = {k2 * 1e-9:.6f}",
             f"push_khz_pct = {slopes.push_per_step * 1e-3 / (100 * IREF_STEP):.3f}"]
    for kind in TONES:
        amplitude = value(tones, f"{kind}_tone_a", path)
        frequency = value(tones, f"{kind}_tone_hz", path)
        record = waveform.read_record(os.path.join(folder, f"fm_tone_{kind}.dat"))
        tone = Tone(record, tone_start, frequency, weights)

        g1_ac, g2_ac, cm_ac, x_ac = read_ac(folder, f"fm_ac_tone_{kind}.txt",
                                            ("fm_g1", "fm_g2", "fm_cm", "fm_tail"))
        source = -1j * amplitude

        # From the tones measured at the gates and the tail lines, with the bench's slopes
        predicted = k1 * tone.node[GATE1] + k2 * tone.node[GATE2] + push * tone.tail
        lines += [f"{kind}_tone_mhz = {frequency * 1e-6:.3f}",
                  f"{kind}_tone_g1_mv = {abs(tone.node[GATE1]) * 1e3:.4f}",
                  f"{kind}_tone_g2_mv = {abs(tone.node[GATE2]) * 1e3:.4f}",
                  f"{kind}_tone_tail_mv = {abs(tone.tail) * 1e3:.4f}",
                  f"{kind}_fm_khz = {abs(tone.fm) * 1e-3:.3f}",
                  f"{kind}_predicted_khz = {abs(predicted) * 1e-3:.3f}",
                  f"{kind}_agreement_db = {agreement_db(tone.fm, predicted):.3f}",
                  f"{kind}_phase_deg = {phase_deg(tone.fm, predicted):.2f}"]
        if kind != "tail":
            # Small signal at the operating point, as .noise sees it
            model = (k1 * g1_ac + k2 * g2_ac + push * x_ac) * source
            lines += [f"{kind}_ac_agreement_db = {agreement_db(tone.fm, model):.3f}",
                      f"{kind}_ac_phase_deg = {phase_deg(tone.fm, model):.2f}"]
        else:
            # The running tail path of the fm bench, and the operating point's, on the measured tail tone
            running = (push + (k1 * g1_ac + k2 * g2_ac) / cm_ac * slopes.cm_per_tail) * tone.tail
            operating = (push + (k1 * g1_ac + k2 * g2_ac) / x_ac) * tone.tail
            lines += [f"tail_running_agreement_db = {agreement_db(tone.fm, running):.3f}",
                      f"tail_running_phase_deg = {phase_deg(tone.fm, running):.2f}",
                      f"tail_dc_op_agreement_db = {agreement_db(tone.fm, operating):.3f}",
                      f"tail_dc_op_phase_deg = {phase_deg(tone.fm, operating):.2f}"]
    return lines


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one Cadiq fm bench run.")
    parser.add_argument("bench", choices=["noise", "tone"])
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--top", default="xdut", help="instance path of the macro")
    parser.add_argument("--start-ns", type=float, default=START_NS, help="start of the measuring window")
    options = parser.parse_args(argv)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"fm.py {options.bench}: no run folder, set SIGNOFF_DIR or --dir", file=sys.stderr)
        return 2
    try:
        if options.bench == "noise":
            print_noise(*noise_figures(folder, options.start_ns * 1e-9, options.top))
        else:
            print("\n".join(tone_figures(folder, options.start_ns * 1e-9)))
    except MeasureError as error:
        print(f"fm.py {options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
