"""The model bench's change between its fit and the committed parameter file."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from post import MeasureError  # noqa: E402

BUTTERWORTH = ROOT / "tests/cases/model/butterworth.params"


def parameters(**changes):
    found = model.read_parameters(BUTTERWORTH)
    found.update(changes)
    return found


def write(path, values):
    path.write_text("# header line\n\n" + "".join(f"{name} {value:.9e}\n" for name, value in values.items()))
    return path


# Reading a file

def test_equal_files_give_zero(tmp_path):
    first = model.read_parameters(write(tmp_path / "a.params", parameters()))
    second = model.read_parameters(BUTTERWORTH)
    assert model.parameter_change(first, second)[0] == 0


def test_file_with_one_parameter_off_by_10_percent(tmp_path):
    values = parameters()
    changed = model.read_parameters(write(tmp_path / "b.params", values | {"gain3": 1.1 * values["gain3"]}))
    original = model.read_parameters(BUTTERWORTH)
    assert model.parameter_change(changed, original) == (pytest.approx(10), "gain3")
    assert model.parameter_change(original, changed) == (pytest.approx(10), "gain3")


@pytest.mark.parametrize("text", ["gain0 2e4 5\n", "gain0 two\n", "gain0\n", "gain0 nan\n", "gain0 1\ngain0 2\n",
                                  "# only comments\n", ""])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.read_parameters(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "none.params")


@pytest.mark.parametrize("name", ["tau", "gain5", "offset"])
def test_missing_parameter_fails_in_both_orders(name):
    whole = parameters()
    short = {key: value for key, value in whole.items() if key != name}
    with pytest.raises(MeasureError):
        model.parameter_change(whole, short)
    with pytest.raises(MeasureError):
        model.parameter_change(short, whole)


# The measure

def test_the_larger_change_wins_in_both_orders():
    base = parameters()
    one = parameters(fn2=1.05 * base["fn2"], zeta4=1.10 * base["zeta4"])
    two = parameters(fn2=1.10 * base["fn2"], zeta4=1.05 * base["zeta4"])
    assert model.parameter_change(one, base) == (pytest.approx(10), "zeta4")
    assert model.parameter_change(base, one) == (pytest.approx(10), "zeta4")
    assert model.parameter_change(two, base) == (pytest.approx(10), "fn2")
    assert model.parameter_change(base, two) == (pytest.approx(10), "fn2")


def test_offset_and_half_are_read_in_codes():
    """A tenth of a 1 mV step is 10 %, whatever the offset's own size or sign."""
    base = parameters(offset=-0.05e-3, half=1e-6)
    assert model.parameter_change(parameters(offset=0.05e-3, half=1e-6), base) == (pytest.approx(10), "offset")
    assert model.parameter_change(base, parameters(offset=0.05e-3, half=1e-6)) == (pytest.approx(10), "offset")
    change, name = model.parameter_change(parameters(offset=-0.05e-3, half=2e-6), base)
    assert (change, name) == (pytest.approx(0.1), "half")


def test_dead_time_near_zero_is_read_against_the_time_constant():
    base = parameters(dead=0.0, tau=20e-9)
    assert model.parameter_change(parameters(dead=2e-9, tau=20e-9), base) == (pytest.approx(10), "dead")
    assert model.parameter_change(base, parameters(dead=2e-9, tau=20e-9)) == (pytest.approx(10), "dead")


def test_noise_parts_near_zero_have_floors():
    base = parameters(corner1=0.0)
    assert model.parameter_change(parameters(corner1=100.0), base) == (pytest.approx(10), "corner1")

    floor = 2e-12 / (2 * 3.141592653589793 * 50e6)
    base = parameters(slope2=0.0)
    assert model.parameter_change(parameters(slope2=0.2 * floor), base) == (pytest.approx(20), "slope2")
    assert model.parameter_change(base, parameters(slope2=0.2 * floor)) == (pytest.approx(20), "slope2")


def test_a_zero_gain_has_no_scale():
    with pytest.raises(MeasureError):
        model.parameter_change(parameters(gain0=0.0), parameters())
