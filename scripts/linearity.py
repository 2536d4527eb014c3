#!/usr/bin/env python3
"""DC transfer of the transistor loop at nine levels to +-0.7 V, with INL, a fitted cubic and its harmonics."""

import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from analysis.bitstream import CLOCK_PERIOD, DENSITY_CLOCKS, FIRST_EDGE, FULL_SCALE_V, RecordError
from analysis.cosim import model_card
from analysis.ideal_loop import window_density
from analysis.model_run import CPU_FIGURE, environment
import mod

LEVELS_V = tuple(round(0.175 * k, 3) for k in range(-4, 5))
# At most this many ngspice runs at once, one thread each; LINEARITY_RUNS in the environment sets
# another count, up to one run a level, on a machine with the cores for it.
MAX_RUNS = 3
SINE_DBFS = -6.0
# A fitted c2 or c3 is read as a measured harmonic above this many standard errors, and bounds one below.
RESOLVED_SIGMAS = 3

# The transistor sequence: 30 decisions between the first comparator clock and ready
IDEAL_SKIP = 30


def run_name(vin):
    return "lin_" + f"{1e3 * vin:+04.0f}".replace("+", "p").replace("-", "m")


def write_deck(env, vin):
    folder = os.path.join(env["SIGNOFF_DIR"], run_name(vin))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(mod.DECK.format(vin=vin, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                     card=model_card(folder), root=os.getcwd(), period=CLOCK_PERIOD, first_edge_start=FIRST_EDGE - 0.5e-9,
                                     enable=mod.ENABLE, stop=mod.STOP))
    return folder


def max_runs():
    """The count of ngspice runs alive at once: LINEARITY_RUNS if set, else MAX_RUNS."""
    text = os.environ.get("LINEARITY_RUNS", "").strip()
    if not text:
        return MAX_RUNS
    if not text.isdigit() or not 1 <= int(text) <= len(LEVELS_V):
        raise RecordError(f"LINEARITY_RUNS must be a whole number from 1 to {len(LEVELS_V)}, not {text!r}")
    return int(text)


def run_all(env, limit=MAX_RUNS):
    """Every level's top run, at most `limit` ngspice alive at once."""
    pending = [(vin, write_deck(env, vin)) for vin in LEVELS_V]
    running, failed = [], []
    while pending or running:
        while pending and len(running) < limit:
            vin, folder = pending.pop(0)
            log = open(os.path.join(folder, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running.append((vin, folder, process, log))

        # the first run to end, whichever it is
        pid, status, usage = os.wait4(-1, 0)
        index = next((k for k, entry in enumerate(running) if entry[2].pid == pid), None)
        if index is None:
            continue
        vin, folder, process, log = running.pop(index)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.write(f"\n{CPU_FIGURE} = {usage.ru_utime:.2f}\n")
        log.close()
        if process.returncode != 0:
            failed.append(f"ngspice exited {process.returncode} at vin = {vin} V (see {folder}/run.log)")
    if failed:
        raise RecordError("; ".join(failed))


def read_cpu(folder):
    """User CPU of a run from its log, or from the time(1) file of runs made before the log held it."""
    for name, key in (("run.log", CPU_FIGURE), ("cpu.txt", "user_cpu_s")):
        try:
            with open(os.path.join(folder, name), errors="replace") as handle:
                for line in handle:
                    if line.startswith(key + " = "):
                        return float(line.split("=")[1])
        except (OSError, ValueError):
            pass
    return None


# FITS

def fit(levels, densities, degree):
    """Least-squares polynomial in x = vin/FS, lowest order first, and the covariance per unit variance."""
    basis = np.vander(np.asarray(levels) / FULL_SCALE_V, degree + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(densities), rcond=None)
    return coefficients, np.linalg.inv(basis.T @ basis)


def inl_pct(levels, densities):
    """Densities against their best straight line, in % FS as the dc error is given."""
    line, _ = fit(levels, densities, 1)
    x = np.asarray(levels) / FULL_SCALE_V
    return 100.0 * (np.asarray(densities) - line[0] - line[1] * x)


def harmonics_dbc(coefficients, amplitude):
    """Second and third harmonic of a sine of `amplitude` (FS units) through the polynomial, in dBc."""
    c1, c2, c3 = coefficients[1], coefficients[2], coefficients[3]
    fundamental = abs(c1 * amplitude + 0.75 * c3 * amplitude ** 3)
    second = abs(0.5 * c2 * amplitude ** 2)
    third = abs(0.25 * c3 * amplitude ** 3)
    return tuple(20 * np.log10(max(value, 1e-30) / fundamental) for value in (second, third))


def window_resolution(count=2001):
    """Worst and rms error of the ideal loop's windowed density against its input, over +-0.875 FS."""
    levels = np.linspace(-0.875, 0.875, count)
    errors = np.array([window_density(level, IDEAL_SKIP, first_bit=0, settle=1) - level for level in levels])
    return float(np.max(np.abs(errors))), float(np.sqrt(np.mean(errors ** 2)))


def cubic_floor_dbc(levels, rms_error, amplitude):
    """Standard errors of c2 and c3 for density errors of `rms_error` at the levels, and the harmonics of each."""
    _, covariance = fit(levels, np.zeros(len(levels)), 3)
    sigma2, sigma3 = (rms_error * np.sqrt(covariance[k, k]) for k in (2, 3))
    return (float(sigma2), float(sigma3), harmonics_dbc(np.array([0.0, 1.0, sigma2, 0.0]), amplitude)[0],
            harmonics_dbc(np.array([0.0, 1.0, 0.0, sigma3]), amplitude)[1])


# REPORT

def measure_all(folder, vdd):
    results = []
    for vin in LEVELS_V:
        run = os.path.join(folder, run_name(vin))
        value, supply = mod.measure(run, vdd)
        results.append((vin, value, supply, read_cpu(run)))
    return results


def analyse(results):
    levels = [vin for vin, *_ in results]
    densities = [value for _, value, *_ in results]
    ideal = [window_density(vin / FULL_SCALE_V, IDEAL_SKIP, first_bit=0, settle=1) for vin in levels]
    amplitude = 10 ** (SINE_DBFS / 20)
    worst, rms = window_resolution()
    cubic, _ = fit(levels, densities, 3)
    ideal_cubic, _ = fit(levels, ideal, 3)
    x = np.asarray(levels) / FULL_SCALE_V
    residual = np.asarray(densities) - np.polyval(cubic[::-1], x)
    residual_rms = float(np.sqrt(np.sum(residual ** 2) / (len(levels) - 4)))
    # the transistor run's own scatter about its cubic sets the standard errors where it is the larger
    sigma_c2, sigma_c3, floor_hd2, floor_dbc = cubic_floor_dbc(levels, max(rms, residual_rms), amplitude)
    return dict(levels=levels, densities=densities, ideal=ideal, inl=inl_pct(levels, densities),
                ideal_inl=inl_pct(levels, ideal), cubic=cubic, ideal_cubic=ideal_cubic,
                harmonics=harmonics_dbc(cubic, amplitude), ideal_harmonics=harmonics_dbc(ideal_cubic, amplitude),
                window_worst=worst, window_rms=rms, sigma_c2=sigma_c2, sigma_c3=sigma_c3, floor_hd2=floor_hd2,
                floor_dbc=floor_dbc, residual_rms=residual_rms)


def print_figures(figures):
    for vin, value in zip(figures["levels"], figures["densities"]):
        print(f"density_{run_name(vin)[4:]} = {value:.5f}")
    print(f"inl_pct = {np.max(np.abs(figures['inl'])):.4f}")
    print(f"ideal_inl_pct = {np.max(np.abs(figures['ideal_inl'])):.4f}")
    for order, value in enumerate(figures["cubic"]):
        print(f"c{order} = {value:.6g}")
    print(f"hd2_dbc = {figures['harmonics'][0]:.2f}")
    print(f"hd3_dbc = {figures['harmonics'][1]:.2f}")
    print(f"hd3_floor_dbc = {figures['floor_dbc']:.2f}")


def dbc_text(value):
    return "none" if value < -200 else f"{value:.1f} dBc"


def scatter_text(figures):
    """Which scatter sets the standard errors: the window's own or the transistor run's about its cubic."""
    ratio = figures["residual_rms"] / figures["window_rms"]
    if ratio <= 1.0:
        return "within the window's own rms error, which therefore sets the standard errors."
    return (f"{ratio:.1f} times the window's own rms error, so that scatter, and not the window's, sets the "
            "standard errors.")


def write_report(path, figures, results, source):
    """runs/linearity_<corner>.md from measured figures; `source` names the command and the commit."""
    hd2, hd3 = figures["harmonics"]
    ideal_hd2, ideal_hd3 = figures["ideal_harmonics"]
    c3 = figures["cubic"][3]
    lines = [
        "# DC linearity of the transistor loop at tt", "",
        f"{source}", "",
        "Each level is one top-level transient of the mod bench's deck (360 clocks, the extracted first "
        "integrator, the bias from the bias block), read as the triangular-weighted density of the 256 bits "
        "after ready. The ideal loop is analysis/ideal_loop.py stepped with the same sequence (one clock with "
        "the DAC low, 30 decisions before ready, the same window). INL is the density less its best straight "
        "line, in % FS as the dc error is given (100 times the density). The cubic is a least-squares fit "
        "D = c0 + c1 x + c2 x^2 + c3 x^3 with x = vin / 0.8 V, and the harmonics are those of a -6 dBFS "
        "sine (x = 0.5 sin) through it.", "",
        "| input | transistors | ideal loop | difference, % FS | INL, % FS | ideal INL, % FS | user CPU |",
        "|---|---|---|---|---|---|---|",
    ]
    for index, (vin, value, _, cpu) in enumerate(results):
        ideal = figures["ideal"][index]
        cpu_text = "unread" if cpu is None else f"{cpu:.0f} s"
        lines.append(f"| {vin:+.3f} V | {value:+.5f} | {ideal:+.5f} | {100 * (value - ideal):+.3f} | "
                     f"{figures['inl'][index]:+.3f} | {figures['ideal_inl'][index]:+.3f} | {cpu_text} |")
    lines += [
        "",
        "| fit | c0 | c1 | c2 | c3 | HD2 at -6 dBFS | HD3 at -6 dBFS |",
        "|---|---|---|---|---|---|---|",
        f"| transistors | {figures['cubic'][0]:+.5f} | {figures['cubic'][1]:.5f} | {figures['cubic'][2]:+.5f} | "
        f"{figures['cubic'][3]:+.5f} | {dbc_text(hd2)} | {dbc_text(hd3)} |",
        f"| ideal loop | {figures['ideal_cubic'][0]:+.5f} | {figures['ideal_cubic'][1]:.5f} | "
        f"{figures['ideal_cubic'][2]:+.5f} | {figures['ideal_cubic'][3]:+.5f} | {dbc_text(ideal_hd2)} | "
        f"{dbc_text(ideal_hd3)} |",
        "",
        "## Resolution of the window", "",
        f"The ideal loop's 256-clock windowed density, over 2001 levels from -0.875 to +0.875 FS, is within "
        f"{100 * figures['window_worst']:.3f} % FS of its input at worst and {100 * figures['window_rms']:.3f} % FS rms. "
        "At the nine levels themselves, all multiples of 7/32 FS, it is exact, so the ideal column shows no "
        "error and the floor comes from the sweep. "
        f"The transistor densities leave {100 * figures['residual_rms']:.4f} % FS rms about their cubic (five "
        "degrees of freedom), " + scatter_text(figures) + " "
        f"Density errors of that rms at these nine levels give c2 and c3 standard errors of "
        f"{figures['sigma_c2']:.5f} and {figures['sigma_c3']:.5f}, which are a second harmonic of "
        f"{figures['floor_hd2']:.1f} dBc and a third of {figures['floor_dbc']:.1f} dBc at -6 dBFS. That is the floor "
        f"of this measurement, and a coefficient under {RESOLVED_SIGMAS} times its standard error is not read as a harmonic.",
        "",
    ]
    c2 = figures["cubic"][2]
    ratio2, ratio3 = abs(c2) / figures["sigma_c2"], abs(c3) / figures["sigma_c3"]
    lines.append(f"c1 is the full-scale error, which the dc error row covers. c2 is {ratio2:.1f} and c3 {ratio3:.1f} "
                 "standard errors from zero.")
    for order, value, ratio, sigma, harmonic in ((2, c2, ratio2, figures["sigma_c2"], hd2),
                                                 (3, c3, ratio3, figures["sigma_c3"], hd3)):
        if ratio > RESOLVED_SIGMAS:
            lines.append(f"The transistors' c{order} of {value:+.5f} is more than {RESOLVED_SIGMAS} times its standard "
                         f"error, so the harmonic it implies, {harmonic:.1f} dBc at -6 dBFS, is a measured figure.")
        else:
            coefficients = np.zeros(4)
            coefficients[1] = 1.0
            coefficients[order] = abs(value) + RESOLVED_SIGMAS * sigma
            bound = harmonics_dbc(coefficients, 0.5)[order - 2]
            lines.append(f"The transistors' c{order} of {value:+.5f} is under {RESOLVED_SIGMAS} times its standard "
                         f"error, so this run does not resolve that harmonic. It bounds it: under about "
                         f"{bound:.1f} dBc at -6 dBFS.")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", nargs=3, metavar=("RUN_DIR", "OUTPUT", "SOURCE"),
                        help="re-read the records in RUN_DIR and write the markdown OUTPUT, naming SOURCE")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    if args.report:
        folder, output, source = args.report
        results = measure_all(folder, args.vdd)
        figures = analyse(results)
        print_figures(figures)
        write_report(output, figures, results, source)
        return
    limit = max_runs()
    env = environment()
    run_all(env, limit)
    figures = analyse(measure_all(env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"])))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"linearity: {error}")
