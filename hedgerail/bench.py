# ============================================================================
# bench.py    runs a SPICE bench on an extracted cell
# ============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hedgerail import spice

ROOT     = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "extracted"
RUNS     = ROOT / "build" / "bench"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_bench(path):
    path = Path(path)
    try:
        body = path.read_text()
    except OSError as error:
        raise BenchError(f"bench {path}: cannot read it ({error.strerror})") from error
    if not body.strip():
        raise BenchError(f"bench {path}: the file is empty")
    return body


def find_netlist(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"{cell}: no extracted netlist {path}")
    return path


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def printed(text, label):
    names = []
    for line in text.splitlines():
        match = spice.MEASURE.match(line)
        if match and match.group(1) not in names:
            names.append(match.group(1))
    if not names:
        raise BenchError(f"{label}: ngspice printed no measurement")
    return names


def run_corner(body, netlist, corner, folder, label, names):
    deck = spice.header(corner, netlist) + "\n" + body.rstrip() + "\n.end\n"
    text = spice.run(deck, folder, label)
    return spice.measurements(text, names or printed(text, label), label)


def run_bench(bench, cell, names=None, netlists=NETLISTS, runs=RUNS, corners=None, workers=None):
    bench = Path(bench)
    body = read_bench(bench)
    netlist = find_netlist(netlists, cell)
    corners = corners or spice.load_corners()
    workers = workers or len(os.sched_getaffinity(0))

    def run_at(corner):
        label = f"bench {bench.name} on {cell} at {corner.name}"
        folder = Path(runs) / bench.stem / corner.name
        return run_corner(body, netlist, corner, folder, label, names)

    with ThreadPoolExecutor(max_workers=min(workers, len(corners))) as pool:
        results = list(pool.map(run_at, corners))
    return {corner.name: values for corner, values in zip(corners, results)}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hedgerail.bench")
    parser.add_argument("bench")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlists", default=NETLISTS)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--measure", action="append", metavar="NAME")
    arguments = parser.parse_args(argv)

    try:
        results = run_bench(arguments.bench, arguments.cell, arguments.measure,
                            arguments.netlists, arguments.runs)
    except (BenchError, spice.SpiceError) as error:
        print(f"bench: error: {error}", file=sys.stderr)
        return 1

    corner_width = max(len(corner) for corner in results)
    name_width = max(len(name) for values in results.values() for name in values)
    for corner, values in results.items():
        for name, value in values.items():
            print(f"{corner:<{corner_width}}  {name:<{name_width}} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
