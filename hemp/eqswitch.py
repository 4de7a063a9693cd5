"""VOUT steps of the eqswitch bench as the flying equaliser turns on and off."""

import os
import sys
from pathlib import Path

import numpy as np

from hemp.measure import MeasureError, crossings, period_means, read_wrdata

CLOCK_PERIOD = 20e-9
BEFORE_PERIODS = 10
AFTER = 1e-6


def equaliser_step(time, vout, moment):
    """Largest move of VOUT's clock-period average in the microsecond after moment, from its mean over the ten periods before."""
    before = period_means(time, vout, moment - BEFORE_PERIODS * CLOCK_PERIOD, CLOCK_PERIOD, BEFORE_PERIODS).mean()
    after = period_means(time, vout, moment, CLOCK_PERIOD, int(round(AFTER / CLOCK_PERIOD)))
    return float(np.max(np.abs(after - before)))


def switches(wave):
    """The moments at which HIGH rises and falls, each exactly once, rise first."""
    time, high, vdd = wave["time"], wave["high"], wave["vdd"]
    rises = crossings(time, high - vdd / 2, 0, True)
    falls = crossings(time, high - vdd / 2, 0, False)
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"HIGH rises {len(rises)} and falls {len(falls)} times, not once each")
    if falls[0] < rises[0]:
        raise MeasureError("HIGH falls before it rises")
    if falls[0] + AFTER > time[-1]:
        raise MeasureError("the run ends less than a microsecond after HIGH falls")
    return rises[0], falls[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'eqswitch.txt'}")
    try:
        wave = read_wrdata(folder / "eqswitch.txt", ["vout", "vdd", "pgood", "xdut.xcore.high"])
        wave["high"] = wave.pop("xdut.xcore.high")
        time = wave["time"]
        rise, fall = switches(wave)
        print(f"  HIGH rises at {rise * 1e6:.3f} us and falls at {fall * 1e6:.3f} us")
        step_on = equaliser_step(time, wave["vout"], rise)
        step_off = equaliser_step(time, wave["vout"], fall)

        # check PGOOD, which alone can clear READY while EN is high
        window = time >= rise - BEFORE_PERIODS * CLOCK_PERIOD
        held = bool(np.all(wave["pgood"][window] > wave["vdd"][window] / 2))
    except MeasureError as error:
        print(f"equaliser switch measurement failed: {error}")
        return 1
    print(f"vdd_high_rise_v = {np.interp(rise, time, wave['vdd']):.4f}")
    print(f"vdd_high_fall_v = {np.interp(fall, time, wave['vdd']):.4f}")
    print(f"step_on_mv = {step_on * 1e3:.3f}")
    print(f"step_off_mv = {step_off * 1e3:.3f}")
    print(f"step_mv = {max(step_on, step_off) * 1e3:.3f}")
    print(f"pgood_held = {int(held)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
