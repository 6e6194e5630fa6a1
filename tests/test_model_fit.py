"""Known answers for the model bench's fits."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402
from post import MeasureError  # noqa: E402


def uneven_time(stop, points=900):
    """Transient-like time points, dense around the edge at 20 ns."""
    coarse = np.linspace(0, stop, points)
    fine = np.linspace(18e-9, 40e-9, 200)
    return np.unique(np.concatenate([coarse, fine]))


# Step fit

@pytest.mark.parametrize("fn, zeta, fp", [(57e6, 0.78, 300e6), (12e6, 1.3, 40e6), (30e6, 0.5, 3e9)])
def test_step_fit_finds_known_section(fn, zeta, fp):
    time = uneven_time(0.6e-6 * 57e6 / fn)
    amplitude = 5e-6
    vod = 0.3 + 20e3 * amplitude * model_fit.ramp_response(time, 20e-9, 2e-9, fn, zeta, fp)
    fit = model_fit.fit_step(time, vod, 20e-9, 2e-9, amplitude)
    assert fit["gain"] == pytest.approx(20e3, rel=1e-3)
    assert model_fit.f3db(fit["fn"], fit["zeta"], fit["fp"]) == pytest.approx(model_fit.f3db(fn, zeta, fp), rel=0.01)
    assert fit["rms_error"] < 1e-3


def test_step_fit_tells_twice_the_bandwidth():
    time = uneven_time(0.4e-6)
    slow = model_fit.ramp_response(time, 20e-9, 2e-9, 30e6, 0.8, 1e9)
    fast = model_fit.ramp_response(time, 20e-9, 2e-9, 60e6, 0.8, 1e9)
    fits = [model_fit.fit_step(time, 1e-3 * v, 20e-9, 2e-9, 1e-7) for v in (slow, fast)]
    ratio = model_fit.f3db(fits[1]["fn"], fits[1]["zeta"], fits[1]["fp"]) / model_fit.f3db(fits[0]["fn"], fits[0]["zeta"], fits[0]["fp"])
    assert ratio == pytest.approx(2, rel=0.02)


def test_step_fit_keeps_the_sign_of_the_gain():
    time = uneven_time(0.4e-6)
    vod = -2e4 * 1e-6 * model_fit.ramp_response(time, 20e-9, 2e-9, 50e6, 0.8, 1e9)
    with pytest.raises(MeasureError):
        model_fit.fit_step(time, vod, 20e-9, 2e-9, 1e-6)


def test_step_fit_refuses_flat_short_or_misplaced_records():
    time = uneven_time(0.4e-6)
    with pytest.raises(MeasureError):
        model_fit.fit_step(time, np.zeros_like(time), 20e-9, 2e-9, 1e-6)
    with pytest.raises(MeasureError):
        model_fit.fit_step(time[:10], np.ones(10), 20e-9, 2e-9, 1e-6)
    with pytest.raises(MeasureError):
        model_fit.fit_step(time, np.ones_like(time), 1e-6, 2e-9, 1e-6)
    with pytest.raises(MeasureError):
        model_fit.fit_step(time, np.full_like(time, np.nan), 20e-9, 2e-9, 1e-6)


def test_butterworth_falls_3_db_at_its_natural_frequency():
    assert model_fit.f3db(50e6, 1 / math.sqrt(2), 1e13) == pytest.approx(50e6, rel=1e-3)


def test_third_pole_lowers_the_bandwidth():
    assert model_fit.f3db(50e6, 1 / math.sqrt(2), 100e6) < 0.95 * model_fit.f3db(50e6, 1 / math.sqrt(2), 1e13)


# Noise fit

def noise_spectra(white, corner, slope, fn=20e6):
    freq = np.geomspace(1e3, 63.1e6, 49)
    gain = 1e5 * np.abs(model_fit.transfer(freq, fn, 0.8, 1e9))
    inoise = model_fit.noise_density(freq, white, corner, slope)
    return freq, inoise, inoise * gain


def test_noise_fit_finds_known_parts():
    freq, inoise, onoise = noise_spectra(1e-24, 5e4, 3e-21)
    fit = model_fit.fit_noise(freq, inoise, onoise, 5e6)
    assert fit["white"] == pytest.approx(1e-24, rel=0.02)
    assert fit["corner"] == pytest.approx(5e4, rel=0.05)
    assert fit["slope"] == pytest.approx(3e-21, rel=0.05)


def test_noise_fit_sets_the_slope_by_the_integral():
    freq, inoise, onoise = noise_spectra(1e-24, 0, 0)
    gain = onoise / inoise
    onoise = onoise * np.where(freq > 5e6, 2.0, 1.0)
    fit = model_fit.fit_noise(freq, onoise / gain, onoise, 1e6)
    assert fit["slope"] > 0
    fitted = gain * model_fit.noise_density(freq, fit["white"], fit["corner"], fit["slope"])
    assert model_fit.integrated(freq, fitted) == pytest.approx(model_fit.integrated(freq, onoise), rel=1e-3)


def test_noise_fit_refuses_missing_or_zero_densities():
    freq, inoise, onoise = noise_spectra(1e-24, 5e4, 0)
    with pytest.raises(MeasureError):
        model_fit.fit_noise(freq[:3], inoise[:3], onoise[:3], 5e6)
    with pytest.raises(MeasureError):
        model_fit.fit_noise(freq, np.zeros_like(inoise), onoise, 5e6)
    with pytest.raises(MeasureError):
        model_fit.fit_noise(freq, inoise, onoise, 1e3)


def test_integrated_white_noise():
    freq = np.geomspace(1e3, 50e6, 48)
    assert model_fit.integrated(freq, np.full_like(freq, 2e-12)) == pytest.approx(2e-12 * math.sqrt(50e6 - 1e3), rel=3e-3)
    assert model_fit.integrated(freq, np.full_like(freq, 4e-12)) == pytest.approx(4e-12 * math.sqrt(50e6 - 1e3), rel=3e-3)


def test_integrated_band_edges_fall_between_points():
    freq = np.geomspace(1e3, 63.1e6, 49)
    assert model_fit.integrated(freq, np.full_like(freq, 2e-12)) == pytest.approx(2e-12 * math.sqrt(50e6 - 1e3), rel=3e-3)
    with pytest.raises(MeasureError):
        model_fit.integrated(freq[:-5], np.full(44, 2e-12))
    with pytest.raises(MeasureError):
        model_fit.integrated(freq, np.zeros_like(freq))


def test_integrated_one_over_f():
    """S = 1e-24 * 1e4 / f integrates to 1e-20 ln(1000) from 1 kHz to 1 MHz."""
    freq = np.geomspace(1e3, 1e6, 31)
    density = np.sqrt(1e-24 * 1e4 / freq)
    assert model_fit.integrated(freq, density, high=1e6) == pytest.approx(math.sqrt(1e-20 * math.log(1000)), rel=3e-3)


def test_record_noise_of_known_density():
    step, density = 0.5e-9, 3e-9
    samples = np.random.default_rng(5).normal(0, density / math.sqrt(2 * step), 200000)
    expected = density * math.sqrt(50e6)
    assert model_fit.record_noise(samples, step) == pytest.approx(expected, rel=0.03)
    assert model_fit.record_noise(2 * samples, step) == pytest.approx(2 * expected, rel=0.03)


def test_record_noise_refuses_flat_or_short_records():
    with pytest.raises(MeasureError):
        model_fit.record_noise(np.zeros(5000), 0.5e-9)
    with pytest.raises(MeasureError):
        model_fit.record_noise(np.ones(10), 0.5e-9)


# Offset line and wake-up

def test_line_of_known_step():
    offset, slope = model_fit.fit_line([0, 8, 16, 31], [0.02 - 1.1e-3 * c for c in (0, 8, 16, 31)])
    assert offset == pytest.approx(0.02)
    assert slope == pytest.approx(-1.1e-3)
    with pytest.raises(MeasureError):
        model_fit.fit_line([16, 16], [0.0, 0.1])


def wake_record(dead, tau, final=1.0, rail=1.8, ring=0.0):
    time = np.arange(0, 1e-6, 1e-9)
    after = np.maximum(time - 300e-9 - dead, 0)
    level = final + (rail - final) * np.exp(-after / tau)
    level -= ring * np.exp(-after / tau) * np.sin(2 * np.pi * after / 30e-9)
    return time, level


@pytest.mark.parametrize("dead, tau", [(50e-9, 20e-9), (20e-9, 40e-9)])
def test_wake_fit_finds_dead_time_and_constant(dead, tau):
    time, level = wake_record(dead, tau)
    fit = model_fit.fit_wake(time, level, 300e-9, 1.0, 1.8)
    assert fit["dead"] == pytest.approx(dead, rel=0.02)
    assert fit["tau"] == pytest.approx(tau, rel=0.02)


def test_wake_fit_refuses_an_output_that_never_leaves_the_rail():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        model_fit.fit_wake(time, np.full_like(time, 1.8), 300e-9, 1.0, 1.8)
    with pytest.raises(MeasureError):
        model_fit.fit_wake(time, np.full_like(time, 1.8), 300e-9, 1.8, 1.8)


def test_wake_time_takes_the_later_output():
    time, early = wake_record(20e-9, 20e-9)
    _, late = wake_record(60e-9, 20e-9)
    first = model.wake_time(time, early, late, 300e-9)
    second = model.wake_time(time, late, early, 300e-9)
    assert first == second
    assert first == pytest.approx(60e-9 + 20e-9 * math.log(0.8 / 1e-3), rel=0.02)


# Operating points that the blocks deck echoes

def test_operating_points_read_and_garbled():
    log = "op code 0 1.5e-02\nsomething else\nop half -2.0e-03\n"
    assert model.operating_points(log) == {"code 0": 0.015, "half": -0.002}
    with pytest.raises(MeasureError):
        model.operating_points("op code 0 nan-ish\n")


def test_log_check_stops_on_errors_and_transient_operating_points():
    model.check_log("blocks.log", "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 161\n")
    with pytest.raises(MeasureError):
        model.check_log("blocks.log", "Error: no such vector onoise_spectrum\n")
    with pytest.raises(MeasureError):
        model.check_log("blocks.log", "Warning: source stepping failed\nNote: Transient op started\n")


def test_blocks_deck_runs_noise_last_on_the_sparse_solver():
    lines = model.blocks_deck("header.spice", "cells.spice", 1.8).splitlines()
    sparse = lines.index("option sparse")
    noises = [number for number, line in enumerate(lines) if line.startswith("noise ")]
    others = [number for number, line in enumerate(lines) if line.split()[:1] in (["tran"], ["ac"], ["op"])]
    assert len(noises) == 6 and min(noises) > sparse > max(others)
    assert all(lines[number + 1] == "setplot previous" for number in noises)
    assert any(line.endswith("/benches/macro.inc") for line in lines)
    assert ".nodeset v(xdut.vocm)=1.0" in (model.ROOT / "benches/macro.inc").read_text().splitlines()


# Share of the half-LSB cell

@pytest.mark.parametrize("step, shift, share", [(1e-3, 0.5e-3, 0.5), (2e-3, 0.5e-3, 0.25), (0.8e-3, 0.4e-3, 0.5)])
def test_half_share_of_a_known_dac(step, shift, share):
    points = dac(step)
    points["half"] = points["code 0"] + shift
    assert model.half_share(points) == pytest.approx(share)


def test_half_share_of_a_cell_on_the_wrong_side_is_negative():
    points = dac(1e-3)
    points["half"] = points["code 0"] - 0.5e-3
    assert model.half_share(points) == pytest.approx(-0.5)


def test_half_share_needs_its_operating_points():
    points = dac(1e-3)
    with pytest.raises(MeasureError):
        model.half_share(points)
    points["half"] = points["code 0"] + 0.5e-3
    del points["code 24"]
    with pytest.raises(MeasureError):
        model.half_share(points)


def test_half_share_refuses_a_dac_that_does_not_step():
    points = dac(0.0)
    points["half"] = points["code 0"] + 0.5e-3
    with pytest.raises(MeasureError):
        model.half_share(points)


def test_half_share_reads_the_mean_step_not_the_first():
    """Code 0 sits 0.3 mV low, so its step to code 1 is 0.7 mV while the mean stays near 1 mV."""
    points = dac(1e-3)
    points["code 0"] -= 0.3e-3
    points["half"] = points["code 0"] + 0.5e-3
    mean = -np.polyfit(model.CODES, [points[f"code {code}"] for code in model.CODES], 1)[0]
    assert 0.95e-3 < mean < 1.0e-3
    assert model.half_share(points) == pytest.approx(0.5e-3 / mean, rel=1e-9)
    assert abs(model.half_share(points) - 0.5 / 0.7) > 0.15


def test_blocks_deck_reads_the_codes_and_the_half_cell():
    lines = model.blocks_deck("header.spice", "cells.spice", 1.8).splitlines()
    for name in [f"code {code}" for code in model.CODES] + ["half"]:
        assert f'echo "op {name} $&vod_now"' in lines


# Trim step and the model's sweep

def dac(step, carry=0.0, offset=0.016):
    return {f"code {code}": offset - step * code - carry * (code >= 16) for code in range(32)}


@pytest.mark.parametrize("step", [1e-3, 2e-3])
def test_trim_step_of_a_linear_dac(step):
    assert model.trim_step(dac(step)) == pytest.approx(step)
    assert model.trim_step(dac(-step)) == pytest.approx(-step)


def test_trim_step_is_the_mean_not_the_carry():
    """A carry 0.2 mV large: the least-squares slope over codes 0, 8, 15, 16, 24 and 31."""
    codes = np.array(model.CODES, dtype=float)
    carried = (codes >= 16).astype(float)
    expected = 1e-3 + 0.2e-3 * np.sum((codes - codes.mean()) * carried) / np.sum((codes - codes.mean()) ** 2)
    vod = dac(1e-3, carry=0.2e-3)
    assert model.trim_step(vod) == pytest.approx(expected, rel=1e-9)
    assert vod["code 15"] - vod["code 16"] == pytest.approx(1.2e-3)
    assert model.trim_step(vod) < 1.1e-3


def test_trim_step_needs_every_code():
    vod = dac(1e-3)
    del vod["code 24"]
    with pytest.raises(MeasureError):
        model.trim_step(vod)


@pytest.mark.parametrize("bandwidth", [4e6, 50e6])
def test_sweep_brackets_the_bandwidth_above_a_flat_reference(bandwidth):
    freqs = model.sweep_frequencies(bandwidth)
    assert freqs[0] == pytest.approx(max(100e3, bandwidth / 40))
    assert len(freqs) == 18
    assert freqs[1] == pytest.approx(0.6 * bandwidth) and freqs[-1] == pytest.approx(1.8 * bandwidth)
    assert np.all(np.diff(freqs) > 0)
    droop = abs(model_fit.transfer(freqs[0], bandwidth, 1 / math.sqrt(2), 1e13))
    assert droop == pytest.approx(1, abs=2e-4)
