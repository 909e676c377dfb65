import contextlib
import importlib.util
import io
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PRIMS = ROOT / "build" / "prims"
TOOL = ROOT / "tools" / "structure.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

spec = importlib.util.spec_from_file_location("structure", TOOL)
structure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(structure)


def generated(cell):
    path = PRIMS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make to build the primitive cells first")
    return path


def check(*args):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = structure.main([str(arg) for arg in args])
    return code, output.getvalue().splitlines()


def faults_with(lines, words):
    return [line for line in lines if line.startswith("  ") and words in line]


def results(lines):
    return [line for line in lines if line.startswith(("PASS ", "FAIL "))]
