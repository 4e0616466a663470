# ============================================================================
# test_balance.py    tests of the sense node balance check
# ============================================================================

import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest
import yaml

from hedgerail import balance
from hedgerail import template as slice_template

REPOSITORY = Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases" / "balance"
PENDING    = CASES / "pending"


@pytest.fixture(scope="module")
def rule():
    return balance.read_rule(slice_template.load())


def finding(rule, name):
    return balance.check(CASES / f"{name}.spice", rule)


def run(*names):
    return balance.main(["--pending", str(PENDING), *(str(CASES / f"{name}.spice") for name in names)])


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

def test_template_rule(rule):
    assert rule.pairs == (("X", "Z"), ("XS", "ZS"), ("Y_N", "Y"))
    assert [rule.image(net) for net in ("A", "B_N", "Y", "VP")] == ["A_N", "B", "Y_N", "VP"]
    assert rule.limit == Decimal("0.1")


def test_missing_template_key_fails(tmp_path):
    data = yaml.safe_load(slice_template.DEFAULT_PATH.read_text())
    del data["sense_nodes"]["mirrors"]
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(data))

    with pytest.raises(slice_template.TemplateError, match="missing key sense_nodes.mirrors"):
        balance.read_rule(slice_template.load(path))


# ----------------------------------------------------------------------------
# Balance
# ----------------------------------------------------------------------------

def test_balanced_netlist_passes(rule):
    result = finding(rule, "balanced")
    assert result.difference == 0
    assert not result.over


@pytest.mark.parametrize("name, difference, over", [("over_limit", "0.11", True), ("inside_limit", "0.09", False)])
def test_limit_edge(rule, name, difference, over):
    result = finding(rule, name)
    assert result.difference == Decimal(difference)
    assert result.over is over
    assert (result.node, result.first, result.image, result.second) == ("A", "X", "A_N", "Z")


def test_line_names_the_worst_node_and_pair(rule):
    assert finding(rule, "over_limit").line() == "over_limit  0.110 fF  X-A 0.250 / Z-A_N 0.140  over 0.10"
    assert finding(rule, "inside_limit").line().endswith("  within 0.10")


def test_self_mirror_node_fails(rule):
    result = finding(rule, "self_mirror")
    assert result.over
    assert result.line() == "self_mirror  0.300 fF  X-VP 0.410 / Z-VP 0.110  over 0.10"


@pytest.mark.parametrize("name", ["worst_first", "worst_last"])
def test_largest_difference_wins_in_either_order(rule, name):
    result = finding(rule, name)
    assert result.difference == Decimal("0.4")
    assert (result.node, result.first, result.second) == ("VP", "XS", "ZS")
    assert sorted([result.own, result.other]) == [Decimal("0.1"), Decimal("0.5")]


def test_capacitors_between_the_same_nets_add_up(rule):
    netlist = balance.read_netlist(CASES / "summed.spice", "summed")
    assert balance.coupling(netlist, "X", "VP") == Decimal("0.3")
    assert balance.worst(netlist, rule, "summed").difference == 0


def test_lower_case_internal_nets(rule):
    netlist = balance.read_netlist(CASES / "lower_case.spice", "lower_case")
    assert {"X", "Z", "XS", "ZS", "VP", "Y_N"} <= netlist.nets
    assert balance.worst(netlist, rule, "lower_case").difference == 0


@pytest.mark.parametrize("text, femtofarads", [
    ("1.4283e-16", "0.14283"), ("142.83a", "0.14283"), ("0.14283f", "0.14283"),
    ("0.14283fF", "0.14283"), ("1.4283E-4P", "0.14283"), ("2", "2e15"),
])
def test_values(text, femtofarads):
    assert balance.farads(text) * balance.FEMTO == Decimal(femtofarads)


# ----------------------------------------------------------------------------
# Netlists that cannot be checked
# ----------------------------------------------------------------------------

ERRORS = [
    ("absent",        "cannot read netlist"),
    ("garbled_value", "capacitor Cw0 has a garbled value '0.3.1f'"),
    ("unknown_line",  "line not understood: R1 vp z 12.5"),
    ("no_zs",         "netlist has no net ZS"),
    ("other_cell",    "no .subckt other_cell"),
]


@pytest.mark.parametrize("name, message", ERRORS, ids=[name for name, _ in ERRORS])
def test_netlist_that_cannot_be_checked_raises(rule, name, message):
    with pytest.raises(balance.BalanceError, match=re.escape(message)):
        finding(rule, name)


# ----------------------------------------------------------------------------
# Pending rows and command line
# ----------------------------------------------------------------------------

def test_pending_row_accepts_a_listed_miss(capsys):
    assert run("over_limit", "balanced") == 0
    assert "over 0.10  pending check:balance:over_limit" in capsys.readouterr().out


def test_miss_without_pending_row_fails():
    assert run("self_mirror") == 1


def test_stale_pending_row_fails(capsys):
    assert run("inside_limit") == 1
    assert "within 0.10  stale pending row check:balance:inside_limit" in capsys.readouterr().out


def test_module_command():
    command = [sys.executable, "-m", "hedgerail.balance", "--pending", str(PENDING)]

    good = subprocess.run(command + [str(CASES / "balanced.spice")],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert good.returncode == 0, good.stdout + good.stderr
    assert good.stdout.startswith("balanced  0.000 fF  ")

    bad = subprocess.run(command + [str(CASES / "balanced.spice"), str(CASES / "garbled_value.spice")],
                         cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert bad.returncode == 2
    assert "ERROR " in bad.stdout and "garbled value" in bad.stdout


# ----------------------------------------------------------------------------
# Own images
# ----------------------------------------------------------------------------

def test_xor2_takes_b_rails_as_their_own_images(rule):
    netlist = balance.read_netlist(CASES / "b_rails.spice", "b_rails")

    paired = balance.worst(netlist, rule, "hr_tdpl_and2_1")
    assert not paired.over

    own = balance.worst(netlist, rule, "hr_tdpl_xor2_1")
    assert own.over
    assert own.difference == Decimal("0.3")
