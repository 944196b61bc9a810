"""Every constant of layout/primitives/tech.py, and the design point's dummies.l_max, drawn at
exactly its value in the built GDS.

    python checks/geometry.py [--tech TECH.py] [--design DESIGN.yaml] GDS [GDS ...]

For each constant we measure, in every GDS given, the least distance of the shape pairs that the
constant governs, and hold the least over all files equal to the constant. A constant with no
such pair, or with one drawn closer or only wider, fails. Exit 0 when every constant holds, 1 when
one does not, 2 when an input can't be read.
"""
from __future__ import annotations

import argparse
import importlib.util
import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = os.path.join(ROOT, "layout", "primitives", "tech.py")
DESIGN = os.path.join(ROOT, "designs", "vco.yaml")
REACH = 2000          # nm; the farthest a measurement looks


class InputError(Exception):
    """An input that can't be read: str() is the one line shown."""


def load_constants(path):
    """The upper-case numbers of a tech.py, by name, with its LAYERS."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    spec = importlib.util.spec_from_file_location("tech_under_check", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as e:
        raise InputError(f"{path}: can't be read ({type(e).__name__}: {e})")
    layers = getattr(module, "LAYERS", None)
    if not isinstance(layers, dict):
        raise InputError(f"{path}: no LAYERS table")
    values = {k: v for k, v in vars(module).items()
              if k.isupper() and isinstance(v, (int, float)) and not isinstance(v, bool)}
    return values, layers


def design_sizes(path):
    """The design point's sizes that the layout draws in every row whatever the device, in nm."""
    from regora import design
    try:
        d = design.load(path)
    except design.DesignError as e:
        raise InputError(str(e))
    return {"dummies.l_max": int(round(d.dummy_l_max * 1000))}


class Cell:
    """The flattened top cell of one GDS, layer by layer, with the derived regions."""

    def __init__(self, path, layers):
        if not os.path.isfile(path):
            raise InputError(f"{path}: no such GDS")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as e:
            raise InputError(f"{path}: not a readable layout ({e})")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path}: expected one top cell, found {len(tops)}")
        self.top = tops[0]
        self.regions = {}
        for name, (number, datatype) in layers.items():
            index = self.layout.find_layer(number, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        if all(self.regions[n].is_empty() for n in ("Activ", "GatPoly", "Cont", "Metal1")):
            raise InputError(f"{path}: no Activ, GatPoly, Cont or Metal1 drawn")
        r = self.regions
        self.gate = r["Activ"] & r["GatPoly"]
        pact = r["Activ"] & r["pSD"]
        nact = r["Activ"] - r["pSD"]
        self.pact_nw, self.pact_pw = pact & r["NWell"], pact - r["NWell"]
        self.nact_nw, self.nact_pw = nact & r["NWell"], nact - r["NWell"]
        self.pgate = self.gate & r["pSD"]
        cuts = r["Cont"]
        self.cont_act = cuts.inside(r["Activ"])
        self.cont_poly = cuts.inside(r["GatPoly"]).outside(r["Activ"])
        self.measured = {}

    def measure(self, name):
        """MEASURES[name] on this cell, measured once."""
        if name not in self.measured:
            self.measured[name] = MEASURES[name][1](self)
        return self.measured[name]


# distances

def _least(pairs):
    """Least distance over edge pairs, touching pairs left out; None for no pair."""
    d = [p.distance() for p in pairs.each() if p.distance() > 0]
    return min(d) if d else None


def width(region):
    return _least(region.width_check(REACH, metrics=db.Metrics.Projection))


def space(region):
    return _least(region.space_check(REACH, metrics=db.Metrics.Projection))


def separation(a, b):
    return _least(a.separation_check(b, REACH, metrics=db.Metrics.Projection))


def enclosure(outer, inner):
    return _least(outer.enclosing_check(inner, REACH, metrics=db.Metrics.Projection))


def cut_sides(metal, cut):
    """Enclosure of one cut box by a merged region on its left, right, bottom and top, each the
    depth to which a strip along that side stays covered (REACH at most)."""
    local = metal & db.Region(cut.enlarged(REACH, REACH))
    strips = {
        "left": (db.Box(cut.left - REACH, cut.bottom, cut.left, cut.top), lambda b: cut.left - b.right),
        "right": (db.Box(cut.right, cut.bottom, cut.right + REACH, cut.top), lambda b: b.left - cut.right),
        "bottom": (db.Box(cut.left, cut.bottom - REACH, cut.right, cut.bottom), lambda b: cut.bottom - b.top),
        "top": (db.Box(cut.left, cut.top, cut.right, cut.top + REACH), lambda b: b.bottom - cut.top),
    }
    sides = {}
    for side, (strip, depth) in strips.items():
        gaps = db.Region(strip) - local
        sides[side] = min((depth(g.bbox()) for g in gaps.each()), default=REACH)
    return sides


def cut_enclosures(metal, cuts):
    """(least side, end cap, sides) of every cut that metal covers; an uncovered cut is left to
    drc. The end cap of a cut is the better of its two opposite pairs, as V1.c1 and M1.c1 read."""
    out = []
    for poly in cuts.each():
        cut = poly.bbox()
        if not (db.Region(cut) - metal).is_empty():
            continue
        s = cut_sides(metal, cut)
        out.append((min(s.values()), max(min(s["left"], s["right"]), min(s["bottom"], s["top"])),
                    s))
    return out


def least_side(metal, cuts):
    e = cut_enclosures(metal, cuts)
    return min((x[0] for x in e), default=None)


def least_endcap(metal, cuts):
    e = cut_enclosures(metal, cuts)
    return min((x[1] for x in e), default=None)


def upper_vias(cell, measure):
    """measure() over every metal and cut pair of Via2 and Via3, least of those found."""
    r = cell.regions
    found = [measure(r[metal], r[cut]) for metal, cut in (
        ("Metal2", "Via2"), ("Metal3", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via3"))]
    found = [f for f in found if f is not None]
    return min(found) if found else None


def least_area(cell, names):
    """Least area of a merged polygon on any of the layers named."""
    areas = [p.area() for n in names for p in cell.regions[n].each()]
    return min(areas) if areas else None


def pad_across(cell):
    """Narrowest poly pad around a contact: the contact plus its enclosure on the two sides of
    the pad's narrow direction."""
    e = cut_enclosures(cell.regions["GatPoly"], cell.cont_poly)
    if not e:
        return None
    across = min(min(s["left"] + s["right"], s["bottom"] + s["top"]) for _side, _endcap, s in e)
    cnt = width(cell.regions["Cont"])
    return cnt + across if cnt is not None else None


def ring_width(cell):
    """Narrowest guard ring: the Activ polygons that close around a hole."""
    rings = db.Region([p for p in cell.regions["Activ"].each() if p.holes() > 0])
    return width(rings) if not rings.is_empty() else None


def dummy_length(cell):
    """Length of the end gates of rows whose inner gates are longer than them; None where no
    row has such gates."""
    found = []
    for act in cell.regions["Activ"].each():
        if act.holes():
            continue
        gates = sorted((g.bbox() for g in (cell.gate & db.Region(act)).each()), key=lambda b: b.left)
        if len(gates) < 3:
            continue
        inner = min(g.width() for g in gates[1:-1])
        ends = [g.width() for g in (gates[0], gates[-1])]
        if max(ends) < inner:
            found.extend(ends)
    return min(found) if found else None


def grid(cell):
    """Greatest common divisor of every coordinate drawn."""
    g = 0
    for index in cell.layout.layer_indexes():
        for shape in cell.top.begin_shapes_rec(index).each():
            s = shape.shape()
            if s.is_text():
                p = s.text_pos
                g = math.gcd(g, p.x, p.y)
                continue
            if s.is_box() or s.is_polygon() or s.is_path() or s.is_simple_polygon():
                for pt in s.polygon.each_point_hull():
                    g = math.gcd(g, pt.x, pt.y)
    return g or None


# constant -> (rule or reason, measurement on a Cell)
MEASURES = {
    "DBU_UM": ("database unit", lambda c: c.layout.dbu),
    "GRID": ("manufacturing grid", grid),
    "ACT_W": ("Act.a", lambda c: width(c.regions["Activ"])),
    "ACT_S": ("Act.b", lambda c: space(c.regions["Activ"])),
    "GAT_L": ("Gat.a1, Gat.a2", lambda c: width(c.regions["GatPoly"])),
    "GAT_S": ("Gat.b", lambda c: space(c.regions["GatPoly"])),
    "GAT_ENDCAP": ("Gat.c", lambda c: enclosure(c.regions["GatPoly"], c.gate)),
    "GAT_ACT_S": ("Gat.d", lambda c: separation(c.regions["GatPoly"] - c.regions["Activ"], c.regions["Activ"])),
    "CNT": ("Cnt.a", lambda c: width(c.regions["Cont"])),
    "CNT_S": ("Cnt.b", lambda c: space(c.regions["Cont"])),
    "CNT_ACT_ENC": ("Cnt.c", lambda c: least_side(c.regions["Activ"], c.cont_act)),
    "CNT_POLY_ENC": ("Cnt.d", lambda c: least_side(c.regions["GatPoly"], c.cont_poly)),
    "CNT_POLY_ACT_S": ("Cnt.e", lambda c: separation(c.cont_poly, c.regions["Activ"])),
    "CNT_GATE_S": ("Cnt.f", lambda c: separation(c.cont_act, c.gate)),
    "M1_S": ("M1.b", lambda c: space(c.regions["Metal1"])),
    "M1_ENDCAP": ("M1.c1", lambda c: least_endcap(c.regions["Metal1"], c.regions["Cont"])),
    "V1": ("V1.a", lambda c: width(c.regions["Via1"])),
    "V1_S": ("V1.b", lambda c: space(c.regions["Via1"])),
    "V1_M1_ENC": ("V1.c", lambda c: least_side(c.regions["Metal1"], c.regions["Via1"])),
    "V1_ENDCAP": ("V1.c1", lambda c: least_endcap(c.regions["Metal1"], c.regions["Via1"])),
    "M2_W": ("Mn.a", lambda c: width(c.regions["Metal2"])),
    "M2_S": ("Mn.b", lambda c: space(c.regions["Metal2"])),
    "V1_M2_ENC": ("Mn.c", lambda c: least_side(c.regions["Metal2"], c.regions["Via1"])),
    "V1_M2_ENDCAP": ("Mn.c1", lambda c: least_endcap(c.regions["Metal2"], c.regions["Via1"])),
    "VN": ("Vn.a", lambda c: width(c.regions["Via2"] + c.regions["Via3"])),
    "VN_ENC": ("Vn.c, Mn.c", lambda c: upper_vias(c, least_side)),
    "VN_ENDCAP": ("Vn.c1, Mn.c1", lambda c: upper_vias(c, least_endcap)),
    "MN_AREA": ("Mn.d", lambda c: least_area(c, ("Metal2", "Metal3", "Metal4"))),
    "NW_ENC_NTIE": ("NW.e", lambda c: enclosure(c.regions["NWell"], c.nact_nw)),
    "NW_S_PTIE": ("NW.f", lambda c: separation(c.regions["NWell"], c.pact_pw)),
    "PSD_ENC_PACT_NW": ("pSD.c", lambda c: enclosure(c.regions["pSD"], c.pact_nw)),
    "PSD_ENC_PACT_PW": ("pSD.c1", lambda c: enclosure(c.regions["pSD"], c.pact_pw)),
    "PSD_S_NACT": ("pSD.d", lambda c: separation(c.regions["pSD"], c.nact_pw)),
    "PSD_S_NACT_NW": ("pSD.d1", lambda c: separation(c.regions["pSD"], c.nact_nw)),
    "PSD_ENC_PGATE": ("pSD.i", lambda c: enclosure(c.regions["pSD"], c.pgate)),
    "STRAP_W": ("narrowest Metal1", lambda c: width(c.regions["Metal1"])),
    "PAD": ("poly pad across a contact", pad_across),
    "RING_W": ("guard-ring Activ", ring_width),
    "dummies.l_max": ("end gates of rows of longer gates", dummy_length),
}


def check(constants, cells):
    """Rows (name, rule, value, measured, path, ok) for every constant, sorted by name. measured
    is the least over the cells (the greatest common divisor for GRID), path the file it came
    from; a constant with no measurement, or none found, is not ok."""
    rows = []
    for name in sorted(constants):
        value = constants[name]
        if name not in MEASURES:
            rows.append((name, "no measurement for this constant", value, None, None, False))
            continue
        rule = MEASURES[name][0]
        found = [(c.measure(name), c.path) for c in cells]
        found = [(m, p) for m, p in found if m is not None]
        if not found:
            rows.append((name, rule, value, None, None, False))
            continue
        if name == "GRID":
            g = 0
            for m, _p in found:
                g = math.gcd(g, m)
            measured, path = g, ", ".join(p for _m, p in found)
        else:
            measured, path = min(found, key=lambda x: x[0])
        ok = math.isclose(measured, value, rel_tol=0, abs_tol=1e-12)
        rows.append((name, rule, value, measured, path, ok))
    return rows


def main(argv=None):
    p = argparse.ArgumentParser(prog="checks/geometry.py", description=__doc__.splitlines()[0])
    p.add_argument("--tech", default=TECH)
    p.add_argument("--design", default=DESIGN, help="the design point the GDS was drawn from")
    p.add_argument("gds", nargs="+")
    args = p.parse_args(argv)
    try:
        constants, layers = load_constants(args.tech)
        constants.update(design_sizes(args.design))
        cells = [Cell(path, layers) for path in args.gds]
    except InputError as e:
        print(f"geometry: {e}", file=sys.stderr)
        return 2
    rows = check(constants, cells)
    print(f"{'constant':16} {'rule':34} {'value':>7} {'drawn':>7}  verdict")
    for name, rule, value, measured, path, ok in rows:
        drawn = "none" if measured is None else f"{measured:g}"
        where = f"  ({path})" if path else ""
        print(f"{name:16} {rule:34} {value:>7g} {drawn:>7}  {'ok' if ok else 'FAIL'}{where}")
    failed = [r[0] for r in rows if not r[5]]
    print(f"geometry: {len(rows) - len(failed)} of {len(rows)} constants drawn at exactly their value"
          + (f"; not: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
