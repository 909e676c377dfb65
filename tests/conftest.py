import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def run_magic(script, env_extra, cwd=ROOT):
    env = dict(os.environ, **env_extra)
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)],
        cwd=cwd, env=env, capture_output=True, text=True, timeout=300)


def built(cell, suffix=".gds"):
    path = ROOT / "build" / "prims" / f"{cell}{suffix}"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make first")
    return path


# The closing line is the plain count that CI reads, so it is printed after
# pytest's own summary.
def pytest_unconfigure(config):
    reporter = config.pluginmanager.get_plugin("terminalreporter")
    if reporter is None:
        return
    stats = reporter.stats
    passed = len(stats.get("passed", []))
    failed = len(stats.get("failed", [])) + len(stats.get("error", []))
    misses = stats.get("xfailed", [])
    for miss in misses:
        reporter.write_line(f"listed miss: {miss.nodeid}")
    reporter.write_line(f"{passed} passed, {failed} failed")
