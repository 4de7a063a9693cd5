"""Tests of the loadstep bench's figures."""

import re

import numpy as np
import pytest

from waves import write_wrdata

from hemp import loadstep

STEP = 2.5e-6


def write(folder, dip, ripple=0.01, end=7.52e-6):
    time = np.arange(0, end, 1e-10)
    phase = (time / 20e-9) % 1
    # triangle of zero mean, lowest at each period's start, where the step falls
    wave = 3.3 + ripple / 2 - ripple * np.abs(2 * phase - 1)
    after = time >= STEP
    wave[after] -= dip * np.exp(-(time[after] - STEP) / 0.3e-6)
    write_wrdata(folder / "loadstep.txt", {"time": time, "v(vout)": wave})


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = loadstep.main()
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


def test_raw_dip_includes_ripple(tmp_path, monkeypatch, capsys):
    print("a 100 mV dip on 10 mV of ripple reads 105 mV raw, less on the period average")
    write(tmp_path, 0.1)
    code, found = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert found["undershoot_raw_mv"] == pytest.approx(105.0, abs=0.3)
    assert found["undershoot_mv"] < found["undershoot_raw_mv"] - 3


def test_no_dip_is_half_ripple(tmp_path, monkeypatch, capsys):
    print("without a dip the raw figure is half the ripple")
    write(tmp_path, 0.0)
    found = figures(tmp_path, monkeypatch, capsys)[1]
    assert found["undershoot_raw_mv"] == pytest.approx(5.0, abs=0.1)
    assert found["undershoot_mv"] == pytest.approx(0.0, abs=0.1)


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    print("a run that ends before the window after the step must fail")
    write(tmp_path, 0.1, end=5e-6)
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    print("a missing waveform must fail")
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0
