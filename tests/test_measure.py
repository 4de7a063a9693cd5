"""Tests of the waveform measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from hemp import wake
from waves import write_wrdata

from hemp.measure import (MeasureError, efficiency, load_step, read_wrdata, ripple, settled_mean, wake_time, worst)

CASES = Path(__file__).parent / "cases"
VDD = 1.8
TAU = 0.3e-6
T_EN = 0.2e-6
T_OFF = 4.0e-6
COLUMNS = ["en", "vout", "pgood", "ready", "discharge", "drive_en"]


def rc_wave(disable=True, end=5e-6, step=1e-9):
    """EN and an RC step of VOUT to 3.3 V, then a discharge after EN falls."""
    time = np.arange(0, end, step)
    en = np.where((time >= T_EN) & (time < T_OFF), VDD, 0.0)
    if not disable:
        en = np.where(time >= T_EN, VDD, 0.0)
    vout = np.where(time > T_EN, 3.3 * (1 - np.exp(-(time - T_EN) / TAU)), 0.0)
    if disable:
        vout = np.where(time > T_OFF, vout * np.exp(-(time - T_OFF) / 0.1e-6), vout)
    return time, en, vout


# wake-up time

def test_rc_step_wake_time():
    print("RC step, wake time against tau ln 50")
    time, en, vout = rc_wave()
    found, final, start, stop = wake_time(time, en, vout, VDD)
    expected = TAU * math.log(50)
    assert found == pytest.approx(expected, rel=0.01)
    assert final == pytest.approx(3.3, rel=0.001)
    assert start == pytest.approx(T_EN, abs=2e-9)
    assert stop == pytest.approx(T_OFF, abs=2e-9)


def test_final_value_taken_before_disable():
    print("RC step followed by a disable: the final value must not be the discharged one")
    time, en, vout = rc_wave(disable=True)
    found, final, _, _ = wake_time(time, en, vout, VDD)
    assert final > 3.2
    assert found == pytest.approx(TAU * math.log(50), rel=0.01)


def test_factor_two_in_tau_is_seen():
    print("a twice faster step must read half the time")
    time, en, _ = rc_wave()
    fast = np.where(time > T_EN, 3.3 * (1 - np.exp(-(time - T_EN) / (TAU / 2))), 0.0)
    found, _, _, _ = wake_time(time, en, fast, VDD)
    assert found == pytest.approx(TAU / 2 * math.log(50), rel=0.01)


def test_falling_en_fails():
    print("a falling EN must fail")
    time, en, vout = rc_wave(disable=False)
    with pytest.raises(MeasureError):
        wake_time(time, VDD - en, vout, VDD)


def test_falling_vout_fails():
    print("a falling VOUT must fail")
    time, en, vout = rc_wave(disable=False)
    with pytest.raises(MeasureError):
        wake_time(time, en, 3.3 - vout, VDD)


def test_short_enable_fails():
    print("EN high for less than 3.5 us must fail")
    time, en, vout = rc_wave()
    short = np.where((time >= T_EN) & (time < T_EN + 2e-6), VDD, 0.0)
    with pytest.raises(MeasureError):
        wake_time(time, short, vout, VDD)


# reading

@pytest.mark.parametrize("name", ["wake_nan.txt", "wake_truncated.txt", "wake_backwards.txt", "wake_text.txt"])
def test_garbled_waveform_fails(name):
    print(f"garbled waveform {name} must fail")
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, COLUMNS)


def test_missing_file_fails(tmp_path):
    print("a missing waveform file must fail")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", COLUMNS)


def test_missing_column_fails(tmp_path):
    print("a waveform without a column asked for must fail")
    time, en, vout = rc_wave()
    write_wrdata(tmp_path / "wake.txt", {"time": time[:100], "en": en[:100]})
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "wake.txt", ["en", "vout"])


# function check of the wake bench

def sequence_wave(ready_clocks=17.5):
    time, en, vout = rc_wave()
    t_good = T_EN + TAU * math.log(1 / 0.06)
    t_ready = t_good + ready_clocks * 20e-9
    pgood = np.where((time > t_good) & (time < T_OFF), VDD, 0.0)
    ready = np.where((time > t_ready) & (time < T_OFF + 5e-9), VDD, 0.0)
    discharge = np.where((time > T_EN + 50e-9) & (time < T_OFF + 2e-9), 0.0, VDD)
    drive_en = np.where((time > T_EN + 90e-9) & (time < T_OFF + 2e-9), VDD, 0.0)
    return {"time": time, "en": en, "vout": vout, "pgood": pgood, "ready": ready, "discharge": discharge, "drive_en": drive_en}


def test_sequence_passes(tmp_path, monkeypatch, capsys):
    print("a clean wake-up sequence must give function_ok = 1")
    write_wrdata(tmp_path / "wake.txt", sequence_wave())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert wake.main() == 0
    out = capsys.readouterr().out
    assert "function_ok = 1" in out
    assert "t_wake_us = 1.17" in out


def test_early_ready_fails(tmp_path, monkeypatch, capsys):
    print("READY after 8 clocks of PGOOD must give function_ok = 0")
    write_wrdata(tmp_path / "wake.txt", sequence_wave(ready_clocks=8))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 0
    assert "function_ok = 0" in capsys.readouterr().out


def test_no_discharge_fails(tmp_path, monkeypatch, capsys):
    print("VOUT left high after disable must give function_ok = 0")
    wave = sequence_wave()
    time, _, vout = rc_wave(disable=False)
    wave["vout"] = vout
    write_wrdata(tmp_path / "wake.txt", wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 0
    assert "function_ok = 0" in capsys.readouterr().out


def test_ready_time_known_answer(tmp_path, monkeypatch, capsys):
    print("READY 17.5 clocks after PGOOD at 94% of an RC step: EN to READY is tau ln(1/0.06) + 350 ns")
    write_wrdata(tmp_path / "wake.txt", sequence_wave())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert wake.main() == 0
    expected = (TAU * math.log(1 / 0.06) + 17.5 * 20e-9 + 0.5e-9) * 1e6
    found = [line for line in capsys.readouterr().out.split("\n") if line.startswith("t_ready_us = ")]
    assert len(found) == 1
    assert float(found[0].split("=")[1]) == pytest.approx(expected, abs=2e-3)


def test_ready_time_late_ready_reads_late(tmp_path, monkeypatch, capsys):
    print("READY 40 clocks after PGOOD must read 450 ns later than at 17.5 clocks")
    times = []
    for clocks in (17.5, 40):
        write_wrdata(tmp_path / "wake.txt", sequence_wave(ready_clocks=clocks))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        assert wake.main() == 0
        line = [line for line in capsys.readouterr().out.split("\n") if line.startswith("t_ready_us = ")][0]
        times.append(float(line.split("=")[1]))
    assert times[1] - times[0] == pytest.approx(0.45, abs=2e-3)


def test_inverted_ready_gives_no_ready_time(tmp_path, monkeypatch, capsys):
    print("a READY that only falls while enabled must print no EN-to-READY time")
    wave = sequence_wave()
    wave["ready"] = VDD - wave["ready"]
    write_wrdata(tmp_path / "wake.txt", wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert wake.main() == 0
    out = capsys.readouterr().out
    assert "t_ready_us" not in out
    assert "function_ok = 0" in out


def ready_error_printed(out):
    found = [line for line in out.split("\n") if line.startswith("ready_error_pct = ")]
    assert len(found) == 1
    return float(found[0].split("=")[1])


def test_ready_error_known_answer(tmp_path, monkeypatch, capsys):
    print("on an RC step, VOUT's error as READY rises is the mean of -exp(-t/tau) over the period before")
    write_wrdata(tmp_path / "wake.txt", sequence_wave())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert wake.main() == 0
    t_ready = TAU * math.log(1 / 0.06) + 17.5 * 20e-9 + 0.5e-9
    expected = -TAU / 20e-9 * (math.exp(-(t_ready - 20e-9) / TAU) - math.exp(-t_ready / TAU)) * 100
    assert ready_error_printed(capsys.readouterr().out) == pytest.approx(expected, abs=0.01)


def test_ready_error_sign_of_an_overshoot(tmp_path, monkeypatch, capsys):
    print("VOUT above its final value as READY rises must give a positive error, below it a negative one")
    errors = []
    for sign in (1, -1):
        wave = sequence_wave(ready_clocks=40)
        time = wave["time"]
        bump = sign * 0.066 * np.exp(-np.maximum(time - 1.5e-6, 0) / 0.4e-6) * (time > 1.5e-6) * (time < T_OFF)
        wave["vout"] = wave["vout"] + bump
        write_wrdata(tmp_path / "wake.txt", wave)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        assert wake.main() == 0
        errors.append(ready_error_printed(capsys.readouterr().out))
    t_ready = T_EN + TAU * math.log(1 / 0.06) + 40 * 20e-9 + 0.5e-9
    bump_pct = 0.066 * math.exp(-(t_ready - 10e-9 - 1.5e-6) / 0.4e-6) / 3.3 * 100
    assert errors[0] > 0 > errors[1]
    assert errors[0] - errors[1] == pytest.approx(2 * bump_pct, rel=0.03)


def test_wake_script_fails_without_file(tmp_path, monkeypatch):
    print("the wake script must exit non-zero without its waveform")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() != 0


# ripple and efficiency

def test_ripple_of_known_triangle():
    print("a 30 mV triangle at 50 MHz reads 30 mV")
    time = np.arange(0, 2e-6, 0.1e-9)
    phase = (time / 20e-9) % 1
    vout = 3.3 + 0.03 * np.abs(2 * phase - 1)
    assert ripple(time, vout, 2e-6, 20e-9) == pytest.approx(0.03, rel=0.01)


def test_ripple_needs_enough_run():
    print("a ripple window before the run starts must fail")
    time = np.arange(0, 0.2e-6, 0.1e-9)
    with pytest.raises(MeasureError):
        ripple(time, np.full_like(time, 3.3), 0.2e-6, 20e-9)


def test_efficiency_known_answer():
    print("3.3 V x 100 uA over 1.8 V x 1 mA reads 18.33 %")
    time = np.linspace(0, 1e-6, 10001)
    ivdd = 1e-3 * (1 + 0.5 * np.sin(2 * np.pi * time / 20e-9))
    ratio, supply = efficiency(time, np.full_like(time, 3.3), np.full_like(time, 100e-6), 1.8, ivdd, 1e-6, 20e-9)
    assert ratio == pytest.approx(3.3 * 100e-6 / 1.8e-3, rel=0.002)
    assert supply == pytest.approx(1.8e-3, rel=0.002)


def test_efficiency_sign_of_supply():
    print("a supply current of the wrong sign must fail")
    time = np.linspace(0, 1e-6, 10001)
    with pytest.raises(MeasureError):
        efficiency(time, np.full_like(time, 3.3), np.full_like(time, 100e-6), 1.8, np.full_like(time, -1e-3), 1e-6, 20e-9)


# load step

def test_load_step_known_dip():
    print("a dip of 62 mV peak recovering with tau = 0.3 us")
    period = 20e-9
    time = np.arange(0, 8e-6, 0.2e-9)
    step = 2e-6
    dip = np.where(time > step, 0.1 * (1 - np.exp(-(time - step) / 0.05e-6)) * np.exp(-(time - step) / 0.3e-6), 0.0)
    vout = 3.3 - dip + 0.005 * np.sin(2 * np.pi * time / period)
    undershoot, settle, ringing = load_step(time, vout, step, period)
    peak = 0.1 * (6 / 7) * 7 ** (-1 / 6)  # at t = 0.05 us x ln 7
    assert undershoot == pytest.approx(peak, rel=0.03)
    assert 0.2e-6 < settle < 0.6e-6
    assert ringing < 1e-3


# settled mean

def ripple_on(level, time, period=20e-9):
    return level + 0.004 * np.abs(2 * ((time / period) % 1) - 1)


def test_settled_mean_known_answer():
    print("a settled 3.3 V with a 4 mV triangle reads its mean and no drift")
    time = np.linspace(0, 1e-6, 10001)
    mean, drift = settled_mean(time, ripple_on(3.3, time), 1e-6, 20e-9, 10, 1e-3)
    assert mean == pytest.approx(3.302, abs=1e-5)
    assert abs(drift) < 1e-5


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_mean_sees_a_tail_either_way(sign):
    print(f"a tail of {sign * 50} mV with tau = 0.5 us, 1 us before the window ends, must fail")
    time = np.linspace(0, 1e-6, 10001)
    vout = ripple_on(3.3, time) + sign * 0.05 * np.exp(-time / 0.5e-6)
    with pytest.raises(MeasureError):
        settled_mean(time, vout, 1e-6, 20e-9, 10, 1e-3)


def test_settled_mean_reads_the_late_window():
    print("a step of 50 mV ahead of both windows does not count, one inside them does")
    time = np.linspace(0, 1e-6, 10001)
    vout = ripple_on(3.3, time) + np.where(time > 0.3e-6, 0.05, 0.0)
    assert settled_mean(time, vout, 1e-6, 20e-9, 10, 1e-3)[0] == pytest.approx(3.352, abs=1e-5)
    with pytest.raises(MeasureError):
        settled_mean(time, vout, 0.6e-6, 20e-9, 10, 1e-3)


def test_settled_mean_outside_the_run_fails():
    print("windows that reach before the run starts must fail")
    time = np.arange(0, 0.3e-6, 0.1e-9)
    with pytest.raises(MeasureError):
        settled_mean(time, np.full_like(time, 3.3), 0.3e-6, 20e-9, 10, 1e-3)


# worst of several

def test_worst_in_both_orders():
    print("the worst is found whichever order the values come in")
    assert worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert worst({"a": 1.0, "b": 2.0}, largest=False) == ("a", 1.0)
    assert worst({"b": 2.0, "a": 1.0}, largest=False) == ("a", 1.0)


def test_worst_of_nothing_or_nan_fails():
    print("no values, or a NaN among them, must fail")
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": 1.0, "b": float("nan")})
