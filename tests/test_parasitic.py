"""Tests of the parasitic bench's figures."""

import re

import numpy as np
import pytest

from waves import write_wrdata

from hemp import parasitic

DEVICES = [f"xq{cell}{stage}{side}" for cell in "ab" for stage in "12" for side in "ab"]


def write(folder, peaks, drop_one=False):
    time = np.linspace(0, 4e-6, 4001)
    en = np.where((time > 0.1e-6) & (time < 3.1e-6), 1.8, 0.0)
    columns = {"time": time, "v(en)": en}
    for tie, shift in (("local", 0.004), ("output", -0.012)):
        columns[f"v(vout_{tie})"] = np.where(en > 0, 3.3 + shift, 0.0)
        columns[f"v(vout_{tie}_bare)"] = np.where(en > 0, 3.3, 0.0)
        for index, device in enumerate(DEVICES):
            for emitter in ("qdrain", "qsource"):
                peak = peaks.get((tie, device, emitter), 1e-9 * (index + 1))
                columns[f"@q.x{tie}.xpump.{device}.{emitter}[ic]"] = -peak * np.exp(-((time - 1e-6) / 0.1e-6) ** 2)
    if drop_one:
        columns.pop(f"@q.xlocal.xpump.{DEVICES[0]}.qdrain[ic]")
    write_wrdata(folder / "parasitic.txt", columns)


def figure(out, name):
    return float(re.search(rf"^{name} = (\S+)$", out, re.M)[1])


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = parasitic.main()
    return code, capsys.readouterr().out


def test_shift_and_peak(tmp_path, monkeypatch, capsys):
    print("known shifts of +4 and -12 mV and a 3 uA peak on one PNP")
    write(tmp_path, {("local", "xqb2a", "qsource"): 3e-6, ("output", "xqa1a", "qdrain"): 7e-6})
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figure(out, "shift_local_mv") == pytest.approx(4.0, abs=0.01)
    assert figure(out, "shift_output_mv") == pytest.approx(-12.0, abs=0.01)
    assert "pnp_local_ua = 3.0000" in out
    assert "pnp_output_ua = 7.0000" in out


def test_peak_in_either_order(tmp_path, monkeypatch, capsys):
    print("the largest PNP current is found on the first device as on the last")
    write(tmp_path, {("local", DEVICES[0], "qdrain"): 5e-6})
    first = run(tmp_path, monkeypatch, capsys)[1]
    write(tmp_path, {("local", DEVICES[-1], "qsource"): 5e-6})
    last = run(tmp_path, monkeypatch, capsys)[1]
    assert "pnp_local_ua = 5.0000" in first
    assert "pnp_local_ua = 5.0000" in last


def test_missing_pnp_fails(tmp_path, monkeypatch, capsys):
    print("a missing PNP current must fail")
    write(tmp_path, {}, drop_one=True)
    assert run(tmp_path, monkeypatch, capsys)[0] != 0


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    print("a missing waveform must fail")
    assert run(tmp_path, monkeypatch, capsys)[0] != 0
