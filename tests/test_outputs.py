# ============================================================================
# test_outputs.py    tests of the output rise check
# ============================================================================

from pathlib import Path

import pytest

from hedgerail import outputs

CASES = Path(__file__).resolve().parent / "cases" / "outputs"
LIMIT = 250e-12
SLEW  = 20e-12
LOAD  = 40e-15


def run(cells, path="rise.lib", accepted=()):
    return outputs.check(CASES / path, cells, LIMIT, SLEW, LOAD, set(accepted))


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

def test_rise_just_inside_the_limit_passes():
    lines, status = run(["inside"])
    assert status == 0
    assert "249.0 ps" in lines[0]


def test_rise_just_past_the_limit_fails():
    lines, status = run(["past"])
    assert status == 1
    assert "251.0 ps" in lines[0] and "over 250 ps" in lines[0]


@pytest.mark.parametrize("cell", ["worst_first", "worst_last"])
def test_slower_rail_wins_in_either_order(cell):
    lines, status = run([cell])
    assert status == 1
    assert "300.0 ps  A_N to Y_N" in lines[0]


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

def test_listed_miss_passes_and_stale_row_fails():
    accepted = outputs.balance.read_pending(CASES / "pending", outputs.ROW_PREFIX)
    assert accepted == {"past", "inside"}

    lines, status = run(["past"], accepted=accepted)
    assert status == 0 and "pending" in lines[0]

    lines, status = run(["inside"], accepted=accepted)
    assert status == 1 and "stale pending row" in lines[0]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cells, path", [
    (["inside"], "missing.lib"),
    (["inside"], "garbled.lib"),
    (["inside"], "picofarad_free.lib"),
    (["absent"], "rise.lib"),
    (["untimed"], "rise.lib"),
])
def test_unreadable_input_fails(cells, path):
    lines, status = run(cells, path)
    assert status == 2
    assert lines[-1].startswith("ERROR")


def test_load_off_the_grid_fails():
    lines, status = outputs.check(CASES / "rise.lib", ["inside"], LIMIT, SLEW, 30e-15, set())
    assert status == 2
    assert "no point" in lines[0]
