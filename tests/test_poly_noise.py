"""The kit's poly resistor makes 4kT/R in .noise, which the noise bench relies on."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_res_high_po_gives_4ktr(tmp_path):
    deck = (ROOT / "tests/cases/poly_noise.sp").read_text()
    deck = deck.replace("/opt/pdk", os.environ.get("PDK_ROOT", "/opt/pdk"))
    (tmp_path / "poly_noise.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "poly_noise.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    ratio = re.search(r"noise_ratio = (\S+)", done.stdout)
    assert ratio, done.stdout[-2000:]
    assert abs(float(ratio[1]) - 1) < 0.02
