"""Block testbench runner."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "blocks"

# process, supply (V), temperature (C), passives
CORNERS = {
    "tt": ("tt", 1.8, 27, "typ"),
    "slow_cold": ("ss", 1.62, -40, "high"),
    "fast_hot": ("ff", 1.98, 85, "low"),
    "slow_hot": ("ss", 1.62, 85, "high"),
    "fast_cold": ("ff", 1.98, -40, "low"),
    "fast_hot_low": ("ff", 1.62, 85, "low"),
    "slow_cold_rclow": ("ss", 1.62, -40, "low"),
    "fast_hot_rchigh": ("ff", 1.98, 85, "high"),
}

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|could not find|unknown subckt|"
                    r"measure.* failed|= +failed", re.I | re.M)


class BlockError(Exception):
    """A block run that gives no figures."""


def model_lines(process, passives):
    """The kit's model cards for a transistor corner, with its passives moved where asked."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if passives == "typ":
        return [f".lib {library} {process}"]

    # The kit pairs its passive corners with typical transistors only, so the
    # transistor section is written out and its passive files replaced.
    found = re.search(rf"(?ms)^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text())
    if not found:
        raise BlockError(f"{library} has no section {process}")
    lines = []
    for line in found[1].split("\n"):
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0] == ".include":
            line = f".include {library.parent / words[1].strip(chr(34) + chr(39))}"
        before = line
        line = line.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        line = line.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
        if line != before and not Path(line.split()[1]).is_file():
            raise BlockError(f"the kit has no {line.split()[1]}")
        lines.append(line)
    if not any(f"res_{passives}" in line for line in lines):
        raise BlockError(f"section {process} of {library} names no passive corner to replace")
    return lines


def header(corner):
    """Header text for a block testbench at a named corner."""
    if corner not in CORNERS:
        raise BlockError(f"unknown corner {corner}; there are {', '.join(CORNERS)}")
    process, supply, temp, passives = CORNERS[corner]
    lines = [f"* {corner}: {process}, {supply} V, {temp} C, passives {passives}"]
    lines += model_lines(process, passives)
    lines += [f".temp {temp}", f".param supply={supply}"]
    return "\n".join(lines) + "\n"


def figures(log):
    """The 'name = number' lines that meas and print write, last value of each name."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\b(?![\w.])", log):
        found[name.lower()] = float(value)
    return found


def run(bench, corner, build):
    """Write the header into the run folder, run the deck there and return the log."""
    deck = DECKS / f"{bench}.sp"
    if not deck.is_file():
        raise BlockError(f"no block testbench {deck}")
    folder = Path(build) / f"{bench}-{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    (folder / "header.spice").write_text(header(corner))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # point ngspice at the run folder's start-up file alone
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    command = ["ngspice", "-b", str(deck)]
    print(f"{bench} at {corner}: {' '.join(command)} in {folder}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{bench} at {corner}: {seconds:.1f} s of CPU", flush=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = [match.group(0).strip() for match in ERRORS.finditer(log)]
    if done.returncode != 0:
        problems.append(f"ngspice exit code {done.returncode}")
    if problems:
        raise BlockError(f"{bench} at {corner} failed ({'; '.join(problems[:3])}), see {folder / 'run.log'}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="run block testbenches at a corner")
    parser.add_argument("benches", nargs="+", help="deck names in benches/blocks, without .sp")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--build", default=str(ROOT / "build" / "blocks"))
    args = parser.parse_args(argv)
    failed = []
    for bench in args.benches:
        try:
            log = run(bench, args.corner, args.build)
        except BlockError as error:
            print(error, flush=True)
            failed.append(bench)
            continue
        for name, value in figures(log).items():
            print(f"  {name} = {value}")
    if failed:
        print(f"failed: {' '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
