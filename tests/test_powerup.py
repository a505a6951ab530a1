# ---------------------------------------------------------------------------
# test_powerup.py  Decks and readers of the power-up start bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from conftest import BENCHES, F0, sampled, tanks, write_raw, write_wrdata

import powerup                                 # noqa: E402
import waveform                                # noqa: E402
from waveform import MeasureError              # noqa: E402

ENVIRONMENT = {"header": "h.spice", "netlist": "n.spice"}
NAMES = ["time", "v(vdd)", "v(en)", "v(vc)", "i(vsup)", "v(xdut.xcore.a_1_2#)",
         "v(m.xdut.xbias.xmbd.msky130_fd_pr__nfet_01v8#body)", "v(XDUT.XCORE.PBCF)"]


def ramp_record(path, last_en=0.0):
    write_raw(path, NAMES, [[19.9e-6, 1.8, 0.0, 0.21, -4e-4, 0.3, 0.0, 1.2],
                            [20e-6, 1.79, last_en, 0.2095, -5e-4, 0.4, 0.01, 0.9]])


# ---------------------------------------------------------------------------
# Reading the ramp
# ---------------------------------------------------------------------------

def test_raw_reader_keeps_extraction_nets_when_asked(tmp_path):
    path = tmp_path / "ramp.raw"
    ramp_record(path)
    _, named = waveform.read_raw(path)
    _, every = waveform.read_raw(path, unnamed=True)
    assert "xdut.xcore.a_1_2#" not in named
    assert "xdut.xcore.a_1_2#" in every and "xdut.xcore.pbcf" in every


def test_final_state_is_the_last_point(tmp_path):
    path = tmp_path / "ramp.raw"
    ramp_record(path)
    end, state = powerup.final_state(path)
    assert end == 20e-6
    assert state == {"vdd": 1.79, "en": 0.0, "vc": 0.2095, "xdut.xcore.a_1_2#": 0.4,
                     "xdut.xcore.pbcf": 0.9}


def test_final_state_drops_the_devices_inner_nodes(tmp_path):
    path = tmp_path / "ramp.raw"
    ramp_record(path)
    _, state = powerup.final_state(path)
    assert not any("#body" in node for node in state)


def test_final_state_refuses_a_run_without_the_supply(tmp_path):
    path = tmp_path / "ramp.raw"
    write_raw(path, ["time", "v(en)", "v(vc)"], [[0.0, 0.0, 0.2], [1e-6, 0.0, 0.2]])
    with pytest.raises(MeasureError, match="no v\\(vdd\\)"):
        powerup.final_state(path)


def test_final_state_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "ramp.raw"
    ramp_record(path)
    path.write_text(path.read_text().replace("1.790000000000e+00", "1.79oops"))
    with pytest.raises(MeasureError):
        powerup.final_state(path)


def test_final_state_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        powerup.final_state(tmp_path / "ramp.raw")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_ramp_deck_starts_from_zero_with_en_low():
    deck = powerup.ramp_deck(0.2, 30, ENVIRONMENT)
    assert ".param vcx={vc} ten=1 test=0" in deck
    # The operating point takes the DC values, so both are zeroed ahead of the ramps
    assert deck.index("alter vsup dc = 0") < deck.index("\ntran ")
    assert deck.index("alter iref0 dc = 0") < deck.index("\ntran ")
    assert "alter vsup pwl = [ 0 0 20n $vdd_row ]" in deck
    assert "alter iref0 pwl = [ 0 0 20n $iref_row ]" in deck
    assert "tran 20n 30u 29900n 20n" in deck and "write ramp.raw" in deck


def test_startup_deck_is_the_startup_bench_from_the_ramp_state():
    state = {"vdd": 1.79, "xdut.xcore.a_1_2#": 0.4, "xdut.xcore.pbcf": 0.9}
    deck = powerup.startup_deck(1.6, ENVIRONMENT, state)
    with open(BENCHES / "startup.sp") as handle:
        bench = handle.read()
    for line in ("Iseedq xdut.tqp xdut.tqn pulse(0 {seed} {ten} 5p 5p 15p)", "tran 4p 70n",
                 "wrdata startup.dat tip tin tqp tqn", ".param vcx={vc} ten=2n test=0"):
        assert line in bench and line in deck
    assert ".param vc=1.6" in deck
    assert ".ic v(xdut.xcore.a_1_2#)=0.4" in deck and ".ic v(vdd)=1.79" in deck
    assert deck.count(".ic ") == len(state)
    assert deck.index(".ic ") < deck.index(".control")
    assert f".include {BENCHES / 'fixture.inc'}" in deck


def test_main_refuses_an_enable_inside_the_ramp(capsys):
    assert powerup.main(["--vc", "0.2", "--enable-us", "0.05"]) == 2
    assert "must lie after" in capsys.readouterr().err


def test_main_refuses_missing_conditions(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VC", raising=False)
    monkeypatch.delenv("SIGNOFF_ENABLE_US", raising=False)
    assert powerup.main(["--vc", "0.2"]) == 2
    assert "SIGNOFF_ENABLE_US" in capsys.readouterr().err


def test_tied_ramp_raises_en_with_vdd():
    deck = powerup.ramp_deck(0.2, 30, ENVIRONMENT, tied=True)
    assert "alter ven pwl = [ 0 0 20n $vdd_row ]" in deck
    assert deck.index("alter ven dc = 0") < deck.index("\ntran ")
    assert "alter ven" not in powerup.ramp_deck(0.2, 30, ENVIRONMENT)


def test_tied_startup_keeps_en_high_and_the_kick():
    deck = powerup.startup_deck(0.2, ENVIRONMENT, {"vdd": 1.8}, tied=True)
    assert "alter ven pwl = [ 0 $vdd_row 1n $vdd_row ]" in deck
    assert deck.index("alter ven dc = $vdd_row") < deck.index("tran 4p 70n")
    assert "Iseedi xdut.tip xdut.tin pulse(0 {seed} {ten+100p} 5p 5p 15p)" in deck
    assert "alter ven" not in powerup.startup_deck(0.2, ENVIRONMENT, {"vdd": 1.8})


def test_end_swing_is_the_smaller_tank_at_the_end(tmp_path):
    time = sampled(70e-9)
    grow = np.clip((time - 2e-9) / 20e-9, 0.01, 1.0)
    i_signal = 0.7 * grow * np.sin(2 * np.pi * F0 * time)
    q_signal = 0.5 * grow * np.sin(2 * np.pi * F0 * time - np.pi / 2)
    path = write_wrdata(tmp_path / "startup.dat", time, tanks(time, i_signal, q_signal))
    swing = powerup.end_swing(waveform.read_record(path))
    assert swing == pytest.approx(1.0, rel=0.01)


def test_end_swing_reads_a_tank_that_never_started(tmp_path):
    time = sampled(70e-9)
    i_signal = 0.7 * np.sin(2 * np.pi * F0 * time)
    q_signal = 1e-4 * np.exp(-time / 20e-9) * np.sin(2 * np.pi * F0 * time - np.pi / 2)
    path = write_wrdata(tmp_path / "startup.dat", time, tanks(time, i_signal, q_signal))
    assert powerup.end_swing(waveform.read_record(path)) < 1e-4


def test_end_swing_reads_zero_for_a_kick_that_died_out(tmp_path):
    time = sampled(70e-9)
    i_signal = 0.7 * np.sin(2 * np.pi * F0 * time)
    q_signal = np.where(time < 20e-9, 1e-3, 0.0) * np.sin(2 * np.pi * F0 * time - np.pi / 2)
    path = write_wrdata(tmp_path / "startup.dat", time, tanks(time, i_signal, q_signal))
    assert powerup.end_swing(waveform.read_record(path)) == 0.0
