#!/usr/bin/env python3
"""HEMP sequencer flow on sky130hd"""

import argparse
import filecmp
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import gates

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
COMMITTED = ROOT / "spice/hemp_seq_gates.spice"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]

# Timing is judged on the final database with the flow's own corner libraries.
REPORT_TCL = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    puts "slack $corner $delay [sta::worst_slack_scene [sta::find_scene $corner] $delay]"
  }
}
write_verilog -include_pwr_gnd $::env(WORK_HOME)/hemp_seq_gates.v
"""


def fail(message):
    print(f"flow: FAILED: {message}", flush=True)
    sys.exit(1)


def make(work, log, *targets, **variables):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=2", *targets]
    command += [f"{name}={value}" for name, value in variables.items()]
    with open(log, "a") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        fail(f"make {' '.join(targets)} exited with {result.returncode}, see {log}")


def route_violations(work):
    """Violations of the final detailed route, from its log and its report."""
    folder = "sky130hd/hemp_seq/base"
    log = work / "logs" / folder / "5_2_route.log"
    report = work / "reports" / folder / "5_route_drc.rpt"
    if not log.is_file() or not report.is_file():
        fail(f"missing {log} or {report}")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        fail(f"no violation count in {log}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), flags=re.M))
    if int(counts[-1]) != listed:
        fail(f"{log.name} counts {counts[-1]} violations but {report.name} lists {listed}")
    return listed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, outside the sources (default: $SIGNOFF_DIR)")
    parser.add_argument("--update", action="store_true",
                        help=f"rewrite {COMMITTED.relative_to(ROOT)} instead of comparing it")
    args = parser.parse_args()
    if not args.work:
        fail("give a run folder or set SIGNOFF_DIR")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    work = Path(args.work).resolve()
    log = work / "flow.log"
    start = time.monotonic()

    # start from an empty run folder
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    for name in ("flow.log", "report.tcl", "report.log", "hemp_seq_gates.v", "hemp_seq_gates.spice"):
        (work / name).unlink(missing_ok=True)
    print(f"flow: running in {work}, log in {log}", flush=True)

    # run the stock flow stage by stage
    for stage in STAGES:
        make(work, log, stage)
        print(f"flow: {stage} done after {time.monotonic() - start:.0f} s", flush=True)

    # read timing and write the netlist
    script = work / "report.tcl"
    script.write_text(REPORT_TCL)
    report_log = work / "report.log"
    make(work, report_log, "run", RUN_SCRIPT=script)
    slacks = {}
    for corner, delay, value in re.findall(r"^slack (\w+) (max|min) (\S+)$",
                                           report_log.read_text(), flags=re.M):
        slacks.setdefault(corner, []).append(float(value) * 1e9)
    if sorted(slacks) != ["fast", "slow"] or any(len(values) != 2 for values in slacks.values()):
        fail(f"setup and hold slack at both corners not found in {report_log}")
    violations = route_violations(work)
    print(f"flow: timing read after {time.monotonic() - start:.0f} s", flush=True)

    # regenerate the gate-level subcircuit and compare it with the committed one
    netlist = work / "hemp_seq_gates.v"
    if not netlist.is_file():
        fail(f"{netlist} was not written, see {report_log}")
    generated = work / "hemp_seq_gates.spice"
    count = gates.write_subcircuit(netlist, generated)
    print(f"flow: {count} cells in {generated}", flush=True)
    if args.update:
        shutil.copyfile(generated, COMMITTED)
        print(f"flow: wrote {COMMITTED}", flush=True)
    elif not COMMITTED.is_file() or not filecmp.cmp(generated, COMMITTED, shallow=False):
        fail(f"{COMMITTED.relative_to(ROOT)} differs from the flow's netlist {generated}; "
             f"rerun with --update and commit it")

    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {min(slacks['slow']):.3f}")
    print(f"slack_fast_ns = {min(slacks['fast']):.3f}")


if __name__ == "__main__":
    main()
