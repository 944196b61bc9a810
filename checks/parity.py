"""Loop sign of a differential ring, from its SPICE netlist."""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
INPUTS = ("inp", "inn")
OUTPUTS = ("outp", "outn")
PASSIVES = "rcl"
# cards that can't change which node is wired to which
INERT_CARDS = {".param", ".option", ".options", ".temp", ".model", ".func", ".csparam"}


class InputError(Exception):
    """A netlist that can't be read as a ring: str() is the one line shown."""


class CellError(Exception):
    """A cell whose input pair does not drive its output pair."""


@dataclass
class Element:
    line: int
    name: str
    fields: list


@dataclass
class Subckt:
    name: str
    pins: list
    line: int
    elements: list = field(default_factory=list)


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str


@dataclass
class Instance:
    name: str
    cell: str
    nets: dict
    sign: int | None = None
    pair: str = ""


@dataclass
class Report:
    top: str
    cells: list
    links: list = field(default_factory=list)
    loops: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    product: int | None = None

    @property
    def passed(self):
        return not self.problems and self.product == -1


# reading

def strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = text.split(";", 1)[0]
    return re.split(r"\s\$", text, maxsplit=1)[0]


def logical_lines(path):
    try:
        with open(path, encoding="utf-8") as f:
            raw = f.read().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"{path}: can't be read ({e})")
    lines = []
    for number, text in enumerate(raw, 1):
        text = strip_comment(text).strip()
        if not text:
            continue
        if text.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{number}: continuation line with no line before it")
            lines[-1][1] += " " + text[1:]
            continue
        lines.append([number, text])
    return lines


def split_words(path, number, text):
    if text.count("{") != text.count("}") or text.count("'") % 2:
        raise InputError(f"{path}:{number}: unbalanced braces or quotes in '{text}'")
    # expressions and "w = 4u" become one word each
    text = re.sub(r"\{[^}]*\}|'[^']*'", lambda m: re.sub(r"\s+", "", m.group()), text)
    text = re.sub(r"\s*=\s*", "=", text)
    return text.lower().split()


def positional(path, number, words):
    """The words ahead of the parameters (name=value, params:)."""
    out = []
    for i, word in enumerate(words):
        if "=" in word or word == "params:":
            stray = [w for w in words[i:] if "=" not in w and w != "params:"]
            if stray:
                raise InputError(f"{path}:{number}: '{stray[0]}' after the parameters")
            break
        out.append(word)
    return out


def read_netlist(path):
    """Every .subckt of a SPICE file, by lower-case name."""
    subckts = {}
    current = None
    in_control = False
    for number, text in logical_lines(path):
        words = split_words(path, number, text)
        head = words[0]

        if in_control:
            in_control = head != ".endc"
            continue
        if head == ".control":
            in_control = True
            continue

        if head == ".subckt":
            if current:
                raise InputError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            names = positional(path, number, words)
            if len(names) < 2:
                raise InputError(f"{path}:{number}: .subckt with no name")
            if names[1] in subckts:
                raise InputError(f"{path}:{number}: second .subckt {names[1]}")
            pins = names[2:]
            if len(set(pins)) != len(pins):
                raise InputError(f"{path}:{number}: .subckt {names[1]} names a pin twice")
            current = Subckt(names[1], pins, number)
            continue
        if head == ".ends":
            if current is None:
                raise InputError(f"{path}:{number}: .ends with no .subckt open")
            if len(words) > 1 and words[1] != current.name:
                raise InputError(f"{path}:{number}: .ends {words[1]} closes .subckt {current.name}")
            subckts[current.name] = current
            current = None
            continue
        if head == ".end":
            break
        if head.startswith("."):
            if head in INERT_CARDS:
                continue
            raise InputError(f"{path}:{number}: card {head} is not read by this check")

        if not head[0].isalpha():
            raise InputError(f"{path}:{number}: unparsed line '{text}'")
        if current is None:
            raise InputError(f"{path}:{number}: element {head} outside any .subckt")
        names = positional(path, number, words)
        if len(names) < 3:
            raise InputError(f"{path}:{number}: element {head} has too few fields")
        if any(e.name == head for e in current.elements):
            raise InputError(f"{path}:{number}: second element {head} in .subckt {current.name}")
        current.elements.append(Element(number, head, names[1:]))

    if in_control:
        raise InputError(f"{path}: .control with no .endc")
    if current:
        raise InputError(f"{path}: .subckt {current.name} (line {current.line}) has no .ends")
    if not subckts:
        raise InputError(f"{path}: no .subckt")
    return subckts


def pick_top(subckts, name, path):
    if name:
        if name.lower() not in subckts:
            raise InputError(f"{path}: no .subckt {name.lower()}")
        return subckts[name.lower()]
    called = {e.fields[-1] for s in subckts.values() for e in s.elements if e.name[0] == "x"}
    tops = [s.name for s in subckts.values() if s.name not in called]
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top subcircuits ({', '.join(tops) or 'none'}),"
                         " name one with --top")
    return subckts[tops[0]]


# cells

def transistors(cell, subckts, path):
    found = []
    for e in cell.elements:
        where = f"{path}:{e.line}: {e.name} in {cell.name}"
        if e.name[0] == "m":
            if len(e.fields) < 5:
                raise InputError(f"{where} needs drain, gate, source, bulk and a model")
            found.append(Transistor(e.name, *e.fields[:3]))
        elif e.name[0] == "x":
            model = e.fields[-1]
            if model in KIT_MOS:
                if len(e.fields) != 5:
                    raise InputError(f"{where} is a {model} with {len(e.fields) - 1} nodes,"
                                     " not 4 (d g s b)")
                found.append(Transistor(e.name, *e.fields[:3]))
            elif model in subckts:
                raise InputError(f"{where} is an instance of {model}, and only transistors"
                                 " are read inside a cell")
            else:
                raise InputError(f"{where} calls {model}, which is neither a .subckt here"
                                 " nor a kit transistor")
        elif e.name[0] not in PASSIVES:
            raise InputError(f"{where} is neither a transistor nor R, C or L")
    return found


def cell_sign(cell, subckts, path):
    """(+1 when outp - outn follows inp - inn, -1 when it is inverted; the pair as text)."""
    devices = transistors(cell, subckts, path)
    drives = {}
    for pin in INPUTS:
        # a follower would carry the input to an output without inverting it
        for d in devices:
            if d.gate == pin and d.source in OUTPUTS:
                raise CellError(f"cell {cell.name}: {pin} is on the gate of {d.name}, whose"
                                f" source is on {d.source}, and only common-source stages"
                                " are read")
        drains = sorted({d.drain for d in devices if d.gate == pin and d.drain in OUTPUTS})
        if not drains:
            raise CellError(f"cell {cell.name}: {pin} drives neither outp nor outn")
        if len(drains) > 1:
            raise CellError(f"cell {cell.name}: {pin} drives both outp and outn")
        drives[pin] = drains[0]
    if drives["inp"] == drives["inn"]:
        raise CellError(f"cell {cell.name}: inp and inn both drive {drives['inp']}")
    pair = f"inp->{drives['inp']} inn->{drives['inn']}"
    return (1 if drives["inp"] == "outn" else -1), pair


def instances(top, subckts, path):
    """The ring cells of top: instances of a .subckt with pins inp, inn, outp and outn."""
    cells = []
    for e in top.elements:
        if e.name[0] in PASSIVES + "m":
            continue
        if e.name[0] != "x":
            raise InputError(f"{path}:{e.line}: {e.name} in {top.name} is neither an instance,"
                             " a transistor nor R, C or L")
        model = e.fields[-1]
        if model in KIT_MOS:
            continue
        if model not in subckts:
            raise InputError(f"{path}:{e.line}: {e.name} calls {model}, which is neither a"
                             " .subckt here nor a kit transistor")
        pins = subckts[model].pins
        nodes = e.fields[:-1]
        if len(nodes) != len(pins):
            raise InputError(f"{path}:{e.line}: {e.name} has {len(nodes)} nodes and {model}"
                             f" has {len(pins)} pins")
        if all(p in pins for p in INPUTS + OUTPUTS):
            cells.append(Instance(e.name, model, dict(zip(pins, nodes))))
    if not cells:
        raise InputError(f"{path}: {top.name} holds no cell (an instance of a .subckt with"
                         " pins inp, inn, outp and outn)")
    return cells


# links and loops

def listed(pins):
    return " and ".join(f"{c.name} {p}" for c, p in pins)


def wiring(cells):
    """(next cell and link sign by cell name, problems)."""
    problems = []
    for c in cells:
        for a, b in (INPUTS, OUTPUTS):
            if c.nets[a] == c.nets[b]:
                problems.append(f"{c.name} {a} and {b} are both on net {c.nets[a]}")

    drivers, readers = defaultdict(list), defaultdict(list)
    for c in cells:
        for pin in OUTPUTS:
            drivers[c.nets[pin]].append((c, pin))
        for pin in INPUTS:
            readers[c.nets[pin]].append((c, pin))
    for net, found in drivers.items():
        if len(found) > 1:
            problems.append(f"net {net} is driven by {listed(found)}")

    for c in cells:
        for pin in OUTPUTS:
            found = readers.get(c.nets[pin], [])
            if not found:
                problems.append(f"{c.name} {pin} (net {c.nets[pin]}) feeds no cell")
            elif len(found) > 1:
                problems.append(f"{c.name} {pin} (net {c.nets[pin]}) feeds {listed(found)}")

    links = {}
    for c in cells:
        sources = {}
        for pin in INPUTS:
            found = drivers.get(c.nets[pin], [])
            if not found:
                problems.append(f"{c.name} {pin} (net {c.nets[pin]}) is driven by no cell")
            elif len(found) == 1:
                sources[pin] = found[0]
        if len(sources) < 2:
            continue
        (from_p, pin_p), (from_n, pin_n) = sources["inp"], sources["inn"]
        if from_p is not from_n:
            problems.append(f"{c.name} inp comes from {from_p.name} and inn from {from_n.name}")
        elif pin_p != pin_n:
            links[from_p.name] = (c, 1 if pin_p == "outp" else -1)
    return links, problems


def loops(cells, links):
    """The cells in loops, each in the order the nets take, starting from file order."""
    out, seen = [], set()
    for start in cells:
        loop, c = [], start
        while c.name not in seen:
            seen.add(c.name)
            loop.append(c)
            c = links[c.name][0]
        if loop:
            out.append(loop)
    return out


def check(path, top_name=None):
    subckts = read_netlist(path)
    top = pick_top(subckts, top_name, path)
    cells = instances(top, subckts, path)
    report = Report(top.name, cells)

    signs = {}
    for c in cells:
        if c.cell not in signs:
            try:
                signs[c.cell] = cell_sign(subckts[c.cell], subckts, path)
            except CellError as e:
                signs[c.cell] = (None, "")
                report.problems.append(str(e))
        c.sign, c.pair = signs[c.cell]

    links, problems = wiring(cells)
    report.problems += problems
    if report.problems:
        return report

    report.loops = loops(cells, links)
    if len(report.loops) > 1:
        shown = " | ".join(" ".join(c.name for c in loop) for loop in report.loops)
        report.problems.append(f"the cells form {len(report.loops)} loops ({shown}), not one")
        return report
    loop = report.loops[0]
    report.links = [(c.name, links[c.name][0].name, links[c.name][1]) for c in loop]
    report.product = 1
    for c in loop:
        report.product *= c.sign * links[c.name][1]
    return report


# command line

def sign_text(sign):
    return "?" if sign is None else f"{sign:+d}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m checks.parity", description=__doc__.splitlines()[0],
        epilog="exit 0: the loop sign is -1 (the ring oscillates); 1: it is +1 (the ring"
               " latches) or the cells don't form one loop; 2: the netlist can't be read")
    parser.add_argument("netlist")
    parser.add_argument("--top", help="the ring's .subckt (default: the one no other calls)")
    args = parser.parse_args(argv)
    try:
        report = check(args.netlist, args.top)
    except InputError as e:
        print(f"parity: FAIL  {e}", file=sys.stderr)
        return 2
    where = f"{report.top} in {args.netlist}"

    width = max([len("cell")] + [len(c.name) for c in report.cells]) + 2
    print(f"{'cell':{width}}{'subcircuit':12}{'sign':>4}  pair")
    for c in report.cells:
        print(f"{c.name:{width}}{c.cell:12}{sign_text(c.sign):>4}  {c.pair}")
    if report.links:
        labels = [f"{source} -> {target}" for source, target, _sign in report.links]
        width = max(len(label) for label in labels) + 2
        print()
        print(f"{'link':{width}}{'wiring':10}{'sign':>4}")
        for label, (_source, _target, sign) in zip(labels, report.links):
            print(f"{label:{width}}{'straight' if sign > 0 else 'crossed':10}{sign:>+4d}")
        crossed = sum(1 for link in report.links if link[2] < 0)
        inverting = sum(1 for c in report.cells if c.sign < 0)
        print()
        print(f"loop of {len(report.cells)} cells ({inverting} inverting),"
              f" {crossed} crossed link{'s' * (crossed != 1)}: product {report.product:+d}")

    for problem in report.problems:
        print(f"problem: {problem}")
    if report.problems:
        count = len(report.problems)
        print(f"parity: FAIL  {where}: no loop sign, {count} problem{'s' * (count > 1)}")
        return 1
    if report.product > 0:
        print(f"parity: FAIL  {where}: loop sign +1, so the ring latches")
        return 1
    print(f"parity: PASS  {where}: loop sign -1, so the ring has no stable state")
    return 0


if __name__ == "__main__":
    sys.exit(main())
