# ============================================================================
# history.py    arc delays of a gate driven in protocol
# ============================================================================

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from hedgerail import description, energy, liberty, spice

ROOT     = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "extracted"
LIBRARY  = ROOT / "build" / "lib"
RUNS     = ROOT / "build" / "history"

# ----------------------------------------------------------------------------
# Timing and loads
# ----------------------------------------------------------------------------
# Phases, arrivals and the late input follow the energy bench. In an early
# TDPL cycle the gate's own EVAL rises EARLY after the drivers' EVAL, so that
# its data have settled before it evaluates. A SABL bench is the energy bench
# itself, with its de Bruijn sequence and its loads.

EARLY     = 1.5e-9
LOAD      = 10e-15
MAX_STEP  = 2e-12
TAIL      = energy.PRECHARGE

DELAY_LEVEL = liberty.DELAY_THRESHOLD_PCT / 100
SLEW_LEVELS = (liberty.SLEW_LOWER_PCT / 100, liberty.SLEW_UPPER_PCT / 100)

PICO = 1e12

QUANTITIES = ("delay", "slew")

# A loaded TDPL bench puts the energy bench's Table 1 loads on the gate and
# runs three times, with the drivers alone and with Table 1 loads on each
# driver's outputs, the 12 fF side on the rail of a one and then of a zero.
DRIVER_LOADS = ("alone", "true", "false")


class HistoryError(Exception):
    pass


# ----------------------------------------------------------------------------
# Benches and cycles
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    name:   str
    cell:   str
    driver: str
    style:  str
    named:  tuple
    held:   bool = False
    loaded: bool = False


@dataclass(frozen=True)
class Cycle:
    values: dict
    late:   str
    early:  bool


@dataclass(frozen=True)
class Timing:
    cycle:   int
    related: str
    pin:     str
    edge:    str
    delay:   float
    slew:    float
    input:   float
    run:     str = ""    # SABL order or driver load


# Each bench also prints one arc alone, by related pin, output and edge
BENCHES = {bench.name: bench for bench in (
    Bench("history_tdpl_xor2", "hr_tdpl_xor2_1", "hr_tdpl_inv_1", "tdpl", ("B_N", "Y_N", "rise")),
    Bench("loaded_tdpl_xor2",  "hr_tdpl_xor2_1", "hr_tdpl_inv_1", "tdpl", ("B", "Y", "rise"), loaded=True),
    Bench("history_sabl_xor2", "hr_sabl_xor2_1", "hr_sabl_inv_1", "sabl", ("B", "Y", "rise")),
    Bench("held_sabl_xor2",    "hr_sabl_xor2_1", "hr_sabl_inv_1", "sabl", ("B_N", "Y_N", "rise"), True),
    Bench("history_sabl_and2", "hr_sabl_and2_1", "hr_sabl_inv_1", "sabl", ("B_N", "Y_N", "rise")),
    Bench("held_sabl_and2",    "hr_sabl_and2_1", "hr_sabl_inv_1", "sabl", ("B_N", "Y_N", "rise"), True),
)}

GROUPS = {"tdpl": ("data", "eval", "discharge"), "sabl": ("data",)}


def cycles_of(pairs):
    """A warm-up cycle, then every value with each input late, then every value early."""
    width = len(pairs)
    sequence = [Cycle({pin: 0 for pin, _ in pairs}, None, False)]
    for late, _ in pairs:
        for value in range(2 ** width):
            bits = energy.bits(value, width)
            sequence.append(Cycle({pin: bit for (pin, _), bit in zip(pairs, bits)}, late, False))
    for value in range(2 ** width):
        bits = energy.bits(value, width)
        sequence.append(Cycle({pin: bit for (pin, _), bit in zip(pairs, bits)}, None, True))
    return sequence


def arrival(cycle, pin):
    """Start of the driver input edge that carries a pin's value."""
    late = energy.LATE if cycle.late == pin else 0.0
    return energy.EVAL_RISE + energy.DATA_DELAY + late


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def saved_vectors(cell, pairs):
    pins = [pin for pair in pairs for pin in pair] + ["DISCHARGE", "EVAL_GATE"] + list(cell.outputs)
    return [f"v({pin.lower()})" for pin in pins]


def load_lines(nets):
    """Table 1 loads of the energy bench on the nets that stand for Y and Y_N."""
    lines = []
    for name, node, other, value in energy.LOADS:
        rail = name.rsplit("_", 1)[1]
        source = f"cload_{nets[node].lower()}_{rail}"
        lines.append(f"{source:<16} {nets[node]:<4} {other:<9}  {value * 1e15:g}f")
    return lines


def driver_load_lines(pairs, driver_load):
    """Table 1 loads on each driver's outputs, or none for drivers alone."""
    if driver_load not in DRIVER_LOADS:
        raise HistoryError(f"no driver load '{driver_load}', only {', '.join(DRIVER_LOADS)}")
    if driver_load == "alone":
        return []
    lines = []
    for pin, pin_n in pairs:
        heavy, light = (pin, pin_n) if driver_load == "true" else (pin_n, pin)
        lines += load_lines({"Y": heavy, "Y_N": light})
    return lines


def build_deck(bench, cell, pairs, sequence, header, netlists, driver_load="alone"):
    cell_ports = energy.subckt_ports(netlists[bench.cell], bench.cell)
    driver_ports = energy.subckt_ports(netlists[bench.driver], bench.driver)
    phases = energy.phase_changes("tdpl", len(sequence))

    lines = [header, energy.OPTIONS, "", "vgate      VDD_GATE   0  {vdd}", "vbench     VDD_BENCH  0  {vdd}", ""]

    gate_nets = {pin: pin for pin in cell.inputs}
    gate_nets.update(EVAL="EVAL_GATE", Y="Y", Y_N="Y_N", VDD="VDD_GATE", VSS="0")
    lines.append(energy.instance("xdut", cell_ports, gate_nets, bench.cell))
    lines += energy.driver_lines(pairs, energy.STYLES["tdpl"]["phases"], driver_ports, bench.driver)
    lines.append("")

    if bench.loaded:
        lines += load_lines({output: output for output in cell.outputs})
    else:
        for output in cell.outputs:
            lines.append(f"cload_{output.lower():<8} {output:<4} 0  {LOAD * 1e15:g}f")
    lines += driver_load_lines(pairs, driver_load)
    lines.append("")

    gate_eval = []
    for index, cycle in enumerate(sequence):
        start = index * energy.CYCLE
        rise = energy.EVAL_RISE + (EARLY if cycle.early else 0.0)
        gate_eval += [(start + rise, 1), (start + energy.EVAL_FALL, 0)]
    for pin, changes in phases.items():
        lines.append(f"v{pin.lower():<9} {pin:<10} 0  {energy.pwl(0, changes)}")
    lines.append(f"veval_gate EVAL_GATE  0  {energy.pwl(0, gate_eval)}")

    # The rail that carries a value rises on time, the other one in discharge
    for pin, _ in pairs:
        for rail, name in ((1, "TRUE"), (0, "FALSE")):
            changes = []
            for index, cycle in enumerate(sequence):
                start = index * energy.CYCLE
                rise = arrival(cycle, pin) if cycle.values[pin] == rail else energy.DISCHARGE_RISE + energy.DATA_DELAY
                changes += [(start + rise, 1), (start + energy.CYCLE + energy.DATA_DELAY, 0)]
            source = f"v{pin.lower()}_{name.lower()}"
            lines.append(f"{source:<10} {pin}_{name:<6} 0  {energy.pwl(0, changes)}")
    lines.append("")

    stop = len(sequence) * energy.CYCLE + TAIL
    lines += [".control",
              "set filetype=ascii",
              f"tran 1p {stop * 1e9:g}n 0 {MAX_STEP * 1e12:g}p",
              "write history.raw " + " ".join(saved_vectors(cell, pairs)),
              ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def crossing(time, wave, level, edge, start, stop, label):
    """The one moment in (start, stop] at which a wave crosses a level on an edge."""
    above = wave > level
    if edge == "rise":
        points = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        points = numpy.nonzero(above[:-1] & ~above[1:])[0]
    moments = []
    for point in points:
        t0, t1, v0, v1 = time[point], time[point + 1], wave[point], wave[point + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start < moment <= stop:
            moments.append(moment)
    if len(moments) != 1:
        raise HistoryError(f"{label}: {len(moments)} {edge} crossings of {level:.3f} V between "
                           f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns, not one")
    return moments[0]


def edge_timing(time, related, output, vdd, related_edge, output_edge, start, stop, label):
    """Delay, output slew and input slew of one edge pair inside a window."""
    lower, upper = (level * vdd for level in SLEW_LEVELS)
    trigger = crossing(time, related, DELAY_LEVEL * vdd, related_edge, start, stop, f"{label}, input")
    target = crossing(time, output, DELAY_LEVEL * vdd, output_edge, trigger, stop, f"{label}, output")

    def slew(wave, edge, around, where):
        first = crossing(time, wave, lower if edge == "rise" else upper, edge, start, around, where)
        last = crossing(time, wave, upper if edge == "rise" else lower, edge, around, stop, where)
        return last - first

    return (target - trigger, slew(output, output_edge, target, f"{label}, output slew"),
            slew(related, related_edge, trigger, f"{label}, input slew"))


def deciding_pin(pairs, cycle):
    """The late input's rising rail, or EVAL in an early cycle."""
    if cycle.early:
        return "EVAL_GATE", "EVAL"
    pin_n = dict(pairs)[cycle.late]
    rail = cycle.late if cycle.values[cycle.late] else pin_n
    return rail, rail


def levels_of(cell, pairs, cycle):
    levels = {pin: 0 for pin in cell.inputs}
    levels.update(CHARGE_N=1, EVAL=1)
    for pin, pin_n in pairs:
        levels[pin], levels[pin_n] = cycle.values[pin], 1 - cycle.values[pin]
    return levels


def measure(waves, cell, pairs, sequence, vdd, label, run=""):
    """Timing of every arc that each counted cycle makes."""
    time = waves["time"]
    wave = {name[2:-1].upper(): values for name, values in waves.items() if name.startswith("v(")}
    found = []
    for index, cycle in enumerate(sequence[1:], start=1):
        start = index * energy.CYCLE
        where = f"{label}, cycle {index}"
        levels = levels_of(cell, pairs, cycle)
        rising = [pin for pin, function in cell.outputs.items() if function(levels)]
        staying = [pin for pin in cell.outputs if pin not in rising]
        if len(rising) != 1:
            raise HistoryError(f"{where}: the function raises {len(rising)} outputs, not one")

        # evaluation
        window = (start + energy.EVAL_RISE, start + energy.DISCHARGE_RISE)
        source, related = deciding_pin(pairs, cycle)
        delay, slew, slope = edge_timing(time, wave[source], wave[rising[0]], vdd, "rise", "rise", *window,
                                         f"{where}, {related} to {rising[0]}")
        found.append(Timing(index, related, rising[0], "rise", delay, slew, slope, run))
        for pin in staying:
            if numpy.max(wave[pin][(time > window[0]) & (time <= window[1])]) > DELAY_LEVEL * vdd:
                raise HistoryError(f"{where}: {pin} rises in evaluation against the function")

        # discharge
        window = (start + energy.DISCHARGE_RISE, start + energy.CYCLE)
        for pin in staying:
            delay, slew, slope = edge_timing(time, wave["DISCHARGE"], wave[pin], vdd, "rise", "rise", *window,
                                             f"{where}, DISCHARGE to {pin}")
            found.append(Timing(index, "DISCHARGE", pin, "rise", delay, slew, slope, run))

        # pre-charge
        window = (start + energy.CYCLE, start + energy.CYCLE + energy.PRECHARGE)
        for pin in cell.outputs:
            delay, slew, slope = edge_timing(time, wave["DISCHARGE"], wave[pin], vdd, "fall", "fall", *window,
                                             f"{where}, DISCHARGE to {pin} fall")
            found.append(Timing(index, "DISCHARGE", pin, "fall", delay, slew, slope, run))
    return found


# ----------------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------------

def simulate(deck, folder, raw, vectors, label):
    """Waves of one ngspice run of a deck that writes raw into its folder."""
    where = Path(folder)
    where.mkdir(parents=True, exist_ok=True)
    (where / raw).unlink(missing_ok=True)
    spice.run(deck, where, label)
    try:
        return energy.read_raw(where / raw, vectors)
    except energy.MeterError as error:
        raise HistoryError(str(error)) from None


# ----------------------------------------------------------------------------
# TDPL runs
# ----------------------------------------------------------------------------

def tdpl_run(bench, cell, pairs, driver_load, vdd, header, netlists, folder, label):
    sequence = cycles_of(pairs)
    deck = build_deck(bench, cell, pairs, sequence, header, netlists, driver_load)
    waves = simulate(deck, folder, "history.raw", saved_vectors(cell, pairs), label)
    return measure(waves, cell, pairs, sequence, vdd, label, driver_load if bench.loaded else "")


def tdpl_timings(bench, cell, pairs, vdd, header, netlists, folder, label):
    """Timings of the one run, or of each driver load of a loaded bench."""
    if not bench.loaded:
        return tdpl_run(bench, cell, pairs, "alone", vdd, header, netlists, folder, label)
    with ThreadPoolExecutor(max_workers=len(DRIVER_LOADS)) as pool:
        found = list(pool.map(lambda load: tdpl_run(bench, cell, pairs, load, vdd, header, netlists,
                                                    Path(folder) / load, f"{label}, drivers {load}"),
                              DRIVER_LOADS))
    return [timing for timings in found for timing in timings]


# ----------------------------------------------------------------------------
# SABL runs
# ----------------------------------------------------------------------------
# A SABL gate has no discharge phase, so an input decides it in a known way
# only when it arrives after the clock. Each order with a late input is one
# run. The output rises on the late input, or on the early one where that
# alone decides the gate. The first cycle, which starts from the operating
# point, is not counted.

# A held bench plays each word for HOLD cycles and then another word, so
# that the inner nodes climb further than one previous word lets them. Each
# change of word runs on its own, because one run of all twelve changes
# stopped on a time step too small after 265 to 490 ns.

HOLD = 8


def sabl_orders(pairs):
    return [order for order, pin in energy.ORDERS.items() if pin is not None and pin in dict(pairs)]


def sabl_vectors(cell):
    return [f"v({pin.lower()})" for pin in list(cell.inputs) + list(cell.outputs)]


def energy_loads(cell):
    """Each output's load in the energy bench, to either rail."""
    loads = {pin: 0.0 for pin in cell.outputs}
    for _, node, _, value in energy.LOADS:
        loads[node] += value
    return loads


def sabl_deck(bench, cell, values, order, header, netlists):
    source = energy.Bench(bench.name, bench.cell, bench.driver, "sabl", (order,), True)
    return energy.build_deck(source, values, header, netlists, order, MAX_STEP, sabl_vectors(cell))


def sabl_measure(waves, cell, pairs, values, order, vdd, label):
    """Timing of the deciding input's arc in every counted cycle."""
    time = waves["time"]
    wave = {name[2:-1].upper(): values for name, values in waves.items() if name.startswith("v(")}
    late = energy.ORDERS[order]
    found = []
    for index, value in enumerate(values[1:], start=1):
        start = index * energy.CYCLE
        where = f"{label}, cycle {index}"
        bits = energy.bits(value, len(pairs))
        levels = {pin: 0 for pin in cell.inputs}
        levels.update(CLK=1)
        for (pin, pin_n), bit in zip(pairs, bits):
            levels[pin], levels[pin_n] = bit, 1 - bit
        rising = [pin for pin, function in cell.outputs.items() if function(levels)]
        if len(rising) != 1:
            raise HistoryError(f"{where}: the function raises {len(rising)} outputs, not one")

        window = (start + energy.EVAL_RISE, start + energy.EVAL_FALL)
        related = deciding_rail(cell, pairs, levels, late)
        delay, slew, slope = edge_timing(time, wave[related], wave[rising[0]], vdd, "rise", "rise", *window,
                                         f"{where}, {related} to {rising[0]}")
        found.append(Timing(index, related, rising[0], "rise", delay, slew, slope, order))
        for pin in cell.outputs:
            if pin != rising[0] and numpy.max(wave[pin][(time > window[0]) & (time <= window[1])]) > DELAY_LEVEL * vdd:
                raise HistoryError(f"{where}: {pin} rises in evaluation against the function")
    return found


def deciding_rail(cell, pairs, levels, late):
    """The late input's rising rail, or the early input's where it decides alone."""
    early = dict(levels)
    late_n = dict(pairs)[late]
    early[late] = early[late_n] = 0
    if any(function(early) for function in cell.outputs.values()):
        rails = [pin if levels[pin] else pin_n for pin, pin_n in pairs if pin != late]
        if len(rails) != 1:
            raise HistoryError(f"{cell.name}: {len(rails) + 1} input pairs, where a SABL bench takes two")
        return rails[0]
    return late if levels[late] else late_n


def sabl_runs(bench, pairs):
    """Words of each run, the de Bruijn sequence or each change after a held word."""
    if not bench.held:
        return [energy.de_bruijn(2 ** len(pairs))]
    words = range(2 ** len(pairs))
    return [[held] * HOLD + [word] for held in words for word in words if word != held]


def sabl_run(bench, cell, pairs, order, values, vdd, header, netlists, folder, label):
    deck = sabl_deck(bench, cell, values, order, header, netlists)
    waves = simulate(deck, folder, "energy.raw", sabl_vectors(cell), label)
    return sabl_measure(waves, cell, pairs, values, order, vdd, label)


def sabl_order(bench, cell, pairs, order, vdd, header, netlists, folder, label):
    """Timings of every run of one order, one run after another."""
    runs = sabl_runs(bench, pairs)
    found = []
    for index, values in enumerate(runs):
        where = Path(folder) / order / (str(index) if len(runs) > 1 else "")
        run_label = f"{label}, order {order}" + (f", run {index}" if len(runs) > 1 else "")
        found += sabl_run(bench, cell, pairs, order, values, vdd, header, netlists, where, run_label)
    return found


def sabl_timings(bench, cell, pairs, vdd, header, netlists, folder, label):
    orders = sabl_orders(pairs)
    with ThreadPoolExecutor(max_workers=len(orders)) as pool:
        found = list(pool.map(lambda order: sabl_order(bench, cell, pairs, order, vdd, header, netlists, folder,
                                                       label), orders))
    return [timing for timings in found for timing in timings]


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def timing_group(cell_group, timing, where):
    """The one timing group of an output for a related pin and edge."""
    pin = cell_group.named("pin", timing.pin)
    if pin is None:
        raise HistoryError(f"{where}: no pin {timing.pin}")
    kind = liberty.TIMING_TYPES[timing.edge]
    groups = [group for group in pin.groups("timing")
              if group.attributes.get("related_pin") == timing.related
              and group.attributes.get("timing_type") == kind]
    if len(groups) != 1:
        raise HistoryError(f"{where}: {len(groups)} timing groups of {timing.pin} on {timing.related} "
                           f"{timing.edge}, not one")
    return groups[0]


def table_for(group, kind, where):
    table = next((child for child in group.children if child.kind == kind), None)
    if table is None:
        raise HistoryError(f"{where}: no {kind} table")
    return table


def compare(library, cell_name, timings, loads, where):
    """Each measured edge with its table's delay and slew there, in s."""
    cell_group = library.named("cell", cell_name)
    if cell_group is None:
        raise HistoryError(f"{where}: no cell {cell_name}")
    rows = []
    for timing in timings:
        label = f"{where}: {cell_name} {timing.related} to {timing.pin} {timing.edge}"
        group = timing_group(cell_group, timing, label)
        delay_kind, slew_kind = liberty.DELAY_GROUPS[timing.edge]
        slew_ns, load_pf = timing.input * liberty.SECOND, loads[timing.pin] * liberty.FARAD
        try:
            table_delay = liberty.table_interpolated(table_for(group, delay_kind, label), slew_ns, load_pf, label)
            table_slew = liberty.table_interpolated(table_for(group, slew_kind, label), slew_ns, load_pf, label)
        except liberty.LibertyError as error:
            raise HistoryError(str(error)) from None
        if table_delay <= 0 or table_slew <= 0:
            raise HistoryError(f"{label}: the table gives {table_delay:g} and {table_slew:g} ns")
        rows.append((timing, table_delay / liberty.SECOND, table_slew / liberty.SECOND))
    return rows


def group_of(timing):
    """Arcs of a data input, of EVAL and of DISCHARGE."""
    return timing.related.lower() if timing.related in ("EVAL", "DISCHARGE") else "data"


def slowest_rows(rows, quantity):
    """For each arc, the edge with the longest delay or slew against its table.

    An arc's table holds its slowest side state, so only that edge must lie
    within the table's allowance on both sides. Every other edge is faster.
    """
    column = QUANTITIES.index(quantity) + 1
    chosen = {}
    for row in rows:
        timing = row[0]
        key = (timing.related, timing.pin, timing.edge)
        share = getattr(timing, quantity) / row[column]
        if key not in chosen or share > chosen[key][0]:
            chosen[key] = (share, row)
    return [row for _, row in chosen.values()]


def figures_of(rows, named_arc, groups=GROUPS["tdpl"]):
    """The named arc and the largest distance from the table in each group, in %."""
    if not rows:
        raise HistoryError("no edge was measured")
    errors = {(quantity, group): [] for quantity in QUANTITIES for group in groups}
    named = None
    for quantity in QUANTITIES:
        column = QUANTITIES.index(quantity) + 1
        for row in slowest_rows(rows, quantity):
            timing, table = row[0], row[column]
            group = group_of(timing)
            if group not in groups:
                raise HistoryError(f"{timing.related} to {timing.pin} {timing.edge} is a {group} edge, "
                                   f"which this bench does not judge")
            errors[(quantity, group)].append(100 * abs(getattr(timing, quantity) - table) / table)
            if quantity == "delay" and (timing.related, timing.pin, timing.edge) == named_arc:
                named = (timing, table)
    if named is None:
        raise HistoryError(f"no cycle measures {named_arc[0]} to {named_arc[1]} {named_arc[2]}")

    key = f"{named_arc[0]}_{named_arc[1]}".lower()
    timing, table_delay = named
    figures = {f"delay_{key}_ps":        timing.delay * PICO,
               f"table_{key}_ps":        table_delay * PICO,
               f"delay_{key}_error_pct": 100 * abs(timing.delay - table_delay) / table_delay}
    for (quantity, group), values in errors.items():
        if not values:
            raise HistoryError(f"no {group} edge was measured")
        figures[f"{quantity}_{group}_error_pct"] = max(values)
    figures["arcs"] = sum(len(values) for (quantity, _), values in errors.items() if quantity == "delay")
    figures["edges"] = len(rows)
    return figures


def report_lines(rows):
    lines = []
    for timing, table_delay, table_slew in rows:
        run = f"{timing.run:<7} " if timing.run else ""
        lines.append(f"# {run}cycle {timing.cycle:2d}  {timing.related:>9} to {timing.pin:<3} {timing.edge:<4}  "
                     f"input {timing.input * PICO:6.1f} ps  delay {timing.delay * PICO:6.1f} / "
                     f"{table_delay * PICO:6.1f} ps  slew {timing.slew * PICO:6.1f} / {table_slew * PICO:6.1f} ps")
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(bench, corner, vdd, header, netlists, library_path, folder):
    cell = description.load(bench.cell)
    pairs = energy.data_pins(cell)
    label = f"{bench.name} on {bench.cell} at {corner}"
    folder = Path(folder)
    if bench.loaded and bench.style != "tdpl":
        raise HistoryError(f"{label}: only a TDPL bench takes loaded drivers")

    if bench.style == "sabl":
        timings = sabl_timings(bench, cell, pairs, vdd, header, netlists, folder, label)
    else:
        timings = tdpl_timings(bench, cell, pairs, vdd, header, netlists, folder, label)
    if bench.style == "sabl" or bench.loaded:
        loads = energy_loads(cell)
    else:
        loads = {pin: LOAD for pin in cell.outputs}

    try:
        library = liberty.read(library_path)
    except liberty.LibertyError as error:
        raise HistoryError(str(error)) from None
    rows = compare(library, bench.cell, timings, loads, label)
    return figures_of(rows, bench.named, GROUPS[bench.style]), rows


def signoff_run(bench):
    folder, corner, vdd, netlists, header = spice.signoff_bench(
        bench.cell, {bench.driver: NETLISTS / f"{bench.driver}.spice"})
    figures, rows = run_bench(bench, corner, vdd, header, netlists, LIBRARY / f"hedgerail_{corner}.lib", folder)
    print("\n".join(report_lines(rows)))
    energy.print_figures(figures)


def own_runs(benches, netlist_folder, library_folder, runs):
    corners = spice.load_corners()
    jobs = [(bench, corner) for bench in benches for corner in corners]

    def run_at(job):
        bench, corner = job
        netlists = {cell: Path(netlist_folder) / f"{cell}.spice" for cell in (bench.cell, bench.driver)}
        return run_bench(bench, corner.name, corner.vdd, energy.own_header(corner, netlists, bench), netlists,
                         Path(library_folder) / f"hedgerail_{corner.name}.lib",
                         Path(runs) / bench.name / corner.name)

    began = time.monotonic()
    workers = min(len(os.sched_getaffinity(0)), len(jobs))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_at, jobs))
    for (bench, corner), (figures, rows) in zip(jobs, results):
        print(f"# {bench.name} at {corner.name}")
        print("\n".join(report_lines(rows)))
        energy.print_figures(figures)
    print(f"# {len(jobs)} bench and corner jobs in {time.monotonic() - began:.1f} s on {workers} workers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hedgerail.history")
    parser.add_argument("benches", nargs="+", metavar="BENCH", choices=sorted(BENCHES))
    parser.add_argument("--signoff", action="store_true")
    parser.add_argument("--netlists", default=NETLISTS)
    parser.add_argument("--libraries", default=LIBRARY)
    parser.add_argument("--runs", default=RUNS)
    arguments = parser.parse_args(argv)
    benches = [BENCHES[name] for name in arguments.benches]

    try:
        if arguments.signoff:
            if len(benches) != 1:
                raise HistoryError("--signoff runs one bench")
            signoff_run(benches[0])
        else:
            own_runs(benches, arguments.netlists, arguments.libraries, arguments.runs)
    except (HistoryError, energy.MeterError, spice.SpiceError, description.DescriptionError) as error:
        print(f"history: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
