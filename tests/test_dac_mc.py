import statistics
import subprocess
import sys

import pytest

from conftest import ROOT

TOOL = ROOT / "tools" / "dac_mc.py"

# three samples, each midscale step, INL extremes and offset
SAMPLES = [(0.05, (-0.10, 0.20), 0.030), (-0.02, (-0.30, 0.10), -0.010), (0.08, (-0.05, 0.15), 0.040)]
MIDSCALE = statistics.stdev(sample[0] for sample in SAMPLES)
LARGEST = statistics.mean(max(abs(value) for value in sample[1]) for sample in SAMPLES)
OFFSET = statistics.stdev(sample[2] for sample in SAMPLES)


def write_runs(folder, samples=SAMPLES, replace=None):
    for index, (midscale, (low, high), offset) in enumerate(samples, 1):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        flag = int(max(abs(low), abs(high)) <= 1)
        text = (f"dnl_lsb = -0.1\ndnl_lsb = 0.1\ninl_lsb = {low}\ninl_lsb = {high}\ninl_ok = {flag}\n"
                f"midscale_dnl_lsb = {midscale}\noffset_pct = {offset}\n")
        if replace and index == 2:
            text = text.replace(*replace)
        (run / "run.log").write_text(text)
    return folder


def write_predicted(path, midscale=MIDSCALE, largest=LARGEST, offset=OFFSET):
    path.write_text(f"unit_sigma_pct = 1.0\nmidscale_step_sigma_pct = {100 * midscale}\n"
                    f"largest_inl_mean_lsb = {largest}\noffset_sigma_pct = {offset}\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True,
                          timeout=60)


def figures(result):
    return dict((name, float(value)) for name, _, value in
                (line.partition(" = ") for line in result.stdout.splitlines()) if value)


# hand calculation

def test_figures_match_the_hand_statistics(tmp_path):
    result = run(write_runs(tmp_path / "runs"), "--predicted", write_predicted(tmp_path / "predicted.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["samples"] == 3
    assert values["midscale_step_sigma_lsb"] == pytest.approx(MIDSCALE, rel=1e-3)
    assert values["largest_inl_mean_lsb"] == pytest.approx((0.20 + 0.30 + 0.15) / 3, rel=1e-3)
    assert values["offset_sigma_pct"] == pytest.approx(OFFSET, rel=1e-3)


# The largest INL of a sample is taken from either extreme, whichever is
# larger in size.
@pytest.mark.parametrize("low, high", [(-0.4, 0.1), (-0.1, 0.4)])
def test_largest_inl_from_either_extreme(tmp_path, low, high):
    samples = [(0.05, (low, high), 0.03), (0.06, (-0.2, 0.2), 0.04)]
    result = run(write_runs(tmp_path / "runs", samples), "--predicted",
                 write_predicted(tmp_path / "predicted.txt", largest=0.3))
    assert figures(result)["largest_inl_mean_lsb"] == pytest.approx(0.3)


# limits

@pytest.mark.parametrize("figure", ["midscale", "largest", "offset"])
@pytest.mark.parametrize("ratio, passes", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_prediction_just_past_twenty_percent_fails(tmp_path, figure, ratio, passes):
    predicted = {"midscale": MIDSCALE, "largest": LARGEST, "offset": OFFSET}
    predicted[figure] /= ratio
    result = run(write_runs(tmp_path / "runs"), "--predicted", write_predicted(tmp_path / "predicted.txt", **predicted))
    assert (result.returncode == 0) == passes, result.stderr


@pytest.mark.parametrize("scale, passes", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_second_run_just_past_twenty_percent_fails(tmp_path, scale, passes):
    scaled = [(midscale * scale, inl, offset) for midscale, inl, offset in SAMPLES]
    result = run(write_runs(tmp_path / "scaled", scaled), "--against", write_runs(tmp_path / "runs"))
    assert (result.returncode == 0) == passes, result.stderr


# broken inputs

@pytest.mark.parametrize("replace", [("offset_pct = -0.01\n", ""), ("inl_lsb = 0.1\n", ""),
                                     ("midscale_dnl_lsb = -0.02", "midscale_dnl_lsb = nan"),
                                     ("offset_pct = -0.01", "offset_pct = -0.01x"),
                                     ("inl_ok = 1\n", ""), ("inl_ok = 1", "inl_ok = 0.5"),
                                     ("offset_pct = -0.01\n", "offset_pct = -0.01\ndoAnalyses: TRAN:  Timestep too small\n")])
def test_missing_or_garbled_sample_fails(tmp_path, replace):
    result = run(write_runs(tmp_path / "runs", replace=replace), "--predicted", write_predicted(tmp_path / "p.txt"))
    assert result.returncode != 0
    assert "tt_sample_2" in result.stderr


@pytest.mark.parametrize("which", ["predicted", "sample"])
def test_input_not_utf8_fails_on_one_line(tmp_path, which):
    runs = write_runs(tmp_path / "runs")
    predicted = write_predicted(tmp_path / "predicted.txt")
    broken = predicted if which == "predicted" else runs / "tt_sample_2" / "run.log"
    broken.write_bytes(broken.read_bytes() + b"note = \xb5\xff\n")
    result = run(runs, "--predicted", predicted)
    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"dac_mc: {broken}: not UTF-8 text at byte {len(broken.read_bytes()) - 3}"]


def test_input_in_utf8_beyond_ascii_is_read(tmp_path):
    predicted = write_predicted(tmp_path / "predicted.txt")
    predicted.write_text(predicted.read_text() + "note = \u03c3 in %\n", encoding="utf-8")
    result = run(write_runs(tmp_path / "runs"), "--predicted", predicted)
    assert result.returncode == 0, result.stderr


def test_missing_prediction_line_fails(tmp_path):
    predicted = write_predicted(tmp_path / "predicted.txt")
    predicted.write_text(predicted.read_text().replace("largest_inl_mean_lsb", "largest_inl_lsb"))
    result = run(write_runs(tmp_path / "runs"), "--predicted", predicted)
    assert result.returncode != 0
    assert "largest_inl_mean_lsb" in result.stderr


@pytest.mark.parametrize("samples", [[], SAMPLES[:1]])
def test_too_few_samples_fail(tmp_path, samples):
    folder = tmp_path / "runs"
    folder.mkdir()
    result = run(write_runs(folder, samples), "--predicted", write_predicted(tmp_path / "predicted.txt"))
    assert result.returncode != 0


def test_no_comparison_fails(tmp_path):
    assert run(write_runs(tmp_path / "runs")).returncode != 0


# yield

# A voided sample is a failed sample: it lowers the yield and is named, and
# the spreads come from the samples that finished.
def test_stopped_sample_counts_as_failed(tmp_path):
    replace = ("offset_pct = -0.01\n", "offset_pct = -0.01\nError: The operating point could not be simulated\n")
    result = run(write_runs(tmp_path / "runs", replace=replace), "--predicted", write_predicted(tmp_path / "p.txt"))
    values = figures(result)
    assert result.returncode != 0
    assert values["stopped"] == 1
    assert values["inl_yield"] == pytest.approx(2 / 3, rel=1e-3)
    assert values["offset_sigma_pct"] == pytest.approx(statistics.stdev([0.030, 0.040]), rel=1e-3)
    assert "tt_sample_2" in result.stderr and "1 of 3 samples stopped" in result.stderr


def many(folder, count, failing):
    samples = [(0.01 * (index % 5), (-0.1, 2.0 if index < failing else 0.1), 0.01 * (index % 3))
               for index in range(count)]
    return write_runs(folder, samples)


# Clopper and Pearson's bounds for 40 samples: all passing gives a lower
# bound of 0.025 to the power 1/40, none passing an upper bound of one less
# that, and 39 passing a lower bound p where p^40 + 40 p^39 (1 - p) = 0.025.
@pytest.mark.parametrize("failing", [0, 40, 1])
def test_yield_interval_matches_the_hand_bounds(tmp_path, failing):
    result = run(many(tmp_path / "runs", 40, failing), "--predicted", write_predicted(tmp_path / "p.txt"))
    values = figures(result)
    assert values["inl_yield"] == pytest.approx((40 - failing) / 40)
    low, high = values["inl_yield_low"], values["inl_yield_high"]
    if failing == 0:
        assert (low, high) == (pytest.approx(0.025 ** (1 / 40), abs=2e-4), 1)
    elif failing == 40:
        assert (low, high) == (0, pytest.approx(1 - 0.025 ** (1 / 40), abs=2e-4))
    else:
        assert low ** 40 + 40 * low ** 39 * (1 - low) == pytest.approx(0.025, abs=2e-4)
        assert low == pytest.approx(0.8684, abs=2e-4)
        assert high == pytest.approx(0.9994, abs=2e-4)
