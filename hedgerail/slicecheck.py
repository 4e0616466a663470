# ============================================================================
# slicecheck.py    runs the slice rule deck on cell GDS files
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hedgerail.template import DEFAULT_PATH

ROOT     = Path(__file__).resolve().parents[1]
DECK     = ROOT / "rules" / "slice.drc"
TEMPLATE = DEFAULT_PATH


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
        counts[rule] = counts.get(rule, 0) + 1

    return [Violation(cell, rule, count, messages[rule]) for rule, count in sorted(counts.items())]


# ----------------------------------------------------------------------------
# Deck run
# ----------------------------------------------------------------------------

def check(gds, template=TEMPLATE, kind=None):
    """Runs the deck on one GDS; returns its violations, raises if it cannot run."""
    gds = Path(gds)
    cell = gds.name.removesuffix(".gds")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise SliceCheckError(f"{cell}: klayout not found on PATH")

    with tempfile.TemporaryDirectory(prefix="slicecheck_") as folder:
        report = Path(folder) / f"{cell}.lyrdb"
        command = [klayout, "-b", "-r", str(DECK),
                   "-rd", f"input={gds}",
                   "-rd", f"report={report}",
                   "-rd", f"template={template}"]
        if kind:
            command += ["-rd", f"kind={kind}"]
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SliceCheckError(f"{cell}: klayout did not run: {error}") from error

        # KLayout writes the report even when the deck stops on an error, so
        # the exit code decides first.
        if run.returncode != 0:
            errors = [line for line in (run.stdout + run.stderr).splitlines() if "ERROR" in line]
            detail = errors[0] if errors else f"exit code {run.returncode}"
            raise SliceCheckError(f"{cell}: deck failed: {detail}")
        if not report.is_file():
            raise SliceCheckError(f"{cell}: deck wrote no report")
        return read_report(report, cell)


def check_all(paths, template=TEMPLATE, kind=None):
    """Runs check over many GDS in parallel; each result is a list or an error."""
    def guarded(path):
        try:
            return check(path, template, kind)
        except SliceCheckError as error:
            return error

    workers = max(1, min(len(paths), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(guarded, paths))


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
