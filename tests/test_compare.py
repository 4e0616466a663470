# ============================================================================
# test_compare.py    tests of the comparison report's table reading
# ============================================================================

from decimal import Decimal
from pathlib import Path

import pytest

from hedgerail import compare, liberty

REPOSITORY = Path(__file__).resolve().parents[1]
SMALL      = REPOSITORY / "tests" / "cases" / "compare" / "small.lib"


@pytest.fixture(scope="module")
def library():
    return liberty.read(SMALL)


def delay(library, name, slew="20e-12", load="10e-15"):
    cell  = compare.find_cell(library, name, SMALL)
    units = compare.library_units(library, SMALL)
    return compare.worst(cell, ("Y",), ("A",), ("cell_rise",), Decimal(slew), Decimal(load), units, name)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
# The case library is in ps and fF, so that a unit read as ns or pF shows
# as a factor of 1000. At 15 ps and 12.5 fF the point lies a quarter along
# the slew axis and three quarters along the load axis, where the bilinear sum
# 100 * 0.75 * 0.25 + 200 * 0.25 * 0.25 + 300 * 0.75 * 0.75 + 600 * 0.25 * 0.75 is 312.5 ps.

def test_bilinear_off_grid(library):
    assert delay(library, "tc_grid", "15e-12", "12.5e-15") == pytest.approx(312.5e-12, rel=1e-9)


def test_point_outside_table_fails(library):
    with pytest.raises(compare.CompareError, match="slew 40 lies outside the table's 10 to 30"):
        delay(library, "tc_grid", slew="40e-12")
    with pytest.raises(compare.CompareError, match="load 40 lies outside the table's 5 to 15"):
        delay(library, "tc_grid", load="40e-15")


# ----------------------------------------------------------------------------
# Arc choice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tc_larger_first", "tc_larger_second"])
def test_larger_delay_wins(library, name):
    assert delay(library, name) == pytest.approx(400e-12, rel=1e-9)


def test_missing_arc_fails(library):
    with pytest.raises(compare.CompareError, match="tc_no_arc: no cell_rise arc from A to Y"):
        delay(library, "tc_no_arc")
