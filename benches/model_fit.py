"""Fits and readings that turn the transistor runs into the model's parameters."""

import math

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

from post import MeasureError


def poles(fn, zeta, fp):
    """Poles of wn^2 wp / ((s^2 + 2 zeta wn s + wn^2)(s + wp)), nudged apart where two meet."""
    wn, wp = 2 * math.pi * fn, 2 * math.pi * fp
    pair = np.roots([1, 2 * zeta * wn, wn * wn]).astype(complex)
    found = np.append(pair, -wp + 0j)
    for i in range(3):
        for j in range(i):
            if abs(found[i] - found[j]) < 1e-6 * abs(found[j]):
                found[i] *= 1 + 1e-4
    return found


def transfer(freq, fn, zeta, fp):
    """Normalised response of the second-order section and the third pole at freq."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    wn, wp = 2 * math.pi * fn, 2 * math.pi * fp
    return wn * wn * wp / ((s * s + 2 * zeta * wn * s + wn * wn) * (s + wp))


def step_integral(t, roots):
    """Integral from 0 to t of the unit step response, zero before 0."""
    t = np.maximum(np.asarray(t, dtype=float), 0)[:, None]
    numerator = np.prod(-roots)
    residues = np.array([numerator / (p * np.prod(np.delete(p - roots, i))) for i, p in enumerate(roots)])
    return (t[:, 0] + np.sum(residues * (np.exp(roots * t) - 1) / roots, axis=1)).real


def ramp_response(t, start, rise, fn, zeta, fp):
    """Response to an input that ramps from 0 to 1 between start and start + rise."""
    roots = poles(fn, zeta, fp)
    t = np.asarray(t, dtype=float)
    return (step_integral(t - start, roots) - step_integral(t - start - rise, roots)) / rise


def fit_step(time, vod, start, rise, amplitude):
    """Midband gain, natural frequency, damping and third pole from a step response.

    amplitude is the input step (A). The fit runs on a uniform grid from just before the
    step to the end of the record, so that the fine steps around the edge weigh no more."""
    time, vod = np.asarray(time, dtype=float), np.asarray(vod, dtype=float)
    if len(time) < 20 or not np.all(np.isfinite(vod)):
        raise MeasureError("the step record is too short or not finite")
    if not time[0] < start - 2e-9 < start + rise < time[-1]:
        raise MeasureError("the step lies outside the record")
    before = vod[(time >= start - 10e-9) & (time <= start)]
    grid = np.linspace(start - 2e-9, time[-1], 3000)
    rise_share = np.interp(grid, time, vod) - before.mean()
    final = rise_share[-len(grid) // 10:].mean()
    if abs(final) < 1e-6:
        raise MeasureError("the output did not move")
    if final / amplitude < 0:
        raise MeasureError("the output moved against the input")

    # first guesses from the 10 to 90 % rise time
    crossings = [grid[np.argmax(rise_share / final > share)] for share in (0.1, 0.9)]
    rise_time = crossings[1] - crossings[0]
    if rise_time <= 0:
        raise MeasureError("the step response has no rise")
    guess = 0.35 / rise_time

    def residual(x):
        gain, log_fn, zeta, log_fp = x
        return gain * ramp_response(grid, start, rise, math.exp(log_fn), zeta, math.exp(log_fp)) - rise_share / amplitude

    lower = [0, math.log(guess / 10), 0.2, math.log(guess / 2)]
    upper = [np.inf, math.log(guess * 10), 3, math.log(guess * 200)]
    best = None
    for zeta in (0.5, 0.7, 1.0):
        for ratio in (2, 6, 30):
            start_point = [final / amplitude, math.log(guess * 1.2), zeta, math.log(guess * ratio)]
            result = least_squares(residual, start_point, bounds=(lower, upper), x_scale=[final / amplitude, 1, 0.3, 1])
            if best is None or result.cost < best.cost:
                best = result
    gain, log_fn, zeta, log_fp = best.x
    error = math.sqrt(2 * best.cost / len(grid)) * amplitude / abs(final)
    return {"gain": gain, "fn": math.exp(log_fn), "zeta": zeta, "fp": math.exp(log_fp), "rms_error": error}


def f3db(fn, zeta, fp):
    """-3 dB frequency of the fitted section and pole: the first fall through 1/sqrt(2)."""
    freq = np.logspace(3, 11, 4001)
    ratio = np.abs(transfer(freq, fn, zeta, fp)) * math.sqrt(2) - 1
    below = np.nonzero(ratio < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the fitted response never falls by 3 dB")
    index = below[0]
    return brentq(lambda f: abs(transfer(f, fn, zeta, fp)) * math.sqrt(2) - 1, freq[index - 1], freq[index])


def fit_noise(freq, input_density, output_density, flat_below, low=1e3, high=50e6):
    """White density, 1/f corner and rising slope of an input-referred current density.

    Densities are in A/rtHz and V/rtHz. The form is S = white (1 + corner / f) + (2 pi f slope)^2.
    White and corner are fitted below flat_below, weighed by the relative error. The rising
    part of the transistors does not follow f^2 at every range, so slope is set to give the
    output noise integrated from low to high through the transistors' own gain."""
    freq = np.asarray(freq, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    keep = (freq >= low) & (freq <= high)
    if keep.sum() < 6 or not np.all(np.isfinite(input_density[keep])) or np.any(input_density[keep] <= 0) \
            or not np.all(np.isfinite(output_density[keep])):
        raise MeasureError("too few finite, positive noise points")
    f, power = freq[keep], input_density[keep] ** 2
    flat = f <= flat_below
    if flat.sum() < 3:
        raise MeasureError(f"fewer than three noise points below {flat_below:g} Hz")
    terms = np.column_stack([np.ones(flat.sum()), 1 / f[flat]]) / power[flat, None]
    (white, flicker), _ = nnls(terms, np.ones(flat.sum()))
    if white <= 0:
        raise MeasureError("the noise has no white part")

    gain = output_density / input_density
    total = integrated(freq, output_density, low, high) ** 2
    lower = integrated(freq, gain * np.sqrt(white + flicker / freq), low, high) ** 2
    rising = integrated(freq, gain * 2 * math.pi * freq, low, high) ** 2
    return {"white": white, "corner": flicker / white, "slope": math.sqrt(max(0.0, total - lower) / rising)}


def noise_density(freq, white, corner, slope):
    """Input-referred density (A/rtHz) of the fitted form."""
    freq = np.asarray(freq, dtype=float)
    return np.sqrt(white * (1 + corner / freq) + (2 * math.pi * freq * slope) ** 2)


def integrated(freq, density, low=1e3, high=50e6):
    """Root of the integral of density^2 between low and high.

    The trapezoids are taken in log frequency, on which .noise spaces its points, so that
    ten points a decade integrate a flat density to within 0.3 %. The band edges are
    interpolated in log-log, because a decade sweep seldom lands on them."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if len(freq) < 2 or freq[0] > low * 1.0001 or freq[-1] < high * 0.9999:
        raise MeasureError(f"the sweep does not cover {low:g} to {high:g} Hz")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("the density is not finite and positive")
    inside = (freq > low) & (freq < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(freq), np.log(density)))
    band = np.concatenate([[low], freq[inside], [high]])
    values = np.concatenate([[edges[0]], density[inside], [edges[1]]])
    return math.sqrt(log_trapezoid(values ** 2, band))


def log_trapezoid(power, freq):
    return np.trapezoid(power * freq, np.log(freq))


def record_noise(samples, step, low=1e3, high=50e6):
    """Root of the integral of a record's one-sided density between low and high (Hann window)."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 1000 or not np.all(np.isfinite(samples)):
        raise MeasureError("the noise record is too short or not finite")
    if np.std(samples) == 0:
        raise MeasureError("the noise record is flat")
    window = np.hanning(len(samples))
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    power = 2 * step * np.abs(spectrum) ** 2 / np.sum(window ** 2)
    freq = np.fft.rfftfreq(len(samples), step)
    keep = (freq >= max(low, 2 / (len(samples) * step))) & (freq <= high)
    return math.sqrt(np.sum(power[keep]) * (freq[1] - freq[0]))


def fit_line(codes, values):
    """Value at code 0 and change a code of a least-squares line."""
    codes, values = np.asarray(codes, dtype=float), np.asarray(values, dtype=float)
    if len(codes) < 2 or len(set(codes)) < 2:
        raise MeasureError("a line needs two distinct codes")
    slope, intercept = np.polyfit(codes, values, 1)
    return intercept, slope


def fit_wake(time, level, start, final, rail):
    """Dead time and time constant of an approach from rail to final that starts at start.

    The exponential is fitted in its logarithm to the settling tail, from 5 % down to
    0.05 % of the swing and after the last overshoot, because the 1 mV that the wake-up
    time counts lies there. The dead time is where that exponential leaves the rail."""
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    if abs(rail - final) < 1e-3:
        raise MeasureError("the output does not move from the rail")
    share = (level - final) / (rail - final)
    after = time > start
    crossed = np.nonzero(after & (share < -5e-4))[0]
    if len(crossed):
        after &= np.arange(len(time)) > crossed[-1]
    keep = after & (share < 0.05) & (share > 5e-4)
    if keep.sum() < 4:
        raise MeasureError("too few points in the settling tail")
    slope, intercept = np.polyfit(time[keep] - start, np.log(share[keep]), 1)
    if slope >= 0:
        raise MeasureError("the output does not approach its final value")
    tau = -1 / slope
    return {"dead": max(0.0, intercept * tau), "tau": tau}
