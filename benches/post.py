#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post.py  Figures from the waveforms of one bench run
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

# benches/waveform.py, ahead of the standard module of the same name
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import waveform                                # noqa: E402
from waveform import MeasureError              # noqa: E402

TANK_I  = ("tip", "tin")
TANK_Q  = ("tqp", "tqn")
LO_I    = ("loip", "loin")
LO_Q    = ("loqp", "loqn")
BITS    = 20

START_V = 0.05      # V, a tank whose envelope ends below this has not started: the kick is 1 mV

# Decimal places by unit, so that no figure is printed in exponent form
PLACES  = {"ghz": 6, "mhz": 3, "vpp": 4, "v": 4, "deg": 3, "ns": 3, "counts": 4}


class Figures:
    def __init__(self):
        self.lines = []

    def add(self, name, value, places=None):
        if places is None:
            places = PLACES[name.rsplit("_", 1)[-1]]
        self.lines.append(f"{name} = {value:.{places}f}")

    def note(self, text):
        self.lines.append(f"# {text}")


def load(folder, file_name):
    return waveform.read_record(os.path.join(folder, file_name))


def differential(record, pair):
    return record.difference(*pair)


def frequency_ghz(record, pair):
    time = record.time
    start = waveform.fraction_time(time, 0.5)
    return 1e-9 * waveform.frequency(time, differential(record, pair), start, name=" - ".join(pair))


def whole_cycle_mean(time, signal, begin, end):
    """Mean of a piecewise-linear signal from begin to end"""
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, signal)], signal[inside],
                             [np.interp(end, time, signal)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (end - begin))


def read_bias(path):
    """NET = VOLTS lines written by the deck at its operating point"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    bias = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("*"):
            continue
        parts = line.split("=")
        try:
            if len(parts) != 2 or not parts[0].strip():
                raise ValueError
            bias[parts[0].strip().lower()] = float(parts[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a 'net = volts' line: '{line.strip()[:60]}'") from None
    if not bias:
        raise MeasureError(f"{path}: no bias values")
    return bias


def ending_amplitude(middles, amplitudes, final_start):
    """Mean envelope from final_start on; zero where a kick has died out and left no cycle there"""
    ending = amplitudes[middles >= final_start]
    return float(np.mean(ending)) if len(ending) else 0.0


def gate_offset(record, bias, pair):
    """Largest offset of a net's mean over the whole tank cycles of the record from its bias.
    Whole cycles, because a gate swings by half a volt and a part cycle would move its mean."""
    time = record.time
    crossings = waveform.cycles(time, differential(record, pair), time[0], name=" - ".join(pair))
    begin, end = crossings[0], crossings[-1]
    offsets = {net: whole_cycle_mean(time, record.column(net), begin, end) - volts
               for net, volts in bias.items()}
    worst = max(offsets, key=lambda net: abs(offsets[net]))
    return abs(offsets[worst]), worst


def swing_vpp(record, pair):
    time = record.time
    start = waveform.fraction_time(time, 0.5)
    return waveform.swing(time, differential(record, pair), start, name=" - ".join(pair))


def error_deg(record, i_pair, q_pair):
    time = record.time
    start = waveform.fraction_time(time, 0.5)
    error = waveform.quadrature_error(time, differential(record, i_pair), differential(record, q_pair),
                                  start, names=(" - ".join(i_pair), " - ".join(q_pair)))

    # Rounded before the wrap, so that -179.9996 prints as 180.000 and never as -180.000
    return float(waveform.wrap_degrees(round(error, PLACES["deg"])))


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def tune(folder, options, figures):
    f_lo = frequency_ghz(load(folder, "tune_lo.dat"), TANK_I)
    f_hi = frequency_ghz(load(folder, "tune_hi.dat"), TANK_I)
    figures.add("f_vc_lo_ghz", f_lo)
    figures.add("f_vc_hi_ghz", f_hi)
    figures.add("f_low_ghz", min(f_lo, f_hi))
    figures.add("f_high_ghz", max(f_lo, f_hi))


def stress(folder, record, top, figures):
    devices = waveform.kit_devices(waveform.read_netlist(folder), top)
    worst = waveform.device_stress(record, devices)
    figures.add("stress_v", worst.value)
    figures.note(f"stress_v set by {worst.device.path} ({worst.device.model}) "
                 f"{worst.pair[0]}-{worst.pair[1]} at {worst.time * 1e9:.3f} ns, "
                 f"{len(devices)} devices checked")


def osc(folder, options, figures):
    record = load(folder, "osc.dat")
    swing_i = swing_vpp(record, TANK_I)
    swing_q = swing_vpp(record, TANK_Q)
    frequency = frequency_ghz(record, TANK_I)

    figures.add("swing_i_vpp", swing_i)
    figures.add("swing_q_vpp", swing_q)
    figures.add("swing_vpp", min(swing_i, swing_q))
    stress(folder, record, options.top, figures)
    figures.add("f_ghz", frequency)
    if options.gate_bias:
        bias = read_bias(os.path.join(folder, options.gate_bias))
        offset, net = gate_offset(record, bias, TANK_I)
        figures.add("gate_offset_mv", 1000 * offset, places=3)
        figures.note(f"gate_offset_mv set by {net}")


def quad(folder, options, figures):
    record = load(folder, "quad.dat")
    figures.add("error_deg", error_deg(record, TANK_I, TANK_Q))
    figures.add("f_ghz", frequency_ghz(record, TANK_I))


def startup(folder, options, figures):
    if options.enable_ns is None:
        raise MeasureError("startup needs --enable-ns")
    record = load(folder, "startup.dat")
    time = record.time
    enable = options.enable_ns * 1e-9
    if not time[0] <= enable < time[-1]:
        raise MeasureError(f"enable edge {options.enable_ns} ns lies outside the record")

    times = {}
    for key, pair in (("i", TANK_I), ("q", TANK_Q)):
        name = " - ".join(pair)
        signal = differential(record, pair)
        # The envelope once, for the start test and the settling time alike
        middles, amplitudes = waveform.envelope(time, signal, enable, name)
        final_start = waveform.fraction_time(time, 0.9)
        final = ending_amplitude(middles, amplitudes, final_start)
        if final < START_V:
            # A tank that has not started has no t90 within the record; the record's length from
            # the enable edge stands for it as a lower bound, so that the row fails and does not err
            figures.note(f"{name} has not started: envelope {1e3 * final:.2f} mV at the end of the "
                         f"record, t90 given as the record's length from the enable edge, a lower bound")
            times[key] = time[-1] - enable
        else:
            times[key] = waveform.settle_time(middles, amplitudes, final_start, name=name) - enable

    figures.add("t90_ns", 1e9 * max(times.values()))
    figures.add("t90_i_ns", 1e9 * times["i"])
    figures.add("t90_q_ns", 1e9 * times["q"])
    if max(times.values()) < time[-1] - enable:
        figures.add("error_deg", error_deg(record, TANK_I, TANK_Q))


def lo(folder, options, figures):
    record = load(folder, "lo.dat")
    error = error_deg(record, LO_I, LO_Q)
    swing_i = swing_vpp(record, LO_I)
    swing_q = swing_vpp(record, LO_Q)
    frequency = frequency_ghz(record, LO_I)

    figures.add("error_deg", error)
    figures.add("swing_i_vpp", swing_i)
    figures.add("swing_q_vpp", swing_q)
    figures.add("f_ghz", frequency)


def count(folder, options, figures):
    if options.window_ns is None:
        raise MeasureError("count needs --window-ns START,LENGTH")
    record = load(folder, "count.dat")
    time = record.time
    start, length = (value * 1e-9 for value in options.window_ns)
    if length <= 0 or start < time[0] or start + length > time[-1]:
        raise MeasureError(f"window {options.window_ns[0]} ns + {options.window_ns[1]} ns "
                           "lies outside the record")

    if not waveform.logic_high(record, "done"):
        raise MeasureError(f"{record.path}: done is low at the end of the record")
    value = waveform.read_count(record, BITS)
    frequency = waveform.frequency(time, differential(record, TANK_I), start, start + length,
                               name="tip - tin")
    expected = frequency * length / 16

    figures.add("count", value, 0)
    figures.add("expected", expected, 4)
    figures.add("error_counts", value - expected)
    figures.add("f_ghz", 1e-9 * frequency)

    # Over the whole record, enable edge included, on the devices under --stress-top only
    if options.stress_top:
        stress(folder, record, options.stress_top, figures)


def device_stress(folder, options, figures):
    if not options.record or not options.stress_top:
        raise MeasureError("stress needs --record FILE and --stress-top PREFIX")
    stress(folder, load(folder, options.record), options.stress_top, figures)


BENCHES = {"tune": tune, "osc": osc, "quad": quad, "startup": startup, "lo": lo, "count": count,
           "stress": device_stress}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def window(text):
    try:
        start, length = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError("expected START,LENGTH in ns") from None
    return start, length


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one Cadiq bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--top", default="xdut", help="instance path prefix of the macro")
    parser.add_argument("--enable-ns", type=float, help="enable edge, startup only")
    parser.add_argument("--window-ns", type=window, help="START,LENGTH of the count window")
    parser.add_argument("--stress-top", help="instance path prefix of the devices that stress_v covers")
    parser.add_argument("--record", help="wrdata file, stress only")
    parser.add_argument("--gate-bias", help="file of the gates' operating-point bias, osc only")
    options = parser.parse_args(argv)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post.py {options.bench}: no run folder, set SIGNOFF_DIR or --dir", file=sys.stderr)
        return 2

    # Every figure is measured before any is printed.
    figures = Figures()
    try:
        BENCHES[options.bench](folder, options, figures)
    except MeasureError as error:
        print(f"post.py {options.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures.lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
