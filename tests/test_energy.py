# ============================================================================
# test_energy.py    tests of the supply energy meter
# ============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from hedgerail import description, energy, spice

REPOSITORY = Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases"
EXTRACTED  = REPOSITORY / "build" / "extracted" / "hr_tdpl_inv_1.spice"
BENCH      = energy.BENCHES["energy_tdpl_inv"]
TYPICAL    = spice.load_corners()[0]
VDD        = TYPICAL.vdd
NAMES      = energy.saved_vectors("tdpl")
VALUES     = energy.de_bruijn(2)

# Compare energies in fJ, with C1 and C2 in fF. The absolute tolerance that
# pytest.approx keeps, 1e-12, would pass any two energies given in joules.
C1         = 10.0
C2         = 2 * C1
LEAK       = 1.2e6
LEVEL_DROP = 0.06

# The fake cells switch on internal sources timed to this schedule.
SCHEDULE = {
    "CYCLE":          5.0e-9,
    "PRECHARGE":      1.25e-9,
    "EVAL_RISE":      1.29e-9,
    "DISCHARGE_RISE": 3.79e-9,
    "EVAL_FALL":      4.96e-9,
    "OVERLAP":        40e-12,
    "SAMPLE":         50e-12,
    "RESET_AT":       0.625e-9,
    "RESET_WIDTH":    20e-12,
}


def check_schedule():
    for name, value in SCHEDULE.items():
        assert getattr(energy, name) == pytest.approx(value, abs=1e-15), \
            f"the energy_ cases assume energy.{name} = {value:g} s"
    assert TYPICAL.vdd == 1.2, "the energy_ cases assume a typical corner at 1.2 V"


def fake_run(case, folder):
    check_schedule()
    netlists = {BENCH.cell: CASES / case / f"{BENCH.cell}.spice"}
    return energy.run_order(BENCH, "together", TYPICAL.name, VDD, energy.own_header(TYPICAL, netlists, BENCH),
                            netlists, folder)


@pytest.fixture(scope="module")
def capacitors(tmp_path_factory):
    return fake_run("energy_capacitors", tmp_path_factory.mktemp("energy_capacitors"))


@pytest.fixture(scope="module")
def leakage_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("energy_leakage")


@pytest.fixture(scope="module")
def leakage(leakage_folder):
    return fake_run("energy_leakage", leakage_folder)


@pytest.fixture(scope="module")
def level(tmp_path_factory):
    return fake_run("energy_level", tmp_path_factory.mktemp("energy_level"))


# ----------------------------------------------------------------------------
# Energy per cycle
# ----------------------------------------------------------------------------
# C1 charges just after a window starts in the even cycles and C2 just before
# a window ends in the odd ones, so a window one phase late holds both.

def femtojoules(energies):
    return [1e15 * value for value in energies]


def cycle_energies(result):
    return femtojoules(cycle["energy"] for cycle in result.cycles)


def check_alternating(energies, first, second):
    for index, measured in enumerate(energies):
        expected = first if index % 2 == 0 else second
        assert measured == pytest.approx(expected, rel=0.02), \
            f"window {index + 1} reads {measured:.3f} fJ, not {expected:.3f} fJ"


def test_each_cycle_reads_the_capacitor_it_charged(capacitors):
    energies = cycle_energies(capacitors)

    assert [cycle["cycle"] for cycle in capacitors.cycles] == [1, 2, 3, 4]
    check_alternating(energies, C2 * VDD ** 2, C1 * VDD ** 2)


def test_capacitor_spread(capacitors):
    assert capacitors.figures["ned_pct"] == pytest.approx(50.0, abs=0.05)
    assert capacitors.figures["nsd_pct"] == pytest.approx(100 / 3, abs=0.05)


def test_window_one_phase_late_reads_both_capacitors(capacitors):
    waves = capacitors.waves
    charge = energy.cumulative_charge(waves["time"], waves["v(qint)"], waves["v(reset)"], -waves["i(vgate)"])
    late = numpy.array([cycle["start"] for cycle in capacitors.cycles]) + energy.PRECHARGE
    energies = femtojoules(energy.window_energies(waves["time"], charge, late, VDD))

    assert energies[0::2] == pytest.approx([(C1 + C2) * VDD ** 2] * 2, rel=0.02)
    assert energies[1] == pytest.approx(0.0, abs=0.02 * C1 * VDD ** 2)
    with pytest.raises(AssertionError):
        check_alternating(energies, C2 * VDD ** 2, C1 * VDD ** 2)


# ----------------------------------------------------------------------------
# Quiet current and levels
# ----------------------------------------------------------------------------

def test_leak_reads_one_microampere(leakage):
    assert leakage.figures["idd_quiet_ua"] == pytest.approx(1.0, rel=0.01)


def test_leak_energy_is_current_times_cycle(leakage):
    expected = 1e15 * VDD ** 2 / LEAK * energy.CYCLE

    assert cycle_energies(leakage) == pytest.approx([expected] * 4, rel=0.001)


def test_low_sense_level_reads_five_percent(level):
    assert level.figures["level_error_pct"] == pytest.approx(5.0, abs=0.1)


# ----------------------------------------------------------------------------
# Largest and least, wherever they fall
# ----------------------------------------------------------------------------

def test_summary_does_not_depend_on_order():
    energies = [30e-15, 15e-15, 20e-15, 10e-15]
    forward, backward = energy.summary(energies), energy.summary(energies[::-1])

    for figures in (forward, backward):
        assert figures["e_max_fj"] == pytest.approx(30.0)
        assert figures["e_min_fj"] == pytest.approx(10.0)
        assert figures["ned_pct"] == pytest.approx(200 / 3)
    assert forward == pytest.approx(backward)


# Synthetic runs on a 1 ps grid, whose phases follow phase_changes() and
# whose outputs follow the cell's logic with ideal drivers.

STEP  = 1e-12
QUIET = 1e-6
PEAK  = 3e-6


def ramp(time, changes):
    moments, levels = [0.0], [0.0]
    for moment, value in sorted(changes):
        if value * VDD == levels[-1]:
            continue
        moments += [moment, moment + energy.EDGE]
        levels += [levels[-1], value * VDD]
    return numpy.interp(time, moments, levels)


def plateau(time, centre, width=20e-12):
    return numpy.interp(time, [centre - width / 2 - STEP, centre - width / 2, centre + width / 2,
                               centre + width / 2 + STEP], [0.0, 1.0, 1.0, 0.0])


def synthetic_waves(changes=None):
    changes = changes or energy.phase_changes("tdpl", len(VALUES))
    time = numpy.arange(0.0, len(VALUES) * energy.CYCLE + energy.TAIL, STEP)
    high = {pin: ramp(time, changes[pin]) > VDD / 2 for pin in ("CHARGE_N", "EVAL", "DISCHARGE")}
    true = ramp(time, energy.rail_changes("tdpl", VALUES, 1)) > VDD / 2
    false = ramp(time, energy.rail_changes("tdpl", VALUES, 0)) > VDD / 2

    evaluating = high["CHARGE_N"] & high["EVAL"]
    y = VDD * (high["DISCHARGE"] | (evaluating & false))
    y_n = VDD * (high["DISCHARGE"] | (evaluating & true))
    waves = {"time":         time,
             "v(charge_n)":  ramp(time, changes["CHARGE_N"]),
             "v(eval)":      ramp(time, changes["EVAL"]),
             "v(discharge)": ramp(time, changes["DISCHARGE"]),
             "v(y)":         y,
             "v(y_n)":       y_n,
             "v(xdut.x)":    VDD - y_n,
             "v(xdut.z)":    VDD - y,
             "v(qint)":      QUIET * time / energy.INTEGRATOR,
             "v(reset)":     numpy.zeros_like(time),
             "i(vgate)":     numpy.full_like(time, -QUIET)}
    assert sorted(waves) == sorted(["time"] + NAMES)
    return waves


def analyse(waves):
    return energy.analyse(waves, description.load(BENCH.cell), "tdpl", VALUES, VDD, "synthetic")


def evaluation_sample(cycle):
    return cycle * energy.CYCLE + energy.DISCHARGE_RISE - energy.SAMPLE


def evaluation_end(cycles, cycle):
    _, _, current, errors = next(sample for sample in cycles[cycle - 1]["samples"] if sample[0] == "evaluation")
    return current, errors


def test_synthetic_run_is_quiet_and_on_its_rails():
    figures, cycles = analyse(synthetic_waves())
    expected = 1e15 * VDD * QUIET * energy.CYCLE

    assert figures["idd_quiet_ua"] == pytest.approx(1e6 * QUIET)
    assert figures["level_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert femtojoules(cycle["energy"] for cycle in cycles) == pytest.approx([expected] * 4)


@pytest.mark.parametrize("peak_cycle", [1, 4], ids=["early", "late"])
def test_largest_quiet_current_is_found(peak_cycle):
    waves = synthetic_waves()
    waves["i(vgate)"] = waves["i(vgate)"] - (PEAK - QUIET) * plateau(waves["time"], evaluation_sample(peak_cycle))
    figures, cycles = analyse(waves)

    assert figures["idd_quiet_ua"] == pytest.approx(1e6 * PEAK)
    assert 1e6 * evaluation_end(cycles, peak_cycle)[0] == pytest.approx(1e6 * PEAK)


@pytest.mark.parametrize("peak_cycle", [1, 4], ids=["early", "late"])
def test_largest_level_error_is_found(peak_cycle):
    waves = synthetic_waves()

    # 1% in every cycle, 5% in one
    waves["v(y_n)"] = waves["v(y_n)"] + 0.01 * VDD
    waves["v(xdut.z)"] = waves["v(xdut.z)"] + LEVEL_DROP * plateau(waves["time"], evaluation_sample(peak_cycle))
    figures, cycles = analyse(waves)

    assert figures["level_error_pct"] == pytest.approx(100 * LEVEL_DROP / VDD)
    assert evaluation_end(cycles, peak_cycle)[1]["Z"] == pytest.approx(LEVEL_DROP / VDD)


# ----------------------------------------------------------------------------
# Worst over the arrival orders
# ----------------------------------------------------------------------------

def order_figures(ned, idd):
    figures = dict.fromkeys(energy.FIGURES, 1.0)
    figures.update(e_max_fj=60.0 + ned, e_min_fj=60.0 - ned, ned_pct=ned, idd_quiet_ua=idd,
                   transitions=16, device_cycles=935)
    return figures


@pytest.mark.parametrize("first, last", [((0.2, 0.05), (0.4, 0.03)), ((0.4, 0.03), (0.2, 0.05))],
                         ids=["worst last", "worst first"])
def test_worst_order_is_taken_in_either_place(first, last):
    bench = energy.BENCHES["energy_tdpl_and2"]
    figures = energy.combine(bench, {"together": order_figures(*first), "a_late": order_figures(0.3, 0.04),
                                     "b_late": order_figures(*last)})

    assert figures["ned_pct"] == pytest.approx(0.4)
    assert figures["idd_quiet_ua"] == pytest.approx(0.05)
    assert figures["e_max_fj"] == pytest.approx(60.4)
    assert figures["e_min_fj"] == pytest.approx(59.6)
    assert figures["ned_pct_a_late"] == pytest.approx(0.3)
    assert figures["transitions"] == 48


@pytest.mark.parametrize("first, last", [(30.0, 40.0), (40.0, 30.0)], ids=["least first", "least last"])
def test_control_takes_the_least_spread(first, last):
    bench = energy.BENCHES["energy_sabl_and2"]
    figures = energy.combine(bench, {"together": order_figures(first, 0.05), "a_late": order_figures(35.0, 0.02),
                                     "b_late": order_figures(last, 0.04)})

    assert figures["ned_pct"] == pytest.approx(30.0)
    assert figures["idd_quiet_ua"] == pytest.approx(0.05)


# Every figure differs between the orders, and the order that sets it stands
# first in one case and last in the other.

WORST = {"e_max_fj": max, "e_min_fj": min, "e_mean_fj": numpy.mean, "e_sigma_fj": max, "ned_pct": max,
         "nsd_pct": max, "idd_quiet_ua": max, "level_error_pct": max}
LEAST = dict(WORST, e_sigma_fj=min, ned_pct=min, nsd_pct=min)
BASES = {"e_max_fj": 70.0, "e_min_fj": 50.0, "e_mean_fj": 60.0, "e_sigma_fj": 2.0, "ned_pct": 1.0,
         "nsd_pct": 3.0, "idd_quiet_ua": 0.1, "level_error_pct": 0.2}


@pytest.mark.parametrize("name, rules", [("energy_tdpl_and2", WORST), ("energy_sabl_and2", LEAST)],
                         ids=["tdpl", "control"])
@pytest.mark.parametrize("factors", [(1.0, 1.3, 1.7), (1.7, 1.3, 1.0)], ids=["rising", "falling"])
def test_each_figure_is_chosen_over_unequal_orders(name, rules, factors):
    bench = energy.BENCHES[name]
    own = {order: dict({figure: base * factor for figure, base in BASES.items()}, transitions=16,
                       device_cycles=935) for order, factor in zip(bench.orders, factors)}
    figures = energy.combine(bench, own)

    for figure in energy.FIGURES:
        expected = rules[figure]([own[order][figure] for order in bench.orders])
        assert figures[figure] == pytest.approx(expected), figure
        for order in bench.orders:
            assert figures[f"{figure}_{order}"] == pytest.approx(own[order][figure])


def test_single_order_prints_no_order_names():
    figures = energy.combine(BENCH, {"together": order_figures(0.4, 0.05)})

    assert not [name for name in figures if name.endswith("_together")]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_precharge_that_never_starts_is_refused():
    changes = energy.phase_changes("tdpl", len(VALUES))
    changes["CHARGE_N"] = [(energy.PRECHARGE, 1)]

    with pytest.raises(energy.MeterError, match="CHARGE_N starts 0 pre-charges after the first, .* needs 5"):
        analyse(synthetic_waves(changes))


def test_missing_phase_end_is_named():
    changes = energy.phase_changes("tdpl", len(VALUES))
    changes["DISCHARGE"] = []

    with pytest.raises(energy.MeterError, match=r"cycle 1, end of evaluation \(DISCHARGE rise\): 0 edges between"):
        analyse(synthetic_waves(changes))


def glitch(changes, pin, start, width=200e-12):
    """Changes of one phase pin with a pulse of the opposite level added."""
    before = max((moment, value) for moment, value in [(0.0, 0)] + changes[pin] if moment <= start)[1]
    return dict(changes, **{pin: sorted(changes[pin] + [(start, 1 - before), (start + width, before)])})


def test_extra_precharge_start_is_refused():
    middle = 2 * energy.CYCLE + energy.EVAL_RISE + 1.0e-9
    changes = glitch(energy.phase_changes("tdpl", len(VALUES)), "CHARGE_N", middle)

    with pytest.raises(energy.MeterError, match="CHARGE_N starts 6 pre-charges after the first, .* needs 5"):
        analyse(synthetic_waves(changes))


def test_extra_clock_fall_is_refused():
    cell = description.load("hr_sabl_inv_1")
    changes = energy.phase_changes("sabl", len(VALUES))
    time = numpy.arange(0.0, len(VALUES) * energy.CYCLE + energy.TAIL, STEP)
    clock = glitch(changes, "CLK", 3 * energy.CYCLE + energy.EVAL_RISE + 1.0e-9)["CLK"]
    waves = dict(synthetic_waves(), **{"v(clk)": ramp(time, clock)})

    with pytest.raises(energy.MeterError, match="CLK starts 6 pre-charges after the first, .* needs 5"):
        energy.analyse(waves, cell, "sabl", VALUES, VDD, "synthetic")


def test_extra_discharge_pulse_is_refused():
    middle = 2 * energy.CYCLE + energy.EVAL_RISE + 1.0e-9
    changes = glitch(energy.phase_changes("tdpl", len(VALUES)), "DISCHARGE", middle)

    with pytest.raises(energy.MeterError, match=r"cycle 2, end of evaluation \(DISCHARGE rise\): 2 edges between"):
        analyse(synthetic_waves(changes))


@pytest.mark.parametrize("transitions, message", [
    ([(0, 1), (1, 1), (1, 0)], "3 cycles measured with 3 distinct transitions, not each of the 4 once"),
    ([(0, 1), (1, 1), (1, 0), (0, 1)], "4 cycles measured with 3 distinct transitions, not each of the 4 once"),
    ([(0, 1), (1, 1), (1, 0), (0, 0), (0, 1)], "5 cycles measured with 4 distinct transitions"),
], ids=["one short", "one repeated", "one extra"])
def test_every_transition_is_measured_once(transitions, message):
    cycles = [{"from": first, "to": second} for first, second in transitions]

    with pytest.raises(energy.MeterError, match=message):
        energy.check_transitions(cycles, 4, "synthetic")
    energy.check_transitions([{"from": a, "to": b} for a in (0, 1) for b in (0, 1)], 4, "synthetic")


def test_missing_raw_file(tmp_path):
    with pytest.raises(energy.MeterError, match="energy.raw: cannot read it"):
        energy.read_raw(tmp_path / "energy.raw", NAMES)


# Each garbled file is a copy of the leakage run's raw file with one fault.

@pytest.fixture
def garble(leakage, leakage_folder, tmp_path):
    def write(change):
        lines = (leakage_folder / "energy.raw").read_text().splitlines()
        path = tmp_path / "energy.raw"
        path.write_text("\n".join(change(lines)) + "\n")
        return path
    return write


def test_truncated_raw_file(garble):
    path = garble(lambda lines: lines[:-5])

    with pytest.raises(energy.MeterError, match=r"holds \d+ words, not \d+ points of 11 variables"):
        energy.read_raw(path, NAMES)


def test_raw_value_that_is_not_a_number(garble):
    def spoil(lines):
        position = lines.index("Values:") + 3
        return lines[:position] + ["\tnot-a-number"] + lines[position + 1:]

    path = garble(spoil)

    with pytest.raises(energy.MeterError, match="a value is not a number"):
        energy.read_raw(path, NAMES)


def test_raw_file_with_other_variables(garble):
    path = garble(lambda lines: [line.replace("v(xdut.z)", "v(xdut.w)") for line in lines])

    with pytest.raises(energy.MeterError, match=r"v\(xdut.w\) v\(qint\) v\(reset\) i\(vgate\), not time"):
        energy.read_raw(path, NAMES)


def test_missing_netlist_is_named(tmp_path):
    netlists = {BENCH.cell: tmp_path / f"{BENCH.cell}.spice"}

    with pytest.raises(energy.MeterError, match="hr_tdpl_inv_1: cannot read netlist"):
        energy.run_order(BENCH, "together", TYPICAL.name, VDD, energy.own_header(TYPICAL, netlists, BENCH),
                         netlists, tmp_path)


def test_netlist_without_the_cell_is_named(tmp_path):
    netlists = {BENCH.cell: CASES / "energy_garbled" / f"{BENCH.cell}.spice"}

    with pytest.raises(energy.MeterError, match="defines no subcircuit hr_tdpl_inv_1"):
        energy.run_order(BENCH, "together", TYPICAL.name, VDD, energy.own_header(TYPICAL, netlists, BENCH),
                         netlists, tmp_path)


def test_signoff_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)

    assert energy.main(["--signoff", "energy_tdpl_inv"]) == 1
    assert "--signoff needs SIGNOFF_" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Input sequence
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("size, length", [(2, 5), (4, 17)])
def test_de_bruijn_holds_every_pair_once(size, length):
    sequence = energy.de_bruijn(size)
    pairs = list(zip(sequence, sequence[1:]))

    assert len(sequence) == length
    assert sorted(pairs) == [(first, second) for first in range(size) for second in range(size)]


# ----------------------------------------------------------------------------
# Extracted inverter
# ----------------------------------------------------------------------------

MAKE_EXTRACT = f"{EXTRACTED} is missing, run `make extract` first"
FINE_STEP    = 2e-12


def run_both_steps(bench, netlists, tmp_path_factory, label):
    """The together order at the bench's step and at FINE_STEP, side by side."""
    header = energy.own_header(TYPICAL, netlists, bench)
    steps = {"bench": energy.MAX_STEP, "fine": FINE_STEP}

    def run(name):
        return energy.run_order(bench, "together", TYPICAL.name, VDD, header, netlists,
                                tmp_path_factory.mktemp(f"{label}_{name}"), steps[name])

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(steps, pool.map(run, steps)))


def test_extracted_netlist_is_built():
    assert EXTRACTED.is_file(), MAKE_EXTRACT


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(MAKE_EXTRACT)
    netlists = {BENCH.cell: EXTRACTED}
    return run_both_steps(BENCH, netlists, tmp_path_factory, "extracted")


def test_energy_holds_at_a_finer_step(extracted):
    bench = cycle_energies(extracted["bench"])
    fine = cycle_energies(extracted["fine"])

    assert bench == pytest.approx(fine, rel=0.005)
    assert 0.8 <= extracted["bench"].figures["ned_pct"] / extracted["fine"].figures["ned_pct"] <= 1.25


def test_integrator_agrees_with_the_supply_current(extracted):
    waves = extracted["bench"].waves
    time, supply = waves["time"], -waves["i(vgate)"]

    for cycle in extracted["bench"].cycles:
        inside = (time > cycle["start"]) & (time < cycle["stop"])
        moments = numpy.concatenate(([cycle["start"]], time[inside], [cycle["stop"]]))
        drawn = 1e15 * VDD * numpy.trapezoid(numpy.interp(moments, time, supply), moments)
        assert 1e15 * cycle["energy"] == pytest.approx(drawn, rel=0.01), f"cycle {cycle['cycle']}"


# ----------------------------------------------------------------------------
# Extracted AND2 at a finer step
# ----------------------------------------------------------------------------
# The bench setting is compared with a run at 2 ps in one arrival order, with
# both inputs together, at the typical corner.

AND2           = energy.BENCHES["energy_tdpl_and2"]
EXTRACTED_AND2 = REPOSITORY / "build" / "extracted" / f"{AND2.cell}.spice"


@pytest.fixture(scope="module")
def and2_steps(tmp_path_factory):
    for path in (EXTRACTED_AND2, EXTRACTED):
        if not path.is_file():
            pytest.fail(f"{path} is missing, run `make extract` first")
    netlists = {AND2.cell: EXTRACTED_AND2, AND2.driver: EXTRACTED}
    return run_both_steps(AND2, netlists, tmp_path_factory, "and2")


def test_and2_energy_holds_at_a_finer_step(and2_steps):
    bench = cycle_energies(and2_steps["bench"])
    fine = cycle_energies(and2_steps["fine"])

    assert len(bench) == 16
    assert bench == pytest.approx(fine, rel=0.005)
    assert 0.8 <= and2_steps["bench"].figures["ned_pct"] / and2_steps["fine"].figures["ned_pct"] <= 1.25


# ----------------------------------------------------------------------------
# Late input on a network without M pre-charge
# ----------------------------------------------------------------------------
# Without P10, an A that arrives first shares the AND side's charge with M,
# and only B = 0 leaves that side to be refilled. Only the order with B late
# shows it.

NO_PRECHARGE = CASES / "and2_no_precharge" / f"{AND2.cell}.spice"


def test_late_b_resolves_the_shared_charge(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(MAKE_EXTRACT)
    netlists = {AND2.cell: NO_PRECHARGE, AND2.driver: EXTRACTED}
    header = energy.own_header(TYPICAL, netlists, AND2)

    def run(order):
        return energy.run_order(AND2, order, TYPICAL.name, VDD, header, netlists, tmp_path / order)

    with ThreadPoolExecutor(max_workers=2) as pool:
        together, late = (result.figures["ned_pct"] for result in pool.map(run, ("together", "b_late")))
    print(f"AND2 schematic without P10 at {TYPICAL.name}: NED {together:.2f}% together, {late:.2f}% with B late")

    assert late > 1.0
    assert late > 2 * together
