# ============================================================================
# test_r1.py    AND2 answer when its inputs arrive apart
# ============================================================================

from pathlib import Path

import pytest

from hedgerail import bench, spice

REPOSITORY = Path(__file__).resolve().parents[1]
DECK       = REPOSITORY / "benches" / "r1_arrival.sp"
NETLISTS   = REPOSITORY / "build" / "extracted"
TIE        = REPOSITORY / "tests" / "cases" / "r1_tie"
CELL       = "hr_tdpl_and2_1"
CORNERS    = [corner.name for corner in spice.load_corners()]
NAMES      = ["supply", "y_b_then_a", "y_n_b_then_a", "y_a_then_b_n", "y_n_a_then_b_n", "level_error_pct"]


LEVEL_LIMIT_PCT = spice.spec_limit("tdpl_and2_level", "max")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return bench.run_bench(DECK, CELL, NAMES, NETLISTS, tmp_path_factory.mktemp("r1"))


@pytest.fixture(scope="module")
def tie(tmp_path_factory):
    return bench.run_bench(DECK, CELL, NAMES, TIE, tmp_path_factory.mktemp("r1_tie"))


# ----------------------------------------------------------------------------
# Extracted AND2
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_late_input_decides_the_gate(extracted, corner):
    assert extracted[corner]["level_error_pct"] <= LEVEL_LIMIT_PCT


@pytest.mark.parametrize("corner", CORNERS)
def test_level_figure_follows_the_printed_levels(extracted, corner):
    values = extracted[corner]
    supply = values["supply"]
    distances = [abs(values["y_b_then_a"] - supply), abs(values["y_n_b_then_a"]),
                 abs(values["y_a_then_b_n"]), abs(values["y_n_a_then_b_n"] - supply)]

    assert values["level_error_pct"] == pytest.approx(100 * max(distances) / supply, abs=0.01)


# ----------------------------------------------------------------------------
# Network with an always-on tie
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_tie_answers_nand_when_b_comes_first(tie, corner):
    assert tie[corner]["y_n_b_then_a"] > tie[corner]["supply"] / 2
    assert tie[corner]["level_error_pct"] > LEVEL_LIMIT_PCT
