"""regora annotate DESIGN: write a design point's sizes into the xschem drawings.

xschem/dcell.sch gets the delay cell's groups (pair -> MN1, MN2; load -> MP1, MP2; tail -> MN0; the
pair's end dummies -> MD1, MD2, see dummies()). When the design point has a ctrl section,
xschem/ctrl.sch gets every control-path group (design.CTRL_GROUPS). MOS instances take w, l, ng and
m=1 in um (`w=2u l=0.13u ng=2 m=1`); rppd and cap_cmim take w and l in metres, as their kit
subcircuits expect (`w=0.5e-6 l=130.0e-6 b=0 m=1`). Every size is rounded to the kit's 0.005 um grid.

Both drawings are read and checked before either is written, and each is written to a temporary
name and renamed (design.write_atomic). The same design point gives the same bytes.
"""
from __future__ import annotations

import os
import re

from regora import design

CELL = "dcell"
CTRL = "ctrl"
SYMBOL = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
          "rppd": "sg13g2_pr/rppd.sym", "cmim": "sg13g2_pr/cap_cmim.sym"}

# An xschem instance record: C {symbol} x y rot flip {attributes}; the attributes may span
# lines and hold braces escaped with a backslash.
_INSTANCE = re.compile(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{", re.M)
_VALUE = r'(?:"(?:[^"\\]|\\.)*"|[^\s"]\S*)'


def _um(x: float) -> str:
    """A size in um on the kit's grid, as xschem writes it: 2 -> '2u', 0.15 -> '0.15u'."""
    steps = round(x / design.GRID_UM)
    text = f"{steps * design.GRID_UM:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def _metres(x: float) -> str:
    """A size in um on the kit's grid, written in metres for rppd and cap_cmim: 130 -> '130.0e-6'."""
    steps = round(x / design.GRID_UM)
    text = f"{steps * design.GRID_UM:.3f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return f"{text}e-6"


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
        if name is None:
            continue
        if name in found:
            raise design.DesignError(f"{sch}: {name}: drawn twice")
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
    """Instance name -> {w, l, ng, m} as written into the delay cell's drawing."""
    out = {name: {"w": _um(dev.w), "l": _um(dev.l), "ng": str(dev.nf), "m": "1"}
           for name, _kind, _group, dev in d.devices()}
    for name, (_kind, _group, w, l, ng) in dummies(d).items():
        out[name] = {"w": _um(w), "l": _um(l), "ng": str(ng), "m": "1"}
    return out


def ctrl_sizes(d: design.Design) -> dict:
    """Instance name -> attributes as written into the control path's drawing ({} without one)."""
    out = {}
    for name, kind, _group, size in d.ctrl_devices():
        if kind == "rppd":
            out[name] = {"w": _metres(size.w), "l": _metres(size.l), "b": "0", "m": "1"}
        elif kind == "cmim":
            out[name] = {"w": _metres(size.w), "l": _metres(size.l), "m": "1"}
        else:
            out[name] = {"w": _um(size.w), "l": _um(size.l), "ng": str(size.nf), "m": "1"}
    return out


def _annotated(sch: str, drawn, values: dict) -> str:
    """The text of sch with values written into each drawn (instance, kind, field) record."""
    if not os.path.isfile(sch):
        raise design.DesignError(f"{sch}: file: no such schematic")
    with open(sch, newline="") as fh:
        text = fh.read()
    found = _instances(text, sch)
    new_attrs = {}
    for name, kind, field in drawn:
        if name not in found:
            raise design.DesignError(f"{sch}: {name}: instance not in the drawing "
                                     f"(device group {field})")
        symbol, start, end = found[name]
        if symbol != SYMBOL[kind]:
            raise design.DesignError(f"{sch}: {name}: drawn with {symbol}, "
                                     f"expected {SYMBOL[kind]}")
        attrs = text[start:end]
        for key, value in values[name].items():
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
    return "".join(out)


def annotate(d: design.Design, xschem_dir: str) -> list[str]:
    """Write d's sizes into the drawings under xschem_dir; return the paths written."""
    sch = os.path.join(xschem_dir, f"{CELL}.sch")
    if d.has_diode:
        raise design.DesignError(
            f"{d.path}: dcell.diode: {sch} has no diode loads (MP3, MP4), "
            f"so the design point must not size them")
    drawn = [(name, kind, f"dcell.{group}") for name, kind, group, _dev in d.devices()]
    drawn += [(name, kind, f"dcell.{group}") for name, (kind, group, *_size) in dummies(d).items()]
    texts = [(sch, _annotated(sch, drawn, sizes(d)))]

    # control path, only when the design point has one
    if d.has_ctrl:
        ctrl_sch = os.path.join(xschem_dir, f"{CTRL}.sch")
        drawn = [(name, kind, f"ctrl.{group}") for name, kind, group, _size in d.ctrl_devices()]
        texts.append((ctrl_sch, _annotated(ctrl_sch, drawn, ctrl_sizes(d))))

    for path, text in texts:
        design.write_atomic(path, text)
    return [path for path, _text in texts]
