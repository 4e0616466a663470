# ============================================================================
# test_lef.py    tests of the hedgerail LEF writer
# ============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from hedgerail import lef
from hedgerail import template as slice_template

REPOSITORY = Path(__file__).resolve().parents[1]


def load_cases():
    path = REPOSITORY / "tests" / "cases" / "lef_cells.py"
    spec = importlib.util.spec_from_file_location("lef_cells", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases_module = load_cases()
GOOD = cases_module.GOOD
WIDE = cases_module.WIDE
name = cases_module.case_name


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def template():
    return slice_template.load()


@pytest.fixture(scope="module")
def cases(tmp_path_factory, template):
    folder = tmp_path_factory.mktemp("lef_cases")
    shapes = cases_module.draw_all(folder, template)
    return folder, shapes


def run(cases, cells, out, *extra):
    folder, _ = cases
    argv = ["--gds-dir", str(folder / "gds"), "--cells-dir", str(folder / "cells"),
            "--out", str(out), *extra, *cells]
    return lef.main(argv)


def dbu(value):
    return round(value / cases_module.DBU)


def box(rectangle):
    return tuple(dbu(value) for value in rectangle)


def region(rectangles):
    area = db.Region()
    for rectangle in rectangles:
        area.insert(db.Box(*rectangle))
    area.merge()
    return area


def same_area(first, second):
    return (region(first) ^ region(second)).is_empty()


def parse_lef(text):
    macros = {}
    macro  = None
    pin    = None
    target = None
    layer  = None

    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]

        if key == "MACRO":
            macro = macros[words[1]] = {"pins": {}, "obs": {}}
        elif key == "PIN":
            pin = macro["pins"][words[1]] = {"layers": {}}
        elif key == "PORT":
            target = pin["layers"]
        elif key == "OBS":
            pin, target = None, macro["obs"]
        elif key == "LAYER":
            layer = target.setdefault(words[1], [])
        elif key == "RECT":
            layer.append(tuple(dbu(float(value)) for value in words[1:5]))
        elif key == "END":
            if len(words) > 1 and pin is not None and words[1] in macro["pins"]:
                pin = None
        elif pin is not None:
            pin[key] = " ".join(words[1:])
        elif macro is not None:
            macro[key] = " ".join(words[1:])
    return macros


# ----------------------------------------------------------------------------
# Good cells
# ----------------------------------------------------------------------------

def test_good_cell_macro(cases, template, tmp_path):
    out = tmp_path / "good.lef"
    assert run(cases, [GOOD], out) == 0

    text  = out.read_text()
    shape = cases[1][GOOD]
    macro = parse_lef(text)[GOOD]

    assert text.startswith("VERSION 5.7 ;\n")
    assert text.rstrip().endswith("END LIBRARY")
    assert macro["CLASS"] == "CORE"
    assert macro["FOREIGN"] == f"{GOOD} 0 0"
    assert macro["SYMMETRY"] == "X Y"
    assert macro["SITE"] == slice_template.require(template, "site.name")
    width, _, height = macro["SIZE"].split()
    assert (dbu(float(width)), dbu(float(height))) == (dbu(shape.width), dbu(shape.height))

    pins = macro["pins"]
    assert list(pins) == ["A", "EVAL", "Y", "VDD", "VSS"]

    assert (pins["A"]["DIRECTION"], pins["A"]["USE"]) == ("INPUT", "SIGNAL")
    assert pins["A"]["layers"] == {"Metal2": [box(shape.a_metal)]}

    assert (pins["EVAL"]["DIRECTION"], pins["EVAL"]["USE"]) == ("INPUT", "SIGNAL")
    assert pins["EVAL"]["layers"] == {"Metal3": [box(shape.eval)]}

    assert pins["Y"]["DIRECTION"] == "OUTPUT"
    assert list(pins["Y"]["layers"]) == ["Metal2"]
    assert same_area(pins["Y"]["layers"]["Metal2"], [box(shape.y_metal), box(shape.y_jog)])

    vdd = pins["VDD"]
    assert (vdd["DIRECTION"], vdd["USE"], vdd["SHAPE"]) == ("INOUT", "POWER", "ABUTMENT")
    assert box(shape.vdd) in vdd["layers"]["Metal1"]
    assert same_area(vdd["layers"]["Metal1"], [box(shape.vdd), box(shape.strap)])

    vss = pins["VSS"]
    assert (vss["DIRECTION"], vss["USE"], vss["SHAPE"]) == ("INOUT", "GROUND", "ABUTMENT")
    assert vss["layers"] == {"Metal1": [box(shape.vss)]}


def test_good_cell_obstructions(cases, tmp_path):
    out = tmp_path / "good.lef"
    assert run(cases, [GOOD], out) == 0

    shape = cases[1][GOOD]
    macro = parse_lef(out.read_text())[GOOD]

    assert "X" not in macro["pins"]
    assert "S" not in macro["pins"]
    assert set(macro["obs"]) == {"Metal1", "Metal2"}
    assert same_area(macro["obs"]["Metal1"], [box(shape.x_row), box(shape.x_drop), box(shape.device)])
    assert same_area(macro["obs"]["Metal2"], [box(shape.stub)])


def test_macros_follow_the_given_order(cases, tmp_path):
    out = tmp_path / "both.lef"

    assert run(cases, [WIDE, GOOD], out) == 0
    assert list(parse_lef(out.read_text())) == [WIDE, GOOD]

    assert run(cases, [GOOD, WIDE], out) == 0
    macros = parse_lef(out.read_text())
    assert list(macros) == [GOOD, WIDE]
    assert macros[WIDE]["pins"]["Y"]["DIRECTION"] == "OUTPUT"


def test_label_on_pin_edge_is_a_port(cases, tmp_path):
    out = tmp_path / "edge.lef"
    assert run(cases, [name("label_on_edge")], out) == 0
    assert "A" in parse_lef(out.read_text())[name("label_on_edge")]["pins"]


def test_lef_reads_back_with_the_drawn_metal(cases, tmp_path, template):
    out = tmp_path / "good.lef"
    assert run(cases, [GOOD], out) == 0

    abstract = db.Layout()
    abstract.read(str(out))
    lef_cell = abstract.cell(GOOD)

    drawn = db.Layout()
    drawn.read(str(cases[0] / "gds" / f"{GOOD}.gds"))
    gds_cell = drawn.cell(GOOD)

    for metal in lef.METALS:
        written = db.Region()
        for purpose in ("PIN", "OBS"):
            index = abstract.find_layer(f"{metal}.{purpose}")
            if index is not None:
                written.insert(lef_cell.begin_shapes_rec(index))
        metal_layer = drawn.layer(*slice_template.require(template, f"layers.{metal}"))
        expected = db.Region(gds_cell.begin_shapes_rec(metal_layer))
        assert (written.merged() ^ expected.merged()).is_empty(), metal


# ----------------------------------------------------------------------------
# Failing cells
# ----------------------------------------------------------------------------

FAILURES = [
    ("no_label",        "port A has no label"),
    ("label_off_pin",   "lies on no Metal2 pin shape"),
    ("unknown_port",    "label B on a Metal2 pin shape"),
    ("double_label",    "carries labels A and Y"),
    ("unknown_net",     "label W on Metal1"),
    ("unlabelled_pin",  "pin shape at"),
    ("shorted_pins",    "joins pins A and Y"),
    ("pin_uncovered",   "is not covered by Metal3"),
    ("width_off_site",  "not a multiple of the"),
    ("height_off_site", "is not the"),
    ("rail_short",      "VDD pin does not cover the Metal1 rail"),
    ("no_boundary",     "no prBoundary"),
    ("off_grid",        "off the"),
    ("not_manhattan",   "is not Manhattan"),
    ("empty",           "is empty"),
    ("wrong_top",       "has no top cell"),
    ("no_direction",    "port EVAL has no input or output declaration"),
    ("verilog_extra",   "port B is not a port"),
    ("no_supply",       "has no VDD port"),
    ("garbled",         "is not a GDSII stream"),
    ("truncated",       "cannot read GDS"),
    ("missing",         "is missing"),
]


@pytest.mark.parametrize("change, message", FAILURES, ids=[change for change, _ in FAILURES])
def test_bad_cell_fails(cases, tmp_path, capsys, change, message):
    out = tmp_path / "bad.lef"
    out.write_text("stale\n")

    assert run(cases, [GOOD, name(change)], out) == 1

    error = capsys.readouterr().err
    assert f"hedgerail.lef: {name(change)}: " in error
    assert message in error
    assert GOOD not in error
    assert not out.exists()


def test_every_failing_change_is_tested():
    tested = {change for change, _ in FAILURES}
    drawn  = set(cases_module.FAILING_CHANGES + cases_module.VIEW_CHANGES + cases_module.FILE_CHANGES)
    assert tested == drawn


def test_cell_named_twice_fails(cases, tmp_path, capsys):
    assert run(cases, [GOOD, GOOD], tmp_path / "twice.lef") == 1
    assert f"{GOOD}: named more than once" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

def without(data, key):
    parts = key.split(".")
    for part in parts[:-1]:
        data = data[part]
    del data[parts[-1]]


@pytest.mark.parametrize("key", ["rails.width", "site.name", "grid", "layers.Metal3_pin"])
def test_missing_template_key_fails(cases, tmp_path, capsys, key):
    data = yaml.safe_load(slice_template.DEFAULT_PATH.read_text())
    without(data, key)
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(data))

    with pytest.raises(slice_template.TemplateError, match=rf"missing key {key}$"):
        lef.read_rules(slice_template.load(path))

    assert run(cases, [GOOD], tmp_path / "good.lef", "--template", str(path)) == 1
    assert f"missing key {key}" in capsys.readouterr().err
    assert not (tmp_path / "good.lef").exists()


def test_template_require(template):
    assert slice_template.require(template, "site.name") == template["site"]["name"]
    with pytest.raises(slice_template.TemplateError, match="missing key site.depth"):
        slice_template.require(template, "site.depth")
    with pytest.raises(slice_template.TemplateError, match="missing key site.name.first"):
        slice_template.require(template, "site.name.first")


def test_template_wrong_type_fails(tmp_path):
    data = yaml.safe_load(slice_template.DEFAULT_PATH.read_text())
    data["site"]["width"] = "wide"
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(data))

    with pytest.raises(slice_template.TemplateError, match="site.width is not a number"):
        lef.read_rules(slice_template.load(path))


@pytest.mark.parametrize("text", ["site: [unclosed\n", "- a list\n"], ids=["garbled", "not_a_mapping"])
def test_garbled_template_fails(tmp_path, text):
    path = tmp_path / "template.yaml"
    path.write_text(text)
    with pytest.raises(slice_template.TemplateError, match=str(path)):
        slice_template.load(path)


def test_missing_template_fails(tmp_path):
    with pytest.raises(slice_template.TemplateError, match="cannot read template"):
        slice_template.load(tmp_path / "absent.yaml")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_module_command(cases, tmp_path):
    folder, _ = cases
    command = [sys.executable, "-m", "hedgerail.lef", "--gds-dir", str(folder / "gds"),
               "--cells-dir", str(folder / "cells"), "--out", str(tmp_path / "cli.lef")]

    good = subprocess.run(command + [GOOD], cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert good.returncode == 0, good.stderr
    assert f"MACRO {GOOD}" in (tmp_path / "cli.lef").read_text()

    bad = subprocess.run(command + [name("missing")], cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert bad.returncode != 0
    assert f"{name('missing')}: GDS" in bad.stderr
