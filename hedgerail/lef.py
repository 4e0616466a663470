# ============================================================================
# lef.py    LEF abstracts of hedgerail cells from their GDS
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from hedgerail import template as slice_template

REPOSITORY = Path(__file__).resolve().parents[1]

METALS     = ("Metal1", "Metal2", "Metal3")
GDS_HEADER = b"\x00\x06\x00\x02"

SUPPLIES = {
    "VDD": ("POWER",  "rails.vdd_y"),
    "VSS": ("GROUND", "rails.vss_y"),
}

DIRECTIONS = {
    "input":  "INPUT",
    "output": "OUTPUT",
    "inout":  "INOUT",
}

NET_TYPES = {"wire", "reg", "logic", "tri", "signed", "unsigned"}


class CellError(Exception):
    pass


# ----------------------------------------------------------------------------
# Template values
# ----------------------------------------------------------------------------

@dataclass
class Rules:
    grid:        float
    site_name:   str
    site_width:  float
    site_height: float
    rail_layer:  str
    rail_width:  float
    rail_y:      dict
    layers:      dict


def layer_pair(template, name):
    value = slice_template.require(template, f"layers.{name}")

    valid = (isinstance(value, list) and len(value) == 2
             and all(isinstance(number, int) and not isinstance(number, bool) and number >= 0
                     for number in value))
    if not valid:
        raise slice_template.TemplateError(
            f"{getattr(template, 'path', 'slice template')}: key layers.{name} is not a (layer, datatype) pair")
    return tuple(value)


def read_rules(template):
    number = slice_template.require_number

    layers = {"prBoundary": layer_pair(template, "prBoundary")}
    for metal in METALS:
        for suffix in ("", "_pin", "_lbl"):
            layers[metal + suffix] = layer_pair(template, metal + suffix)

    rail_layer = str(slice_template.require(template, "rails.layer"))
    if rail_layer not in METALS:
        raise slice_template.TemplateError(
            f"{getattr(template, 'path', 'slice template')}: key rails.layer names {rail_layer}, not a LEF metal")

    return Rules(
        grid        = number(template, "grid"),
        site_name   = str(slice_template.require(template, "site.name")),
        site_width  = number(template, "site.width"),
        site_height = number(template, "site.height"),
        rail_layer  = rail_layer,
        rail_width  = number(template, "rails.width"),
        rail_y      = {name: number(template, key) for name, (_, key) in SUPPLIES.items()},
        layers      = layers,
    )


# ----------------------------------------------------------------------------
# Schematic and Verilog model
# ----------------------------------------------------------------------------

def spice_lines(text):
    lines = []

    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", " " + raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_schematic(path, cell):
    try:
        text = path.read_text()
    except OSError as error:
        raise CellError(f"cannot read schematic {path} ({error.strerror})") from error

    ports = None
    nets  = set()

    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()

        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word)
            continue

        if keyword == ".ends":
            break
        if keyword.startswith("."):
            continue
        nets.update(word.lower() for word in words[1:] if "=" not in word)
    else:
        if ports is not None:
            raise CellError(f"{path}: subckt {cell} has no .ends")

    if ports is None:
        raise CellError(f"{path}: no .subckt {cell}")

    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise CellError(f"{path}: port {', '.join(repeated)} listed twice")

    for supply in SUPPLIES:
        if supply not in ports:
            raise CellError(f"{path}: subckt {cell} has no {supply} port")

    return ports, nets


def read_verilog(path, cell):
    try:
        text = path.read_text()
    except OSError as error:
        raise CellError(f"cannot read Verilog model {path} ({error.strerror})") from error

    text  = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text  = re.sub(r"//[^\n]*", " ", text)
    match = re.search(rf"\bmodule\s+{re.escape(cell)}\b(.*?)\bendmodule\b", text, flags=re.S)
    if match is None:
        raise CellError(f"{path}: no module {cell}")

    tokens     = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*|\\\S+|\[[^\]]*\]|[;,()]", match.group(1))
    directions = {}
    direction  = None

    for token in tokens:
        if token in DIRECTIONS:
            direction = DIRECTIONS[token]
        elif token in (";", "(", ")"):
            direction = None
        elif direction is None or token == "," or token in NET_TYPES or token.startswith("["):
            continue
        elif directions.get(token, direction) != direction:
            raise CellError(f"{path}: port {token} declared both {directions[token]} and {direction}")
        else:
            directions[token] = direction
    return directions


def port_directions(cells_dir, cell):
    schematic = cells_dir / cell / f"{cell}.spice"
    verilog   = cells_dir / cell / f"{cell}.v"

    ports, nets = read_schematic(schematic, cell)
    declared    = read_verilog(verilog, cell)

    for name in declared:
        if name not in ports:
            raise CellError(f"{verilog}: port {name} is not a port of {schematic.name}")

    directions = {}
    for port in ports:
        if port in SUPPLIES:
            directions[port] = "INOUT"
        elif port in declared:
            directions[port] = declared[port]
        else:
            raise CellError(f"{verilog}: port {port} has no input or output declaration")
    return directions, nets


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

@dataclass
class Abstract:
    name:   str
    dbu:    float
    width:  int
    height: int
    site:   str
    pins:   dict = field(default_factory=dict)
    obs:    dict = field(default_factory=dict)


def to_dbu(value, dbu, what):
    count = round(value / dbu)
    if abs(count * dbu - value) > dbu * 1e-6:
        raise CellError(f"{what} {value} is not a whole number of database units ({dbu})")
    return count


def where(point, dbu):
    return f"({micron(point.x, dbu)}, {micron(point.y, dbu)})"


def box_text(box, dbu):
    return f"{micron(box.left, dbu)} {micron(box.bottom, dbu)} {micron(box.right, dbu)} {micron(box.top, dbu)}"


def open_layout(gds):
    if not gds.is_file():
        raise CellError(f"GDS {gds} is missing")

    try:
        with gds.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CellError(f"cannot read GDS {gds} ({error.strerror})") from error
    if header != GDS_HEADER:
        raise CellError(f"{gds} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CellError(f"cannot read GDS {gds} ({str(error).split(' in Layout.read')[0]})") from error
    return layout


def read_boundary(layout, top, rules):
    index  = layout.layer(*rules.layers["prBoundary"])
    shapes = [shape for shape in top.shapes(index).each() if shape.is_box() or shape.is_polygon() or shape.is_path()]

    if not shapes:
        raise CellError("no prBoundary {}/{} shape in the top cell".format(*rules.layers["prBoundary"]))
    if len(shapes) > 1:
        raise CellError(f"{len(shapes)} prBoundary shapes in the top cell, expected one")

    polygon = shapes[0].polygon
    box     = polygon.bbox()
    if not polygon.is_box():
        raise CellError(f"prBoundary is not a rectangle (bounding box {box_text(box, layout.dbu)})")
    if box.width() <= 0 or box.height() <= 0:
        raise CellError("prBoundary has no area")
    if box.left != 0 or box.bottom != 0:
        raise CellError(f"prBoundary starts at {where(box.p1, layout.dbu)}, not at the origin")
    return box


def classify_labels(layout, top, metal, pin_polygons, rules):
    index  = layout.layer(*rules.layers[metal + "_lbl"])
    placed = []
    loose  = []

    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        text  = shape.text
        point = db.Point(text.x, text.y)
        hits  = [number for number, polygon in enumerate(pin_polygons) if polygon.inside(point)]

        if hits:
            placed.append((text.string, point, hits))
        else:
            loose.append((text.string, point))
    return placed, loose


def read_metal(layout, top, metal, ports, nets, rules):
    dbu        = layout.dbu
    metal_area = db.Region(top.begin_shapes_rec(layout.layer(*rules.layers[metal])))
    pin_area   = db.Region(top.shapes(layout.layer(*rules.layers[metal + "_pin"])))
    metal_area.merge()
    pin_area.merge()

    pin_polygons = list(pin_area.each())
    placed, loose = classify_labels(layout, top, metal, pin_polygons, rules)

    for name, point in loose:
        if name in ports:
            raise CellError(f"label {name} on {metal} at {where(point, dbu)} lies on no {metal} pin shape")
        if name.lower() not in nets:
            raise CellError(f"label {name} on {metal} at {where(point, dbu)} names no port or net of the schematic")

    owner = {}
    for name, point, hits in placed:
        if name not in ports:
            raise CellError(f"label {name} on a {metal} pin shape at {where(point, dbu)} names no port of the schematic")
        for number in hits:
            if owner.setdefault(number, name) != name:
                raise CellError(f"{metal} pin shape at {box_text(pin_polygons[number].bbox(), dbu)} "
                                f"carries labels {owner[number]} and {name}")

    pins_of    = {}
    unlabelled = []
    for number, polygon in enumerate(pin_polygons):
        if number not in owner:
            unlabelled.append(f"{metal} pin shape at {box_text(polygon.bbox(), dbu)} carries no label")
            continue
        if not (db.Region(polygon) - metal_area).is_empty():
            raise CellError(f"{metal} pin shape of {owner[number]} at {box_text(polygon.bbox(), dbu)} "
                            f"is not covered by {metal}")
        pins_of.setdefault(owner[number], db.Region()).insert(polygon)

    pins      = {}
    obstacles = db.Region()
    for polygon in metal_area.each():
        piece  = db.Region(polygon)
        owners = sorted(name for name, region in pins_of.items() if not piece.interacting(region).is_empty())

        if len(owners) > 1:
            raise CellError(f"{metal} shape at {box_text(polygon.bbox(), dbu)} joins pins {' and '.join(owners)}")
        if owners:
            pins.setdefault(owners[0], db.Region()).insert(polygon)
        else:
            obstacles.insert(polygon)
    return pins, obstacles, unlabelled


def rectangles(region, metal, dbu, grid):
    boxes = []

    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        if not polygon.is_box():
            raise CellError(f"{metal} shape near {box_text(polygon.bbox(), dbu)} is not Manhattan")
        box = polygon.bbox()
        for value in (box.left, box.bottom, box.right, box.top):
            if value % grid:
                raise CellError(f"{metal} shape at {box_text(box, dbu)} is off the {micron(grid, dbu)} um grid")
        boxes.append(box)
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def check_rails(regions, width, rules, dbu):
    rail_width = to_dbu(rules.rail_width, dbu, "rail width")

    for supply in SUPPLIES:
        bottom = to_dbu(rules.rail_y[supply], dbu, f"{supply} rail height") - rail_width // 2
        rail   = db.Box(0, bottom, width, bottom + rail_width)
        own    = regions.get(supply, {}).get(rules.rail_layer, db.Region())

        if not (db.Region(rail) - own).is_empty():
            raise CellError(f"{supply} pin does not cover the {rules.rail_layer} rail {box_text(rail, dbu)}")


def read_cell(gds, cell, directions, nets, rules):
    layout = open_layout(gds)
    top    = layout.cell(cell)

    if top is None:
        raise CellError(f"{gds} has no top cell {cell}")
    if top.is_empty():
        raise CellError(f"top cell {cell} in {gds} is empty")

    dbu          = layout.dbu
    grid         = to_dbu(rules.grid, dbu, "grid")
    site_width   = to_dbu(rules.site_width, dbu, "site width")
    site_height  = to_dbu(rules.site_height, dbu, "site height")
    boundary     = read_boundary(layout, top, rules)

    if boundary.width() % site_width:
        raise CellError(f"width {micron(boundary.width(), dbu)} is not a multiple of the "
                        f"{micron(site_width, dbu)} site width")
    if boundary.height() != site_height:
        raise CellError(f"height {micron(boundary.height(), dbu)} is not the "
                        f"{micron(site_height, dbu)} site height")

    abstract = Abstract(cell, dbu, boundary.width(), boundary.height(), rules.site_name)
    regions  = {}
    blocked  = {}
    stray    = []
    for metal in METALS:
        pins, obstacles, unlabelled = read_metal(layout, top, metal, directions, nets, rules)
        for name, region in pins.items():
            regions.setdefault(name, {})[metal] = region
        if not obstacles.is_empty():
            blocked[metal] = obstacles
        stray += unlabelled

    missing = [port for port in directions if port not in regions]
    if missing:
        raise CellError(f"port {', '.join(missing)} has no label on a pin shape")
    if stray:
        raise CellError(stray[0])

    check_rails(regions, boundary.width(), rules, dbu)

    for port in directions:
        abstract.pins[port] = {metal: rectangles(region, metal, dbu, grid)
                               for metal, region in regions[port].items()}
    for metal, region in blocked.items():
        abstract.obs[metal] = rectangles(region, metal, dbu, grid)
    return abstract


# ----------------------------------------------------------------------------
# LEF text
# ----------------------------------------------------------------------------

def micron(value, dbu):
    text = format((Decimal(value) * Decimal(repr(dbu))).normalize(), "f")
    return "0" if text in ("-0", "0") else text


def rect_lines(boxes, dbu, indent):
    return [f"{indent}RECT {box_text(box, dbu)} ;" for box in boxes]


def macro_text(abstract, directions):
    dbu   = abstract.dbu
    name  = abstract.name
    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {micron(abstract.width, dbu)} BY {micron(abstract.height, dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {abstract.site} ;",
    ]

    for port, layers in abstract.pins.items():
        lines += [f"  PIN {port}", f"    DIRECTION {directions[port]} ;"]
        if port in SUPPLIES:
            lines += [f"    USE {SUPPLIES[port][0]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += ["    USE SIGNAL ;"]

        lines += ["    PORT"]
        for metal in METALS:
            if metal in layers:
                lines += [f"      LAYER {metal} ;"] + rect_lines(layers[metal], dbu, "        ")
        lines += ["    END", f"  END {port}"]

    if abstract.obs:
        lines += ["  OBS"]
        for metal in METALS:
            if metal in abstract.obs:
                lines += [f"    LAYER {metal} ;"] + rect_lines(abstract.obs[metal], dbu, "      ")
        lines += ["  END"]

    lines += [f"END {name}", ""]
    return "\n".join(lines)


def library_text(macros):
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head) + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="hedgerail.lef", description="Write the LEF abstracts of hedgerail cells.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds-dir",   type=Path, default=REPOSITORY / "build" / "gds")
    parser.add_argument("--cells-dir", type=Path, default=REPOSITORY / "cells")
    parser.add_argument("--template",  type=Path, default=None)
    parser.add_argument("--out",       type=Path, required=True)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)

    try:
        rules = read_rules(slice_template.load(options.template))
    except slice_template.TemplateError as error:
        print(f"hedgerail.lef: {error}", file=sys.stderr)
        return 1

    macros   = []
    failures = [f"{cell}: named more than once" for cell in sorted(set(options.cells))
                if options.cells.count(cell) > 1]
    for cell in options.cells:
        try:
            directions, nets = port_directions(options.cells_dir, cell)
            abstract = read_cell(options.gds_dir / f"{cell}.gds", cell, directions, nets, rules)
            macros.append(macro_text(abstract, directions))
        except CellError as error:
            failures.append(f"{cell}: {error}")

    # A failed run removes the old LEF, so that no stale file passes for this one.
    if failures:
        for failure in failures:
            print(f"hedgerail.lef: {failure}", file=sys.stderr)
        options.out.unlink(missing_ok=True)
        return 1

    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(library_text(macros))
    print(f"hedgerail.lef: wrote {len(macros)} macros to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
