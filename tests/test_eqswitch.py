"""Tests of the equaliser switch measurement."""

import numpy as np
import pytest

from hemp import eqswitch
from waves import write_wrdata

RISE = 2.0e-6
FALL = 4.0e-6


def switch_wave(step_on, step_off, end=5.4e-6):
    """VDD ramp, HIGH at its trips, and VOUT with a 3 mV ripple that steps as HIGH switches."""
    time = np.arange(0, end, 0.1e-9)
    vdd = np.interp(time, [0, 1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6], [1.78, 1.78, 1.95, 1.95, 1.78])
    high = np.where((time > RISE) & (time < FALL), vdd, 0.0)
    ripple = 3e-3 * np.abs(((time / 20e-9) % 1) - 0.5)
    vout = 3.3 + ripple + step_on * (time > RISE) + step_off * (time > FALL)
    pgood = vdd.copy()
    return {"time": time, "vout": vout, "vdd": vdd, "pgood": pgood, "xdut.xcore.high": high}


def run(tmp_path, monkeypatch, capsys, wave):
    write_wrdata(tmp_path / "eqswitch.txt", wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = eqswitch.main()
    out = capsys.readouterr().out
    figures = {}
    for line in out.split("\n"):
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return status, figures


def test_known_steps(tmp_path, monkeypatch, capsys):
    print("a 4 mV rise as HIGH rises and a 7 mV fall as it falls read 4 and 7 mV")
    status, figures = run(tmp_path, monkeypatch, capsys, switch_wave(4e-3, -7e-3))
    assert status == 0
    assert figures["step_on_mv"] == pytest.approx(4, abs=0.05)
    assert figures["step_off_mv"] == pytest.approx(7, abs=0.05)
    assert figures["step_mv"] == pytest.approx(7, abs=0.05)
    assert figures["pgood_held"] == 1


def test_worst_in_either_order(tmp_path, monkeypatch, capsys):
    print("the larger step is taken whichever switch makes it")
    status, figures = run(tmp_path, monkeypatch, capsys, switch_wave(-7e-3, 4e-3))
    assert status == 0
    assert figures["step_on_mv"] == pytest.approx(7, abs=0.05)
    assert figures["step_off_mv"] == pytest.approx(4, abs=0.05)
    assert figures["step_mv"] == pytest.approx(7, abs=0.05)


def test_trips_read_on_vdd(tmp_path, monkeypatch, capsys):
    print("VDD is read where HIGH switches: 1.865 V as it rises and as it falls on this ramp")
    status, figures = run(tmp_path, monkeypatch, capsys, switch_wave(0, 0))
    assert status == 0
    assert figures["vdd_high_rise_v"] == pytest.approx(1.865, abs=1e-3)
    assert figures["vdd_high_fall_v"] == pytest.approx(1.865, abs=1e-3)


def test_pgood_drop_is_seen(tmp_path, monkeypatch, capsys):
    print("PGOOD low for 20 ns after HIGH rises must give pgood_held = 0")
    wave = switch_wave(0, 0)
    wave["pgood"] = np.where((wave["time"] > 2.5e-6) & (wave["time"] < 2.52e-6), 0.0, wave["pgood"])
    status, figures = run(tmp_path, monkeypatch, capsys, wave)
    assert status == 0
    assert figures["pgood_held"] == 0


def test_second_rise_of_high_fails(tmp_path, monkeypatch, capsys):
    print("HIGH that chatters must fail the run")
    wave = switch_wave(0, 0)
    time = wave["time"]
    wave["xdut.xcore.high"] = np.where((time > 3.0e-6) & (time < 3.01e-6), 0.0, wave["xdut.xcore.high"])
    status, figures = run(tmp_path, monkeypatch, capsys, wave)
    assert status != 0
    assert "step_mv" not in figures


def test_high_that_never_rises_fails(tmp_path, monkeypatch, capsys):
    print("HIGH held low must fail the run")
    wave = switch_wave(0, 0)
    wave["xdut.xcore.high"] = 0 * wave["vdd"]
    status, _ = run(tmp_path, monkeypatch, capsys, wave)
    assert status != 0


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    print("no waveform, or a garbled one, must fail the run")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eqswitch.main() != 0
    (tmp_path / "eqswitch.txt").write_text("time v(vout)\n0 3.3\n1e-9 nan\n2e-9 x\n")
    assert eqswitch.main() != 0
