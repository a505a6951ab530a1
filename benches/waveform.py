# ---------------------------------------------------------------------------
# waveform.py  Waveform and netlist measurements for the Cadiq benches
# ---------------------------------------------------------------------------

import os
import re

import numpy as np

MINIMUM_CYCLES      = 3       # cycles in any measuring window
MINIMUM_SAMPLES     = 10      # time points a cycle, on average
PERIOD_SPREAD       = 1.2     # longest over shortest period in a window
LOGIC_THRESHOLD     = 0.5     # V, a bit or done reads high above this
GROUND              = ("0", "gnd")
KIT_PREFIX          = "sky130_fd_pr__"


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# wrdata records
# ---------------------------------------------------------------------------

def normal_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1).strip() if match else name


class Record:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.time = data[:, 0]
        self.index = {}
        for position, name in enumerate(names[1:], start=1):
            self.index.setdefault(normal_name(name), []).append(position)

    def has(self, name):
        return normal_name(name) in self.index

    def column(self, name):
        positions = self.index.get(normal_name(name))
        if not positions:
            raise MeasureError(f"{self.path}: no column for {name} "
                               f"(header: {' '.join(self.names)})")
        first = self.data[:, positions[0]]
        for position in positions[1:]:
            if not np.array_equal(first, self.data[:, position]):
                raise MeasureError(f"{self.path}: {name} appears in more than "
                                   "one column with different values")
        return first

    def difference(self, plus, minus):
        return self.column(plus) - self.column(minus)


def _first_bad_row(path, lines, width):
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"{path}:{number}: {len(fields)} values where the header names {width}"
        try:
            values = [float(field) for field in fields]
        except ValueError:
            return f"{path}:{number}: not a number in '{line.strip()[:60]}'"
        if not all(np.isfinite(values)):
            return f"{path}:{number}: value is not finite in '{line.strip()[:60]}'"
    return f"{path}: unreadable rows"


def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    names = lines[0].split() if lines else []
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: header must start with time "
                           "(wrdata with wr_singlescale and wr_vecnames)")

    body = lines[1:]
    try:
        data = np.loadtxt(body, ndmin=2) if any(line.strip() for line in body) \
            else np.empty((0, len(names)))
    except ValueError:
        raise MeasureError(_first_bad_row(path, body, len(names))) from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasureError(_first_bad_row(path, body, len(names)))
    if len(data) < 2:
        raise MeasureError(f"{path}: {len(data)} data rows")

    # Repeated time points are dropped and a step back is refused, because a
    # record that restarts holds more than one run.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 3
        raise MeasureError(f"{path}:{row}: time steps back")
    data = data[np.concatenate(([True], step > 0))]
    return Record(path, names, data)


def read_raw(path, unnamed=False):
    """Node voltages of an ngspice ASCII rawfile: time and {node: values}. The extraction's
    unnamed nets (a_..._...#) are left out unless unnamed is set."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
        numbers = [line.split()[-1] for line in lines[values:] if line.strip()]
        data = np.array(numbers, dtype=float).reshape(points, count)
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ngspice ASCII rawfile ({error})") from None
    if points < 1 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: no points, or a value that is not finite")
    time_s = data[:, 0]
    nodes = {}
    for k, name in enumerate(names[1:], start=1):
        if name.startswith("v(") and name.endswith(")") and (unnamed or "#" not in name):
            nodes[name[2:-1].lower()] = data[:, k]
    return time_s, nodes


# ---------------------------------------------------------------------------
# Cycles
# ---------------------------------------------------------------------------

def rising_crossings(time, signal, level=0.0):
    below = signal < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def fraction_time(time, fraction):
    return time[0] + fraction * (time[-1] - time[0])


def cycles(time, signal, start, stop=None, name="signal", steady=True):
    stop = time[-1] if stop is None else stop
    crossings = rising_crossings(time, signal)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < MINIMUM_CYCLES + 1:
        raise MeasureError(f"{name}: {max(len(crossings) - 1, 0)} whole cycles between "
                           f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                           f"{MINIMUM_CYCLES} needed (no oscillation?)")

    periods = np.diff(crossings)
    if steady and periods.max() > PERIOD_SPREAD * periods.min():
        raise MeasureError(f"{name}: periods from {periods.min() * 1e12:.1f} to "
                           f"{periods.max() * 1e12:.1f} ps, not a steady oscillation")

    inside = np.count_nonzero((time >= crossings[0]) & (time <= crossings[-1]))
    density = inside / (len(crossings) - 1)
    if density < MINIMUM_SAMPLES:
        raise MeasureError(f"{name}: {density:.1f} time points a cycle, "
                           f"{MINIMUM_SAMPLES} needed (limit the time step)")
    return crossings


def frequency(time, signal, start, stop=None, name="signal"):
    crossings = cycles(time, signal, start, stop, name)
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def _vertex(time, signal, index):
    if index == 0 or index == len(time) - 1:
        return signal[index]
    t0, t1, t2 = time[index - 1:index + 2]
    y0, y1, y2 = signal[index - 1:index + 2]
    slope = (y1 - y0) / (t1 - t0)
    curvature = ((y2 - y1) / (t2 - t1) - slope) / (t2 - t0)
    if curvature == 0:
        return y1
    peak = 0.5 * (t0 + t1) - slope / (2 * curvature)
    return y0 + slope * (peak - t0) + curvature * (peak - t0) * (peak - t1)


def cycle_extremes(time, signal, crossings):
    first = np.searchsorted(time, crossings[:-1], side="right")
    last = np.searchsorted(time, crossings[1:], side="right")
    highs = np.empty(len(first))
    lows = np.empty(len(first))

    # highest and lowest point, refined by a parabola
    for k, (begin, end) in enumerate(zip(first, last)):
        part = signal[begin:end]
        highs[k] = _vertex(time, signal, begin + int(np.argmax(part)))
        lows[k] = _vertex(time, signal, begin + int(np.argmin(part)))
    return highs, lows


# ---------------------------------------------------------------------------
# Frequency, swing and phase
# ---------------------------------------------------------------------------

def swing(time, signal, start, name="signal"):
    crossings = cycles(time, signal, start, name=name)
    highs, lows = cycle_extremes(time, signal, crossings)
    return float(np.mean(highs - lows))


def wrap_degrees(angle):
    """Wrap to (-180, 180]"""
    return 180.0 - np.mod(180.0 - angle, 360.0)


def cycle_phasor(time, signal, begin, end):
    """Fundamental of one cycle as A exp(j phi) for A cos(w (t - begin) + phi).

    The signal is taken as piecewise linear between time points and its
    product with the exponential is integrated exactly, which keeps the
    phase free of the time step's bias.
    """
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end])) - begin
    values = np.concatenate(([np.interp(begin, time, signal)], signal[inside],
                             [np.interp(end, time, signal)]))
    period = end - begin
    omega = 2 * np.pi / period
    rotor = np.exp(-1j * omega * points)
    slopes = np.diff(values) / np.diff(points)
    integral = (1j / omega) * (values[-1] * rotor[-1] - values[0] * rotor[0]) \
        + np.sum(slopes * np.diff(rotor)) / omega ** 2
    return 2 * integral / period


def quadrature_error(time, i_signal, q_signal, start, names=("I", "Q")):
    """(phase I - phase Q) - 90 degrees, circular mean over the cycles of I"""
    crossings = cycles(time, i_signal, start, name=names[0])
    q_crossings = cycles(time, q_signal, start, name=names[1])
    if abs(len(q_crossings) - len(crossings)) > 1:
        raise MeasureError(f"{names[0]} and {names[1]} make {len(crossings) - 1} and "
                           f"{len(q_crossings) - 1} cycles, not one frequency")

    errors = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        i_phasor = cycle_phasor(time, i_signal, begin, end)
        q_phasor = cycle_phasor(time, q_signal, begin, end)
        errors.append(np.angle(i_phasor / q_phasor, deg=True) - 90.0)

    mean = np.mean(np.exp(1j * np.radians(errors)))
    return float(wrap_degrees(np.angle(mean, deg=True)))


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def envelope(time, signal, start, name="signal"):
    """Half the peak to peak of every cycle after start, at its middle"""
    crossings = cycles(time, signal, start, name=name, steady=False)
    highs, lows = cycle_extremes(time, signal, crossings)
    return 0.5 * (crossings[:-1] + crossings[1:]), 0.5 * (highs - lows)


def settle_time(middles, amplitudes, final_start, fraction=0.9, name="signal"):
    """First time after which the envelope stays at fraction of its final value or above"""
    final = amplitudes[middles >= final_start]
    if len(final) < 2:
        raise MeasureError(f"{name}: {len(final)} cycles in the final part of the record")
    threshold = fraction * float(np.mean(final))

    low = np.flatnonzero(amplitudes < threshold)
    if len(low) == 0:
        raise MeasureError(f"{name}: envelope is already {100 * fraction:.0f}% of its final "
                           "value in the first cycle, settling is not resolved")
    k = low[-1]
    if k == len(amplitudes) - 1:
        raise MeasureError(f"{name}: envelope ends below {100 * fraction:.0f}% of its final value")
    a0, a1 = amplitudes[k], amplitudes[k + 1]
    t0, t1 = middles[k], middles[k + 1]
    return float(t0 + (threshold - a0) * (t1 - t0) / (a1 - a0))


def startup_time(time, signal, enable, fraction=0.9, final_share=0.1, name="signal"):
    middles, amplitudes = envelope(time, signal, enable, name)
    final_start = fraction_time(time, 1.0 - final_share)
    return settle_time(middles, amplitudes, final_start, fraction, name) - enable


# ---------------------------------------------------------------------------
# Counter
# ---------------------------------------------------------------------------

def logic_high(record, name):
    return bool(record.column(name)[-1] > LOGIC_THRESHOLD)


def read_count(record, bits=20, stem="cnt"):
    return sum(1 << k for k in range(bits) if logic_high(record, f"{stem}{k}"))


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

class Instance:
    def __init__(self, name, nodes, model):
        self.name = name
        self.nodes = nodes
        self.model = model


class Device:
    def __init__(self, path, model, terminals):
        self.path = path
        self.model = model
        self.terminals = terminals


class Netlist:
    def __init__(self):
        self.subcircuits = {}
        self.top = []
        self.globals = set()


def _strip_comment(line):
    line = re.split(r"\s\$\s|\s\$$|;|//", line, maxsplit=1)[0]
    return line.rstrip()


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""", line)


def _logical_lines(path, text, title):
    lines = text.splitlines()[1:] if title else text.splitlines()
    joined = []
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = _strip_comment(line).strip()
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        elif line:
            joined.append(line)
    return [line.lower() for line in joined]


def _instance(path, tokens):
    items = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        items.append(token)
    if len(items) < 2:
        raise MeasureError(f"{path}: instance {tokens[0]} has no nodes or no subcircuit")
    return Instance(tokens[0], items[:-1], items[-1])


def _parse_file(path, netlist, title, seen):
    real = os.path.realpath(path)
    if real in seen:
        return
    seen.add(real)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    stack = []
    in_control = False
    for line in _logical_lines(path, text, title):
        tokens = _tokens(line)
        keyword = tokens[0]
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword == ".end":
            break
        elif keyword == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"{path}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            stack.append((tokens[1], ports, []))
        elif keyword == ".ends":
            if not stack:
                raise MeasureError(f"{path}: .ends without .subckt")
            name, ports, body = stack.pop()
            known = netlist.subcircuits.get(name)
            if known and (known[0] != ports or
                          [(i.name, i.nodes, i.model) for i in known[1]] !=
                          [(i.name, i.nodes, i.model) for i in body]):
                raise MeasureError(f"{path}: subcircuit {name} defined twice, differently")
            netlist.subcircuits[name] = (ports, body)
        elif keyword == ".global":
            netlist.globals.update(tokens[1:])
        elif keyword in (".include", ".inc"):
            target = tokens[1].strip("'\"") if len(tokens) > 1 else ""
            # Absolute paths are the PDK's models and carry no cells.
            if not os.path.isabs(target):
                included = os.path.join(os.path.dirname(path), target)
                if not os.path.exists(included):
                    raise MeasureError(f"{path}: included file {target} not found")
                _parse_file(included, netlist, False, seen)
        elif keyword.startswith("x"):
            instance = _instance(path, tokens)
            (stack[-1][2] if stack else netlist.top).append(instance)
    if stack:
        raise MeasureError(f"{path}: subcircuit {stack[-1][0]} has no .ends")


def read_netlist(folder, deck="run.sp", cells="cells.spice"):
    netlist = Netlist()
    seen = set()
    _parse_file(os.path.join(folder, deck), netlist, True, seen)
    _parse_file(os.path.join(folder, cells), netlist, False, seen)
    return netlist


def kit_terminals(model):
    if "fet" in model and "01v8" in model:
        return ("d", "g", "s", "b")
    if model.startswith(KIT_PREFIX + "cap_mim_m3_"):
        return ("c0", "c1")
    if re.match(KIT_PREFIX + r"res_(x?high|generic)_po", model):
        return ("r0", "r1", "b")
    return None


def _expand(netlist, instance, path, nets, devices, stack):
    model = instance.model
    if model.startswith(KIT_PREFIX):
        terminals = kit_terminals(model)
        if terminals is None:
            raise MeasureError(f"{path}: {model} is not a known 1.8 V device")
        if len(terminals) != len(nets):
            raise MeasureError(f"{path}: {model} has {len(nets)} nodes, "
                               f"{len(terminals)} expected")
        devices.append(Device(path, model, dict(zip(terminals, nets))))
        return

    if model not in netlist.subcircuits:
        raise MeasureError(f"{path}: subcircuit {model} is not defined")
    if model in stack:
        raise MeasureError(f"{path}: subcircuit {model} instantiates itself")
    ports, body = netlist.subcircuits[model]
    if len(ports) != len(nets):
        raise MeasureError(f"{path}: {len(nets)} nodes on {model}, which has {len(ports)} ports")

    mapping = dict(zip(ports, nets))
    for child in body:
        child_nets = []
        for node in child.nodes:
            if node in GROUND:
                child_nets.append("0")
            elif node in mapping:
                child_nets.append(mapping[node])
            elif node in netlist.globals:
                child_nets.append(node)
            else:
                child_nets.append(f"{path}.{node}")
        _expand(netlist, child, f"{path}.{child.name}", child_nets, devices,
                stack + [model])


def kit_devices(netlist, prefix):
    """Every kit device whose instance path starts with prefix"""
    prefix = prefix.lower()
    devices = []
    for instance in netlist.top:
        if not (instance.name.startswith(prefix) or prefix.startswith(instance.name + ".")):
            continue
        nets = ["0" if node in GROUND else node for node in instance.nodes]
        _expand(netlist, instance, instance.name, nets, devices, [])
    devices = [device for device in devices if device.path.startswith(prefix)]
    if not devices:
        raise MeasureError(f"no kit device under {prefix}")
    return devices


# ---------------------------------------------------------------------------
# Device stress
# ---------------------------------------------------------------------------

class Stress:
    def __init__(self, value, device, pair, time):
        self.value = value
        self.device = device
        self.pair = pair
        self.time = time


def device_stress(record, devices):
    """Largest voltage between any two terminals of any device over the record"""
    zero = np.zeros_like(record.time)
    worst = None
    for device in devices:
        names = list(device.terminals)
        waves = []
        for terminal in names:
            net = device.terminals[terminal]
            if net == "0":
                waves.append(zero)
            elif record.has(net):
                waves.append(record.column(net))
            else:
                raise MeasureError(f"{record.path}: net {net} (terminal {terminal} of "
                                   f"{device.path}) was not saved")
        stacked = np.vstack(waves)
        spread = stacked.max(axis=0) - stacked.min(axis=0)
        k = int(np.argmax(spread))
        if worst is None or spread[k] > worst.value:
            pair = (names[int(np.argmax(stacked[:, k]))], names[int(np.argmin(stacked[:, k]))])
            worst = Stress(float(spread[k]), device, pair, float(record.time[k]))
    return worst
