#!/usr/bin/env python3
"""OTDR study: one fibre trace through the model at 20k and 800k, and its first 10 us on the transistors at tt."""

import argparse
import importlib
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "model/caetia_tt.params"
CONFIG = "studies/otdr.toml"
COMMAND = "make otdr"

# Fibre. The connector sits at 0.5 km, inside the 10 us that the transistors run, so that
# the comparison holds a reflection as well as backscatter.
LIGHT = 2.998e8
INDEX = 1.47
LOSS_DB_KM = 0.2
CONNECTOR_M = 500.0
CONNECTOR_LOSS_DB = 0.3
END_M = 8000.0
PULSE = 100e-9

# detector
CHARGE = 1.602176634e-19
MULTIPLICATION = 10
EXCESS_NOISE = 5
DARK = 1e-9

# trace and runs
STEP = 0.5e-9
TRACE = 100e-6
SPICE_SPAN = 10e-6
SETTLE_NS = 1000
EVERY = 4
BACKSCATTER_VOD = 0.1
REFLECTION_VOD = 0.4
RANGES = {"20k": (0, 20e3, 2020), "800k": (5, 800e3, 2800)}
MODULES = ("numpy", "matplotlib")

# comparison windows (s): backscatter either side of the connector, and the connector's pulse top
LEVEL_WINDOWS = ((1e-6, 2e-6), (3e-6, 4e-6), (6e-6, 7e-6), (8.5e-6, 9.5e-6))


class StudyError(Exception):
    pass


def distance(seconds):
    return np.asarray(seconds) * LIGHT / (2 * INDEX)


def round_trip(metres):
    return 2 * INDEX * metres / LIGHT


def missing_modules(names=MODULES):
    """Modules of the study that do not import, so that it stops before 20 minutes of simulation."""
    missing = []
    for name in names:
        try:
            importlib.import_module(name)
        except ImportError:
            missing.append(name)
    return missing


# Fibre trace

def trace(feedback, seed):
    """Photocurrent into inp at every model step, without the dark current that both views add."""
    count = round(TRACE / STEP)
    place = distance(np.arange(count) * STEP)
    width = round(PULSE / STEP)

    # backscatter from each section, then averaged over the fibre that the probe pulse lights
    local = BACKSCATTER_VOD / feedback * 10 ** (-2 * LOSS_DB_KM * place / 1e3 / 10)
    local[place >= CONNECTOR_M] *= 10 ** (-2 * CONNECTOR_LOSS_DB / 10)
    local[place >= END_M] = 0
    signal = np.convolve(local, np.ones(width) / width)[:count]

    # Fresnel reflections, topped up to the same peak at every range
    for reflector in (CONNECTOR_M, END_M):
        start = round(round_trip(reflector) / STEP)
        signal[start:start + width] += REFLECTION_VOD / feedback - signal[start + width // 2]

    # APD shot noise on the multiplied current, dark current included
    density = 2 * CHARGE * (signal + DARK) * MULTIPLICATION * EXCESS_NOISE
    draws = np.random.default_rng(seed).standard_normal(count)
    return signal + np.sqrt(density / (2 * STEP)) * draws


def write_pwl(path, samples):
    lines = ["* first 10 us of the 20k fibre trace, from scripts/otdr.py", "iph 0 apd pwl("]
    lines += [f"+ {index * STEP:.10g} {value:.6e}" for index, value in enumerate(samples)]
    path.write_text("\n".join(lines + ["+ )"]) + "\n")


# Timed runs, one at a time

def timed(command, log):
    """Wall and CPU seconds (user and system of every child process) of one command."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise StudyError(f"{' '.join(map(str, command))} exited {status}; see {log}")
    return wall, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def model_run(folder, name, trace_path, index, *plusargs):
    out = folder / f"model_{name}.txt"
    command = ["vvp", "-n", str(folder / "otdr.vvp"), f"+caetia_params={PARAMS}", f"+trace={trace_path}",
               f"+out={out}", f"+range={index}", f"+every={EVERY}", f"+settle={SETTLE_NS}", *plusargs]
    wall, cpu = timed(command, folder / f"model_{name}.log")
    return np.loadtxt(out, comments="#", ndmin=2), wall, cpu


def transistor_run(folder, reuse):
    """The otdr bench at tt through signoff sim. With reuse, the last run and its times are read back."""
    runs = folder / "spice"
    record = folder / "spice_time.json"
    if reuse and record.is_file():
        wall, cpu = json.loads(record.read_text())
    else:
        command = ["signoff", "sim", CONFIG, "otdr", "--corner", "tt", "-j", "1", "--out", str(runs)]
        wall, cpu = timed(command, folder / "spice.log")
        record.write_text(json.dumps([wall, cpu]) + "\n")

    found = sorted(runs.glob("spec/otdr/*/otdr.txt"))
    if len(found) != 1:
        raise StudyError(f"expected one otdr.txt under {runs}, found {len(found)}; see {folder / 'spice.log'}")
    table = np.loadtxt(found[0], skiprows=1, ndmin=2)
    if table[-1, 0] < SPICE_SPAN * 0.999:
        raise StudyError(f"{found[0]} stops at {table[-1, 0] * 1e6:.3g} us")

    # ngspice's own count of the transient
    analysis, points = None, None
    for line in (found[0].parent / "run.log").read_text().splitlines():
        if line.startswith("Transient analysis time"):
            analysis = float(line.split("=")[1])
        elif line.startswith("No. of Data Rows"):
            points = int(line.split(":")[1])
    return table[:, :2], wall, cpu, analysis, points


# Comparison

def window_mean(table, start, stop):
    inside = (table[:, 0] >= start) & (table[:, 0] <= stop)
    return table[inside, 1].mean()


def compare(model, quiet, transistors):
    """Model runs against the transistors on the model's 2 ns grid over the first 10 us."""
    lines = [f"  {'model run':10s} {'rms diff.':>10s} {'mean diff.':>11s} {'rms less mean':>14s} {'largest':>9s}"]
    grids = {}
    for label, ours in (("noise on", model), ("quiet", quiet)):
        ours = ours[ours[:, 0] <= SPICE_SPAN]
        theirs = np.column_stack([ours[:, 0], np.interp(ours[:, 0], transistors[:, 0], transistors[:, 1])])
        grids[label] = ours, theirs
        difference = 1e3 * (ours[:, 1] - theirs[:, 1])
        lines.append(f"  {label:10s} {np.sqrt(np.mean(difference ** 2)):8.3f}mV {difference.mean():+9.3f}mV "
                     f"{difference.std():12.3f}mV {np.abs(difference).max():7.2f}mV")

    connector = round_trip(CONNECTOR_M)
    windows = [(f"backscatter {start * 1e6:g}-{stop * 1e6:g} us ({distance(start) / 1e3:.2f}-{distance(stop) / 1e3:.2f} km)",
                start, stop) for start, stop in LEVEL_WINDOWS]
    windows.insert(2, (f"connector pulse top ({CONNECTOR_M / 1e3:g} km)", connector + 50e-9, connector + PULSE))
    lines.append(f"  {'mean Vod in window':46s} {'model':>9s} {'quiet':>9s} {'transistors':>12s} {'quiet - tr.':>12s}")
    for label, start, stop in windows:
        ours, calm, theirs = (window_mean(table, start, stop) * 1e3
                              for table in (grids["noise on"][0], grids["quiet"][0], grids["quiet"][1]))
        lines.append(f"  {label:46s} {ours:7.2f}mV {calm:7.2f}mV {theirs:10.2f}mV {calm - theirs:+10.2f}mV")
    return lines


# Picture

def draw(path, model, transistors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(8, 8.4), dpi=80)
    near = model["20k"][model["20k"][:, 0] <= SPICE_SPAN * 1.1]
    panels = (
        (axes[0], model["20k"], transistors, "20k range, whole fibre"),
        (axes[1], model["800k"], None, "800k range, whole fibre"),
        (axes[2], near, transistors, "20k range, first 10 us of the trace"),
    )
    for axis, table, spice, label in panels:
        axis.plot(distance(table[:, 0]) / 1e3, table[:, 1] * 1e3, lw=0.4, color="tab:blue", label="model")
        if spice is not None:
            axis.plot(distance(spice[:, 0]) / 1e3, spice[:, 1] * 1e3, lw=0.4, color="tab:red", alpha=0.8,
                      label="transistors, extracted core, tt")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("distance (km)", fontsize=8)
        axis.set_ylabel("Vod (mV)")
        axis.grid(alpha=0.3)
        for line in axis.legend(fontsize=8, loc="upper right").get_lines():
            line.set_linewidth(1.5)
    figure.suptitle("caetia OTDR trace: model (caetia_model, tt parameters, Icarus) and the transistors "
                    "(caetia_core extracted, tt, ngspice)", fontsize=9)
    figure.text(0.01, 0.005, f"Made by {COMMAND}. Fibre: 0.2 dB/km, connector at {CONNECTOR_M / 1e3:g} km, "
                f"end at {END_M / 1e3:g} km, 100 ns pulse, APD M = 10, F = 5.", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    figure.savefig(path, dpi=80)
    plt.close(figure)


# Study

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="output folder, e.g. build/otdr")
    parser.add_argument("picture", type=Path, help="PNG to write, e.g. doc/otdr_trace.png")
    parser.add_argument("--reuse-transistors", action="store_true",
                        help="read back the last transistor run of the folder instead of running it again")
    options = parser.parse_args()
    if missing := missing_modules():
        print(f"otdr.py: {', '.join(missing)} will not import; install with python3 -m pip install {' '.join(missing)}",
              file=sys.stderr)
        return 1
    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        traces = {}
        for name, (index, feedback, seed) in RANGES.items():
            traces[name] = folder / f"trace_{name}.txt"
            samples = trace(feedback, seed)
            np.savetxt(traces[name], samples, fmt="%.6e")
            if name == "20k":
                write_pwl(folder / "iph_20k.inc", samples[:round(SPICE_SPAN / STEP) + 1])

        sources = [ROOT / "model/caetia_model.sv", ROOT / "rtl/caetia_ctrl.sv", ROOT / "model/otdr_tb.sv"]
        timed(["iverilog", "-g2012", "-o", str(folder / "otdr.vvp"), *map(str, sources)], folder / "iverilog.log")

        model, times = {}, {}
        for name, (index, _, _) in RANGES.items():
            model[name], *times[name] = model_run(folder, name, traces[name], index)
        quiet, _, _ = model_run(folder, "20k_quiet", traces["20k"], 0, "+caetia_quiet", f"+span={SPICE_SPAN * 1e9:g}")

        transistors, spice_wall, spice_cpu, analysis, points = transistor_run(folder, options.reuse_transistors)
        lines = compare(model["20k"], quiet, transistors)
    except (StudyError, OSError, ValueError, IndexError) as error:
        print(f"otdr.py: {error}", file=sys.stderr)
        return 1

    # report
    simulated_us = SETTLE_NS / 1e3 + TRACE * 1e6
    spice_us = SPICE_SPAN * 1e6
    report = ["OTDR study. Times are CPU seconds (user and system of the run's processes), wall seconds in parentheses.",
              "The model runs cover 1 us of settling and the 100 us trace, without compilation. The transistor run",
              "is the whole signoff sim call, netlists and operating point included."]
    for name in RANGES:
        wall, cpu = times[name]
        report.append(f"  model, 100 us at {name}: {cpu:.2f} s ({wall:.2f} s)")
    report.append(f"  transistors at tt, first 10 us at 20k: {spice_cpu:.1f} s ({spice_wall:.1f} s)")
    if analysis is not None:
        report.append(f"    of which the transient by ngspice's own count: {analysis:.1f} s over {points} time points")
    for name in RANGES:
        model_per_us = times[name][1] / simulated_us
        line = f"  transistors' CPU time per simulated us over the model's at {name}: {spice_cpu / spice_us / model_per_us:.0f}"
        if analysis is not None:
            line += f" (transient alone {analysis / spice_us / model_per_us:.0f})"
        report.append(line)
    report.append("Model against transistors at 20k, first 10 us (model noise on, and quiet):")
    report += lines
    text = "\n".join(report)
    (folder / "summary.txt").write_text(text + "\n")
    print(text, flush=True)

    # the report is out before the picture, which can still fail
    try:
        draw(options.picture, model, transistors)
    except (OSError, ValueError) as error:
        print(f"otdr.py: no picture: {error}", file=sys.stderr)
        return 1
    print(f"Picture: {options.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
