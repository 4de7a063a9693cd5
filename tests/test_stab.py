"""Tests of the loop-gain measurement."""

import cmath
import math

import numpy as np
import pytest

from hemp.measure import MeasureError
from hemp.stab import COMMON_PERIOD, TONES, WINDOWS, loop_gain, phase_margin, report, settled_drift
from waves import write_wrdata

POLES = (1e3, 1.2e6)
GAIN = 600.0
LAST = max(WINDOWS.values())
END = LAST + COMMON_PERIOD + 0.02e-6


def two_pole(f, gain=GAIN):
    return gain / ((1 + 1j * f / POLES[0]) * (1 + 1j * f / POLES[1]))


def exact_margin(gain=GAIN):
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, gain)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(two_pole(low, gain)))


def waves(loop, end=END, step=0.2e-9):
    """FBI carries the three tones; FBD returns -L times each, plus 50 MHz ripple that must be rejected."""
    time = np.arange(0, end, step)
    fbi = 1.2 + sum(4e-3 * np.sin(2 * np.pi * f * time) for f in TONES)
    fbd = 1.2 + 2e-3 * np.sin(2 * np.pi * 50e6 * time)
    for f in TONES:
        value = loop(f)
        fbd = fbd - 4e-3 * abs(value) * np.sin(2 * np.pi * f * time + cmath.phase(value))
    return time, fbd, fbi


def test_two_pole_margin():
    print("two-pole loop: margin within 3 degrees of the exact one")
    time, fbd, fbi = waves(two_pole)
    for start in WINDOWS.values():
        crossover, margin = phase_margin(loop_gain(time, fbd, fbi, start))
        assert margin == pytest.approx(exact_margin(), abs=3)
        assert 250e3 < crossover < 1e6


def test_settling_tail_is_rejected():
    print("a slow exponential tail under the tones must not move the margin")
    time, fbd, fbi = waves(two_pole)
    tail = 0.05 * np.exp(-time / 3e-6)
    crossover, margin = phase_margin(loop_gain(time, fbd + tail, fbi + tail / 3, 2e-6))
    assert margin == pytest.approx(exact_margin(), abs=3)


def test_factor_two_in_gain_moves_crossover():
    print("twice the gain must move the crossover up by about sqrt(2) to 2")
    time, fbd, fbi = waves(two_pole)
    base, _ = phase_margin(loop_gain(time, fbd, fbi, 2e-6))
    time, fbd, fbi = waves(lambda f: two_pole(f, 2 * GAIN))
    higher, _ = phase_margin(loop_gain(time, fbd, fbi, 2e-6))
    assert 1.35 < higher / base < 2.05


def test_positive_feedback_reads_180_degrees_off():
    print("a loop of the wrong sign must read a margin 180 degrees away")
    time, fbd, fbi = waves(lambda f: -two_pole(f))
    _, margin = phase_margin(loop_gain(time, fbd, fbi, 2e-6))
    assert abs(margin - exact_margin()) == pytest.approx(180, abs=3)


def test_no_crossover_fails():
    print("a loop whose gain stays above 1 at every tone must fail")
    time, fbd, fbi = waves(lambda f: two_pole(f, 100 * GAIN))
    with pytest.raises(MeasureError):
        phase_margin(loop_gain(time, fbd, fbi, 2e-6))


def test_short_run_fails():
    print("a run that ends inside the window must fail")
    time, fbd, fbi = waves(two_pole, end=END - 0.5e-6)
    with pytest.raises(MeasureError):
        loop_gain(time, fbd, fbi, LAST)


def test_settled_output_passes():
    print("VOUT carrying the tones on a flat level reads almost no drift")
    time, fbd, fbi = waves(two_pole)
    vout = 3.3 + 2.75 * (fbd - 1.2)
    for start in WINDOWS.values():
        assert abs(settled_drift(time, vout, start)) < 1e-3


@pytest.mark.parametrize("sign", [1, -1])
def test_unsettled_output_fails(sign):
    print(f"VOUT still moving by {sign * 20} mV with tau = 1 us under the tones must fail")
    time, fbd, fbi = waves(two_pole)
    vout = 3.3 + 2.75 * (fbd - 1.2) + sign * 0.02 * np.exp(-(time - WINDOWS["0ua"]) / 1e-6)
    with pytest.raises(MeasureError):
        settled_drift(time, vout, WINDOWS["0ua"])


def write_runs(folder, loads):
    time, fbd, fbi = waves(two_pole)
    for load in loads:
        (folder / load).mkdir()
        write_wrdata(folder / load / "stab.txt", {"time": time, "v(fbd)": fbd, "v(fbi)": fbi, "v(vout)": 3.3 + 2.75 * (fbd - 1.2)})


def test_report_reads_both_loads(tmp_path, capsys):
    print("the report reads each load's run from its own folder and prints the worse margin")
    write_runs(tmp_path, WINDOWS)
    assert report(tmp_path) == 0
    printed = capsys.readouterr().out
    for load in WINDOWS:
        assert f"pm_{load}_deg = " in printed
    margin = float(printed.split("phase_margin_deg = ")[1].split()[0])
    assert margin == pytest.approx(exact_margin(), abs=3)


def test_report_fails_without_a_load(tmp_path, capsys):
    print("a load whose run is missing fails the report, and no margin is printed")
    write_runs(tmp_path, ["100ua"])
    assert report(tmp_path) == 1
    assert "phase_margin_deg" not in capsys.readouterr().out
