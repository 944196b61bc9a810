"""Wiring capacitance of a ring node as drawn, from the fit in tables/wiring_fit.csv."""
from __future__ import annotations

import csv
import functools
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FIT = os.path.join(ROOT, "tables", "wiring_fit.csv")
COLUMNS = ("term", "unit", "coefficient_ff")

# term -> unit: the cell's widest row, which the output and link tracks span, and the drain
# straps of the pair device and the load on the node, over the Activ and each to its track
TERMS = {
    "constant": "1",
    "cell_width": "um",
    "drain_width": "um",
    "pair_drains": "1",
    "load_drains": "1",
}


class WiringError(ValueError):
    """A design the fit does not cover, or a fit file that cannot be read."""


# The rows are measured with the generator's own arithmetic, so the term follows the layout.
@functools.lru_cache(maxsize=1)
def _layout():
    if ROOT not in sys.path:
        sys.path.insert(0, ROOT)
    from layout.cells import dcell
    from layout.primitives import mos
    return dcell, mos


def terms(design) -> dict:
    """The fit's terms for a design point: cell width and drain strap length in um, strap counts."""
    if design.has_diode:
        raise WiringError(f"{design.path}: dcell.diode: the layout has no diode loads, "
                          "so the wiring fit has none")
    dcell, mos = _layout()
    g = design.groups
    pair, load, tail = g["pair"], g["load"], g["tail"]
    rows = (2 * mos.mos_width(pair) + dcell.ROW_GAP, mos.mos_width(tail), mos.mos_width(load))
    return {
        "constant": 1.0,
        "cell_width": max(rows) / 1000.0,
        "drain_width": (pair.w + load.w) / 2,
        "pair_drains": pair.nf / 2,
        "load_drains": load.nf / 2,
    }


@functools.lru_cache(maxsize=8)
def coefficients(path: str = FIT) -> dict:
    """term -> coefficient in F of tables/wiring_fit.csv (or path)."""
    try:
        with open(path, newline="") as fh:
            lines = [line for line in fh if not line.startswith("#")]
    except OSError as e:
        raise WiringError(f"{path}: {e.strerror}") from None
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise WiringError(f"{path}: expected the columns {','.join(COLUMNS)}")
    out = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise WiringError(f"{path}: row {number}: {len(row)} fields, expected {len(COLUMNS)}")
        term, unit, text = row
        if term not in TERMS:
            raise WiringError(f"{path}: row {number}: unknown term {term!r}")
        if term in out:
            raise WiringError(f"{path}: row {number}: term {term} given twice")
        if unit != TERMS[term]:
            raise WiringError(f"{path}: row {number}: {term} in {unit!r}, expected {TERMS[term]!r}")
        try:
            value = float(text)
        except ValueError:
            raise WiringError(f"{path}: row {number}: {term}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise WiringError(f"{path}: row {number}: {term}: not a number: {text!r}")
        out[term] = value * 1e-15
    missing = [t for t in TERMS if t not in out]
    if missing:
        raise WiringError(f"{path}: no coefficient for {', '.join(missing)}")
    return out


def per_node(design, path: str = FIT) -> float:
    """Mean wiring capacitance of a ring node (F) of the design as drawn."""
    c = coefficients(path)
    return sum(c[t] * v for t, v in terms(design).items())
