"""Block and macro runs at the crossings of the ranges."""

import argparse
import sys
from pathlib import Path

from hemp.runs import Run, block_figures, crossings_table, execute, missed_rows, signoff_figures

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build/crossings")

# shortest testbench of each block
BLOCK_BENCHES = {"ldo": "ldo_stab", "pgcomp": "pgcomp_trip", "clkgen": "tb_clkgen", "outstage": "outstage_discharge",
                 "pump": "pump_steady", "vdet": "vdet_trip"}

# crossing corner, then the signoff arguments that reach it for the macro
MACRO_CORNERS = {
    "slow_hot": ["signoff/hemp.toml", "--corner", "slow_cold", "--at", "temp=85"],
    "fast_cold": ["signoff/hemp.toml", "--corner", "fast_hot", "--at", "temp=-40"],
    "fast_hot_low": ["signoff/hemp.toml", "--corner", "fast_hot", "--at", "vdd=1.62"],
    "slow_cold_rclow": ["benches/crossings.toml", "--corner", "slow_cold_rclow"],
    "fast_hot_rchigh": ["benches/crossings.toml", "--corner", "fast_hot_rchigh"],
}

INTRODUCTION = """# Crossings

These runs put each block's shortest testbench and the macro's wake bench at the crossings of the
supply, temperature and process ranges, outside the three sign-off corners. The slow and hot, fast and
cold, and fast and hot at low supply points keep the passives of the sign-off corner that they come
from. The last two move the resistors and capacitors against the transistors (slow transistors with
low passives, fast transistors with high passives). `make crossings` writes this page. A run that
failed says so in its row, and its log is in `build/crossings/`.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_hot | ss | 1.62 V | 85 C | high |
| fast_cold | ff | 1.98 V | -40 C | low |
| fast_hot_low | ff | 1.62 V | 85 C | low |
| slow_cold_rclow | ss | 1.62 V | -40 C | low |
| fast_hot_rchigh | ff | 1.98 V | 85 C | high |

"""


def planned(corners, benches, macro=True):
    runs = []
    for corner in corners:
        for block in benches:
            bench = BLOCK_BENCHES[block]
            command = ["python3", "-m", "hemp.blocks", bench, "--corner", corner, "--build", str(BUILD / "blocks")]
            runs.append(Run(f"{block} ({bench})", corner, command, BUILD / f"{bench}-{corner}.log"))
        if macro:
            out = Path("/tmp") / f"hemp-crossings-wake-{corner}"
            command = ["signoff", "sim", "-j", "1", MACRO_CORNERS[corner][0], "wake", *MACRO_CORNERS[corner][1:], "--out", str(out)]
            runs.append(Run("macro (wake)", corner, command, BUILD / f"wake-{corner}.log"))
    return runs


def read(run):
    """Fill in a finished run's figures or failure from its log."""
    if not run.log.is_file():
        run.failure = "no log"
        return run
    text = run.log.read_text(errors="replace")
    if run.label.startswith("macro"):
        run.figures, run.failure = signoff_figures(text, "wake")
        missed = missed_rows(text)
        if missed and not run.failure:
            run.figures["rows_missed"] = len(missed)
    else:
        run.figures, run.failure = block_figures(text)
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the crossings and tabulate them")
    parser.add_argument("--corners", default=",".join(MACRO_CORNERS))
    parser.add_argument("--blocks", default=",".join(BLOCK_BENCHES))
    parser.add_argument("--no-macro", action="store_true", help="leave out the macro's wake bench")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", default="doc/crossings.md")
    args = parser.parse_args(argv)
    corners = [name for name in args.corners.split(",") if name]
    blocks = [name for name in args.blocks.split(",") if name]
    unknown = [name for name in corners if name not in MACRO_CORNERS] + [name for name in blocks if name not in BLOCK_BENCHES]
    if unknown:
        print(f"unknown corner or block: {', '.join(unknown)}")
        return 1
    runs = [read(run) for run in execute(planned(corners, blocks, not args.no_macro), args.cores)]
    Path(args.out).write_text(INTRODUCTION + crossings_table(runs))
    failed = [run for run in runs if run.failure]
    print(f"wrote {args.out}: {len(runs)} runs, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
