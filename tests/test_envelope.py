# ---------------------------------------------------------------------------
# test_envelope.py  Decimated start-up envelope on a known growing tone
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from conftest import F0, sampled, tone, write_wrdata

import envelope
from envelope import MeasureError

ENABLE  = 2e-9
TAU     = 2e-9
SEED    = 1e-3
FINAL   = 0.6


def growth(time):
    """Logistic amplitude from SEED at the enable edge to FINAL, nothing before the edge"""
    after = np.clip(time - ENABLE, 0, None)
    amplitude = FINAL / (1 + (FINAL / SEED - 1) * np.exp(-after / TAU))
    return np.where(time >= ENABLE, amplitude, 0.0)


def run_folder(path, corner="tt", vc="0.2", duration=40e-9, signal=None):
    path.mkdir()
    time = sampled(duration, jitter=0.3)
    if signal is None:
        signal = growth(time) * np.sin(2 * np.pi * F0 * (time - ENABLE))
    write_wrdata(path / "startup.dat", time, {"tip": 0.9 + 0.5 * signal, "tin": 0.9 - 0.5 * signal})
    (path / "run.sp").write_text(f"* run at {corner}, 1.8 V, 27 C\n.param vdd=1.8\n.param vc={vc}\n"
                                 f".include cells.spice\n.param vc={vc}\n.end\n")
    return path


def test_envelope_follows_the_known_growth(tmp_path):
    folder = run_folder(tmp_path / "tt_vc_0.2")
    lines = envelope.envelope_lines(str(folder), ENABLE, 0.5e-9)
    assert lines[0].startswith("envelope tt vc=0.2 t_ns=1.00: swing_i_vpp=")
    delays = np.array([float(line.split("t_ns=")[1].split(":")[0]) for line in lines]) * 1e-9
    values = np.array([float(line.split("swing_i_vpp=")[1]) for line in lines])

    # peak to peak of the differential, timed from the enable edge
    expected = 2 * growth(ENABLE + delays)
    assert np.allclose(np.diff(delays), 0.5e-9)
    assert delays[-1] == pytest.approx(37.5e-9)
    assert np.max(np.abs(values / expected - 1)) < 0.02
    assert values[-1] == pytest.approx(2 * FINAL, rel=1e-3)


def test_corner_and_vc_come_from_the_deck(tmp_path):
    folder = run_folder(tmp_path / "run", corner="ss_cold", vc="1.6")
    line = envelope.envelope_lines(str(folder), ENABLE, 1e-9)[3]
    assert line.startswith("envelope ss_cold vc=1.6 t_ns=4.00: ")


def test_command_prints_runs_in_order(tmp_path, capsys):
    high = run_folder(tmp_path / "tt_vc_1.6", vc="1.6")
    low = run_folder(tmp_path / "tt_vc_0.2", vc="0.2")
    assert envelope.main([str(high), str(low), "--enable-ns", "2", "--step-ns", "0.5"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("Envelope of tip - tin by benches/envelope.py")
    runs = [line.split(" t_ns=")[0] for line in lines[1:]]
    assert runs.index("envelope tt vc=1.6") > runs.index("envelope tt vc=0.2")
    assert len(runs) == 2 * 74


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "startup.dat").unlink(), "cannot read"),
    (lambda folder: (folder / "run.sp").unlink(), "cannot read"),
    (lambda folder: (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n"), "no '.param vc=' line"),
    (lambda folder: (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param vc=0.2\n.param vc=0.3\n"),
     "lines disagree"),
    (lambda folder: (folder / "run.sp").write_text("* title\n.param vc=0.2\n"), "names no corner"),
    (lambda folder: (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param vc=low\n"),
     "not a number"),
])
def test_missing_or_garbled_run_fails(tmp_path, damage, message):
    folder = run_folder(tmp_path / "run")
    damage(folder)
    with pytest.raises(MeasureError, match=message):
        envelope.envelope_lines(str(folder), ENABLE, 0.5e-9)


def test_no_oscillation_fails(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", signal=np.zeros(1))
    assert envelope.main([str(folder), "--enable-ns", "2"]) == 1
    assert "no oscillation" in capsys.readouterr().err


def test_enable_edge_outside_the_record_fails(tmp_path):
    folder = run_folder(tmp_path / "run")
    with pytest.raises(MeasureError, match="outside the record"):
        envelope.envelope_lines(str(folder), 50e-9, 0.5e-9)
