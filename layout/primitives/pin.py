"""Pins: a pin shape and a text label on the metal that carries the net, in the top cell."""
import klayout.db as db

from layout.primitives import tech as T
from layout.primitives.via import box, layer


def pin(cell, metal, name, x1, y1, x2, y2):
    """Label net `name` on `metal` ("Metal1" or "Metal2") over the box; the box must lie on
    drawn metal of that net."""
    lay = cell.layout()
    b = box(cell, layer(lay, f"{metal}.pin"), x1, y1, x2, y2)
    c = b.center()
    t = db.Text(name, db.Trans(db.Point(T.snap(c.x), T.snap(c.y))))
    cell.shapes(layer(lay, f"{metal}.text")).insert(t)
    return b
