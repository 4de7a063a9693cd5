"""Records too long for CI, from the real-number model."""

import argparse
import os
import re
import sys
from pathlib import Path

from hemp.model import run_model
from hemp.runs import Run, execute, signoff_figures

BUILD = Path("build/records")
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 85)
BURSTS_US = (10, 20, 50, 100, 200, 500, 1000)
PERIOD_US = 10000
DISCHARGE_NS = 3000
T_EN_NS = 200

INTRODUCTION = """# Model records

These records come from the real-number model (`model/hemp_model.sv`) with its parameters taken from
block simulations at each point, as the model bench takes them (`python3 -m hemp.model --model-only`
through `signoff sim ... model --corner tt --at vdd=V --at temp=T`, process typical, cell pair extracted
from its layout). They are not transistor-level wake-ups. `make records` writes this page.
"""


def point_folder(vdd, temp):
    return BUILD / f"model-{vdd:g}-{temp:g}"


def point_runs(points):
    runs = []
    for vdd, temp in points:
        out = point_folder(vdd, temp)
        command = ["signoff", "sim", "signoff/hemp.toml", "model", "--corner", "tt", "--at", f"vdd={vdd}", "--at", f"temp={temp}",
                   "--out", str(out)]
        runs.append(Run(f"model at {vdd} V, {temp} C", "tt", command, BUILD / f"model-{vdd:g}-{temp:g}.log"))
    return runs


def parameters_of(vdd, temp):
    """The block parameters that the model bench wrote at one point."""
    found = list(point_folder(vdd, temp).glob("spec/model/**/model_parameters.txt"))
    if len(found) != 1:
        raise FileNotFoundError(f"{len(found)} parameter files under {point_folder(vdd, temp)}")
    return {key: float(value) for key, value in (line.split() for line in found[0].read_text().split("\n") if line)}


def wake_table(runs, points):
    lines = ["| VDD (V) | Temperature (C) | Model wake-up (us) |", "|---|---|---|"]
    for run, (vdd, temp) in zip(runs, points):
        figures, failure = signoff_figures(run.log.read_text(errors="replace"), "model")
        value = f"{figures['t_wake_model_us']:.3f}" if "t_wake_model_us" in figures else f"failed: {failure or 'no figure'}"
        lines.append(f"| {vdd:g} | {temp:g} | {value} |")
    return "\n".join(lines) + "\n"


def duty_table(parameters, shutdown_ua):
    """Average supply current of a radio that enables the macro for a burst every PERIOD_US."""
    folder = BUILD / "duty"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["| Burst (us) | Charge per burst (nC) | Average supply current (uA) |", "|---|---|---|"]
    for burst in BURSTS_US:
        end = T_EN_NS + burst * 1000 + DISCHARGE_NS
        text = run_model(folder, parameters, f"duty_{burst}us", TRACE=0, T_ON=burst * 1000, T_END=end)
        found = re.search(r"supply_charge_c = (\S+)", text)
        if not found:
            raise RuntimeError(f"the model printed no supply charge for a {burst} us burst")
        charge = float(found[1])
        average = (charge + shutdown_ua * 1e-6 * (PERIOD_US - end / 1000) * 1e-6) / (PERIOD_US * 1e-6)
        lines.append(f"| {burst} | {charge * 1e9:.3f} | {average * 1e6:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=4, help="signoff runs at once")
    parser.add_argument("--out", default="doc/records.md")
    parser.add_argument("--tables-only", action="store_true", help="read the runs that an earlier call left, and run the model alone")
    args = parser.parse_args(argv)

    points = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
    os.environ["HEMP_MODEL_ONLY"] = "1"
    shutdown = Run("shutdown", "tt", ["signoff", "sim", "signoff/hemp.toml", "shutdown", "--corner", "tt", "--at", "temp=27", "--out",
                                      str(BUILD / "shutdown")], BUILD / "shutdown.log")
    if args.tables_only:
        *runs, shutdown = point_runs(points) + [shutdown]
        shutdown.code = 0 if shutdown.log.is_file() else 1
    else:
        *runs, shutdown = execute(point_runs(points) + [shutdown], args.cores)
    # A model-only run leaves the model row unmeasured, so signoff exits non-zero; the figure decides.
    failed = [run.label for run in runs if "t_wake_model_us" not in signoff_figures(run.log.read_text(errors="replace"), "model")[0]]
    failed += [shutdown.label] * (shutdown.code != 0)
    figures, failure = signoff_figures(shutdown.log.read_text(errors="replace"), "shutdown")
    if "i_off_ua" not in figures:
        print(f"the shutdown run gave no current: {failure}")
        return 1
    shutdown_ua = figures["i_off_ua"]

    text = INTRODUCTION + "\n## Wake-up time against supply and temperature\n\n100 uA load, EN to within 2% of the final VOUT.\n\n"
    text += wake_table(runs, points)
    text += (f"\n## Average supply current of a duty-cycled radio\n\nEN high for each burst once every {PERIOD_US / 1000:g} ms "
             f"at tt, 1.8 V and 27 C, 100 uA load. The charge per burst is the model's supply charge from EN rising "
             f"to {DISCHARGE_NS / 1000:g} us after it falls, so it holds the wake-up. Between bursts the shutdown "
             f"current of {shutdown_ua:g} uA is added. The model's supply current leaves out the charge that fills "
             f"the regulator's VPMP decoupling at each wake-up.\n\n")
    text += duty_table(parameters_of(1.8, 27), shutdown_ua)
    text += "\n## Commands\n\n" + "".join(f"    HEMP_MODEL_ONLY=1 {' '.join(run.command)}\n" for run in runs)
    text += f"    {' '.join(shutdown.command)}\n"
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    if failed:
        print(f"failed: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
