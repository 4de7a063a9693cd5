"""Undershoot, settling and ringing of the loadstep bench."""

import os
import sys
from pathlib import Path

from hemp.measure import MeasureError, load_step, raw_dip, read_wrdata

CLOCK_PERIOD = 20e-9
# the load steps at t_step of the loadstep deck
STEP_TIME = 2.5e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'loadstep.txt'}")
    try:
        wave = read_wrdata(folder / "loadstep.txt", ["vout"])
        undershoot, settle, ringing = load_step(wave["time"], wave["vout"], STEP_TIME, CLOCK_PERIOD)
        dip = raw_dip(wave["time"], wave["vout"], STEP_TIME, CLOCK_PERIOD)
    except MeasureError as error:
        print(f"load step measurement failed: {error}")
        return 1
    print(f"undershoot_mv = {undershoot * 1e3:.3f}")
    print(f"undershoot_raw_mv = {dip * 1e3:.3f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"ringing_mv = {ringing * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
