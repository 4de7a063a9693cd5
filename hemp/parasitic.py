"""Shift of the settled output and peak PNP current from the parasitic bench."""

import os
import sys
from pathlib import Path

import numpy as np

from hemp.measure import MeasureError, crossings, mean_over, read_wrdata, worst

FINAL_WINDOW = 0.5e-6
TIES = ("local", "output")


def pnp_columns(wave, tie):
    return {name: values for name, values in wave.items() if name.startswith(f"@q.x{tie}.") and name.endswith("[ic]")}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"reading {folder / 'parasitic.txt'}")
    names = ["en"] + [f"vout_{tie}{bare}" for tie in TIES for bare in ("", "_bare")]
    try:
        wave = read_wrdata(folder / "parasitic.txt")
        missing = [name for name in names if name not in wave]
        if missing:
            raise MeasureError(f"no column {', '.join(missing)}")
        time = wave["time"]
        falls = crossings(time, wave["en"], vdd / 2, False)
        if not falls:
            raise MeasureError("EN never falls")
        stop = falls[0]
        for tie in TIES:
            final = mean_over(time, wave[f"vout_{tie}"], stop - FINAL_WINDOW, stop)
            bare = mean_over(time, wave[f"vout_{tie}_bare"], stop - FINAL_WINDOW, stop)
            print(f"vout_{tie}_v = {final:.5f}")
            print(f"vout_{tie}_bare_v = {bare:.5f}")
            print(f"shift_{tie}_mv = {(final - bare) * 1e3:.3f}")
            columns = pnp_columns(wave, tie)
            if len(columns) != 16:
                raise MeasureError(f"{len(columns)} PNP collector currents for the {tie} ties, not 16")
            peaks = {name: float(np.max(np.abs(values))) for name, values in columns.items()}
            device, peak = worst(peaks)
            print(f"  largest PNP collector current with {tie} ties: {device}")
            print(f"pnp_{tie}_ua = {peak * 1e6:.4f}")
    except MeasureError as error:
        print(f"parasitic measurement failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
