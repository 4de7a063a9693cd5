"""Undershoot, settling and ringing of the loadstep bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hemp.measure import MeasureError, load_step, raw_dip, read_wrdata, settled_mean

CLOCK_PERIOD = 20e-9
# the load steps at t_step of the loadstep deck
STEP_TIME = 2.2e-6
WINDOW = 5e-6
TAIL = 1e-6
SETTLED_V = 1e-3


def detector_high(wave, start):
    """Whether the supply detector's HIGH stays above half of VDD from start to the end of the run."""
    window = wave["time"] >= start
    return bool(np.all(wave["high"][window] > wave["vdd"][window] / 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="undershoot, settling and ringing of a load step")
    parser.add_argument("--step", type=float, default=STEP_TIME, help="time of the load step in s")
    parser.add_argument("--detector", action="store_true", help="also print whether HIGH stayed high from 1 us before the step")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'loadstep.txt'}, load step at {args.step * 1e6:.3g} us")
    try:
        names = ["vout", "vdd", "xdut.xcore.high"] if args.detector else ["vout"]
        wave = read_wrdata(folder / "loadstep.txt", names)
        if args.detector:
            wave["high"] = wave.pop("xdut.xcore.high")

        # check that VOUT has settled before the step
        drift = settled_mean(wave["time"], wave["vout"], args.step, CLOCK_PERIOD, 10, SETTLED_V)[1]
        print(f"  VOUT drifts {drift * 1e3:.3f} mV over the 10 periods before the step")

        dip = raw_dip(wave["time"], wave["vout"], args.step, CLOCK_PERIOD, WINDOW)
        undershoot, settle, ringing = load_step(wave["time"], wave["vout"], args.step, CLOCK_PERIOD, WINDOW, tail=TAIL)

        # check that VOUT has settled before the last part of the window, where ringing is read
        if settle > WINDOW - TAIL:
            raise MeasureError(f"VOUT settles {settle * 1e6:.3g} us after the step, inside the last {TAIL * 1e6:g} us of the window")
    except MeasureError as error:
        print(f"load step measurement failed: {error}")
        return 1
    print(f"undershoot_mv = {undershoot * 1e3:.3f}")
    print(f"undershoot_raw_mv = {dip * 1e3:.3f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"ringing_mv = {ringing * 1e3:.3f}")
    if args.detector:
        print(f"  VDD is {np.interp(args.step, wave['time'], wave['vdd']):.4f} V at the step")
        print(f"detector_high = {int(detector_high(wave, args.step - 1e-6))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
