# ============================================================================
# slicecheck.py    runs the slice rule deck on cell GDS files
# ============================================================================

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from hedgerail.template import DEFAULT_PATH

ROOT                = Path(__file__).resolve().parents[1]
DECK                = ROOT / "rules" / "slice.drc"
TEMPLATE            = DEFAULT_PATH

# hang guard, seconds
HANG_GUARD          = 300
HANG_GUARD_PER_CELL = 10


class SliceCheckError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    cell:    str
    rule:    str
    count:   int
    message: str

    def line(self):
        return f"{self.cell}  {self.rule}  {self.count}  {self.message}"


@dataclass(frozen=True)
class Job:
    gds:      Path
    template: Path = TEMPLATE
    kind:     str | None = None
    cell:     str | None = None

    @property
    def name(self):
        return self.cell or Path(self.gds).name.removesuffix(".gds")


@dataclass(frozen=True)
class Verdict:
    cell:       str
    violations: list
    rules:      tuple


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def read_report(path, cell):
    """Violations per rule in a lyrdb report; raises if it cannot be read."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SliceCheckError(f"{cell}: report {path} unreadable: {error}") from error
    if root.tag != "report-database":
        raise SliceCheckError(f"{cell}: {path} is not a lyrdb report")

    top = root.findtext("top-cell")
    if top != cell:
        raise SliceCheckError(f"{cell}: report {path} is for cell {top!r}")

    messages = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name:
            messages[name] = (category.findtext("description") or "").strip()

    counts = {}
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in messages:
            raise SliceCheckError(f"{cell}: report {path} names unknown rule {rule!r}")
        owner = (item.findtext("cell") or "").strip()
        if owner != cell:
            raise SliceCheckError(f"{cell}: report {path} holds a {rule} item of cell {owner!r}")
        counts[rule] = counts.get(rule, 0) + 1

    return [Violation(cell, rule, count, messages[rule]) for rule, count in sorted(counts.items())]


def read_status(path):
    """Status rows of a deck run by row number; raises if a line is garbled."""
    rows = {}
    if not path.is_file():
        return rows
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            entry = json.loads(line)
            rows[int(entry["row"])] = entry
        except (ValueError, TypeError, KeyError) as error:
            raise SliceCheckError(f"status {path} line {number} garbled: {error}") from error
    return rows


# ----------------------------------------------------------------------------
# Deck run
# ----------------------------------------------------------------------------

def run_klayout(command, timeout):
    return subprocess.run(command, capture_output=True, text=True, timeout=timeout)


def judge(jobs):
    """Checks every job in one KLayout process; each result is a Verdict or an error."""
    jobs = list(jobs)
    klayout = shutil.which("klayout")
    if klayout is None:
        return [SliceCheckError(f"{job.name}: klayout not found on PATH") for job in jobs]

    with tempfile.TemporaryDirectory(prefix="slicecheck_") as folder:
        folder   = Path(folder)
        manifest = folder / "manifest.json"
        status   = folder / "status.jsonl"
        reports  = [folder / f"{row}_{job.name}.lyrdb" for row, job in enumerate(jobs)]

        manifest.write_text(json.dumps([
            {"input": str(job.gds), "report": str(report), "template": str(job.template),
             "kind": job.kind, "topcell": job.name}
            for job, report in zip(jobs, reports)
        ]))

        command = [klayout, "-b", "-r", str(DECK),
                   "-rd", f"manifest={manifest}",
                   "-rd", f"status={status}"]
        try:
            run = run_klayout(command, HANG_GUARD + HANG_GUARD_PER_CELL * len(jobs))
        except (OSError, subprocess.TimeoutExpired) as error:
            return [SliceCheckError(f"{job.name}: klayout did not run: {error}") for job in jobs]

        try:
            rows = read_status(status)
        except SliceCheckError as error:
            return [SliceCheckError(f"{job.name}: {error}") for job in jobs]

        # A row error leaves the other rows judged, but a deck that stops
        # fails every row, naming the cell it was checking.
        if run.returncode != 0:
            errors = [line for line in (run.stdout + run.stderr).splitlines() if "ERROR" in line]
            detail = errors[0] if errors else f"exit code {run.returncode}"
            stopped = next((job.name for row, job in enumerate(jobs) if row not in rows), None)
            where = f" while checking {stopped}" if stopped else ""
            return [SliceCheckError(f"{job.name}: deck failed{where}: {detail}") for job in jobs]

        return [verdict(job, rows.get(row), report)
                for row, (job, report) in enumerate(zip(jobs, reports))]


def verdict(job, entry, report):
    if entry is None:
        return SliceCheckError(f"{job.name}: deck did not check this cell")
    if "error" in entry:
        return SliceCheckError(f"{job.name}: not checked: {entry['error']}")
    if entry.get("cell") != job.name:
        return SliceCheckError(f"{job.name}: deck checked cell {entry.get('cell')!r} instead")
    if not report.is_file():
        return SliceCheckError(f"{job.name}: deck wrote no report")
    try:
        return Verdict(job.name, read_report(report, job.name), tuple(entry.get("rules", ())))
    except SliceCheckError as error:
        return error


def check(gds, template=TEMPLATE, kind=None):
    """Runs the deck on one GDS; returns its violations, raises if it cannot run."""
    result = judge([Job(Path(gds), template, kind)])[0]
    if isinstance(result, SliceCheckError):
        raise result
    return result.violations


def check_all(paths, template=TEMPLATE, kind=None):
    """Runs the deck once over many GDS; each result is a list or an error."""
    results = judge(Job(Path(path), template, kind) for path in paths)
    return [result if isinstance(result, SliceCheckError) else result.violations
            for result in results]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="hedgerail.slicecheck",
                                     description="slice template rules for hedgerail cells")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("--kind", choices=["slice", "row"])
    options = parser.parse_args(argv)

    status = 0
    for path, result in zip(options.gds, check_all(options.gds, options.template, options.kind)):
        if isinstance(result, SliceCheckError):
            print(f"ERROR {result}")
            status = 2
            continue
        for violation in result:
            print(violation.line())
        if not result:
            print(f"{path.name.removesuffix('.gds')}  no violation")
        if result and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
