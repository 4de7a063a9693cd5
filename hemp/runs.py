"""Runs outside CI and their markdown tables."""

import re
import shlex
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    """A run record or a log that can't be read."""


@dataclass
class Run:
    label: str
    corner: str
    command: list
    log: Path
    code: int = None
    figures: dict = field(default_factory=dict)
    failure: str = ""


def execute(runs, cores=2):
    """Run each command with its output in its log, at most cores at a time."""

    def one(run):
        run.log.parent.mkdir(parents=True, exist_ok=True)
        print(f"start {run.label} at {run.corner}: {shlex.join(run.command)}", flush=True)
        with open(run.log, "w") as stream:
            run.code = subprocess.run(run.command, stdout=stream, stderr=subprocess.STDOUT).returncode
        print(f"done {run.label} at {run.corner}, exit code {run.code}", flush=True)
        return run

    with ThreadPoolExecutor(max_workers=cores) as pool:
        return list(pool.map(one, runs))


def block_figures(text):
    """Figures that hemp.blocks prints, or a failure taken from its output."""
    found = {}
    for name, value in re.findall(rf"(?m)^  (\w+) = ({NUMBER})$", text):
        found[name] = float(value)
    failed = re.findall(r"(?m)^\S+ at \S+ failed \((.*)\), see", text)
    if failed:
        return {}, failed[0]
    if not found:
        return {}, "no figure was printed"
    return found, ""


def signoff_figures(text, bench):
    """Figures of one point from the summary that signoff sim prints, or the failure that it gives in their place."""
    lines = [line for line in text.split("\n") if line.startswith(f"{bench} ") and ": " in line]
    if not lines:
        return {}, "signoff printed no summary of the bench"
    summary = lines[-1].split(": ", 1)[1]
    pairs = summary.split(", ")
    found = {}
    for pair in pairs:
        match = re.fullmatch(rf"(\w+)=({NUMBER})", pair.strip())
        if not match:
            return {}, summary[:200]
        found[match[1]] = float(match[2])
    if not found:
        return {}, summary[:200]
    return found, ""


def missed_rows(text):
    return re.findall(r"(?m)^row (\w+), missed", text)


def cell(value):
    return f"{value:.5g}"


def crossings_table(runs):
    """Markdown table of each run's figures, one row a run."""
    lines = ["| Run | Corner | Result | Figures | Command |", "|---|---|---|---|---|"]
    for run in runs:
        if run.failure:
            result = f"failed: {run.failure}"
        elif run.code not in (0, None) and not run.figures:
            result = f"failed with exit code {run.code}"
        else:
            result = "ran"
        figures = ", ".join(f"{name} {cell(value)}" for name, value in run.figures.items())
        text = [run.label, run.corner, result, figures, f"`{shlex.join(run.command)}`"]
        lines.append("| " + " | ".join(part.replace("|", r"\|") for part in text) + " |")
    return "\n".join(lines) + "\n"
