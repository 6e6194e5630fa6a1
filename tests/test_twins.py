"""Tests of the twin-capacitance check on small known netlists."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import twins  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "twins"


def rows(name):
    return {row[0]: row for row in twins.compare(*twins.read(CASES / name))}


def test_known_sums():
    table = rows("balanced.spice")
    # inp: 10 fF to avss and 0.5 fF to outn
    assert table["inp"][1] == pytest.approx(10.5)
    assert table["inp"][3] == pytest.approx(10.5)
    assert table["outp"][1] == pytest.approx(100.5)
    assert table["inp-outn"][1] == pytest.approx(0.5)
    assert all(row[5] for row in table.values())
    assert twins.main(["twins.py", str(CASES / "balanced.spice")]) == 0


@pytest.mark.parametrize("name", ["inp_heavy.spice", "inn_heavy.spice"])
def test_either_input_heavier_fails(name):
    table = rows(name)
    assert not table["inp"][5]
    # 21 fF against 10.5 fF: a factor of two
    assert table["inp"][4] == pytest.approx(50.0)
    assert twins.main(["twins.py", str(CASES / name)]) == 1


def test_four_percent_agrees():
    table = rows("tap_close.spice")
    assert table["xladder_p_t3"][4] == pytest.approx(100 * 1.2 / 31.2)
    assert table["xladder_p_t3"][5]


def test_one_sided_coupling_fails():
    table = rows("coupling.spice")
    assert table["inp-outn"][1] == pytest.approx(0.5)
    assert table["inp-outn"][3] == 0
    assert not table["inp-outn"][5]


def test_units():
    assert twins.value("2.5f") == pytest.approx(2.5e-15)
    assert twins.value("1e-14") == pytest.approx(1e-14)
    assert twins.value("0.1p") == pytest.approx(1e-13)


@pytest.mark.parametrize("name", ["garbled.spice", "missing_net.spice", "absent.spice"])
def test_unreadable_fails(name):
    assert twins.main(["twins.py", str(CASES / name)]) == 1
