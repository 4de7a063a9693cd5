"""Tests of the parasitic bench's figures and decks."""

import re

import numpy as np
import pytest

from waves import write_wrdata

from hemp import parasitic

DEVICES = [f"x{kind}{cell}{stage}{side}" for kind in "qk" for cell in "ab" for stage in "12" for side in "ab"]
T_EN = 0.1e-6
T_OFF = 2.7e-6


def write(folder, tie, shift, peaks, tau=0.2e-6, drift=0.0, drop_one=False, late_spike=0.0):
    time = np.linspace(0, 2.72e-6, 2721)
    en = np.where((time > T_EN) & (time < T_OFF), 1.8, 0.0)
    rise = np.where(time > T_EN, 1 - np.exp(-(time - T_EN) / tau), 0.0)
    ramp = drift * (time - T_EN) / (T_OFF - T_EN)
    columns = {"time": time, "v(en)": en}
    columns[f"v(vout_{tie})"] = (3.3 + shift) * rise + ramp
    columns[f"v(vout_{tie}_bare)"] = 3.3 * rise + ramp
    for index, device in enumerate(DEVICES):
        for emitter in ("qdrain", "qsource"):
            peak = peaks.get((device, emitter), 1e-9 * (index + 1))
            current = -peak * np.exp(-((time - 1e-6) / 0.1e-6) ** 2)
            current = current - late_spike * np.exp(-((time - 2.71e-6) / 2e-9) ** 2)
            columns[f"@q.x{tie}.xpump.{device}.{emitter}[ic]"] = current
    if drop_one:
        columns.pop(f"@q.x{tie}.xpump.{DEVICES[0]}.qdrain[ic]")
    write_wrdata(folder / f"parasitic_{tie}.txt", columns)


def write_both(folder, local=None, output=None):
    write(folder, "local", 0.004, **({"peaks": {}} | (local or {})))
    write(folder, "output", -0.012, **({"peaks": {}} | (output or {})))


def figure(out, name):
    return float(re.search(rf"^{name} = (\S+)$", out, re.M)[1])


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = parasitic.main([])
    return code, capsys.readouterr().out


def test_shift_and_peak(tmp_path, monkeypatch, capsys):
    print("known shifts of +4 and -12 mV, a 3 uA peak on a switch PNP and 7 uA on a clamp PNP")
    write(tmp_path, "local", 0.004, {("xqb2a", "qsource"): 3e-6})
    write(tmp_path, "output", -0.012, {("xka1a", "qdrain"): 7e-6})
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figure(out, "shift_local_mv") == pytest.approx(4.0, abs=0.01)
    assert figure(out, "shift_output_mv") == pytest.approx(-12.0, abs=0.01)
    assert "pnp_local_ua = 3.0000" in out
    assert "pnp_output_ua = 7.0000" in out
    assert "local ties: @q.xlocal.xpump.xqb2a.qsource[ic]" in out
    assert "output ties: @q.xoutput.xpump.xka1a.qdrain[ic]" in out


def test_peak_in_either_order(tmp_path, monkeypatch, capsys):
    print("the largest PNP current is found on the first device as on the last")
    write_both(tmp_path, local={"peaks": {(DEVICES[0], "qdrain"): 5e-6}})
    first = run(tmp_path, monkeypatch, capsys)[1]
    write_both(tmp_path, local={"peaks": {(DEVICES[-1], "qsource"): 5e-6}})
    last = run(tmp_path, monkeypatch, capsys)[1]
    assert "pnp_local_ua = 5.0000" in first
    assert "pnp_local_ua = 5.0000" in last


def test_peak_after_disable_ignored(tmp_path, monkeypatch, capsys):
    print("a 50 uA spike after EN falls is no part of the wake-up peak")
    write_both(tmp_path, local={"peaks": {("xqa1a", "qdrain"): 2e-6}, "late_spike": 50e-6})
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figure(out, "pnp_local_ua") == pytest.approx(2.0, rel=0.01)


def test_missing_pnp_fails(tmp_path, monkeypatch, capsys):
    print("31 PNP currents in place of 32 must fail")
    write_both(tmp_path, output={"drop_one": True})
    assert run(tmp_path, monkeypatch, capsys)[0] != 0


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    print("a missing waveform must fail")
    write(tmp_path, "local", 0.004, {})
    assert run(tmp_path, monkeypatch, capsys)[0] != 0


def test_unsettled_output_fails(tmp_path, monkeypatch, capsys):
    print("VOUT still rising into the final window must fail")
    write_both(tmp_path, local={"tau": 1e-6})
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "final window" in out


def test_drift_printed(tmp_path, monkeypatch, capsys):
    print("VOUT creeping 26 mV over 2.6 us drifts 3 mV between the ends of the final window")
    write_both(tmp_path, output={"drift": 0.026})
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figure(out, "drift_output_mv") == pytest.approx(3.0, abs=0.05)
    assert figure(out, "drift_local_mv") == pytest.approx(0.0, abs=0.05)
    assert figure(out, "shift_output_mv") == pytest.approx(-12.0, abs=0.01)


def test_drift_past_band_fails(tmp_path, monkeypatch, capsys):
    print("VOUT creeping 1 V over the run leaves the 2% band inside the final window and must fail")
    write_both(tmp_path, output={"drift": 1.0})
    assert run(tmp_path, monkeypatch, capsys)[0] != 0


def test_command_deck(tmp_path):
    print("the run deck takes the cells from the netlist and the levels above from the project")
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (tmp_path / "spice" / "top.spice").write_text(".include leaf.spice\n.subckt top a b\nx1 a b leaf\n.ends top\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text('title line\n.include ../spice/top.spice\n.param vdd=1.8\n.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\nx1 n 0 top\n')
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "x.vvp").write_text("")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a b\nr1 a b 2k\n.ends leaf\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.62\n.param vref=1.2\n")
    text = parasitic.command_deck(deck, header, netlist, tmp_path, tmp_path)
    lines = text.split("\n")
    assert lines[0] == "title line"
    assert lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
    assert ".subckt top a b" in text
    assert "r1 a b 1k" not in text
    assert 'sim_args=["./x.vvp"]' in text and (tmp_path / "x.vvp").is_symlink()
    assert lines.index(".param vdd=1.62") > lines.index(".param vdd=1.8")
    assert text.rstrip().endswith(".end")


def test_command_deck_missing_include_fails(tmp_path):
    print("an include that is not there must fail")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.spice\n")
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "header.spice").write_text("")
    with pytest.raises(parasitic.MeasureError):
        parasitic.command_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path)
