# ============================================================================
# description.py    cell descriptions for characterisation
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import yaml

ROOT   = Path(__file__).resolve().parents[1]
EDGES  = ("rise", "fall")
PHASES = ("CHARGE_N", "EVAL", "DISCHARGE")

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|()]))")
WORDS = {"!": "not", "&": "and", "|": "or", "(": "(", ")": ")"}


class DescriptionError(Exception):
    pass


@dataclass(frozen=True)
class ArcSpec:
    pin:     str
    related: str
    edge:    str
    when:    str

    @property
    def label(self):
        return f"{self.related}-{self.pin} {self.edge}"


@dataclass(frozen=True)
class Driven:
    driver:  str
    pairs:   tuple
    related: str
    edge:    str

    @property
    def pins(self):
        return [pin for pair in self.pairs for pin in pair]

    def covers(self, arc):
        return arc.related == self.related and arc.edge == self.edge


@dataclass(frozen=True)
class History:
    driver: str
    clock:  str
    pairs:  tuple
    hold:   int

    @property
    def pins(self):
        return [pin for pair in self.pairs for pin in pair]


@dataclass(frozen=True)
class Step:
    cycle:  str
    levels: dict
    moved:  tuple


@dataclass
class Description:
    name:       str
    inputs:     list
    outputs:    dict
    walk:       list
    arcs:       list
    leakage:    list
    conditions: dict
    driven:     Driven = None
    history:    History = None

    def is_driven(self, arc):
        return self.driven is not None and self.driven.covers(arc)

    def moves(self, arc, levels):
        """Whether the arc's condition holds in these input levels."""
        condition = self.conditions[arc]
        return condition is None or condition(levels)

    def vectors(self):
        return [" ".join(f"{pin}={step.levels[pin]}" for pin in step.moved) for step in self.walk]

    def cycles(self):
        """The walk's steps by cycle, in the walk's order."""
        found = {}
        for step in self.walk:
            found.setdefault(step.cycle, []).append(step)
        return found

    def words(self):
        """The word that each cycle carries as the clock falls, true rails as ones.

        A cycle that leaves a pair without a rail carries none.
        """
        clock = self.history.clock
        pairs = self.history.pairs
        found = {}
        for name, steps in self.cycles().items():
            levels = {pin: 0 for pin in self.inputs}
            for step in steps:
                if step.moved == (clock,) and not step.levels[clock]:
                    if all(levels[pin] + levels[pin_n] == 1 for pin, pin_n in pairs):
                        found[name] = sum(levels[pin] << (len(pairs) - 1 - index)
                                          for index, (pin, _) in enumerate(pairs))
                    break
                levels = step.levels
        return found

    def families(self):
        """Cycles that move the clock and the pairs in the same order, by word."""
        pair_of = {pin: index for index, pair in enumerate(self.history.pairs) for pin in pair}
        cycles = self.cycles()
        found = {}
        for name, word in self.words().items():
            order = tuple(tuple((pair_of.get(pin, pin), step.levels[pin]) for pin in step.moved)
                          for step in cycles[name])
            found.setdefault(order, {})[word] = name
        return list(found.values())


# ----------------------------------------------------------------------------
# Boolean expressions
# ----------------------------------------------------------------------------

class Expression:
    def __init__(self, text, pins, where):
        self.text = text
        words = []
        position = 0
        text = text.rstrip()
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                raise DescriptionError(f"{where}: cannot read '{text[position:].strip()}' in '{text}'")
            name, operator = match.groups()
            if name is not None:
                if name not in pins:
                    raise DescriptionError(f"{where}: '{text}' names {name}, which is not an input")
                words.append(f"levels['{name}']")
            else:
                words.append(WORDS[operator])
            position = match.end()
        if not words:
            raise DescriptionError(f"{where}: the expression is empty")
        try:
            self.code = compile(" ".join(words), where, "eval")
        except SyntaxError:
            raise DescriptionError(f"{where}: '{text}' is not a Boolean expression") from None

    def __call__(self, levels):
        return bool(eval(self.code, {"__builtins__": {}}, {"levels": {pin: bool(value) for pin, value in levels.items()}}))


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def require(data, key, kind, where):
    if key not in data:
        raise DescriptionError(f"{where}: key {key} is missing")
    if not isinstance(data[key], kind):
        raise DescriptionError(f"{where}: key {key} has the wrong type")
    return data[key]


def parse_step(text, inputs, where):
    assignments = {}
    for word in str(text).split():
        pin, _, value = word.partition("=")
        if pin not in inputs or value not in ("0", "1"):
            raise DescriptionError(f"{where}: step '{text}' is not of the form PIN=0 or PIN=1 over inputs")
        assignments[pin] = int(value)
    if not assignments:
        raise DescriptionError(f"{where}: a step is empty")
    return assignments


def load(name, path=None):
    path = Path(path) if path else ROOT / "cells" / name / f"{name}.yaml"
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise DescriptionError(f"{path}: cannot read the description ({error.strerror})") from error
    except yaml.YAMLError as error:
        raise DescriptionError(f"{path}: not valid YAML ({error})") from error
    if not isinstance(data, dict):
        raise DescriptionError(f"{path}: not a mapping of keys")

    where = str(path)
    inputs = [str(pin) for pin in require(data, "inputs", list, where)]
    outputs = {str(pin): Expression(str(text), inputs, f"{where}: output {pin}")
               for pin, text in require(data, "outputs", dict, where).items()}

    walk = []
    levels = {pin: 0 for pin in inputs}
    for cycle, steps in require(data, "walk", dict, where).items():
        for text in steps:
            assignments = parse_step(text, inputs, f"{where}: cycle {cycle}")
            moved = tuple(pin for pin in inputs if pin in assignments and assignments[pin] != levels[pin])
            if not moved:
                raise DescriptionError(f"{where}: cycle {cycle}, step '{text}' changes no input")
            levels = dict(levels, **assignments)
            walk.append(Step(str(cycle), levels, moved))

    arcs = []
    conditions = {}
    for entry in require(data, "arcs", list, where):
        arc = ArcSpec(str(entry.get("pin")), str(entry.get("related")), str(entry.get("edge")), str(entry.get("when", "")))
        if arc.pin not in outputs or arc.related not in inputs or arc.edge not in EDGES:
            raise DescriptionError(f"{where}: arc {arc.label} names an unknown pin or edge")
        conditions[arc] = Expression(arc.when, inputs, f"{where}: arc {arc.label}") if arc.when else None
        arcs.append(arc)

    leakage = [str(text) for text in require(data, "leakage", list, where)]
    for text in leakage:
        Expression(text, inputs, f"{where}: leakage state")

    if "driven" in data and "history" in data:
        raise DescriptionError(f"{where}: a cell takes a driven or a history entry, not both")
    driven = load_driven(data["driven"], inputs, arcs, f"{where}: driven") if "driven" in data else None
    history = load_history(data["history"], inputs, walk, f"{where}: history") if "history" in data else None

    described = Description(name, inputs, outputs, walk, arcs, leakage, conditions, driven, history)
    if history:
        words = 2 ** len(history.pairs)
        families = described.families()
        if not families:
            raise DescriptionError(f"{where}: history: no cycle of the walk carries a rail of every pair "
                                   f"as {history.clock} falls")
        for family in families:
            if len(family) != words:
                raise DescriptionError(f"{where}: history: the cycles in the order of "
                                       f"{next(iter(family.values()))} carry {len(family)} of the {words} words")
    return described


def load_pairs(data, inputs, where):
    """Input pairs of a driven or history entry, each of two inputs."""
    pairs = []
    for pair in require(data, "pairs", list, where):
        if not isinstance(pair, list) or len(pair) != 2 or any(str(pin) not in inputs for pin in pair):
            raise DescriptionError(f"{where}: pair {pair} is not two inputs")
        pairs.append(tuple(str(pin) for pin in pair))
    return tuple(pairs)


def load_driven(data, inputs, arcs, where):
    """Arcs run on the phase protocol, each input pair from a driving gate."""
    if not isinstance(data, dict):
        raise DescriptionError(f"{where}: not a mapping of keys")
    driver = require(data, "driver", str, where)
    related = require(data, "related", str, where)
    edge = require(data, "edge", str, where)
    if any(phase not in inputs for phase in PHASES):
        raise DescriptionError(f"{where}: the cell lacks a phase input of {', '.join(PHASES)}")
    if related != "DISCHARGE" or edge != "fall":
        raise DescriptionError(f"{where}: the related edge must be DISCHARGE falling, not {related} {edge}")

    pairs = load_pairs(data, inputs, where)

    driven = Driven(driver, pairs, related, edge)
    if len(set(driven.pins)) != len(driven.pins):
        raise DescriptionError(f"{where}: an input stands in two pairs")
    left = [pin for pin in inputs if pin not in driven.pins and pin not in PHASES]
    if left:
        raise DescriptionError(f"{where}: input {left[0]} is neither a phase nor in a pair")
    if not any(driven.covers(arc) for arc in arcs):
        raise DescriptionError(f"{where}: no arc has {related} {edge} as its edge")
    return driven


def load_history(data, inputs, walk, where):
    """A clock whose fall ends each cycle, the driving gate of each input pair and a hold."""
    if not isinstance(data, dict):
        raise DescriptionError(f"{where}: not a mapping of keys")
    driver = require(data, "driver", str, where)
    clock = require(data, "clock", str, where)
    if clock not in inputs:
        raise DescriptionError(f"{where}: clock {clock} is not an input")

    pairs = load_pairs(data, inputs, where)
    hold = require(data, "hold", int, where)
    if isinstance(hold, bool) or hold < 4:
        raise DescriptionError(f"{where}: hold {hold} is not a count of four cycles or more")

    history = History(driver, clock, pairs, hold)
    if len(set(history.pins)) != len(history.pins) or clock in history.pins:
        raise DescriptionError(f"{where}: an input stands in two pairs or is also the clock")
    left = [pin for pin in inputs if pin not in history.pins and pin != clock]
    if left:
        raise DescriptionError(f"{where}: input {left[0]} is neither the clock nor in a pair")

    # History walks string the cycles in any order, so each must end with every input low.
    ends = {}
    for step in walk:
        ends[step.cycle] = step.levels
    for cycle, levels in ends.items():
        high = [pin for pin in inputs if levels[pin]]
        if high:
            raise DescriptionError(f"{where}: cycle {cycle} ends with {high[0]} high, so its cycles cannot "
                                   f"follow one another in any order")
    return history


def state_of(text, inputs):
    """Input levels of a leakage state written as a product of every input."""
    levels = {}
    for literal in text.split("&"):
        literal = literal.strip()
        pin = literal.lstrip("!").strip()
        if pin not in inputs:
            raise DescriptionError(f"leakage state '{text}' is not a product of inputs")
        levels[pin] = 0 if literal.startswith("!") else 1
    if set(levels) != set(inputs):
        raise DescriptionError(f"leakage state '{text}' does not name every input")
    return levels
