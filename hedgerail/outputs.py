# ============================================================================
# outputs.py    output rise of every cell at its largest load
# ============================================================================

import argparse
import sys
from pathlib import Path

from hedgerail import balance, liberty
from hedgerail import template as slice_template

REPOSITORY = Path(__file__).resolve().parents[1]
LIBRARY    = REPOSITORY / "build" / "lib" / "hedgerail_typ_1p20V_25C.lib"
ROW_PREFIX = "check:output_rise:"

PICO  = 1e12
FEMTO = 1e15


class OutputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def check_units(library, where):
    for key, unit in (("time_unit", liberty.TIME_UNIT), ("capacitive_load_unit", "1pf")):
        found = "".join(library.attributes.get(key, "")).replace('"', "").replace(" ", "").lower()
        if found != unit.lower():
            raise OutputError(f"{where}: {key} is {found or 'missing'}, expected {unit}")


def slowest_rise(cell, slew, load, where):
    """Largest rise_transition of any output arc of a cell, in seconds."""
    worst = None
    for pin in cell.children:
        if pin.kind != "pin" or pin.attributes.get("direction") != "output":
            continue
        for timing in pin.children:
            if timing.kind != "timing":
                continue
            for table in timing.children:
                if table.kind != "rise_transition":
                    continue
                value = liberty.table_value(table, slew * 1e9, load * 1e12, where)
                found = (value * 1e-9, pin.arguments[0], timing.attributes.get("related_pin", "?").strip('"'))
                if worst is None or found[0] > worst[0]:
                    worst = found
    if worst is None:
        raise OutputError(f"{where}: cell {cell.arguments[0]} has no rise_transition table")
    return worst


def check(path, cells, limit, slew, load, accepted):
    """Report lines and exit status of the rise check of the named cells."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        return [f"ERROR {error}"], 2

    try:
        check_units(library, path)
    except OutputError as error:
        return [f"ERROR {error}"], 2
    found = {group.arguments[0]: group for group in library.children if group.kind == "cell"}

    lines  = []
    status = 0
    for name in cells:
        if name not in found:
            lines.append(f"ERROR {path}: no cell {name}")
            status = 2
            continue
        try:
            rise, pin, related = slowest_rise(found[name], slew, load, path)
        except (OutputError, liberty.LibertyError) as error:
            lines.append(f"ERROR {error}")
            status = 2
            continue

        over = rise > limit
        line = f"{name:16s} {rise * PICO:6.1f} ps  {related} to {pin} rise at {load * FEMTO:g} fF"
        if over and name in accepted:
            line += f"  over {limit * PICO:g} ps, pending {ROW_PREFIX}{name}"
        elif over:
            line += f"  over {limit * PICO:g} ps"
            status = max(status, 1)
        elif name in accepted:
            line += f"  stale pending row {ROW_PREFIX}{name}"
            status = max(status, 1)
        lines.append(line)
    return lines, status


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="hedgerail.outputs",
                                     description="output rise of each cell at the largest load of its tables")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib",      type=Path, default=LIBRARY)
    parser.add_argument("--pending",  type=Path, default=balance.PENDING)
    parser.add_argument("--template", type=Path, default=None)
    options = parser.parse_args(argv)

    try:
        template = slice_template.load(options.template)
        limit    = slice_template.require_number(template, "output_stage.rise_ps") / PICO
        slew     = slice_template.require_number(template, "output_stage.slew_ps") / PICO
        load     = slice_template.require_number(template, "output_stage.load_ff") / FEMTO
        accepted = balance.read_pending(options.pending, ROW_PREFIX)
        lines, status = check(options.lib, options.cells, limit, slew, load, accepted)
    except (slice_template.TemplateError, balance.BalanceError, OutputError) as error:
        print(f"ERROR {error}")
        return 2

    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
