"""Datasheet plots of the macro."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hemp import loadstep, mismatch, steady
from hemp.measure import MeasureError, mean_over, period_means, read_wrdata, wake_time
from hemp.runs import NUMBER, Run, RunError, execute, missed_rows, signoff_figures

CONFIG = "signoff/hemp.toml"
BUILD = Path("build/plots")
DOC = Path("doc")
CORNER = "tt"
LOADS_UA = (10, 25, 50, 75, 100)
SUPPLY_CORNER = "fast_hot"
RISING_VDD = (1.80, 1.82, 1.84, 1.85, 1.86, 1.87, 1.88, 1.90, 1.94, 1.98)
FALLING_VDD = (1.80, 1.82, 1.84, 1.85, 1.86, 1.88)
SUPPLY_START = (1.72, 1.98)
SOURCE = "schematic with the extracted pair"
SUBTITLE = "transistor-level simulation with the extracted cell pair"
SIZE = (8, 5)
DPI = 100


class PlotError(Exception):
    """A run or a file that a plot can't be drawn from."""


@dataclass
class MacroRun:
    name: str
    bench: str
    files: tuple
    at: dict = field(default_factory=dict)
    corner: str = CORNER

    @property
    def out(self):
        return BUILD / self.name

    @property
    def log(self):
        return BUILD / f"{self.name}.log"

    def command(self):
        settings = [word for key, value in self.at.items() for word in ("--at", f"{key}={value}")]
        return ["signoff", "sim", "-j", "1", CONFIG, self.bench, "--corner", self.corner, *settings, "--out", str(self.out)]

    def folder(self):
        """The run's one point folder, which signoff names after the corner and the --at settings."""
        found = sorted(path for path in (self.out / "spec" / self.bench).glob("*") if path.is_dir())
        if len(found) != 1:
            raise PlotError(f"{self.out}: expected one run folder under spec/{self.bench}, found {len(found)}")
        return found[0]

    def complete(self):
        try:
            folder = self.folder()
        except PlotError:
            return False
        return all((folder / name).is_file() for name in self.files)


def wake_runs():
    return [MacroRun(f"wake-{CORNER}", "wake", ("wake.txt",))]


def loadstep_runs():
    return [MacroRun(f"loadstep-{CORNER}", "loadstep", ("loadstep.txt", "post.log"))]


def load_runs():
    # Both parameters are set, each by its own --at, because commas in one --at make a sweep.
    return [MacroRun(f"steady-{CORNER}-{load}u", "steady", ("steady.txt", "post.log"),
                     {"iload_a": f"{load}u", "iload_b": f"{load}u"}) for load in LOADS_UA]


def supply_runs():
    # Each point's supply is brought to it from below or from above, so the
    # detector's state inside its hysteresis is the one that the branch names.
    runs = []
    for branch, points, start in (("rising", RISING_VDD, SUPPLY_START[0]), ("falling", FALLING_VDD, SUPPLY_START[1])):
        for vdd in points:
            runs.append(MacroRun(f"steady-{SUPPLY_CORNER}-{branch}-{vdd:.2f}", "steady", ("steady.txt", "post.log"),
                                 {"vdd": f"{vdd:.3f}", "approach": f"{start - vdd:.3f}"}, SUPPLY_CORNER))
    return runs


def model_runs():
    return [MacroRun(f"model-{CORNER}", "model", ("wake.txt", "model_wake.txt"))]


# Reading

def corner_vdd(name):
    corners = tomllib.loads(mismatch.LIMITS.read_text()).get("corner", [])
    for corner in corners:
        if corner["name"] == name:
            return float(corner["vdd"])
    raise PlotError(f"{mismatch.LIMITS}: no corner {name}")


def printed_figure(path, name):
    """The last 'name = number' line of a log."""
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    values = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", path.read_text(errors="replace"))
    if not values:
        raise PlotError(f"{path}: no figure {name}")
    return float(values[-1])


# Drawing

def figure(panels=1, height_ratios=None):
    fig, axes = plt.subplots(panels, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False,
                             gridspec_kw={"height_ratios": height_ratios} if height_ratios else None)
    return fig, list(axes[:, 0])


def save(fig, name):
    path = DOC / name
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size / 1024
    print(f"wrote {path} ({size:.0f} kB)", flush=True)
    if size > 100:
        raise PlotError(f"{path} is {size:.0f} kB, over 100 kB")
    return path


def caption(path, runs, corner=CORNER, source=SOURCE):
    print(f"caption: {path}, runs {', '.join(str(run) for run in runs)}, corner {corner}, source: {source}", flush=True)


# Plots

def plot_wake():
    run = wake_runs()[0]
    folder = run.folder()
    print(f"reading {folder / 'wake.txt'}", flush=True)
    wave = read_wrdata(folder / "wake.txt", ["en", "vout", "pgood", "ready", "xdut.vpmp"])
    vdd = corner_vdd(CORNER)
    wake, final, rise, _ = wake_time(wave["time"], wave["en"], wave["vout"], vdd)
    time_us = wave["time"] * 1e6

    # draw analog over logic
    fig, (analog, logic) = figure(2, [3, 2])
    analog.plot(time_us, wave["vout"], label=f"VOUT (settles to {final:.3f} V)")
    analog.plot(time_us, wave["xdut.vpmp"], label="VPMP")
    analog.axvline((rise + wake) * 1e6, color="grey", linestyle=":", label=f"VOUT within 2%, {wake * 1e6:.2f} us after EN")
    analog.set_ylabel("Voltage (V)")
    analog.legend(loc="center right", fontsize="small")
    analog.grid(alpha=0.3)
    logic.plot(time_us, wave["en"], color="lightgrey", linewidth=3, label="EN")
    logic.plot(time_us, wave["pgood"], label="PGOOD")
    logic.plot(time_us, wave["ready"], linestyle="--", label="READY")
    logic.set_ylabel("Voltage (V)")
    logic.set_xlabel("Time (us)")
    logic.legend(loc="center right", fontsize="small")
    logic.grid(alpha=0.3)
    analog.set_title(f"Wake-up and disable at {CORNER}, 100 uA load, 20 pF\n{SUBTITLE}", fontsize="medium")
    caption(save(fig, "plot_wake.png"), [folder])


def plot_loadstep():
    run = loadstep_runs()[0]
    folder = run.folder()
    print(f"reading {folder / 'loadstep.txt'}", flush=True)
    wave = read_wrdata(folder / "loadstep.txt", ["vout"])
    time, vout = wave["time"], wave["vout"]
    step = loadstep.STEP_TIME
    undershoot = printed_figure(folder / "post.log", "undershoot_mv")
    settling = printed_figure(folder / "post.log", "settle_us")

    # average each clock period, as the undershoot is read
    start = step - 1e-6
    count = int((time[-1] - start) // loadstep.CLOCK_PERIOD)
    averages = period_means(time, vout, start, loadstep.CLOCK_PERIOD, count)
    centres = start + (np.arange(count) + 0.5) * loadstep.CLOCK_PERIOD

    fig, (axis,) = figure()
    shown = time >= start
    axis.plot(time[shown] * 1e6, vout[shown], color="tab:blue", alpha=0.35, linewidth=0.6, label="VOUT")
    axis.plot(centres * 1e6, averages, color="tab:blue", linewidth=1.6,
              label=f"VOUT, clock-period average (undershoot {undershoot:.1f} mV, settles to 1% in {settling:.2f} us)")
    axis.axvline(step * 1e6, color="tab:red", linestyle="--", label=f"load steps from 10 to 100 uA at {step * 1e6:g} us")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.legend(loc="lower right", fontsize="small")
    axis.grid(alpha=0.3)
    axis.set_title(f"Load step from 10 to 100 uA at {CORNER}, 20 pF\n{SUBTITLE}", fontsize="medium")
    caption(save(fig, "plot_loadstep.png"), [folder])


def plot_load():
    loads, settled, efficiencies, folders = [], [], [], []
    for run, asked in zip(load_runs(), LOADS_UA):
        folder = run.folder()
        print(f"reading {folder / 'steady.txt'}", flush=True)
        wave = read_wrdata(folder / "steady.txt", ["vout", "iload"])
        time = wave["time"]

        # take the window that the steady bench measures on
        stop = (time[-1] // steady.CLOCK_PERIOD) * steady.CLOCK_PERIOD
        begin = stop - steady.PERIODS * steady.CLOCK_PERIOD
        load = mean_over(time, wave["iload"], begin, stop)

        # check that the --at settings reached the load
        if abs(load - asked * 1e-6) > 0.02 * asked * 1e-6:
            raise PlotError(f"{folder}: the load draws {load * 1e6:.2f} uA, not {asked} uA")
        loads.append(load * 1e6)
        settled.append(mean_over(time, wave["vout"], begin, stop))
        efficiencies.append(printed_figure(folder / "post.log", "efficiency_pct"))
        folders.append(folder)

    fig, (top, bottom) = figure(2)
    top.plot(loads, settled, marker="o")
    top.set_ylabel(f"VOUT, mean over\n{begin * 1e6:.1f} to {stop * 1e6:.1f} us (V)")
    top.grid(alpha=0.3)
    bottom.plot(loads, efficiencies, marker="o", color="tab:green")
    bottom.set_ylabel("Efficiency (%)")
    bottom.set_ylim(bottom=0)
    bottom.set_xlabel("Load current (uA)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Settled output and power efficiency against load at {CORNER}\n{SUBTITLE}", fontsize="medium")
    caption(save(fig, "plot_load.png"), folders)


def plot_supply():
    branches = {"rising": ([], []), "falling": ([], [])}
    folders = []
    for run in supply_runs():
        folder = run.folder()
        branch = run.name.split("-")[2]
        vdd = float(run.at["vdd"])
        branches[branch][0].append(vdd)
        branches[branch][1].append(printed_figure(folder / "post.log", "efficiency_pct"))
        folders.append(folder)

    fig, (axis,) = figure()
    for branch, marker, label in (("rising", "o", f"VDD brought up from {SUPPLY_START[0]:g} V"),
                                  ("falling", "s", f"VDD brought down from {SUPPLY_START[1]:g} V")):
        supplies, efficiencies = branches[branch]
        axis.plot(supplies, efficiencies, marker=marker, label=label)
    axis.axhline(20, color="tab:red", linestyle="--", label="specification, at least 20%")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("Efficiency at 100 uA (%)")
    axis.legend(loc="upper right", fontsize="small")
    axis.grid(alpha=0.3)
    axis.set_title(f"Power efficiency against VDD across the supply detector's trips, ff and 85 C\n{SUBTITLE}",
                   fontsize="medium")
    caption(save(fig, "plot_supply.png"), folders, corner=SUPPLY_CORNER)


def plot_mismatch():
    out = mismatch.out_folder("vout", CORNER)
    table = out / "spec" / "values.csv"
    if not table.is_file():
        raise PlotError(f"no mismatch samples in {out}: run `make mismatch ARGS=\"--only vout\"` first")
    samples = sorted((out / "spec" / "vout").glob(f"{CORNER}_sample_*"))
    print(f"reading {len(samples)} samples in {out / 'spec' / 'vout'}", flush=True)
    try:
        values = mismatch.collect(out / "spec", "vout", CORNER, len(samples))
    except RunError as error:
        raise PlotError(str(error)) from None
    low, high = mismatch.output_window(mismatch.limits())

    fig, (axis,) = figure()
    bins = np.arange(low - 0.01, high + 0.0125, 0.005)
    for name, label in (("vout_0ua_v", "no load"), ("vout_100ua_v", "100 uA")):
        if name not in values:
            raise PlotError(f"{out}: the samples print no {name}")
        numbers = np.array(values[name])
        axis.hist(numbers, bins=bins, alpha=0.6,
                  label=f"{label}: mean {numbers.mean():.4f} V, sigma {numbers.std(ddof=1) * 1e3:.1f} mV")
    axis.axvspan(low, high, color="tab:green", alpha=0.08)
    for edge in (low, high):
        axis.axvline(edge, color="tab:green", linestyle="--")
    axis.plot([], [], color="tab:green", linestyle="--", label=f"3% window, {low:g} to {high:g} V")
    axis.set_xlabel("Settled VOUT (V)")
    axis.set_ylabel("Samples")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.set_ylim(0, axis.get_ylim()[1] * 1.4)
    axis.legend(loc="upper left", fontsize="small")
    axis.grid(alpha=0.3)
    axis.set_title(f"VOUT over {len(samples)} mismatch samples at {CORNER}\n{SUBTITLE}", fontsize="medium")
    caption(save(fig, "plot_mismatch.png"), [out / "spec" / "vout"])


def plot_model():
    run = model_runs()[0]
    folder = run.folder()
    vdd = corner_vdd(CORNER)
    print(f"reading {folder / 'wake.txt'} and {folder / 'model_wake.txt'}", flush=True)
    transistors = read_wrdata(folder / "wake.txt", ["en", "vout", "xdut.vpmp"])
    model = read_wrdata(folder / "model_wake.txt", ["en", "vout", "vpmp"])
    transistor_wake = wake_time(transistors["time"], transistors["en"], transistors["vout"], vdd)[0]
    model_wake = wake_time(model["time"], model["en"], model["vout"], vdd)[0]

    fig, (axis,) = figure()
    axis.plot(transistors["time"] * 1e6, transistors["vout"], color="tab:blue",
              label=f"VOUT, transistors (wake-up {transistor_wake * 1e6:.3f} us)")
    axis.plot(model["time"] * 1e6, model["vout"], color="tab:blue", linestyle="--",
              label=f"VOUT, model (wake-up {model_wake * 1e6:.3f} us)")
    axis.plot(transistors["time"] * 1e6, transistors["xdut.vpmp"], color="tab:orange", label="VPMP, transistors")
    axis.plot(model["time"] * 1e6, model["vpmp"], color="tab:orange", linestyle="--", label="VPMP, model")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.legend(loc="center right", fontsize="small")
    axis.grid(alpha=0.3)
    axis.set_title(f"Real-number model against the transistors, wake-up at {CORNER}, 100 uA\n{SUBTITLE}",
                   fontsize="medium")
    caption(save(fig, "plot_model.png"), [folder], source=f"{SOURCE}, and the real-number model")


PLOTS = {
    "wake": (wake_runs, plot_wake),
    "loadstep": (loadstep_runs, plot_loadstep),
    "load": (load_runs, plot_load),
    "mismatch": (lambda: [], plot_mismatch),
    "model": (model_runs, plot_model),
    "supply": (supply_runs, plot_supply),
}


# Runs

def run_missing(runs, cores):
    """Start the runs that have left no waveform, and return the failures."""
    missing = [run for run in runs if not run.complete()]
    for run in runs:
        if run not in missing:
            print(f"reusing {run.out}", flush=True)
    if missing and not all(path.is_file() for path in (Path("build/gds/cp_pair.gds"), Path("build/rtl/hemp_seq.vvp"))):
        return {run.name: "the pair's GDS or the sequencer is not built, run `make rtl layout` first" for run in missing}

    # Run the model bench alone, because it starts up to five ngspice runs of its own.
    plain = [run for run in missing if run.bench != "model"]
    alone = [run for run in missing if run.bench == "model"]
    jobs = {}
    for group, width in ((plain, cores), (alone, 1)):
        if group:
            started = [Run(run.name, run.corner, run.command(), run.log) for run in group]
            jobs.update({job.label: job for job in execute(started, width)})

    # judge each run by its summary, because a missed row also makes signoff exit non-zero
    failures = {}
    for run in missing:
        text = run.log.read_text(errors="replace") if run.log.is_file() else ""
        _, failure = signoff_figures(text, run.bench)
        if failure:
            failures[run.name] = f"{failure} (exit code {jobs[run.name].code}, log {run.log})"
        elif not run.complete():
            failures[run.name] = f"left no {' or '.join(run.files)} (log {run.log})"
        else:
            for row in missed_rows(text):
                print(f"note: {run.name} misses row {row}, which does not stop the plot", flush=True)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots in doc/ from runs in build/plots/ "
                                                 "(a run that has left its waveform is reused; remove its folder to rerun it)")
    parser.add_argument("--only", choices=sorted(PLOTS), help="one plot")
    parser.add_argument("--cores", type=int, default=2, help="runs at once")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    names = [args.only] if args.only else list(PLOTS)

    # start the missing runs
    os.chdir(ROOT)
    runs = [run for name in names for run in PLOTS[name][0]()]
    failures = run_missing(runs, args.cores)
    for name, failure in failures.items():
        print(f"run {name} failed: {failure}", flush=True)

    # draw the plots whose runs all finished
    failed = []
    for name in names:
        blocked = [run.name for run in PLOTS[name][0]() if run.name in failures]
        if blocked:
            print(f"plot {name} skipped: run {', '.join(blocked)} failed", flush=True)
            failed.append(name)
            continue
        print(f"drawing {name}", flush=True)
        try:
            PLOTS[name][1]()
        except (PlotError, MeasureError, OSError) as error:
            print(f"plot {name} failed: {error}", flush=True)
            failed.append(name)
    print(f"{len(names) - len(failed)} of {len(names)} plots drawn" + (f", failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
