#!/usr/bin/env python3
"""Model bench: block runs on the transistors, the model's parameters, then the model in Icarus."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import post  # noqa: E402
from post import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RANGES = ["20k", "50k", "100k", "200k", "400k", "800k"]
FEEDBACK = [20e3, 50e3, 100e3, 200e3, 400e3, 800e3]
STEP_START, STEP_RISE = 20e-9, 2e-9
STEP_STOP = [0.3e-6, 0.4e-6, 0.4e-6, 0.6e-6, 0.8e-6, 1.0e-6]
STEP_MAX = [0.5e-9, 1e-9, 1e-9, 2e-9, 2e-9, 2e-9]
CODES = [0, 8, 15, 16, 24, 31]
NOISE_RANGES = [0, 5]
NOISE_SAMPLES = 400000
MODEL_STEP = 0.5e-9
WAKE_RELEASE = 301e-9
COMMITTED = ROOT / "model/caetia_tt.params"
BAND = (1e3, 50e6)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def bits(value, count, level):
    return [level * ((value >> bit) & 1) for bit in range(count)]


def common(title, header, netlist):
    return f"""{title}
.include {header}
.include {netlist}
.param rsel=0 tcode=16
.include {ROOT}/benches/macro.inc
.include {ROOT}/benches/trim_pins.inc
.include {ROOT}/benches/normal_mode.inc
"""


def range_lines(index, dvdd):
    return [f"alter vrange{bit} dc={level:g}" for bit, level in enumerate(bits(index, 3, dvdd))]


def code_lines(code, dvdd):
    return [f"alter vtrim{bit} dc={level:g}" for bit, level in enumerate(bits(code, 5, dvdd))]


def blocks_deck(header, netlist, dvdd):
    """Steps and .ac at every range, the trim DAC's operating points, the wake-up, then .noise."""
    lines = [common("caetia model: steps, .ac, trim operating points, wake-up and noise", header, netlist),
             "vpd pd_drive 0 pwl(0 0 1 0)",
             "iph 0 apd dc 0 ac 1 pulse(0 1n 20n 2n 2n 10u 20u)",
             ".option klu", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, rf in enumerate(FEEDBACK):
        lines += range_lines(index, dvdd)
        lines += [f"alter @iph[pulse] = [ 0 {0.1 / rf:g} {STEP_START:g} {STEP_RISE:g} {STEP_RISE:g} 10u 20u ]",
                  "ac dec 40 100k 1g", f"wrdata ac_{index}.txt v(vod)",
                  f"tran {STEP_MAX[index]:g} {STEP_STOP[index]:g}", f"wrdata step_{index}.txt v(vod)"]

    # operating points at 20k, photocurrent off
    lines += range_lines(0, dvdd) + ["alter @iph[pulse] = [ 0 0 1u 1n 1n 1u 2u ]"]
    for code in CODES:
        lines += code_lines(code, dvdd) + ["op", "let vod_now = v(outp)-v(outn)",
                                           f'echo "op code {code} $&vod_now"']
        if code == 16:
            lines += ["let vcm_now = (v(outp)+v(outn))/2", 'echo "op vcm $&vcm_now"']

    # test mode holds the search in reset: code 0 with the half-LSB cell on
    lines += [f"alter vtest dc={dvdd:g}", "op", "let vod_now = v(outp)-v(outn)", 'echo "op half $&vod_now"',
              "alter vtest dc=0"]

    # wake-up with 10 uA held, as the wake bench
    lines += code_lines(16, dvdd)
    lines += ["alter @iph[pulse] = [ 10u 10u 1u 1n 1n 10u 20u ]",
              f"alter @vpd[pwl] = [ 0 {dvdd:g} 300n {dvdd:g} 302n 0 ]",
              "tran 2n 1u", "wrdata wake.txt v(outp) v(outn)"]

    # KLU breaks .noise, so the noise runs last, on the sparse solver. A deck of its own would
    # load the netlist again, which takes about 6 s.
    lines += ["alter @vpd[pwl] = [ 0 0 1 0 ]", "option sparse"]
    for index in range(len(FEEDBACK)):
        lines += range_lines(index, dvdd)
        lines += ["noise v(outp,outn) iph dec 10 1k 63meg", "setplot previous",
                  f"wrdata noise_{index}.txt onoise_spectrum inoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(command, folder, log):
    with open(folder / log, "w") as out:
        status = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"{' '.join(map(str, command))} exited {status}; see {log}")


def spice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    log = (folder / f"{name}.log").read_text()
    check_log(f"{name}.log", log)
    return log


def check_log(name, log):
    for line in log.splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line.lower():
            raise MeasureError(f"{name}: {line.strip()}")

        # a transient operating point leaves the latches wherever they fell
        if "transient op started" in line.lower():
            raise MeasureError(f"{name}: an operating point fell back to a transient one")


def operating_points(log):
    """The 'op NAME VALUE' lines that the blocks deck echoes."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["op"]:
            try:
                found[" ".join(words[1:-1])] = float(words[-1])
            except ValueError:
                raise MeasureError(f"unreadable operating point: {line.strip()}") from None
    return found


def columns(path, count):
    table = np.loadtxt(path, skiprows=1, ndmin=2) if path.is_file() else None
    if table is None or table.shape[1] < count or len(table) < 4:
        raise MeasureError(f"{path.name} is missing or short")
    return table


def transistor_figures(folder, log):
    """Model parameters and the transistors' own figures from the two decks' outputs."""
    parameters, spice_figures = {}, {}
    for index, rf in enumerate(FEEDBACK):
        table = columns(folder / f"step_{index}.txt", 2)
        fit = model_fit.fit_step(table[:, 0], table[:, 1], STEP_START, STEP_RISE, 0.1 / rf)
        parameters.update({f"gain{index}": fit["gain"], f"fn{index}": fit["fn"], f"zeta{index}": fit["zeta"],
                           f"fp{index}": fit["fp"], f"f3db{index}": model_fit.f3db(fit["fn"], fit["zeta"], fit["fp"])})
        spice_figures[f"fit_error_{RANGES[index]}_pct"] = 100 * fit["rms_error"]

        table = columns(folder / f"ac_{index}.txt", 3)
        response = table[:, 1] + 1j * table[:, 2]
        spice_figures[f"bw_{RANGES[index]}"] = post.bandwidth(list(table[:, 0]), list(response))
        spice_figures[f"gain_{RANGES[index]}"] = abs(response[0])

        table = columns(folder / f"noise_{index}.txt", 3)
        fit = model_fit.fit_noise(table[:, 0], table[:, 2], table[:, 1], spice_figures[f"bw_{RANGES[index]}"] / 3)
        parameters.update({f"white{index}": fit["white"], f"corner{index}": fit["corner"], f"slope{index}": fit["slope"]})
        spice_figures[f"noise_{RANGES[index]}"] = model_fit.integrated(table[:, 0], table[:, 1]) / abs(response[0])

    points = operating_points(log)
    try:
        offset, slope = model_fit.fit_line(CODES, [points[f"code {code}"] for code in CODES])
        parameters.update({"offset": offset, "step": -slope, "half": points["half"] - points["code 0"],
                           "vocm": points["vcm"]})
        spice_figures["carry"] = points["code 15"] - points["code 16"]
    except KeyError as missing:
        raise MeasureError(f"no operating point {missing}") from None
    spice_figures["step"] = trim_step(points)
    spice_figures["half_share"] = half_share(points)

    table = columns(folder / "wake.txt", 3)
    time, outp, outn = table[:, 0], table[:, 1], table[:, 2]
    release = WAKE_RELEASE
    level = (outp + outn) / 2
    final = level[time > time[-1] - 200e-9].mean()
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters.update(model_fit.fit_wake(time, level, release, final, vdd))
    spice_figures["wake"] = wake_time(time, outp, outn, release)
    return parameters, spice_figures


def trim_step(vod):
    """Mean Vod change a code, as the least-squares slope over CODES.

    vod maps 'code N' to Vod. The model and the transistors are both read this way. The
    model's DAC is linear, while the transistors' step at the major carry (15 to 16) is
    larger than the mean, so that step is printed apart and never compared with the model."""
    try:
        values = [vod[f"code {code}"] for code in CODES]
    except KeyError as missing:
        raise MeasureError(f"no Vod at {missing}") from None
    return -model_fit.fit_line(CODES, values)[1]


def half_share(vod):
    """Shift of the half-LSB cell at code 0 over the mean step of trim_step.

    The search keeps a trial bit while the comparator reads Vod above zero with the cell on,
    so a share of one half makes it round to the nearest code instead of truncating. A single
    transition such as code 0 to 1 carries its own step error, so the mean step is the LSB here."""
    try:
        shift = vod["half"] - vod["code 0"]
    except KeyError as missing:
        raise MeasureError(f"no Vod at {missing}") from None
    step = trim_step(vod)
    if not step > 0:
        raise MeasureError(f"Vod does not fall with the code ({step * 1e3:.4g} mV a code)")
    return shift / step


def wake_time(time, outp, outn, release, tail=200e-9):
    """Time from release until both outputs stay within 1 mV of their final values."""
    times = []
    for values in (outp, outn):
        final = post.window_mean(list(time), list(values), time[-1] - tail, time[-1])
        times.append(post.settling_time(list(time), list(values), release, final, 1e-3))
    return max(times)


def write_parameters(path, parameters):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    lines = [f"# caetia model parameters at corner {corner}, written by benches/model.py from the",
             "# transistor runs of the model bench (caetia_core extracted). Units: Ohm, Hz, A^2/Hz, V, s."]
    lines += [f"{name} {value:.9e}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters of a file as written above. Blank lines and lines starting with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            value = float(words[1]) if len(words) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number} is not a name and a number")
        if words[0] in found:
            raise MeasureError(f"{path}:{number} repeats {words[0]}")
        found[words[0]] = value
    if not found:
        raise MeasureError(f"{path} holds no parameters")
    return found


def change_scale(name, first, second):
    """What a change of one parameter is divided by. It is the same in either order."""
    least = min(abs(first[name]), abs(second[name]))

    # The offset parameter is Vod at code 0, about 15 codes whatever the untrimmed offset, and
    # the half-LSB shift is about half a code, so both are read in codes.
    if name in ("offset", "half"):
        return min(abs(first["step"]), abs(second["step"]))

    # The wake fit clamps the dead time at zero, and the time constant sets the wake-up with it
    if name == "dead":
        return max(least, min(first["tau"], second["tau"]))

    # The noise fit can give no 1/f part or no rising part. Below these floors a parameter
    # changes the density by less than its white part anywhere in the band.
    if name.startswith("corner"):
        return max(least, BAND[0])
    if name.startswith("slope"):
        white = min(first["white" + name[len("slope"):]], second["white" + name[len("slope"):]])
        return max(least, math.sqrt(white) / (2 * math.pi * BAND[1]))
    return least


def parameter_change(first, second):
    """Largest change between two parameter sets in percent, and the parameter that has it."""
    if missing := sorted(set(first) ^ set(second)):
        raise MeasureError(f"parameters in one set only: {', '.join(missing)}")
    worst, worst_name = -1.0, None
    for name in sorted(first):
        scale = change_scale(name, first, second)
        if not scale > 0:
            raise MeasureError(f"{name} has no scale to be read against")
        change = 100 * abs(first[name] - second[name]) / scale
        if change > worst:
            worst, worst_name = change, name
    return worst, worst_name


# The model in Icarus

def compile_model(folder):
    sources = [ROOT / "model/caetia_model.sv", ROOT / "rtl/caetia_ctrl.sv", ROOT / "benches/model_tb.sv"]
    run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, sources)], folder, "iverilog.log")


def model_run(folder, name, *plusargs):
    out = folder / f"model_{name}.txt"
    supplies = [f"+avdd={os.environ['SIGNOFF_VDD']}", f"+dvdd={os.environ['SIGNOFF_DVDD']}"]
    run(["vvp", "-n", "model.vvp", "+caetia_params=caetia.params", f"+out={out.name}", *supplies, *plusargs],
        folder, f"model_{name}.log")
    lines = [line for line in out.read_text().splitlines() if not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{out.name} is empty")
    return lines


def sweep_frequencies(bandwidth):
    """Gain reference, then 17 points from 0.6 to 1.8 times the transistors' bandwidth.

    The reference is 100 kHz, or bandwidth / 40 where that is higher, where every range droops
    by about 0.02 % at most. A model more than 40 % off fails model_bw anyway, and one above 1.8
    times never falls by 3 dB in the sweep, which stops the bench."""
    return np.concatenate([[max(100e3, bandwidth / 40)], np.geomspace(0.6 * bandwidth, 1.8 * bandwidth, 17)])


def model_figures(folder, spice_figures):
    figures = {}
    for index, name in enumerate(RANGES):
        bandwidth = spice_figures[f"bw_{name}"]
        freqs = sweep_frequencies(bandwidth)
        (folder / f"freqs_{index}.txt").write_text("\n".join(f"{f:.6e}" for f in freqs) + "\n")
        rows = [list(map(float, line.split())) for line in
                model_run(folder, f"sweep_{index}", "+mode=sweep", f"+range={index}", f"+freqs=freqs_{index}.txt", "+caetia_quiet")]
        freq, gain = [row[0] for row in rows], [row[1] for row in rows]
        figures[f"bw_{name}"] = post.bandwidth(freq, gain)
        figures[f"gain_{name}"] = gain[0]

    for index in NOISE_RANGES:
        name = RANGES[index]
        samples = [float(line) for line in model_run(folder, f"noise_{index}", "+mode=noise", f"+range={index}",
                                                      f"+samples={NOISE_SAMPLES}")]
        figures[f"noise_{name}"] = model_fit.record_noise(samples, MODEL_STEP) / figures[f"gain_{name}"]

    table = np.array([list(map(float, line.split())) for line in model_run(folder, "wake", "+mode=wake", "+caetia_quiet")])
    figures["wake"] = wake_time(table[:, 0], table[:, 1], table[:, 2], 0.0)

    trim = {}
    for line in model_run(folder, "trim", "+mode=trim", "+caetia_quiet"):
        words = line.split()
        trim[" ".join(words[:-1])] = float(words[-1])
    figures["step"] = trim_step(trim)
    figures["search_code"] = trim["search"]
    figures["trimmed"] = trim["trimmed"]
    if trim["done"] != 1:
        raise MeasureError("the model's trim search did not finish")
    return figures


def error_pct(model, spice_value):
    return 100 * abs(model - spice_value) / abs(spice_value)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except KeyError as missing:
        print(f"model.py: {missing} is not set", file=sys.stderr)
        return 2

    try:
        (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        log = spice(folder, "blocks", blocks_deck(header, netlist, dvdd))
        parameters, transistors = transistor_figures(folder, log)
        write_parameters(folder / "caetia.params", parameters)
        compile_model(folder)
        model = model_figures(folder, transistors)

        # the committed file must be this design's own fit at tt
        change = None
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            change, changed = parameter_change(read_parameters(folder / "caetia.params"), read_parameters(COMMITTED))
            print(f"model.py: {changed} changed most against {COMMITTED.relative_to(ROOT)}", file=sys.stderr)
    except (MeasureError, subprocess.SubprocessError, OSError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    # the row's figure, then the rest for information
    print(f"bw_20k_mhz = {model['bw_20k'] / 1e6:.6g}")
    print(f"bw_error_pct = {error_pct(model['bw_20k'], transistors['bw_20k']):.6g}")
    for name in RANGES:
        print(f"bw_{name}_model_mhz = {model[f'bw_{name}'] / 1e6:.6g}")
        print(f"bw_{name}_ac_mhz = {transistors[f'bw_{name}'] / 1e6:.6g}")
        print(f"bw_{name}_error_pct = {error_pct(model[f'bw_{name}'], transistors[f'bw_{name}']):.6g}")
        print(f"gain_{name}_error_pct = {error_pct(model[f'gain_{name}'], transistors[f'gain_{name}']):.6g}")
        print(f"step_fit_{name}_rms_pct = {transistors[f'fit_error_{name}_pct']:.6g}")
    for index in NOISE_RANGES:
        name = RANGES[index]
        print(f"noise_{name}_model_na = {model[f'noise_{name}'] * 1e9:.6g}")
        print(f"noise_{name}_spice_na = {transistors[f'noise_{name}'] * 1e9:.6g}")
        print(f"noise_{name}_error_pct = {error_pct(model[f'noise_{name}'], transistors[f'noise_{name}']):.6g}")
    print(f"trim_step_model_mv = {model['step'] * 1e3:.6g}")
    print(f"trim_step_spice_mv = {transistors['step'] * 1e3:.6g}")
    print(f"trim_step_error_pct = {error_pct(model['step'], transistors['step']):.6g}")
    print(f"trim_carry_spice_mv = {transistors['carry'] * 1e3:.6g}")
    print(f"half_share = {transistors['half_share']:.6g}")
    print(f"trim_code_model = {model['search_code']:.0f}")
    print(f"wake_model_us = {model['wake'] * 1e6:.6g}")
    print(f"wake_spice_us = {transistors['wake'] * 1e6:.6g}")
    print(f"wake_error_pct = {error_pct(model['wake'], transistors['wake']):.6g}")
    if change is not None:
        print(f"params_change_pct = {change:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
