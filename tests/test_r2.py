# ============================================================================
# test_r2.py    old and new end of the TDPL cycle
# ============================================================================

import tomllib
from pathlib import Path

import pytest

from hedgerail import bench, spice

REPOSITORY = Path(__file__).resolve().parents[1]
BENCHES    = REPOSITORY / "benches"
NETLISTS   = REPOSITORY / "build" / "extracted"
CELL       = "hr_tdpl_inv_1"
CORNERS    = [corner.name for corner in spice.load_corners()]


def level_limit():
    limits = tomllib.loads(spice.LIMITS.read_text())
    return next(entry["max"] for entry in limits["spec"] if entry["name"] == "tdpl_inv_level")


LEVEL_LIMIT_PCT = level_limit()


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    runs = tmp_path_factory.mktemp("r2")
    return {name: bench.run_bench(BENCHES / f"{name}.sp", CELL, ["level_error_pct"], NETLISTS, runs)
            for name in ("r2_discharge_off", "r2_protocol")}


# ----------------------------------------------------------------------------
# Old order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_discharge_off_leaves_an_output_off_its_rail(results, corner):
    assert results["r2_discharge_off"][corner]["level_error_pct"] > LEVEL_LIMIT_PCT


# ----------------------------------------------------------------------------
# Protocol with overlap
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_protocol_keeps_both_outputs_on_their_rails(results, corner):
    assert results["r2_protocol"][corner]["level_error_pct"] <= LEVEL_LIMIT_PCT
