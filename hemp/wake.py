"""Wake-up figures of the wake bench."""

import os
import sys
from pathlib import Path

import numpy as np

from hemp.measure import MeasureError, crossings, mean_over, read_wrdata, wake_time

CLOCK_PERIOD = 20e-9
VOUT_NOMINAL = 3.3
REGULATION_BAND = 0.05
READY_CLOCKS = (16, 20)
DISCHARGED_V = 0.1
DISCHARGE_TIME = 1e-6
READY_DROP_TIME = 50e-9


def function_misses(wave, vdd, wake):
    """The ways the run fails the wake-up sequence, as sentences; an empty list is a pass."""
    time = wave["time"]
    _, final, start, stop = wake
    half = vdd / 2
    misses = []

    # check regulation
    if abs(final - VOUT_NOMINAL) > REGULATION_BAND * VOUT_NOMINAL:
        misses.append(f"VOUT settles at {final:.4f} V, outside {VOUT_NOMINAL} V +-{REGULATION_BAND:.0%}")

    # check discharge released and restored
    if np.interp(start, time, wave["discharge"]) < half:
        misses.append("DISCHARGE is low before EN rises")
    released = [t for t in crossings(time, wave["discharge"], half, False) if t > start]
    if not released or released[0] > start + 200e-9:
        misses.append("DISCHARGE is not released within 200 ns of EN")
    if not any(crossings(time, wave["drive_en"], half, True)):
        misses.append("DRIVE_EN never rises")

    # check READY against PGOOD
    good = [t for t in crossings(time, wave["pgood"], half, True) if start < t < stop]
    ready = [t for t in crossings(time, wave["ready"], half, True) if start < t < stop]
    if not good:
        misses.append("PGOOD never rises while enabled")
    if len(ready) != 1:
        misses.append(f"READY rises {len(ready)} times while enabled, not once")
    if good and ready:
        last_good = max(t for t in good if t < ready[0]) if any(t < ready[0] for t in good) else None
        if last_good is None:
            misses.append("READY rises before PGOOD")
        else:
            clocks = (ready[0] - last_good) / CLOCK_PERIOD
            if not READY_CLOCKS[0] <= clocks <= READY_CLOCKS[1]:
                misses.append(f"READY rises {clocks:.1f} clocks after PGOOD, not {READY_CLOCKS[0]} to {READY_CLOCKS[1]}")
            held = (time >= last_good + 1e-9) & (time <= ready[0])
            if np.any(wave["pgood"][held] < half):
                misses.append("PGOOD drops before READY rises")

    # check disable
    if stop < time[-1]:
        ready_drop = [t for t in crossings(time, wave["ready"], half, False) if t >= stop]
        if not ready_drop or ready_drop[0] > stop + READY_DROP_TIME:
            misses.append("READY does not fall with EN")
        low = [t for t in crossings(time, wave["vout"], DISCHARGED_V, False) if t >= stop]
        if not low or low[0] > stop + DISCHARGE_TIME:
            misses.append(f"VOUT is not below {DISCHARGED_V} V within {DISCHARGE_TIME * 1e6:.1f} us of EN falling")
        if np.interp(time[-1], time, wave["discharge"]) < half:
            misses.append("DISCHARGE is low after EN falls")
    else:
        misses.append("EN never falls, so the disable is not seen")
    return misses


def ready_time(wave, vdd, wake):
    """EN rising to the first rise of READY while enabled, or None if READY never rises."""
    _, _, start, stop = wake
    rises = [t for t in crossings(wave["time"], wave["ready"], vdd / 2, True) if start < t < stop]
    return rises[0] - start if rises else None


def ready_error(wave, wake, ready):
    """VOUT's error from its final value as READY rises, as a fraction, on the clock period before the rise."""
    _, final, start, _ = wake
    moment = start + ready
    level = mean_over(wave["time"], wave["vout"], moment - CLOCK_PERIOD, moment)
    return (level - final) / final


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"reading {folder / 'wake.txt'} at VDD = {vdd} V")
    try:
        wave = read_wrdata(folder / "wake.txt", ["en", "vout", "pgood", "ready", "discharge", "drive_en"])
        wake = wake_time(wave["time"], wave["en"], wave["vout"], vdd)
    except MeasureError as error:
        print(f"wake measurement failed: {error}")
        return 1
    misses = function_misses(wave, vdd, wake)
    for miss in misses:
        print(f"miss: {miss}")
    ready = ready_time(wave, vdd, wake)
    print(f"vout_final_v = {wake[1]:.5f}")
    print(f"t_wake_us = {wake[0] * 1e6:.4f}")
    if ready is None:
        print("READY never rises while enabled, so no EN-to-READY time is printed")
    else:
        print(f"t_ready_us = {ready * 1e6:.4f}")
        print(f"ready_error_pct = {ready_error(wave, wake, ready) * 100:.3f}")
    print(f"function_ok = {0 if misses else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
