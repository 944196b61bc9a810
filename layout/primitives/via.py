"""Contacts and vias: one cut with the metal around it."""
import klayout.db as db

from layout.primitives import tech as T


def layer(layout, name):
    return layout.layer(*T.LAYERS[name])


def box(cell, lay, x1, y1, x2, y2):
    """A rectangle on a layer; corners in nm, on the grid."""
    for v in (x1, y1, x2, y2):
        if v % T.GRID:
            raise ValueError(f"off-grid coordinate {v} nm in {cell.name}")
    cell.shapes(lay).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cont(cell, x, y):
    """One Cont cut centred at (x, y)."""
    h = T.CNT // 2
    return box(cell, layer(cell.layout(), "Cont"), x - h, y - h, x + h, y + h)


def via1(cell, x, y):
    """One Via1 cut centred at (x, y) with Metal1 and Metal2 pads that meet V1.c1 and Mn.c1
    on every side."""
    lay = cell.layout()
    h = T.V1 // 2
    box(cell, layer(lay, "Via1"), x - h, y - h, x + h, y + h)
    e1 = h + T.V1_ENDCAP
    box(cell, layer(lay, "Metal1"), x - e1, y - e1, x + e1, y + e1)
    e2 = h + T.V1_M2_ENDCAP
    box(cell, layer(lay, "Metal2"), x - e2, y - e2, x + e2, y + e2)
