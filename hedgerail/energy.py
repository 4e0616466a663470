# ============================================================================
# energy.py    supply energy per cycle of a dual-rail gate
# ============================================================================

import argparse
import csv
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from hedgerail import description, spice

ROOT     = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "extracted"
RUNS     = ROOT / "build" / "energy"

# ----------------------------------------------------------------------------
# Phase timing
# ----------------------------------------------------------------------------
# Shares and order of hr_phase_1 at a 200 MHz cycle. Every time is the start
# of an edge, counted from the start of the cycle's pre-charge.

CYCLE        = 5.0e-9
EDGE         = 50e-12
PRECHARGE    = 1.25e-9
EVALUATION   = 2.5e-9
GAP          = 40e-12
OVERLAP      = 40e-12
DATA_DELAY   = 100e-12
LATE         = 1.0e-9
TAIL         = 300e-12

EVAL_RISE      = PRECHARGE + GAP
DISCHARGE_RISE = EVAL_RISE + EVALUATION
EVAL_FALL      = CYCLE - GAP

# ----------------------------------------------------------------------------
# Integrator, solver and samples
# ----------------------------------------------------------------------------
# The integrator starts shorted, because a current source into a lone
# capacitor has no operating point, and is shorted again in the quiet middle
# of every pre-charge.

INTEGRATOR   = 1e-12
RESET_AT     = PRECHARGE / 2
RESET_WIDTH  = 20e-12
RESET_EDGE   = 1e-12
RESET_OFF    = 0.05
MAX_STEP     = 10e-12
SAMPLE       = 50e-12
RAIL         = 0.02
OPTIONS      = ".option klu"

# ----------------------------------------------------------------------------
# Loads of the reference paper, Table 1
# ----------------------------------------------------------------------------

LOADS = (
    ("cload_y_vdd",   "Y",   "VDD_BENCH", 8e-15),
    ("cload_y_vss",   "Y",   "0",         4e-15),
    ("cload_y_n_vdd", "Y_N", "VDD_BENCH", 1e-15),
    ("cload_y_n_vss", "Y_N", "0",         3e-15),
)

# ----------------------------------------------------------------------------
# Phase styles
# ----------------------------------------------------------------------------
# Each phase ends at the first edge that ends it, and its levels are read
# SAMPLE before that edge. The data column says what the gate's inputs carry
# then: nothing (00), the cycle's value, or both rails (11).

@dataclass(frozen=True)
class PhaseEnd:
    name:   str
    pin:    str
    edge:   str
    levels: dict
    data:   str


STYLES = {
    "tdpl": {
        "precharge": "CHARGE_N",
        "phases":    ("CHARGE_N", "EVAL", "DISCHARGE"),
        "ends": (
            PhaseEnd("pre-charge", "CHARGE_N",  "rise", {"CHARGE_N": 0, "EVAL": 0, "DISCHARGE": 0}, "none"),
            PhaseEnd("evaluation", "DISCHARGE", "rise", {"CHARGE_N": 1, "EVAL": 1, "DISCHARGE": 0}, "value"),
            PhaseEnd("discharge",  "EVAL",      "fall", {"CHARGE_N": 1, "EVAL": 1, "DISCHARGE": 1}, "both"),
        ),
    },
    "sabl": {
        "precharge": "CLK",
        "phases":    ("CLK",),
        "ends": (
            PhaseEnd("pre-charge", "CLK", "rise", {"CLK": 0}, "none"),
            PhaseEnd("evaluation", "CLK", "fall", {"CLK": 1}, "value"),
        ),
    },
}

# Sense nodes of every gate, after the output inverters that they drive
SENSE = {"X": "Y_N", "Z": "Y"}


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# Each order names the input whose rising rail arrives LATE after the others.
# A control bench is a SABL twin, whose row asks for a least imbalance, so
# its spread figures take the least over the orders instead of the largest.

ORDERS = {"together": None, "a_late": "A", "b_late": "B"}


@dataclass(frozen=True)
class Bench:
    name:    str
    cell:    str
    driver:  str
    style:   str
    orders:  tuple
    control: bool


BENCHES = {bench.name: bench for bench in (
    Bench("energy_tdpl_inv",  "hr_tdpl_inv_1",  "hr_tdpl_inv_1", "tdpl", ("together",), False),
    Bench("energy_sabl_inv",  "hr_sabl_inv_1",  "hr_sabl_inv_1", "sabl", ("together",), True),
    Bench("energy_tdpl_and2", "hr_tdpl_and2_1", "hr_tdpl_inv_1", "tdpl", tuple(ORDERS), False),
    Bench("energy_sabl_and2", "hr_sabl_and2_1", "hr_sabl_inv_1", "sabl", tuple(ORDERS), True),
    Bench("energy_tdpl_xor2", "hr_tdpl_xor2_1", "hr_tdpl_inv_1", "tdpl", tuple(ORDERS), False),
    Bench("energy_sabl_xor2", "hr_sabl_xor2_1", "hr_sabl_inv_1", "sabl", tuple(ORDERS), True),
)}

FIGURES = ("e_max_fj", "e_min_fj", "e_mean_fj", "e_sigma_fj", "ned_pct", "nsd_pct",
           "idd_quiet_ua", "level_error_pct")
SPREAD  = ("e_sigma_fj", "ned_pct", "nsd_pct")


class MeterError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input sequence
# ----------------------------------------------------------------------------

def de_bruijn(size, order=2):
    """Linear de Bruijn sequence, in which every run of order values occurs once."""
    word = [0] * (size * order)
    sequence = []

    def extend(position, period):
        if position > order:
            if order % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        for value in range(word[position - period] + 1, size):
            word[position] = value
            extend(position + 1, position)

    extend(1, 1)
    return sequence + sequence[:order - 1]


def data_pins(cell):
    """Dual-rail input pairs of a cell, true rail first."""
    pairs = [(pin, f"{pin}_N") for pin in cell.inputs if f"{pin}_N" in cell.inputs]
    if not pairs:
        raise MeterError(f"{cell.name}: no dual-rail input pair (PIN and PIN_N) among its inputs")
    return pairs


def bits(value, count):
    return [(value >> (count - 1 - index)) & 1 for index in range(count)]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subckt_ports(netlist, cell):
    path = Path(netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeterError(f"{cell}: cannot read netlist {path} ({error.strerror})") from error
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise MeterError(f"{cell}: netlist {path} defines no subcircuit {cell}")
    if not re.search(r"^\s*\.ends\b", text[match.end():], re.IGNORECASE | re.MULTILINE):
        raise MeterError(f"{cell}: netlist {path} never closes subcircuit {cell}")
    return match.group(1).split()


def device_count(netlist, cell):
    text = Path(netlist).read_text()
    body = re.split(rf"^\s*\.subckt\s+{re.escape(cell)}\b", text, flags=re.IGNORECASE | re.MULTILINE)[1]
    body = re.split(r"^\s*\.ends\b", body, flags=re.IGNORECASE | re.MULTILINE)[0]
    return sum(1 for line in body.splitlines() if line[:1].lower() in ("m", "x"))


def instance(name, ports, nets, cell):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise MeterError(f"{cell}: the bench has no net for port {missing[0]}")
    return f"{name:<10} " + " ".join(nets[port] for port in ports) + f"  {cell}"


def driver_lines(pairs, phases, ports, driver):
    """One driver instance per input pair, on the bench's phase and supply nets.

    The driver is an inverter, so the rail that carries a pin's value enters
    its A_N and leaves on its Y.
    """
    lines = []
    for pin, pin_n in pairs:
        nets = {phase: phase for phase in phases}
        nets.update(A=f"{pin}_FALSE", A_N=f"{pin}_TRUE", Y=pin, Y_N=pin_n, VDD="VDD_BENCH", VSS="0")
        lines.append(instance(f"xdrive_{pin.lower()}", ports, nets, driver))
    return lines


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def pwl(initial, changes, high="{vdd}", edge=EDGE):
    """PWL text of a 0/1 waveform from its level at 0 and the times it changes."""
    level = {0: "0", 1: high}
    points = [f"0 {level[initial]}"]
    current = initial
    for moment, value in sorted(changes):
        if value == current:
            continue
        points.append(f"{moment * 1e12:.1f}p {level[current]}")
        points.append(f"{(moment + edge) * 1e12:.1f}p {level[value]}")
        current = value
    return "pwl(" + " ".join(points) + ")"


def phase_changes(style, cycles):
    """Edges of every phase pin over cycles plus one final pre-charge."""
    changes = {"CHARGE_N": [], "EVAL": [], "DISCHARGE": []}
    for index in range(cycles):
        start = index * CYCLE
        changes["CHARGE_N"] += [(start + PRECHARGE, 1), (start + CYCLE, 0)]
        changes["EVAL"] += [(start + EVAL_RISE, 1), (start + EVAL_FALL, 0)]
        changes["DISCHARGE"] += [(start + DISCHARGE_RISE, 1), (start + CYCLE + OVERLAP, 0)]
    if style == "sabl":
        return {"CLK": changes["EVAL"]}
    return changes


def rail_changes(style, values, rail, late=0.0):
    """Edges of one driver input rail, which rises when it carries the data."""
    arrival = EVAL_RISE + DATA_DELAY + late
    changes = []
    for index, value in enumerate(values):
        start = index * CYCLE
        if style == "tdpl":
            rise = arrival if value == rail else DISCHARGE_RISE + DATA_DELAY
            changes += [(start + rise, 1), (start + CYCLE + DATA_DELAY, 0)]
        elif value == rail:
            changes += [(start + arrival, 1), (start + EVAL_FALL + DATA_DELAY, 0)]
    return changes


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def saved_vectors(style):
    phases = [f"v({pin.lower()})" for pin in STYLES[style]["phases"]]
    return phases + ["v(y)", "v(y_n)", "v(xdut.x)", "v(xdut.z)", "v(qint)", "v(reset)", "i(vgate)"]


def build_deck(bench, values, header, netlists, order="together", step=MAX_STEP, saved=None):
    """Netlist of the bench: drivers, gate, loads, phases and integrator."""
    cell = description.load(bench.cell)
    pairs = data_pins(cell)
    style = STYLES[bench.style]
    cell_ports = subckt_ports(netlists[bench.cell], bench.cell)
    driver_ports = subckt_ports(netlists[bench.driver], bench.driver)
    cycles = len(values)

    lines = [header, OPTIONS, ""]

    # supplies
    lines += ["vgate      VDD_GATE   0  {vdd}",
              "vbench     VDD_BENCH  0  {vdd}", ""]

    # gate and drivers
    gate_nets = {pin: pin for pin in cell.inputs}
    gate_nets.update(Y="Y", Y_N="Y_N", VDD="VDD_GATE", VSS="0")
    lines.append(instance("xdut", cell_ports, gate_nets, bench.cell))

    lines += driver_lines(pairs, style["phases"], driver_ports, bench.driver)
    lines.append("")

    # loads
    for name, node, other, value in LOADS:
        lines.append(f"{name:<14} {node:<4} {other:<10} {value * 1e15:g}f")
    lines.append("")

    # phases
    for pin, changes in phase_changes(bench.style, cycles).items():
        lines.append(f"v{pin.lower():<9} {pin:<10} 0  {pwl(0, changes)}")

    # driver inputs
    late_pin = ORDERS[order]
    if late_pin is not None and late_pin not in dict(pairs):
        raise MeterError(f"{bench.cell}: order {order} delays {late_pin}, which is not an input pair")
    for position, (pin, _) in enumerate(pairs):
        pin_values = [bits(value, len(pairs))[position] for value in values]
        late = LATE if pin == late_pin else 0.0
        for rail, name in ((1, "TRUE"), (0, "FALSE")):
            source = f"v{pin.lower()}_{name.lower()}"
            lines.append(f"{source:<10} {pin}_{name:<6} 0  {pwl(0, rail_changes(bench.style, pin_values, rail, late))}")
    lines.append("")

    # integrator
    resets = [(RESET_WIDTH, 0)]
    for index in range(1, cycles):
        reset = index * CYCLE + RESET_AT
        resets += [(reset, 1), (reset + RESET_WIDTH, 0)]
    lines += ["fmeter     QINT  0  vgate  1",
              f"cmeter     QINT  0  {INTEGRATOR * 1e12:g}p",
              "smeter     QINT  0  RESET  0  meter_switch",
              f"vreset     RESET 0  {pwl(1, resets, high='1', edge=RESET_EDGE)}",
              ".model meter_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12", ""]

    stop = cycles * CYCLE + TAIL
    lines += [".control",
              "set filetype=ascii",
              f"tran 1p {stop * 1e9:g}n 0 {step * 1e12:g}p",
              "write energy.raw " + " ".join(saved or saved_vectors(bench.style)),
              ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def read_raw(path, names):
    """Vectors of an ASCII ngspice raw file, which must hold time and names in order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeterError(f"raw file {path}: cannot read it ({error.strerror or error})") from error

    fields = {}
    index = 0
    while index < len(lines) and not lines[index].startswith(("Variables:", "Values:")):
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeterError(f"raw file {path}: no variable or point count in its header") from None
    if index >= len(lines) or lines[index] != "Variables:":
        raise MeterError(f"raw file {path}: no variable list")

    variables = [line.split() for line in lines[index + 1:index + 1 + count]]
    found = [entry[1].lower() if len(entry) >= 3 else "?" for entry in variables]
    expected = ["time"] + [name.lower() for name in names]
    if found != expected:
        raise MeterError(f"raw file {path}: holds {' '.join(found)}, not {' '.join(expected)}")

    values_at = index + 1 + count
    if values_at >= len(lines) or lines[values_at] != "Values:":
        raise MeterError(f"raw file {path}: no Values section")
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeterError(f"raw file {path}: holds {len(words)} words, not {points} points of {count} variables")
    try:
        table = numpy.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeterError(f"raw file {path}: a value is not a number") from None
    if not numpy.array_equal(table[:, 0], numpy.arange(points)):
        raise MeterError(f"raw file {path}: point numbers are out of order")
    if not numpy.all(numpy.isfinite(table[:, 1:])):
        raise MeterError(f"raw file {path}: a value is not finite")
    if numpy.any(numpy.diff(table[:, 1]) <= 0):
        raise MeterError(f"raw file {path}: time does not increase")
    return {name: table[:, position + 1] for position, name in enumerate(["time"] + list(names))}


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edges(time, wave, vdd, edge):
    """Start of every rising or falling edge, where the wave leaves its rail."""
    if edge == "rise":
        level, above = RAIL * vdd, True
    else:
        level, above = (1 - RAIL) * vdd, False
    side = wave > level if above else wave < level
    crossings = numpy.nonzero(side[1:] & ~side[:-1])[0]
    moments = []
    for point in crossings:
        t0, t1 = time[point], time[point + 1]
        v0, v1 = wave[point], wave[point + 1]
        moments.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return moments


def edge_in(moments, start, stop, label):
    """The one edge of a cycle window, which must hold exactly one."""
    inside = [moment for moment in moments if start < moment <= stop]
    if len(inside) != 1:
        raise MeterError(f"{label}: {len(inside)} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                         f"not one")
    return inside[0]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def cumulative_charge(time, integrator, reset, supply):
    """Charge drawn since time 0, read from the integrator between its resets.

    While the integrator is shorted, the supply current is integrated by the
    trapezoid rule instead, so that a steady current loses nothing.
    """
    steps = numpy.diff(integrator) * INTEGRATOR
    shorted = (reset[1:] > RESET_OFF) | (reset[:-1] > RESET_OFF)
    trapezoids = (supply[1:] + supply[:-1]) / 2 * numpy.diff(time)
    steps[shorted] = trapezoids[shorted]
    return numpy.concatenate(([0.0], numpy.cumsum(steps)))


def window_energies(time, charge, starts, vdd):
    """Energy drawn between each pair of consecutive window starts."""
    at = numpy.interp(starts, time, charge)
    return list(vdd * numpy.diff(at))


def expected_levels(cell, end, value, pairs):
    levels = {pin: 0 for pin in cell.inputs}
    levels.update(end.levels)
    for position, (pin, pin_n) in enumerate(pairs):
        if end.data == "both":
            levels[pin] = levels[pin_n] = 1
        elif end.data == "value":
            bit = bits(value, len(pairs))[position]
            levels[pin], levels[pin_n] = bit, 1 - bit
    rails = {output: int(cell.outputs[output](levels)) for output in ("Y", "Y_N")}
    rails.update({sense: 1 - rails[output] for sense, output in SENSE.items()})
    return rails


def check_transitions(cycles, transitions, label):
    """Every transition of the inputs measured exactly once."""
    seen = {(cycle["from"], cycle["to"]) for cycle in cycles}
    if len(cycles) != transitions or len(seen) != transitions:
        raise MeterError(f"{label}: {len(cycles)} cycles measured with {len(seen)} distinct transitions, "
                         f"not each of the {transitions} once")


def summary(energies):
    """Figures of a list of cycle energies, in joules."""
    if len(energies) < 2:
        raise MeterError(f"{len(energies)} counted cycle, at least 2 are needed")
    energies = numpy.asarray(energies, dtype=float)
    largest, least = energies.max(), energies.min()
    if largest <= 0:
        raise MeterError(f"the largest cycle energy is {largest * 1e15:.3f} fJ, so no charge was drawn")
    mean, sigma = energies.mean(), energies.std()
    return {"e_max_fj":   largest * 1e15,
            "e_min_fj":   least * 1e15,
            "e_mean_fj":  mean * 1e15,
            "e_sigma_fj": sigma * 1e15,
            "ned_pct":    100 * (largest - least) / largest,
            "nsd_pct":    100 * sigma / mean}


def analyse(waves, cell, style_name, values, vdd, label):
    """Cycle energies, quiet currents and levels of a run, and its figures."""
    style = STYLES[style_name]
    pairs = data_pins(cell)
    time = waves["time"]
    wave = {pin: waves[f"v({pin.lower()})"] for pin in style["phases"]}
    nodes = {"Y": waves["v(y)"], "Y_N": waves["v(y_n)"], "X": waves["v(xdut.x)"], "Z": waves["v(xdut.z)"]}
    supply = -waves["i(vgate)"]

    # A pre-charge start more or fewer than the sequence holds is a glitch or
    # a lost edge, and fails the run instead of shifting every later window.
    precharge = style["precharge"]
    starts = [0.0] + edges(time, wave[precharge], vdd, "fall")
    if len(starts) != len(values) + 1:
        raise MeterError(f"{label}: {precharge} starts {len(starts) - 1} pre-charges after the first, "
                         f"and the bench needs {len(values)}")
    charge = cumulative_charge(time, waves["v(qint)"], waves["v(reset)"], supply)

    energies = window_energies(time, charge, starts, vdd)

    cycles = []
    for index in range(1, len(values)):
        start, stop = starts[index], starts[index + 1]
        samples = []
        for end in style["ends"]:
            moment = edge_in(edges(time, wave[end.pin], vdd, end.edge), start, stop,
                             f"{label}, cycle {index}, end of {end.name} ({end.pin} {end.edge})") - SAMPLE
            current = abs(numpy.interp(moment, time, supply))
            rails = expected_levels(cell, end, values[index], pairs)
            errors = {node: abs(numpy.interp(moment, time, nodes[node]) - rails[node] * vdd) / vdd
                      for node in nodes}
            samples.append((end.name, moment, current, errors))
        cycles.append({"cycle": index, "start": start, "stop": stop, "energy": energies[index],
                       "from": values[index - 1], "to": values[index], "samples": samples})

    figures = summary([cycle["energy"] for cycle in cycles])
    figures["idd_quiet_ua"] = 1e6 * max(current for cycle in cycles for _, _, current, _ in cycle["samples"])
    figures["level_error_pct"] = 100 * max(error for cycle in cycles for *_, errors in cycle["samples"]
                                           for error in errors.values())
    return figures, cycles


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Result:
    bench:   Bench
    corner:  str
    order:   str
    figures: dict
    cycles:  list
    waves:   dict


def own_header(corner, netlists, bench):
    lines = [spice.header(corner, netlists[bench.cell])]
    if bench.driver != bench.cell:
        lines.append(f'.include "{Path(netlists[bench.driver]).resolve()}"')
    return "\n".join(lines)


def run_order(bench, order, corner, vdd, header, netlists, folder, step=MAX_STEP):
    """One run of a bench in one arrival order at one corner."""
    cell = description.load(bench.cell)
    pairs = data_pins(cell)
    values = de_bruijn(2 ** len(pairs))
    label = f"{bench.name} on {bench.cell} at {corner}, order {order}"
    folder = Path(folder)

    deck = build_deck(bench, values, header, netlists, order, step)
    (folder / "energy.raw").unlink(missing_ok=True)
    spice.run(deck, folder, label)
    waves = read_raw(folder / "energy.raw", saved_vectors(bench.style))
    figures, cycles = analyse(waves, cell, bench.style, values, vdd, label)

    check_transitions(cycles, 4 ** len(pairs), label)
    devices = device_count(netlists[bench.cell], bench.cell)
    devices += len(pairs) * device_count(netlists[bench.driver], bench.driver)
    figures["transitions"] = len(cycles)
    figures["device_cycles"] = devices * len(values)
    write_cycles(folder / "energy.csv", cycles)
    return Result(bench, corner, order, figures, cycles, waves)


def combine(bench, figures_by_order):
    """Worst of each figure over the orders, and each order's own figures."""
    every = list(figures_by_order.values())
    if not every:
        raise MeterError(f"{bench.name}: no order was run")
    spread = min if bench.control else max
    figures = {"e_max_fj":  max(figures["e_max_fj"] for figures in every),
               "e_min_fj":  min(figures["e_min_fj"] for figures in every),
               "e_mean_fj": sum(figures["e_mean_fj"] for figures in every) / len(every)}
    for name in SPREAD:
        figures[name] = spread(figures[name] for figures in every)
    for name in ("idd_quiet_ua", "level_error_pct"):
        figures[name] = max(figures[name] for figures in every)
    if len(every) > 1:
        for order, own in figures_by_order.items():
            figures.update({f"{name}_{order}": own[name] for name in FIGURES})
    for name in ("transitions", "device_cycles"):
        figures[name] = sum(figures[name] for figures in every)
    return figures


def run_bench(bench, corner, vdd, header, netlists, folder):
    """Every order of a bench at one corner, one after the other."""
    results = [run_order(bench, order, corner, vdd, header, netlists, Path(folder) / order)
               for order in bench.orders]
    return combine(bench, {result.order: result.figures for result in results}), results


def write_cycles(path, cycles):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "from", "to", "start_ns", "energy_fj"])
        for cycle in cycles:
            writer.writerow([cycle["cycle"], cycle["from"], cycle["to"],
                             f"{cycle['start'] * 1e9:.4f}", f"{cycle['energy'] * 1e15:.4f}"])


def print_figures(figures):
    for name, value in figures.items():
        text = f"{value:d}" if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


# ----------------------------------------------------------------------------
# Overlay of the supply current
# ----------------------------------------------------------------------------

def overlay(results, path):
    """PNG of every counted cycle's supply current, one panel per bench."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(len(results), 1, figsize=(7.0, 2.6 * len(results)), sharex=True)
    axes = numpy.atleast_1d(axes)
    for axis, result in zip(axes, results):
        time = result.waves["time"]
        supply = -result.waves["i(vgate)"]
        for cycle in result.cycles:
            inside = (time >= cycle["start"]) & (time <= cycle["stop"])
            axis.plot((time[inside] - cycle["start"]) * 1e9, supply[inside] * 1e6, linewidth=0.8,
                      label=f"{cycle['from']} to {cycle['to']}, {cycle['energy'] * 1e15:.1f} fJ")
        axis.set_title(f"{result.bench.cell}, {result.corner}, {len(result.cycles)} transitions", fontsize=9)
        axis.set_ylabel("supply current (uA)")
        if len(result.cycles) <= 4:
            axis.legend(fontsize=7, loc="upper right")
        axis.grid(linewidth=0.3)
    axes[-1].set_xlabel("time from the start of pre-charge (ns)")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Under signoff, one run at the corner it names, in its folder, with its
# header and the netlist it extracted. Otherwise every corner of the limits.

def signoff_run(bench):
    folder, corner, vdd, netlists, header = spice.signoff_bench(
        bench.cell, {bench.driver: NETLISTS / f"{bench.driver}.spice"})
    figures, _ = run_bench(bench, corner, vdd, header, netlists, folder)
    print_figures(figures)


def own_runs(benches, netlist_folder, runs, figure):
    corners = spice.load_corners()
    netlists = {}
    for bench in benches:
        for cell in (bench.cell, bench.driver):
            netlists[cell] = Path(netlist_folder) / f"{cell}.spice"

    def run_at(job):
        bench, corner, order = job
        return run_order(bench, order, corner.name, corner.vdd, own_header(corner, netlists, bench), netlists,
                         Path(runs) / bench.name / corner.name / order)

    jobs = [(bench, corner, order) for bench in benches for corner in corners for order in bench.orders]
    began = time.monotonic()
    workers = min(len(os.sched_getaffinity(0)), len(jobs))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_at, jobs))

    for bench in benches:
        for corner in corners:
            own = {result.order: result.figures for result in results
                   if result.bench == bench and result.corner == corner.name}
            print(f"# {bench.name} at {corner.name}")
            print_figures(combine(bench, own))
    if figure:
        typical = corners[0].name
        overlay([result for result in results if result.corner == typical and result.order == "together"], figure)
        print(f"# overlay at {typical} written to {figure}")
    print(f"# {len(jobs)} ngspice runs in {time.monotonic() - began:.1f} s on {workers} workers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hedgerail.energy")
    parser.add_argument("benches", nargs="+", metavar="BENCH", choices=sorted(BENCHES))
    parser.add_argument("--signoff", action="store_true")
    parser.add_argument("--netlists", default=NETLISTS)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--figure", metavar="PNG")
    arguments = parser.parse_args(argv)
    benches = [BENCHES[name] for name in arguments.benches]

    try:
        if arguments.signoff:
            if len(benches) != 1:
                raise MeterError("--signoff runs one bench")
            signoff_run(benches[0])
        else:
            own_runs(benches, arguments.netlists, arguments.runs, arguments.figure)
    except (MeterError, spice.SpiceError, description.DescriptionError) as error:
        print(f"energy: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
