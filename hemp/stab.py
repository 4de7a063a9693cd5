"""Phase margin of the regulation loop from the stab bench.

`python3 -m hemp.stab run` runs the stab deck at 100 uA and at no load side by side, each in a
folder of its own under the one that signoff gives, and then reads both. Without `run` it reads
the two runs already there.
"""

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from hemp.measure import MeasureError, read_wrdata
from hemp.model import BenchError, finish, start

ROOT = Path(__file__).resolve().parent.parent
TONES = (400e3, 800e3, 1.2e6)
# the loads, each run in a deck of its own, and the start of each deck's window
LOADS = {"100ua": 100e-6, "0ua": 0.0}
COMMON_PERIOD = 2.5e-6
WINDOWS = {"100ua": 2.0e-6, "0ua": 2.0e-6}
STEP = 0.5e-9
SETTLED_V = 5e-3


def fit(time, signal, start):
    """Complex amplitude of each tone over one common period from start, and the drift of what lies under them.

    The tones are fitted together with a quadratic, so a slow settling tail under them does not leak
    into the lowest tone, as it would through a plain Fourier sum or a straight-line detrend. The drift
    is the quadratic's change from the start of the window to its end.
    """
    count = int(round(COMMON_PERIOD / STEP))
    grid = start + STEP * np.arange(count)
    if grid[0] < time[0] or grid[-1] + STEP > time[-1]:
        raise MeasureError(f"window at {start * 1e6:.3g} us lies outside the run")
    values = np.interp(grid, time, signal)
    span = (grid - start) / COMMON_PERIOD
    columns = [np.ones_like(span), span, span ** 2]
    for frequency in TONES:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    found = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    tones = {frequency: complex(found[3 + 2 * k], -found[4 + 2 * k]) for k, frequency in enumerate(TONES)}
    return tones, float(found[1] + found[2])


def phasors(time, signal, start):
    return fit(time, signal, start)[0]


def settled_drift(time, vout, start):
    """VOUT's drift under the tones across the window from start; a drift beyond SETTLED_V fails."""
    drift = fit(time, vout, start)[1]
    if not abs(drift) <= SETTLED_V:
        raise MeasureError(f"not settled: VOUT drifts {drift * 1e3:.3g} mV across the window at {start * 1e6:.3g} us, "
                           f"more than {SETTLED_V * 1e3:.3g} mV")
    return drift


def loop_gain(time, fbd, fbi, start):
    """{frequency: L}, where L = -V(FBD)/V(FBI) is positive at low frequency for negative feedback."""
    returned, injected = phasors(time, fbd, start), phasors(time, fbi, start)
    return {f: -returned[f] / injected[f] for f in TONES}


def phase_margin(gains):
    """Crossover and phase margin, by log interpolation between the tones that bracket |L| = 1."""
    points = sorted(gains.items())
    for (f0, l0), (f1, l1) in zip(points, points[1:]):
        m0, m1 = math.log(abs(l0)), math.log(abs(l1))
        if m0 >= 0 > m1:
            share = m0 / (m0 - m1)
            crossover = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            p0 = math.degrees(cmath.phase(l0))
            p1 = p0 + math.degrees(cmath.phase(l1 / l0))
            margin = 180 + p0 + share * (p1 - p0)
            return crossover, (margin + 180) % 360 - 180
    magnitudes = ", ".join(f"{abs(gain):.3g} at {f / 1e3:.0f} kHz" for f, gain in points)
    raise MeasureError(f"|L| does not cross 1 between the tones ({magnitudes})")


def report(folder):
    """Print each load's gains, crossover and margin, then the worst margin; 1 if a run can't be read."""
    margins = {}
    try:
        for load, start in WINDOWS.items():
            print(f"reading {folder / load / 'stab.txt'}")
            wave = read_wrdata(folder / load / "stab.txt", ["fbd", "fbi", "vout"])
            drift = settled_drift(wave["time"], wave["vout"], start)
            print(f"  {load}: VOUT drifts {drift * 1e3:.3f} mV across the window")
            gains = loop_gain(wave["time"], wave["fbd"], wave["fbi"], start)
            for f, gain in gains.items():
                print(f"  {load}: |L| = {abs(gain):.4g}, phase {math.degrees(cmath.phase(gain)):.1f} deg at {f / 1e3:.0f} kHz")
            crossover, margin = phase_margin(gains)
            margins[load] = margin
            print(f"crossover_{load}_khz = {crossover / 1e3:.2f}")
            print(f"pm_{load}_deg = {margin:.2f}")
    except MeasureError as error:
        print(f"stability measurement failed: {error}")
        return 1
    print(f"phase_margin_deg = {min(margins.values()):.2f}")
    return 0


def run():
    """Run the deck at both loads side by side at the corner that signoff gives, then report."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
    netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    jobs = {}
    for load, current in LOADS.items():
        (folder / load).mkdir(exist_ok=True)
        jobs[load] = start("stab", ROOT / "benches" / "stab.sp", folder / load, header, netlist,
                           {"iload_a": current, "iload_b": current})
    failed = []
    for load, job in jobs.items():
        try:
            finish(job, folder / load)
        except BenchError as error:
            failed.append(f"{load}: {error}")
    if failed:
        print(f"stab simulation failed ({' / '.join(failed)})")
        return 1
    return report(folder)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["run"]:
        return run()
    return report(Path(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    sys.exit(main())
