import math
import os
import pathlib
import shutil
import subprocess

import pytest

from conftest import PDK_ROOT, ROOT

SCRIPT = ROOT / "tools" / "size_dac.tcl"
MODELS = pathlib.Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
MODEL_FILES = ["sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib",
               "sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib", "resistors_mod_mismatch.lib"]
QUICK = ["--gm-id", "6.96", "--splitter-gm-id", "3.176", "--trials", "50"]


def size(*options, quick=True):
    command = ["tclsh", str(SCRIPT), *(QUICK if quick else []), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def refused(result, words):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert words in lines[0]


def models_copy(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in MODEL_FILES:
        shutil.copy(MODELS / name, folder / name)
    return folder


def models_with(tmp_path, file, old, new):
    folder = models_copy(tmp_path)
    text = (folder / file).read_text()
    assert old in text
    (folder / file).write_text(text.replace(old, new, 1))
    return folder


def test_defaults_pass():
    result = size()
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


# The kit also draws each device's width and length, 4 nm and 2 nm with no
# area scaling, which adds about 4 % to the gate-area terms of this unit.
def test_unit_sigma_by_hand():
    gate = math.sqrt((6.96 * 3.9e-3) ** 2 + 0.005 ** 2) / math.sqrt(1.5 * 5.0)
    edges = math.hypot(0.004 / 1.5, 0.002 / 5.0)
    hand = 100 * math.hypot(gate, edges)
    assert figures(size())["unit_sigma_pct"] == pytest.approx(hand, rel=0.01)


# The largest INL is linear in the unit sigma for the same draws, and the
# largest of 256 codes lies well above the midscale INL sigma.
def test_largest_inl_follows_the_unit_sigma():
    nominal = figures(size())
    wider = figures(size("--unit-width", "6.0"))
    ratio = wider["unit_sigma_pct"] / nominal["unit_sigma_pct"]
    assert ratio < 0.6
    assert wider["largest_inl_mean_lsb"] / nominal["largest_inl_mean_lsb"] == pytest.approx(ratio, rel=0.005)
    assert 1.2 * nominal["inl_sigma_lsb"] < nominal["largest_inl_mean_lsb"] < 3 * nominal["inl_sigma_lsb"]


# The kit gives sg13_hv_pmos 4.5 mV um and 0.4 % um, divided by the square
# root of each finger's area, and 3 nm on each finger's width and length.
def test_splitter_sigma_by_hand():
    result = size("--gm-id", "6.96", "--trials", "50", quick=False)
    assert result.returncode == 0, result.stderr
    printed = figures(result)
    assert printed["splitter_gm_id_per_v"] == pytest.approx(3.176, rel=0.02)
    area = 4 * 10.0 * 6.0
    gate = math.hypot(3.176 * 4.5e-3, 0.004) / math.sqrt(area)
    edges = math.hypot(0.003 / 10.0, 0.003 / 6.0) / math.sqrt(4)
    device = math.hypot(gate, edges)
    hand = 100 * math.sqrt(2) * device
    assert printed["splitter_sigma_pct"] == pytest.approx(hand, rel=0.01)
    gain = math.sqrt(2 * printed["full_scale_sigma_pct"] ** 2 + hand ** 2)
    assert printed["xy_gain_sigma_pct"] == pytest.approx(gain, rel=0.01)


# the splitter sigma is 0.1416 % at the defaults
@pytest.mark.parametrize("target, passes", [("0.141", False), ("0.142", True)])
def test_splitter_sigma_target(target, passes):
    result = size("--splitter-sigma-max", target)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        refused(result, "splitter sigma")


def test_splitter_gm_id_without_ngspice_models(tmp_path):
    folder = models_copy(tmp_path)
    refused(size("--gm-id", "6.96", "--trials", "50", "--models", str(folder), quick=False),
            "no gm/Id for the splitter")


@pytest.mark.parametrize("target, passes", [("1.03", False), ("1.06", True)])
def test_unit_sigma_target(target, passes):
    result = size("--unit-sigma-max", target)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        refused(result, "unit sigma")


@pytest.mark.parametrize("target, passes", [("0.19", False), ("0.21", True)])
def test_full_scale_target(target, passes):
    result = size("--full-scale-sigma-max", target)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        refused(result, "full-scale sigma")


def test_full_scale_target_below_the_units_alone():
    refused(size("--full-scale-sigma-max", "0.06"), "no reference reaches it")


# 8.4 nm gives a unit sigma of 49.5 % and 8.3 nm of 50.1 %
@pytest.mark.parametrize("width, words", [
    ("0.0084", "exceeds --unit-sigma-max"),
    ("0.0083", "beyond the linear mismatch model"),
    ("1e-300", "beyond the linear mismatch model"),
])
def test_sigma_beyond_the_model(width, words):
    refused(size("--unit-width", width), words)


@pytest.mark.parametrize("name", ["load-length", "reference-area", "splitter-width", "splitter-length"])
def test_other_sigmas_beyond_the_model(name):
    refused(size(f"--{name}", "1e-300"), "beyond the linear mismatch model")


def test_negative_target():
    refused(size("--unit-sigma-max", "-1"), "--unit-sigma-max")


@pytest.mark.parametrize("name, value", [
    ("trials", "010"),
    ("trials", "0x10"),
    ("trials", "4.0"),
    ("trials", "5e1"),
    ("samples", "0o7"),
    ("seed", "010"),
    ("seed", "0x10"),
    ("seed", "0b1"),
    ("seed", "NaN"),
    ("unit-width", "01.5"),
    ("unit-width", "0x1p0"),
    ("unit-width", "1e400"),
    ("unit-width", "NaN"),
    ("unit-width", "Inf"),
    ("unit-width", "-Inf"),
    ("unit-width", " 1.5"),
    ("gm-id", "Inf"),
    ("ripple-db", "-1e400"),
    ("splitter-fingers", "4.0"),
    ("splitter-fingers", "0"),
    ("splitter-current-ua", "-31.4"),
    ("splitter-gm-id", "NaN"),
    ("splitter-sigma-max", "0"),
])
def test_number_forms_refused(name, value):
    refused(size(f"--{name}", value), f"--{name}")


@pytest.mark.parametrize("name, value", [
    ("unit-width", "1.5e0"),
    ("unit-width", "+1.50"),
    ("unit-width", "15e-1"),
    ("trials", "+50"),
    ("seed", "-1"),
])
def test_number_forms_accepted(name, value):
    result = size(f"--{name}", value)
    assert result.returncode == 0, result.stderr
    assert figures(result)["unit_sigma_pct"] == pytest.approx(figures(size())["unit_sigma_pct"])


def test_missing_model_file(tmp_path):
    refused(size("--models", str(tmp_path / "missing")), "is missing")


@pytest.mark.parametrize("file, old, new, words", [
    ("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_delvto_mm", ".param sg13g2_lv_nmos_delvto", "has no"),
    ("sg13g2_moslv_mismatch.lib", "= 0.0039", "= 0.00.39", "garbled"),
    ("resistors_mod_mismatch.lib", "+smm_rsh=1.5 ;", "+smm_rsh=1,5 ;", "garbled"),
    ("sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
     "sg13g2_lv_nmos_delvto_mm/(m*l*w*1e12)", "scaling"),
    ("sg13g2_moshv_mismatch.lib", ".param sg13g2_hv_pmos_delvto_mm", ".param sg13g2_hv_pmos_delvto", "has no"),
    ("sg13g2_moshv_mismatch.lib", "= 0.0045", "= 0.00.45", "garbled"),
    ("sg13g2_moshv_mismatch.lib", "sg13g2_hv_pmos_factuo_mm  = 0.004", "sg13g2_hv_pmos_factuo_mm  = 0,4", "garbled"),
    ("sg13g2_moshv_mismatch.lib", "sg13g2_hv_pmos_dl_mm      = 3e-9", "sg13g2_hv_pmos_dl_mm      = -3e-9", "garbled"),
    ("sg13g2_moshv_mod_mismatch.lib", ".subckt sg13_hv_pmos", ".subckt sg13_hv_pmos_rf", "no sg13_hv_pmos subcircuit"),
    ("sg13g2_moshv_mod_mismatch.lib", "sg13g2_hv_pmos_factuo_mm/sqrt(m*l*w*1e12)",
     "sg13g2_hv_pmos_factuo_mm/(m*l*w*1e12)", "scaling"),
])
def test_broken_model_file(tmp_path, file, old, new, words):
    refused(size("--models", str(models_with(tmp_path, file, old, new))), words)


@pytest.mark.parametrize("file", ["sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib"])
def test_missing_hv_model_file(tmp_path, file):
    folder = models_copy(tmp_path)
    (folder / file).unlink()
    refused(size("--models", str(folder)), f"{file} is missing")


@pytest.mark.parametrize("where", ["kit", "root"])
def test_wrong_kit(tmp_path, where):
    if where == "kit":
        result = size("--kit", "nokit")
    else:
        result = size("--pdk-root", str(tmp_path / "nokit"))
    refused(result, "nokit")


def test_gm_id_from_ngspice():
    result = size("--trials", "50", quick=False)
    assert result.returncode == 0, result.stderr
    assert figures(result)["gm_id_per_v"] == pytest.approx(6.96, rel=0.02)


def values(tmp_path, row, value):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "pair_steering,tt,0.00133609,%,layout\n"
                    f'{row},"tt, mean of 40 samples",{value},%,layout\n')
    return path


@pytest.mark.parametrize("ratio, passes", [(0.79, False), (0.81, True), (1.19, True), (1.21, False)])
def test_monte_carlo_agreement(tmp_path, ratio, passes):
    predicted = figures(size())["unit_sigma_pct"]
    result = size("--measured", str(values(tmp_path, "unit_sigma", predicted * ratio)))
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        refused(result, "more than 20 %")


@pytest.mark.parametrize("row, value, words", [
    ("lsb_sigma", "1.0", "no unit_sigma row"),
    ("unit_sigma", "nan", "garbled"),
    ("unit_sigma", "Inf", "garbled"),
    ("unit_sigma", "1e400", "garbled"),
    ("unit_sigma", "01.06", "garbled"),
    ("unit_sigma", "0x1", "garbled"),
    ("unit_sigma", "", "garbled"),
])
def test_monte_carlo_values_unreadable(tmp_path, row, value, words):
    refused(size("--measured", str(values(tmp_path, row, value))), words)


@pytest.mark.parametrize("kind, words", [
    ("missing", "missing"),
    ("folder", "is not a file"),
    ("empty", "no unit_sigma row"),
    ("two rows", "2 unit_sigma rows"),
])
def test_monte_carlo_values_file(tmp_path, kind, words):
    path = tmp_path / "values.csv"
    if kind == "folder":
        path.mkdir()
    elif kind == "empty":
        path.write_text("")
    elif kind == "two rows":
        values(tmp_path, "unit_sigma", 1.04)
        path.write_text(path.read_text() + "unit_sigma,ss,1.05,%,layout\n")
    refused(size("--measured", str(path)), words)


@pytest.mark.parametrize("rows, line", [
    (['unit_sigma,"tt, mean of 40 samples,1.04,%,layout'], 3),
    (['unit_sigma,tt",1.04,%,layout'], 3),
    (['pair_steering,"tt,0.00133609,%,layout', 'unit_sigma,tt,1.04,%,layout'], 3),
    (['unit_sigma,tt,1.04,%,layout', 'pair_steering,t"t,0.00133609,%,layout'], 4),
    (['unit_sigma,"tt" mean,1.04,%,layout'], 3),
    (['unit_sigma,tt,1.04,%'], 3),
])
def test_monte_carlo_row_that_does_not_parse(tmp_path, rows, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npair_steering,tt,0.00133609,%,layout\n" + "\n".join(rows) + "\n")
    result = size("--measured", str(path))
    refused(result, f"{path} line {line}")


@pytest.mark.parametrize("where", ['"tt, ""mean"" of 40 samples"', '""', "tt"])
def test_monte_carlo_quoted_fields_accepted(tmp_path, where):
    path = tmp_path / "values.csv"
    path.write_bytes(f"row,where,value,unit,netlist\r\nunit_sigma,{where},1.04,%,layout\r\n".encode())
    result = size("--measured", str(path))
    assert result.returncode == 0, result.stderr
    assert figures(result)["measured_unit_sigma_pct"] == 1.04


# The rule runs in a copy of the tree, so that no run touches the project's
# own build folder.
@pytest.fixture
def tree(tmp_path):
    (tmp_path / "tools").mkdir()
    (tmp_path / "lib" / "rdp").mkdir(parents=True)
    shutil.copy(SCRIPT, tmp_path / "tools")
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "lib" / "rdp" / "cells.tcl", tmp_path / "lib" / "rdp")
    return tmp_path


def make_predicted(tree, pdk_root):
    return subprocess.run(["make", "--no-print-directory", "build/sizing/predicted.txt"], cwd=tree,
                          env=dict(os.environ, PDK_ROOT=str(pdk_root)), capture_output=True, text=True, timeout=300)


# the second run must fail again rather than find the target up to date
def test_failed_prediction_leaves_no_file(tree):
    for attempt in range(2):
        result = make_predicted(tree, tree / "nokit")
        assert result.returncode != 0
        assert result.stderr.splitlines()[0].startswith(f"size_dac: model file {tree / 'nokit'}")
        assert list((tree / "build" / "sizing").iterdir()) == []


def test_prediction_made_once(tree):
    result = make_predicted(tree, PDK_ROOT)
    assert result.returncode == 0, result.stderr
    sizing = tree / "build" / "sizing"
    assert not (sizing / "predicted.txt.part").exists()
    assert "pass_probability = " in (sizing / "predicted.txt").read_text()
    again = make_predicted(tree, PDK_ROOT)
    assert again.returncode == 0, again.stderr
    assert "is up to date" in again.stdout
