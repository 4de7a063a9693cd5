"""Tests of the model bench's arithmetic and of the model against its own equations."""

import shutil

import numpy as np
import pytest

from hemp import model
from hemp.measure import wake_time

PARAMETERS = {"K": 2.96, "ROUT": 1650.0, "COUT": 62e-12, "DELAY": 30e-9, "SLEW": 2.5e6, "TAU": 40e-9,
              "PGT_RISE": 1.195, "PGT_FALL": 1.147, "PG_TAU": 520e-9, "ISTART": 90e-6, "IBIAS": 42e-6,
              "IDRIVE": 150e-6, "IPUMP0": 300e-6, "PUMP_GAIN": 2.5, "VDD": 1.8, "VREF": 1.2}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def write_step(path, time_s, vpmp, vout):
    rows = np.column_stack([time_s, vpmp, time_s, vout])
    np.savetxt(path, rows, header="time v(vpmp) time v(vout)", comments="")


def test_fit_recovers_the_regulator_from_its_own_step(tmp_path):
    print("fitting a step made by the fit's own equations")
    grid = np.arange(0.0, 2.1e-6, 2e-9)
    vpmp, vout = model.follow(grid, 180e-9, 1.17, 2.96, 1650.0, 62e-12, 30e-9, 2.5e6, 40e-9)
    write_step(tmp_path / "regulator.txt", grid, vpmp, vout)
    delay, slew, tau, final, error = model.step_fit(tmp_path, 2.96, 1650.0, 62e-12)
    assert error < 0.02
    assert delay == pytest.approx(30e-9, abs=5e-9)
    assert slew == pytest.approx(2.5e6, rel=0.05)
    assert final == pytest.approx(1.17, abs=2e-3)


def test_fit_refuses_a_step_that_never_rises(tmp_path):
    print("fitting a flat step")
    grid = np.arange(0.0, 2.1e-6, 2e-9)
    write_step(tmp_path / "regulator.txt", grid, np.zeros_like(grid), np.zeros_like(grid))
    with pytest.raises(model.BenchError):
        model.step_fit(tmp_path, 2.96, 1650.0, 62e-12)


@needs_icarus
def test_model_follows_the_fit_equations(tmp_path):
    print("running the model in Icarus and its equations in Python")
    model.run_model(tmp_path, PARAMETERS)
    data = np.loadtxt(tmp_path / "model_wake.txt", skiprows=1)
    time_s, vout, vpmp, drive = data[:, 0], data[:, 2], data[:, 3], data[:, 7]
    drive_time = time_s[np.nonzero(drive > 0.9)[0][0]] - 2e-9
    target = (1.2 / model.FB_RATIO + PARAMETERS["ROUT"] * (100e-6 + 1.2 / model.FB_RATIO / model.RDIV)) / PARAMETERS["K"]
    grid = np.arange(0.0, 3.5e-6, 1e-9)
    vpmp_python, vout_python = model.follow(grid, drive_time, target, PARAMETERS["K"], PARAMETERS["ROUT"],
                                            PARAMETERS["COUT"], PARAMETERS["DELAY"], PARAMETERS["SLEW"], PARAMETERS["TAU"])
    inside = time_s < 3.5e-6
    assert np.max(np.abs(np.interp(time_s[inside], grid, vout_python) - vout[inside])) < 0.03
    assert np.max(np.abs(np.interp(time_s[inside], grid, vpmp_python) - vpmp[inside])) < 0.01


@needs_icarus
def test_model_wakes_and_discharges(tmp_path):
    print("waking the model at nominal parameters")
    wake, final, _, stop = model.model_wake(tmp_path, PARAMETERS)
    assert 0.3e-6 < wake < 2e-6
    assert final == pytest.approx(1.2 / model.FB_RATIO, abs=0.01)
    data = np.loadtxt(tmp_path / "model_wake.txt", skiprows=1)
    assert data[-1, 2] < 0.1
    assert np.all(data[:90, 8] == 0.0) and np.all(data[-100:, 8] == 0.0)
    assert np.max(data[:, 8]) > 100e-6
