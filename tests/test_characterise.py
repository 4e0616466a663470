# ============================================================================
# test_characterise.py    tests of the hedgerail characteriser
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from hedgerail import characterise, description, liberty, spice

REPOSITORY = Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases"

RESISTANCE = 100e3
INNER      = 1e-15
PIN        = 3e-15
STATIC     = 1e6


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in spice.load_corners() if corner.process == "tt")


def case_cell(name):
    return (description.load(name, CASES / f"{name}.yaml"),
            characterise.read_netlist(CASES / f"{name}.spice", name))


def with_entry(name, key, entry, folder):
    """A copy of a case description whose entry under key is replaced."""
    text = (CASES / f"{name}.yaml").read_text()
    start = text.index(f"{key}:")
    stop = text.index("leakage:")
    path = folder / f"{name}.yaml"
    path.write_text(text[:start] + entry + "\n\n" + text[stop:])
    return path


def first_point(name, edge, corner, folder):
    cell, netlist = case_cell(name)
    counter = characterise.Counter()
    walk = characterise.run_walk(cell, netlist, corner, folder / "walk", counter)
    arc = next(arc for arc in cell.arcs if arc.edge == edge)
    point = (characterise.SLEWS[0], characterise.LOADS[0])
    results = characterise.run_points(cell, netlist, corner, arc, walk.sides[arc], [point], folder / edge, counter)
    return characterise.slowest(results[point])


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------
# A 25 ps ramp into 100 kohm and 2 fF gives 0.693 RC to the 50% point and
# ln 9 RC from 10% to 90%, so 0.69 RC and 2.2 RC hold within 2%.

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_delay_and_slew(edge, typical, tmp_path):
    point = first_point("rc_cell", edge, typical, tmp_path)
    time_constant = RESISTANCE * characterise.LOADS[0]

    assert point.delay == pytest.approx(0.69 * time_constant, rel=0.02, abs=0)
    assert point.slew == pytest.approx(2.2 * time_constant, rel=0.02, abs=0)


def test_switched_energy_counts_inner_charge_only(typical, tmp_path):
    rise = first_point("switch_cell", "rise", typical, tmp_path)
    fall = first_point("switch_cell", "fall", typical, tmp_path)
    static = typical.vdd ** 2 / STATIC * (characterise.ARC_STOP - characterise.EDGE_START)

    assert static > 4e-15
    assert rise.energy == pytest.approx(INNER * typical.vdd ** 2, rel=0.05, abs=0)
    assert abs(fall.energy) < 0.05e-15


def test_pin_capacitance_is_charge_over_swing(typical, tmp_path):
    cell, netlist = case_cell("switch_cell")
    walk = characterise.run_walk(cell, netlist, typical, tmp_path, characterise.Counter())

    assert walk.capacitance["A"] == pytest.approx(PIN, rel=0.02, abs=0)


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_picks_larger_delay(order):
    points = [characterise.Point(100e-12, 40e-12, 1e-15), characterise.Point(130e-12, 30e-12, 2e-15)]
    chosen = characterise.slowest([points[index] for index in order])

    assert chosen.delay == 130e-12
    assert chosen.slew == 30e-12


def screening(delays):
    """Points of three side states at the two screening corners, in ps."""
    return {key: [characterise.Point(delay * 1e-12, 40e-12, 1e-15) for delay in row]
            for key, row in zip(characterise.SCREEN, delays)}


@pytest.mark.parametrize("delays, kept", [
    ([(100, 130, 120), (300, 310, 350)], ["b", "c"]),
    ([(130, 100, 120), (350, 310, 300)], ["a"]),
    ([(120, 100, 130), (300, 350, 310)], ["b", "c"]),
    ([(100, 100, 130), (300, 300, 350)], ["c"]),
], ids=["slowest differ", "same first", "slowest differ, swapped", "same last"])
def test_screen_keeps_every_state_slowest_at_a_corner(delays, kept):
    assert characterise.screened(["a", "b", "c"], screening(delays)) == kept


# ----------------------------------------------------------------------------
# Bends
# ----------------------------------------------------------------------------

def grid_results(curve):
    results = {}
    slews = characterise.SLEWS + characterise.midpoints(characterise.SLEWS)
    for slew in slews:
        results[(slew, characterise.LOADS[1])] = characterise.Point(curve(slew), 50e-12, 0.0)
    return results


def test_straight_table_adds_no_point():
    results = grid_results(lambda slew: 50e-12 + 0.5 * slew)

    assert characterise.bends(results, characterise.SLEWS, characterise.LOADS[1], True) == []


def test_bent_table_adds_its_midpoint():
    results = grid_results(lambda slew: 50e-12 + 2e9 * slew * slew)
    added = characterise.bends(results, characterise.SLEWS, characterise.LOADS[1], True)

    assert added == [characterise.midpoints(characterise.SLEWS)[1]]


# A curve leaves the line at the first midpoint by 1.05 or 0.95 times the
# bound that doc/timing_views.rst states, 3% of the simulated value or 1.5 ps.
# The share sets the bound on a 500 ps curve and the floor on a 20 ps one.

SHARE = 0.03
FLOOR = 1.5e-12


def leaving(base, factor):
    """Offset from the line that is factor times the bound of the result."""
    share = factor * SHARE * base / (1 - factor * SHARE)
    if SHARE * (base + share) >= FLOOR:
        return share
    offset = factor * FLOOR
    assert SHARE * (base + offset) < FLOOR
    return offset


def line_results(along_slew, quantity, base, factor):
    axis = characterise.SLEWS if along_slew else characterise.LOADS
    other = characterise.LOADS[1] if along_slew else characterise.SLEWS[1]
    first, second = characterise.midpoints(axis)
    levels = {axis[0]: base, first: 1.05 * base, axis[1]: 1.1 * base, second: 1.15 * base, axis[2]: 1.2 * base}
    levels[first] += leaving(levels[first], factor)

    results = {}
    for value, level in levels.items():
        point = {"delay": base, "slew": base, "energy": 0.0}
        point[quantity] = level
        results[(value, other) if along_slew else (other, value)] = characterise.Point(**point)
    return results, axis, other, first


@pytest.mark.parametrize("factor, bends", [(1.05, True), (0.95, False)], ids=["past", "within"])
@pytest.mark.parametrize("base", [500e-12, 20e-12], ids=["share", "floor"])
@pytest.mark.parametrize("quantity", ["delay", "slew"])
@pytest.mark.parametrize("along_slew", [True, False], ids=["slew axis", "load axis"])
def test_bend_bound(along_slew, quantity, base, factor, bends):
    results, axis, other, middle = line_results(along_slew, quantity, base, factor)

    assert characterise.bends(results, axis, other, along_slew)[:1] == ([middle] if bends else [])


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_netlist_names_cell(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="hr_tdpl_inv_1: cannot read netlist"):
        characterise.read_netlist(tmp_path / "absent.spice", "hr_tdpl_inv_1")


def test_empty_netlist_names_cell(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("\n")

    with pytest.raises(characterise.CharacteriseError, match="hr_tdpl_inv_1: netlist .* is empty"):
        characterise.read_netlist(path, "hr_tdpl_inv_1")


@pytest.mark.parametrize("text, message", [
    (".subckt other A Y\nR1 A Y 1k\n.ends\n",        "has no subcircuit rc_cell"),
    (".subckt rc_cell A Y VDD VSS\nR1 A Y 1k\n",      "does not close subcircuit"),
    (".subckt rc_cell A Y VDD VSS\nQ1 A Y VSS\n.ends\n", "cannot read"),
    (".subckt rc_cell A Y VDD VSS\n.ends\n",          "has no devices"),
])
def test_garbled_netlist_names_cell(text, message, tmp_path):
    path = tmp_path / "rc_cell.spice"
    path.write_text(text)

    with pytest.raises(characterise.CharacteriseError, match=f"rc_cell: .*{message}"):
        characterise.read_netlist(path, "rc_cell")


def test_failing_run_names_cell_and_arc(typical, tmp_path):
    cell, netlist = case_cell("rc_cell")
    broken = tmp_path / "rc_cell.spice"
    broken.write_text(".subckt rc_cell A Y VDD VSS\nR1 A Y nosuchparameter\n.ends\n")
    netlist.path = broken
    side = characterise.SideState({"A": 0}, {"Y": 0.0})

    with pytest.raises(spice.SpiceError, match="rc_cell typ_1p20V_25C arc A-Y rise"):
        characterise.run_points(cell, netlist, typical, cell.arcs[0], [side],
                                [(characterise.SLEWS[0], characterise.LOADS[0])], tmp_path, characterise.Counter())


def test_missing_measurement_names_cell_and_arc():
    with pytest.raises(spice.SpiceError, match="rc_cell typ arc A-Y rise: ngspice printed no point0_delay"):
        spice.measurements("point0_lower = 1e-11\n", ["point0_delay", "point0_lower"], "rc_cell typ arc A-Y rise")


def test_unreadable_measurement_fails():
    with pytest.raises(spice.SpiceError, match="point0_delay reads ''"):
        spice.measurements("point0_delay = \n", ["point0_delay"], "rc_cell typ arc A-Y rise")


def test_output_off_its_function_fails(typical, tmp_path):
    cell, netlist = case_cell("switch_cell")
    cell.outputs["Y"] = description.Expression("!A", cell.inputs, "case")

    with pytest.raises(characterise.CharacteriseError, match="switch_cell typ_1p20V_25C walk: step 1 .* Y reads"):
        characterise.run_walk(cell, netlist, typical, tmp_path, characterise.Counter())


def test_arc_the_walk_never_shows_fails(typical, tmp_path):
    cell, netlist = case_cell("switch_cell")
    cell.walk = cell.walk[:1]

    with pytest.raises(characterise.CharacteriseError, match="arc A-Y fall: the walk never shows it"):
        characterise.run_walk(cell, netlist, typical, tmp_path, characterise.Counter())


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_whole_run_prints_count_and_writes_readable_liberty(tmp_path, capsys):
    status = characterise.main(["switch_cell", "--netlists", str(CASES), "--lef", str(CASES / "switch_cell.lef"),
                                "--descriptions", str(CASES), "--out", str(tmp_path / "lib"),
                                "--runs", str(tmp_path / "runs")])
    printed = capsys.readouterr().out

    assert status == 0
    assert "characterise: 8 ngspice runs on" in printed

    library = liberty.read(tmp_path / "lib" / "hedgerail_typ_1p20V_25C.lib")
    cell = library.named("cell", "switch_cell")
    assert float(cell.attributes["area"]) == pytest.approx(0.96 * 3.78)
    assert len(cell.named("pin", "Y").groups("timing")) == 2


def test_missing_lef_fails(tmp_path, capsys):
    status = characterise.main(["switch_cell", "--netlists", str(CASES), "--lef", str(tmp_path / "absent.lef"),
                                "--descriptions", str(CASES), "--out", str(tmp_path), "--runs", str(tmp_path)])

    assert status == 1
    assert "switch_cell: cannot read LEF" in capsys.readouterr().err


def test_cell_without_inner_nodes_gets_no_empty_lines(typical, tmp_path):
    cell, netlist = case_cell("switch_cell")
    walk = characterise.run_walk(cell, netlist, typical, tmp_path, characterise.Counter())
    deck, _ = characterise.leakage_deck(cell, netlist, typical, walk, "case")

    assert netlist.internal == []
    assert not [line for line in deck.splitlines() if line.strip() in (".param", ".nodeset")]


# ----------------------------------------------------------------------------
# Driven arcs
# ----------------------------------------------------------------------------
# Y follows DISCHARGE through 100 kohm, so the driven fall takes 0.69 RC and
# 2.2 RC as the plain resistor does. The phases fall 50% to 50% in the order
# EVAL, CHARGE_N, DISCHARGE, spaced as the energy bench spaces them.

def driven_case():
    cell, netlist = case_cell("driven_cell")
    driver = characterise.read_netlist(CASES / "driven_driver.spice", "driven_driver")
    arc = next(arc for arc in cell.arcs if cell.is_driven(arc))
    return cell, netlist, driver, arc


def falling_middle(deck, pin, slew):
    line = next(line for line in deck.splitlines() if line.startswith(f"v_{pin} "))
    words = re.findall(r"\{[^}]*\}|\S+", line[line.index("pwl(") + 4:line.rindex(")")])
    values = [eval(word.strip("{}"), {"slew": slew}) for word in words]
    points = list(zip(values[0::2], values[1::2]))
    for (start, high), (stop, low) in zip(points, points[1:]):
        if high > low:
            return (start + stop) / 2
    raise AssertionError(f"v_{pin} never falls")


def test_driven_arc_delay_and_slew(typical, tmp_path):
    cell, netlist, driver, arc = driven_case()
    point = (characterise.SLEWS[0], characterise.LOADS[0])
    results = characterise.run_points(cell, netlist, typical, arc, [None], [point], tmp_path,
                                      characterise.Counter(), driver)
    found = characterise.slowest(results[point])
    time_constant = RESISTANCE * characterise.LOADS[0]

    assert arc.related == "DISCHARGE" and arc.edge == "fall"
    assert found.delay == pytest.approx(0.69 * time_constant, rel=0.02, abs=0)
    assert found.slew == pytest.approx(2.2 * time_constant, rel=0.02, abs=0)


@pytest.mark.parametrize("slew", [characterise.SLEWS[0], characterise.SLEWS[-1]])
def test_driven_phases_fall_in_protocol_order(slew, typical):
    cell, netlist, driver, arc = driven_case()
    deck, _ = characterise.driven_deck(cell, netlist, driver, typical, arc, [(None, slew, characterise.LOADS[0])])
    discharge = falling_middle(deck, "DISCHARGE", slew)

    assert discharge - falling_middle(deck, "CHARGE_N", slew) == pytest.approx(40e-12, abs=0.1e-12)
    assert discharge - falling_middle(deck, "EVAL", slew) == pytest.approx(80e-12, abs=0.1e-12)
    assert "xdrive_a   A_FALSE A_TRUE CHARGE_N EVAL DISCHARGE A A_N VDD_BENCH 0  driven_driver" in deck


def test_plain_arc_keeps_its_side_state(typical, tmp_path):
    cell, netlist, driver, _ = driven_case()
    arc = next(arc for arc in cell.arcs if arc.related == "DISCHARGE" and arc.edge == "rise")
    side = characterise.SideState({pin: 0 for pin in cell.inputs}, {"Y": 0.0, "Y_N": 0.0})
    point = (characterise.SLEWS[0], characterise.LOADS[0])
    results = characterise.run_points(cell, netlist, typical, arc, [side], [point], tmp_path,
                                      characterise.Counter(), driver)

    assert not cell.is_driven(arc)
    assert characterise.slowest(results[point]).delay == pytest.approx(0.69 * RESISTANCE * point[1], rel=0.02)


@pytest.mark.parametrize("driven, message", [
    ("driven: [driven_driver]",                                                    "not a mapping"),
    ("driven: {related: DISCHARGE, edge: fall, pairs: [[A, A_N]]}",                "key driver is missing"),
    ("driven: {driver: d, related: EVAL, edge: fall, pairs: [[A, A_N]]}",          "must be DISCHARGE falling"),
    ("driven: {driver: d, related: DISCHARGE, edge: rise, pairs: [[A, A_N]]}",     "must be DISCHARGE falling"),
    ("driven: {driver: d, related: DISCHARGE, edge: fall, pairs: [[A, B]]}",       "is not two inputs"),
    ("driven: {driver: d, related: DISCHARGE, edge: fall, pairs: [[A, A_N], [A_N, A]]}", "stands in two pairs"),
    ("driven: {driver: d, related: DISCHARGE, edge: fall, pairs: []}",             "input A is neither"),
])
def test_garbled_driven_entry_fails(driven, message, tmp_path):
    path = with_entry("driven_cell", "driven", driven, tmp_path)

    with pytest.raises(description.DescriptionError, match=message):
        description.load("driven_cell", path)


def test_driven_entry_without_its_arc_fails(tmp_path):
    text = (CASES / "driven_cell.yaml").read_text()
    path = tmp_path / "driven_cell.yaml"
    path.write_text(text.replace("  - {pin: Y,   related: DISCHARGE, edge: fall}\n", ""))

    with pytest.raises(description.DescriptionError, match="no arc has DISCHARGE fall"):
        description.load("driven_cell", path)


def test_missing_driver_netlist_fails(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "driven_cell.spice").write_text((CASES / "driven_cell.spice").read_text())
    status = characterise.main(["driven_cell", "--netlists", str(netlists), "--lef", str(CASES / "switch_cell.lef"),
                                "--descriptions", str(CASES), "--out", str(tmp_path), "--runs", str(tmp_path)])

    assert status == 1
    assert "driven_driver: cannot read netlist" in capsys.readouterr().err


def test_driver_with_a_port_the_deck_lacks_fails(typical):
    cell, netlist, driver, arc = driven_case()
    driver.ports = driver.ports + ["BIAS"]

    with pytest.raises(characterise.CharacteriseError, match="driven_cell typ_1p20V_25C arc DISCHARGE-Y fall: driver"):
        characterise.driven_deck(cell, netlist, driver, typical, arc, [(None, 20e-12, 2e-15)])


def test_driver_netlist_is_included_once(typical):
    cell, netlist, driver, arc = driven_case()
    deck, _ = characterise.driven_deck(cell, netlist, driver, typical, arc, [(None, 20e-12, 2e-15)])
    own, _ = characterise.driven_deck(cell, netlist, netlist, typical, arc, [(None, 20e-12, 2e-15)])

    assert deck.count(f'.include "{(CASES / "driven_driver.spice").resolve()}"') == 1
    assert own.count(f'.include "{(CASES / "driven_cell.spice").resolve()}"') == 1


# ----------------------------------------------------------------------------
# Driven walk
# ----------------------------------------------------------------------------
# The slow stand-in driver lowers each input through 1 Mohm into 1 fF, which
# takes 0.69 RC to the 50% point and 2.2 RC from 90% to 10%. The walk of the
# test cell lowers DISCHARGE in step 8, after EVAL and CHARGE_N, and then A
# and A_N one step each.

def test_driver_falls_match_a_hand_calculation(typical, tmp_path):
    cell, netlist, _, _ = driven_case()
    driver = characterise.read_netlist(CASES / "driven_slow_driver.spice", "driven_slow_driver")
    falls = characterise.driver_falls(cell, netlist, driver, typical, tmp_path, characterise.Counter())

    assert set(falls) == {"A", "A_N"}
    for delay, slew in falls.values():
        assert delay == pytest.approx(0.69 * 1e-9, rel=0.02)
        assert slew == pytest.approx(2.2 * 1e-9, rel=0.02)


def test_protocol_timing_moves_phase_and_data_edges():
    cell, _, _, _ = driven_case()
    falls = {"A": (60e-12, 40e-12), "A_N": (70e-12, 48e-12)}
    timing = characterise.protocol_timing(cell, falls)
    middle = 8 * characterise.WALK_STEP + characterise.WALK_RAMP / 2
    ramp = characterise.WALK_RAMP

    assert [step.moved for step in cell.walk[5:10]] == [("EVAL",), ("CHARGE_N",), ("DISCHARGE",), ("A",), ("A_N",)]
    assert set(timing) == {(5, "EVAL"), (6, "CHARGE_N"), (8, "A"), (9, "A_N")}
    assert timing[(5, "EVAL")] == pytest.approx((middle - 80e-12 - ramp / 2, ramp))
    assert timing[(6, "CHARGE_N")] == pytest.approx((middle - 40e-12 - ramp / 2, ramp))
    assert timing[(8, "A")] == pytest.approx((middle + 60e-12 - 25e-12, 50e-12))
    assert timing[(9, "A_N")] == pytest.approx((middle + 70e-12 - 30e-12, 60e-12))


def test_walk_deck_takes_the_moved_edges(typical):
    cell, netlist, _, _ = driven_case()
    timing = characterise.protocol_timing(cell, {"A": (60e-12, 40e-12), "A_N": (70e-12, 48e-12)})
    plain = characterise.walk_deck(cell, netlist, typical)
    moved = characterise.walk_deck(cell, netlist, typical, timing)

    assert falling_middle(plain, "CHARGE_N", 0) == pytest.approx(7e-9 + 25e-12)
    assert falling_middle(moved, "CHARGE_N", 0) == pytest.approx(8e-9 - 15e-12)
    assert falling_middle(moved, "A", 0) == pytest.approx(8e-9 + 85e-12)


def test_discharge_without_charge_n_before_it_fails():
    cell, _, _, _ = driven_case()
    cell.walk[5], cell.walk[6] = cell.walk[6], cell.walk[5]

    with pytest.raises(characterise.CharacteriseError, match="step 8 lowers DISCHARGE without CHARGE_N"):
        characterise.protocol_timing(cell, {"A": (60e-12, 40e-12), "A_N": (70e-12, 48e-12)})


# ----------------------------------------------------------------------------
# History walks
# ----------------------------------------------------------------------------
# The ideal SABL cell drives itself. An output's source switches as CLK or
# the input crosses 0.6 V, the 50% point of a centred ramp, and the output
# follows through 10 kohm into 10 fF. Its walk has a late and an early
# order, each with a cycle for either word.

HISTORY_R     = 10e3
HISTORY_RC    = HISTORY_R * 10e-15
HISTORY_FALLS = {"A": (60e-12, 40e-12), "A_N": (70e-12, 48e-12)}


def test_clock_falls_match_a_hand_calculation(typical, tmp_path):
    cell, netlist = case_cell("history_cell")
    falls = characterise.clock_falls(cell, netlist, netlist, typical, tmp_path, characterise.Counter())

    assert set(falls) == {"A", "A_N"}
    for delay, slew in falls.values():
        assert delay == pytest.approx(math.log(2) * HISTORY_RC, rel=0.03)
        assert slew == pytest.approx(math.log(9) * HISTORY_RC, rel=0.03)


def test_history_walks_follow_every_word_with_every_word():
    cell, _ = case_cell("history_cell")
    walks = characterise.history_walks(cell, HISTORY_FALLS)

    assert [(walk.name, walk.hold) for walk in walks] == [
        ("late_a_n", 1), ("late_a_n", 2), ("late_a_n", 4), ("early_a_n", 1), ("early_a_n", 2), ("early_a_n", 4)]
    for walk in walks:
        block = 4 * walk.hold
        assert len(walk.steps) == 5 * block
        assert walk.counted == {block * position + step for position in range(1, 5) for step in range(4)}
    steps = walks[0].steps
    assert [steps[index].cycle for index in range(0, 20, 4)] == ["late_a_n", "late_a_n", "late_a", "late_a", "late_a_n"]


def test_held_walk_holds_each_word():
    cell, _ = case_cell("history_cell")
    walk = characterise.history_walks(cell, HISTORY_FALLS)[2]

    cycles = [walk.steps[index].cycle for index in range(0, 80, 4)]
    assert cycles == ["late_a_n"] * 8 + ["late_a"] * 8 + ["late_a_n"] * 4


def test_history_walk_lowers_each_input_after_the_clock():
    cell, _ = case_cell("history_cell")
    walk = characterise.history_walks(cell, HISTORY_FALLS)[0]
    steps, timing = walk.steps, walk.timing
    pins = {"late_a_n": "A_N", "late_a": "A"}

    assert set(timing) == {(4 * cycle + 3, pins[steps[4 * cycle].cycle]) for cycle in range(5)}
    for (index, pin), (start, ramp) in timing.items():
        middle = index * characterise.WALK_STEP + characterise.WALK_RAMP / 2
        delay, slew = HISTORY_FALLS[pin]
        assert start + ramp / 2 - middle == pytest.approx(delay)
        assert ramp * characterise.SLEW_SPAN == pytest.approx(slew)


def test_history_walk_keeps_every_counted_state(typical, tmp_path):
    cell, netlist = case_cell("history_cell")
    first = characterise.history_walks(cell, HISTORY_FALLS)[0]
    walk = characterise.run_walk(cell, netlist, typical, tmp_path, characterise.Counter(), first.timing,
                                 "history walk", first.steps, first.counted)

    assert {arc.label: len(states) for arc, states in walk.sides.items()} == {
        "A_N-Y rise": 2, "A-Y_N rise": 2, "CLK-Y fall": 2, "CLK-Y_N fall": 2, "CLK-Y rise": 0, "CLK-Y_N rise": 0}


def test_history_walk_at_its_largest_step_keeps_the_states(typical, tmp_path):
    cell, netlist = case_cell("history_cell")
    held = characterise.history_walks(cell, HISTORY_FALLS)[2]
    walks = [characterise.run_walk(cell, netlist, typical, tmp_path / str(index), characterise.Counter(),
                                   held.timing, "history walk", held.steps, held.counted, step)
             for index, step in enumerate((None, characterise.HISTORY_MAX_STEP))]

    assert "tran 5p 8.1e-08 0 2e-11" in (tmp_path / "1" / "deck.sp").read_text()
    assert len(walks[0].states) == len(walks[1].states) == 81
    for fine, coarse in zip(walks[0].states, walks[1].states):
        for node, value in fine.nodes.items():
            assert coarse.nodes[node] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["slower first", "slower last"])
def test_slower_history_sets_the_table(order, typical, tmp_path):
    cell, netlist = case_cell("history_cell")
    arc = next(arc for arc in cell.arcs if arc.related == "A_N")
    levels = {"A": 0, "A_N": 0, "CLK": 1}
    histories = [characterise.SideState(levels, {"Y_IDEAL": 0.0, "Y_N_IDEAL": 0.0, "Y": start, "Y_N": 0.0})
                 for start in (0.0, 0.1)]
    found = characterise.characterise_arc(cell, netlist, typical, arc, [histories[index] for index in order],
                                          tmp_path, characterise.Counter())

    # From 0 V the output takes ln 2 RC to its 50% point, from 0.1 V ln(1.1 / 0.6) RC
    time_constant = HISTORY_RC + HISTORY_R * characterise.LOADS[0]
    assert found.delay.values[0][0] == pytest.approx(math.log(2) * time_constant, rel=0.02)
    assert math.log(1.1 / 0.6) * time_constant < 0.9 * found.delay.values[0][0]


@pytest.mark.parametrize("slower", ["held", "changing"])
@pytest.mark.parametrize("reverse", [False, True], ids=["held last", "held first"])
def test_slower_of_held_and_changing_words_sets_the_table(slower, reverse, typical, tmp_path):
    cell, netlist = case_cell("history_cell")
    arc = next(arc for arc in cell.arcs if arc.related == "A_N")
    levels = {"A": 0, "A_N": 0, "CLK": 1}
    starts = {1: 0.1, 2: 0.0, 4: 0.0} if slower == "held" else {1: 0.0, 2: 0.1, 4: 0.1}
    histories = [characterise.SideState(levels, {"Y_IDEAL": 0.0, "Y_N_IDEAL": 0.0, "Y": start, "Y_N": 0.0}, hold)
                 for hold, start in starts.items()]
    found = characterise.characterise_arc(cell, netlist, typical, arc, histories[::-1] if reverse else histories,
                                          tmp_path, characterise.Counter())

    time_constant = HISTORY_RC + HISTORY_R * characterise.LOADS[0]
    assert found.delay.values[0][0] == pytest.approx(math.log(2) * time_constant, rel=0.02)


def held_results(delays):
    """Side states and screening results of held words, one delay each."""
    sides = [characterise.SideState({}, {}, hold) for hold, _ in delays]
    points = [characterise.Point(delay * 1e-12, 1e-12, 0.0) for _, delay in delays]
    return sides, {key: points for key in characterise.SCREEN}


@pytest.mark.parametrize("half_delay, passes", [(96.01, True), (95.99, False)], ids=["just settled", "just past"])
def test_held_delay_that_has_not_settled_fails(half_delay, passes):
    # Over eight cycles 0.5% a cycle of 100 ps allows 4 ps of growth
    sides, results = held_results([(1, 120.0), (8, half_delay), (16, 100.0)])

    if passes:
        characterise.settled(sides, results, "case")
    else:
        with pytest.raises(characterise.CharacteriseError, match="grows 0.50% a cycle from a word held 8"):
            characterise.settled(sides, results, "case")


@pytest.mark.parametrize("reverse", [False, True], ids=["slowest first", "slowest last"])
def test_settling_compares_the_slowest_of_each_hold(reverse):
    # The slowest states grow 0.49% a cycle, the fastest 1.4%
    delays = [(8, 96.1), (8, 80.0), (16, 100.0), (16, 90.0)]
    sides, results = held_results(delays[::-1] if reverse else delays)

    characterise.settled(sides, results, "case")


@pytest.mark.parametrize("holds", [(16,), (4, 8, 16)], ids=["one hold", "three holds"])
def test_side_states_without_two_holds_fail(holds):
    sides, results = held_results([(hold, 100.0) for hold in holds])

    with pytest.raises(characterise.CharacteriseError, match="not two holds"):
        characterise.settled(sides, results, "case")


def test_arc_no_history_walk_shows_fails(typical):
    cell, _ = case_cell("history_cell")
    sides = {arc: [None] for arc in cell.arcs}
    sides[cell.arcs[0]] = []

    with pytest.raises(characterise.CharacteriseError, match="A_N-Y rise: no history walk shows it"):
        characterise.shown(cell, typical, sides, "no history walk shows it")


def test_whole_run_with_history_walks(tmp_path, capsys):
    status = characterise.main(["history_cell", "--netlists", str(CASES), "--lef", str(CASES / "history_cell.lef"),
                                "--descriptions", str(CASES), "--out", str(tmp_path / "lib"),
                                "--runs", str(tmp_path / "runs")])

    assert status == 0, capsys.readouterr().err
    runs = tmp_path / "runs" / "typ_1p20V_25C" / "history_cell"
    for hold in (1, 2, 4):
        assert (runs / f"history_{hold}_late_a_n" / "walk.txt").is_file()
        assert (runs / f"history_{hold}_early_a_n" / "walk.txt").is_file()
    library = liberty.read(tmp_path / "lib" / "hedgerail_typ_1p20V_25C.lib")
    assert len(library.named("cell", "history_cell").named("pin", "Y").groups("timing")) == 3


@pytest.mark.parametrize("history, message", [
    ("history: [history_cell]",                                                  "not a mapping"),
    ("history: {clock: CLK, pairs: [[A, A_N]]}",                                 "key driver is missing"),
    ("history: {driver: d, clock: CLOCK, pairs: [[A, A_N]]}",                    "clock CLOCK is not an input"),
    ("history: {driver: d, clock: CLK, pairs: [[A, CLK]], hold: 4}",             "stands in two pairs or is also"),
    ("history: {driver: d, clock: CLK, pairs: [[A, A_N], [A_N, A]], hold: 4}",   "stands in two pairs"),
    ("history: {driver: d, clock: CLK, pairs: [[A]]}",                           "is not two inputs"),
    ("history: {driver: d, clock: CLK, pairs: [], hold: 4}",                     "input A is neither"),
    ("history: {driver: d, clock: CLK, pairs: [[A, A_N]]}",                      "key hold is missing"),
    ("history: {driver: d, clock: CLK, pairs: [[A, A_N]], hold: 3}",             "hold 3 is not a count of four"),
    ("history: {driver: d, clock: CLK, pairs: [[A, A_N]], hold: true}",          "hold True is not a count of four"),
    ("history: {driver: d, clock: CLK, pairs: [[A, A_N]], hold: 4.5}",           "key hold has the wrong type"),
])
def test_garbled_history_entry_fails(history, message, tmp_path):
    path = with_entry("history_cell", "history", history, tmp_path)

    with pytest.raises(description.DescriptionError, match=message):
        description.load("history_cell", path)


@pytest.mark.parametrize("old, new, message", [
    ("no_data:   [CLK=1, CLK=0]", "no_data:   [CLK=1, CLK=0, A=1]", "cycle no_data ends with A high"),
    ("early_a:   [A=1, CLK=1, CLK=0, A=0]", "early_a:   [CLK=1, CLK=0]", "order of early_a_n carry 1 of the 2 words"),
], ids=["cycle ends high", "word missing"])
def test_walk_that_history_cannot_string_fails(old, new, message, tmp_path):
    text = (CASES / "history_cell.yaml").read_text()
    path = tmp_path / "history_cell.yaml"
    path.write_text(text.replace(old, new))

    with pytest.raises(description.DescriptionError, match=message):
        description.load("history_cell", path)


def test_cell_with_driven_and_history_entries_fails(tmp_path):
    text = (CASES / "history_cell.yaml").read_text()
    path = tmp_path / "history_cell.yaml"
    path.write_text(text.replace("leakage:", "driven: {driver: d, related: DISCHARGE, edge: fall, pairs: [[A, A_N]]}\n\n"
                                             "leakage:"))

    with pytest.raises(description.DescriptionError, match="driven or a history entry, not both"):
        description.load("history_cell", path)
