"""Known answers for the figures of the stock flow's run on caetia_ctrl (flow/figures.py)."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402


def case(name, folder):
    """good/ with the case's own files over it, less those that its ABSENT names."""
    shutil.copytree(CASES / "good", folder)
    if name != "good":
        for path in (CASES / name).iterdir():
            if path.name == "ABSENT":
                for absent in path.read_text().split():
                    (folder / absent).unlink()
            else:
                shutil.copy(path, folder / path.name)
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), folder, folder, folder],
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    found = figures.figures(*[case("good", tmp_path / "run")] * 3)
    assert found["flow.setup_slack_ns"] == pytest.approx(16.7395, abs=1e-6)
    assert found["flow.hold_slack_ns"] == pytest.approx(0.0749, abs=1e-6)
    # 1 DRC + 2 antenna pins + 4 slew + 8 capacitance + 16 fanout; the iteration's 17 DRCs are not the final count
    assert found["flow.violations"] == 31


def test_printed_figures(tmp_path):
    result = run(case("good", tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 16.7395",
        "hold_slack_ns = 0.0749",
        "violations = 31",
    ]


def test_worst_corner_in_either_order(tmp_path):
    # fast first and worse for setup; slow worse for hold
    found = figures.figures(*[case("fast_worse", tmp_path / "a")] * 3)
    assert found["flow.setup_slack_ns"] == pytest.approx(12.5031, abs=1e-6)
    assert found["flow.hold_slack_ns"] == pytest.approx(0.1883, abs=1e-6)
    # the good lines reversed give the same answer
    folder = case("good", tmp_path / "b")
    lines = (folder / "6_corners.rpt").read_text().splitlines()
    (folder / "6_corners.rpt").write_text("\n".join(reversed(lines)) + "\n")
    found = figures.figures(folder, folder, folder)
    assert found["flow.setup_slack_ns"] == pytest.approx(16.7395, abs=1e-6)
    assert found["flow.hold_slack_ns"] == pytest.approx(0.0749, abs=1e-6)


def test_negative_slack_keeps_its_sign(tmp_path):
    found = figures.figures(*[case("negative", tmp_path / "run")] * 3)
    assert found["flow.setup_slack_ns"] == pytest.approx(-0.2140, abs=1e-6)
    assert found["flow.hold_slack_ns"] == pytest.approx(-0.0312, abs=1e-6)


def test_session_worse_than_corners(tmp_path):
    found = figures.figures(*[case("session_worse", tmp_path / "run")] * 3)
    assert found["flow.setup_slack_ns"] == pytest.approx(16.0113, abs=1e-6)
    assert found["flow.hold_slack_ns"] == pytest.approx(0.0517, abs=1e-6)


@pytest.mark.parametrize("name", ["garbled_corners", "missing_corner", "missing_report", "untimed",
                                  "text_metric", "no_derate"])
def test_broken_run_fails(tmp_path, name):
    folder = case(name, tmp_path / "run")
    with pytest.raises(figures.FigureError):
        figures.figures(folder, folder, folder)
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "none")
    assert result.returncode != 0
    assert result.stdout == ""
