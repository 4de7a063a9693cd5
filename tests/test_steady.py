"""Tests of the steady bench's figures."""

import re

import numpy as np
import pytest

from waves import write_wrdata

from hemp import steady


def write(folder, rows=None, ready_until=None):
    time = np.linspace(0, 3e-6, 30001)
    phase = (time / 20e-9) % 1
    ready = np.full_like(time, 1.8)
    if ready_until is not None:
        ready[time > ready_until] = 0.0
    columns = {
        "time": time,
        "v(vout)": 3.3 + 0.02 * np.abs(2 * phase - 1),
        "ivdd": np.full_like(time, 0.8e-3),
        "iload": np.full_like(time, 100e-6),
        "isequencer": 3e-6 + 2e-6 * np.sin(2 * np.pi * phase),
        "v(gates_ready)": ready,
    }
    write_wrdata(folder / "steady.txt", columns, rows)


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = steady.main()
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


def test_known_steady_state(tmp_path, monkeypatch, capsys):
    print("20 mV triangle about 3.31 V at 100 uA, 0.8 mA at 1.8 V")
    write(tmp_path)
    code, found = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert found["ripple_mv"] == pytest.approx(20, rel=0.01)
    assert found["efficiency_pct"] == pytest.approx(100 * 3.31e-4 / 1.44e-3, rel=0.002)
    assert found["supply_mw"] == pytest.approx(1.44, rel=0.002)
    assert found["sequencer_ua"] == pytest.approx(3, rel=0.01)


def test_sequencer_not_ready_fails(tmp_path, monkeypatch, capsys):
    print("the sequencer's READY falling inside the window must fail")
    write(tmp_path, ready_until=2.8e-6)
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    print("a run shorter than 20 periods must fail")
    write(tmp_path, rows=200)
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0
