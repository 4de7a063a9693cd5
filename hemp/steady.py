"""Ripple, efficiency and supply power of the steady bench.

The bench runs two decks, one after the other: the macro (steady.sp), which
records CLKSEQ and PGOOD, and the sequencer's gates (steady_gates.sp) on a
replay of those two nets. The supply power is the macro's VDD power plus the
gates', over the same window.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from hemp.measure import MeasureError, efficiency, mean_over, read_wrdata, ripple, settled_mean
from hemp.parasitic import NGSPICE_ERRORS, command_deck

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 20e-9
PERIODS = 20
SETTLED_V = 1e-3
# largest distance of the replayed CLKSEQ and PGOOD from the recorded ones
REPLAY_V = 2e-3
REPLAYED = ("clkseq", "pgood")


# Measurement

def window(time):
    """Start and stop of the last PERIODS whole clock periods of the run."""
    stop = (time[-1] // CLOCK_PERIOD) * CLOCK_PERIOD
    return stop - PERIODS * CLOCK_PERIOD, stop


def sequencer_current(folder, start, stop, vdd):
    """Mean supply current of the gates over [start, stop], once their READY holds across it."""
    gates = read_wrdata(folder / "steady_gates.txt", ["isequencer", "gates_ready"])
    time = gates["time"]
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("the gates' run does not reach the window")
    lowest = gates["gates_ready"][inside].min()
    print(f"  the sequencer's READY is at least {lowest:.3f} V across the window")
    if lowest < 0.9 * vdd:
        raise MeasureError("the sequencer's gates are not in their ready state across the window")
    return mean_over(time, gates["isequencer"], start, stop)


def report(folder, vdd):
    """Print the figures from the waveforms of both decks in folder. Returns the exit code."""
    print(f"reading {folder / 'steady.txt'} and {folder / 'steady_gates.txt'} at VDD = {vdd} V")
    try:
        wave = read_wrdata(folder / "steady.txt", ["vout", "ivdd", "iload"])
        time = wave["time"]
        start, stop = window(time)
        sequencer = sequencer_current(folder, start, stop, vdd)

        # check that VOUT has stopped moving across the window
        drift = settled_mean(time, wave["vout"], stop, CLOCK_PERIOD, PERIODS // 2, SETTLED_V)[1]
        print(f"  VOUT drifts {drift * 1e3:.3f} mV between the halves of the window")

        swing = ripple(time, wave["vout"], stop, CLOCK_PERIOD, PERIODS)
        # the gates' mean current added to the macro's gives the mean of their sum
        ratio, supply = efficiency(time, wave["vout"], wave["iload"], vdd, wave["ivdd"] + sequencer, stop,
                                   CLOCK_PERIOD, PERIODS)
    except MeasureError as error:
        print(f"steady measurement failed: {error}")
        return 1
    print(f"ripple_mv = {swing * 1e3:.3f}")
    print(f"efficiency_pct = {ratio * 100:.3f}")
    print(f"supply_mw = {supply * 1e3:.4f}")
    print(f"sequencer_ua = {sequencer * 1e6:.3f}")
    return 0


# Replay

def thin(time, values, tolerance):
    """Indices of the samples that a piecewise-linear line through them keeps within tolerance of all samples.

    Ramer-Douglas-Peucker on each span between kept samples, in time and value.
    """
    keep = np.zeros(len(time), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        error = np.abs(values[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = int(inner[worst])
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.nonzero(keep)[0]


def replay_sources(wave):
    """SPICE lines of the piecewise-linear sources that replay the recorded nets."""
    lines = []
    for name in REPLAYED:
        time, values = wave["time"], wave[name]
        kept = thin(time, values, REPLAY_V)
        print(f"  {name} replayed through {len(kept)} of {len(time)} points")
        pairs = [f"{time[k]:.6e} {values[k]:.5f}" for k in kept]
        lines.append(f"v{name} {name} 0 pwl(")
        lines += [f"+ {' '.join(pairs[k:k + 4])}" for k in range(0, len(pairs), 4)]
        lines.append("+ )")
    return lines


# Simulation

def simulate(name, text, folder):
    """Run one deck in folder and fail on any error that its log shows."""
    (folder / f"{name}.sp").write_text(text)
    print(f"running {folder / (name + '.sp')}", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    problems = [match.group(0).strip() for match in NGSPICE_ERRORS.finditer(log_text)] + [f"exit code {code}"] * (code != 0)
    if problems:
        raise MeasureError(f"{name}: {'; '.join(problems[:3])}, see {folder / (name + '.log')}")


def run():
    """Run the macro's deck, then the gates' deck on its CLKSEQ and PGOOD, at the corner that signoff gives."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        simulate("steady", command_deck(ROOT / "benches" / "steady.sp", header, netlist, ROOT, folder), folder)
        recorded = read_wrdata(folder / "steady.txt", list(REPLAYED))
        gates = command_deck(ROOT / "benches" / "steady_gates.sp", header, netlist, ROOT, folder)
        gates = re.sub(r"\n\.end\n$", lambda _: "\n" + "\n".join(replay_sources(recorded)) + "\n.end\n", gates)
        simulate("steady_gates", gates, folder)
    except MeasureError as error:
        print(f"steady simulation failed: {error}")
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of both decks: {usage.ru_utime + usage.ru_stime:.0f} s")
    return report(folder, vdd)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["run"]:
        return run()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return report(folder, float(os.environ.get("SIGNOFF_VDD", "1.8")))


if __name__ == "__main__":
    sys.exit(main())
