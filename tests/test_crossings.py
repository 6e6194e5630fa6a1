"""Known answers for the crossings record."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

CONFIG = "tests/cases/crossings_config.toml"
RUNS = ROOT / "tests" / "cases" / "crossings_runs"


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    output = tmp_path_factory.mktemp("record") / "crossings.rst"
    tables = crossings.record(RUNS, output, CONFIG)
    return tables, output.read_text()


def cell(tables, bench, corner, at, figure):
    table = tables[bench]
    names = [name for name, _ in crossings.FIGURES[bench]]
    for name, run_at, cells in table.lines:
        if name == corner and run_at == at:
            return cells[names.index(figure)]
    raise AssertionError(f"no {bench} line for {corner} {at}")


def failure(tables, bench, where):
    return [line for line in tables[bench].failures if line.startswith(where + ":")]


# Limits

def test_figure_inside_its_limit_is_met(recorded):
    tables, _ = recorded
    assert cell(tables, "ac", "tt_apart", {"rsel": 0}, "bw_mhz").status == "met"


def test_figure_over_its_limit_is_missed(recorded):
    tables, _ = recorded
    bandwidth = cell(tables, "ac", "ff_hot", {"rsel": 0}, "bw_mhz")
    assert (bandwidth.text, bandwidth.status) == ("30.5", "missed")
    assert any("ff_hot rsel=0: bw_mhz 30.5 MHz against at least 35 (bw_20k)" in line for line in tables["ac"].misses)
    assert cell(tables, "step", "tt_apart", {"rsel": 5}, "overshoot_pct").status == "missed"


def test_row_outside_its_range_is_not_compared(recorded):
    tables, _ = recorded
    assert cell(tables, "ac", "tt_apart", {"rsel": 5}, "bw_mhz").status == ""


def test_both_ends_of_a_printed_range_are_compared(recorded):
    tables, _ = recorded
    current = cell(tables, "startup", "tt_apart", {}, "ibias_ua")
    assert (current.text, current.status) == ("9.5 to 20.84", "missed")


def test_typical_rows_hold_only_at_typical_process(recorded):
    tables, _ = recorded
    assert cell(tables, "idd", "tt_apart", {}, "iavdd_ma").status == "missed"
    assert cell(tables, "idd", "ff_hot", {}, "iavdd_ma").status == ""
    assert cell(tables, "idd", "ff_hot", {}, "ipd_ua").status == ""


def test_run_moved_to_85_c_meets_only_the_85_c_row(recorded):
    tables, _ = recorded
    assert cell(tables, "idd", "tt_apart", {"temp": 85}, "ipd_ua").status == "met"
    assert cell(tables, "idd", "tt_apart", {"temp": 85}, "iavdd_ma").status == ""
    assert cell(tables, "idd", "tt_apart", {}, "ipd_ua").status == ""


def test_run_held_at_its_own_temperature_meets_every_row():
    row = {"name": "startup", "figure": "startup.ibias_ua", "min": 10}
    crossing = {"name": "ff_hot", "process": "ff", "vdd": 1.62, "temp": 85}
    assert crossings.applies(row, crossing, {"temp": 85}, {})
    assert not crossings.applies(row, crossing, {"temp": -20}, {})


def test_run_that_a_row_adds_is_shown(recorded):
    tables, _ = recorded
    assert [(name, at) for name, at, _ in tables["idd"].lines] == [
        ("tt_apart", {}), ("tt_apart", {"temp": 85}), ("ff_hot", {})]


def test_calls_hold_each_crossing():
    lines = crossings.calls(crossings.read_config(CONFIG)[0])
    assert len(lines) == 11
    assert "ac_ff_hot ac --corner ff_hot --samples 0 --at temp=85 --at vdd=1.62 --at dvdd=1.62 --at rsel=0,5" in lines
    assert [line.split()[0] for line in lines if line.startswith("channel")] == ["channel_tt_apart"]


def test_sigma_and_stretch_rows_are_left_out(recorded):
    tables, text = recorded
    assert cell(tables, "cmp", "tt_apart", {}, "vos_mv").status == ""
    assert "bw_20k_stretch" not in text


# Failed runs

def test_missing_run_fails(recorded):
    tables, _ = recorded
    assert cell(tables, "cmp", "ff_hot", {}, "vos_mv").status == "failed"
    assert failure(tables, "cmp", "ff_hot")
    assert failure(tables, "step", "ff_hot rsel=5")


def test_missing_log_fails_every_run(recorded):
    tables, _ = recorded
    assert tables["channel"].runs == 1
    assert [line.split(":")[0] for line in tables["channel"].failures] == ["tt_apart"]
    assert all(item.status == "failed" for item in tables["channel"].lines[0][2])


def test_garbled_line_fails(recorded):
    tables, _ = recorded
    assert cell(tables, "startup", "ff_hot", {}, "ibias_ua").status == "failed"
    assert cell(tables, "startup", "ff_hot", {}, "cm_error_mv").status == "failed"
    assert failure(tables, "startup", "ff_hot") == ["ff_hot: unreadable figure ibias_ua=2o.5"]


def test_simulator_error_fails_with_its_message(recorded):
    tables, _ = recorded
    [line] = failure(tables, "ac", "ff_hot rsel=5")
    assert "ngspice: Error" in line


def test_run_without_a_figure_fails(recorded):
    tables, _ = recorded
    [line] = failure(tables, "step", "ff_hot rsel=0")
    assert line.endswith("printed no gain_ratio")
    assert cell(tables, "step", "ff_hot", {"rsel": 0}, "gain_ratio").status == "failed"


def test_summary_counts(recorded):
    tables, _ = recorded
    ac = tables["ac"]
    assert (ac.runs, len(ac.failures), len(ac.misses)) == (4, 1, 1)


def test_duplicate_and_infinite_results_fail():
    text = "cmp a: vos_mv=1\ncmp a: vos_mv=2\ncmp b: vos_mv=inf\n"
    runs = crossings.parse_log(text, "cmp", ["a", "b"])
    assert runs[crossings.run_key("a", {})].error
    assert runs[crossings.run_key("b", {})].error


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.RecordError):
        crossings.record(RUNS, tmp_path / "out.rst", "tests/cases/crossings_none.toml")


# The record itself

def test_first_line_says_generated(recorded):
    _, text = recorded
    first = text.splitlines()[0]
    assert "make crossings" in first and "scripts/crossings.py" in first


def test_record_names_commit_date_and_time(recorded):
    _, text = recorded
    assert "commit abc1234." in text
    assert "2026-01-01 00:00 UTC" in text
    assert "1.0 minutes of wall time and 1.9 CPU-minutes" in text
    assert "No time was recorded for 10 of 11 calls." in text


def test_crossing_reasons_come_from_the_configuration(recorded):
    _, text = recorded
    assert "avdd above dvdd at typical" in text
    assert "fast and hot at low supply" in text


def test_times_read_from_bash_time(tmp_path):
    path = tmp_path / "ac.time"
    path.write_text("61.5 100.25 1.75\n")
    assert crossings.read_times(path) == (61.5, 102.0)
    path.write_text("garbled\n")
    assert crossings.read_times(path) is None


def test_netlists_named_for_each_crossing(recorded):
    _, text = recorded
    assert ("Netlists: Schematic of caetia_bias, caetia_core, caetia_cmp, caetia_ctrl at tt_apart; "
            "Schematic of caetia_bias, caetia_cmp, caetia_ctrl at ff_hot.") in text
