import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
KIT = pathlib.Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"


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


# Each pytest worker starts as many ngspice runs at once as its share of the
# cores it may use, so that two workers on CI's two cores run one each and
# no run waits past its time-out.
RUNS_AT_ONCE = max(1, len(os.sched_getaffinity(0)) // int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1")))


# The kit's start-up file leaves ngspice at two threads.
def spiceinit(folder):
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "set num_threads=1\n")


# One ngspice run of a deck in its own folder, on one thread. Any error line,
# a failed measure or a value left empty fails the run, and the figures come
# back as lists under their lower-case names.
def run_deck(folder, header, body):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    output = run.stdout + run.stderr
    failures = [line for line in output.splitlines()
                if re.match(r"\s*(fatal )?error\b", line, re.I) or line.rstrip().endswith(("failed!", " ="))]
    if run.returncode or failures:
        raise RuntimeError(f"ngspice failed in {folder}: {failures[:3]}")
    values = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M):
        values.setdefault(name.lower(), []).append(float(value))
    return values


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
