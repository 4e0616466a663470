# ============================================================================
# test_layout.py    layout macros, built cells and their failures
# ============================================================================

import os
import pathlib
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
    expected = {"hr_tdpl_inv_1":  18, "hr_sabl_inv_1":  14,
                "hr_tdpl_and2_1": 21, "hr_sabl_and2_1": 16,
                "hr_tdpl_xor2_1": 22, "hr_sabl_xor2_1": 18}[cell]
    assert gates.count() == expected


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


def test_empty_pcell_names_cell_and_device(tmp_path):
    empty = tmp_path / "no_kit"
    empty.mkdir()
    result = draw("hr_tdpl_inv_1", tmp_path / "out.gds", klayout_path=empty, home=empty)
    assert result.returncode != 0
    assert "hr_tdpl_inv_1" in result.stderr
    assert "PCell SG13_dev.nmos" in result.stderr
    assert not (tmp_path / "out.gds").exists()
