"""Tests of the steady bench's figures and of its replay of CLKSEQ and PGOOD."""

import re

import numpy as np
import pytest

from waves import write_wrdata

from hemp import steady


def write(folder, rows=None, ready_until=None, gates_until=3e-6):
    time = np.linspace(0, 3e-6, 30001)
    phase = (time / 20e-9) % 1
    macro = {
        "time": time,
        "v(vout)": 3.3 + 0.02 * np.abs(2 * phase - 1),
        "ivdd": np.full_like(time, 0.8e-3),
        "iload": np.full_like(time, 100e-6),
        "v(clkseq)": 1.8 * (phase < 0.5),
        "v(pgood)": np.full_like(time, 1.8),
    }
    write_wrdata(folder / "steady.txt", macro, rows)
    # the gates' deck takes its own steps, here one in three of the macro's
    gates_time = time[::3][time[::3] <= gates_until]
    gates_phase = (gates_time / 20e-9) % 1
    ready = np.full_like(gates_time, 1.8)
    if ready_until is not None:
        ready[gates_time > ready_until] = 0.0
    gates = {
        "time": gates_time,
        "isequencer": 3e-6 + 2e-6 * np.sin(2 * np.pi * gates_phase),
        "v(gates_ready)": ready,
    }
    write_wrdata(folder / "steady_gates.txt", gates)


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = steady.main([])
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


def test_known_steady_state(tmp_path, monkeypatch, capsys):
    print("20 mV triangle about 3.31 V at 100 uA, 0.8 mA at 1.8 V for the macro and 3 uA for the gates")
    write(tmp_path)
    code, found = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert found["ripple_mv"] == pytest.approx(20, rel=0.01)
    assert found["efficiency_pct"] == pytest.approx(100 * 3.31e-4 / (1.8 * 0.803e-3), rel=0.002)
    assert found["supply_mw"] == pytest.approx(1.8 * 0.803, rel=0.002)
    assert found["sequencer_ua"] == pytest.approx(3, rel=0.01)


def test_sequencer_not_ready_fails(tmp_path, monkeypatch, capsys):
    print("the sequencer's READY falling inside the window must fail")
    write(tmp_path, ready_until=2.8e-6)
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    print("a run shorter than 20 periods must fail")
    write(tmp_path, rows=200)
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0


def test_gates_run_short_of_window_fails(tmp_path, monkeypatch, capsys):
    print("a gates' run that ends inside the window must fail")
    write(tmp_path, gates_until=2.9e-6)
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0


def test_missing_gates_run_fails(tmp_path, monkeypatch, capsys):
    print("a missing gates' run must fail, not count as no current")
    write(tmp_path)
    (tmp_path / "steady_gates.txt").unlink()
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0


def test_thinned_clock_stays_within_tolerance():
    print("a clock with 100 ps edges, thinned to 2 mV, is kept within 2 mV with few points")
    time = np.arange(0, 200e-9, 5e-12)
    phase = (time % 20e-9) / 100e-12
    clock = 1.8 * np.clip(phase, 0, 1) * (time % 20e-9 < 10e-9) + 1.8 * np.clip(1 - (time % 20e-9 - 10e-9) / 100e-12, 0, 1) * (time % 20e-9 >= 10e-9)
    kept = steady.thin(time, clock, 2e-3)
    assert len(kept) < 100
    assert np.max(np.abs(np.interp(time, time[kept], clock[kept]) - clock)) <= 2e-3


def test_replay_lines():
    print("the replay names each net and holds its first and last points")
    time = np.linspace(0, 1e-6, 11)
    lines = steady.replay_sources({"time": time, "clkseq": np.zeros(11), "pgood": np.linspace(0, 1.8, 11)})
    assert lines[0] == "vclkseq clkseq 0 pwl("
    assert "vpgood pgood 0 pwl(" in lines
    assert lines[1].startswith("+ 0.000000e+00 0.00000 1.000000e-06 0.00000")
    assert "1.000000e-06 1.80000" in " ".join(lines)
