"""Mismatch samples of the vout and wake benches."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from hemp.runs import NUMBER, Run, RunError, execute

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hemp.limits.toml"
BUILD = Path("build/mismatch")
VOUT_FIGURES = ("vout_0ua_v", "vout_100ua_v", "vout_final_v")

# bench, corner, samples
SETS = [("vout", "tt", 30), ("wake", "slow_cold", 10)]

INTRODUCTION = """# Mismatch

Each bench below was run on fixed-seed mismatch samples of the kit's statistical models (`signoff sim
... --samples N`, seeds 1 to N), at one corner. The first table gives each printed figure's mean,
standard deviation and worst sample, the worst being the one nearest its limit or, without a limit,
farthest from the mean. The second sets the spread of VOUT against its 3% window. `make mismatch`
writes this page.

"""


def limits(path=LIMITS):
    """{figure: (min, max)} of the binding rows of the specification, tightest first."""
    found = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        if row.get("stretch"):
            continue
        low, high = found.get(row["figure"], (-math.inf, math.inf))
        found[row["figure"]] = (max(low, row.get("min", -math.inf)), min(high, row.get("max", math.inf)))
    return found


def sample_figures(folder):
    """{name: value} that one sample's logs print as 'name = number'."""
    logs = [path for path in (folder / "run.log", folder / "post.log") if path.is_file()]
    if not logs:
        raise RunError(f"{folder}: no log")
    found = {}
    for path in logs:
        for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})(?=\s|$)", path.read_text(errors="replace")):
            found[name.lower()] = float(value)
    if not found:
        raise RunError(f"{folder}: no figure in {', '.join(path.name for path in logs)}")
    return found


def collect(runs, bench, corner, samples):
    """{figure: [value of each sample]} from the run folders that signoff sim left in runs (its --out, then spec)."""
    folders = [Path(runs) / bench / f"{corner}_sample_{number}" for number in range(1, samples + 1)]
    values = {}
    for number, folder in enumerate(folders, 1):
        found = sample_figures(folder)
        if values and set(found) != set(values):
            raise RunError(f"{folder}: sample {number} prints {sorted(found)}, not {sorted(values)}")
        for name, value in found.items():
            if not math.isfinite(value):
                raise RunError(f"{folder}: {name} is not a number")
            values.setdefault(name, []).append(value)
    return values


def worst_sample(values, bounds):
    """Index of the sample nearest its limit, or farthest from the mean where there is none."""
    values = np.asarray(values)
    if bounds is None:
        return int(np.argmax(np.abs(values - values.mean())))
    low, high = bounds
    return int(np.argmin(np.minimum(values - low, high - values)))


def describe(limit):
    if limit is None:
        return ""
    low, high = limit
    if math.isinf(low):
        return f"at most {high:g}"
    if math.isinf(high):
        return f"at least {low:g}"
    return f"{low:g} to {high:g}"


def statistics_table(sets, bounds):
    lines = ["| Bench | Corner | Figure | Samples | Mean | Std. dev. | Worst sample | Limit |", "|---" * 8 + "|"]
    for (bench, corner, _), values in sets:
        for name, numbers in values.items():
            limit = bounds.get(f"{bench}.{name}")
            index = worst_sample(numbers, limit)
            lines.append(f"| {bench} | {corner} | {name} | {len(numbers)} | {np.mean(numbers):.5g} | {np.std(numbers, ddof=1):.3g} "
                         f"| {numbers[index]:.5g} (sample {index + 1}) | {describe(limit)} |")
    return "\n".join(lines) + "\n"


def window_table(sets, window):
    low, high = window
    lines = [f"VOUT must stay within {low:g} to {high:g} V.", "",
             "| Bench | Corner | Figure | Mean (V) | Std. dev. (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) | Nearer edge (sigma) |",
             "|---" * 8 + "|"]
    for (bench, corner, _), values in sets:
        for name in VOUT_FIGURES:
            if name not in values:
                continue
            mean, sigma = float(np.mean(values[name])), float(np.std(values[name], ddof=1))
            edge = min(mean - low, high - mean) / sigma if sigma > 0 else math.inf
            lines.append(f"| {bench} | {corner} | {name} | {mean:.4f} | {sigma * 1e3:.2f} | {mean - 3 * sigma:.4f} "
                         f"| {mean + 3 * sigma:.4f} | {edge:.1f} |")
    return "\n".join(lines) + "\n"


def output_window(bounds):
    low, high = bounds.get("vout.vout_0ua_v", (None, None))
    if low is None or not math.isfinite(low) or not math.isfinite(high):
        raise RunError("the specification gives no window for vout.vout_0ua_v")
    return low, high


def page(sets, bounds):
    return (INTRODUCTION + "## Figures\n\n" + statistics_table(sets, bounds) + "\n## Output window\n\n"
            + window_table(sets, output_window(bounds)))


def out_folder(bench, corner):
    return Path("/tmp") / f"hemp-mismatch-{bench}-{corner}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the mismatch samples and tabulate them")
    parser.add_argument("--samples", type=int, help="this many samples in every set, in place of 30 and 10")
    parser.add_argument("--only", help="one bench of the sets")
    parser.add_argument("--table-only", action="store_true", help="tabulate the runs already in /tmp")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", default="doc/mismatch.md")
    args = parser.parse_args(argv)
    sets = [(bench, corner, args.samples or samples) for bench, corner, samples in SETS if args.only in (None, bench)]
    runs = [Run(bench, corner, ["signoff", "sim", "-j", str(args.cores), "signoff/hemp.toml", bench, "--corner", corner,
                                "--samples", str(samples), "--out", str(out_folder(bench, corner))],
                BUILD / f"{bench}-{corner}.log") for bench, corner, samples in sets]
    if not args.table_only:
        execute(runs, 1)
    try:
        bounds = limits()
        found = [(entry, collect(out_folder(entry[0], entry[1]) / "spec", *entry)) for entry in sets]
        text = page(found, bounds)
    except RunError as error:
        print(f"mismatch table failed: {error}")
        Path(args.out).write_text(INTRODUCTION + f"The last run gave no table: {error}\n")
        return 1
    text += "\n## Commands\n\n" + "\n".join(f"    {' '.join(run.command)}" for run in runs) + "\n"
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
