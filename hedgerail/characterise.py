# ============================================================================
# characterise.py    ngspice characterisation of hedgerail cells
# ============================================================================

import argparse
import bisect
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from hedgerail import description, energy, liberty, spice

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Grid and timing
# ----------------------------------------------------------------------------

SLEWS = [20e-12, 60e-12, 200e-12]

# The last load is the most an output is meant to drive, and Liberty states
# it as max_capacitance
LOADS = [2e-15, 10e-15, 40e-15]

# A midpoint whose linear interpolation misses by more than this joins the grid
BEND_SHARE = 0.03
BEND_FLOOR = 1.5e-12

# An arc with several side states first runs them all at the grid's fastest
# and slowest corners. Only the states slowest at either run the whole grid.
SCREEN = [(SLEWS[0], LOADS[0]), (SLEWS[-1], LOADS[-1])]

# A held word's slowest delay has settled when it grows by less than this
# share a cycle
SETTLE_SHARE = 0.005

WALK_STEP   = 1e-9
WALK_RAMP   = 50e-12
WALK_SAMPLE = 10e-12

# History walks keep only their side states. A largest time step of 20 ps
# keeps every saved node within 1 mV of a 5 ps walk in half the time.
HISTORY_MAX_STEP = 20e-12

# ngspice takes the print step as its largest time step. At 4 ps every table
# lies within 1% or 1 ps of a 2 ps run, in about 60% of the time.
EDGE_START  = 50e-12
ARC_STOP    = 3e-9
ARC_PRINT   = 4e-12

SLEW_SPAN   = (liberty.SLEW_UPPER_PCT - liberty.SLEW_LOWER_PCT) / 100

# A driven arc starts in the discharge phase with every input high and ends
# it as the phase protocol does. EVAL, CHARGE_N and DISCHARGE fall in that
# order, spaced 50% to 50% as the energy bench spaces them, and a driving
# gate on each input pair lowers the inputs while the outputs fall.
DRIVEN_MIDDLE = 400e-12
DRIVEN_LEADS  = {"EVAL": energy.GAP + energy.OVERLAP, "CHARGE_N": energy.OVERLAP}

# A clocked cell's drivers evaluate when the clock rises at CLOCK_RISE and
# pre-charge when it falls at CLOCK_MIDDLE, which is the middle of its edge.
CLOCK_RISE   = 200e-12
CLOCK_MIDDLE = 1.2e-9

QUANTITIES = ("delay", "lower", "upper", "charge", "current")

# Terminal count of each SPICE element letter
TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4, "s": 4, "e": 4, "g": 4}


class CharacteriseError(Exception):
    pass


@dataclass
class Netlist:
    cell:     str
    path:     Path
    ports:    list
    internal: list


@dataclass
class SideState:
    levels: dict
    nodes:  dict
    hold:   int = 1


@dataclass
class HistoryWalk:
    name:    str
    steps:   list
    counted: set
    timing:  dict
    hold:    int


@dataclass
class Walk:
    states:      list
    capacitance: dict
    energy:      dict
    sides:       dict


@dataclass
class Point:
    delay:  float
    slew:   float
    energy: float


class Counter:
    def __init__(self):
        self.count = 0
        self.lock = threading.Lock()

    def run(self, deck, folder, label):
        with self.lock:
            self.count += 1
        return spice.run(deck, folder, label)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{cell}: cannot read netlist {path} ({error.strerror})") from error
    if not text.strip():
        raise CharacteriseError(f"{cell}: netlist {path} is empty")

    ports = None
    nodes = set()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif not inside or keyword in (".model", ".param"):
            continue
        elif keyword[0] == "x":
            nodes.update([word for word in words[1:] if "=" not in word][:-1])
        elif keyword[0] in TERMINALS and len(words) > TERMINALS[keyword[0]]:
            nodes.update(words[1:1 + TERMINALS[keyword[0]]])
        else:
            raise CharacteriseError(f"{cell}: netlist {path} holds a line it cannot read: '{line.strip()}'")

    if ports is None:
        raise CharacteriseError(f"{cell}: netlist {path} has no subcircuit {cell}")
    if inside:
        raise CharacteriseError(f"{cell}: netlist {path} does not close subcircuit {cell}")
    if not nodes:
        raise CharacteriseError(f"{cell}: netlist {path} has no devices")
    internal = sorted(nodes - set(ports) - {"0"})
    return Netlist(cell, path, ports, internal)


def cell_area(lef_path, cell):
    try:
        text = Path(lef_path).read_text()
    except OSError as error:
        raise CharacteriseError(f"{cell}: cannot read LEF {lef_path} ({error.strerror})") from error
    match = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.S)
    if not match:
        raise CharacteriseError(f"{cell}: LEF {lef_path} gives no SIZE for it")
    return float(match.group(1)) * float(match.group(2))


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def instance(netlist):
    return f"xdut {' '.join(netlist.ports)} {netlist.cell}\nvvdd VDD 0 {{vdd}}\nvvss VSS 0 0"


def node_probe(node):
    return f"v(xdut.{node})"


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points) + ")"


# ----------------------------------------------------------------------------
# Protocol walk
# ----------------------------------------------------------------------------

def walk_deck(cell, netlist, corner, timing=None, steps=None, max_step=None):
    vdd = corner.vdd
    steps = steps or cell.walk
    lines = [spice.header(corner, netlist.path), instance(netlist)]

    levels = {pin: 0 for pin in cell.inputs}
    waves = {pin: [(0.0, 0.0)] for pin in cell.inputs}
    for index, step in enumerate(steps):
        edge = (index + 1) * WALK_STEP
        for pin in step.moved:
            start, ramp = (timing or {}).get((index, pin), (edge, WALK_RAMP))
            waves[pin] += [(start, levels[pin] * vdd), (start + ramp, step.levels[pin] * vdd)]
        levels = step.levels
    for pin in cell.inputs:
        lines.append(f"v_{pin} {pin} 0 {pwl(waves[pin])}")

    stop = (len(steps) + 1) * WALK_STEP
    probes = walk_probes(cell, netlist)
    lines += [".control",
              f"tran 5p {stop:.6g}" + (f" 0 {max_step:.6g}" if max_step else ""),
              f"wrdata walk.txt {' '.join(probes)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def walk_probes(cell, netlist):
    return ([node_probe(node) for node in netlist.internal]
            + [f"v({pin})" for pin in cell.outputs]
            + ["i(vvdd)"] + [f"i(v_{pin})" for pin in cell.inputs])


def integral(time, values, start, stop):
    total = 0.0
    first = max(bisect.bisect_right(time, start), 1)
    last = min(bisect.bisect_left(time, stop) + 1, len(time))
    for index in range(first, last):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            total += 0.5 * (values[index - 1] + values[index]) * (right - left)
    return total


def sample(time, values, moment):
    return values[max(bisect.bisect_right(time, moment) - 1, 0)]


def run_walk(cell, netlist, corner, folder, counter, timing=None, name="walk", steps=None, counted=None,
             max_step=None):
    """States, capacitances, energies and arc side states of a walk.

    An arc keeps the first side state of each set of input levels. If
    counted is given, only its steps add side states, and each one does.
    """
    label = f"{cell.name} {corner.name} {name}"
    steps = steps or cell.walk
    counter.run(walk_deck(cell, netlist, corner, timing, steps, max_step), folder, label)
    probes = walk_probes(cell, netlist)
    time_axis, columns = spice.read_columns(folder / "walk.txt", probes, label)
    vdd = corner.vdd

    def state(moment):
        nodes = {node: sample(time_axis, columns[node_probe(node)], moment) for node in netlist.internal}
        nodes.update({pin: sample(time_axis, columns[f"v({pin})"], moment) for pin in cell.outputs})
        return nodes

    before = {pin: 0 for pin in cell.inputs}
    states = [SideState(before, state(WALK_STEP - WALK_SAMPLE))]
    capacitance = {pin: [] for pin in cell.inputs}
    energy = {(pin, edge): [] for pin in cell.inputs for edge in description.EDGES}
    sides = {arc: [] for arc in cell.arcs}

    for index, step in enumerate(steps):
        start = (index + 1) * WALK_STEP
        stop = start + WALK_STEP - WALK_SAMPLE
        after = SideState(step.levels, state(stop))
        where = f"{label}: step {index + 1} ({step.cycle}, {' '.join(step.moved)})"

        moved_outputs = []
        for pin, function in cell.outputs.items():
            expected = int(function(step.levels))
            reading = after.nodes[pin]
            if (reading > vdd / 2) != bool(expected):
                raise CharacteriseError(f"{where}: {pin} reads {reading:.3f} V where the function gives {expected}")
            if expected != int(function(before)):
                moved_outputs.append(pin)

        for pin in step.moved:
            charge = integral(time_axis, columns[f"i(v_{pin})"], start, stop)
            capacitance[pin].append(abs(charge) / vdd)

        if len(step.moved) == 1:
            related = step.moved[0]
            edge = "rise" if step.levels[related] else "fall"
            for pin in moved_outputs:
                matches = [arc for arc in cell.arcs
                           if arc.pin == pin and arc.related == related and arc.edge == edge
                           and cell.moves(arc, before)]
                if len(matches) != 1:
                    raise CharacteriseError(f"{where}: {related} {edge} moves {pin}, and {len(matches)} arcs declare it")
                seen = any(side.levels == before for side in sides[matches[0]])
                if (counted is None and not seen) or (counted is not None and index in counted):
                    sides[matches[0]].append(states[-1])
            if not moved_outputs:
                drawn = -vdd * integral(time_axis, columns["i(vvdd)"], start, stop)
                static = -vdd * sample(time_axis, columns["i(vvdd)"], stop) * (stop - start)
                energy[(related, edge)].append(drawn - static)
        elif moved_outputs:
            raise CharacteriseError(f"{where}: several inputs move at once and move {', '.join(moved_outputs)}")

        states.append(after)
        before = step.levels

    if counted is None:
        shown(cell, corner, sides, "the walk never shows it")

    capacitance = {pin: sum(values) / len(values) for pin, values in capacitance.items() if values}
    energy = {key: sum(values) / len(values) for key, values in energy.items() if values}
    return Walk(states, capacitance, energy, sides)


def shown(cell, corner, sides, failure):
    for arc in cell.arcs:
        if not sides[arc]:
            raise CharacteriseError(f"{cell.name} {corner.name} arc {arc.label}: {failure}")


def protocol_timing(cell, falls):
    """Edge starts and ramps of a walk that ends each cycle as the protocol does.

    EVAL and CHARGE_N fall just before DISCHARGE, spaced as a driven arc
    spaces them, and each driven input then falls as its driver's output did.
    """
    timing = {}
    for index, step in enumerate(cell.walk):
        if step.moved != ("DISCHARGE",) or step.levels["DISCHARGE"]:
            continue
        middle = (index + 1) * WALK_STEP + WALK_RAMP / 2
        for back, phase in ((1, "CHARGE_N"), (2, "EVAL")):
            earlier = cell.walk[index - back] if index >= back else None
            if earlier is None or earlier.moved != (phase,) or earlier.levels[phase]:
                raise CharacteriseError(f"{cell.name}: step {index + 1} lowers DISCHARGE without {phase} "
                                        f"falling {back} step{'s' if back > 1 else ''} before")
            timing[(index - back, phase)] = (middle - DRIVEN_LEADS[phase] - WALK_RAMP / 2, WALK_RAMP)
        timing.update(input_falls(cell.walk, index + 1, middle, cell.driven.pins, falls))
    return timing


def input_falls(steps, first, middle, pins, falls):
    """Re-timed falls of the inputs that the steps from first lower one after another."""
    timing = {}
    following = first
    while (following < len(steps) and set(steps[following].moved) <= set(pins)
           and not any(steps[following].levels[pin] for pin in steps[following].moved)):
        for pin in steps[following].moved:
            delay, slew = falls[pin]
            timing[(following, pin)] = (middle + delay - slew / SLEW_SPAN / 2, slew / SLEW_SPAN)
        following += 1
    return timing


def history_walks(cell, falls):
    """The history walks of each order of edges, with their timing.

    Each walk strings the cycles of one order in a de Bruijn sequence of
    their words, so that each word follows every word once. In the first
    walk a word lasts one cycle and every cycle after the first adds side
    states. The second and third hold each word for half the hold and the
    whole hold, and only the cycle after each held word adds side states.
    The inputs fall after each fall of the clock as the driver's outputs did.
    """
    cycles = cell.cycles()
    clock = cell.history.clock
    walks = []
    for family in cell.families():
        values = energy.de_bruijn(len(family))
        for hold in (1, cell.history.hold // 2, cell.history.hold):
            steps = []
            counted = set()
            for position, value in enumerate(values):
                cycle = cycles[family[value]]
                if position:
                    counted.update(range(len(steps), len(steps) + len(cycle)))
                steps += cycle * hold

            timing = {}
            for index, step in enumerate(steps):
                if step.moved == (clock,) and not step.levels[clock]:
                    middle = (index + 1) * WALK_STEP + WALK_RAMP / 2
                    timing.update(input_falls(steps, index + 1, middle, cell.history.pins, falls))
            walks.append(HistoryWalk(family[0], steps, counted, timing, hold))
    return walks


def fall_measures(pins, vdd):
    """Control lines and names that measure each pin's fall: 50% point and slew."""
    lines = []
    names = []
    for number, pin in enumerate(pins):
        lines += [f"meas tran middle{number} when v({pin})={vdd / 2:g} fall=1",
                  f"meas tran upper{number} when v({pin})={vdd * liberty.SLEW_UPPER_PCT / 100:g} fall=1",
                  f"meas tran lower{number} when v({pin})={vdd * liberty.SLEW_LOWER_PCT / 100:g} fall=1"]
        for quantity in ("middle", "upper", "lower"):
            lines.append(f'echo "{quantity}{number} = $&{quantity}{number}"')
            names.append(f"{quantity}{number}")
    return lines, names


def falls_of(values, pins, middle, edge, label):
    """Delay from an edge's middle and slew of each measured pin's fall, in s."""
    falls = {}
    for number, pin in enumerate(pins):
        delay = values[f"middle{number}"] - middle
        slew = values[f"lower{number}"] - values[f"upper{number}"]
        if delay <= 0 or slew <= 0:
            raise CharacteriseError(f"{label}: {pin} falls {delay * 1e12:.3g} ps after {edge} "
                                    f"with a slew of {slew * 1e12:.3g} ps")
        falls[pin] = (delay, slew)
    return falls


def driver_include(netlist, driver):
    """The include of a driver's netlist, unless the cell drives itself."""
    if Path(driver.path).resolve() == Path(netlist.path).resolve():
        return []
    return [f'.include "{Path(driver.path).resolve()}"']


def driver_falls(cell, netlist, driver, corner, folder, counter):
    """Delay from DISCHARGE and slew of each driven input's fall, in s."""
    label = f"{cell.name} {corner.name} driver falls"
    slew = WALK_RAMP * SLEW_SPAN
    lines = driven_lines(cell, netlist, driver, corner, label)
    control = [".control", f"alterparam slew={slew:.6g}", "reset", f"tran {ARC_PRINT:g} {DRIVEN_MIDDLE + ARC_STOP:.6g}"]
    measures, names = fall_measures(cell.driven.pins, corner.vdd)
    control += measures + [".endc", ".end"]
    values = spice.measurements(counter.run("\n".join(lines + control) + "\n", folder, label), names, label)
    return falls_of(values, cell.driven.pins, DRIVEN_MIDDLE, "DISCHARGE", label)


def clock_falls(cell, netlist, driver, corner, folder, counter):
    """Delay from the clock's fall and slew of each input's fall, in s.

    One driver on each pair evaluates and pre-charges with the cell. A pair
    carries one rail at a time, so one run raises every true rail and a
    second run every other rail.
    """
    label = f"{cell.name} {corner.name} clock falls"
    vdd = corner.vdd
    clock = cell.history.clock
    ramp = WALK_RAMP
    lines = [spice.header(corner, netlist.path)] + driver_include(netlist, driver)
    lines += [instance(netlist), "vbench VDD_BENCH 0 {vdd}", ".param rail=1"]
    lines.append(f"v_{clock} {clock} 0 " + pwl([(0, 0), (CLOCK_RISE, 0), (CLOCK_RISE + ramp, vdd),
                                               (CLOCK_MIDDLE - ramp / 2, vdd), (CLOCK_MIDDLE + ramp / 2, 0)]))
    try:
        lines += energy.driver_lines(cell.history.pairs, (clock,), driver.ports, driver.cell)
    except energy.MeterError as error:
        raise CharacteriseError(f"{label}: driver {error}") from error
    for pin, _ in cell.history.pairs:
        lines += [f"v_{pin.lower()}_true {pin}_TRUE 0 {{rail * {vdd:g}}}",
                  f"v_{pin.lower()}_false {pin}_FALSE 0 {{(1 - rail) * {vdd:g}}}"]

    # The first run raises and measures the true rails, the second the others
    pins = [pair[side] for side in (0, 1) for pair in cell.history.pairs]
    measures, names = fall_measures(pins, vdd)
    per_run = len(measures) // 2
    control = [".control"]
    for run, rail in enumerate((1, 0)):
        control += [f"alterparam rail={rail}", "reset", f"tran {ARC_PRINT:g} {CLOCK_MIDDLE + ARC_STOP:.6g}"]
        control += measures[run * per_run:(run + 1) * per_run]
    control += [".endc", ".end"]
    values = spice.measurements(counter.run("\n".join(lines + control) + "\n", folder, label), names, label)
    return falls_of(values, pins, CLOCK_MIDDLE, clock, label)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def leakage_deck(cell, netlist, corner, walk, label):
    vdd = corner.vdd
    lines = [spice.header(corner, netlist.path), instance(netlist)]
    lines += [f"v_{pin} {pin} 0 {{level_{pin}}}" for pin in cell.inputs]
    lines.append(".param " + " ".join(f"level_{pin}=0" for pin in cell.inputs))

    # Write no empty .param or .nodeset line. ngspice 45 now and then reads
    # one as a broken .func and exits.
    nodes = netlist.internal
    if nodes:
        lines.append(".param " + " ".join(f"guess_{node}=0" for node in nodes))
        lines.append(".nodeset " + " ".join(f"v(xdut.{node})={{guess_{node}}}" for node in nodes))

    control = [".control"]
    names = []
    for index, text in enumerate(cell.leakage):
        levels = description.state_of(text, cell.inputs)
        saved = next((state for state in walk.states if state.levels == levels), None)
        if saved is None:
            raise CharacteriseError(f"{label}: state '{text}' never occurs in the walk")
        control += [f"alterparam level_{pin}={levels[pin] * vdd:g}" for pin in cell.inputs]
        control += [f"alterparam guess_{node}={saved.nodes[node]:.6g}" for node in nodes]
        sources = " + ".join([f"{vdd:g} * i(vvdd)"]
                             + [f"{levels[pin] * vdd:g} * i(v_{pin})" for pin in cell.inputs])
        control += ["reset", "op", f"let power = -({sources})", f'echo "leakage_{index} = $&power"']
        names.append(f"leakage_{index}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def run_leakage(cell, netlist, corner, walk, folder, counter):
    label = f"{cell.name} {corner.name} leakage"
    deck, names = leakage_deck(cell, netlist, corner, walk, label)
    values = spice.measurements(counter.run(deck, folder, label), names, label)
    return [(state, values[name]) for state, name in zip(cell.leakage, names)]


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

def measure_lines(number, arc, related_edge, vdd, start, stop):
    lines = [f"meas tran delay trig v({arc.related}) val={vdd / 2:g} {related_edge}=1 "
             f"targ v({arc.pin}) val={vdd / 2:g} {arc.edge}=1",
             f"meas tran lower when v({arc.pin})={vdd * liberty.SLEW_LOWER_PCT / 100:g} {arc.edge}=1",
             f"meas tran upper when v({arc.pin})={vdd * liberty.SLEW_UPPER_PCT / 100:g} {arc.edge}=1",
             f"meas tran charge integ i(vvdd) from={start:.6g} to={stop:.6g}",
             f"meas tran current find i(vvdd) at={stop:.6g}"]
    names = []
    for quantity in QUANTITIES:
        lines.append(f'echo "point{number}_{quantity} = $&{quantity}"')
        names.append(f"point{number}_{quantity}")
    return lines, names


def arc_deck(cell, netlist, corner, arc, jobs):
    vdd = corner.vdd
    nodes = netlist.internal + list(cell.outputs)
    lines = [spice.header(corner, netlist.path), instance(netlist)]
    lines.append(".param slew=20p load=2f " + " ".join(f"before_{pin}=0 after_{pin}=0" for pin in cell.inputs))
    lines.append(".param " + " ".join(f"start_{node}=0" for node in nodes))
    for pin in cell.inputs:
        lines.append(f"v_{pin} {pin} 0 pwl(0 {{before_{pin}}} {EDGE_START:g} {{before_{pin}}} "
                     f"{{{EDGE_START:g} + slew / {SLEW_SPAN:g}}} {{after_{pin}}})")
    lines.append(f"c_load {arc.pin} 0 {{load}}")
    lines.append(".ic " + " ".join(f"v({'xdut.' + node if node in netlist.internal else node})={{start_{node}}}"
                                   for node in nodes))

    related_edge = "rise" if jobs[0][0].levels[arc.related] == 0 else "fall"
    control = [".control"]
    names = []
    for number, (side, slew, load) in enumerate(jobs):
        levels_after = dict(side.levels, **{arc.related: 1 - side.levels[arc.related]})
        control += [f"alterparam before_{pin}={side.levels[pin] * vdd:g}" for pin in cell.inputs]
        control += [f"alterparam after_{pin}={levels_after[pin] * vdd:g}" for pin in cell.inputs]
        control += [f"alterparam start_{node}={side.nodes[node]:.6g}" for node in nodes]
        control += [f"alterparam slew={slew:.6g}", f"alterparam load={load:.6g}", "reset",
                    f"tran {ARC_PRINT:g} {ARC_STOP:g}"]
        measures, point_names = measure_lines(number, arc, related_edge, vdd, EDGE_START, ARC_STOP)
        control += measures
        names += point_names
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def driven_lines(cell, netlist, driver, corner, label):
    """Deck that ends the discharge phase with a driver on each input pair."""
    vdd = corner.vdd
    lines = [spice.header(corner, netlist.path)] + driver_include(netlist, driver)
    lines += [instance(netlist), "vbench VDD_BENCH 0 {vdd}", ".param slew=20p load=2f"]
    for phase, lead in DRIVEN_LEADS.items():
        start = DRIVEN_MIDDLE - lead - energy.EDGE / 2
        lines.append(f"v_{phase} {phase} 0 {pwl([(0, vdd), (start, vdd), (start + energy.EDGE, 0)])}")
    lines.append(f"v_DISCHARGE DISCHARGE 0 pwl(0 {vdd:g} {{{DRIVEN_MIDDLE:g} - slew / {SLEW_SPAN:g} / 2}} "
                 f"{vdd:g} {{{DRIVEN_MIDDLE:g} + slew / {SLEW_SPAN:g} / 2}} 0)")
    try:
        lines += energy.driver_lines(cell.driven.pairs, description.PHASES, driver.ports, driver.cell)
    except energy.MeterError as error:
        raise CharacteriseError(f"{label}: driver {error}") from error
    for pin, _ in cell.driven.pairs:
        lines += [f"v_{pin.lower()}_false {pin}_FALSE 0 0", f"v_{pin.lower()}_true {pin}_TRUE 0 0"]
    return lines


def driven_deck(cell, netlist, driver, corner, arc, jobs):
    """Deck of an arc that ends the discharge phase, its inputs from driving gates."""
    vdd = corner.vdd
    lines = driven_lines(cell, netlist, driver, corner, f"{cell.name} {corner.name} arc {arc.label}")
    lines.append(f"c_load {arc.pin} 0 {{load}}")

    control = [".control"]
    names = []
    for number, (_, slew, load) in enumerate(jobs):
        start = DRIVEN_MIDDLE - slew / SLEW_SPAN / 2
        stop = start + ARC_STOP - EDGE_START
        control += [f"alterparam slew={slew:.6g}", f"alterparam load={load:.6g}", "reset",
                    f"tran {ARC_PRINT:g} {stop + ARC_PRINT:.6g}"]
        measures, point_names = measure_lines(number, arc, arc.edge, vdd, start, stop)
        control += measures
        names += point_names
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def run_points(cell, netlist, corner, arc, sides, points, folder, counter, driver=None):
    label = f"{cell.name} {corner.name} arc {arc.label}"
    jobs = [(side, slew, load) for slew, load in points for side in sides]
    if cell.is_driven(arc):
        deck, names = driven_deck(cell, netlist, driver, corner, arc, jobs)
    else:
        deck, names = arc_deck(cell, netlist, corner, arc, jobs)
    values = spice.measurements(counter.run(deck, folder, label), names, label)

    vdd = corner.vdd
    window = ARC_STOP - EDGE_START
    results = {}
    for number, (side, slew, load) in enumerate(jobs):
        value = {quantity: values[f"point{number}_{quantity}"] for quantity in QUANTITIES}
        transition = value["upper"] - value["lower"] if arc.edge == "rise" else value["lower"] - value["upper"]
        drawn = -vdd * value["charge"]
        static = -vdd * value["current"] * window
        load_energy = load * vdd * vdd if arc.edge == "rise" else 0.0
        point = Point(value["delay"], transition, drawn - static - load_energy)
        if point.delay <= 0 or point.slew <= 0:
            raise CharacteriseError(f"{label}: slew {slew * 1e12:g} ps, load {load * 1e15:g} fF "
                                    f"gives a delay of {point.delay:.3g} s and a slew of {point.slew:.3g} s")
        results.setdefault((slew, load), []).append(point)
    return results


def slowest(points):
    """The point of the side state with the longest delay."""
    return max(points, key=lambda point: point.delay)


def screened(sides, results):
    """Side states with the longest delay at any screening point, in their order."""
    kept = {max(range(len(sides)), key=lambda index: results[key][index].delay) for key in SCREEN}
    return [sides[index] for index in sorted(kept)]


def midpoints(axis):
    return [(axis[index] + axis[index + 1]) / 2 for index in range(len(axis) - 1)]


def bends(results, axis, other, along_slew):
    """Midpoints of axis where the simulated table leaves its linear interpolation."""
    added = []
    for index, middle in enumerate(midpoints(axis)):
        low, high = axis[index], axis[index + 1]
        key = (lambda value: (value, other)) if along_slew else (lambda value: (other, value))
        for quantity in ("delay", "slew"):
            left, right = getattr(results[key(low)], quantity), getattr(results[key(high)], quantity)
            simulated = getattr(results[key(middle)], quantity)
            interpolated = left + (right - left) * (middle - low) / (high - low)
            if abs(interpolated - simulated) > max(BEND_SHARE * abs(simulated), BEND_FLOOR):
                added.append(middle)
                break
    return added


def settled(sides, results, label):
    """Fail unless the slowest delay after a held word has stopped growing.

    The delay grows ever more slowly as a word stays, so a growth from half
    the hold to the whole hold of under SETTLE_SHARE a cycle on average
    bounds the growth in the hold's last cycle as well.
    """
    holds = sorted({side.hold for side in sides if side.hold > 1})
    if not holds:
        return
    if len(holds) != 2:
        raise CharacteriseError(f"{label}: side states held {', '.join(map(str, holds))} cycles, not two holds")
    half, whole = holds
    for key in SCREEN:
        longest = {hold: max(result.delay for side, result in zip(sides, results[key]) if side.hold == hold)
                   for hold in holds}
        growth = (longest[whole] - longest[half]) / (whole - half) / longest[whole]
        if growth > SETTLE_SHARE:
            raise CharacteriseError(f"{label}: at {key[0] * 1e12:g} ps and {key[1] * 1e15:g} fF the slowest delay "
                                    f"grows {100 * growth:.2f}% a cycle from a word held {half} cycles to one "
                                    f"held {whole}, over {100 * SETTLE_SHARE:g}%")


def characterise_arc(cell, netlist, corner, arc, sides, folder, counter, driver=None):
    if cell.is_driven(arc):
        sides = [None]
    elif len(sides) > 1:
        results = run_points(cell, netlist, corner, arc, sides, SCREEN, folder / "screen", counter)
        settled(sides, results, f"{cell.name} {corner.name} arc {arc.label}")
        sides = screened(sides, results)

    def run(points, part):
        found = run_points(cell, netlist, corner, arc, sides, points, folder / part, counter, driver)
        return {key: slowest(states) for key, states in found.items()}

    first = [(slew, load) for slew in SLEWS for load in LOADS]
    first += [(middle, LOADS[1]) for middle in midpoints(SLEWS)]
    first += [(SLEWS[1], middle) for middle in midpoints(LOADS)]
    results = run(first, "grid")

    slews = sorted(SLEWS + bends(results, SLEWS, LOADS[1], True))
    loads = sorted(LOADS + bends(results, LOADS, SLEWS[1], False))
    missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in results]
    if missing:
        results.update(run(missing, "bend"))

    def table(quantity):
        return liberty.Table(slews, loads, [[getattr(results[(slew, load)], quantity) for load in loads]
                                            for slew in slews])

    return liberty.Arc(arc.related, arc.edge, arc.when, table("delay"), table("slew"), table("energy"))


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def parallel(workers, function, jobs):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def characterise(names, corners, netlists, lef, out, build, workers, descriptions=None):
    counter = Counter()
    cells = {name: description.load(name, Path(descriptions) / f"{name}.yaml" if descriptions else None)
             for name in names}
    nets = {name: read_netlist(Path(netlists) / f"{name}.spice", name) for name in names}
    entries = {name: cells[name].driven or cells[name].history for name in names}
    drivers = {name: read_netlist(Path(netlists) / f"{entry.driver}.spice", entry.driver)
               for name, entry in entries.items() if entry}
    areas = {name: cell_area(lef, name) for name in names}
    pairs = [(corner, name) for corner in corners for name in names]

    def folder(corner, name, part):
        return Path(build) / corner.name / name / part

    walks = parallel(workers, lambda corner, name: run_walk(
        cells[name], nets[name], corner, folder(corner, name, "walk"), counter), pairs)
    walks = dict(zip([(corner.name, name) for corner, name in pairs], walks))

    # A driven cell's arcs take their side states from a second walk, whose
    # cycles end as the protocol ends them. The first walk still gives the
    # capacitances, energies and leakage states.
    driven = [(corner, name) for corner, name in pairs if cells[name].driven]
    falls = parallel(workers, lambda corner, name: driver_falls(
        cells[name], nets[name], drivers[name], corner, folder(corner, name, "falls"), counter), driven)
    driven_walks = parallel(workers, lambda corner, name, found: run_walk(
        cells[name], nets[name], corner, folder(corner, name, "driven"), counter,
        protocol_timing(cells[name], found), "driven walk"),
        [(corner, name, found) for (corner, name), found in zip(driven, falls)])
    sides = {(corner.name, name): walks[(corner.name, name)].sides for corner, name in pairs}
    sides.update({(corner.name, name): walk.sides for (corner, name), walk in zip(driven, driven_walks)})

    # A cell with a history entry takes its arcs' side states from the history
    # walks of each order of its cycles. Screening then keeps the slowest.
    historic = [(corner, name) for corner, name in pairs if cells[name].history]
    clocks = parallel(workers, lambda corner, name: clock_falls(
        cells[name], nets[name], drivers[name], corner, folder(corner, name, "falls"), counter), historic)
    history_jobs = [(corner, name, walk) for (corner, name), found in zip(historic, clocks)
                    for walk in history_walks(cells[name], found)]
    history_runs = parallel(workers, lambda corner, name, walk: run_walk(
        cells[name], nets[name], corner, folder(corner, name, f"history_{walk.hold}_{walk.name}"), counter,
        walk.timing, f"history walk from {walk.name} held {walk.hold}", walk.steps, walk.counted,
        HISTORY_MAX_STEP), history_jobs)
    for corner, name in historic:
        sides[(corner.name, name)] = {arc: [] for arc in cells[name].arcs}
    for (corner, name, walk), run in zip(history_jobs, history_runs):
        for arc, states in run.sides.items():
            sides[(corner.name, name)][arc] += [replace(state, hold=walk.hold) for state in states]
    for corner, name in historic:
        shown(cells[name], corner, sides[(corner.name, name)], "no history walk shows it")

    leakages = parallel(workers, lambda corner, name: run_leakage(
        cells[name], nets[name], corner, walks[(corner.name, name)], folder(corner, name, "leakage"), counter), pairs)
    leakages = dict(zip([(corner.name, name) for corner, name in pairs], leakages))

    arc_jobs = [(corner, name, index, arc) for corner, name in pairs for index, arc in enumerate(cells[name].arcs)]
    arcs = parallel(workers, lambda corner, name, index, arc: characterise_arc(
        cells[name], nets[name], corner, arc, sides[(corner.name, name)][arc],
        folder(corner, name, f"arc{index}"), counter, drivers.get(name)), arc_jobs)
    arcs = dict(zip([(corner.name, name, index) for corner, name, index, _ in arc_jobs], arcs))

    written = []
    for corner in corners:
        library_cells = []
        for name in names:
            cell = cells[name]
            walk = walks[(corner.name, name)]
            pins = [liberty.Pin(pin, "input", walk.capacitance.get(pin, 0.0),
                                energy={edge: walk.energy[(pin, edge)] for edge in description.EDGES
                                        if (pin, edge) in walk.energy})
                    for pin in cell.inputs]
            for pin, function in cell.outputs.items():
                pin_arcs = [arcs[(corner.name, name, index)] for index, arc in enumerate(cell.arcs) if arc.pin == pin]
                pins.append(liberty.Pin(pin, "output", function=function.text, arcs=pin_arcs,
                                        max_load=LOADS[-1]))
            library_cells.append(liberty.Cell(name, areas[name], pins, leakages[(corner.name, name)]))

        library = liberty.Library(f"hedgerail_{corner.name}", corner.vdd, corner.temp, SLEWS, LOADS, library_cells)
        path = Path(out) / f"{library.name}.lib"
        liberty.write(library, path, "hedgerail/characterise.py")
        written.append(path)
    return written, counter.count


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hedgerail.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default=ROOT / "build" / "extracted")
    parser.add_argument("--lef", default=ROOT / "build" / "lef" / "hedgerail.lef")
    parser.add_argument("--out", default=ROOT / "build" / "lib")
    parser.add_argument("--runs", default=ROOT / "build" / "characterise")
    parser.add_argument("--limits", default=spice.LIMITS)
    parser.add_argument("--descriptions", help="folder of NAME.yaml, in place of cells/NAME/NAME.yaml")
    arguments = parser.parse_args(argv)

    workers = len(os.sched_getaffinity(0))
    started = time.monotonic()
    try:
        corners = spice.load_corners(arguments.limits)
        written, count = characterise(arguments.cells, corners, arguments.netlists, arguments.lef,
                                      arguments.out, arguments.runs, workers, arguments.descriptions)
    except (CharacteriseError, description.DescriptionError, spice.SpiceError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"characterise: wrote {os.path.relpath(path)}")
    print(f"characterise: {count} ngspice runs on {workers} workers in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
