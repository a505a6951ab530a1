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
IREF_STEP     = 0.01      # relative IREF step of the third transient
VC_STEP_V     = 0.1       # Vc + 50 mV less Vc - 50 mV
NOISE_MATCH   = 1e-5      # sum of the listed sources against ngspice's total, relative
GROWTH_LIMIT  = 1.02      # envelope at the end of the window over its start
COHERENCE     = (0.8, 1.25)

TANK_I   = ("xdut.tip", "xdut.tin")
TANK_Q   = ("xdut.tqp", "xdut.tqn")
GATE     = "fm_gate"
CM       = "fm_cm"
PBC      = "xdut.pbc"
PG       = "xdut.xcore.pg"
VC       = "vc"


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
                     for name in (GATE, CM, PBC, PG, VC)}

    def tail(self, weights):
        return weights[0] * self.mean[PBC] + weights[1] * self.mean[PG]


class Slopes:
    """Gate slope and tail pushing from three transients: Vc - 50 mV, Vc + 50 mV, and the
    latter with IREF up by IREF_STEP. Each step moves the frequency by kg dG + push dX, with G
    the mean gate voltage and X the tail bias; the two steps give both slopes."""

    def __init__(self, low, high, step, weights):
        d_f = np.array([high.frequency - low.frequency, step.frequency - high.frequency])
        d_gate = np.array([high.mean[GATE] - low.mean[GATE], step.mean[GATE] - high.mean[GATE]])
        d_tail = np.array([high.tail(weights) - low.tail(weights),
                           step.tail(weights) - high.tail(weights)])
        if abs(d_gate[0]) < 1e-3:
            raise MeasureError(f"the Vc step moved the mean gate by {d_gate[0] * 1e3:.3f} mV only")
        if abs(d_tail[1]) < 1e-5:
            raise MeasureError(f"the IREF step moved the tail bias by {d_tail[1] * 1e6:.3f} uV only")
        matrix = np.column_stack((d_gate, d_tail))
        self.kg, self.push = np.linalg.solve(matrix, d_f)

        self.kg_path = d_f[0] / d_gate[0]
        d_vc = high.mean[VC] - low.mean[VC]
        if abs(d_vc) < 0.5 * VC_STEP_V:
            raise MeasureError(f"Vc moved by {d_vc * 1e3:.3f} mV between the slope runs")
        self.kvco = d_f[0] / d_vc
        self.frequency = 0.5 * (low.frequency + high.frequency)
        self.push_per_step = self.push * d_tail[1]
        self.cm_per_tail = (step.mean[CM] - high.mean[CM]) / d_tail[1]


def read_runs(folder, start, names=("fm_lo.dat", "fm_hi.dat", "fm_step.dat")):
    return [Run(waveform.read_record(os.path.join(folder, name)), start) for name in names]


def read_weights(folder):
    path = os.path.join(folder, "fm_weights.txt")
    values = read_values(path)
    return value(values, "weight_fixed", path), value(values, "weight_feedback", path)


# ---------------------------------------------------------------------------
# FM noise
# ---------------------------------------------------------------------------

class Noise:
    """Frequency noise at the offset, source by source.

    The enabled operating point moves the tank common mode with the tail current one way, the
    running cores the other, and the gates follow the common mode through their coupling
    capacitors. That path is therefore taken out of the gate noise as computed at the operating
    point (gamma_dc per volt of tail bias X) and put back as it acts while running: the running
    common-mode slope from the IREF step times the common mode's pull on the gates at the
    offset. Each source is then kg^2 times its gate noise left over plus the running tail slope
    squared times its tail noise.
    """

    def __init__(self, slopes, gate, tail, total, tap, ac_tail, ac_tap, top="xdut"):
        self.slopes = slopes
        g_ac, cm_ac, x_ac, tap_ac = ac_tail
        if abs(x_ac) == 0 or abs(cm_ac) == 0:
            raise MeasureError("the tail injection moved neither the tail bias nor the common mode")
        g_tap, v_tap = ac_tap
        if abs(v_tap) == 0:
            raise MeasureError("the tap injection did not move the tap")
        self.gamma_dc = g_ac / x_ac
        self.gamma_run = (g_ac / cm_ac) * slopes.cm_per_tail
        self.tail_slope = slopes.push + slopes.kg * self.gamma_run
        tap_to_gate = abs(g_tap / v_tap) ** 2

        names = set(gate) | set(tail) | set(total) | set(tap)
        self.inside = {name for name in names if inside(name, top)}
        if not self.inside:
            raise MeasureError(f"no noise source inside {top}")
        sums = {key: [sum(runs.get(name, 0.0) for name in self.inside),
                      sum(runs.get(name, 0.0) for name in names - self.inside)]
                for key, runs in (("gate", gate), ("tail", tail), ("total", total))}
        self.gate, self.tail = sums["gate"], sums["tail"]

        kg2 = self.slopes.kg ** 2
        self.psd = [0.0, 0.0]
        self.network = [0.0, 0.0]
        groups = {"tail": 0.0, "tap": 0.0, "gates": 0.0}
        push = 0.0
        for name in names:
            g, x, t = gate.get(name, 0.0), tail.get(name, 0.0), tap.get(name, 0.0)
            own = g - abs(self.gamma_dc) ** 2 * x
            if own < -0.01 * g - 1e-4 * self.gate[0]:
                raise MeasureError(f"{name}: the tail lines explain more of its gate noise than there is")
            own = max(own, 0.0)
            psd = kg2 * own + abs(self.tail_slope) ** 2 * x
            side = 0 if name in self.inside else 1
            self.psd[side] += psd
            self.network[side] += own
            if side:
                continue
            push += slopes.push ** 2 * x
            if x > 1e-6 * self.tail[0]:
                groups["tail"] += psd
            elif g > 0 and abs(g - tap_to_gate * t) <= 0.05 * g:
                groups["tap"] += psd
            else:
                groups["gates"] += psd
        self.groups = groups
        self.psd_push = push

        # What the operating point alone gives: gate and tail lines summed with their own
        # correlation, from the run of their sum
        cross = 0.5 * (sums["total"][0] - self.gate[0] - self.tail[0])
        self.psd_dc = kg2 * self.gate[0] + slopes.push ** 2 * self.tail[0] \
            + 2 * slopes.kg * slopes.push * cross
        self.coherence = cross / (self.gamma_dc.real * self.tail[0]) \
            if self.gamma_dc.real * self.tail[0] else math.inf


def noise_figures(folder, start, top="xdut"):
    low, high, step = read_runs(folder, start)
    weights = read_weights(folder)
    slopes = Slopes(low, high, step, weights)

    path = os.path.join(folder, "fm_ac_tail.txt")
    values = read_values(path)
    ac_tail = tuple(value(values, name, path, complex)
                    for name in ("v(fm_gate)", "v(fm_cm)", "v(fm_tail)", "v(fm_tap)"))
    path = os.path.join(folder, "fm_ac_tap.txt")
    values = read_values(path)
    ac_tap = tuple(value(values, name, path, complex) for name in ("v(fm_gate)", "v(fm_tap)"))

    runs = [read_sources(os.path.join(folder, f"fm_noise_{name}.txt"))
            for name in ("gate", "tail", "sum", "tap")]
    noise = Noise(slopes, *runs, ac_tail, ac_tap, top)
    if not COHERENCE[0] <= noise.coherence <= COHERENCE[1]:
        raise MeasureError(f"the gate noise from the tail lines is {noise.coherence:.3f} times the "
                           "part coherent with the tail bias; the tail lines reach the gates some other way")
    return slopes, noise, weights


def print_noise(slopes, noise, weights):
    lines = [
        f"pn_fm_dbc_hz = {dbc_hz(noise.psd[0]):.3f}",
        f"kvco_ghz_v = {slopes.kvco * 1e-9:.6f}",
        f"kg_ghz_v = {slopes.kg * 1e-9:.6f}",
        f"pn_fm_gates_dbc_hz = {dbc_hz(noise.groups['gates']):.3f}",
        f"pn_fm_tap_dbc_hz = {dbc_hz(noise.groups['tap']):.3f}",
        f"pn_fm_tail_dbc_hz = {dbc_hz(noise.groups['tail']):.3f}",
        f"pn_fm_push_dbc_hz = {dbc_hz(noise.psd_push):.3f}",
        f"pn_fm_dc_op_dbc_hz = {dbc_hz(noise.psd_dc):.3f}",
        f"pn_fm_outside_dbc_hz = {dbc_hz(noise.psd[1]):.3f}",
        f"f_ghz = {slopes.frequency * 1e-9:.6f}",
        f"kg_vc_path_ghz_v = {slopes.kg_path * 1e-9:.6f}",
        f"push_khz_pct = {slopes.push_per_step * 1e-3 / (100 * IREF_STEP):.3f}",
        f"gate_nv_rthz = {math.sqrt(noise.gate[0]) * 1e9:.4f}",
        f"gate_network_nv_rthz = {math.sqrt(noise.network[0]) * 1e9:.4f}",
        f"tail_nv_rthz = {math.sqrt(noise.tail[0]) * 1e9:.4f}",
        f"# tail weights {weights[0]:.5g} (PBC) and {weights[1]:.5g} (PG); common mode per volt of "
        f"tail bias {noise.slopes.cm_per_tail:.4f} running; gates per volt of tail bias at 1 MHz "
        f"{abs(noise.gamma_dc):.4f} at the operating point, {abs(noise.gamma_run):.4f} running; "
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
                     for name in (GATE, CM, PBC, PG)}
        self.tail = weights[0] * self.node[PBC] + weights[1] * self.node[PG]


def agreement_db(measured, predicted):
    if abs(predicted) == 0:
        raise MeasureError("the prediction is zero")
    return 20 * math.log10(abs(measured) / abs(predicted))


def phase_deg(measured, predicted):
    return math.degrees(cmath.phase(measured / predicted))


def tone_figures(folder, start):
    low, high, step = read_runs(folder, start)
    weights = read_weights(folder)
    slopes = Slopes(low, high, step, weights)

    path = os.path.join(folder, "fm_tones.txt")
    tones = read_values(path)
    lines = [f"kg_ghz_v = {slopes.kg * 1e-9:.6f}",
             f"push_khz_pct = {slopes.push_per_step * 1e-3 / (100 * IREF_STEP):.3f}"]
    for kind in ("gate", "tap", "tail"):
        amplitude = value(tones, f"{kind}_tone_a", path)
        frequency = value(tones, f"{kind}_tone_hz", path)
        record = waveform.read_record(os.path.join(folder, f"fm_tone_{kind}.dat"))
        tone = Tone(record, start, frequency, weights)

        ac_path = os.path.join(folder, f"fm_ac_tone_{kind}.txt")
        values = read_values(ac_path)
        g_ac, cm_ac, x_ac = (value(values, name, ac_path, complex)
                             for name in ("v(fm_gate)", "v(fm_cm)", "v(fm_tail)"))
        source = -1j * amplitude

        # From the tones measured at the gates and the tail lines, with the bench's slopes
        predicted = slopes.kg * tone.node[GATE] + slopes.push * tone.tail
        lines += [f"{kind}_tone_mhz = {frequency * 1e-6:.3f}",
                  f"{kind}_tone_gate_mv = {abs(tone.node[GATE]) * 1e3:.4f}",
                  f"{kind}_tone_tail_mv = {abs(tone.tail) * 1e3:.4f}",
                  f"{kind}_fm_khz = {abs(tone.fm) * 1e-3:.3f}",
                  f"{kind}_predicted_khz = {abs(predicted) * 1e-3:.3f}",
                  f"{kind}_agreement_db = {agreement_db(tone.fm, predicted):.3f}",
                  f"{kind}_phase_deg = {phase_deg(tone.fm, predicted):.2f}"]
        if kind != "tail":
            # Small signal at the operating point, as .noise sees it
            model = (slopes.kg * g_ac + slopes.push * x_ac) * source
            lines += [f"{kind}_ac_agreement_db = {agreement_db(tone.fm, model):.3f}",
                      f"{kind}_ac_phase_deg = {phase_deg(tone.fm, model):.2f}"]
        else:
            # The running tail path of the fm bench, and the operating point's, on the measured tail tone
            running = (slopes.push + slopes.kg * (g_ac / cm_ac) * slopes.cm_per_tail) * tone.tail
            operating = (slopes.push + slopes.kg * g_ac / x_ac) * tone.tail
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
    parser.add_argument("--start-ns", type=float, default=12.0, help="start of the measuring window")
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
