"""Ripple, efficiency and supply power of the steady bench."""

import os
import sys
from pathlib import Path

from hemp.measure import MeasureError, efficiency, mean_over, read_wrdata, ripple, settled_mean

CLOCK_PERIOD = 20e-9
PERIODS = 20
SETTLED_V = 1e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"reading {folder / 'steady.txt'} at VDD = {vdd} V")
    try:
        wave = read_wrdata(folder / "steady.txt", ["vout", "ivdd", "iload", "isequencer", "gates_ready"])
        time = wave["time"]
        # end the window on the last whole clock period of the run
        stop = (time[-1] // CLOCK_PERIOD) * CLOCK_PERIOD
        start = stop - PERIODS * CLOCK_PERIOD

        # check that the sequencer's gates hold their ready state across the window
        inside = (time >= start) & (time <= stop)
        lowest = wave["gates_ready"][inside].min()
        print(f"  the sequencer's READY is at least {lowest:.3f} V across the window")
        if lowest < 0.9 * vdd:
            raise MeasureError("the sequencer's gates are not in their ready state across the window")
        sequencer = mean_over(time, wave["isequencer"], start, stop)

        # check that VOUT has stopped moving across the window
        drift = settled_mean(time, wave["vout"], stop, CLOCK_PERIOD, PERIODS // 2, SETTLED_V)[1]
        print(f"  VOUT drifts {drift * 1e3:.3f} mV between the halves of the window")

        swing = ripple(time, wave["vout"], stop, CLOCK_PERIOD, PERIODS)
        ratio, supply = efficiency(time, wave["vout"], wave["iload"], vdd, wave["ivdd"], stop, CLOCK_PERIOD, PERIODS)
    except MeasureError as error:
        print(f"steady measurement failed: {error}")
        return 1
    print(f"ripple_mv = {swing * 1e3:.3f}")
    print(f"efficiency_pct = {ratio * 100:.3f}")
    print(f"supply_mw = {supply * 1e3:.4f}")
    print(f"sequencer_ua = {sequencer * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
