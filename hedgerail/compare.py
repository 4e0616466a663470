# ============================================================================
# compare.py    hedgerail cells beside the kit's static cells
# ============================================================================

import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from hedgerail import energy, lef, liberty, spice
from hedgerail import template as slice_template

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Cells and operating points
# ----------------------------------------------------------------------------

CELLS     = ("hr_tdpl_inv_1", "hr_sabl_inv_1", "hr_tdpl_and2_1", "hr_sabl_and2_1",
             "hr_tdpl_xor2_1", "hr_sabl_xor2_1")
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_and2_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_xnor2_1")

SLEW       = Decimal("20e-12")
DELAY_LOAD = Decimal("10e-15")
RISE_LOAD  = Decimal("40e-15")

DATA_PINS = ("A", "A_N")
RAILS     = ("Y", "Y_N")
KIT_DATA  = ("A",)

TIME_UNITS = {"fs": Decimal("1e-15"), "ps": Decimal("1e-12"), "ns": Decimal("1e-9"), "us": Decimal("1e-6")}
LOAD_UNITS = {"ff": Decimal("1e-15"), "pf": Decimal("1e-12")}

PICO  = Decimal("1e12")
FEMTO = Decimal("1e15")

DASH = "-"


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Units:
    time: Decimal
    load: Decimal


def library_units(library, where):
    time = library.attributes.get("time_unit")
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", time if isinstance(time, str) else "")
    if match is None or match.group(2).lower() not in TIME_UNITS:
        raise CompareError(f"{where}: no readable time_unit (found {time!r})")

    load = library.attributes.get("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2 or load[1].lower() not in LOAD_UNITS:
        raise CompareError(f"{where}: no readable capacitive_load_unit (found {load!r})")

    return Units(time=Decimal(match.group(1)) * TIME_UNITS[match.group(2).lower()],
                 load=Decimal(load[0]) * LOAD_UNITS[load[1].lower()])


def table(group, where):
    try:
        return liberty.table_grid(group, where)
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None


def bracket(values, point, name, where):
    """Lower grid index and fractional position of a point on one axis."""
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CompareError(f"{where}: {name} index is not two or more rising values")
    if not values[0] <= point <= values[-1]:
        raise CompareError(f"{where}: {name} {point:g} lies outside the table's "
                           f"{values[0]:g} to {values[-1]:g}")

    index = 0
    while index < len(values) - 2 and point > values[index + 1]:
        index += 1
    return index, (point - values[index]) / (values[index + 1] - values[index])


def interpolate(group, slew, load, where):
    """Bilinear value of a table at a slew and load given in library units."""
    slews, loads, rows = table(group, where)
    row, across   = bracket(slews, slew, "slew", f"{where} {group.kind}")
    column, along = bracket(loads, load, "load", f"{where} {group.kind}")

    near = rows[row][column] * (1 - along) + rows[row][column + 1] * along
    far  = rows[row + 1][column] * (1 - along) + rows[row + 1][column + 1] * along
    return near * (1 - across) + far * across


def worst(cell, outputs, related, kinds, slew, load, units, where):
    """Largest value in seconds of the tables of some kinds, from related pins to output pins.

    Every output must carry each kind from at least one related pin.
    """
    point = (float(slew / units.time), float(load / units.load))
    found = []

    for output in outputs:
        pin = cell.named("pin", output)
        if pin is None:
            raise CompareError(f"{where}: cell has no pin {output}")

        for kind in kinds:
            values = []
            for timing in pin.groups("timing"):
                if not set(timing.attributes.get("related_pin", "").split()) & set(related):
                    continue
                for group in timing.groups(kind):
                    label = f"{where}: {output} from {timing.attributes['related_pin']}"
                    values.append(interpolate(group, *point, label))
            if not values:
                raise CompareError(f"{where}: no {kind} arc from {' or '.join(related)} to {output}")
            found += values
    return max(found) * float(units.time)


def output_pin(cell, where):
    outputs = [pin.arguments[0] for pin in cell.groups("pin")
               if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise CompareError(f"{where}: {len(outputs)} output pins, expected one")
    return outputs[0]


def find_cell(library, name, path):
    cell = library.named("cell", name)
    if cell is None:
        raise CompareError(f"{path}: no cell {name}")
    return cell


def slew_thresholds(library):
    lower = library.attributes.get("slew_lower_threshold_pct_rise", "?")
    upper = library.attributes.get("slew_upper_threshold_pct_rise", "?")
    return f"{lower} to {upper} %"


# ----------------------------------------------------------------------------
# Cell boundary
# ----------------------------------------------------------------------------

def boundary(layout, name, path, rules):
    cell = layout.cell(name)
    if cell is None:
        raise CompareError(f"{path}: no cell {name}")

    try:
        box = lef.read_boundary(layout, cell, rules)
    except lef.CellError as error:
        raise CompareError(f"{path}: {name}: {error}") from error

    width = box.width() * layout.dbu
    sites = width / rules.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise CompareError(f"{path}: {name} is {width:g} um wide, not a whole number of "
                           f"{rules.site_width:g} um sites")
    return round(sites), width * box.height() * layout.dbu


def diffusion_share(layout, name, template, area):
    """Device Activ between the two tie strips, in % of the cell's area."""
    cell   = layout.cell(name)
    dbu    = layout.dbu
    low    = slice_template.require(template, "ties.vss_activ")[1]
    high   = slice_template.require(template, "ties.vdd_activ")[0]
    number, datatype = slice_template.require(template, "layers.Activ")
    activ  = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    box    = cell.bbox()
    band   = db.Region(db.Box(box.left, round(low / dbu), box.right, round(high / dbu)))
    return (activ & band).area() * dbu * dbu / area * 100


def free_tracks(layout, name, template, sites):
    """Pin tracks that a Metal2 wire could run along over the whole cell."""
    cell   = layout.cell(name)
    dbu    = layout.dbu
    x0     = slice_template.require_number(template, "pins.track_x0")
    pitch  = slice_template.require_number(template, "pins.track_pitch")
    clear  = (slice_template.require_number(template, "pins.width") / 2
              + slice_template.require_number(template, "devices.m2_space"))
    number, datatype = slice_template.require(template, "layers.Metal2")
    metal  = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
    box    = cell.bbox()

    free = []
    for k in range(1, sites - 1):
        x = x0 + k * pitch
        lane = db.Region(db.Box(round((x - clear) / dbu) + 1, box.bottom, round((x + clear) / dbu) - 1, box.top))
        if (lane & metal).is_empty():
            free.append(str(k))
    return " ".join(free)


def open_gds(path):
    try:
        return lef.open_layout(Path(path))
    except lef.CellError as error:
        raise CompareError(str(error)) from error


# ----------------------------------------------------------------------------
# Energy runs
# ----------------------------------------------------------------------------
# The meter prints its figures and keeps only each cycle's energy, rounded to
# 0.1 aJ, in energy.csv. The figures are therefore recomputed here from those
# files with the meter's own summary.

def bench_of(cell):
    benches = [bench for bench in energy.BENCHES.values() if bench.cell == cell]
    if len(benches) != 1:
        raise CompareError(f"{cell}: {len(benches)} energy benches, expected one")
    return benches[0]


def cycle_energies(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"{path}: cannot read energy run ({error.strerror})") from error

    try:
        return [float(row["energy_fj"]) * 1e-15 for row in rows]
    except (KeyError, TypeError, ValueError):
        raise CompareError(f"{path}: no readable energy_fj column") from None


def order_figures(runs, bench, corner, order):
    path = Path(runs) / bench.name / corner / order / "energy.csv"
    try:
        return energy.summary(cycle_energies(path))
    except energy.MeterError as error:
        raise CompareError(f"{path}: {error}") from error


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Inputs:
    liberty:     Path
    gds:         Path
    runs:        Path
    kit_liberty: Path
    kit_gds:     Path
    typical:     str
    corners:     tuple


def short(corner):
    return corner.split("_")[0]


def columns(corners):
    names = ["cell", "sites", "area_um2", "delay_ps", "rise_40ff_ps", "e_mean_fj"]
    for corner in corners:
        names += [f"ned_{short(corner)}_{order}_pct" for order in energy.ORDERS]
    return names + ["diffusion_pct", "free_metal2_tracks"]


def figure(value, digits):
    return f"{value:.{digits}f}"


def dual_rail_rows(inputs, rules):
    library = liberty.read(inputs.liberty)
    units   = library_units(library, inputs.liberty)
    rows    = []

    for name in CELLS:
        cell   = find_cell(library, name, inputs.liberty)
        where  = f"{inputs.liberty}: {name}"
        gds    = inputs.gds / f"{name}.gds"
        layout = open_gds(gds)
        sites, area = boundary(layout, name, gds, rules)

        delay = worst(cell, ("Y",), DATA_PINS, ("cell_rise",), SLEW, DELAY_LOAD, units, where)
        rise  = worst(cell, RAILS, DATA_PINS, ("rise_transition",), SLEW, RISE_LOAD, units, where)

        bench   = bench_of(name)
        typical = [order_figures(inputs.runs, bench, inputs.typical, order)["e_mean_fj"]
                   for order in bench.orders]
        row = [name, sites, figure(area, 4), figure(delay * 1e12, 2), figure(rise * 1e12, 2),
               figure(sum(typical) / len(typical), 3)]

        for corner in inputs.corners:
            for order in energy.ORDERS:
                if order in bench.orders:
                    row.append(figure(order_figures(inputs.runs, bench, corner, order)["ned_pct"], 3))
                else:
                    row.append(DASH)
        template = slice_template.load()
        rows.append(row + [figure(diffusion_share(layout, name, template, area), 1),
                           free_tracks(layout, name, template, sites)])
    return rows, library


def kit_rows(inputs, rules, width):
    library = liberty.read(inputs.kit_liberty)
    units   = library_units(library, inputs.kit_liberty)
    layout  = open_gds(inputs.kit_gds)
    rows    = []

    for name in KIT_CELLS:
        cell   = find_cell(library, name, inputs.kit_liberty)
        where  = f"{inputs.kit_liberty}: {name}"
        output = output_pin(cell, where)
        sites, area = boundary(layout, name, inputs.kit_gds, rules)

        delay = worst(cell, (output,), KIT_DATA, ("cell_rise", "cell_fall"), SLEW, DELAY_LOAD, units, where)
        rise  = worst(cell, (output,), KIT_DATA, ("rise_transition",), SLEW, RISE_LOAD, units, where)

        row = [name, sites, figure(area, 4), figure(delay * 1e12, 2), figure(rise * 1e12, 2)]
        template = slice_template.load()
        rows.append(row + [DASH] * (width - 2 - len(row)) + [figure(diffusion_share(layout, name, template, area), 1),
                                                              free_tracks(layout, name, template, sites)])
    return rows, library


def header(inputs, label, site, library, kit_library):
    typical = short(inputs.typical)
    every   = " and ".join(short(corner) for corner in inputs.corners)
    slew    = f"{SLEW * PICO:g} ps"
    return [
        "hedgerail cells beside the kit's nearest static cells, written by hedgerail/compare.py",
        f"Label {label} names the commit of the tree that built the inputs below.",
        f"Liberty           {inputs.liberty}",
        f"Kit Liberty       {inputs.kit_liberty}",
        f"GDS               {inputs.gds}",
        f"Kit GDS           {inputs.kit_gds}",
        f"Energy runs       {inputs.runs}",
        f"Sites and area are read from the prBoundary of each cell's GDS, on the {site:g} um site.",
        f"All timing is at the {typical} corner with a {slew} input slew.",
        f"delay_ps is at {DELAY_LOAD * FEMTO:g} fF. For a hedgerail cell it is the rise of Y after a "
        "rise of A or A_N in evaluation,",
        "with B settled, the largest cell_rise over those timing groups. For a kit cell it is A to the output,",
        "the larger of cell_rise and cell_fall over every A timing group.",
        f"rise_40ff_ps is the largest rise_transition at {RISE_LOAD * FEMTO:g} fF from the same data pins, "
        "on Y and Y_N for a hedgerail cell.",
        f"Slews are measured between {slew_thresholds(library)} of VDD in the hedgerail Liberty and between "
        f"{slew_thresholds(kit_library)} in the kit's,",
        f"and each table is read at its own {slew}, so the two input edges are not equally steep.",
        f"e_mean_fj is the mean cycle energy at {typical} averaged over the bench's arrival orders, and "
        f"ned_*_pct is each order's NED at {every}.",
        "Both are recomputed from each order's energy.csv with the meter's summary, as the meter keeps no "
        "figures on disk.",
        "The kit's static cells show a dash there, because they have no pre-charge phases and no energy bench.",
        "The inverters show a dash for a_late and b_late, because they have one input pair and only the "
        "together order.",
        "diffusion_pct is the cell's Activ between its two tie strips, in percent of the cell's area.",
        "free_metal2_tracks lists the pin tracks k, x = 0.24 + 0.48 k um, with no Metal2 of the cell within "
        "a wire's half width and the Metal2 space, so that a signal can pass over the cell on them.",
    ]


def report(build, kit, label, out):
    corners = tuple(corner.name for corner in spice.load_corners())
    inputs  = Inputs(
        liberty     = Path(build) / "lib" / f"hedgerail_{corners[0]}.lib",
        gds         = Path(build) / "gds",
        runs        = Path(build) / "energy",
        kit_liberty = Path(kit) / "lib" / f"sg13g2_stdcell_{corners[0]}.lib",
        kit_gds     = Path(kit) / "gds" / "sg13g2_stdcell.gds",
        typical     = corners[0],
        corners     = corners,
    )
    for path in (inputs.liberty, inputs.kit_liberty, inputs.kit_gds):
        if not path.is_file():
            raise CompareError(f"{path} is missing")

    rules = lef.read_rules(slice_template.load())
    names = columns(corners)

    dual_rail, library = dual_rail_rows(inputs, rules)
    static, kit_library = kit_rows(inputs, rules, len(names))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        for line in header(inputs, label, rules.site_width, library, kit_library):
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(names)
        writer.writerows(dual_rail + static)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's Liberty and GDS cannot be found")
    return Path(root) / spice.KIT / "libs.ref" / "sg13g2_stdcell"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hedgerail.compare")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--kit",   type=Path, default=None, help="the kit's sg13g2_stdcell folder")
    parser.add_argument("--label", required=True, help="commit of the tree that built --build")
    parser.add_argument("--out",   type=Path, required=True)
    arguments = parser.parse_args(argv)

    # A failed run removes the old report, so that no stale file passes for this one.
    try:
        report(arguments.build, arguments.kit or kit_folder(), arguments.label, arguments.out)
    except (CompareError, liberty.LibertyError, spice.SpiceError, slice_template.TemplateError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        arguments.out.unlink(missing_ok=True)
        return 1

    print(f"compare: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
