# ============================================================================
# test_history.py    tests of the protocol history bench
# ============================================================================

from pathlib import Path

import numpy
import pytest

from hedgerail import description, energy, history, liberty

CASES   = Path(__file__).resolve().parent / "cases" / "history"
CELLS   = Path(__file__).resolve().parents[1] / "cells"
VDD     = 1.2
STEP    = 1e-12
RAMP    = 50e-12
NAMED   = ("A_N", "Y", "rise")
LOADS   = {"Y": 10e-15, "Y_N": 10e-15}

# Synthetic edges of the fake inverter, in s
DRIVER_DELAY    = 150e-12
EVALUATE_DELAY  = 200e-12
EVALUATE_RAMP   = 100e-12
DISCHARGE_DELAY = 90e-12
DISCHARGE_RAMP  = 70e-12
FALL_DELAY      = 110e-12
FALL_RAMP       = 120e-12


# ----------------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------------

def ramp_points(points, moment, level, duration):
    """Add a straight edge that starts at moment and ends at level."""
    points += [(moment, points[-1][1]), (moment + duration, level)]


def middle(moment, duration):
    return moment + duration / 2


def sampled(names, cycles):
    """Waves on the bench's time axis from each pin's corner points."""
    stop = cycles * energy.CYCLE + history.TAIL
    time = numpy.arange(0.0, stop, STEP)
    waves = {"time": time}
    for pin, points in names.items():
        moments, levels = zip(*points)
        waves[f"v({pin.lower()})"] = numpy.interp(time, moments, levels)
    return waves


def fake_waves(cell, pairs, sequence, swap_outputs=False):
    """Waves of an ideal inverter that follows the bench's own schedule."""
    names = {pin: [(0.0, 0.0)] for pin in ("A", "A_N", "DISCHARGE", "EVAL_GATE", "Y", "Y_N")}
    for index, cycle in enumerate(sequence):
        start = index * energy.CYCLE
        levels = history.levels_of(cell, pairs, cycle)
        rising = next(pin for pin, function in cell.outputs.items() if function(levels))
        staying = next(pin for pin in cell.outputs if pin != rising)
        if swap_outputs and index == 2:
            rising, staying = staying, rising

        gate_eval = start + energy.EVAL_RISE + (history.EARLY if cycle.early else 0.0)
        ramp_points(names["EVAL_GATE"], gate_eval, VDD, RAMP)
        ramp_points(names["EVAL_GATE"], start + energy.EVAL_FALL, 0.0, RAMP)

        rail = "A" if cycle.values["A"] else "A_N"
        other = "A_N" if rail == "A" else "A"
        arrive = start + history.arrival(cycle, "A") + DRIVER_DELAY
        ramp_points(names[rail], arrive, VDD, RAMP)
        trigger = middle(gate_eval, RAMP) if cycle.early else middle(arrive, RAMP)
        ramp_points(names[rising], trigger + EVALUATE_DELAY - EVALUATE_RAMP / 2, VDD, EVALUATE_RAMP)

        discharge = start + energy.DISCHARGE_RISE
        ramp_points(names["DISCHARGE"], discharge, VDD, RAMP)
        ramp_points(names[other], discharge + DRIVER_DELAY, VDD, RAMP)
        ramp_points(names[staying], middle(discharge, RAMP) + DISCHARGE_DELAY - DISCHARGE_RAMP / 2, VDD,
                    DISCHARGE_RAMP)

        fall = start + energy.CYCLE + energy.OVERLAP
        ramp_points(names["DISCHARGE"], fall, 0.0, RAMP)
        for pin in ("Y", "Y_N"):
            ramp_points(names[pin], middle(fall, RAMP) + FALL_DELAY - FALL_RAMP / 2, 0.0, FALL_RAMP)
        for pin in ("A", "A_N"):
            ramp_points(names[pin], fall + DRIVER_DELAY, 0.0, RAMP)

    return sampled(names, len(sequence))


@pytest.fixture(scope="module")
def inverter():
    cell = description.load("hr_tdpl_inv_1")
    pairs = energy.data_pins(cell)
    return cell, pairs, history.cycles_of(pairs)


# ----------------------------------------------------------------------------
# Edge measurement
# ----------------------------------------------------------------------------

def straight(time, start, duration, rising=True):
    wave = numpy.clip((time - start) / duration, 0.0, 1.0) * VDD
    return wave if rising else VDD - wave


def test_ramps_give_the_hand_calculated_delay_and_slews():
    time = numpy.arange(0.0, 2e-9, STEP)
    related = straight(time, 100e-12, 50e-12)
    output = straight(time, 300e-12, 200e-12)

    delay, slew, slope = history.edge_timing(time, related, output, VDD, "rise", "rise", 0.0, 2e-9, "ramps")

    assert delay * 1e12 == pytest.approx(400 - 125, abs=1.0)
    assert slew * 1e12 == pytest.approx(0.8 * 200, abs=1.0)
    assert slope * 1e12 == pytest.approx(0.8 * 50, abs=1.0)


def test_falling_output_measured_as_a_rise_fails():
    time = numpy.arange(0.0, 2e-9, STEP)
    related = straight(time, 100e-12, 50e-12)
    output = straight(time, 300e-12, 200e-12, rising=False)

    with pytest.raises(history.HistoryError, match="0 rise crossings"):
        history.edge_timing(time, related, output, VDD, "rise", "rise", 0.0, 2e-9, "swapped")


def test_two_crossings_in_a_window_fail():
    time = numpy.arange(0.0, 2e-9, STEP)
    wave = straight(time, 100e-12, 50e-12) - straight(time, 500e-12, 50e-12) + straight(time, 900e-12, 50e-12)

    with pytest.raises(history.HistoryError, match="2 rise crossings"):
        history.crossing(time, wave, VDD / 2, "rise", 0.0, 2e-9, "glitch")


# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

def test_sequence_puts_each_value_late_and_early_once(inverter):
    _, _, sequence = inverter

    assert [(cycle.values["A"], cycle.late, cycle.early) for cycle in sequence] == [
        (0, None, False), (0, "A", False), (1, "A", False), (0, None, True), (1, None, True)]


def test_every_cycle_times_its_arcs_by_hand_calculation(inverter):
    cell, pairs, sequence = inverter
    timings = history.measure(fake_waves(cell, pairs, sequence), cell, pairs, sequence, VDD, "fake", "true")

    expected = {("A", "Y_N", "rise"): EVALUATE_DELAY, ("A_N", "Y", "rise"): EVALUATE_DELAY,
                ("EVAL", "Y", "rise"): EVALUATE_DELAY, ("EVAL", "Y_N", "rise"): EVALUATE_DELAY,
                ("DISCHARGE", "Y", "rise"): DISCHARGE_DELAY, ("DISCHARGE", "Y_N", "rise"): DISCHARGE_DELAY,
                ("DISCHARGE", "Y", "fall"): FALL_DELAY, ("DISCHARGE", "Y_N", "fall"): FALL_DELAY}
    slews = {EVALUATE_DELAY: EVALUATE_RAMP, DISCHARGE_DELAY: DISCHARGE_RAMP, FALL_DELAY: FALL_RAMP}

    assert len(timings) == 4 * (len(sequence) - 1)
    assert {(timing.related, timing.pin, timing.edge) for timing in timings} == set(expected)
    for timing in timings:
        delay = expected[(timing.related, timing.pin, timing.edge)]
        assert timing.run == "true"
        assert timing.delay * 1e12 == pytest.approx(delay * 1e12, abs=1.0)
        assert timing.slew * 1e12 == pytest.approx(0.8 * slews[delay] * 1e12, abs=1.0)
        assert timing.input * 1e12 == pytest.approx(0.8 * RAMP * 1e12, abs=1.0)


def test_output_that_rises_against_the_function_fails(inverter):
    cell, pairs, sequence = inverter
    waves = fake_waves(cell, pairs, sequence, swap_outputs=True)

    with pytest.raises(history.HistoryError, match="cycle 2"):
        history.measure(waves, cell, pairs, sequence, VDD, "fake")


# ----------------------------------------------------------------------------
# Loaded bench
# ----------------------------------------------------------------------------

def loads_by_net(lines):
    """Total load on each net, in fF, from capacitor lines with names of their own."""
    names = [line.split()[0] for line in lines]
    assert len(set(names)) == len(names)
    totals = {}
    for line in lines:
        _, net, _, value = line.split()
        totals[net] = totals.get(net, 0.0) + float(value.rstrip("f"))
    return totals


def test_loaded_gate_carries_the_energy_benchs_loads():
    lines = history.load_lines({"Y": "Y", "Y_N": "Y_N"})

    assert loads_by_net(lines) == pytest.approx({"Y": 12.0, "Y_N": 4.0})
    assert {line.split()[2] for line in lines if line.split()[1] == "Y"} == {"VDD_BENCH", "0"}


@pytest.mark.parametrize("driver_load, heavy, light", [("true", "A", "A_N"), ("false", "A_N", "A")])
def test_driver_loads_put_twelve_femtofarads_on_one_rail(driver_load, heavy, light, inverter):
    _, pairs, _ = inverter

    assert loads_by_net(history.driver_load_lines(pairs, driver_load)) == pytest.approx({heavy: 12.0, light: 4.0})


@pytest.mark.parametrize("driver_load, loads", [
    ("alone", {"Y": 12.0, "Y_N": 4.0}),
    ("true",  {"Y": 12.0, "Y_N": 4.0, "A": 12.0, "A_N": 4.0, "B": 12.0, "B_N": 4.0}),
    ("false", {"Y": 12.0, "Y_N": 4.0, "A": 4.0, "A_N": 12.0, "B": 4.0, "B_N": 12.0})])
def test_loaded_deck_carries_every_load_once(driver_load, loads):
    bench = history.BENCHES["loaded_tdpl_xor2"]
    cell = description.load(bench.cell)
    pairs = energy.data_pins(cell)
    netlists = {name: CELLS / name / f"{name}.spice" for name in (bench.cell, bench.driver)}
    deck = history.build_deck(bench, cell, pairs, history.cycles_of(pairs), "* header", netlists, driver_load)

    assert loads_by_net([line for line in deck.splitlines() if line.startswith("cload_")]) == pytest.approx(loads)


def test_loaded_run_builds_its_deck_with_its_driver_load(inverter, tmp_path, monkeypatch):
    cell, pairs, _ = inverter
    bench = history.Bench("loaded_tdpl_inv", "hr_tdpl_inv_1", "hr_tdpl_inv_1", "tdpl", NAMED, loaded=True)
    seen = []
    monkeypatch.setattr(history, "build_deck", lambda bench, cell, pairs, sequence, header, netlists, load:
                        seen.append(load) or "* deck")
    monkeypatch.setattr(history.spice, "run", lambda deck, folder, label: "")
    monkeypatch.setattr(history.energy, "read_raw", lambda path, names: {})
    monkeypatch.setattr(history, "measure", lambda waves, cell, pairs, sequence, vdd, label, run: [run])

    assert history.tdpl_run(bench, cell, pairs, "false", VDD, "* header", {}, tmp_path, "fake") == ["false"]
    assert seen == ["false"]


def test_sabl_bench_refuses_loaded_drivers(tmp_path):
    bench = history.Bench("loaded_sabl_xor2", "hr_sabl_xor2_1", "hr_sabl_inv_1", "sabl", NAMED, loaded=True)

    with pytest.raises(history.HistoryError, match="only a TDPL bench takes loaded drivers"):
        history.run_bench(bench, "typ", VDD, "* header", {}, CASES / "arcs.lib", tmp_path)


def test_drivers_alone_carry_no_load(inverter):
    _, pairs, _ = inverter

    assert history.driver_load_lines(pairs, "alone") == []


def test_unknown_driver_load_fails(inverter):
    _, pairs, _ = inverter

    with pytest.raises(history.HistoryError, match="no driver load 'sideways'"):
        history.driver_load_lines(pairs, "sideways")


def test_loaded_bench_runs_each_driver_load_in_its_own_folder(inverter, tmp_path, monkeypatch):
    cell, pairs, _ = inverter
    bench = history.Bench("loaded_tdpl_inv", "hr_tdpl_inv_1", "hr_tdpl_inv_1", "tdpl", NAMED, loaded=True)
    seen = []
    monkeypatch.setattr(history, "tdpl_run", lambda bench, cell, pairs, load, vdd, header, netlists, folder,
                        label: seen.append((load, folder, label)) or [load])

    timings = history.tdpl_timings(bench, cell, pairs, VDD, "* header", {}, tmp_path, "fake")

    assert sorted(timings) == sorted(history.DRIVER_LOADS)
    assert sorted(seen) == sorted((load, tmp_path / load, f"fake, drivers {load}") for load in history.DRIVER_LOADS)


@pytest.mark.parametrize("name, loads", [("history_tdpl_xor2", {"Y": 10.0, "Y_N": 10.0}),
                                         ("loaded_tdpl_xor2", {"Y": 12.0, "Y_N": 4.0})])
def test_bench_compares_at_its_own_loads(name, loads, tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(history, "tdpl_timings", lambda *arguments: [])
    monkeypatch.setattr(history, "compare", lambda library, cell, timings, bench_loads, where:
                        seen.update(bench_loads) or [])

    with pytest.raises(history.HistoryError, match="no edge was measured"):
        history.run_bench(history.BENCHES[name], "typ", VDD, "* header", {}, CASES / "arcs.lib", tmp_path)
    assert {pin: value * 1e15 for pin, value in seen.items()} == pytest.approx(loads)


# ----------------------------------------------------------------------------
# SABL cycles
# ----------------------------------------------------------------------------
# The fake SABL inverter's late rail arrives DRIVER_DELAY after its driver's
# edge, and the output it raises follows EVALUATE_DELAY later.

def fake_sabl_waves(cell, values, swap_outputs=False):
    names = {pin: [(0.0, 0.0)] for pin in ("A", "A_N", "CLK", "Y", "Y_N")}
    for index, value in enumerate(values):
        start = index * energy.CYCLE
        rail = "A" if value else "A_N"
        rising = "Y_N" if value else "Y"
        if swap_outputs and index == 3:
            rising = "Y" if value else "Y_N"

        ramp_points(names["CLK"], start + energy.EVAL_RISE, VDD, RAMP)
        arrive = start + energy.EVAL_RISE + energy.DATA_DELAY + energy.LATE + DRIVER_DELAY
        ramp_points(names[rail], arrive, VDD, RAMP)
        ramp_points(names[rising], middle(arrive, RAMP) + EVALUATE_DELAY - EVALUATE_RAMP / 2, VDD, EVALUATE_RAMP)

        ramp_points(names["CLK"], start + energy.EVAL_FALL, 0.0, RAMP)
        ramp_points(names[rising], start + energy.EVAL_FALL + FALL_DELAY, 0.0, FALL_RAMP)
        ramp_points(names[rail], start + energy.EVAL_FALL + DRIVER_DELAY, 0.0, RAMP)

    return sampled(names, len(values))


@pytest.fixture(scope="module")
def sabl_inverter():
    cell = description.load("hr_sabl_inv_1")
    return cell, energy.data_pins(cell), energy.de_bruijn(2)


def test_sabl_bench_runs_only_orders_with_a_late_input(sabl_inverter):
    _, pairs, _ = sabl_inverter
    xor2 = energy.data_pins(description.load("hr_sabl_xor2_1"))

    assert history.sabl_orders(pairs) == ["a_late"]
    assert history.sabl_orders(xor2) == ["a_late", "b_late"]


def test_held_bench_changes_every_held_word_to_every_other():
    pairs = energy.data_pins(description.load("hr_sabl_xor2_1"))
    runs = history.sabl_runs(history.BENCHES["held_sabl_xor2"], pairs)

    assert len(runs) == 12
    assert {(run[0], run[-1]) for run in runs} == {(held, word) for held in range(4) for word in range(4)
                                                   if held != word}
    for run in runs:
        assert run[:-1] == [run[0]] * history.HOLD
    assert history.sabl_runs(history.BENCHES["history_sabl_xor2"], pairs) == [energy.de_bruijn(4)]


def test_held_bench_runs_each_change_in_its_own_folder(tmp_path, monkeypatch):
    cell = description.load("hr_sabl_xor2_1")
    pairs = energy.data_pins(cell)
    seen = []
    monkeypatch.setattr(history, "sabl_run", lambda bench, cell, pairs, order, values, vdd, header, netlists,
                        folder, label: seen.append((order, tuple(values), folder, label)) or [label])

    timings = history.sabl_timings(history.BENCHES["held_sabl_xor2"], cell, pairs, VDD, "* header", {},
                                   tmp_path, "fake")

    assert len(seen) == len(timings) == 24
    assert len({folder for _, _, folder, _ in seen}) == 24
    assert {order for order, *_ in seen} == {"a_late", "b_late"}
    assert "fake, order b_late, run 11" in timings


@pytest.mark.parametrize("order, word, related", [
    ("b_late", 0, "B_N"), ("b_late", 1, "B"), ("b_late", 2, "B_N"), ("b_late", 3, "B"),
    ("a_late", 0, "B_N"), ("a_late", 1, "A_N"), ("a_late", 2, "B_N"), ("a_late", 3, "A"),
])
def test_and2_arc_is_the_deciding_rail(order, word, related):
    cell = description.load("hr_sabl_and2_1")
    pairs = energy.data_pins(cell)
    levels = {pin: 0 for pin in cell.inputs}
    levels.update(CLK=1)
    for (pin, pin_n), bit in zip(pairs, energy.bits(word, 2)):
        levels[pin], levels[pin_n] = bit, 1 - bit

    assert history.deciding_rail(cell, pairs, levels, energy.ORDERS[order]) == related


def test_xor2_arc_is_always_the_late_rail():
    cell = description.load("hr_sabl_xor2_1")
    pairs = energy.data_pins(cell)
    for word in range(4):
        levels = {"CLK": 1}
        for (pin, pin_n), bit in zip(pairs, energy.bits(word, 2)):
            levels[pin], levels[pin_n] = bit, 1 - bit
        assert history.deciding_rail(cell, pairs, levels, "A") == ("A" if levels["A"] else "A_N")


def test_energy_loads_are_the_energy_benchs():
    loads = history.energy_loads(description.load("hr_sabl_xor2_1"))

    assert loads["Y"] * 1e15 == pytest.approx(12.0)
    assert loads["Y_N"] * 1e15 == pytest.approx(4.0)


def test_sabl_cycles_time_the_late_rail_by_hand_calculation(sabl_inverter):
    cell, pairs, values = sabl_inverter
    waves = fake_sabl_waves(cell, values)

    timings = history.sabl_measure(waves, cell, pairs, values, "a_late", VDD, "fake")

    assert [(timing.cycle, timing.related, timing.pin) for timing in timings] == [
        (index, "A" if value else "A_N", "Y_N" if value else "Y")
        for index, value in enumerate(values) if index > 0]
    for timing in timings:
        assert timing.run == "a_late"
        assert timing.delay * 1e12 == pytest.approx(EVALUATE_DELAY * 1e12, abs=1.0)
        assert timing.slew * 1e12 == pytest.approx(0.8 * EVALUATE_RAMP * 1e12, abs=1.0)
        assert timing.input * 1e12 == pytest.approx(0.8 * RAMP * 1e12, abs=1.0)


def test_sabl_output_that_rises_against_the_function_fails(sabl_inverter):
    cell, pairs, values = sabl_inverter
    waves = fake_sabl_waves(cell, values, swap_outputs=True)

    with pytest.raises(history.HistoryError, match="cycle 3"):
        history.sabl_measure(waves, cell, pairs, values, "a_late", VDD, "fake")


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_bilinear_value_matches_a_hand_calculation():
    table = liberty.Group("cell_rise", [], {"index_1": ["0.02, 0.06, 0.2"], "index_2": ["0.002, 0.01, 0.04"],
                                            "values": ["1, 2, 3", "4, 5, 6", "7, 8, 10"]})

    assert liberty.table_interpolated(table, 0.04, 0.006, "case") == pytest.approx(3.0)
    assert liberty.table_interpolated(table, 0.13, 0.025, "case") == pytest.approx(7.25)
    assert liberty.table_interpolated(table, 0.2, 0.04, "case") == pytest.approx(10.0)


@pytest.mark.parametrize("slew, load", [(0.019, 0.01), (0.201, 0.01), (0.06, 0.0019), (0.06, 0.041)])
def test_point_just_outside_the_index_fails(slew, load):
    table = liberty.Group("cell_rise", [], {"index_1": ["0.02, 0.06, 0.2"], "index_2": ["0.002, 0.01, 0.04"],
                                            "values": ["1, 2, 3", "4, 5, 6", "7, 8, 10"]})

    with pytest.raises(liberty.LibertyError, match="index runs from"):
        liberty.table_interpolated(table, slew, load, "case")


def timing(related, pin, edge, delay, slew=60e-12, slope=40e-12):
    return history.Timing(1, related, pin, edge, delay, slew, slope)


def test_edge_is_compared_with_its_interpolated_table():
    library = liberty.read(CASES / "arcs.lib")
    rows = history.compare(library, "inverter", [timing("A_N", "Y", "rise", 120e-12)], LOADS, "case")

    # 40 ps lies halfway between the 20 and 60 ps rows, 10 fF on a column
    (_, table_delay, table_slew), = rows
    assert table_delay * 1e12 == pytest.approx(125.0, abs=1e-6)
    assert table_slew * 1e12 == pytest.approx(65.0, abs=1e-6)


def test_edge_is_compared_at_its_own_pins_load():
    library = liberty.read(CASES / "arcs.lib")
    loads = {"Y": 12e-15, "Y_N": 4e-15}
    rows = history.compare(library, "inverter", [timing("A_N", "Y", "rise", 120e-12)], loads, "case")

    # 12 fF lies a fifteenth of the way from the 10 to the 40 fF column
    (_, table_delay, table_slew), = rows
    assert table_delay * 1e12 == pytest.approx(129.0, abs=1e-6)
    assert table_slew * 1e12 == pytest.approx(69.0, abs=1e-6)


def test_fall_edge_reads_the_fall_tables():
    library = liberty.read(CASES / "arcs.lib")
    rows = history.compare(library, "inverter", [timing("DISCHARGE", "Y", "fall", 120e-12)], LOADS, "case")

    assert rows[0][1] * 1e12 == pytest.approx(125.0, abs=1e-6)


@pytest.mark.parametrize("cell, arc, message", [
    ("missing", timing("A_N", "Y", "rise", 1e-10), "no cell missing"),
    ("inverter", timing("A_N", "Z", "rise", 1e-10), "no pin Z"),
    ("inverter", timing("B", "Y", "rise", 1e-10), "0 timing groups"),
    ("doubled", timing("A", "Y_N", "rise", 1e-10), "2 timing groups"),
    ("inverter", timing("A_N", "Y", "rise", 1e-10, slope=250e-12), "index runs from"),
])
def test_edge_without_one_readable_table_fails(cell, arc, message):
    library = liberty.read(CASES / "arcs.lib")

    with pytest.raises(history.HistoryError, match=message):
        history.compare(library, cell, [arc], LOADS, "case")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def rows_of(shares):
    """Rows whose measured delays and slews are the given shares of 100 ps tables."""
    arcs = [("A_N", "Y", "rise"), ("A", "Y_N", "rise"), ("EVAL", "Y", "rise"), ("EVAL", "Y_N", "rise"),
            ("DISCHARGE", "Y", "rise"), ("DISCHARGE", "Y", "fall")]
    return [(history.Timing(1, *arc, share * 1e-12, share * 1e-12, 40e-12), 100e-12, 100e-12)
            for arc, share in zip(arcs, shares)]


@pytest.mark.parametrize("shares, data, evaluation, discharge", [
    ((97.0, 106.0, 93.0, 101.0, 104.0, 96.5), 6.0, 7.0, 4.0),
    ((106.0, 97.0, 101.0, 93.0, 96.5, 104.0), 6.0, 7.0, 4.0),
    ((93.0, 108.0, 104.5, 95.5, 100.0, 110.0), 8.0, 4.5, 10.0),
    ((108.0, 93.0, 95.5, 104.5, 110.0, 100.0), 8.0, 4.5, 10.0),
])
def test_largest_distance_found_in_any_order_and_sense(shares, data, evaluation, discharge):
    figures = history.figures_of(rows_of(shares), NAMED)

    for quantity in ("delay", "slew"):
        assert figures[f"{quantity}_data_error_pct"] == pytest.approx(data)
        assert figures[f"{quantity}_eval_error_pct"] == pytest.approx(evaluation)
        assert figures[f"{quantity}_discharge_error_pct"] == pytest.approx(discharge)
    assert figures["delay_a_n_y_error_pct"] == pytest.approx(abs(shares[0] - 100.0))
    assert figures["delay_a_n_y_ps"] == pytest.approx(shares[0])
    assert figures["table_a_n_y_ps"] == pytest.approx(100.0)


@pytest.mark.parametrize("first, second", [(94.0, 103.0), (103.0, 94.0)])
def test_arc_is_judged_by_its_slowest_edge_in_either_order(first, second):
    table = 100e-12
    rows = [(history.Timing(cycle, "EVAL", "Y", "rise", share * 1e-12, share * 1e-12, 40e-12), table, table)
            for cycle, share in ((1, first), (2, second))]
    rows += rows_of((100.0, 100.0, 100.0, 100.0, 100.0, 100.0))

    figures = history.figures_of(rows, NAMED)

    assert figures["delay_eval_error_pct"] == pytest.approx(3.0)
    assert figures["slew_eval_error_pct"] == pytest.approx(3.0)
    assert figures["arcs"] == 6


@pytest.mark.parametrize("first, second", [((103.0, 94.0), (96.0, 104.0)), ((96.0, 104.0), (103.0, 94.0))])
def test_slowest_delay_and_slowest_slew_are_chosen_apart(first, second):
    table = 100e-12
    rows = [(history.Timing(cycle, "A_N", "Y", "rise", delay * 1e-12, slew * 1e-12, 40e-12), table, table)
            for cycle, (delay, slew) in ((1, first), (2, second))]

    figures = history.figures_of(rows, NAMED, history.GROUPS["sabl"])

    assert figures["delay_data_error_pct"] == pytest.approx(3.0)
    assert figures["slew_data_error_pct"] == pytest.approx(4.0)


def test_sabl_bench_refuses_an_eval_edge():
    with pytest.raises(history.HistoryError, match="eval edge, which this bench does not judge"):
        history.figures_of(rows_of((97.0, 106.0, 93.0)), NAMED, history.GROUPS["sabl"])


def test_group_without_edges_fails():
    with pytest.raises(history.HistoryError, match="no discharge edge"):
        history.figures_of(rows_of((97.0, 106.0, 93.0, 101.0)), NAMED)


def test_missing_named_arc_fails():
    with pytest.raises(history.HistoryError, match="no cycle measures B_N to Y_N rise"):
        history.figures_of(rows_of((97.0, 106.0, 93.0, 101.0, 104.0, 96.5)), ("B_N", "Y_N", "rise"))


def test_no_rows_fail():
    with pytest.raises(history.HistoryError, match="no edge"):
        history.figures_of([], NAMED)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [("missing.lib", "cannot read Liberty"),
                                           ("garbled.lib", "cannot read")])
def test_missing_or_garbled_library_fails(name, message, tmp_path, monkeypatch):
    bench = history.BENCHES["history_tdpl_xor2"]
    monkeypatch.setattr(history, "build_deck", lambda *arguments: "* deck")
    monkeypatch.setattr(history.spice, "run", lambda deck, folder, label: "")
    monkeypatch.setattr(history.energy, "read_raw", lambda path, names: {})
    monkeypatch.setattr(history, "measure", lambda *arguments: [])

    with pytest.raises(history.HistoryError, match=message):
        history.run_bench(bench, "typ", VDD, "* header", {}, CASES / name, tmp_path)


@pytest.mark.parametrize("name", ["missing.lib", "garbled.lib"])
def test_sabl_bench_with_a_missing_or_garbled_library_fails(name, tmp_path, monkeypatch):
    bench = history.BENCHES["history_sabl_xor2"]
    monkeypatch.setattr(history, "sabl_timings", lambda *arguments: [])

    with pytest.raises(history.HistoryError, match="cannot read"):
        history.run_bench(bench, "typ", VDD, "* header", {}, CASES / name, tmp_path)


def test_sabl_raw_file_without_its_vectors_fails(sabl_inverter, tmp_path, monkeypatch):
    cell, pairs, _ = sabl_inverter
    bench = history.Bench("history_sabl_inv", "hr_sabl_inv_1", "hr_sabl_inv_1", "sabl", NAMED)
    monkeypatch.setattr(history, "sabl_deck", lambda *arguments: "* deck")
    monkeypatch.setattr(history.spice, "run", lambda deck, folder, label: (folder / "energy.raw").write_text(
        "Title: fake\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
        "Values:\n0\t0\t0\n"))

    with pytest.raises(history.HistoryError, match="holds time v\\(a\\), not"):
        history.sabl_timings(bench, cell, pairs, VDD, "* header", {}, tmp_path, "fake")


@pytest.mark.parametrize("bench", sorted(history.BENCHES))
def test_signoff_run_without_its_environment_fails(bench, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)

    assert history.main(["--signoff", bench]) == 1
