# ============================================================================
# test_description.py    tests of the cell descriptions
# ============================================================================

import tomllib
from pathlib import Path

import pytest

from hedgerail import description

REPOSITORY = Path(__file__).resolve().parents[1]
CONFIG     = REPOSITORY / "signoff" / "hedgerail.toml"
CELLS      = ["hr_tdpl_inv_1", "hr_sabl_inv_1"]

GOOD = """
inputs: [A, A_N, CLK]
outputs:
  Y: "CLK & A_N"
walk:
  one: [CLK=1, A_N=1, CLK=0, A_N=0]
arcs:
  - {pin: Y, related: A_N, edge: rise, when: "CLK"}
leakage:
  - "!CLK & !A & !A_N"
"""


def load_text(text, tmp_path):
    path = tmp_path / "cell.yaml"
    path.write_text(text)
    return description.load("cell", path)


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_library_description_loads(name):
    cell = description.load(name)

    assert cell.walk[-1].levels == {pin: 0 for pin in cell.inputs}


def cells_with_vectors():
    config = tomllib.loads(CONFIG.read_text())
    return {entry["name"]: entry["vectors"] for entry in config["cell"] if "vectors" in entry}


def test_every_tdpl_cell_has_vectors():
    config = tomllib.loads(CONFIG.read_text())
    tdpl = [name for name in config["library"]["cells"] if name.startswith("hr_tdpl_")]

    assert sorted(cells_with_vectors()) == sorted(tdpl)


@pytest.mark.parametrize("name, vectors", sorted(cells_with_vectors().items()))
def test_signoff_vectors_follow_the_walk(name, vectors):
    assert vectors[0].startswith("?")
    assert vectors[1:] == description.load(name).vectors()


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("levels, expected", [
    ({"A": 1, "B": 1, "C": 0}, False),
    ({"A": 1, "B": 0, "C": 0}, True),
    ({"A": 0, "B": 1, "C": 1}, True),
    ({"A": 0, "B": 1, "C": 0}, False),
])
def test_expression_reads_liberty_operators(levels, expected):
    expression = description.Expression("(A & !B) | C", ["A", "B", "C"], "case")

    assert expression(levels) is expected


@pytest.mark.parametrize("text, message", [
    ("A & D",   "names D"),
    ("A & & B", "not a Boolean expression"),
    ("A + B",   "cannot read"),
    ("   ",     "empty"),
])
def test_bad_expression_fails(text, message):
    with pytest.raises(description.DescriptionError, match=message):
        description.Expression(text, ["A", "B"], "case")


# ----------------------------------------------------------------------------
# Bad descriptions
# ----------------------------------------------------------------------------

def test_good_text_loads(tmp_path):
    cell = load_text(GOOD, tmp_path)

    assert cell.vectors() == ["CLK=1", "A_N=1", "CLK=0", "A_N=0"]


@pytest.mark.parametrize("old, new, message", [
    ("inputs: [A, A_N, CLK]", "",                 "key inputs is missing"),
    ("CLK=1, A_N=1",          "CLK=1, B=1",       "not of the form"),
    ("CLK=1, A_N=1",          "CLK=1, CLK=1",     "changes no input"),
    ("related: A_N",          "related: B",       "unknown pin"),
    ("edge: rise",            "edge: up",         "unknown pin or edge"),
    ('"!CLK & !A & !A_N"',    '"!CLK & !Q"',      "names Q"),
])
def test_bad_description_fails(old, new, message, tmp_path):
    with pytest.raises(description.DescriptionError, match=message):
        load_text(GOOD.replace(old, new), tmp_path)


def test_missing_description_fails(tmp_path):
    with pytest.raises(description.DescriptionError, match="cannot read the description"):
        description.load("cell", tmp_path / "absent.yaml")


def test_garbled_description_fails(tmp_path):
    with pytest.raises(description.DescriptionError, match="not valid YAML"):
        load_text("inputs: [A\n", tmp_path)


@pytest.mark.parametrize("text, message", [
    ("!A & B",      "does not name every input"),
    ("!A & B & Q",  "not a product of inputs"),
])
def test_leakage_state_must_name_every_input(text, message):
    with pytest.raises(description.DescriptionError, match=message):
        description.state_of(text, ["A", "B", "C"])
