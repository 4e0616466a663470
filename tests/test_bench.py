# ============================================================================
# test_bench.py    tests of the SPICE bench runner
# ============================================================================

import os
from pathlib import Path

import pytest

from hedgerail import bench, spice

REPOSITORY = Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases"
NETLISTS   = CASES / "bench_netlists"
CELL       = "bench_divider"
CORNERS    = spice.load_corners()


def run_main(capsys, path, runs, netlists=NETLISTS):
    code = bench.main([str(path), "--cell", CELL, "--netlists", str(netlists), "--runs", str(runs)])
    return code, capsys.readouterr()


# ----------------------------------------------------------------------------
# Normal runs
# ----------------------------------------------------------------------------

def test_divider_gives_half_the_supply_at_every_corner(tmp_path):
    results = bench.run_bench(CASES / "bench_divider.sp", CELL, ["y_level"], NETLISTS, tmp_path)

    assert list(results) == [corner.name for corner in CORNERS]
    for corner in CORNERS:
        assert results[corner.name]["y_level"] == pytest.approx(corner.vdd / 2, rel=1e-6)
        assert (tmp_path / "bench_divider" / corner.name / "deck.sp").is_file()


def test_command_line_prints_corner_name_and_value(tmp_path, capsys):
    code, output = run_main(capsys, CASES / "bench_divider.sp", tmp_path)

    assert code == 0, output.err
    lines = [line.split() for line in output.out.splitlines()]
    assert lines == [[corner.name, "y_level", "=", f"{corner.vdd / 2:g}"] for corner in CORNERS]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_bench_is_named(tmp_path, capsys):
    code, output = run_main(capsys, CASES / "bench_missing.sp", tmp_path)

    assert code != 0
    assert "bench_missing.sp" in output.err


def test_missing_netlist_names_the_cell(tmp_path, capsys):
    code, output = run_main(capsys, CASES / "bench_divider.sp", tmp_path / "runs", netlists=tmp_path)

    assert code != 0
    assert f"{CELL}: no extracted netlist" in output.err


def test_failed_ngspice_run_names_the_bench(tmp_path, capsys):
    code, output = run_main(capsys, CASES / "bench_broken.sp", tmp_path)

    assert code != 0
    assert "bench bench_broken.sp" in output.err
    assert "ngspice exited with 1" in output.err


def test_silent_bench_fails(tmp_path, capsys):
    code, output = run_main(capsys, CASES / "bench_silent.sp", tmp_path)

    assert code != 0
    assert "bench bench_silent.sp" in output.err
    assert "printed no measurement" in output.err


def test_silent_bench_fails_for_an_expected_name(tmp_path):
    with pytest.raises(spice.SpiceError, match="bench_silent.sp .*printed no y_level"):
        bench.run_bench(CASES / "bench_silent.sp", CELL, ["y_level"], NETLISTS, tmp_path)


# ----------------------------------------------------------------------------
# Specification limits
# ----------------------------------------------------------------------------

def test_spec_limit_reads_the_bound():
    assert spice.spec_limit("sabl_inv_ned", "min") == 10.0
    assert spice.spec_limit("tdpl_inv_ned", "max") == 5.0


@pytest.mark.parametrize("row, bound", [("tdpl_inv_ned", "min"), ("missing_row", "max")])
def test_spec_limit_without_the_bound_fails(row, bound):
    with pytest.raises(spice.SpiceError, match=f"no {bound} for specification row {row}"):
        spice.spec_limit(row, bound)


def test_spec_limit_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = \"tdpl_inv_ned\"\n")

    with pytest.raises(spice.SpiceError, match="cannot read the limits"):
        spice.spec_limit("tdpl_inv_ned", "max", path)
    with pytest.raises(spice.SpiceError, match="cannot read the limits"):
        spice.spec_limit("tdpl_inv_ned", "max", tmp_path / "missing.toml")


# ----------------------------------------------------------------------------
# Hang guard
# ----------------------------------------------------------------------------
# A fake ngspice on PATH sleeps in a child of its own shell, so the guard
# must stop the whole process group and not only the shell.

@pytest.fixture
def slow_ngspice(tmp_path, monkeypatch):
    def install(seconds):
        tools = tmp_path / "tools"
        tools.mkdir(exist_ok=True)
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\nsleep {seconds}\necho done\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
        monkeypatch.setattr(spice, "HANG_GUARD", 2)
        return tmp_path / "run"
    return install


def test_run_past_the_guard_names_its_deck(slow_ngspice):
    folder = slow_ngspice(60)

    with pytest.raises(spice.SpiceError, match=rf"slow deck: ngspice ran past the hang guard of 2 s on "
                                               rf"{folder / 'deck.sp'}"):
        spice.run("* slow\n.end\n", folder, "slow deck")


def test_run_within_the_guard_passes(slow_ngspice):
    folder = slow_ngspice(0.2)

    assert spice.run("* quick\n.end\n", folder, "quick deck").strip() == "done"
