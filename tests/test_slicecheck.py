# ============================================================================
# test_slicecheck.py    tests of the slice rule deck and its driver
# ============================================================================

import importlib.util
import os
import random
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hedgerail import slicecheck

REPOSITORY = Path(__file__).resolve().parents[1]


def load_cases():
    path = REPOSITORY / "tests" / "cases" / "slice_cases.py"
    spec = importlib.util.spec_from_file_location("slice_cases", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


cases = load_cases()
GOOD = [entry for entry in cases.CASES if entry.rule is None]
BAD  = [entry for entry in cases.CASES if entry.rule is not None]

with open(REPOSITORY / "signoff" / "hedgerail.toml", "rb") as configuration:
    LIBRARY = tomllib.load(configuration)["library"]["cells"]


# ----------------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------------

# Every deck run of the file starts here, in one pool, because KLayout's own
# start-up dominates the time of a run on a small cell.
@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slice_cases")
    paths = {entry.name: path for entry, path in cases.draw_all(folder)}
    reference = paths["hr_tdpl_reference_cell"]

    template_garbled = folder / "garbled.yaml"
    template_garbled.write_bytes(random.Random(cases.GARBLED_SEED).randbytes(cases.GARBLED_BYTES))
    template_partial = folder / "partial.yaml"
    template_partial.write_text(cases.TEMPLATE.read_text().replace("phase:", "phase_lines:"))

    jobs = {name: (path,) for name, path in paths.items()}
    jobs.update({
        "missing_gds":       (folder / "hr_tdpl_missing.gds",),
        "garbled_gds":       (cases.draw_garbled(folder),),
        "wrong_top":         (cases.draw_wrong_top(folder),),
        "missing_template":  (reference, folder / "missing.yaml"),
        "garbled_template":  (reference, template_garbled),
        "partial_template":  (reference, template_partial),
        "unknown_kind":      (reference, cases.TEMPLATE, "nokind"),
        "row_as_slice":      (paths["hr_phase_reference"], cases.TEMPLATE, "slice"),
        "slice_as_row":      (paths["hr_tdpl_reference_two_bits"], cases.TEMPLATE, "row"),
    })
    jobs.update({f"built:{cell}": (REPOSITORY / "build" / "gds" / f"{cell}.gds",) for cell in LIBRARY})

    def guarded(arguments):
        try:
            return slicecheck.check(*arguments)
        except slicecheck.SliceCheckError as error:
            return error

    command = [sys.executable, "-m", "hedgerail.slicecheck", str(reference),
               str(paths["hr_tdpl_vss_rail_narrow"]), str(folder / "hr_tdpl_missing.gds")]
    command_line = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                    text=True, cwd=REPOSITORY)
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        results = dict(zip(jobs, pool.map(guarded, jobs.values())))
    output, errors = command_line.communicate(timeout=300)
    return {"results": results, "paths": paths,
            "command_line": (command_line.returncode, output.splitlines())}


def rules_of(result):
    assert not isinstance(result, Exception), f"deck did not run: {result}"
    return sorted({violation.rule for violation in result})


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entry", GOOD, ids=[entry.name for entry in GOOD])
def test_legal_cell_passes(runs, entry):
    assert rules_of(runs["results"][entry.name]) == []


@pytest.mark.parametrize("entry", BAD, ids=[entry.name for entry in BAD])
def test_case_fails_on_its_rule(runs, entry):
    assert entry.rule in rules_of(runs["results"][entry.name])


@pytest.mark.parametrize("cell", LIBRARY)
def test_built_cell_passes(runs, cell):
    assert rules_of(runs["results"][f"built:{cell}"]) == []


def test_kind_option_overrides_name(runs):
    assert rules_of(runs["results"]["row_as_slice"]) == ["SL.b"]
    assert rules_of(runs["results"]["slice_as_row"]) == []


# ----------------------------------------------------------------------------
# Inputs that must stop the deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("job, words", [
    ("missing_gds",      "not found"),
    ("garbled_gds",      "not a readable GDS"),
    ("wrong_top",        "has no cell hr_tdpl_wrong_top"),
    ("missing_template", "not found"),
    ("garbled_template", "template"),
    ("partial_template", "template lacks phase"),
    ("unknown_kind",     "kind nokind"),
])
def test_bad_input_fails(runs, job, words):
    result = runs["results"][job]
    assert isinstance(result, slicecheck.SliceCheckError)
    assert words in str(result)


def test_missing_klayout_fails(runs, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(slicecheck.SliceCheckError, match="klayout not found"):
        slicecheck.check(runs["paths"]["hr_tdpl_reference_cell"])


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>SL.d</name><description>SL.d: rails</description></category>
  <category><name>SL.e</name><description>SL.e: rail pins</description></category>
 </categories>
 <items>
  <item><category>'SL.d'</category><cell>c</cell></item>
  <item><category>'SL.d'</category><cell>c</cell></item>
  <item><category>{rule}</category><cell>c</cell></item>
 </items>
</report-database>
"""


def test_report_counts_items_per_rule(tmp_path):
    path = tmp_path / "c.lyrdb"
    path.write_text(REPORT.format(rule="'SL.e'"))
    found = slicecheck.read_report(path, "c")
    assert [(item.rule, item.count) for item in found] == [("SL.d", 2), ("SL.e", 1)]
    assert found[0].line() == "c  SL.d  2  SL.d: rails"


def test_report_with_unknown_rule_fails(tmp_path):
    path = tmp_path / "c.lyrdb"
    path.write_text(REPORT.format(rule="'SL.z'"))
    with pytest.raises(slicecheck.SliceCheckError, match="unknown rule"):
        slicecheck.read_report(path, "c")


@pytest.mark.parametrize("content", [None, b"", b"<report-database><items>", b"<other/>"])
def test_unreadable_report_fails(tmp_path, content):
    path = tmp_path / "c.lyrdb"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(slicecheck.SliceCheckError):
        slicecheck.read_report(path, "c")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line(runs):
    status, lines = runs["command_line"]
    assert status == 2
    assert any(line.startswith("hr_tdpl_vss_rail_narrow  SL.d  ") for line in lines)
    assert any(line.startswith("ERROR hr_tdpl_missing: ") for line in lines)
    assert [line for line in lines if "hr_tdpl_reference_cell" in line] == ["hr_tdpl_reference_cell  no violation"]


VIOLATION = slicecheck.Violation("c", "SL.d", 1, "SL.d: rails")
FAILURE   = slicecheck.SliceCheckError("c: deck failed")


@pytest.mark.parametrize("outcome, status", [
    ([[]], 0),
    ([[], [VIOLATION]], 1),
    ([[VIOLATION], FAILURE], 2),
    ([FAILURE, [VIOLATION]], 2),
])
def test_exit_status(monkeypatch, outcome, status):
    monkeypatch.setattr(slicecheck, "check_all", lambda paths, template, kind: outcome)
    assert slicecheck.main([f"c{index}.gds" for index in range(len(outcome))]) == status
