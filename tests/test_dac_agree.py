from concurrent.futures import ThreadPoolExecutor
import re

import pytest

from conftest import ROOT, RUNS_AT_ONCE, run_deck
from dac_cells import driver_line
from test_dac_static import bench, netlist

BENCHES = ROOT / "benches" / "dac"

CODES = [int(code) for code in re.search(r"^foreach code ([\d ]+)$", (BENCHES / "agree.sp").read_text(), re.M)[1].split()]
STEPS = (BENCHES / "agree.sp").read_text().split("* steps between", 1)[1]
STEPS = "* steps between" + STEPS[:STEPS.index(".endc")]

# post-processing alone, on a made-up output of one millivolt a code
SYNTHETIC = """* agreement steps on made-up outputs
V1 a 0 1
R1 a 0 1k
.control
op
set outputs = ( {outputs} )
let swept = vector(2041) / 8 * 1e-3
{steps}.endc
.end
"""


def steps(folder, errors, count=None):
    codes = CODES[:count] if count is not None else CODES
    outputs = " ".join(f"{(code + errors.get(code, 0)) * 1e-3:.9e}" for code in codes)
    return run_deck(folder, [], SYNTHETIC.format(outputs=outputs, steps=STEPS))


# Two binary drive lines swapped at the drivers: B1's driver takes B0's lines
# and B0's driver takes B1's.
def swapped(cells):
    lines = {name: driver_line(name) for name in ("B1", "B0")}
    assert all(line in cells for line in lines.values())
    return (cells.replace(lines["B1"], lines["B1"].replace("OFF_B1", "OFF_B0"), 1)
            .replace(lines["B0"], lines["B0"].replace("OFF_B0", "OFF_B1"), 1))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agree")
    cells = netlist()
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        return {"nominal": pool.submit(bench, "agree", folder / "nominal", cells),
                "swapped": pool.submit(bench, "agree", folder / "swapped", swapped(cells))}


# the code set

def test_codes_hold_the_binary_carry_and_end_codes():
    carries = {code for index in range(1, 16) for code in (16 * index - 1, 16 * index)}
    assert set(CODES) == {0, 1, 2, 3, 4, 7, 8, 255} | carries
    assert CODES == sorted(CODES)


# second simulation

def test_whole_dac_agrees_with_the_core(runs):
    low, high = runs["nominal"].result()["step_error_lsb"]
    assert -0.002 < low <= high < 0.002


# With B1 and B0 swapped, code 1 turns on two units and code 2 one, so the
# whole DAC steps 2, -1 and 2 LSB where the core steps 1, 1 and 1.
def test_swapped_binary_lines_fail_the_row(runs):
    low, high = runs["swapped"].result()["step_error_lsb"]
    assert low == pytest.approx(-2, abs=0.02)
    assert high == pytest.approx(1, abs=0.02)


# worst step in either place

# An error at the second code of the set and at the last but one moves two
# steps, once each way. The larger error sets both extremes, wherever it lies.
@pytest.mark.parametrize("first, last", [(0.03, 0.01), (0.01, 0.03), (-0.03, -0.01), (-0.01, -0.03)])
def test_extremes_follow_the_larger_error_in_either_place(tmp_path, first, last):
    values = steps(tmp_path, {CODES[1]: first, CODES[-2]: last})
    largest = first if abs(first) > abs(last) else last
    assert values["step_error_lsb"] == [pytest.approx(-abs(largest), abs=1e-6),
                                        pytest.approx(abs(largest), abs=1e-6)]


# Each step is taken in its own LSB, so a gain error of the whole DAC alone
# moves no step.
def test_gain_alone_moves_no_step(tmp_path):
    values = steps(tmp_path, {code: 0.01 * code for code in CODES})
    assert values["step_error_lsb"] == [pytest.approx(0, abs=1e-6)] * 2


# just past the row

@pytest.mark.parametrize("error", [0.021, -0.021, 0.019])
def test_error_at_the_row_is_printed_as_it_is(tmp_path, error):
    values = steps(tmp_path, {CODES[5]: error})
    assert values["step_error_lsb"] == [pytest.approx(-abs(error), abs=1e-6), pytest.approx(abs(error), abs=1e-6)]


# broken inputs

@pytest.mark.parametrize("count", [len(CODES) - 1, 0])
def test_missing_output_fails(tmp_path, count):
    with pytest.raises(RuntimeError, match="outputs_failed"):
        steps(tmp_path, {}, count)
