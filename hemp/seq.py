"""Sequencer benches in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# top module, sources and the figures that its run must print
BENCHES = {
    "bench": ("seq_tb", ["benches/logic/seq_tb.sv", "model/hemp_model.sv", "rtl/hemp_seq.sv"],
              ["checks", "failures"]),
    "reset": ("seq_reset_tb", ["benches/logic/seq_reset_tb.sv", "rtl/hemp_seq.sv"],
              ["unknown_outputs"]),
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$", re.M)


class BenchError(Exception):
    """A compilation or run that failed or printed no figure."""


def figures(text, names):
    """Each named figure, printed exactly once as a whole number."""
    printed = {}
    for name, value in FIGURE.findall(text):
        printed.setdefault(name, []).append(value)
    found = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise BenchError(f"the run printed {name} {len(values)} times, expected once")
        if not values[0].isdigit():
            raise BenchError(f"the run printed {name} as '{values[0]}', not a count")
        found[name] = int(values[0])
    return found


def run(bench, folder):
    """Compile and run one bench in its folder, and return its output and figures."""
    top, sources, names = BENCHES[bench]
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"

    # compile
    print(f"compiling {top}", flush=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *(str(ROOT / source) for source in sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="", flush=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog exited with {result.returncode}")

    # run
    print(f"running {top}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(output)
    print(output, end="", flush=True)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}")
    return figures(output, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        run(args.bench, folder)
    except (BenchError, OSError) as error:
        print(f"sequencer {args.bench} failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
