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
    """One Via1 cut centred at (x, y). The Metal1 pad runs along y, as wide as a strap (V1.c on
    its sides, V1.c1 at its ends); the Metal2 pad runs along x, as wide as a wire (Mn.c on its
    sides, Mn.c1 at its ends)."""
    lay = cell.layout()
    h = T.V1 // 2
    box(cell, layer(lay, "Via1"), x - h, y - h, x + h, y + h)
    side, end = T.STRAP_W // 2, h + T.V1_ENDCAP
    box(cell, layer(lay, "Metal1"), x - side, y - end, x + side, y + end)
    side, end = h + T.V1_M2_ENC, h + T.V1_M2_ENDCAP
    box(cell, layer(lay, "Metal2"), x - end, y - side, x + end, y + side)


def via1_row(cell, x1, x2, y):
    """As many Via1 cuts as fit between x1 and x2 at the rule pitch (V1.b), centred, each with
    the pads of via1(). Returns the cut centres."""
    pitch = T.V1 + T.V1_S
    reach = T.V1 // 2 + max(T.V1_ENDCAP, T.V1_M2_ENDCAP)
    n = max(1, (x2 - x1 - 2 * reach) // pitch + 1)
    first = T.snap_down((x1 + x2 - (n - 1) * pitch) // 2)
    xs = [first + i * pitch for i in range(n)]
    for x in xs:
        via1(cell, x, y)
    return xs


def via_up(cell, n, x, y, lower_along="x", upper_along="y"):
    """One Via2 (n = 2) or Via3 (n = 3) cut centred at (x, y). Each pad is as wide as a wire
    across its run (Vn.c, Mn.c) and reaches Vn.c1 or Mn.c1 past the cut along it."""
    lay = cell.layout()
    h = T.VN // 2
    box(cell, layer(lay, f"Via{n}"), x - h, y - h, x + h, y + h)
    side, end = h + T.VN_ENC, h + T.VN_ENDCAP
    for metal, along in ((f"Metal{n}", lower_along), (f"Metal{n + 1}", upper_along)):
        if along == "x":
            box(cell, layer(lay, metal), x - end, y - side, x + end, y + side)
        else:
            box(cell, layer(lay, metal), x - side, y - end, x + side, y + end)
