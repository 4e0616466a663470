# ============================================================================
# balance.py    coupling balance of the sense nodes in extracted cells
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from hedgerail import template as slice_template

REPOSITORY = Path(__file__).resolve().parents[1]
PENDING    = REPOSITORY / "signoff" / "pending"
ROW_PREFIX = "check:balance:"

ZERO  = Decimal(0)
FEMTO = Decimal("1e15")

SCALES = {
    "T":   Decimal("1e12"),
    "G":   Decimal("1e9"),
    "MEG": Decimal("1e6"),
    "K":   Decimal("1e3"),
    "M":   Decimal("1e-3"),
    "U":   Decimal("1e-6"),
    "N":   Decimal("1e-9"),
    "P":   Decimal("1e-12"),
    "F":   Decimal("1e-15"),
    "A":   Decimal("1e-18"),
}

VALUE = re.compile(r"(\d+\.?\d*|\.\d+)(E[+-]?\d+)?(MEG|[TGKMUNPFA])?F?")


class BalanceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Template values
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    pairs:  tuple
    mirror: dict
    limit:  Decimal
    own:    dict = None

    def image(self, net):
        return self.mirror.get(net, net)

    def for_cell(self, cell):
        """The rule with the nets that a cell's function maps to themselves."""
        function = cell.split("_")[2] if cell.count("_") >= 3 else ""
        kept = set((self.own or {}).get(function, ()))
        if not kept:
            return self
        mirror = {net: image for net, image in self.mirror.items() if net not in kept and image not in kept}
        return Rule(self.pairs, mirror, self.limit, self.own)


def name_pairs(template, key):
    value = slice_template.require(template, key)

    valid = (isinstance(value, list) and len(value) > 0
             and all(isinstance(pair, list) and len(pair) == 2
                     and all(isinstance(name, str) and name.strip() for name in pair)
                     for pair in value))
    if not valid:
        raise slice_template.TemplateError(
            f"{getattr(template, 'path', 'slice template')}: key {key} is not a list of net name pairs")
    return [(first.strip().upper(), second.strip().upper()) for first, second in value]


def read_rule(template):
    source  = getattr(template, "path", "slice template")
    pairs   = name_pairs(template, "sense_nodes.pairs")
    mirrors = name_pairs(template, "sense_nodes.mirrors")
    limit   = slice_template.require_number(template, "sense_nodes.balance_ff")

    mirror = {}
    for first, second in pairs + mirrors:
        for net, image in ((first, second), (second, first)):
            if net in mirror or net == image:
                raise slice_template.TemplateError(f"{source}: sense_nodes gives net {net} two mirror images")
            mirror[net] = image

    if limit <= 0:
        raise slice_template.TemplateError(f"{source}: key sense_nodes.balance_ff is not above zero")

    own = slice_template.require(template, "sense_nodes.own_images")
    if not isinstance(own, dict) or not all(isinstance(nets, list) and all(isinstance(net, str) for net in nets)
                                            for nets in own.values()):
        raise slice_template.TemplateError(f"{source}: key sense_nodes.own_images is not a list of nets per function")
    own = {function: [net.upper() for net in nets] for function, nets in own.items()}
    return Rule(tuple(pairs), mirror, Decimal(str(limit)), own)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass
class Netlist:
    nets:      set
    couplings: dict


def logical_lines(text, path):
    lines = []

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BalanceError(f"{path} line {number}: continuation line with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def farads(text):
    match = VALUE.fullmatch(text.upper())
    if match is None:
        return None

    mantissa, exponent, scale = match.groups()
    return Decimal(mantissa + (exponent or "")) * SCALES.get(scale, Decimal(1))


def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BalanceError(f"cannot read netlist {path} ({error.strerror})") from error

    nets      = set()
    couplings = {}
    current   = None
    found     = False

    for number, line in logical_lines(text, path):
        where   = f"{path} line {number}"
        words   = line.split()
        keyword = words[0].upper()
        inside  = current is not None and current.upper() == cell.upper()

        if keyword == ".SUBCKT":
            if len(words) < 2:
                raise BalanceError(f"{where}: .subckt without a name")
            if current is not None:
                raise BalanceError(f"{where}: .subckt {words[1]} inside .subckt {current}")
            current = words[1]
            if current.upper() == cell.upper():
                if found:
                    raise BalanceError(f"{path}: .subckt {cell} given twice")
                found = True
                nets.update(word.upper() for word in words[2:] if "=" not in word)

        elif keyword == ".ENDS":
            if current is None:
                raise BalanceError(f"{where}: .ends with no .subckt open")
            current = None

        # Magic closes a top-level deck with .end, and SPICE reads nothing after it.
        elif keyword == ".END":
            break

        elif keyword.startswith("X"):
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            if not terminals:
                raise BalanceError(f"{where}: device {words[0]} has no terminals")
            if inside:
                nets.update(word.upper() for word in terminals)

        elif keyword.startswith("C"):
            if len(words) != 4:
                raise BalanceError(f"{where}: capacitor {words[0]} is not written as name, two nets and a value")
            value = farads(words[3])
            if value is None:
                raise BalanceError(f"{where}: capacitor {words[0]} has a garbled value {words[3]!r}")
            if inside:
                ends = frozenset(word.upper() for word in words[1:3])
                nets.update(ends)
                couplings[ends] = couplings.get(ends, ZERO) + value * FEMTO

        else:
            raise BalanceError(f"{where}: line not understood: {line[:60]}")

    if current is not None:
        raise BalanceError(f"{path}: .subckt {current} has no .ends")
    if not found:
        raise BalanceError(f"{path}: no .subckt {cell}")
    return Netlist(nets, couplings)


# ----------------------------------------------------------------------------
# Balance
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Finding:
    cell:       str
    difference: Decimal
    node:       str
    image:      str
    first:      str
    second:     str
    own:        Decimal
    other:      Decimal
    limit:      Decimal

    @property
    def over(self):
        return self.difference > self.limit

    def line(self):
        terms = [(self.own, f"{self.first}-{self.node}"), (self.other, f"{self.second}-{self.image}")]
        (high, high_name), (low, low_name) = sorted(terms, key=lambda term: term[0], reverse=True)
        verdict = "over" if self.over else "within"

        return (f"{self.cell}  {self.difference:.3f} fF  {high_name} {high:.3f} / {low_name} {low:.3f}"
                f"  {verdict} {self.limit:.2f}")


def coupling(netlist, first, second):
    return netlist.couplings.get(frozenset((first, second)), ZERO)


def worst(netlist, rule, cell):
    rule    = rule.for_cell(cell)
    missing = sorted({net for pair in rule.pairs for net in pair} - netlist.nets)
    if missing:
        raise BalanceError(f"{cell}: netlist has no net {', '.join(missing)}")

    # The images of all nets are checked as nodes too, so that a net whose
    # image is absent from the netlist meets a coupling of zero.
    nodes  = netlist.nets | {rule.image(net) for net in netlist.nets}
    result = None

    for node in sorted(nodes):
        image = rule.image(node)
        for first, second in rule.pairs:
            if node in (first, second):
                continue

            own        = coupling(netlist, node, first)
            other      = coupling(netlist, image, second)
            difference = abs(own - other)

            if result is None or difference > result.difference:
                result = Finding(cell, difference, node, image, first, second, own, other, rule.limit)
    return result


def check(path, rule, cell=None):
    cell = cell or Path(path).stem
    return worst(read_netlist(path, cell), rule, cell)


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

def read_pending(path, prefix=ROW_PREFIX):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BalanceError(f"cannot read pending file {path} ({error.strerror})") from error

    cells = set()
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split(None, 1)
        if not words or words[0].startswith("#") or not words[0].startswith(prefix):
            continue
        if len(words) < 2 or words[1].startswith("#"):
            raise BalanceError(f"{path} line {number}: row {words[0]} gives no reason")
        cells.add(words[0][len(prefix):])
    return cells


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def verdicts(paths, rule, accepted):
    """Report line of each netlist and the exit status of the run."""
    lines  = []
    status = 0
    cells  = [Path(path).stem for path in paths]

    for path, cell in zip(paths, cells):
        if cells.count(cell) > 1:
            lines.append(f"ERROR {cell}: named more than once")
            status = 2
            continue

        try:
            finding = check(path, rule, cell)
        except BalanceError as error:
            lines.append(f"ERROR {error}")
            status = 2
            continue

        line = finding.line()
        if finding.over and cell in accepted:
            line += f"  pending {ROW_PREFIX}{cell}"
        elif finding.over:
            status = max(status, 1)
        elif cell in accepted:
            line += f"  stale pending row {ROW_PREFIX}{cell}"
            status = max(status, 1)
        lines.append(line)

    return lines, status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hedgerail.balance",
                                     description="coupling balance of the sense nodes in extracted cells")
    parser.add_argument("netlists", nargs="+", type=Path, metavar="NETLIST")
    parser.add_argument("--pending",  type=Path, default=PENDING)
    parser.add_argument("--template", type=Path, default=None)
    options = parser.parse_args(argv)

    try:
        rule     = read_rule(slice_template.load(options.template))
        accepted = read_pending(options.pending)
    except (slice_template.TemplateError, BalanceError) as error:
        print(f"ERROR {error}")
        return 2

    lines, status = verdicts(options.netlists, rule, accepted)
    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
