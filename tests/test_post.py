"""Known answers for the bench measures."""

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def step_rows(amplitude, peak_share, start=1e-6, stop=3e-6, points=3001):
    """A step at start that peaks at (1 + peak_share) of its amplitude 50 ns later and settles by 300 ns."""
    rows = []
    for index in range(points):
        t = stop * index / (points - 1)
        if t < start:
            value = 0.0
        elif t < start + 50e-9:
            value = amplitude * (1 + peak_share) * (t - start) / 50e-9
        elif t < start + 300e-9:
            value = amplitude * (1 + peak_share * (start + 300e-9 - t) / 250e-9)
        else:
            value = amplitude
        stimulus = 1e-6 if t >= start else 0.0
        rows.append((t, value, stimulus, 100e3))
    return rows


# Table reading

def test_missing_file_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_table(tmp_path / "none.txt", ["time"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("time v(vod)\n0 0\n1e-9 0\n2e-9 abc\n3e-9 1\n")
    with pytest.raises(post.MeasureError):
        post.read_table(path, ["time", "v(vod)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "step.txt"
    write_table(path, ["time", "v(vod)"], [(t * 1e-9, 0.0) for t in range(5)])
    with pytest.raises(post.MeasureError):
        post.read_table(path, ["time", "v(step_copy)"])


# Step and settling

@pytest.mark.parametrize("amplitude", [0.1, -0.1])
def test_overshoot_of_a_known_step(tmp_path, amplitude):
    write_table(tmp_path / "step.txt", ["time", "v(vod)", "v(step_copy)", "v(rf_copy)"], step_rows(amplitude, 0.04))
    figures = post.step(tmp_path)
    assert figures["gain_ratio"] == pytest.approx(amplitude / 1e-6 / 100e3, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(4.0, abs=0.05)
    assert figures["settled_mv"] == pytest.approx(amplitude * 1e3, rel=1e-3)
    assert figures["gain_kohm"] == pytest.approx(amplitude / 1e-6 / 1e3, rel=1e-3)


def test_step_with_no_overshoot_reads_zero(tmp_path):
    write_table(tmp_path / "step.txt", ["time", "v(vod)", "v(step_copy)", "v(rf_copy)"], step_rows(0.1, 0.0))
    assert post.step(tmp_path)["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_settling_of_an_exponential():
    time = [index * 1e-9 for index in range(5001)]
    signal = [0.0 if t < 1e-6 else math.exp(-(t - 1e-6) / 100e-9) for t in time]
    assert post.settling_time(time, signal, 1e-6, 0.0, 1e-3) == pytest.approx(100e-9 * math.log(1000), rel=0.01)


def test_settling_from_below():
    time = [index * 1e-9 for index in range(5001)]
    signal = [0.2 - 0.2 * math.exp(-t / 200e-9) for t in time]
    assert post.settling_time(time, signal, 0.0, 0.2, 1e-3) == pytest.approx(200e-9 * math.log(200), rel=0.01)


def test_unsettled_output_fails():
    time = [index * 1e-9 for index in range(100)]
    with pytest.raises(post.MeasureError):
        post.settling_time(time, [t * 1e6 for t in time], 0.0, 0.0, 1e-3)


def wake_rows(tau_p, tau_n):
    rows = []
    for index in range(5001):
        t = index * 1e-9
        pd = 1.8 if t < 1e-6 else 0.0
        outp = 1.8 if t < 1e-6 else 1.05 + 0.75 * math.exp(-(t - 1e-6) / tau_p)
        outn = 1.8 if t < 1e-6 else 0.85 + 0.95 * math.exp(-(t - 1e-6) / tau_n)
        rows.append((t, outp, outn, pd))
    return rows


@pytest.mark.parametrize("tau_p, tau_n", [(50e-9, 100e-9), (100e-9, 50e-9)])
def test_wake_takes_the_slower_output(tmp_path, tau_p, tau_n):
    write_table(tmp_path / "wake.txt", ["time", "v(outp)", "v(outn)", "v(pd_copy)"], wake_rows(tau_p, tau_n))
    figures = post.wake(tmp_path)
    slower = 100e-9 * math.log(0.95 / 1e-3) if tau_n > tau_p else 100e-9 * math.log(0.75 / 1e-3)
    assert figures["t_wake_us"] == pytest.approx(slower * 1e6, rel=0.01)
    assert figures["vod_settled_mv"] == pytest.approx(200, abs=0.1)


def test_overload_recovery(tmp_path):
    rows = []
    for index in range(8001):
        t = index * 1e-9
        photo = 10e-6 if 1e-6 <= t < 3e-6 else 0.0
        vod = 0.002 + (0.5 if 1e-6 <= t < 3e-6 else 0.5 * math.exp(-(t - 3e-6) / 300e-9) if t >= 3e-6 else 0.0)
        rows.append((t, vod, photo))
    write_table(tmp_path / "overload.txt", ["time", "v(vod)", "v(photo_copy)"], rows)
    assert post.overload(tmp_path)["t_recover_us"] == pytest.approx(0.3 * math.log(500), rel=0.01)


# Frequency domain

def two_pole(freq, gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in freq]


def brute_margin(function):
    """Phase margin from a fine search of a loop gain given as a function of frequency."""
    freq = [10 ** (3 + index * 1e-5) for index in range(700001)]
    crossing = next(f for f in freq if abs(function(f)) < 1)
    return 180 + math.degrees(cmath.phase(function(crossing)))


def test_phase_margin_of_two_poles():
    freq = [10 ** (3 + index / 50) for index in range(351)]
    gain = two_pole(freq, 1000, 1e6, 500e6)
    expected = brute_margin(lambda f: 1000 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 500e6)))
    assert post.phase_margin(freq, gain) == pytest.approx(expected, abs=0.2)
    assert 30 < expected < 70


def test_phase_margin_of_an_inverted_loop_fails():
    freq = [10 ** (3 + index / 50) for index in range(351)]
    with pytest.raises(post.MeasureError):
        post.phase_margin(freq, [-value for value in two_pole(freq, 1000, 1e6, 500e6)])


def two_crossings(first_phase, second_phase):
    """|T| falls through 1 near 3 MHz, rises again, and falls through 1 near 50 MHz."""
    freq = [10 ** (5 + index / 200) for index in range(801)]
    points = [(1e5, 10.0), (1e7, 0.3), (2e7, 3.0), (1e8, 0.1), (1e9, 0.01)]
    gain = []
    for f in freq:
        for (f0, m0), (f1, m1) in zip(points, points[1:]):
            if f0 <= f <= f1:
                share = math.log(f / f0) / math.log(f1 / f0)
                magnitude = math.exp(math.log(m0) + share * math.log(m1 / m0))
                break
        phase = 0 if f < 1e6 else first_phase if f < 1.5e7 else second_phase
        gain.append(magnitude * cmath.exp(1j * math.radians(phase)))
    return freq, gain


@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)])
def test_phase_margin_takes_the_worst_crossing(first, second):
    freq, gain = two_crossings(first, second)
    assert len(post.unity_crossings(freq, gain)) == 2
    assert post.phase_margin(freq, gain) == pytest.approx(30, abs=0.01)


def test_bandwidth_of_one_pole():
    freq = [10 ** (4 + index / 100) for index in range(501)]
    assert post.bandwidth(freq, [20e3 / (1 + 1j * f / 50e6) for f in freq]) == pytest.approx(50e6, rel=0.005)


def test_tian_probe_recovers_a_known_loop(tmp_path):
    deck = ROOT / "tests/cases/tian_known.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    for mode, gain in (("dm", 1000), ("cm", 300)):
        freq, b, d = post.loop_readings(tmp_path, f"{mode}_voltage", mode)
        _, a, c = post.loop_readings(tmp_path, f"{mode}_current", mode)
        measured = [post.tian_loop_gain(*values) for values in zip(a, b, c, d)]

        def known(f, gain=gain):
            load = 1e3 / (1 + 2j * math.pi * f * 1e3 * 1e-12)
            return gain / (1 + 1j * f / 1e6) * load / (load + 100)

        for f, value in zip(freq, measured):
            assert abs(value - known(f)) <= 1e-3 * abs(known(f)), (mode, f)
        assert post.phase_margin(freq, measured) == pytest.approx(brute_margin(known), abs=0.3)


def test_amplifier_gain_of_a_known_loop(tmp_path):
    """In the known loop the amplifier's input is the loaded node, its gain -1000 H(s), its output 100 Ohm."""
    deck = ROOT / "tests/cases/tian_known.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    runs = []
    for run in ("dm_voltage", "dm_current"):
        freq, current, node = post.loop_readings(tmp_path, run, "dm")
        table = post.read_table(tmp_path / f"loop_{run}.txt", ["v(drvp_l)", "v(drvn_l)"])
        output = [(p - n) / 2 for p, n in zip(table["v(drvp_l)"], table["v(drvn_l)"])]
        runs.append(list(zip(output, node, current, node)))
    loaded = post.amplifier_gain(*runs)
    for f, value in zip(freq, loaded):
        load = 1e3 / (1 + 2j * math.pi * f * 1e3 * 1e-12)
        known = -1000 / (1 + 1j * f / 1e6) * load / (load + 100)
        assert abs(value - known) <= 1e-3 * abs(known), f


def one_pole_with_zero(f, zero=200e6):
    """1 GHz gain-bandwidth, 1 MHz pole, and a zero that flattens the gain near 5."""
    return 1000 * (1 + 1j * f / zero) / (1 + 1j * f / 1e6)


def test_gain_bandwidth_on_the_slope():
    freq = [10 ** (4 + index / 40) for index in range(241)]
    gain = [one_pole_with_zero(f) for f in freq]
    assert post.gain_bandwidth(freq, gain) / 1e6 == pytest.approx(1000, rel=0.01)
    half = [g / 2 for g in gain]
    assert post.gain_bandwidth(freq, half) / 1e6 == pytest.approx(500, rel=0.01)


def test_gain_bandwidth_needs_the_band():
    freq = [10 ** (4 + index / 40) for index in range(80)]
    with pytest.raises(post.MeasureError):
        post.gain_bandwidth(freq, [one_pole_with_zero(f) for f in freq])


def known_loop_gain(f, gain):
    """The loop gain of tests/cases/tian_known.sp: an amplifier of the given gain, 100 Ohm out, 1k || 1 pF load."""
    load = 1e3 / (1 + 2j * math.pi * f * 1e3 * 1e-12)
    return gain / (1 + 1j * f / 1e6) * load / (load + 100)


def write_closed_loop(folder, bandwidth=50e6, name="v(vod_l)"):
    freq = [10 ** (4 + index / 40) for index in range(241)]
    rows = [(f, (20e3 / (1 + 1j * f / bandwidth)).real, (20e3 / (1 + 1j * f / bandwidth)).imag) for f in freq]
    write_table(folder / "loop_closed.txt", ["frequency", name, name], rows)


def test_loop_figures_of_a_known_loop(tmp_path):
    deck = ROOT / "tests/cases/tian_known.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    write_closed_loop(tmp_path)
    figures = post.loop(tmp_path)

    assert figures["pm_diff_deg"] == pytest.approx(brute_margin(lambda f: known_loop_gain(f, 1000)), abs=0.3)
    assert figures["pm_cm_deg"] == pytest.approx(brute_margin(lambda f: known_loop_gain(f, 300)), abs=0.3)
    assert figures["pm_cm_deg"] - figures["pm_diff_deg"] > 5

    # the loaded gain of the differential amplifier on its slope: about 0.9 GHz
    freq, _, _ = post.loop_readings(tmp_path, "dm_voltage", "dm")
    slope = [abs(known_loop_gain(f, 1000)) * f for f in freq if 10e6 <= f <= 50e6]
    assert figures["gbw_mhz"] == pytest.approx(min(slope) / 1e6, rel=1e-3)
    assert 850 < figures["gbw_mhz"] < 950
    assert figures["bw_mhz"] == pytest.approx(50, rel=0.005)
    assert figures["gbw_ratio"] == pytest.approx(figures["gbw_mhz"] / 50, rel=0.005)


def test_loop_without_its_closed_loop_fails(tmp_path):
    deck = ROOT / "tests/cases/tian_known.sp"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    write_closed_loop(tmp_path, name="v(vod)")
    with pytest.raises(post.MeasureError):
        post.loop(tmp_path)


def test_spreads_of_resistive_pieces(tmp_path):
    lines = ["avdd = 1.8", "xcore.avdd__label0xn1 = 1.7990", "xcore.avdd__label0xn2 = 1.7960",
             "xcore.avss__label1xn1 = 0.0021", "xcore.avss__label1xn7 = 0.0001", "xcore.o1p = 1.1"]
    (tmp_path / "node_voltages.txt").write_text("\n".join(lines) + "\n")
    found = post.spreads(post.node_voltages(tmp_path / "node_voltages.txt"), "xcore", ["avdd", "avss"])
    assert found["avdd"] == pytest.approx(3.0e-3)
    assert found["avss"] == pytest.approx(2.0e-3)


def test_pin_drops_of_resistive_pieces(tmp_path):
    lines = ["avdd = 1.8", "avss = 0", "xcore.avdd__label0xn1 = 1.7990", "xcore.avdd__label0xn2 = 1.7960",
             "xcore.avss__label1xn1 = 0.0021", "xcore.avss__label1xn7 = 0.0001"]
    (tmp_path / "node_voltages.txt").write_text("\n".join(lines) + "\n")
    found = post.pin_drops(post.node_voltages(tmp_path / "node_voltages.txt"), "xcore", ["avdd", "avss"])
    assert found["avdd"] == pytest.approx(4.0e-3)
    assert found["avss"] == pytest.approx(2.1e-3)
    (tmp_path / "node_voltages.txt").write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(post.MeasureError, match="pin avss"):
        post.pin_drops(post.node_voltages(tmp_path / "node_voltages.txt"), "xcore", ["avdd", "avss"])


def test_a_net_without_pieces_fails(tmp_path):
    (tmp_path / "node_voltages.txt").write_text("xcore.avdd__label0xn1 = 1.7990\n")
    with pytest.raises(post.MeasureError, match="avss"):
        post.spreads(post.node_voltages(tmp_path / "node_voltages.txt"), "xcore", ["avdd", "avss"])


@pytest.mark.parametrize("text", ["", "xcore.avdd__1 1.799\n", "xcore.avdd__1 = nan\n", "xcore.avdd__1 = high\n"])
def test_garbled_node_voltages_fail(tmp_path, text):
    (tmp_path / "node_voltages.txt").write_text(text)
    with pytest.raises(post.MeasureError):
        post.node_voltages(tmp_path / "node_voltages.txt")


def test_missing_node_voltages_fail(tmp_path):
    with pytest.raises(post.MeasureError):
        post.rc(tmp_path)

# Noise

def sweep(points_per_decade=40, start=1e3, stop=100e6):
    """Frequencies of a dec sweep, which ends at its last whole point below stop."""
    count = int(math.floor(points_per_decade * math.log10(stop / start) + 1e-9))
    return [start * 10 ** (index / points_per_decade) for index in range(count + 1)]


def write_noise(path, freq, output, gain):
    write_table(path / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"],
                [(f, out, out / g) for f, out, g in zip(freq, output, gain)])


def test_flat_density_integrates_to_50_mhz():
    freq = sweep()
    power = post.band_power(freq, [1e-7] * len(freq))
    assert power == pytest.approx(1e-14 * (50e6 - 1e3), rel=1e-6)


def test_one_pole_density():
    freq = sweep()
    pole = 20e6
    density = [1e-7 / math.sqrt(1 + (f / pole) ** 2) for f in freq]
    exact = 1e-14 * pole * (math.atan(50e6 / pole) - math.atan(1e3 / pole))
    # the top 2.7 MHz of the band hold 1.6% of this integral
    assert post.band_power(freq, density) == pytest.approx(exact, rel=1e-3)


def test_flicker_density():
    freq = sweep()
    density = [math.sqrt(1e-10 / f) for f in freq]
    assert post.band_power(freq, density) == pytest.approx(1e-10 * math.log(50e6 / 1e3), rel=1e-9)


def test_sweep_short_of_50_mhz_fails():
    freq = sweep(stop=50e6)
    assert freq[-1] == pytest.approx(47.315e6, rel=1e-4)
    with pytest.raises(post.MeasureError):
        post.band_power(freq, [1e-7] * len(freq))


def test_sweep_from_above_1_khz_fails():
    freq = sweep(start=2e3)
    with pytest.raises(post.MeasureError):
        post.band_power(freq, [1e-7] * len(freq))


def test_input_referred_noise_over_midband(tmp_path):
    """A gain that rises as a power law, read at 100 kHz between the sweep's points."""
    freq = sweep(points_per_decade=37, start=900)
    assert not any(abs(f - 100e3) < 1 for f in freq)
    gain = [20e3 * (f / 100e3) ** 0.1 for f in freq]
    write_noise(tmp_path, freq, [2e-7] * len(freq), gain)
    figures = post.noise(tmp_path)
    assert figures["zmid_kohm"] == pytest.approx(20, rel=1e-6)
    assert figures["in_rms_na"] == pytest.approx(2e-7 * math.sqrt(50e6 - 1e3) / 20e3 * 1e9, rel=1e-6)


def test_noise_file_short_of_50_mhz_fails(tmp_path):
    freq = sweep(stop=50e6)
    write_noise(tmp_path, freq, [2e-7] * len(freq), [20e3] * len(freq))
    with pytest.raises(post.MeasureError):
        post.noise(tmp_path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        post.noise(tmp_path)


def test_garbled_noise_file_fails(tmp_path):
    freq = sweep()
    write_noise(tmp_path, freq, [2e-7] * len(freq), [20e3] * len(freq))
    lines = (tmp_path / "noise.txt").read_text().split("\n")
    lines[50] = lines[50].replace("e-", "x-", 1)
    (tmp_path / "noise.txt").write_text("\n".join(lines))
    with pytest.raises(post.MeasureError):
        post.noise(tmp_path)


def test_noise_file_without_input_density_fails(tmp_path):
    freq = sweep()
    write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [(f, 2e-7) for f in freq])
    with pytest.raises(post.MeasureError):
        post.noise(tmp_path)


def test_zero_density_fails(tmp_path):
    freq = sweep()
    write_noise(tmp_path, freq, [0.0] * len(freq), [20e3] * len(freq))
    with pytest.raises((post.MeasureError, ZeroDivisionError)):
        post.noise(tmp_path)


# Ideal code of the channel bench

def ideal_code_search(tmp_path, offset, step, found, bend=0.0):
    """Runs the channel deck's own search on a linear DAC and returns what it prints."""
    deck = (ROOT / "benches/channel.sp").read_text()
    start, stop = deck.index("* ideal code from operating points"), deck.index("* pulse at the found code")
    case = (ROOT / "tests/cases/ideal_code.sp").read_text()
    assert case.count("* search\n") == 1
    case = case.replace(".param offset=5m step=1m bend=0 found=16",
                        f".param offset={offset!r} step={step!r} bend={bend!r} found={found}")
    (tmp_path / "ideal_code.sp").write_text(case.replace("* search\n", deck[start:stop]))
    done = subprocess.run(["ngspice", "-b", "ideal_code.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in ("ideal_code", "code_error", "vod_trimmed_mv", "code_step_mv", "trimmed_share"):
            figures[name.strip()] = float(value)
    return figures, done.stdout.count("No. of Data Rows : 1\n")


@pytest.mark.parametrize("found, ideal", [(16, 20), (24, 20), (0, 21), (31, 3), (12, 12)])
def test_ideal_code_from_either_side(tmp_path, found, ideal):
    figures, operating_points = ideal_code_search(tmp_path, offset=(ideal + 0.3) * 1e-3, step=1e-3, found=found)
    assert figures["ideal_code"] == ideal
    assert figures["code_error"] == abs(found - ideal)
    assert figures["vod_trimmed_mv"] == pytest.approx(abs(ideal + 0.3 - found), abs=1e-4)
    assert figures["code_step_mv"] == pytest.approx(1.0, rel=1e-4)
    assert figures["trimmed_share"] == pytest.approx(abs(ideal + 0.3 - found), abs=1e-4)
    assert operating_points <= 10


@pytest.mark.parametrize("step, found, share", [(1e-3, 12, 0.3), (2e-3, 6, 0.15), (1e-3, 13, 0.7), (0.5e-3, 24, 0.6)])
def test_trimmed_share_of_the_local_step(tmp_path, step, found, share):
    figures, _ = ideal_code_search(tmp_path, offset=12.3e-3, step=step, found=found)
    assert figures["code_step_mv"] == pytest.approx(step * 1e3, rel=1e-4)
    assert figures["trimmed_share"] == pytest.approx(share, abs=1e-4)


def test_no_trimmed_share_when_vod_rises_with_code(tmp_path):
    figures, _ = ideal_code_search(tmp_path, offset=-12.3e-3, step=-1e-3, found=12)
    assert "trimmed_share" not in figures


def test_ideal_code_just_below_half_a_step(tmp_path):
    figures, _ = ideal_code_search(tmp_path, offset=9.6e-3, step=1e-3, found=9)
    assert figures["ideal_code"] == 10
    assert figures["code_error"] == 1


@pytest.mark.parametrize("found, offset, ideal", [(28, 40e-3, 31), (3, -5e-3, 0), (31, 45e-3, 31), (0, -2e-3, 0)])
def test_ideal_code_beyond_the_range_stops_at_its_end(tmp_path, found, offset, ideal):
    figures, _ = ideal_code_search(tmp_path, offset=offset, step=1e-3, found=found)
    assert figures["ideal_code"] == ideal
    assert figures["code_error"] == abs(found - ideal)


def test_ideal_code_with_an_uneven_step(tmp_path):
    """The step grows from 0.6 to 1.8 mV across the codes, so the first jump overshoots."""
    step, bend = 0.6e-3, 0.02e-3
    offset = step * 25.4 + bend * 25.4 ** 2
    figures, _ = ideal_code_search(tmp_path, offset=offset, step=step, bend=bend, found=0)
    vod = [offset - step * code - bend * code ** 2 for code in range(32)]
    assert figures["ideal_code"] == min(range(32), key=lambda code: abs(vod[code]))
    assert figures["code_error"] == figures["ideal_code"]
    assert figures["code_step_mv"] == pytest.approx((vod[0] - vod[1]) * 1e3, rel=1e-4)
