"""regora annotate DESIGN: write a design point's sizes into the xschem drawing of the delay cell.

xschem/dcell.sch draws the cell with the kit's sg13_lv_nmos and sg13_lv_pmos symbols. Each
instance gets w (total width), l, ng (the design's nf) and m=1 from its device group:
pair -> MN1, MN2; load -> MP1, MP2; diode -> MP3, MP4; tail -> MN0; the pair's end dummies -> MD1,
MD2 (see dummies()). Sizes are written in um,
rounded to the kit's 0.005 um grid, as `w=2u l=0.13u ng=2 m=1`.

Every check runs before anything is written; the drawing is written to a temporary name and
renamed (design.write_atomic). The same design point gives the same bytes.
"""
from __future__ import annotations

import os
import re

from regora import design

CELL = "dcell"
SYMBOL = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym"}

# An xschem instance record: C {symbol} x y rot flip {attributes}; the attributes may span
# lines and hold braces escaped with a backslash.
_INSTANCE = re.compile(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{", re.M)
_VALUE = r'(?:"(?:[^"\\]|\\.)*"|[^\s"]\S*)'


def _um(x: float) -> str:
    """A size in um on the kit's grid, as xschem writes it: 2 -> '2u', 0.15 -> '0.15u'."""
    steps = round(x / design.GRID_UM)
    text = f"{steps * design.GRID_UM:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def _attr_end(text: str, start: int) -> int:
    """Index of the brace that closes the attribute block opened just before start."""
    i = start
    while i < len(text):
        c = text[i]
        if c == "\\":
            i += 2
            continue
        if c == "}":
            return i
        i += 1
    return -1


def _get(attrs: str, key: str):
    m = re.search(rf"(?:^|(?<=\s)){re.escape(key)}=({_VALUE})", attrs)
    return m.group(1) if m else None


def _set(attrs: str, key: str, value: str) -> str:
    pattern = re.compile(rf"(?:^|(?<=\s)){re.escape(key)}={_VALUE}")
    if pattern.search(attrs):
        return pattern.sub(lambda _m: f"{key}={value}", attrs, count=1)
    return f"{attrs.rstrip()} {key}={value}"


def _instances(text: str, sch: str) -> dict:
    """Instance name -> (symbol, start, end) of its attribute text."""
    found = {}
    for m in _INSTANCE.finditer(text):
        end = _attr_end(text, m.end())
        if end < 0:
            raise design.DesignError(f"{sch}: file: instance record at offset {m.start()} "
                                     f"has no closing brace")
        name = _get(text[m.end():end], "name")
        if name is not None:
            found[name] = (m.group(1), m.end(), end)
    return found


def dummies(d: design.Design) -> dict:
    """The pair's end dummies as the layout draws them: instance -> (kind, group, w, l, ng).

    Each pair device has a dummy gate at both row ends with gate, drain and source on tail and
    its bulk on VSS, which the kit's KLayout LVS keeps as a device. With an odd finger count one
    end is a drain, and that dummy sits on the output instead; the drawing has no instance for
    it, so such a design does not match in that LVS."""
    pair = d.groups["pair"]
    ends = 2 if pair.nf % 2 == 0 else 1
    return {name: ("nmos", "pair", ends * pair.wf, pair.dummy_l, ends) for name in ("MD1", "MD2")}


def sizes(d: design.Design) -> dict:
    """Instance name -> {w, l, ng, m} as written into the drawing."""
    out = {name: {"w": _um(dev.w), "l": _um(dev.l), "ng": str(dev.nf), "m": "1"}
           for name, _kind, _group, dev in d.devices()}
    for name, (_kind, _group, w, l, ng) in dummies(d).items():
        out[name] = {"w": _um(w), "l": _um(l), "ng": str(ng), "m": "1"}
    return out


def annotate(d: design.Design, xschem_dir: str) -> list[str]:
    """Write d's sizes into xschem_dir/dcell.sch; return the paths written."""
    sch = os.path.join(xschem_dir, f"{CELL}.sch")
    if not d.has_diode:
        raise design.DesignError(
            f"{d.path}: dcell.diode: missing; {sch} draws the diode loads MP3 and MP4, "
            f"so the design point must size them")
    if not os.path.isfile(sch):
        raise design.DesignError(f"{sch}: file: no such schematic")
    with open(sch, newline="") as fh:
        text = fh.read()
    found = _instances(text, sch)
    new_attrs = {}
    drawn = [(name, kind, group) for name, kind, group, _dev in d.devices()]
    drawn += [(name, kind, group) for name, (kind, group, *_size) in dummies(d).items()]
    for name, kind, group in drawn:
        if name not in found:
            raise design.DesignError(f"{sch}: {name}: instance not in the drawing "
                                     f"(device group dcell.{group})")
        symbol, start, end = found[name]
        if symbol != SYMBOL[kind]:
            raise design.DesignError(f"{sch}: {name}: drawn with {symbol}, "
                                     f"expected {SYMBOL[kind]}")
        attrs = text[start:end]
        for key, value in sizes(d)[name].items():
            attrs = _set(attrs, key, value)
        new_attrs[start] = (end, attrs)
    out = []
    pos = 0
    for start in sorted(new_attrs):
        end, attrs = new_attrs[start]
        out.append(text[pos:start])
        out.append(attrs)
        pos = end
    out.append(text[pos:])
    design.write_atomic(sch, "".join(out))
    return [sch]
