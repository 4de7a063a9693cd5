"""Tests of the steady bench's figures."""

import re

import numpy as np
import pytest

from waves import write_wrdata

from hemp import steady
from hemp.steady import SWITCHES


def write(folder, back_peak=0.0, rows=None):
    time = np.linspace(0, 3e-6, 30001)
    phase = (time / 20e-9) % 1
    columns = {
        "time": time,
        "v(vout)": 3.3 + 0.02 * np.abs(2 * phase - 1),
        "ivdd": np.full_like(time, 0.8e-3),
        "iload": np.full_like(time, 100e-6),
    }
    for index, name in enumerate(SWITCHES):
        # forward pulses, and one switch with a short backward pulse every period
        current = -50e-6 * (phase < 0.5)
        if index == 5:
            current = current + back_peak * (phase > 0.9)
        columns[name] = current
    write_wrdata(folder / "steady.txt", columns, rows)


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = steady.main()
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


def test_known_steady_state(tmp_path, monkeypatch, capsys):
    print("20 mV triangle about 3.31 V at 100 uA, 0.8 mA at 1.8 V, 1 mA back for 2 ns a period")
    write(tmp_path, back_peak=1e-3)
    code, found = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert found["ripple_mv"] == pytest.approx(20, rel=0.01)
    assert found["efficiency_pct"] == pytest.approx(100 * 3.31e-4 / 1.44e-3, rel=0.002)
    assert found["supply_mw"] == pytest.approx(1.44, rel=0.002)
    assert found["reverse_charge_pc"] == pytest.approx(2.0, rel=0.03)


def test_no_back_flow(tmp_path, monkeypatch, capsys):
    print("forward current alone gives no reverse charge")
    write(tmp_path)
    assert figures(tmp_path, monkeypatch, capsys)[1]["reverse_charge_pc"] == pytest.approx(0, abs=1e-6)


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    print("a run shorter than 20 periods must fail")
    write(tmp_path, rows=200)
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0
