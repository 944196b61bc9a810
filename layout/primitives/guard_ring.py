"""Guard rings: a p+ ring tied to VSS (Activ in pSD) and an n+ ring in NWell tied to VDD.

The ring is one contact wide (RING_W of Activ and Metal1, a row of Cont along every side).
"""
import klayout.db as db

from layout.primitives import tech as T
from layout.primitives.via import box, cont, layer


def _cuts(lo, hi):
    """Centres of contacts that fit between lo and hi (the cut edges stay inside)."""
    pitch = T.CNT + T.CNT_S
    n = max(0, (hi - lo - T.CNT) // pitch + 1)
    if n == 0:
        return []
    span = (n - 1) * pitch + T.CNT
    start = T.snap_down(lo + (hi - lo - span) // 2) + T.CNT // 2
    return [start + i * pitch for i in range(n)]


def guard_ring(cell, kind, inner):
    """Draw a closed ring around box `inner` (its Activ starts at inner's edges).
    kind "p": p+ Activ in pSD (substrate tie); kind "n": n+ Activ in NWell (well tie),
    with the NWell covering the ring and all it surrounds. Returns the ring's outer box."""
    if kind not in ("p", "n"):
        raise ValueError(f"guard ring kind {kind!r}: expected 'p' or 'n'")
    lay = cell.layout()
    w = T.RING_W
    o = db.Box(inner.left - w, inner.bottom - w, inner.right + w, inner.top + w)
    sides = [
        (o.left, o.bottom, o.right, inner.bottom),   # bottom
        (o.left, inner.top, o.right, o.top),         # top
        (o.left, inner.bottom, inner.left, inner.top),   # left
        (inner.right, inner.bottom, o.right, inner.top),  # right
    ]
    for s in sides:
        box(cell, layer(lay, "Activ"), *s)
        box(cell, layer(lay, "Metal1"), *s)
    e = T.CNT_ACT_ENC
    for x in _cuts(o.left + e, o.right - e):
        cont(cell, x, o.bottom + w // 2)
        cont(cell, x, o.top - w // 2)
    first_row = o.bottom + e + T.CNT + T.CNT_S
    for y in _cuts(first_row, o.top - e - T.CNT - T.CNT_S):
        cont(cell, o.left + w // 2, y)
        cont(cell, o.right - w // 2, y)
    if kind == "p":
        g = T.PSD_ENC_PACT_PW
        outer = db.Region(o.enlarged(g, g))
        hole = db.Region(inner.enlarged(-g, -g))
        cell.shapes(layer(lay, "pSD")).insert(outer - hole)
    else:
        g = T.NW_ENC_NTIE
        box(cell, layer(lay, "NWell"), o.left - g, o.bottom - g, o.right + g, o.top + g)
    return o
