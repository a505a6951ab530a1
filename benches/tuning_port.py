#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tuning_port.py  K_VCO(f) against its DC value from the tuning-port benches
# ---------------------------------------------------------------------------

import argparse
import cmath
import contextlib
import io
import math
import os
import sys

import numpy as np

# benches/fm.py and waveform.py, ahead of any module of the same name
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import fm                                      # noqa: E402
import waveform                                # noqa: E402
from waveform import MeasureError              # noqa: E402

BAND_HZ        = (1e3, 1e6)   # judged band
CIN_HZ         = 1e5          # input capacitance read here
DC_LIMIT_HZ    = 10.0         # the DC point lies at or below this
DC_PHASE_DEG   = 0.1          # and turns K_VCO by no more than this
POINT_MATCH    = 1e-3         # relative frequency match of a named point
TONE_START_NS  = 300.0        # tone fit window from here, once the loop filter has settled

VC       = "vc"
TAIL     = "fm_tail"
VC_LEAD  = "xdut:vc#branch"
NODES    = (VC, fm.GATE1, fm.GATE2, TAIL, VC_LEAD)
DC_FILE  = "tuning_dc.dat"
AC_FILE  = "tuning_ac.dat"
TONE_RUN = "tuning_tone.dat"
TONE_SET = "tuning_tone.txt"


# ---------------------------------------------------------------------------
# AC records
# ---------------------------------------------------------------------------

def read_sweep(path, names=NODES):
    """Frequency and complex vectors of an AC wrdata record, each vector as its real and
    imaginary column"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    header = lines[0].split() if lines else []
    if not header or header[0].lower() != "frequency":
        raise MeasureError(f"{path}: header must start with frequency "
                           "(AC wrdata with wr_singlescale and wr_vecnames)")
    rows = [line for line in lines[1:] if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(waveform._first_bad_row(path, rows, len(header)))

    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    positions = {}
    for column, name in enumerate(header[1:], start=1):
        positions.setdefault(waveform.normal_name(name), []).append(column)
    vectors = {}
    for name in names:
        found = positions.get(waveform.normal_name(name), [])
        if len(found) != 2:
            raise MeasureError(f"{path}: {name} in {len(found)} columns, a real and an imaginary "
                               "one expected")
        vectors[name] = data[:, found[0]] + 1j * data[:, found[1]]
    return frequency, vectors


def nearest(frequency, target, path):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > POINT_MATCH * target:
        raise MeasureError(f"{path}: no point at {target:g} Hz (nearest {frequency[index]:g} Hz)")
    return index


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def worst(values):
    """The value of largest size, with its sign"""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no value to judge")
    return float(values[int(np.argmax(np.abs(values)))])


def weighted(vectors, k1, k2, push):
    """K_VCO in Hz per volt of v(vc): each path per volt of VC, times its slope"""
    vc = vectors[VC]
    if np.any(vc == 0):
        raise MeasureError("v(vc) is zero at some frequency; is the AC source on vtune?")
    return (k1 * vectors[fm.GATE1] + k2 * vectors[fm.GATE2] + push * vectors[TAIL]) / vc


class Port:
    """K_VCO(f)/K_VCO(0) over the band: the magnitude's largest deviation in dB, signed, the
    largest lag in degrees, and VC's input capacitance"""

    def __init__(self, k1, k2, push, dc, sweep, paths=(DC_FILE, AC_FILE)):
        dc_frequency, dc_vectors = dc
        frequency, vectors = sweep
        if len(dc_frequency) != 1 or dc_frequency[0] > DC_LIMIT_HZ:
            raise MeasureError(f"{paths[0]}: one point at {DC_LIMIT_HZ:g} Hz or below expected")
        self.kvco = weighted(dc_vectors, k1, k2, push)[0]
        if self.kvco == 0:
            raise MeasureError(f"{paths[0]}: K_VCO is zero at DC")
        turn = math.degrees(abs(cmath.phase(self.kvco)))
        if min(turn, 180 - turn) > DC_PHASE_DEG:
            raise MeasureError(f"{paths[0]}: K_VCO turned by {turn:.3f} degrees at "
                               f"{dc_frequency[0]:g} Hz, not a DC value")
        self.tail_share = (push * dc_vectors[TAIL][0] / dc_vectors[VC][0] / self.kvco).real

        low = nearest(frequency, BAND_HZ[0], paths[1])
        high = nearest(frequency, BAND_HZ[1], paths[1])
        self.frequency = frequency[low:high + 1]
        self.ratio = weighted(vectors, k1, k2, push)[low:high + 1] / self.kvco
        self.gain = 20 * np.log10(np.abs(self.ratio))
        # Unwrapped from the DC point, where the ratio is 1
        phase = np.unwrap(np.angle(np.concatenate(([1.0], self.ratio))))[1:]
        self.lag = -np.degrees(phase)
        self.gain_db = worst(self.gain)
        self.lag_deg = float(np.max(self.lag))
        self.gain_at = float(self.frequency[int(np.argmax(np.abs(self.gain)))])
        self.lag_at = float(self.frequency[int(np.argmax(self.lag))])

        point = nearest(frequency, CIN_HZ, paths[1])
        admittance = vectors[VC_LEAD][point] / vectors[VC][point]
        self.cin = admittance.imag / (2 * math.pi * frequency[point])

    def at(self, target):
        index = nearest(self.frequency, target, "the AC sweep")
        return self.gain[index], self.lag[index], self.ratio[index]


def slopes_of(folder, start):
    weights = fm.read_weights(folder)
    return fm.Slopes(*fm.read_runs(folder, start), weights), weights


def port_of(folder, slopes):
    paths = tuple(os.path.join(folder, name) for name in (DC_FILE, AC_FILE))
    return Port(slopes.k1, slopes.k2, slopes.push, read_sweep(paths[0]), read_sweep(paths[1]), paths)


def port_figures(folder, start):
    slopes, _ = slopes_of(folder, start)
    port = port_of(folder, slopes)
    top_gain, top_lag, _ = port.at(BAND_HZ[1])
    return [
        f"gain_db = {port.gain_db:.4f}",
        f"lag_deg = {port.lag_deg:.3f}",
        f"kvco_ghz_v = {port.kvco.real * 1e-9:.6f}",
        f"cin_pf = {port.cin * 1e12:.3f}",
        f"gain_1mhz_db = {top_gain:.4f}",
        f"lag_1mhz_deg = {top_lag:.3f}",
        f"gain_worst_khz = {port.gain_at * 1e-3:.2f}",
        f"lag_worst_khz = {port.lag_at * 1e-3:.2f}",
        f"kvco_step_ghz_v = {slopes.kvco * 1e-9:.6f}",
        f"tail_share_pct = {100 * port.tail_share:.3f}",
        f"k1_ghz_v = {slopes.k1 * 1e-9:.6f}",
        f"k2_ghz_v = {slopes.k2 * 1e-9:.6f}",
        f"push_khz_pct = {slopes.push_per_step * 1e-3 / (100 * fm.IREF_STEP):.3f}",
    ]


# ---------------------------------------------------------------------------
# Tone check
# ---------------------------------------------------------------------------

def tone_figures(folder, start, tone_start):
    """The AC figure at the tone's frequency against a tone on VC in the running oscillator"""
    slopes, weights = slopes_of(folder, start)
    port = port_of(folder, slopes)

    path = os.path.join(folder, TONE_SET)
    settings = fm.read_values(path)
    frequency = fm.value(settings, "tone_hz", path)
    tone = fm.Tone(waveform.read_record(os.path.join(folder, TONE_RUN)), tone_start, frequency, weights)
    vc = tone.node[fm.VC]
    if abs(vc) == 0:
        raise MeasureError(f"{TONE_RUN}: no tone on VC")

    # Measured K_VCO at the tone, from the tank's frequency deviation per volt of VC's tone
    measured = tone.fm / vc
    gain, lag, ratio = port.at(frequency)
    predicted = ratio * port.kvco
    # The same slopes on the gates' and tail line's own tones, which leaves the AC path out
    through_nodes = (slopes.k1 * tone.node[fm.GATE1] + slopes.k2 * tone.node[fm.GATE2]
                     + slopes.push * tone.tail) / vc
    return [
        f"tone_mhz = {frequency * 1e-6:.3f}",
        f"tone_vc_mv = {abs(vc) * 1e3:.4f}",
        f"tone_fm_khz = {abs(tone.fm) * 1e-3:.3f}",
        f"kvco_tone_ghz_v = {abs(measured) * 1e-9:.6f}",
        f"kvco_ac_ghz_v = {abs(predicted) * 1e-9:.6f}",
        f"gain_tone_db = {fm.agreement_db(measured, port.kvco):.4f}",
        f"gain_ac_db = {gain:.4f}",
        f"lag_tone_deg = {-fm.phase_deg(measured, port.kvco):.3f}",
        f"lag_ac_deg = {lag:.3f}",
        f"agreement_db = {fm.agreement_db(measured, predicted):.4f}",
        f"phase_deg = {fm.phase_deg(measured, predicted):.3f}",
        f"nodes_agreement_db = {fm.agreement_db(measured, through_nodes):.4f}",
        f"nodes_phase_deg = {fm.phase_deg(measured, through_nodes):.3f}",
    ]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# Names that fm.py noise prints from the same slope runs; the port's own are left out beside it
FM_NAMES = ("kvco_ghz_v", "kvco_step_ghz_v", "k1_ghz_v", "k2_ghz_v", "push_khz_pct")


def fm_bench_figures(folder, start, top):
    """The fm bench's noise figures, then the tuning-port figures of the same run"""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        fm.print_noise(*fm.noise_figures(folder, start, top))
    port = [line for line in port_figures(folder, start) if line.split(" = ")[0] not in FM_NAMES]
    return printed.getvalue().splitlines() + port


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one Cadiq tuning-port run.")
    parser.add_argument("bench", choices=["port", "fm", "tone"])
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--start-ns", type=float, default=fm.START_NS,
                        help="start of the slope runs' measuring window")
    parser.add_argument("--top", default="xdut", help="instance path of the macro, fm only")
    parser.add_argument("--tone-start-ns", type=float, default=TONE_START_NS,
                        help="start of the tone fit window")
    options = parser.parse_args(argv)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"tuning_port.py {options.bench}: no run folder, set SIGNOFF_DIR or --dir", file=sys.stderr)
        return 2
    try:
        if options.bench == "port":
            lines = port_figures(folder, options.start_ns * 1e-9)
        elif options.bench == "fm":
            lines = fm_bench_figures(folder, options.start_ns * 1e-9, options.top)
        else:
            lines = tone_figures(folder, options.start_ns * 1e-9, options.tone_start_ns * 1e-9)
    except MeasureError as error:
        print(f"tuning_port.py {options.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
