"""The real-number model in Icarus against known parameters (tests/cases/model)."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402
import post  # noqa: E402

PARAMS = ROOT / "tests/cases/model/butterworth.params"
WHITE = 4.0e-24


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    sources = [ROOT / "model/caetia_model.sv", ROOT / "rtl/caetia_ctrl.sv", ROOT / "benches/model_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *map(str, sources)], check=True)

    def run(name, *plusargs, params=PARAMS):
        out = folder / f"{name}.txt"
        result = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+caetia_params={params}", f"+out={out}", *plusargs],
                                capture_output=True, text=True)
        return result, [line for line in out.read_text().splitlines() if not line.startswith("#")] if out.is_file() else []

    run.folder = folder
    return run


def test_noise_density_within_10_percent(simulator):
    """The white input noise of 2 pA/rtHz, read at the 20k output between 1 and 5 MHz."""
    result, lines = simulator("noise", "+mode=noise", "+range=0", "+samples=200000")
    assert result.returncode == 0, result.stdout
    samples = np.array([float(line) for line in lines])
    assert np.std(samples) > 0, "the model's noise is zero"
    window = np.hanning(len(samples))
    power = 2 * 0.5e-9 * np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2 / np.sum(window ** 2)
    freq = np.fft.rfftfreq(len(samples), 0.5e-9)
    band = (freq >= 1e6) & (freq <= 5e6)
    gain = 2e4 * np.abs(model_fit.transfer(freq[band], 5e7, 0.70710678, 5e11))
    density = np.mean(power[band] / gain ** 2)
    assert density == pytest.approx(WHITE, rel=0.10)


def test_noise_off_is_quiet(simulator):
    result, lines = simulator("quiet", "+mode=noise", "+range=0", "+samples=5000", "+caetia_quiet")
    assert result.returncode == 0
    assert np.std([float(line) for line in lines]) < 1e-9


def test_prewarped_bandwidth_and_gain(simulator, tmp_path):
    freqs = np.concatenate([[100e3], np.geomspace(20e6, 120e6, 25)])
    path = tmp_path / "freqs.txt"
    path.write_text("\n".join(f"{f:.6e}" for f in freqs) + "\n")
    for index, gain in ((0, 2e4), (5, 8e5)):
        result, lines = simulator(f"sweep_{index}", "+mode=sweep", f"+range={index}", f"+freqs={path}", "+caetia_quiet")
        assert result.returncode == 0, result.stdout
        rows = [list(map(float, line.split())) for line in lines]
        assert rows[0][1] == pytest.approx(gain, rel=1e-3)
        assert post.bandwidth([row[0] for row in rows], [row[1] for row in rows]) == pytest.approx(50e6, rel=0.01)


def test_trim_search_finds_the_nearest_code(simulator):
    """Offset 10.5 mV, 1 mV a code: code 10 leaves 0.5 mV and code 11 leaves -0.5 mV."""
    result, lines = simulator("trim", "+mode=trim", "+caetia_quiet")
    assert result.returncode == 0, result.stdout
    trim = {" ".join(line.split()[:-1]): float(line.split()[-1]) for line in lines}
    assert trim["code 0"] == pytest.approx(0.0105)
    assert trim["code 15"] - trim["code 16"] == pytest.approx(0.001)
    assert trim["done"] == 1
    assert trim["search"] in (10, 11)
    assert abs(trim["trimmed"]) <= 0.5e-3 + 1e-9


def test_wake_follows_dead_time_and_constant(simulator):
    result, lines = simulator("wake", "+mode=wake", "+caetia_quiet", "+avdd=1.8")
    assert result.returncode == 0, result.stdout
    table = np.array([list(map(float, line.split())) for line in lines])
    outp, outn = table[:, 1], table[:, 2]
    assert outp[0] == pytest.approx(1.8) and outn[0] == pytest.approx(1.8)
    swing = 1.8 - min(outp[-1], outn[-1])
    expected = 5e-8 + 2e-8 * math.log(swing / 1e-3)
    assert model.wake_time(table[:, 0], outp, outn, 0.0) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("text", ["gain0 2e4\nbogus 1\n", "gain0 two\n", "# no values at all\n"])
def test_garbled_parameters_stop_the_model(simulator, tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text(text)
    result, _ = simulator("bad", "+mode=trim", params=path)
    assert result.returncode != 0


def test_missing_parameter_file_stops_the_model(simulator, tmp_path):
    result, _ = simulator("missing", "+mode=trim", params=tmp_path / "none.params")
    assert result.returncode != 0
