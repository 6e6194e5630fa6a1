"""The OTDR study stops on a module that will not import, before it simulates anything."""

import ast
import os
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import otdr  # noqa: E402

TOOLS = ("signoff", "iverilog", "vvp", "ngspice", "make")


def study_without(tmp_path, module):
    """Runs the study with MODULE replaced by a package that fails to import, and tools that log their calls."""
    broken = tmp_path / "broken" / module
    broken.mkdir(parents=True)
    (broken / "__init__.py").write_text(f"raise ImportError('{module} planted as missing by the test')\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    record = tmp_path / "calls.txt"
    for tool in TOOLS:
        path = tools / tool
        path.write_text(f"#!/bin/sh\necho {tool} >> {record}\nexit 1\n")
        path.chmod(0o755)
    environment = dict(os.environ, PYTHONPATH=str(tmp_path / "broken"), PATH=f"{tools}:{os.environ['PATH']}")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/otdr.py"), str(tmp_path / "otdr"), str(tmp_path / "trace.png")],
                          cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    return done, record


def test_missing_matplotlib_stops_before_any_simulation(tmp_path):
    done, record = study_without(tmp_path, "matplotlib")
    assert done.returncode == 1
    assert "matplotlib" in done.stderr and "pip install matplotlib" in done.stderr
    assert not record.exists()
    assert not (tmp_path / "otdr").exists()


def test_missing_numpy_stops_before_any_simulation(tmp_path):
    done, record = study_without(tmp_path, "numpy")
    assert done.returncode != 0
    assert "numpy" in done.stderr
    assert not record.exists()
    assert not (tmp_path / "otdr").exists()


def test_missing_modules_are_named():
    assert otdr.missing_modules(("json", "no_such_module_of_the_study")) == ["no_such_module_of_the_study"]
    assert otdr.missing_modules(("json", "math")) == []


def test_every_module_outside_the_standard_library_is_checked():
    imported = set()
    for node in ast.walk(ast.parse((ROOT / "scripts/otdr.py").read_text())):
        if isinstance(node, ast.Import):
            imported |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            imported.add(node.module.split(".")[0])
    outside = imported - set(sys.stdlib_module_names)
    assert outside == {"numpy", "matplotlib"}
    assert outside == set(otdr.MODULES)
