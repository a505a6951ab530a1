#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# leeson.py  Leeson phase-noise bench with the FM term
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT    = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, ROOT)

import fm                                      # noqa: E402
import waveform                                # noqa: E402
from waveform import MeasureError              # noqa: E402
from model import leeson, quadrature, swing, tank   # noqa: E402
from model.leeson import ModelError            # noqa: E402

VC_POINTS   = (0.2, 0.55, 0.9, 1.25, 1.6)
VC_ENDS     = (0.2, 1.6)
OFFSET_HZ   = 1e6
PHASES      = 12          # noise points over half a cycle
F_LOW_HZ    = 10e6        # coupling drive reference, far below the lag's pole
TANK_SWEEP  = "ac lin 561 1.8e9 3.2e9"
TABLE_FILE  = "leeson_table.txt"
TOP_FILE    = "leeson_top.spice"
CORES       = 2

# Columns that the fm transients write, and the nets added to them here
FM_RUNS     = fm.RUN_FILES[:2]
FM_INCLUDES = ("fm_slopes.inc", "fm_weights.inc", "tuning_ac.inc")
EXTRA_NETS  = "v(xdut.xcore.xci_tl) i(v.xdut.vcore)"
TAIL_NODE   = "xdut.xcore.xci_tl"
CORE_SUPPLY = "i(v.xdut.vcore)"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# PBC reaches the core through RPBC. Opening it and closing RPOFF parks the fixed tails' gates
# at VDD, so the feedback tails' current can be read alone.
PBC_SWITCH = "RPBC   PBC  PBCC  1e-3\nRPOFF  PBCC VDD   1e12"


def core_supply_top(text):
    """The top level with the core fed through its own 0 V source, VCORE, so that its supply
    current can be read without naming a device of the extraction, and with PBC behind a switch"""
    text, count = re.subn(r"^(XCORE\s+)VDD(\s)", r"\1VDDC\2", text, flags=re.M | re.I)
    if count != 1:
        raise MeasureError(f"the top level holds {count} XCORE lines fed from VDD, one expected")
    text, count = re.subn(r"^(XCORE\s+\S+\s+\S+\s+\S+\s+\S+\s+)PBC(\s)", r"\1PBCC\2", text,
                          flags=re.M | re.I)
    if count != 1:
        raise MeasureError("the top level's XCORE line does not take PBC fifth")
    text = re.sub(r"^(XCORE\s.*)$", r"\1\nVCORE  VDD  VDDC  0\n" + PBC_SWITCH, text, count=1,
                  flags=re.M | re.I)
    include = os.path.join(ROOT, "spice", "cadiq_ind.spice")
    text, count = re.subn(r"^\.include\s+cadiq_ind\.spice\s*$", f".include {include}", text,
                          flags=re.M | re.I)
    if count != 1:
        raise MeasureError("the top level does not include cadiq_ind.spice once")
    return text


def deck_head(title, vc, environment):
    return "\n".join([
        f"* {title}",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        f".param vc={vc}",
    ]) + "\n"


def replace_once(text, pattern, replacement, what):
    text, count = re.subn(pattern, replacement, text, flags=re.M | re.I)
    if count != 1:
        raise MeasureError(f"benches/fm.sp: {count} matches for {what}, one expected")
    return text


def inline(body, name):
    """The control-section include of benches/fm.sp written out in its place"""
    with open(os.path.join(BENCHES, name)) as handle:
        text = handle.read()
    return replace_once(body, rf"^\.include\s+{re.escape(name)}\s*$", lambda match: text.rstrip("\n"),
                        name)


def fm_deck(vc, environment, top):
    """benches/fm.sp as it is, with the core's supply and tail node written beside its nets"""
    with open(os.path.join(BENCHES, "fm.sp")) as handle:
        lines = handle.read().split("\n", 1)
    body = lines[1]
    # The slope runs' save and wrdata lines are rewritten below, so the includes are written out here
    for name in FM_INCLUDES:
        body = inline(body, name)
    body = replace_once(body, r"^\.include\s+fixture\.inc\s*$",
                        f".include {os.path.join(BENCHES, 'fixture.inc')}", "the fixture")
    body = replace_once(body, r"^\.include\s+\.\./spice/cadiq_qvco\.spice\s*$", f".include {top}",
                        "the top level")
    body = replace_once(body, r"^\.include\s+fm_nodes\.inc\s*$",
                        f".include {os.path.join(BENCHES, 'fm_nodes.inc')}", "the FM nodes")
    body = replace_once(body, r"^\.include\s+settle\.inc\s*$",
                        f".include {os.path.join(BENCHES, 'settle.inc')}", "the settling holds")
    body = replace_once(body, r"^(save xdut\.tip .*)$", r"\1 xdut.xcore.xci_tl v.xdut.vcore#branch",
                        "the saved nets")
    body, count = re.subn(r"^(wrdata fm_\w+\.dat .*)$", rf"\1 {EXTRA_NETS}", body, flags=re.M)
    if count != len(fm.RUN_FILES):
        raise MeasureError(f"benches/fm.sp writes {count} transients, {len(fm.RUN_FILES)} expected")
    return deck_head(f"Cadiq leeson: fm runs at Vc = {vc} V", vc, environment) + body


def fixture_lines(top):
    return "\n".join([
        ".param vcx={vc} ten=1 test=0",
        f".include {os.path.join(BENCHES, 'fixture.inc')}",
        f".include {top}",
    ]) + "\n"


def tank_deck(vc, environment, top):
    """AC sweep of the held I tank, then the core's supply disabled and enabled, and with the
    fixed tails off enabled and disabled"""
    return deck_head(f"Cadiq leeson: tank and tail current at Vc = {vc} V", vc, environment) \
        + fixture_lines(top) + f"""
* Differential test current into the I tank, as in the tank_ac bench
Iac_p  0        xdut.tip dc 0 ac 1
Iac_n  xdut.tin 0        dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let core_a = {CORE_SUPPLY}
echo "disabled_a = $&core_a" > tank_op.txt
{TANK_SWEEP}
let z_re = real(v(xdut.tip) - v(xdut.tin))
let z_im = imag(v(xdut.tip) - v(xdut.tin))
wrdata tank_ac.dat z_re z_im

* Enabled at DC, the tanks balanced
let value = @vsup[dc]
alter ven dc = value
op
let core_a = {CORE_SUPPLY}
echo "enabled_a = $&core_a" >> tank_op.txt

* Fixed tails off, enabled and then disabled, for the feedback tails' own current
alter r.xdut.rpbc = 1e12
alter r.xdut.rpoff = 1e-3
op
let core_a = {CORE_SUPPLY}
echo "feedback_only_a = $&core_a" >> tank_op.txt
alter ven dc = 0
op
let core_a = {CORE_SUPPLY}
echo "feedback_base_a = $&core_a" >> tank_op.txt
.endc
.end
"""


def phase_points(count=PHASES):
    return np.pi * np.arange(count) / count


FORCING = """
* Tank nodes forced; (i_p - i_n) / 2 into 1 ohm is the differential short-circuit current
Vfip   xdut.tip 0  dc {common}
Vfin   xdut.tin 0  dc {common}
Vfqp   xdut.tqp 0  dc {common}
Vfqn   xdut.tqn 0  dc {common}
Fsp    0 lz_out  Vfip  0.5
Fsn    0 lz_out  Vfin -0.5
Rsense lz_out 0  1

* Spare input for .noise, which reports output noise only
Vnin   lz_in  0  dc 0 ac 1
Rnin   lz_in  0  1k
"""


def coupling_deck(vc, environment, top, common, f0):
    """The coupling pair's transadmittance from the Q tank into the I tank at f0 and far below,
    both tanks forced at the running common mode, enabled less disabled"""
    return deck_head(f"Cadiq leeson: coupling drive at Vc = {vc} V", vc, environment) \
        + fixture_lines(top) + FORCING.format(common=common) + f"""
.control
let enabled = @vsup[dc]
alter vfqp acmag = 0.5
alter vfqn acmag = 0.5
alter vfqn acphase = 180
alter ven dc = enabled
ac lin 1 {f0:.6e} {f0:.6e}
print v(lz_out) > couple_high_on.txt
ac lin 1 {F_LOW_HZ:.6e} {F_LOW_HZ:.6e}
print v(lz_out) > couple_low_on.txt
alter ven dc = 0
ac lin 1 {f0:.6e} {f0:.6e}
print v(lz_out) > couple_high_off.txt
ac lin 1 {F_LOW_HZ:.6e} {F_LOW_HZ:.6e}
print v(lz_out) > couple_low_off.txt
.endc
.end
"""


def forcing_lines(common, v_peak, theta, attenuation, lag):
    """I tank at V cos(theta); Q tank at a V sin(theta - lag), the drive that the coupling gates
    see through their series resistors, since at DC they sit at the Q tank's own voltage"""
    i_half = 0.5 * v_peak * math.cos(theta)
    q_half = 0.5 * v_peak * attenuation * math.sin(theta - lag)
    return [f"alter vfip dc = {common + i_half:.6f}", f"alter vfin dc = {common - i_half:.6f}",
            f"alter vfqp dc = {common + q_half:.6f}", f"alter vfqn dc = {common - q_half:.6f}"]


def forced_deck(vc, environment, top, common, v_peak, f0, attenuation, lag, amplitudes, commons):
    """.noise at f0 of the short-circuit differential current into the I tank at each phase of
    the running cycle, enabled and disabled; then the cores' DC currents over a grid of
    amplitudes and common modes for the describing function"""
    lines = [deck_head(f"Cadiq leeson: noise of the running cores at Vc = {vc} V", vc, environment),
             fixture_lines(top), FORCING.format(common=common), ".control\nlet enabled = @vsup[dc]\n"]
    for k, theta in enumerate(phase_points()):
        lines += [f"\n* Phase {k}"] + forcing_lines(common, v_peak, theta, attenuation, lag)
        for state, level in (("on", "enabled"), ("off", "0")):
            lines += [f"alter ven dc = {level}",
                      f"noise v(lz_out) vnin lin 1 {f0:.6e} {f0:.6e} 1",
                      f"print all > noise_{k}_{state}.txt"]

    # Describing function: enabled at every amplitude and common mode, disabled per amplitude
    lines.append("\n* Describing function")
    for j, amplitude in enumerate(amplitudes):
        for state in ("on", "off"):
            grid = commons if state == "on" else commons[:1]
            lines.append(f"alter ven dc = {'enabled' if state == 'on' else 0}")
            for c, level in enumerate(grid):
                for k, theta in enumerate(phase_points()):
                    lines += forcing_lines(level, amplitude, theta, attenuation, lag)
                    lines += ["op", "let differential = (i(vfip) - i(vfin)) / 2",
                              "let common = i(vfip) + i(vfin)",
                              f'echo "d_{j}_{c}_{k}_{state} = $&differential" >> forced_op.txt',
                              f'echo "s_{j}_{c}_{k}_{state} = $&common" >> forced_op.txt']
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

FAILURE = re.compile(r"\berror\b|aborted|fatal|singular matrix|timestep too small", re.I)


def run_ngspice(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    # One thread a run, also where the deck is run by hand
    text, count = re.subn(r"^\.control\s*$", ".control\nset num_threads=1", text, count=1, flags=re.M)
    if count != 1:
        raise MeasureError(f"{deck}: no control block")
    with open(deck, "w") as handle:
        handle.write(text)
    single = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=single).returncode
    with open(log) as handle:
        bad = [line.strip() for line in handle if FAILURE.search(line)]
    if status != 0 or bad:
        detail = bad[0] if bad else f"exit status {status}"
        raise MeasureError(f"{log}: ngspice failed ({detail})")


# ---------------------------------------------------------------------------
# Reading the runs
# ---------------------------------------------------------------------------

def read_sweep(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read the AC sweep ({error})") from None
    if header[:3] != ["frequency", "z_re", "z_im"] or data.shape[1] != 3:
        raise MeasureError(f"{path}: header {' '.join(header)}, frequency z_re z_im expected")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def active_density(folder, k, f0):
    """Noise of every source inside the macro, enabled less disabled, A^2/Hz"""
    densities = []
    for state in ("on", "off"):
        sources = fm.read_sources(os.path.join(folder, f"noise_{k}_{state}.txt"), offset=f0)
        inside = [power for name, power in sources.items() if fm.inside(name)]
        if not inside:
            raise MeasureError(f"{folder}: no noise source inside the macro at phase {k}")
        densities.append(sum(inside))
    return densities[0] - densities[1], densities[1]


def read_coupling(folder):
    values = {}
    for name in ("high_on", "low_on", "high_off", "low_off"):
        path = os.path.join(folder, f"couple_{name}.txt")
        values[name] = fm.value(fm.read_values(path), "v(lz_out)", path, complex)
    return values["high_on"] - values["high_off"], values["low_on"] - values["low_off"]


def read_tank(folder):
    """Resonance, R_p, Q_L from the phase slope and from the -3 dB width"""
    frequency, impedance = read_sweep(os.path.join(folder, "tank_ac.dat"))
    f_tank, r_p = tank.resonance(frequency, impedance)
    return (f_tank, r_p, tank.q_from_phase_slope(frequency, impedance, f_tank),
            tank.q_from_bandwidth(frequency, impedance, f_tank))


def tail_current(folder, runs):
    """Running tail current per core, fixed tail current per core, and K_I, A. The holds,
    replicas and bias of the core draw the disabled current; with the fixed tails off, the
    replicas are off too, so the feedback tails are read against their own disabled base."""
    path = os.path.join(folder, "tank_op.txt")
    op = fm.read_values(path)
    disabled = fm.value(op, "disabled_a", path)
    enabled = fm.value(op, "enabled_a", path)
    feedback = fm.value(op, "feedback_only_a", path) - fm.value(op, "feedback_base_a", path)
    running = (runs.core_a - disabled) / CORES
    fixed_tail = (enabled - disabled - feedback) / CORES
    k_i = feedback / CORES / fixed_tail if fixed_tail > 0 else math.nan
    if not (running > 0 and fixed_tail > 0 and math.isfinite(k_i)):
        raise MeasureError(f"{folder}: tail current {running * 1e3:.4f} mA running and "
                           f"{fixed_tail * 1e3:.4f} mA fixed, not a running core")
    return running, fixed_tail, k_i


AMPLITUDE_SCALES = (0.6, 0.8, 1.0, 1.2, 1.4)   # of the current limit's differential peak
COMMON_STEPS     = (-0.1, -0.05, 0.0, 0.05, 0.1)    # V about the running common mode


def describing_grid(limit_vpp, v_common):
    amplitudes = [0.5 * limit_vpp * scale for scale in AMPLITUDE_SCALES]
    return amplitudes, [v_common + step for step in COMMON_STEPS]


def describing_function(folder, r_parallel, limit_vpp, v_common):
    """Swing and common mode where the forced cores' DC currents balance the tank"""
    amplitudes, commons = describing_grid(limit_vpp, v_common)
    path = os.path.join(folder, "forced_op.txt")
    values = fm.read_values(path)
    theta = phase_points()

    def read(kind, j, c, state):
        return np.array([fm.value(values, f"{kind}_{j}_{c}_{k}_{state}", path) for k in range(PHASES)])

    # The grid climbs in amplitude until the cores can no longer balance their common mode on
    # it; the swing must lie below that point
    balanced, levels = [], []
    for j in range(len(amplitudes)):
        passive = read("d", j, 0, "off")
        fundamentals = [swing.fundamental(theta, read("d", j, c, "on") - passive) for c in range(len(commons))]
        common_currents = [float(np.mean(read("s", j, c, "on"))) for c in range(len(commons))]
        try:
            value, level = swing.balanced_fundamental(commons, common_currents, fundamentals)
        except ModelError:
            if j < 2:
                raise
            break
        balanced.append(value)
        levels.append(level)
    reached = amplitudes[:len(balanced)]
    vpp = swing.describing_swing_vpp(reached, balanced, r_parallel)
    return vpp, float(np.interp(vpp / 2, reached, levels))


class Transients:
    """Frequency, swing, common mode, tail node and core supply of the fm bench's Vc - 50 mV
    and Vc + 50 mV runs. Their mean stands for Vc itself: the swing's curvature over 50 mV is
    far below the model's tolerance, and no transient of its own is run."""

    def __init__(self, folder, start):
        runs = [waveform.read_record(os.path.join(folder, name)) for name in FM_RUNS]
        self.frequency, self.swing, self.common, self.tail, self.supply = [], [], [], [], []
        for record in runs:
            i_signal = record.difference(*fm.TANK_I)
            crossings = waveform.cycles(record.time, i_signal, start, name="tip - tin")
            self.frequency.append(waveform.frequency(record.time, i_signal, start, name="tip - tin"))
            self.swing.append(waveform.swing(record.time, i_signal, start, name="tip - tin"))
            begin, end = crossings[0], crossings[-1]
            self.common.append(fm.span_mean(record.time, record.column(fm.CM), begin, end))
            self.tail.append(fm.span_mean(record.time, record.column(TAIL_NODE), begin, end))
            self.supply.append(fm.span_mean(record.time, record.column(CORE_SUPPLY), begin, end))
        self.f0, self.vpp, self.v_common, self.v_tail, self.core_a = (
            float(np.mean(values)) for values in
            (self.frequency, self.swing, self.common, self.tail, self.supply))


class Point:
    """Everything that the model takes at one Vc, and its figures"""

    def __init__(self, vc, folder, temperature, start):
        self.vc = vc
        kelvin = leeson.kelvin(temperature)

        # Transients of the fm bench, and its FM figure
        self.runs = Transients(folder, start)
        slopes, noise, _ = fm.noise_figures(folder, start)
        self.fm_dbc_hz = fm.dbc_hz(noise.psd[0])

        # Tank and tail current
        self.f_tank, self.r_p, self.q_l, self.q_bandwidth = read_tank(folder)
        self.i_tail, self.i_fixed, self.k_i = tail_current(folder, self.runs)

        # Noise factor from the forced phases
        theta = phase_points()
        pairs = [active_density(folder, k, self.runs.f0) for k in range(PHASES)]
        self.s_active = np.array([pair[0] for pair in pairs])
        self.s_passive = np.array([pair[1] for pair in pairs])
        self.s_eff = leeson.phase_weighted_density(theta, self.s_active)
        self.noise_factor = leeson.noise_factor(self.s_eff, self.r_p, kelvin)

        # Swing: the plan's current limit, then the describing function that the row judges
        high, low = read_coupling(folder)
        self.attenuation, self.lag = swing.coupling_drive(high, low)
        self.in_phase, self.coupling_share, self.m = swing.nmos_steering(self.attenuation, self.lag)
        self.limit_vpp = swing.current_limited_vpp(self.i_tail, self.r_p, self.in_phase)
        self.model_vpp, self.model_common = describing_function(folder, self.r_p, self.limit_vpp,
                                                                self.runs.v_common)
        self.swing_error = swing.swing_error_pct(self.model_vpp, self.runs.vpp)

        # Leeson estimate, on the transistors' swing
        power = leeson.signal_power(self.runs.vpp / 2, self.r_p)
        self.leeson_dbc_hz = leeson.leeson_dbc_hz(self.noise_factor, kelvin, power, self.runs.f0,
                                                  self.q_l, OFFSET_HZ)
        self.total_dbc_hz = leeson.total_dbc_hz(self.leeson_dbc_hz, self.fm_dbc_hz)

        # Quadrature-error spread from the injection picture, recorded beside the Monte Carlo
        self.quad = quadrature.Prediction(self.q_l, self.m, self.attenuation, self.lag, self.f_tank,
                                          self.runs.f0, slopes.k1, slopes.k2, self.runs.vpp / 4)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

COLUMNS = (
    ("Vc",      "V",      lambda p: f"{p.vc:.2f}"),
    ("f0",      "GHz",    lambda p: f"{p.runs.f0 * 1e-9:.4f}"),
    ("R_p",     "ohm",    lambda p: f"{p.r_p:.1f}"),
    ("Q_L",     "",       lambda p: f"{p.q_l:.2f}"),
    ("Q_3dB",   "",       lambda p: f"{p.q_bandwidth:.2f}"),
    ("F",       "",       lambda p: f"{p.noise_factor:.2f}"),
    ("I",       "mA",     lambda p: f"{p.i_tail * 1e3:.4f}"),
    ("K_I",     "",       lambda p: f"{p.k_i:.3f}"),
    ("lag",     "deg",    lambda p: f"{math.degrees(p.lag):.1f}"),
    ("m",       "",       lambda p: f"{p.m:.3f}"),
    ("c_N",     "",       lambda p: f"{p.in_phase:.3f}"),
    ("limit",   "Vpp",    lambda p: f"{p.limit_vpp:.4f}"),
    ("model",   "Vpp",    lambda p: f"{p.model_vpp:.4f}"),
    ("tran",    "Vpp",    lambda p: f"{p.runs.vpp:.4f}"),
    ("error",   "%",      lambda p: f"{p.swing_error:+.2f}"),
    ("V_cm",    "V",      lambda p: f"{p.model_common:.3f}"),
    ("tran",    "V",      lambda p: f"{p.runs.v_common:.3f}"),
    ("Leeson",  "dBc/Hz", lambda p: f"{p.leeson_dbc_hz:.2f}"),
    ("FM",      "dBc/Hz", lambda p: f"{p.fm_dbc_hz:.2f}"),
    ("total",   "dBc/Hz", lambda p: f"{p.total_dbc_hz:.2f}"),
    ("quad",    "deg",    lambda p: f"{3 * p.quad.sigma:.2f}"),
)


def table(points, corner, seconds):
    widths = [max(len(name), len(unit), 8) for name, unit, _ in COLUMNS]
    rows = [[name for name, _, _ in COLUMNS], [unit for _, unit, _ in COLUMNS]]
    rows += [[cell(point) for _, _, cell in COLUMNS] for point in points]
    lines = [f"Leeson estimate with the FM term at {corner}, per Vc ({seconds:.0f} s for the corner)",
             "f0, swing, common mode and supply from the fm transients at Vc -/+ 50 mV; R_p and Q_L "
             "from the held tank's AC sweep; F from quasi-static .noise at forced tank phases "
             "(ngspice has no periodic noise analysis); limit is the current limit with the coupling "
             "share, model the describing function of the forced cores' DC currents, with its "
             "common mode V_cm beside the transient's; quad is the injection picture's 3 sigma of "
             "the quadrature error"]
    lines += ["  ".join(text.rjust(width) for text, width in zip(row, widths)) for row in rows]
    return lines


def figures(points):
    by_vc = {point.vc: point for point in points}
    missing = [vc for vc in VC_ENDS if vc not in by_vc]
    if missing:
        raise MeasureError(f"no point at Vc = {missing}")
    pn = [point.leeson_dbc_hz for point in points]
    return [
        f"pn_dbc_hz = {max(pn):.3f}",
        f"spread_db = {max(pn) - min(pn):.3f}",
        f"swing_error_pct = {max(abs(by_vc[vc].swing_error) for vc in VC_ENDS):.3f}",
        f"pn_total_dbc_hz = {max(point.total_dbc_hz for point in points):.3f}",
        f"noise_factor_max = {max(point.noise_factor for point in points):.3f}",
        f"quad_3sigma_deg = {max(3 * by_vc[vc].quad.sigma for vc in VC_ENDS):.3f}",
    ]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def environment_of(options):
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "temp": "SIGNOFF_TEMP", "corner": "SIGNOFF_CORNER"}
    environment = {}
    for key, variable in names.items():
        value = os.environ.get(variable)
        if not value:
            raise MeasureError(f"{variable} is not set")
        environment[key] = value
    for key in ("header", "netlist"):
        if not os.path.isfile(environment[key]):
            raise MeasureError(f"{names[key]} {environment[key]} is not a file")
    try:
        environment["temp"] = float(environment["temp"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP {environment['temp']!r} is not a number") from None
    return environment


def simulate(vc, folder, environment, top, start):
    """The four runs at one Vc: fm transients, tank sweep, coupling drive, forced phases"""
    os.makedirs(folder, exist_ok=True)
    run_ngspice(folder, "fm", fm_deck(vc, environment, top))
    run_ngspice(folder, "tank", tank_deck(vc, environment, top))
    runs = Transients(folder, start)
    run_ngspice(folder, "coupling", coupling_deck(vc, environment, top, runs.v_common, runs.f0))
    # The forced deck appends to its operating-point file
    stale = os.path.join(folder, "forced_op.txt")
    if os.path.exists(stale):
        os.remove(stale)
    attenuation, lag = swing.coupling_drive(*read_coupling(folder))
    limit = swing.current_limited_vpp(tail_current(folder, runs)[0], read_tank(folder)[1],
                                      swing.nmos_steering(attenuation, lag)[0])
    amplitudes, commons = describing_grid(limit, runs.v_common)
    run_ngspice(folder, "forced", forced_deck(vc, environment, top, runs.v_common, runs.vpp / 2,
                                              runs.f0, attenuation, lag, amplitudes, commons))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leeson estimate of the Cadiq QVCO with its FM term.")
    parser.add_argument("--vc", type=float, nargs="*", default=list(VC_POINTS), help="tuning voltages")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in $SIGNOFF_DIR")
    # A forced-phase run holds about 1 GB, and the sign-off runs the five corners at once
    parser.add_argument("--jobs", type=int, default=2,
                        help="Vc points simulated at once, one ngspice thread each")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    started = time.time()
    try:
        environment = environment_of(options)
        work = environment["dir"]
        top = os.path.join(work, TOP_FILE)
        with open(os.path.join(ROOT, "spice", "cadiq_qvco.spice")) as handle:
            text = core_supply_top(handle.read())
        with open(top, "w") as handle:
            handle.write(text)

        start = fm.START_NS * 1e-9
        folders = {vc: os.path.join(work, f"vc_{vc:g}") for vc in options.vc}
        if not options.reuse:
            # Each Vc point runs in its own folder, one ngspice thread each
            with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
                running = {pool.submit(simulate, vc, folders[vc], environment, top, start): vc
                           for vc in options.vc}
                for done in concurrent.futures.as_completed(running):
                    done.result()
                    print(f"# Vc = {running[done]:g} V simulated after {time.time() - started:.0f} s",
                          flush=True)
        points = [Point(vc, folders[vc], environment["temp"], start) for vc in options.vc]

        lines = table(points, environment["corner"], time.time() - started)
        with open(os.path.join(work, TABLE_FILE), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print("\n".join(f"# {line}" for line in lines))
        for point in points:
            terms = ", ".join(f"{name} {value:.3f}" for name, value in point.quad.terms.items())
            print(f"# quadrature sigma at Vc = {point.vc:g} V: {point.quad.sigma:.3f} deg ({terms})")
        print("\n".join(figures(points)))
    except (MeasureError, ModelError) as error:
        print(f"leeson.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
