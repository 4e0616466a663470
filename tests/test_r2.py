# ============================================================================
# test_r2.py    old and new end of the TDPL cycle
# ============================================================================

from pathlib import Path

import pytest

from hedgerail import bench, spice

REPOSITORY = Path(__file__).resolve().parents[1]
BENCHES    = REPOSITORY / "benches"
NETLISTS   = REPOSITORY / "build" / "extracted"
CELL       = "hr_tdpl_inv_1"
CORNERS    = [corner.name for corner in spice.load_corners()]


LEVEL_LIMIT_PCT = spice.spec_limit("tdpl_inv_level", "max")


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


# ----------------------------------------------------------------------------
# Level figure against the printed levels
# ----------------------------------------------------------------------------
# Each deck works out level_error_pct in ngspice. Python repeats the sum from
# the output levels that the deck prints beside it.

PROTOCOL_RAILS = {"y":   [0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 1, 1, 0],
                  "y_n": [0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0]}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    runs = tmp_path_factory.mktemp("r2_printed")
    return {name: bench.run_bench(BENCHES / f"{name}.sp", CELL, None, NETLISTS, runs)
            for name in ("r2_discharge_off", "r2_protocol")}


@pytest.mark.parametrize("corner", spice.load_corners(), ids=CORNERS)
def test_discharge_off_figure_follows_levels(printed, corner):
    values = printed["r2_discharge_off"][corner.name]
    worst = max(abs(values["y_level"]), abs(values["y_n_level"])) / corner.vdd

    assert values["level_error_pct"] == pytest.approx(100 * worst, abs=0.01)


@pytest.mark.parametrize("corner", spice.load_corners(), ids=CORNERS)
def test_protocol_figure_follows_levels(printed, corner):
    values = printed["r2_protocol"][corner.name]
    worst = max(abs(values[f"{pin}_phase_{phase + 1}"] - rail * corner.vdd) / corner.vdd
                for pin, rails in PROTOCOL_RAILS.items() for phase, rail in enumerate(rails))

    assert values["level_error_pct"] == pytest.approx(100 * worst, abs=0.01)
