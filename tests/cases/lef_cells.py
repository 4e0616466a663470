# ============================================================================
# lef_cells.py    small cells that exercise the LEF writer
# ============================================================================

import random
import sys
from pathlib import Path

import klayout.db as db

REPOSITORY = Path(__file__).resolve().parents[2]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from hedgerail import template as slice_template  # noqa: E402

DBU    = 0.001
GOOD   = "tc_lef_good"
WIDE   = "tc_lef_wide"
DEVICE = "tc_lef_device"

SITES = {
    GOOD: 6,
    WIDE: 8,
}

# Layout changes, each drawn into its own cell tc_lef_CHANGE
PASSING_CHANGES = (
    "label_on_edge",
)

FAILING_CHANGES = (
    "no_label",
    "label_off_pin",
    "unknown_port",
    "double_label",
    "unknown_net",
    "unlabelled_pin",
    "shorted_pins",
    "pin_uncovered",
    "width_off_site",
    "height_off_site",
    "rail_short",
    "no_boundary",
    "off_grid",
    "not_manhattan",
    "empty",
    "wrong_top",
)

# View changes, drawn like the good cell
VIEW_CHANGES = (
    "no_direction",
    "verilog_extra",
    "no_supply",
)

FILE_CHANGES = (
    "garbled",
    "truncated",
    "missing",
)


def case_name(change):
    return f"tc_lef_{change}"


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

class Geometry:
    """Named rectangles of the test cell in um, all taken from the template."""

    def __init__(self, template, sites):
        def value(key):
            return slice_template.require(template, key)

        def track(k):
            return value("pins.track_x0") + k * value("pins.track_pitch")

        self.grid   = value("grid")
        self.width  = sites * value("site.width")
        self.height = value("site.height")

        rail_half = value("rails.width") / 2
        self.vss  = (0, value("rails.vss_y") - rail_half, self.width, value("rails.vss_y") + rail_half)
        self.vdd  = (0, value("rails.vdd_y") - rail_half, self.width, value("rails.vdd_y") + rail_half)

        half     = value("pins.width") / 2
        channel  = value("devices.channel_tracks")
        low, top = value("devices.nmos_activ")[0], value("devices.pmos_activ")[1]

        self.strap      = (track(0) - half, value("devices.pmos_activ")[0], track(0) + half, self.vdd[1])
        self.a_metal    = (track(1) - half, low, track(1) + half, top)
        self.a_pin      = (track(1) - half, channel[0], track(1) + half, channel[3])
        self.a_label    = (track(1), channel[1])
        self.a_edge     = (track(1) - half, channel[0])
        self.a_off_pin  = (track(1), channel[0] - self.grid)
        self.y_metal    = (track(3) - half, low, track(3) + half, top)
        self.y_jog      = (track(3), channel[2] - half, track(4) + half, channel[2] + half)
        self.y_pin      = (track(3) - half, channel[0], track(3) + half, channel[3])
        self.y_label    = (track(3), channel[1])
        self.bridge     = (track(1), channel[3] - half, track(3), channel[3] + half)
        self.stub       = (track(5) - half, low, track(5) + half, value("devices.nmos_activ")[1])
        self.stub_label = (track(5), low + half)

        phase_y    = value("phase.track_y0") + value("phase.tracks.EVAL") * value("phase.track_pitch")
        inset      = value("phase.end_inset")
        phase_half = value("phase.width") / 2
        self.eval       = (inset, phase_y - phase_half, self.width - inset, phase_y + phase_half)
        self.eval_label = (self.width / 2, phase_y)

        self.x_row    = (track(1), channel[1] - half, track(3), channel[1] + half)
        self.x_drop   = (track(3) - half, value("devices.nmos_via_y"), track(3) + half, channel[1] + half)
        self.x_label  = ((track(1) + track(2)) / 2, channel[1])
        self.device   = (track(5) - half, low, track(5) + half, value("devices.nmos_activ")[1])


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:

    def __init__(self, template, name):
        self.template = template
        self.layout   = db.Layout()
        self.layout.dbu = DBU
        self.top      = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*slice_template.require(self.template, f"layers.{name}"))

    def box(self, name, rectangle, cell=None):
        (cell or self.top).shapes(self.layer(name)).insert(db.DBox(*rectangle))

    def polygon(self, name, points):
        self.top.shapes(self.layer(name)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def label(self, metal, text, point, cell=None):
        (cell or self.top).shapes(self.layer(metal + "_lbl")).insert(db.DText(text, *point))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def draw(folder, template, name, change=None, sites=None):
    shape   = Geometry(template, sites or SITES.get(name, SITES[GOOD]))
    drawing = Drawing(template, "tc_lef_other" if change == "wrong_top" else name)
    gds     = folder / "gds" / f"{name}.gds"

    if change == "empty":
        drawing.write(gds)
        return shape

    # boundary
    width  = shape.width + (shape.grid if change == "width_off_site" else 0)
    height = shape.height + (shape.grid if change == "height_off_site" else 0)
    if change != "no_boundary":
        drawing.box("prBoundary", (0, 0, width, height))

    # rails
    vdd = shape.vdd
    if change == "rail_short":
        vdd = (vdd[0], vdd[1], vdd[2] - shape.grid, vdd[3])
    for supply, rail in (("VSS", shape.vss), ("VDD", vdd)):
        drawing.box("Metal1", rail)
        drawing.box("Metal1_pin", rail)
        drawing.label("Metal1", supply, ((rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2))
    drawing.box("Metal1", shape.strap)

    # signal pins
    drawing.box("Metal2", shape.a_metal)
    drawing.box("Metal2_pin", shape.a_pin)
    if change == "label_off_pin":
        drawing.label("Metal2", "A", shape.a_off_pin)
    elif change == "label_on_edge":
        drawing.label("Metal2", "A", shape.a_edge)
    elif change != "no_label":
        drawing.label("Metal2", "A", shape.a_label)

    drawing.box("Metal2", shape.y_metal)
    drawing.box("Metal2", shape.y_jog)
    drawing.box("Metal2_pin", shape.y_pin)
    drawing.label("Metal2", "Y", shape.y_label)
    if change == "double_label":
        drawing.label("Metal2", "Y", shape.a_label)
    if change == "shorted_pins":
        drawing.box("Metal2", shape.bridge)

    # phase pin
    drawing.box("Metal3", shape.eval)
    pin = shape.eval
    if change == "pin_uncovered":
        pin = (pin[0], pin[1], pin[2] + shape.grid, pin[3])
    drawing.box("Metal3_pin", pin)
    drawing.label("Metal3", "EVAL", shape.eval_label)

    # sense node and inner metal
    drawing.box("Metal1", shape.x_row)
    drawing.box("Metal1", shape.x_drop)
    drawing.label("Metal1", "W" if change == "unknown_net" else "X", shape.x_label)

    stub = shape.stub
    if change == "off_grid":
        stub = (stub[0] + DBU, stub[1], stub[2] + DBU, stub[3])
    drawing.box("Metal2", stub)
    if change == "unknown_port":
        drawing.box("Metal2_pin", stub)
        drawing.label("Metal2", "B", shape.stub_label)
    if change == "unlabelled_pin":
        drawing.box("Metal2_pin", stub)

    if change == "not_manhattan":
        left, bottom, right, top = shape.x_row
        drawing.polygon("Metal1", [(left, top), (right, top), (right, top + (right - left))])

    # device subcell; its label must not count as a port label
    device = drawing.layout.create_cell(DEVICE)
    drawing.box("Metal1", shape.device, device)
    drawing.label("Metal1", "S", shape.device[:2], device)
    drawing.top.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    drawing.write(gds)
    return shape


# ----------------------------------------------------------------------------
# Schematic and Verilog model
# ----------------------------------------------------------------------------

def write_views(folder, name, change=None, ansi=False):
    ports = "A EVAL Y VDD VSS" if change != "no_supply" else "A EVAL Y VSS"
    schematic = (
        f"* {name}\n"
        f".subckt {name} {ports}\n"
        "MN1 X A VSS VSS sg13_lv_nmos\n"
        "MN2 Y EVAL X VSS sg13_lv_nmos\n"
        "MP1 Y A VDD VDD\n"
        "+ sg13_lv_pmos\n"
        f".ends {name}\n"
    )

    declarations = ["input A;", "input EVAL;", "output Y;"]
    if change == "no_direction":
        declarations.remove("input EVAL;")
    if change == "verilog_extra":
        declarations.append("input B;")

    if ansi:
        verilog = (f"module {name} (input wire A, input EVAL,\n"
                   "    output Y);  // sense node X is internal\n"
                   "  assign Y = ~A;\n"
                   "endmodule\n")
    else:
        verilog = (f"module {name} (A, EVAL, Y);\n"
                   + "".join(f"  {line}\n" for line in declarations)
                   + "  /* output Z; */\n"
                   "  assign Y = ~A;\n"
                   "endmodule\n")

    views = folder / "cells" / name
    views.mkdir(parents=True, exist_ok=True)
    (views / f"{name}.spice").write_text(schematic)
    (views / f"{name}.v").write_text(verilog)


# ----------------------------------------------------------------------------
# Every case
# ----------------------------------------------------------------------------

def draw_all(folder, template=None):
    template = template or slice_template.load()
    folder   = Path(folder)
    shapes   = {}

    shapes[GOOD] = draw(folder, template, GOOD)
    write_views(folder, GOOD)
    shapes[WIDE] = draw(folder, template, WIDE)
    write_views(folder, WIDE, ansi=True)

    for change in PASSING_CHANGES + FAILING_CHANGES:
        draw(folder, template, case_name(change), change, SITES[GOOD])
        write_views(folder, case_name(change))

    for change in VIEW_CHANGES:
        draw(folder, template, case_name(change), None, SITES[GOOD])
        write_views(folder, case_name(change), change)

    for change in FILE_CHANGES:
        write_views(folder, case_name(change))

    # Fixed seed, so that every run garbles the same way.
    generator = random.Random(1)
    (folder / "gds" / f"{case_name('garbled')}.gds").write_bytes(bytes(generator.getrandbits(8) for _ in range(2048)))

    draw(folder, template, case_name("truncated"), None, SITES[GOOD])
    truncated = folder / "gds" / f"{case_name('truncated')}.gds"
    stream    = truncated.read_bytes()
    truncated.write_bytes(stream[: len(stream) // 2])

    return shapes


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lef_cells.py FOLDER")
    draw_all(Path(sys.argv[1]))
    print(f"lef_cells.py: cases drawn into {sys.argv[1]}")
