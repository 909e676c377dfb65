from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, RUNS_AT_ONCE, built
from dac_cells import edited_run, netlist

BENCH = ROOT / "benches" / "dac" / "carry.sp"
SPREAD = "    let spread = 1e12 * (latest - earliest)\n"


def order():
    return [name.lower() for name in built("rdp_unit_array_15x17", ".order").read_text().split()]


def bench(folder, cells, edits=()):
    return edited_run(BENCH, folder, cells, edits)


# The first and the last line that the loop visits are slowed, one more than
# the other, and every carry's spread is printed beside the bench's largest.
def slowed(first, last):
    return [("Xdut d7", f"Cslow_first xdut.off_{order()[0]} 0 {first}\n"
                        f"Cslow_last xdut.off_{order()[-1]} 0 {last}\nXdut d7"),
            (SPREAD, SPREAD + '    echo "carry_{$segment}_ps = $&spread"\n')]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("carry")
    cells = netlist()
    cases = {"first": slowed("40f", "20f"), "last": slowed("20f", "40f")}
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        values = pool.map(lambda name: bench(folder / name, cells, cases[name]), cases)
    return dict(zip(cases, values))


@pytest.mark.parametrize("case, worst", [("first", 0), ("last", -1)])
def test_skew_is_the_widest_carry_in_either_place(runs, case, worst):
    values = runs[case]
    segment = order()[worst]
    for step in (0, 1):
        spreads = {name: values[f"carry_{name}_ps"][step] for name in order()}
        widest = max(spreads, key=spreads.get)
        assert widest == segment
        assert values["skew_ps"][step] == pytest.approx(spreads[widest], abs=0.01)
        others = sorted(spreads.values())[-2]
        assert spreads[widest] > others + 5


def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench(tmp_path, netlist(leave_out=("rdp_dac8_driver",)))
