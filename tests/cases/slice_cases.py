# ============================================================================
# slice_cases.py    test cells for the slice rule deck
# ============================================================================

import random
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import yaml

TEMPLATE = Path(__file__).resolve().parents[2] / "layout" / "slice_template.yaml"

GARBLED_SEED  = 1729
GARBLED_BYTES = 4096
STRAY_LAYER   = (63, 0)
ROW_SITES     = 10
STRAY_OFFSET  = 0.10


def load_template(path=TEMPLATE):
    with open(path) as stream:
        return yaml.safe_load(stream)


T    = load_template()
GRID = T["grid"]


def snap(value):
    return round(round(value / GRID) * GRID, 6)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

@dataclass
class Drawing:
    name:   str
    width:  float
    height: float
    shapes: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)

    def add(self, key, layer, left, bottom, right, top):
        self.shapes[key] = (layer, db.DBox(left, bottom, right, top))

    def label(self, key, layer, text, x, y):
        self.labels[key] = (layer, text, db.DPoint(x, y))

    def move(self, key, dx=0.0, dy=0.0):
        layer, box = self.shapes[key]
        self.shapes[key] = (layer, box.moved(dx, dy))

    def edges(self, key, left=0.0, bottom=0.0, right=0.0, top=0.0):
        layer, box = self.shapes[key]
        self.shapes[key] = (layer, db.DBox(box.left + left, box.bottom + bottom,
                                           box.right + right, box.top + top))

    def write(self, path, top_name=None):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(top_name or self.name)
        for layer, box in self.shapes.values():
            cell.shapes(layout.layer(*layer_of(layer))).insert(box)
        for layer, text, point in self.labels.values():
            cell.shapes(layout.layer(*layer_of(layer))).insert(db.DText(text, point.x, point.y))
        layout.write(str(path))
        return path


def layer_of(name):
    return STRAY_LAYER if name == "stray" else tuple(T["layers"][name])


def pin_x(track):
    return snap(T["pins"]["track_x0"] + T["pins"]["track_pitch"] * track)


def phase_y(name):
    phase = T["phase"]
    clock = phase["sabl_clock"]
    track = phase["tracks"][clock["track"] if name == clock["name"] else name]
    return snap(phase["track_y0"] + phase["track_pitch"] * track)


def reference(name, width=None, phases=("EVAL", "DISCHARGE", "CHARGE_N")):
    """Minimal legal cell: boundary, rails, ties, wells, two pins, phase lines."""
    width = snap(T["slice"]["bit_pitch"] if width is None else width)
    height = T["slice"]["height"]
    cell = Drawing(name, width, height)
    cell.add("boundary", "prBoundary", 0, 0, width, height)

    # rails
    half = T["rails"]["width"] / 2
    for net in ("VSS", "VDD"):
        y = T["rails"][net.lower() + "_y"]
        cell.add(net + "_rail", "Metal1", 0, y - half, width, y + half)
        cell.add(net + "_rail_pin", "Metal1_pin", 0, y - half, width, y + half)
        cell.label(net, "Metal1_lbl", net, snap(width / 2), y)

    # ties and wells
    ties = T["ties"]
    cell.add("VSS_tie", "Activ", 0, ties["vss_activ"][0], width, ties["vss_activ"][1])
    cell.add("VDD_tie", "Activ", 0, ties["vdd_activ"][0], width, ties["vdd_activ"][1])
    cell.add("tie_psd", "pSD", -ties["psd_overhang"], ties["vss_psd"][0],
             width + ties["psd_overhang"], ties["vss_psd"][1])
    nwell = T["nwell"]
    cell.add("nwell", "NWell", -nwell["overhang"], nwell["y"][0],
             width + nwell["overhang"], nwell["y"][1])
    psd = T["psd"]
    cell.add("well_psd", "pSD", -psd["overhang"], psd["y"][0], width + psd["overhang"], psd["y"][1])

    # pins
    for pin, track in (("A", 3), ("A_N", 5)):
        add_pin(cell, pin, track)

    # phase lines
    for phase in phases:
        add_phase(cell, phase)
    return cell


def add_pin(cell, pin, track):
    half = T["pins"]["width"] / 2
    bottom, top = T["devices"]["nmos_activ"][0], T["devices"]["pmos_activ"][1]
    x = pin_x(track)
    cell.add("pin_" + pin, "Metal2", x - half, bottom, x + half, top)
    cell.add("pin_" + pin + "_copy", "Metal2_pin", x - half, bottom, x + half, top)
    cell.label("pin_" + pin, "Metal2_lbl", pin, x, snap((bottom + top) / 2))


def add_phase(cell, phase, track=None):
    half = T["phase"]["width"] / 2
    inset = T["phase"]["end_inset"]
    y = phase_y(track or phase)
    cell.add(phase, "Metal3", inset, y - half, cell.width - inset, y + half)
    cell.add(phase + "_copy", "Metal3_pin", inset, y - half, cell.width - inset, y + half)
    cell.label(phase, "Metal3_lbl", phase, snap(cell.width / 2), y)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# A failing case breaks its own rule and the rules in also, which its one
# change cannot help breaking. A known miss keeps its case and expected rules,
# and miss gives the reason seen.

@dataclass(frozen=True)
class Case:
    name: str
    rule: str
    draw: object
    also: tuple = ()
    miss: str = None

    @property
    def rules(self):
        return frozenset(rule for rule in (self.rule, *self.also) if rule)


CASES = []


def case(rule, name=None, also=(), miss=None):
    def register(draw):
        CASES.append(Case(name or "hr_tdpl_" + draw.__name__, rule, draw, also, miss))
        return draw
    return register


STRIP = T["slice"]["edge_strip"]
SITE  = T["site"]["width"]
PITCH = T["slice"]["bit_pitch"]
INSET = T["phase"]["end_inset"]


def middle_y():
    return snap(T["slice"]["height"] / 2)


# legal cells

@case(None)
def reference_cell(name):
    return reference(name)


@case(None, "hr_tdpl_reference_two_bits")
def reference_two_bits(name):
    return reference(name, 2 * PITCH)


CLOCK = T["phase"]["sabl_clock"]["name"]


@case(None, "hr_sabl_reference")
def reference_sabl(name):
    return reference(name, phases=(CLOCK,))


@case(None, "hr_phase_reference")
def reference_row(name):
    return reference(name, ROW_SITES * SITE)


@case(None)
def limits(name):
    cell = reference(name)
    devices = T["devices"]
    y = middle_y()
    cell.add("metal1_left", "Metal1", STRIP, y, STRIP + SITE, y + SITE)
    cell.add("metal1_right", "Metal1", cell.width - STRIP - SITE, y, cell.width - STRIP, y + SITE)
    cell.add("strap", "Metal1", pin_x(2), 0, pin_x(2) + SITE, devices["nmos_activ"][0])
    nmos_bottom, nmos_top = devices["nmos_activ"]
    cell.add("device", "Activ", STRIP, nmos_bottom, STRIP + SITE, nmos_top)
    cell.add("gate", "GatPoly", STRIP, 0, STRIP + devices["length"], middle_y())
    well_bottom = T["psd"]["y"][0]
    cell.add("device_psd", "pSD", STRIP, well_bottom - SITE, STRIP + SITE, well_bottom + SITE)
    well_bottom = T["nwell"]["y"][0]
    cell.add("device_nwell", "NWell", STRIP, well_bottom - SITE, STRIP + SITE, well_bottom)
    cell.add("inner_metal2", "Metal2", pin_x(3) + T["pins"]["width"] / 2 + GRID, y,
             pin_x(4), y + SITE)
    cell.add("inner_metal3", "Metal3", STRIP, devices["channel_tracks"][0], STRIP + SITE,
             devices["channel_tracks"][1])
    cell.add("via1", "Via1", pin_x(3) - GRID, y, pin_x(3) + GRID, y + GRID)
    cell.label("node_m1", "Metal1_lbl", "X", STRIP + SITE / 2, y + SITE / 2)
    cell.label("node_m3", "Metal3_lbl", "Z", STRIP + SITE / 2, devices["channel_tracks"][0])
    half = T["devices"]["contact"] / 2
    x = T["ties"]["contact_x0"]
    while x < cell.width:
        cell.add(f"contact_{x}", "Cont", x - half, -half, x + half, half)
        x = snap(x + T["ties"]["contact_pitch"])
    last = round(cell.width / T["pins"]["track_pitch"]) - 1
    add_pin(cell, "B", 1)
    add_pin(cell, "B_N", last - 1)
    return cell


# SL.a boundary

@case("SL.a")
def no_boundary(name):
    cell = reference(name)
    del cell.shapes["boundary"]
    return cell


@case("SL.a")
def boundary_off_origin(name):
    cell = reference(name)
    cell.move("boundary", dx=GRID)
    return cell


@case("SL.a")
def boundary_twice(name):
    cell = reference(name)
    cell.add("boundary_more", "prBoundary", cell.width, 0, cell.width + SITE, cell.height)
    return cell


# SL.b width

@case("SL.b")
def width_pitch_plus_grid(name):
    return reference(name, PITCH + GRID)


@case("SL.b")
def width_pitch_minus_grid(name):
    return reference(name, PITCH - GRID)


@case("SL.b")
def width_one_site_short(name):
    return reference(name, PITCH - SITE)


@case("SL.b", "hr_end_width_site_plus_grid")
def width_row_plus_grid(name):
    return reference(name, ROW_SITES * SITE + GRID)


# SL.c height

@case("SL.c")
def height_plus_grid(name):
    cell = reference(name)
    cell.edges("boundary", top=GRID)
    return cell


@case("SL.c")
def height_minus_grid(name):
    cell = reference(name)
    cell.edges("boundary", top=-GRID)
    return cell


# SL.d rails

@case("SL.d")
def vss_rail_narrow(name):
    cell = reference(name)
    cell.edges("VSS_rail", top=-GRID)
    return cell


@case("SL.d")
def vss_rail_narrow_both(name):
    cell = reference(name)
    cell.edges("VSS_rail", bottom=GRID, top=-GRID)
    return cell


@case("SL.d")
def vdd_rail_wide(name):
    cell = reference(name)
    cell.edges("VDD_rail", bottom=-GRID)
    return cell


@case("SL.d")
def vss_rail_low(name):
    cell = reference(name)
    cell.move("VSS_rail", dy=-GRID)
    return cell


@case("SL.d")
def vdd_rail_short(name):
    cell = reference(name)
    cell.edges("VDD_rail", right=-GRID)
    return cell


# The rail on Metal2 also puts Metal2 in the edge strip.
@case("SL.d", also=("SL.r",))
def vss_rail_on_metal2(name):
    cell = reference(name)
    layer, box = cell.shapes["VSS_rail"]
    cell.shapes["VSS_rail"] = ("Metal2", box)
    return cell


# SL.e rail pins and labels

@case("SL.e")
def vdd_rail_pin_missing(name):
    cell = reference(name)
    del cell.shapes["VDD_rail_pin"]
    return cell


@case("SL.e")
def vss_label_missing(name):
    cell = reference(name)
    del cell.labels["VSS"]
    return cell


@case("SL.e")
def rail_labels_swapped(name):
    cell = reference(name)
    vss, vdd = cell.labels["VSS"], cell.labels["VDD"]
    cell.labels["VSS"] = (vss[0], vss[1], vdd[2])
    cell.labels["VDD"] = (vdd[0], vdd[1], vss[2])
    return cell


@case("SL.e")
def foreign_label_on_vss_rail(name):
    cell = reference(name)
    layer, text, point = cell.labels["VSS"]
    cell.labels["foreign"] = (layer, "X", point + db.DVector(SITE, 0))
    return cell


# SL.f, SL.g ties

@case("SL.f")
def vdd_tie_missing(name):
    cell = reference(name)
    del cell.shapes["VDD_tie"]
    return cell


@case("SL.f")
def vss_tie_short(name):
    cell = reference(name)
    cell.edges("VSS_tie", right=-GRID)
    return cell


@case("SL.f")
def vss_tie_tall(name):
    cell = reference(name)
    cell.edges("VSS_tie", top=GRID)
    return cell


@case("SL.g")
def tie_psd_overhang_short(name):
    cell = reference(name)
    cell.edges("tie_psd", left=GRID)
    return cell


@case("SL.g")
def tie_psd_tall(name):
    cell = reference(name)
    cell.edges("tie_psd", top=GRID)
    return cell


# SL.h, SL.i wells and implants

@case("SL.h")
def nwell_edge_low(name):
    cell = reference(name)
    cell.edges("nwell", bottom=-GRID)
    return cell


@case("SL.h")
def nwell_edge_high(name):
    cell = reference(name)
    cell.edges("nwell", bottom=GRID)
    return cell


@case("SL.h")
def nwell_overhang_short(name):
    cell = reference(name)
    cell.edges("nwell", right=-GRID)
    return cell


@case("SL.i")
def psd_edge_low(name):
    cell = reference(name)
    cell.edges("well_psd", bottom=-GRID)
    return cell


@case("SL.i")
def psd_edge_high(name):
    cell = reference(name)
    cell.edges("well_psd", bottom=GRID)
    return cell


@case("SL.i")
def psd_top_up(name):
    cell = reference(name)
    cell.edges("well_psd", top=GRID)
    return cell


# SL.j to SL.m pins

@case("SL.j")
def pin_right_of_track(name):
    cell = reference(name)
    cell.move("pin_A", dx=GRID)
    cell.move("pin_A_copy", dx=GRID)
    return cell


@case("SL.j")
def pin_left_of_track(name):
    cell = reference(name)
    cell.move("pin_A", dx=-GRID)
    cell.move("pin_A_copy", dx=-GRID)
    return cell


@case("SL.k")
def pin_narrow(name):
    cell = reference(name)
    cell.edges("pin_A", left=GRID, right=-GRID)
    cell.edges("pin_A_copy", left=GRID, right=-GRID)
    return cell


@case("SL.k")
def pin_wide(name):
    cell = reference(name)
    cell.edges("pin_A", left=-GRID, right=GRID)
    cell.edges("pin_A_copy", left=-GRID, right=GRID)
    return cell


# The first and last track centres lie on the edge strip border, so a pin on
# either reaches into the strip.
@case("SL.l", also=("SL.r",))
def pin_first_track(name):
    cell = reference(name)
    add_pin(cell, "B", 0)
    return cell


@case("SL.l", also=("SL.r",))
def pin_last_track(name):
    cell = reference(name)
    add_pin(cell, "B", round(cell.width / T["pins"]["track_pitch"]) - 1)
    return cell


@case("SL.m")
def pin_label_missing(name):
    cell = reference(name)
    del cell.labels["pin_A"]
    return cell


@case("SL.m")
def pin_joined_metal2(name):
    cell = reference(name)
    layer, box = cell.shapes["pin_A"]
    cell.add("joined", "Metal2", box.right, box.bottom, box.right + SITE, box.bottom + SITE)
    return cell


@case("SL.m")
def pin_copy_without_metal2(name):
    cell = reference(name)
    del cell.shapes["pin_A"]
    return cell


# SL.n to SL.q phase lines

# The moved line takes its pin copy and label off the EVAL track, and its
# ends in the edge strip are no phase line.
@case("SL.n", also=("SL.p", "SL.r"))
def eval_one_track_up(name):
    cell = reference(name)
    step = T["phase"]["track_pitch"]
    cell.move("EVAL", dy=step)
    cell.move("EVAL_copy", dy=step)
    layer, text, point = cell.labels["EVAL"]
    cell.labels["EVAL"] = (layer, text, point + db.DVector(0, step))
    return cell


# The narrowed pin copy no longer covers the EVAL track.
@case("SL.n", also=("SL.p",))
def eval_narrow(name):
    cell = reference(name)
    cell.edges("EVAL", bottom=GRID, top=-GRID)
    cell.edges("EVAL_copy", bottom=GRID, top=-GRID)
    return cell


@case("SL.n")
def charge_narrow_one_grid(name):
    cell = reference(name)
    cell.edges("CHARGE_N", top=-GRID)
    return cell


@case("SL.n")
def charge_wide(name):
    cell = reference(name)
    cell.edges("CHARGE_N", top=GRID)
    return cell


@case("SL.n")
def discharge_short(name):
    cell = reference(name)
    cell.edges("DISCHARGE", left=GRID)
    return cell


# A Metal2 line at the EVAL height crosses both Metal2 pins and the edge strip.
@case("SL.n", also=("SL.m", "SL.r"))
def eval_on_metal2(name):
    cell = reference(name)
    layer, box = cell.shapes["EVAL"]
    cell.shapes["EVAL"] = ("Metal2", box)
    return cell


@case("SL.o")
def eval_past_inset(name):
    cell = reference(name)
    cell.edges("EVAL", left=-GRID)
    return cell


# The lengthened pin copy runs past the end of the CHARGE_N line.
@case("SL.o", also=("SL.p",))
def metal3_at_right_side(name):
    cell = reference(name)
    cell.edges("CHARGE_N", right=GRID)
    cell.edges("CHARGE_N_copy", right=GRID)
    return cell


@case("SL.p")
def charge_pin_missing(name):
    cell = reference(name)
    del cell.shapes["CHARGE_N_copy"]
    return cell


@case("SL.p")
def eval_label_off_line(name):
    cell = reference(name)
    layer, text, point = cell.labels["EVAL"]
    cell.labels["EVAL"] = (layer, text, db.DPoint(point.x, phase_y("DISCHARGE")))
    return cell


@case("SL.p")
def foreign_label_on_eval(name):
    cell = reference(name)
    layer, text, point = cell.labels["EVAL"]
    cell.labels["foreign"] = (layer, "CLK", point + db.DVector(SITE, 0))
    return cell


# A SABL twin has no phase line but CLK, so any other line puts a pin copy off
# the phase lines and Metal3 ends in the edge strip.
@case("SL.q", "hr_sabl_with_discharge", also=("SL.p", "SL.r"))
def sabl_with_discharge(name):
    return reference(name, phases=(CLOCK, "DISCHARGE"))


@case("SL.q", "hr_sabl_with_charge", also=("SL.p", "SL.r"))
def sabl_with_charge(name):
    return reference(name, phases=(CLOCK, "CHARGE_N"))


@case("SL.q", "hr_sabl_clock_named_eval", also=("SL.p", "SL.r"))
def sabl_clock_named_eval(name):
    return reference(name, phases=("EVAL",))


@case("SL.n", "hr_sabl_clock_on_charge_track", also=("SL.p", "SL.q", "SL.r"))
def sabl_clock_on_charge_track(name):
    cell = reference(name, phases=())
    add_phase(cell, CLOCK, track="CHARGE_N")
    return cell


# SL.r edge strip

def strip_box(cell, key, layer, left, right):
    y = middle_y()
    cell.add(key, layer, left, y, right, y + SITE)
    return cell


@case("SL.r")
def metal1_in_left_strip(name):
    return strip_box(reference(name), "stray", "Metal1", STRAY_OFFSET, STRIP + SITE)


@case("SL.r")
def metal1_one_grid_into_left_strip(name):
    return strip_box(reference(name), "stray", "Metal1", STRIP - GRID, STRIP + SITE)


@case("SL.r")
def metal1_one_grid_into_right_strip(name):
    cell = reference(name)
    return strip_box(cell, "stray", "Metal1", cell.width - STRIP - SITE, cell.width - STRIP + GRID)


@case("SL.r")
def gatpoly_in_strip(name):
    return strip_box(reference(name), "stray", "GatPoly", STRIP - GRID, STRIP + SITE)


@case("SL.r")
def device_activ_in_strip(name):
    return strip_box(reference(name), "stray", "Activ", STRIP - GRID, STRIP + SITE)


@case("SL.r")
def metal2_in_strip(name):
    cell = reference(name)
    return strip_box(cell, "stray", "Metal2", cell.width - STRIP - SITE, cell.width - STRIP + GRID)


@case("SL.r")
def via1_in_strip(name):
    return strip_box(reference(name), "stray", "Via1", STRIP - SITE / 2, STRIP - GRID)


@case("SL.r")
def via2_in_strip(name):
    return strip_box(reference(name), "stray", "Via2", STRIP - SITE / 2, STRIP - GRID)


@case("SL.r")
def contact_off_tie(name):
    cell = reference(name)
    size = T["devices"]["contact"]
    y = T["ties"]["vss_activ"][1]
    x = T["ties"]["contact_x0"]
    cell.add("stray", "Cont", x - size / 2 - GRID, y - size + GRID, x + size / 2 - GRID, y + GRID)
    return cell


@case("SL.r")
def unlisted_layer_in_strip(name):
    return strip_box(reference(name), "stray", "stray", 0, GRID)


@case("SL.r")
def unlabelled_metal3_line(name):
    cell = reference(name)
    half = T["phase"]["width"] / 2
    y = snap(phase_y("EVAL") + T["phase"]["track_pitch"])
    cell.add("stray", "Metal3", INSET, y - half, cell.width - INSET, y + half)
    return cell


# ----------------------------------------------------------------------------
# Broken cases
# ----------------------------------------------------------------------------
# The test run must refuse both, naming the case, so they stay out of CASES.

UNKNOWN_RULE = Case("hr_tdpl_unknown_rule", "SL.zz", reference_cell)
TOP_MISSING  = Case("hr_tdpl_top_missing", "SL.d", vss_rail_narrow)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def draw_case(entry, folder, top_name=None):
    return entry.draw(entry.name).write(Path(folder) / f"{entry.name}.gds", top_name)


def draw_all(folder):
    """Writes every case GDS into folder; returns (case, path) pairs."""
    return [(entry, draw_case(entry, folder)) for entry in CASES]


def draw_broken(folder):
    """Writes the broken cases, the second under another top cell name."""
    return [(UNKNOWN_RULE, draw_case(UNKNOWN_RULE, folder)),
            (TOP_MISSING, draw_case(TOP_MISSING, folder, TOP_MISSING.name + "_other"))]


def draw_garbled(folder, name="hr_tdpl_garbled"):
    path = Path(folder) / f"{name}.gds"
    path.write_bytes(random.Random(GARBLED_SEED).randbytes(GARBLED_BYTES))
    return path


def draw_wrong_top(folder, name="hr_tdpl_wrong_top"):
    path = Path(folder) / f"{name}.gds"
    return reference(name).write(path, top_name=name + "_other")


if __name__ == "__main__":
    import sys
    import tempfile
    target = sys.argv[1] if len(sys.argv) > 1 else tempfile.mkdtemp(prefix="slice_cases_")
    for entry, path in draw_all(target):
        print(f"{entry.rule or 'pass':5} {path}")
