#!/usr/bin/env python3
"""Figures from the waveforms and spectra that the step, overload, wake, loop and noise decks write."""

import cmath
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames. A name written twice is complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 4:
        raise MeasureError(f"{path} has too few points")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not a row of numbers") from None
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number} has {len(row)} finite values, not {len(header)}")
        rows.append(row)

    columns, index = {}, 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            columns[name] = [row[index] for row in rows]
            index += 1
    if missing := [name for name in names if name not in columns]:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    return columns


# Time-domain measures

def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], since the transient steps are uneven."""
    points = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(points) < 2 or points[-1][0] <= points[0][0]:
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def edge_time(time, stimulus):
    """Time at which the stimulus first passes half way from its first to its largest value."""
    low, high = stimulus[0], max(stimulus, key=lambda value: abs(value - stimulus[0]))
    if high == low:
        raise MeasureError("the stimulus never moves")
    middle = (low + high) / 2
    for t0, t1, v0, v1 in zip(time, time[1:], stimulus, stimulus[1:]):
        if (v0 - middle) * (v1 - middle) <= 0 and v1 != v0:
            return t0 + (middle - v0) / (v1 - v0) * (t1 - t0)
    raise MeasureError("the stimulus has no edge")


def release_time(time, stimulus):
    """Time at which the stimulus last passes half way back to its first value."""
    middle = (stimulus[0] + max(stimulus, key=lambda value: abs(value - stimulus[0]))) / 2
    found = None
    for t0, t1, v0, v1 in zip(time, time[1:], stimulus, stimulus[1:]):
        if (v0 - middle) * (v1 - middle) <= 0 and v1 != v0:
            found = t0 + (middle - v0) / (v1 - v0) * (t1 - t0)
    if found is None or found <= edge_time(time, stimulus):
        raise MeasureError("the stimulus is never released")
    return found


def overshoot(time, signal, start, before=100e-9, settled_share=0.1):
    """Overshoot in percent of the settled change after a step at start, and that change."""
    initial = window_mean(time, signal, start - before, start)
    final = window_mean(time, signal, time[-1] - settled_share * (time[-1] - start), time[-1])
    change = final - initial
    if abs(change) < 1e-9:
        raise MeasureError("the output did not move")
    after = [value for t, value in zip(time, signal) if t >= start]
    peak = max(after) if change > 0 else min(after)
    return max(0.0, (peak - final) / change * 100), change


def settling_time(time, signal, start, target, band):
    """Time from start until the signal enters and stays within band of target."""
    last = None
    for index, (t, value) in enumerate(zip(time, signal)):
        if t >= start and abs(value - target) > band:
            last = index
    if last is None:
        return 0.0
    if last == len(time) - 1:
        raise MeasureError(f"the output is still more than {band:g} from {target:g} at the end of the run")
    t0, t1, v0, v1 = time[last], time[last + 1], signal[last] - target, signal[last + 1] - target
    edge = band if v0 > 0 else -band
    crossing = t0 + (edge - v0) / (v1 - v0) * (t1 - t0) if v1 != v0 else t1
    return max(crossing, start) - start


# Frequency-domain measures

def unity_crossings(freq, gain):
    """Frequencies where |gain| falls through 1, interpolated in log frequency."""
    found = []
    for f0, f1, g0, g1 in zip(freq, freq[1:], gain, gain[1:]):
        if abs(g0) >= 1 > abs(g1):
            share = math.log(abs(g0)) / (math.log(abs(g0)) - math.log(abs(g1)))
            found.append((math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0))), share))
    return found


def gain_bandwidth(freq, gain, low=10e6, high=50e6):
    """Least |gain| * f between low and high, on the amplifier's single-pole slope."""
    products = [abs(g) * f for f, g in zip(freq, gain) if low <= f <= high]
    if len(products) < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g} Hz")
    return min(products)


def unwrapped_phase(gain):
    phases, last = [], None
    for value in gain:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    return phases


def phase_margin(freq, gain):
    """Worst phase margin over every unity crossing of a loop gain that is positive at low frequency."""
    if abs(gain[0]) < 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    if abs(unwrapped_phase(gain)[0]) > 90:
        raise MeasureError("the loop gain is not positive at the lowest frequency: check the probe's sign")
    crossings = unity_crossings(freq, gain)
    if not crossings:
        raise MeasureError("the loop gain never falls below 1")
    phases = unwrapped_phase(gain)
    margins = []
    for crossing, _ in crossings:
        index = max(i for i, f in enumerate(freq) if f <= crossing)
        f0, f1 = freq[index], freq[min(index + 1, len(freq) - 1)]
        share = 0 if f1 == f0 else (math.log(crossing) - math.log(f0)) / (math.log(f1) - math.log(f0))
        phase = phases[index] + share * (phases[min(index + 1, len(freq) - 1)] - phases[index])
        margins.append(180 + phase)
    return min(margins)


def tian_loop_gain(a, b, c, d):
    """Loop gain from the four readings of Tian's probe.

    The probe is a voltage source from the driving node to the loaded node (loaded minus driving = 1 V)
    and a current source into the loaded node. b and d are the current from the driving to the loaded
    node and the loaded node's voltage with the voltage source on; a and c are the same with the
    current source on."""
    return (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)


def amplifier_gain(first, second):
    """Loaded voltage gain of the amplifier inside the loop, from the two injections of Tian's probe.

    Each run gives, per frequency, the amplifier's output and input voltage and its output current
    (output = gain * input - output_impedance * current). Two runs fix the gain and the output impedance.
    The load is the loaded node's voltage over the current in the voltage run."""
    loaded = []
    for (out1, in1, cur1, node1), (out2, in2, cur2, _) in zip(first, second):
        denominator = in1 * cur2 - in2 * cur1
        if denominator == 0 or cur1 == 0:
            raise MeasureError("the two injections do not separate the amplifier from its load")
        gain = (out1 * cur2 - out2 * cur1) / denominator
        impedance = (gain * in1 - out1) / cur1
        load = node1 / cur1
        loaded.append(gain * load / (load + impedance))
    return loaded


def bandwidth(freq, response):
    """-3 dB frequency against the lowest frequency's magnitude."""
    reference = abs(response[0])
    ratio = [abs(value) * math.sqrt(2) / reference for value in response]
    crossings = unity_crossings(freq, ratio)
    if not crossings:
        raise MeasureError("the response never falls by 3 dB")
    return crossings[0][0]


# Noise

def power_law_segment(f0, f1, p0, p1, low, high):
    """Integral over [low, high] of the power law through (f0, p0) and (f1, p1)."""
    start, stop = max(f0, low), min(f1, high)
    if stop <= start:
        return 0.0
    exponent = math.log(p1 / p0) / math.log(f1 / f0)
    at_start = p0 * (start / f0) ** exponent
    span = math.log(stop / start)
    # (exp(x) - 1) / x stays exact near a 1/f density, where x goes to zero
    x = (exponent + 1) * span
    factor = math.expm1(x) / x if abs(x) > 1e-12 else 1 + x / 2
    return at_start * start * span * factor


def log_interpolate(freq, values, at):
    """Value at a frequency inside the sweep, on the power law between its neighbours."""
    for f0, f1, v0, v1 in zip(freq, freq[1:], values, values[1:]):
        if f0 <= at <= f1:
            if at == f0:
                return v0
            exponent = math.log(v1 / v0) / math.log(f1 / f0)
            return v0 * (at / f0) ** exponent
    raise MeasureError(f"the sweep from {freq[0]:g} to {freq[-1]:g} Hz does not hold {at:g} Hz")


def band_power(freq, density, low=1e3, high=50e6):
    """Integral of density squared from low to high, a power law between points."""
    if len(freq) < 2 or any(f1 <= f0 for f0, f1 in zip(freq, freq[1:])) or freq[0] <= 0:
        raise MeasureError("the sweep's frequencies do not rise")
    if not all(value > 0 and math.isfinite(value) for value in density):
        raise MeasureError("the density is not finite and positive")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep from {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    return sum(power_law_segment(f0, f1, d0 ** 2, d1 ** 2, low, high)
               for f0, f1, d0, d1 in zip(freq, freq[1:], density, density[1:]))


# Benches

def step(folder):
    table = read_table(folder / "step.txt", ["time", "v(vod)", "v(step_copy)", "v(rf_copy)"])
    time = table["time"]
    start = edge_time(time, table["v(step_copy)"])
    percent, change = overshoot(time, table["v(vod)"], start)
    gain = change / (table["v(step_copy)"][-1] - table["v(step_copy)"][0])
    return {"overshoot_pct": percent, "settled_mv": change * 1e3, "gain_kohm": gain / 1e3,
            "gain_ratio": gain / table["v(rf_copy)"][0]}


def overload(folder):
    table = read_table(folder / "overload.txt", ["time", "v(vod)", "v(photo_copy)"])
    time, vod, photo = table["time"], table["v(vod)"], table["v(photo_copy)"]
    start, release = edge_time(time, photo), release_time(time, photo)
    baseline = window_mean(time, vod, start - 200e-9, start)
    return {"t_recover_us": settling_time(time, vod, release, baseline, 1e-3) * 1e6}


def wake(folder, tail=200e-9):
    table = read_table(folder / "wake.txt", ["time", "v(outp)", "v(outn)", "v(pd_copy)"])
    time = table["time"]
    release = edge_time(time, table["v(pd_copy)"])
    times, finals = [], []
    for name in ("v(outp)", "v(outn)"):
        final = window_mean(time, table[name], time[-1] - tail, time[-1])
        finals.append(final)
        times.append(settling_time(time, table[name], release, final, 1e-3))
    return {"t_wake_us": max(times) * 1e6, "vod_settled_mv": (finals[0] - finals[1]) * 1e3}


def loop_readings(folder, run, mode):
    names = ["frequency", "v(outp_l)", "v(outn_l)", "i(vprobe_p)", "i(vprobe_n)"]
    table = read_table(folder / f"loop_{run}.txt", names)
    sign = 1 if mode == "cm" else -1
    voltage = [(p + sign * n) / 2 for p, n in zip(table["v(outp_l)"], table["v(outn_l)"])]
    # i(vprobe) flows from the loaded node to the driving node
    current = [-(p + sign * n) / 2 for p, n in zip(table["i(vprobe_p)"], table["i(vprobe_n)"])]
    return table["frequency"], current, voltage


def loop(folder):
    figures = {}
    for mode in ("dm", "cm"):
        freq, b, d = loop_readings(folder, f"{mode}_voltage", mode)
        other, a, c = loop_readings(folder, f"{mode}_current", mode)
        if other != freq:
            raise MeasureError("the two injections ran at different frequencies")
        gain = [tian_loop_gain(*values) for values in zip(a, b, c, d)]
        figures[f"pm_{'diff' if mode == 'dm' else 'cm'}_deg"] = phase_margin(freq, gain)

    runs = []
    for run in ("dm_voltage", "dm_current"):
        freq, current, node = loop_readings(folder, run, "dm")
        table = read_table(folder / f"loop_{run}.txt", ["v(drvp_l)", "v(drvn_l)", "v(inp_l)", "v(inn_l)"])
        output = [(p - n) / 2 for p, n in zip(table["v(drvp_l)"], table["v(drvn_l)"])]
        inputs = [(p - n) / 2 for p, n in zip(table["v(inp_l)"], table["v(inn_l)"])]
        runs.append(list(zip(output, inputs, current, node)))
    # The nulling resistor sits above 1/gm2, so its zero flattens the gain at a few
    # hundred MHz and the unity crossing can lie far out. The product is read on the
    # single-pole slope instead.
    closed = read_table(folder / "loop_closed.txt", ["frequency", "v(vod_l)"])
    figures["gbw_mhz"] = gain_bandwidth(freq, amplifier_gain(*runs)) / 1e6
    figures["bw_mhz"] = bandwidth(closed["frequency"], closed["v(vod_l)"]) / 1e6
    figures["gbw_ratio"] = figures["gbw_mhz"] / figures["bw_mhz"]
    return figures


def node_voltages(path):
    """Node voltages from ngspice's 'print all', one 'name = value' a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    voltages = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split("=")
        try:
            value = float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number} is not 'name = value'") from None
        if len(words) != 2 or not math.isfinite(value):
            raise MeasureError(f"{path}:{number} is not 'name = value'")
        voltages[words[0].strip().lower()] = value
    if not voltages:
        raise MeasureError(f"{path} is empty")
    return voltages


def spreads(voltages, instance, nets):
    """Largest difference between the pieces of each of the instance's nets that wire resistance split."""
    found = {}
    for net in nets:
        pieces = [value for name, value in voltages.items() if name.startswith(f"{instance}.{net}__")]
        if not pieces:
            raise MeasureError(f"{net} has no resistive pieces under {instance}")
        found[net] = max(pieces) - min(pieces)
    return found


def pin_drops(voltages, instance, nets):
    """Largest difference between each net's pin (a node of the same name outside the instance) and
    the pieces of the net inside it."""
    found = {}
    for net in nets:
        if net not in voltages:
            raise MeasureError(f"the pin {net} has no voltage")
        pieces = [value for name, value in voltages.items() if name.startswith(f"{instance}.{net}__")]
        if not pieces:
            raise MeasureError(f"{net} has no resistive pieces under {instance}")
        found[net] = max(abs(value - voltages[net]) for value in pieces)
    return found


def rc(folder):
    """Supply and output drops of the core extracted with wire resistance, in mV."""
    voltages = node_voltages(folder / "node_voltages.txt")
    nets = ("avdd", "avss", "drvp", "drvn", "outp", "outn")
    figures = {f"{net}_spread_mv": 1e3 * value for net, value in spreads(voltages, "xcore", nets).items()}
    figures.update({f"{net}_drop_mv": 1e3 * value
                    for net, value in pin_drops(voltages, "xcore", ("avdd", "avss")).items()})
    return figures



def noise(folder, midband=100e3):
    table = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
    freq, output, inputs = table["frequency"], table["onoise_spectrum"], table["inoise_spectrum"]
    if not all(value > 0 for value in inputs):
        raise MeasureError("the input-referred density is not positive")
    gain = [out / into for out, into in zip(output, inputs)]
    zmid = log_interpolate(freq, gain, midband)
    return {"in_rms_na": math.sqrt(band_power(freq, output)) / zmid * 1e9, "zmid_kohm": zmid / 1e3}


BENCHES = {"step": step, "overload": overload, "wake": wake, "loop": loop, "noise": noise, "rc": rc}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"post.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
