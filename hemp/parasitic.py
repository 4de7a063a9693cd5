"""Shift of the settled output and peak PNP current from the parasitic decks."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from hemp.measure import MeasureError, crossings, mean_over, read_wrdata, wake_time, worst

ROOT = Path(__file__).resolve().parent.parent
FINAL_WINDOW = 0.5e-6
SETTLE_BAND = 0.02
DRIFT_WINDOW = 0.2e-6
TIES = ("local", "output")
PNPS_PER_TIE = 32
NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                            r"unable to open|undefined parameter|too (few|many) parameters|unknown subckt|"
                            r"could not find|no such vector|is not a valid", re.I | re.M)


# Measurement

def pnp_columns(wave, tie):
    return {name: values for name, values in wave.items() if name.startswith(f"@q.x{tie}.") and name.endswith("[ic]")}


def measure_tie(wave, tie, vdd):
    """Settled VOUT with and without the well parasitics, the drift of the first across the final window,
    and the largest PNP collector current during wake-up.

    Settled means within the wake-up band for good before the final window starts. The shift is the
    difference of two outputs read over the same window, so a slow common tail cancels in it; the
    drift is printed to show that tail.
    """
    time = wave["time"]
    names = ["en", f"vout_{tie}", f"vout_{tie}_bare"]
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)}")
    rises = crossings(time, wave["en"], vdd / 2, True)
    falls = [t for t in crossings(time, wave["en"], vdd / 2, False) if rises and t > rises[0]]
    if not rises or not falls:
        raise MeasureError("EN does not rise and then fall")
    start, stop = rises[0], falls[0]

    # check that both outputs settle before the final window, and measure their drift across it
    finals, drifts = {}, {}
    for name in names[1:]:
        settle, final, _, _ = wake_time(time, wave["en"], wave[name], vdd, SETTLE_BAND, FINAL_WINDOW, FINAL_WINDOW)
        if start + settle > stop - FINAL_WINDOW:
            raise MeasureError(f"{name} last leaves {SETTLE_BAND:.0%} of its final value {(stop - start - settle) * 1e6:.3f} us "
                               f"before EN falls, inside the final window of {FINAL_WINDOW * 1e6:g} us")
        late = mean_over(time, wave[name], stop - DRIFT_WINDOW, stop)
        early = mean_over(time, wave[name], stop - FINAL_WINDOW, stop - FINAL_WINDOW + DRIFT_WINDOW)
        finals[name], drifts[name] = final, late - early

    # take the largest PNP current between EN rising and falling
    columns = pnp_columns(wave, tie)
    if len(columns) != PNPS_PER_TIE:
        raise MeasureError(f"{len(columns)} PNP collector currents for the {tie} ties, not {PNPS_PER_TIE}")
    inside = (time >= start) & (time <= stop)
    peaks = {name: float(np.max(np.abs(values[inside]))) for name, values in columns.items()}
    device, peak = worst(peaks)
    return finals[f"vout_{tie}"], finals[f"vout_{tie}_bare"], drifts[f"vout_{tie}"], device, peak


def report(folder, vdd):
    """Print the figures of both ties from the waveforms in folder. Returns the exit code."""
    try:
        for tie in TIES:
            path = folder / f"parasitic_{tie}.txt"
            print(f"reading {path}")
            final, bare, drift, device, peak = measure_tie(read_wrdata(path), tie, vdd)
            print(f"vout_{tie}_v = {final:.5f}")
            print(f"vout_{tie}_bare_v = {bare:.5f}")
            print(f"drift_{tie}_mv = {drift * 1e3:.3f}")
            print(f"shift_{tie}_mv = {(final - bare) * 1e3:.3f}")
            print(f"  largest PNP collector current with {tie} ties: {device}")
            print(f"pnp_{tie}_ua = {peak * 1e6:.4f}")
    except MeasureError as error:
        print(f"parasitic measurement failed: {error}")
        return 1
    return 0


# Simulation

def defined_subcircuits(path):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text(errors="replace"))}


def expand(path, given, root):
    """The deck's lines with its project includes read in. A file whose subcircuits all come from the netlist is left out."""
    lines = []
    for line in Path(path).read_text(errors="replace").split("\n"):
        found = re.match(r"""(?i)^\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if not found:
            lines.append(line.replace("$ROOT", str(root)))
            continue
        other = (Path(path).parent / found[1]).resolve()
        if not other.is_file():
            raise MeasureError(f"{path}: no file {found[1]}")
        own = defined_subcircuits(other)
        if own and own <= given:
            continue
        lines += expand(other, given, root)
    return lines


def command_deck(deck, header, netlist, root, folder):
    """Deck text for one run: the corner's header, the signed-off cells, then the deck's own levels above them."""
    lines = expand(deck, defined_subcircuits(netlist), root)
    title, body = lines[0], lines[1:]

    # link the co-simulation model into the run folder, as ngspice lowers the case of sim_args paths
    text = "\n".join(body)
    for model in set(re.findall(r'sim_args\s*=\s*\[\s*"([^"]+\.vvp)"', text)):
        link = folder / Path(model).name
        link.unlink(missing_ok=True)
        link.symlink_to(Path(model).resolve())
        text = text.replace(model, f"./{link.name}")

    # The last .param wins, so the corner's values follow the deck's defaults.
    parameters = [line for line in Path(header).read_text().split("\n") if line.startswith(".param")]
    return "\n".join([title, f".include {header}", f".include {netlist}", text, *parameters, ".end"]) + "\n"


def simulate(tie, folder, header, netlist):
    deck = folder / f"parasitic_{tie}.sp"
    deck.write_text(command_deck(ROOT / "benches" / f"parasitic_{tie}.sp", header, netlist, ROOT, folder))
    log = open(folder / f"parasitic_{tie}.log", "w")
    print(f"running {deck}", flush=True)
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def run():
    """Run both decks side by side at the corner that signoff gives, then print the figures."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        jobs = {tie: simulate(tie, folder, header, netlist) for tie in TIES}
    except MeasureError as error:
        print(f"parasitic decks not built: {error}")
        return 1
    failed = []
    for tie, job in jobs.items():
        code = job.wait()
        text = (folder / f"parasitic_{tie}.log").read_text(errors="replace")
        problems = [match.group(0).strip() for match in NGSPICE_ERRORS.finditer(text)] + [f"exit code {code}"] * (code != 0)
        if problems:
            failed.append(f"{tie}: {'; '.join(problems[:3])}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of both decks: {usage.ru_utime + usage.ru_stime:.0f} s")
    if failed:
        print(f"parasitic simulation failed ({' / '.join(failed)}), see the logs in {folder}")
        return 1
    return report(folder, vdd)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["run"]:
        return run()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return report(folder, float(os.environ.get("SIGNOFF_VDD", "1.8")))


if __name__ == "__main__":
    sys.exit(main())
