"""Model bench: block simulations, the transistor wake-up, then the real-number model in Icarus."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from hemp.measure import MeasureError, mean_over, read_wrdata, wake_time
from hemp.parasitic import NGSPICE_ERRORS, command_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
VREF = 1.2
FB_RATIO = 16 / 44
PGT_RATIO = 17 / 44
RDIV = 44 * 7.5e3
LOADS = (100e-6, 10e-6)
SETTLED_V = 3e-3
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class BenchError(Exception):
    """A block simulation that failed or printed no figure."""


def start(name, deck, folder, header, netlist, parameters=None):
    """Write one run's deck with its parameters after the corner's, and start ngspice on it."""
    text = command_deck(deck, header, netlist, ROOT, folder)
    extra = [f".param {key}={value:.6g}" for key, value in (parameters or {}).items()]
    text = text.replace("\n.end\n", "\n" + "".join(line + "\n" for line in extra) + ".end\n")
    (folder / f"{name}.sp").write_text(text)
    print(f"running {name}", flush=True)
    log = open(folder / f"{name}.log", "w")
    return name, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(job, folder):
    """Wait for a run and return the figures that its log prints."""
    name, process = job
    code = process.wait()
    text = (folder / f"{name}.log").read_text(errors="replace")
    problems = [match.group(0).strip() for match in NGSPICE_ERRORS.finditer(text)] + [f"exit code {code}"] * (code != 0)
    problems += [line.strip() for line in text.split("\n") if "failed" in line.lower()]
    if problems:
        raise BenchError(f"{name}: {'; '.join(problems[:3])}, see {folder / (name + '.log')}")
    print(f"finished {name}", flush=True)
    return {key.lower(): float(value) for key, value in FIGURE.findall(text)}


def need(figures, name, key):
    if key not in figures:
        raise BenchError(f"{name} printed no {key}")
    return figures[key]


def pump_line(folder, header, netlist, vpmp):
    """Open-circuit voltage, output resistance and VPMP at two loads from the clocked pump pair."""
    jobs = [start(f"pump_{vpmp:.3f}_{load * 1e6:.0f}u", BENCHES / "pump.sp", folder, header, netlist,
                  {"vpmp": vpmp, "iload": load}) for load in LOADS]
    points = []
    for job in jobs:
        figures = finish(job, folder)
        early, late = need(figures, job[0], "vout_early"), need(figures, job[0], "vout_late")
        if abs(late - early) > SETTLED_V:
            raise BenchError(f"{job[0]}: VOUT still moves {(late - early) * 1e3:.1f} mV over its window")
        points.append((late, need(figures, job[0], "vpmp_mean")))
    (v_high, vpmp_high), (v_low, vpmp_low) = points
    current_high, current_low = (load + v / RDIV for load, v in zip(LOADS, (v_high, v_low)))
    rout = (v_low - v_high) / (current_high - current_low)
    voc = v_high + rout * current_high
    return voc, rout, (vpmp_high + vpmp_low) / 2


def regulator_step(folder, header, netlist, vpmp_final):
    """Delay from DRIVE_EN, 10 to 90% slew and settling time constant of the VPMP step."""
    job = start("regulator", BENCHES / "regulator.sp", folder, header, netlist, {"vpmp_final": vpmp_final})
    return job


def step_figures(folder, drive_time=180e-9):
    wave = read_wrdata(folder / "regulator.txt", ["vpmp"])
    time_s, vpmp = wave["time"], wave["vpmp"]
    final = mean_over(time_s, vpmp, time_s[-1] - 0.3e-6, time_s[-1])

    def first(level):
        above = np.nonzero((vpmp >= level) & (time_s > drive_time))[0]
        if not len(above):
            raise BenchError(f"VPMP never reaches {level:.3f} V in the regulator step")
        return time_s[above[0]]

    t10, t90 = first(0.1 * final), first(0.9 * final)
    outside = np.nonzero(np.abs(vpmp - final) > 0.02 * final)[0]
    t98 = time_s[outside[-1]] if len(outside) else t90
    slew = 0.8 * final / (t90 - t10)
    delay = max(t10 - drive_time - 0.1 * final / slew, 0.0)
    tau = max((t98 - t90) / np.log(5), 1e-9)
    return final, delay, slew, tau


def model_wake(folder, parameters):
    """Compile the model with the block parameters, run it, and read its wake-up."""
    vvp = folder / "model.vvp"
    options = [f"-Pwake_tb.{key}={value:.6g}" for key, value in parameters.items()]
    command = ["iverilog", "-g2012", "-s", "wake_tb", *options, "-o", str(vvp),
               str(BENCHES / "wake_tb.sv"), str(ROOT / "model" / "hemp_model.sv"), str(ROOT / "rtl" / "hemp_seq.sv")]
    print("compiling the model", flush=True)
    subprocess.run(command, check=True)
    subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, check=True, stdout=subprocess.DEVNULL)
    data = np.loadtxt(folder / "model_wake.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 8:
        raise MeasureError("model_wake.txt does not hold eight columns")
    return wake_time(data[:, 0], data[:, 1], data[:, 2], parameters["VDD"])


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vset = VREF / FB_RATIO
    began = time.time()
    try:
        # transistor wake-up, in the background
        wake_job = start("wake", ROOT / "benches" / "wake.sp", folder, header, netlist)

        # pump line, first at the ideal two-stage level, then at the regulated VPMP
        voc, rout, vpmp = pump_line(folder, header, netlist, vset / 3)
        vpmp_regulated = (vset + rout * (LOADS[0] + vset / RDIV)) * vpmp / voc
        regulator = regulator_step(folder, header, netlist, vpmp_regulated)
        cap = start("output_cap", BENCHES / "output_cap.sp", folder, header, netlist)
        voc, rout, vpmp = pump_line(folder, header, netlist, vpmp_regulated)
        k = voc / vpmp

        # output capacitance, regulator step, comparator
        cout = need(finish(cap, folder), "output_cap", "cout_pf") * 1e-12
        comparator = finish(start("comparator", BENCHES / "comparator.sp", folder, header, netlist), folder)
        pgt_rise = need(comparator, "comparator", "pgt_rise")
        pgt_fall = need(comparator, "comparator", "pgt_fall")
        delay_pg = need(comparator, "comparator", "delay_ns") * 1e-9
        pg_tau = delay_pg / np.log((1.26 - 1.14) / (1.26 - pgt_rise))
        finish(regulator, folder)
        vpmp_final, delay, slew, tau = step_figures(folder)

        # transistor wake-up time
        finish(wake_job, folder)
        wave = read_wrdata(folder / "wake.txt", ["en", "vout"])
        t_transistor = wake_time(wave["time"], wave["en"], wave["vout"], vdd)[0]

        # the model at the same corner
        parameters = {"K": k, "ROUT": rout, "COUT": cout, "DELAY": delay, "SLEW": slew, "TAU": tau,
                      "PGT_RISE": pgt_rise, "PGT_FALL": pgt_fall, "PG_TAU": pg_tau, "VDD": vdd, "VREF": VREF}
        t_model = model_wake(folder, parameters)[0]
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"model bench failed: {error}")
        return 1

    print(f"block and wake-up runs took {time.time() - began:.0f} s")
    print(f"k = {k:.4f}")
    print(f"voc_v = {voc:.4f}")
    print(f"rout_kohm = {rout / 1e3:.4f}")
    print(f"cout_pf = {cout * 1e12:.3f}")
    print(f"vpmp_v = {vpmp:.4f}")
    print(f"vpmp_step_v = {vpmp_final:.4f}")
    print(f"delay_ns = {delay * 1e9:.2f}")
    print(f"slew_v_per_us = {slew / 1e6:.3f}")
    print(f"tau_ns = {tau * 1e9:.2f}")
    print(f"trip_rise_v = {pgt_rise / PGT_RATIO:.4f}")
    print(f"trip_fall_v = {pgt_fall / PGT_RATIO:.4f}")
    print(f"pg_tau_ns = {pg_tau * 1e9:.1f}")
    print(f"t_wake_transistor_us = {t_transistor * 1e6:.4f}")
    print(f"t_wake_model_us = {t_model * 1e6:.4f}")
    print(f"wake_error_pct = {abs(t_model - t_transistor) / t_transistor * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(run())
