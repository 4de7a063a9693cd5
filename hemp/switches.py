"""Forward and reverse charge through the pump's PMOS switches."""

import sys
from pathlib import Path

import numpy as np

from hemp.measure import MeasureError, mean_over, read_wrdata

CLOCK_PERIOD = 20e-9
PERIODS = 20
SWITCHES = [f"{cell}{stage}{side}" for cell in "ab" for stage in "12" for side in "ab"]


def switch_charge(time, current, source_drain, start, stop):
    """Forward and reverse charge through one PMOS switch over [start, stop], both positive.

    current is ngspice's [id] of the kit's pfet_g5v0d10v5, a magnitude in either direction, and
    source_drain its [vds], the flying node less the stage output, whose sign gives the direction.
    """
    if np.any(current < -1e-9 * max(1.0, float(np.max(np.abs(current))))):
        raise MeasureError("a switch current is negative, so [id] is no magnitude here and its direction is unknown")
    signed = np.abs(current) * np.sign(source_drain)
    forward = mean_over(time, np.maximum(signed, 0), start, stop) * (stop - start)
    reverse = mean_over(time, np.maximum(-signed, 0), start, stop) * (stop - start)
    return forward, reverse


def period_charge(path):
    """Forward and reverse charge a clock period through the eight PMOS switches, over the run's last whole periods."""
    columns = [f"{part}_{name}" for name in SWITCHES for part in ("id", "vds")]
    wave = read_wrdata(path, columns)
    time = wave["time"]

    # take the last whole clock periods of the run
    stop = (time[-1] // CLOCK_PERIOD) * CLOCK_PERIOD
    start = stop - PERIODS * CLOCK_PERIOD
    if start < time[0]:
        raise MeasureError(f"{path}: the run is shorter than {PERIODS} clock periods")

    # sum switch charge per clock period
    forward = reverse = 0.0
    for name in SWITCHES:
        ahead, back = switch_charge(time, wave[f"id_{name}"], wave[f"vds_{name}"], start, stop)
        forward += ahead / PERIODS
        reverse += back / PERIODS
    if forward <= 0:
        raise MeasureError(f"{path}: no charge flows forward through the switches")
    return forward, reverse


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else ".")
    found = {}
    for label, name in (("", "switches.txt"), ("_equalised", "switches_equalised.txt")):
        print(f"reading {folder / name}")
        try:
            found[label] = period_charge(folder / name)
        except MeasureError as error:
            print(f"switch charge measurement failed: {error}")
            return 1
    for label, (forward, reverse) in found.items():
        print(f"forward_charge_pc{label} = {forward * 1e12:.4f}")
        print(f"reverse_charge_pc{label} = {reverse * 1e12:.4f}")
        print(f"reverse_share_pct{label} = {reverse / forward * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
