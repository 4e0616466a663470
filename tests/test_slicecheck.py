# ============================================================================
# test_slicecheck.py    tests of the slice rule deck and its driver
# ============================================================================

import importlib.util
import json
import random
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from hedgerail import slicecheck
from hedgerail.slicecheck import Job, SliceCheckError

REPOSITORY = Path(__file__).resolve().parents[1]


def load_cases():
    path = REPOSITORY / "tests" / "cases" / "slice_cases.py"
    spec = importlib.util.spec_from_file_location("slice_cases", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


cases = load_cases()
GOOD   = [entry for entry in cases.CASES if entry.rule is None]
BAD    = [entry for entry in cases.CASES if entry.rule is not None]
BROKEN = [cases.UNKNOWN_RULE, cases.TOP_MISSING]

with open(REPOSITORY / "signoff" / "hedgerail.toml", "rb") as configuration:
    LIBRARY = tomllib.load(configuration)["library"]["cells"]


def listed(entry):
    # A case whose entry gives miss stays in the run as a listed miss, so a
    # wrong rule set there does not fail CI. A case that cannot be judged
    # raises SliceCheckError, which the mark lets through as a failure. A
    # listed miss that starts to pass fails the run, so the list stays true.
    marks = []
    if entry.miss:
        marks.append(pytest.mark.xfail(reason=entry.miss, raises=AssertionError, strict=True))
    return pytest.param(entry, marks=marks, id=entry.name)


def judge_case(entry, result):
    """Rules a case breaks; raises naming the case if it cannot be judged."""
    if isinstance(result, Exception):
        raise SliceCheckError(f"case {entry.name}: {result}")
    unknown = sorted(entry.rules - set(result.rules))
    if unknown:
        raise SliceCheckError(f"case {entry.name}: the deck knows no rule {', '.join(unknown)}")
    return {violation.rule for violation in result.violations}


def rules_of(result):
    assert not isinstance(result, Exception), f"deck did not run: {result}"
    return sorted({violation.rule for violation in result.violations})


# ----------------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------------

# Every case, library cell and bad input goes through one KLayout process,
# because KLayout's own start-up dominates the time of a run on a small cell.
# The command line and the single cell form of the deck run beside it.
@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slice_cases")
    paths = {entry.name: path for entry, path in cases.draw_all(folder)}
    paths.update({entry.name: path for entry, path in cases.draw_broken(folder)})
    reference = paths["hr_tdpl_reference_cell"]

    template_garbled = folder / "garbled.yaml"
    template_garbled.write_bytes(random.Random(cases.GARBLED_SEED).randbytes(cases.GARBLED_BYTES))
    template_partial = folder / "partial.yaml"
    template_partial.write_text(cases.TEMPLATE.read_text().replace("phase:", "phase_lines:"))

    jobs = {name: Job(path) for name, path in paths.items()}
    jobs.update({
        "missing_gds":       Job(folder / "hr_tdpl_missing.gds"),
        "garbled_gds":       Job(cases.draw_garbled(folder)),
        "wrong_top":         Job(cases.draw_wrong_top(folder)),
        "missing_template":  Job(reference, folder / "missing.yaml"),
        "garbled_template":  Job(reference, template_garbled),
        "partial_template":  Job(reference, template_partial),
        "unknown_kind":      Job(reference, cases.TEMPLATE, "nokind"),
        "row_as_slice":      Job(paths["hr_phase_reference"], cases.TEMPLATE, "slice"),
        "slice_as_row":      Job(paths["hr_tdpl_reference_two_bits"], cases.TEMPLATE, "row"),
    })
    jobs.update({f"built:{cell}": Job(REPOSITORY / "build" / "gds" / f"{cell}.gds")
                 for cell in LIBRARY})
    jobs["reference_last"] = Job(reference)

    command = [sys.executable, "-m", "hedgerail.slicecheck", str(reference),
               str(paths["hr_tdpl_vss_rail_narrow"]), str(folder / "hr_tdpl_missing.gds")]
    command_line = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                    text=True, cwd=REPOSITORY)

    single = {}
    for name, path in (("checked", paths["hr_tdpl_vss_rail_narrow"]),
                       ("missing", folder / "hr_tdpl_missing.gds")):
        report = folder / f"single_{name}.lyrdb"
        command = ["klayout", "-b", "-r", str(slicecheck.DECK), "-rd", f"input={path}",
                   "-rd", f"report={report}", "-rd", f"template={cases.TEMPLATE}"]
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        single[name] = (process, report)

    results = dict(zip(jobs, slicecheck.judge(jobs.values())))

    output, errors = command_line.communicate(timeout=300)
    for name, (process, report) in single.items():
        single[name] = (process.communicate(timeout=300)[0], process.returncode, report)
    return {"results": results, "paths": paths, "single": single,
            "command_line": (command_line.returncode, output.splitlines())}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entry", [listed(entry) for entry in GOOD])
def test_legal_cell_passes(runs, entry):
    assert judge_case(entry, runs["results"][entry.name]) == set()


@pytest.mark.parametrize("entry", [listed(entry) for entry in BAD])
def test_case_breaks_its_rules(runs, entry):
    assert judge_case(entry, runs["results"][entry.name]) == entry.rules


def test_listed_miss_that_passes_fails_the_run():
    mark = listed(cases.Case("hr_tdpl_listed", "SL.d", None, miss="seen passing")).marks[0]

    assert mark.name == "xfail" and mark.kwargs["strict"] is True


@pytest.mark.parametrize("entry", BROKEN, ids=[entry.name for entry in BROKEN])
def test_broken_case_fails_naming_it(runs, entry):
    with pytest.raises(SliceCheckError, match=f"case {entry.name}: "):
        judge_case(entry, runs["results"][entry.name])


@pytest.mark.parametrize("cell", LIBRARY)
def test_built_cell_passes(runs, cell):
    assert rules_of(runs["results"][f"built:{cell}"]) == []


def test_legal_cell_after_failing_cells_passes(runs):
    assert rules_of(runs["results"]["reference_last"]) == []


def test_kind_option_overrides_name(runs):
    assert rules_of(runs["results"]["row_as_slice"]) == ["SL.b"]
    assert rules_of(runs["results"]["slice_as_row"]) == []


def test_single_cell_form(runs):
    output, status, report = runs["single"]["checked"]
    assert status == 0, output
    assert [item.rule for item in slicecheck.read_report(report, "hr_tdpl_vss_rail_narrow")] == ["SL.d"]

    output, status, report = runs["single"]["missing"]
    assert status != 0
    assert "hr_tdpl_missing.gds not found" in output


# ----------------------------------------------------------------------------
# Inputs that must stop the deck
# ----------------------------------------------------------------------------

BAD_INPUTS = [
    ("missing_gds",      "hr_tdpl_missing",        "not found"),
    ("garbled_gds",      "hr_tdpl_garbled",        "not a readable GDS"),
    ("wrong_top",        "hr_tdpl_wrong_top",      "has no cell hr_tdpl_wrong_top"),
    ("missing_template", "hr_tdpl_reference_cell", "not found"),
    ("garbled_template", "hr_tdpl_reference_cell", "template"),
    ("partial_template", "hr_tdpl_reference_cell", "template lacks phase"),
    ("unknown_kind",     "hr_tdpl_reference_cell", "kind nokind"),
]


@pytest.mark.parametrize("job, cell, words", BAD_INPUTS)
def test_bad_input_fails(runs, job, cell, words):
    result = runs["results"][job]
    assert isinstance(result, SliceCheckError)
    assert str(result).startswith(f"{cell}: ")
    assert words in str(result)


def test_bad_rows_leave_the_others_judged(runs):
    failed = {job for job, result in runs["results"].items() if isinstance(result, SliceCheckError)}
    assert failed == {job for job, cell, words in BAD_INPUTS} | {cases.TOP_MISSING.name}


def test_missing_klayout_fails(runs, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SliceCheckError, match="klayout not found"):
        slicecheck.check(runs["paths"]["hr_tdpl_reference_cell"])


# ----------------------------------------------------------------------------
# Deck runs that go wrong
# ----------------------------------------------------------------------------

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database><top-cell>{cell}</top-cell><categories/><items/></report-database>
"""


def checked(row, job):
    return json.dumps({"row": row, "cell": job["topcell"], "rules": ["SL.a"]}), job["topcell"]


def left_out(row, job):
    return None, None


def garbled(row, job):
    return "{", None


def without_report(row, job):
    return checked(row, job)[0], None


def report_of_other_cell(row, job):
    return checked(row, job)[0], "c0"


def other_cell_checked(row, job):
    return json.dumps({"row": row, "cell": "c0", "rules": ["SL.a"]}), "c0"


def stand_in(monkeypatch, second, returncode=0):
    """Replaces KLayout by a run that judges c0 clean and c1 by second."""
    def run(command, timeout):
        values = dict(argument.split("=", 1) for argument in command if "=" in argument)
        jobs = json.loads(Path(values["manifest"]).read_text())
        with open(values["status"], "w") as status:
            for row, job in enumerate(jobs):
                line, report = (checked if row == 0 else second)(row, job)
                if report is not None:
                    Path(job["report"]).write_text(LYRDB.format(cell=report))
                if line is not None:
                    status.write(line + "\n")
        output = "ERROR: deck stopped" if returncode else ""
        return subprocess.CompletedProcess(command, returncode, output, "")

    monkeypatch.setattr(slicecheck, "run_klayout", run)
    return slicecheck.judge([Job(Path("c0.gds")), Job(Path("c1.gds"))])


@pytest.mark.parametrize("second, returncode, words", [
    (left_out, 1, "deck failed while checking c1: ERROR: deck stopped"),
    (garbled,  0, "line 2 garbled"),
])
def test_failed_run_fails_every_cell(monkeypatch, second, returncode, words):
    results = stand_in(monkeypatch, second, returncode)
    assert [type(result) for result in results] == [SliceCheckError, SliceCheckError]
    assert all(words in str(result) for result in results)


@pytest.mark.parametrize("second, words", [
    (left_out,             "did not check this cell"),
    (without_report,       "wrote no report"),
    (report_of_other_cell, "is for cell 'c0'"),
    (other_cell_checked,   "checked cell 'c0' instead"),
])
def test_row_without_verdict_fails(monkeypatch, second, words):
    first, result = stand_in(monkeypatch, second)
    assert first == slicecheck.Verdict("c0", [], ("SL.a",))
    assert isinstance(result, SliceCheckError)
    assert str(result).startswith("c1: ")
    assert words in str(result)


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>c</top-cell>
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


def test_report_item_of_another_cell_fails(tmp_path):
    path = tmp_path / "c.lyrdb"
    path.write_text(REPORT.format(rule="'SL.e'").replace("<cell>c</cell>", "<cell>d</cell>", 1))
    with pytest.raises(slicecheck.SliceCheckError, match="item of cell 'd'"):
        slicecheck.read_report(path, "c")


def test_report_with_unknown_rule_fails(tmp_path):
    path = tmp_path / "c.lyrdb"
    path.write_text(REPORT.format(rule="'SL.z'"))
    with pytest.raises(slicecheck.SliceCheckError, match="unknown rule"):
        slicecheck.read_report(path, "c")


@pytest.mark.parametrize("content", [None, b"", b"<report-database><items>", b"<other/>", b"<report-database/>"])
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
