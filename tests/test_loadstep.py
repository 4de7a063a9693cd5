"""Tests of the loadstep bench's figures."""

import re

import numpy as np
import pytest

from waves import write_wrdata

from hemp import loadstep

STEP = loadstep.STEP_TIME
END = STEP + 5.02e-6


def write(folder, dip, ripple=0.01, end=END, before=0.0, late=0.0, step=STEP, high=None):
    """A dip at the step recovering in 0.3 us, on a triangle ripple, after a wake-up tail of before at the step,
    and a second dip of late from 3.4 to 4.2 us after the step. With high, the detector's HIGH and VDD
    are written too, HIGH low from that time on."""
    end += step - STEP
    time = np.arange(0, end, 1e-10)
    phase = (time / 20e-9) % 1
    # triangle of zero mean, lowest at each period's start, where the step falls
    wave = 3.3 + ripple / 2 - ripple * np.abs(2 * phase - 1)
    wave += before * np.exp(-(time - step) / 0.5e-6)
    after = time >= step
    wave[after] -= dip * np.exp(-(time[after] - step) / 0.3e-6)
    wave[(time > step + 3.4e-6) & (time < step + 4.2e-6)] -= late
    columns = {"time": time, "v(vout)": wave}
    if high is not None:
        columns["v(vdd)"] = np.full_like(time, 1.85)
        columns["v(xdut.xcore.high)"] = np.where(time < high, 1.85, 0.0)
    write_wrdata(folder / "loadstep.txt", columns)


def figures(folder, monkeypatch, capsys, argv=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = loadstep.main(list(argv))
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
    write(tmp_path, 0.1, end=STEP + 4.5e-6)
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0


def test_falling_before_the_step_fails(tmp_path, monkeypatch, capsys):
    print("VOUT still falling 5 mV above its level at the step must fail, in either direction")
    for sign in (1, -1):
        write(tmp_path, 0.1, before=sign * 0.005)
        assert figures(tmp_path, monkeypatch, capsys)[0] != 0


def test_slow_recovery_fails(tmp_path, monkeypatch, capsys):
    print("VOUT that leaves 1% again in the last 1 us of the window must fail")
    write(tmp_path, 0.1, late=0.06)
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    print("a waveform with text in place of a row must fail")
    write(tmp_path, 0.1)
    path = tmp_path / "loadstep.txt"
    lines = path.read_text().split("\n")
    lines[1000] = "simulation interrupted"
    path.write_text("\n".join(lines))
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0


def test_later_step_is_read_where_asked(tmp_path, monkeypatch, capsys):
    print("a 100 mV dip at 3.7 us reads 105 mV raw with --step 3.7e-6")
    write(tmp_path, 0.1, step=3.7e-6)
    code, found = figures(tmp_path, monkeypatch, capsys, ["--step", "3.7e-6"])
    assert code == 0
    assert found["undershoot_raw_mv"] == pytest.approx(105.0, abs=0.3)


def test_detector_state_printed(tmp_path, monkeypatch, capsys):
    print("HIGH held through the step gives detector_high = 1, HIGH lost before or after it gives 0")
    write(tmp_path, 0.1, step=3.7e-6, high=20e-6)
    code, found = figures(tmp_path, monkeypatch, capsys, ["--step", "3.7e-6", "--detector"])
    assert code == 0 and found["detector_high"] == 1
    for lost in (2.0e-6, 5.0e-6):
        write(tmp_path, 0.1, step=3.7e-6, high=lost)
        code, found = figures(tmp_path, monkeypatch, capsys, ["--step", "3.7e-6", "--detector"])
        assert code == 0 and found["detector_high"] == 0


def test_detector_without_its_columns_fails(tmp_path, monkeypatch, capsys):
    print("--detector on a waveform without HIGH must fail")
    write(tmp_path, 0.1, step=3.7e-6)
    assert figures(tmp_path, monkeypatch, capsys, ["--step", "3.7e-6", "--detector"])[0] != 0


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    print("a missing waveform must fail")
    assert figures(tmp_path, monkeypatch, capsys)[0] != 0
