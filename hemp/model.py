"""Model bench: block simulations, the transistor wake-up, then the real-number model in Icarus."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from scipy.optimize import minimize

from hemp.measure import MeasureError, mean_over, read_wrdata, wake_time
from hemp.parasitic import NGSPICE_ERRORS, command_deck
from hemp.runs import NUMBER

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
VREF = 1.2
FB_RATIO = 16 / 44
PGT_RATIO = 17 / 44
RDIV = 44 * 22.73e3
LOADS = (100e-6, 10e-6)
PGT_STEP = (1.10, 1.26)
COMPARATOR_VPMP_LOAD = 3.3e3
STARTUP_TARGET = 0.98
STEP_LEAST = (0.5, 2.0)
SETTLED_V = 3e-3
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", re.M)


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
    problems += [line.strip() for line in text.split("\n") if re.search(r"\bmeas\w*\b.*\bfail", line, re.I)]
    if problems:
        raise BenchError(f"{name}: {'; '.join(problems[:3])}, see {folder / (name + '.log')}")
    print(f"finished {name}", flush=True)
    return {key.lower(): float(value) for key, value in FIGURE.findall(text)}


def need(figures, name, key):
    if key not in figures:
        raise BenchError(f"{name} printed no {key}")
    return figures[key]


def pump_line(folder, header, netlist, vpmp, starts, settled=True):
    """The clocked pump pair at two loads, VOUT starting at starts: open-circuit voltage, output
    resistance, mean VPMP, the VPMP current as an offset and a gain on the output current, and the
    clock drivers' VDD current. With settled, VOUT must have stopped moving in the window."""
    jobs = [start(f"pump_{vpmp:.3f}_{load * 1e6:.0f}u", BENCHES / "pump.sp", folder, header, netlist,
                  {"vpmp": vpmp, "iload": load, "vout_start": begin}) for load, begin in zip(LOADS, starts)]
    points = []
    for job in jobs:
        figures = finish(job, folder)
        early, late = need(figures, job[0], "vout_early"), need(figures, job[0], "vout_late")
        if settled and abs(late - early) > SETTLED_V:
            raise BenchError(f"{job[0]}: VOUT still moves {(late - early) * 1e3:.1f} mV over its window")
        points.append((late, need(figures, job[0], "vpmp_mean"), -need(figures, job[0], "ipmp_mean"),
                       -need(figures, job[0], "idd_mean")))
    (v_high, vpmp_high, ipmp_high, idd_high), (v_low, vpmp_low, ipmp_low, idd_low) = points
    current_high, current_low = (load + v / RDIV for load, v in zip(LOADS, (v_high, v_low)))
    rout = (v_low - v_high) / (current_high - current_low)
    voc = v_high + rout * current_high
    gain = (ipmp_high - ipmp_low) / (current_high - current_low)
    return {"voc": voc, "rout": rout, "vpmp": (vpmp_high + vpmp_low) / 2, "ipump0": ipmp_high - gain * current_high,
            "gain": gain, "idrive": (idd_high + idd_low) / 2}


def follow(time_s, drive_time, vpmp_final, k, rout, cout, delay, slew, tau, iload=LOADS[0]):
    """VPMP and VOUT of the model's regulator and pump after DRIVE_EN, on the step's time grid.

    These are the equations of model/hemp_model.sv, with VPMP's target held at the step's final value.
    """
    vpmp = np.zeros(len(time_s))
    vout = np.zeros(len(time_s))
    for index in range(1, len(time_s)):
        step = time_s[index] - time_s[index - 1]
        now = time_s[index - 1]
        rate = 0.0
        if now >= drive_time + delay:
            rate = min(max((vpmp_final - vpmp[index - 1]) / tau, -slew), slew)
        vpmp[index] = vpmp[index - 1] + rate * step
        pump = max((k * vpmp[index - 1] - vout[index - 1]) / rout, 0.0) if now >= drive_time else 0.0
        load = iload * min(1.0, vout[index - 1] / 0.2)
        vout[index] = vout[index - 1] + (pump - load - vout[index - 1] / RDIV) * step / cout
    return vpmp, vout


def step_fit(folder, k, rout, cout, drive_time=180e-9):
    """Delay, slew and time constant of the regulator's VPMP step, fitted so that the model's pump on
    the model's regulator follows VOUT of the step. Returns them, VPMP's final value and the fit's RMS error."""
    wave = read_wrdata(folder / "regulator.txt", ["vpmp", "vout"])
    grid = np.arange(0.0, wave["time"][-1], 2e-9)
    vpmp = np.interp(grid, wave["time"], wave["vpmp"])
    vout = np.interp(grid, wave["time"], wave["vout"])
    vpmp_final = mean_over(grid, vpmp, grid[-1] - 0.3e-6, grid[-1])
    vout_final = mean_over(grid, vout, grid[-1] - 0.3e-6, grid[-1])
    if vpmp_final < STEP_LEAST[0] or vout_final < STEP_LEAST[1]:
        raise BenchError(f"the regulator step ends at VPMP {vpmp_final:.3f} V and VOUT {vout_final:.3f} V, so it did not wake")
    after = grid > drive_time

    def error(values):
        delay, slew, tau = values[0] * 1e-9, values[1] * 1e6, values[2] * 1e-9
        if delay < 0 or slew <= 0 or tau < 1e-9:
            return 10.0
        _, model_vout = follow(grid, drive_time, vpmp_final, k, rout, cout, delay, slew, tau)
        return float(np.sqrt(np.mean((model_vout[after] - vout[after]) ** 2)))

    best = minimize(error, [20.0, 3.0, 50.0], method="Nelder-Mead", options={"xatol": 0.05, "fatol": 1e-5, "maxiter": 400})
    delay, slew, tau = best.x[0] * 1e-9, best.x[1] * 1e6, best.x[2] * 1e-9
    return delay, slew, tau, vpmp_final, best.fun


def run_model(folder, parameters, name="model", **bench):
    """Compile the model's bench with the block parameters and any bench settings, run it in folder, and
    return what it prints."""
    folder = Path(folder).resolve()
    vvp = folder / f"{name}.vvp"
    options = [f"-Pwake_tb.{key}={value:.6g}" for key, value in parameters.items()]
    options += [f"-Pwake_tb.{key}={value}" for key, value in bench.items()]
    command = ["iverilog", "-g2012", "-s", "wake_tb", *options, "-o", str(vvp),
               str(BENCHES / "wake_tb.sv"), str(ROOT / "model" / "hemp_model.sv"), str(ROOT / "rtl" / "hemp_seq.sv")]
    print(f"compiling and running {name}", flush=True)
    subprocess.run(command, check=True)
    return subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, check=True, capture_output=True, text=True).stdout


def model_wake(folder, parameters):
    """The model's wake-up: (wake time, final value, EN rise, EN fall), read from its trace."""
    run_model(folder, parameters)
    data = np.loadtxt(folder / "model_wake.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 9:
        raise MeasureError("model_wake.txt does not hold nine columns")
    return wake_time(data[:, 0], data[:, 1], data[:, 2], parameters["VDD"])


def run(model_only=False):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vset = VREF / FB_RATIO
    began = time.time()
    try:
        # transistor wake-up, in the background
        if not model_only:
            wake_job = start("wake", ROOT / "benches" / "wake.sp", folder, header, netlist)

        # pump line, first at the ideal two-stage level, then at the regulated VPMP
        # The first pass, at the start-up amplifier's VPMP target, only aims the second,
        # so its VOUT need not have settled.
        line = pump_line(folder, header, netlist, STARTUP_TARGET * VREF, (vset, vset), settled=False)
        vpmp_regulated = (vset + line["rout"] * (LOADS[0] + vset / RDIV)) * line["vpmp"] / line["voc"]
        starts = [vset + line["rout"] * (LOADS[0] - load) for load in LOADS]
        regulator = start("regulator", BENCHES / "regulator.sp", folder, header, netlist, {"vpmp_final": vpmp_regulated})
        cap = start("output_cap", BENCHES / "output_cap.sp", folder, header, netlist)
        line = pump_line(folder, header, netlist, vpmp_regulated, starts)
        k = line["voc"] / line["vpmp"]

        # output capacitance, comparator with the bias currents, regulator step
        cout = need(finish(cap, folder), "output_cap", "cout_pf") * 1e-12
        comparator = finish(start("comparator", BENCHES / "comparator.sp", folder, header, netlist), folder)
        pgt_rise, pgt_fall, delay_ns, idd_start, vpmp_start, idd_bias, vpmp_bias = (
            need(comparator, "comparator", key) for key in
            ("pgt_rise", "pgt_fall", "delay_ns", "idd_start", "vpmp_start", "idd_bias", "vpmp_bias"))
        pg_tau = delay_ns * 1e-9 / np.log((PGT_STEP[1] - PGT_STEP[0]) / (PGT_STEP[1] - pgt_rise))
        istart = -idd_start - vpmp_start / COMPARATOR_VPMP_LOAD
        ibias = -idd_bias - vpmp_bias / COMPARATOR_VPMP_LOAD
        finish(regulator, folder)
        delay, slew, tau, vpmp_final, fit_error = step_fit(folder, k, line["rout"], cout)

        # the model at the same corner
        parameters = {"K": k, "ROUT": line["rout"], "COUT": cout, "DELAY": delay, "SLEW": slew, "TAU": tau,
                      "PGT_RISE": pgt_rise, "PGT_FALL": pgt_fall, "PG_TAU": pg_tau,
                      "ISTART": istart, "IBIAS": ibias, "IDRIVE": line["idrive"], "IPUMP0": line["ipump0"],
                      "PUMP_GAIN": line["gain"], "VDD": vdd, "VREF": VREF}
        (folder / "model_parameters.txt").write_text("".join(f"{key} {value:.6g}\n" for key, value in parameters.items()))
        t_model = model_wake(folder, parameters)[0]

        # transistor wake-up time
        if not model_only:
            finish(wake_job, folder)
            wave = read_wrdata(folder / "wake.txt", ["en", "vout"])
            t_transistor = wake_time(wave["time"], wave["en"], wave["vout"], vdd)[0]
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"model bench failed: {error}")
        return 1

    print(f"block {'' if model_only else 'and wake-up '}runs took {time.time() - began:.0f} s")
    print(f"k = {k:.4f}")
    print(f"voc_v = {line['voc']:.4f}")
    print(f"rout_kohm = {line['rout'] / 1e3:.4f}")
    print(f"cout_pf = {cout * 1e12:.3f}")
    print(f"vpmp_v = {line['vpmp']:.4f}")
    print(f"vpmp_step_v = {vpmp_final:.4f}")
    print(f"delay_ns = {delay * 1e9:.2f}")
    print(f"slew_v_per_us = {slew / 1e6:.3f}")
    print(f"tau_ns = {tau * 1e9:.2f}")
    print(f"step_fit_mv = {fit_error * 1e3:.2f}")
    print(f"trip_rise_v = {pgt_rise / PGT_RATIO:.4f}")
    print(f"trip_fall_v = {pgt_fall / PGT_RATIO:.4f}")
    print(f"pg_hysteresis_mv = {(pgt_rise - pgt_fall) / PGT_RATIO * 1e3:.1f}")
    print(f"pg_tau_ns = {pg_tau * 1e9:.1f}")
    print(f"istart_ua = {istart * 1e6:.2f}")
    print(f"ibias_ua = {ibias * 1e6:.2f}")
    print(f"idrive_ua = {line['idrive'] * 1e6:.2f}")
    print(f"ipump0_ua = {line['ipump0'] * 1e6:.2f}")
    print(f"pump_gain = {line['gain']:.4f}")
    print(f"t_wake_model_us = {t_model * 1e6:.4f}")
    if not model_only:
        print(f"t_wake_transistor_us = {t_transistor * 1e6:.4f}")
        print(f"wake_error_pct = {abs(t_model - t_transistor) / t_transistor * 100:.3f}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--model-only"]):
        print("usage: python3 -m hemp.model [--model-only]")
        return 2
    # Records outside CI set HEMP_MODEL_ONLY; the bench then prints no wake_error_pct, so its row fails.
    return run(model_only=bool(argv) or os.environ.get("HEMP_MODEL_ONLY") == "1")


if __name__ == "__main__":
    sys.exit(main())
