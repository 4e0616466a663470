# ============================================================================
# test_layout.py    layout macros, built cells and their failures
# ============================================================================

import os
import pathlib
import re
import subprocess
import tomllib

import klayout.db as db
import pytest

from hedgerail import template as template_module

ROOT  = pathlib.Path(__file__).resolve().parents[1]
KIT   = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"

with open(ROOT / "signoff" / "hedgerail.toml", "rb") as configuration:
    CELLS = tomllib.load(configuration)["library"]["cells"]


def draw(cell, out, klayout_path=KIT, template=None, home=None):
    command = ["klayout", "-zz", "-r", str(ROOT / "layout/cells" / f"{cell}.rb"), "-rd", f"out={out}"]
    if template:
        command += ["-rd", f"template={template}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    if home:
        environment["HOME"] = str(home)
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_fills_the_pitch(cell):
    out = ROOT / "build/gds" / f"{cell}.gds"
    assert out.is_file(), f"{out} is missing: run make first"

    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell(cell)
    assert top is not None

    slice_template = template_module.load()
    boundary = db.Region(top.begin_shapes_rec(layout.layer(189, 4)))
    assert boundary.bbox().width() * layout.dbu == pytest.approx(slice_template["slice"]["bit_pitch"])
    assert boundary.bbox().height() * layout.dbu == pytest.approx(slice_template["slice"]["height"])

    gates = db.Region(top.begin_shapes_rec(layout.layer(1, 0))) & db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    assert gates.count() == fingers(cell)


def fingers(cell):
    """Gate fingers of a cell's schematic."""
    count = 0
    for line in (ROOT / "cells" / cell / f"{cell}.spice").read_text().splitlines():
        match = re.match(r"X\S+\s.*\bsg13_lv_[np]mos\b.*?\bng=(\d+)", line)
        if match:
            count += int(match.group(1))
    return count


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_template_key_names_cell_and_key(tmp_path):
    text = (ROOT / "layout/slice_template.yaml").read_text()
    broken = tmp_path / "template.yaml"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("  contact: ")))

    result = draw("hr_tdpl_inv_1", tmp_path / "out.gds", template=broken)
    assert result.returncode != 0
    assert "hr_tdpl_inv_1" in result.stderr
    assert "missing key devices.contact" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_missing_template_file_fails(tmp_path):
    result = draw("hr_sabl_inv_1", tmp_path / "out.gds", template=tmp_path / "absent.yaml")
    assert result.returncode != 0
    assert "hr_sabl_inv_1" in result.stderr and "not found" in result.stderr


@pytest.mark.parametrize("case, cell, message", [
    ("wrong_node",     "hr_tdpl_inv_1",  "node X cannot be shared by XN7"),
    ("missing_finger", "hr_tdpl_inv_1",  "device XN7 has 2 finger(s) in the schematic and 1 in the floorplan"),
    ("bare_end",       "hr_tdpl_inv_1",  "bare node XS ends the n row"),
    ("unequal_widths", "hr_tdpl_and2_1", "node VDD of the p row joins devices of unequal width"),
])
def test_bad_floorplan_names_cell_and_node(tmp_path, case, cell, message):
    command = ["klayout", "-zz", "-r", str(ROOT / "tests/cases/floorplans" / f"{case}.rb"),
               "-rd", f"out={tmp_path / 'out.gds'}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, KLAYOUT_PATH=str(KIT)))
    assert result.returncode != 0
    assert f"{cell}: {message}" in result.stderr
    assert not (tmp_path / "out.gds").exists()


# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["hr_tdpl_inv_1", "hr_sabl_inv_1"])
def test_inverter_devices_mirror_about_the_axis(cell):
    layout = db.Layout()
    layout.read(str(ROOT / "build/gds" / f"{cell}.gds"))
    top = layout.cell(cell)
    width = db.Region(top.begin_shapes_rec(layout.layer(189, 4))).bbox().width()

    mirror = db.Trans(db.Trans.M90, width, 0)
    activ  = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    gates  = activ & db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    for name, shapes in (("Activ", activ), ("gates", gates)):
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), f"{name} are not mirrored"
