"""The five-cell ring `ring` drawn from a design point (architecture, section 4).

    python layout/cells/ring.py designs/vco.yaml build/gds

The five dcells sit in one row, 1 to 5. A dcell has outp and inp on one side and outn and inn on
the other, so each cell after a crossed link is mirrored: then both nets of every link from 1 to 5
run one cell pitch. The link 5 -> 1 closes the odd loop and must cross the row. Each gap between
cells takes a Metal3 column for every pin that faces it, and every ring net runs on a Metal4
track of its own over the cells, spread apart to keep the coupling between ring nodes low; the
two long nets of 5 -> 1 take the outermost tracks. Cell 5's tail gate is on vbn5, apart from the
vbn of cells 1 to 4, so that the control path can release it later. The supply rings are joined
by Metal1 strips.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from layout.cells import dcell  # noqa: E402
from layout.primitives import tech as T  # noqa: E402
from layout.primitives.pin import pin  # noqa: E402
from layout.primitives.via import box, layer, via_up  # noqa: E402

CELL = "ring"
PORTS = ("outp", "outn", "vg", "vbn", "vbn5", "VDD", "VSS")
# link into cell k from cell k - 1 (cell 1 from cell 5)
LINKS = {1: "crossed", 2: "crossed", 3: "straight", 4: "crossed", 5: "straight"}
TRACK = T.M2_W + T.M2_S            # least column and track pitch (Mn.a, Mn.b hold to Metal5)
SPREAD = 3 * TRACK                 # track pitch where there is room
PAD = T.VN // 2 + T.VN_ENDCAP      # a via pad's reach past its centre along the wire
MIN_LEN = -(-T.MN_AREA // T.M2_W)  # shortest wire of Mn.a width that meets Mn.d
OUTPUTS = ("outp", "outn")


def outputs(k):
    """Ring nets on cell k's outp and outn; cell 5 drives the ring's ports."""
    return ("outp", "outn") if k == 5 else (f"n{k}p", f"n{k}n")


def inputs(k):
    """Ring nets on cell k's inp and inn."""
    p, n = outputs(5 if k == 1 else k - 1)
    return (n, p) if LINKS[k] == "crossed" else (p, n)


def _pins(cell):
    """Pin boxes of the dcell by label, from its .pin shapes and labels."""
    ly = cell.layout()
    found = {}
    for metal in ("Metal1", "Metal2"):
        boxes = [s.box for s in cell.shapes(layer(ly, f"{metal}.pin")).each()]
        for s in cell.shapes(layer(ly, f"{metal}.text")).each():
            p = db.Point(s.text.x, s.text.y)
            hit = [b for b in boxes if b.contains(p)]
            if len(hit) != 1:
                raise ValueError(f"dcell: label {s.text.string} is not on exactly one pin box")
            found[s.text.string] = hit[0]
    missing = set(dcell.PORTS) - set(found)
    if missing:
        raise ValueError(f"dcell: no pin for {', '.join(sorted(missing))}")
    return found


def build(d):
    """Return a klayout Layout holding cell ring (and its dcell) for design point d."""
    ly = dcell.build(d)
    cell = ly.cell(dcell.CELL)
    top = ly.create_cell(CELL)
    M1, M2, M3, M4 = (layer(ly, f"Metal{n}") for n in (1, 2, 3, 4))
    pins = _pins(cell)
    bb = cell.bbox()

    # orientation: mirrored after every crossed link
    mirrored = {1: False}
    for k in range(2, 6):
        mirrored[k] = mirrored[k - 1] != (LINKS[k] == "crossed")

    def sides(k):
        """Pin names on the left and right edge of cell k, outputs first."""
        edge = {n: ("left" if b.center().x < bb.center().x else "right") for n, b in pins.items()
                if n not in ("VDD", "VSS")}
        if mirrored[k]:
            edge = {n: ("right" if e == "left" else "left") for n, e in edge.items()}
        out = {}
        for e in ("left", "right"):
            names = [n for n in edge if edge[n] == e]
            out[e] = sorted(names, key=lambda n: (n not in OUTPUTS, n))
        return out

    # placement, each gap wide enough for the columns that face it and one spare track
    trans = {}
    x = 0
    for k in range(1, 6):
        facing = len(sides(k)["left"]) + (len(sides(k - 1)["right"]) if k > 1 else 0)
        x += facing * TRACK
        t = db.Trans(db.Trans.M90 if mirrored[k] else db.Trans.R0, db.Vector(0, 0))
        left = bb.transformed(t).left
        trans[k] = db.Trans(db.Trans.M90 if mirrored[k] else db.Trans.R0, db.Vector(x - left, 0))
        top.insert(db.CellInstArray(cell.cell_index(), trans[k]))
        x += bb.width()

    def at(k, name):
        return pins[name].transformed(trans[k])

    def net_of(k, name):
        if name == "vbn":
            return "vbn5" if k == 5 else "vbn"
        if name == "vg":
            return name
        if name in OUTPUTS:
            return outputs(k)[OUTPUTS.index(name)]
        return inputs(k)[("inp", "inn").index(name)]

    # columns: (net, x, pin y, lower pad along); the output pin is the cell's edge column
    taps = []
    for k in range(1, 6):
        for edge, step in (("left", -1), ("right", 1)):
            for i, name in enumerate(sides(k)[edge]):
                b = at(k, name)
                x_edge = b.center().x
                y = b.center().y
                x = x_edge + step * i * TRACK
                if name in OUTPUTS:
                    if i:
                        raise ValueError("dcell: two outputs on one side")
                    taps.append((net_of(k, name), x, y, "y"))
                    continue
                near = b.left if step < 0 else b.right
                box(top, M2, min(x - step * PAD, near - step * T.M2_W), y - T.M2_W // 2,
                    max(x - step * PAD, near - step * T.M2_W), y + T.M2_W // 2)
                taps.append((net_of(k, name), x, y, "x"))

    # tracks: vbn and vbn5 below their pins, vg above, the links spread between
    nets = {}
    for net, x, _y, _a in taps:
        lo, hi = nets.get(net, (x, x))
        nets[net] = (min(lo, x), max(hi, x))
    below = pins["vbn"].center().y - TRACK
    height = {"vbn": below, "vbn5": below, "vg": pins["vg"].center().y + TRACK}
    tracks = []                     # nets on each track
    for net in sorted((n for n in nets if n not in height), key=lambda n: nets[n]):
        lo, _hi = nets[net]
        for t in tracks:
            if lo - PAD - T.M2_S >= max(nets[n][1] for n in t) + PAD:
                t.append(net)
                break
        else:
            tracks.append([net])
    span = max(TRACK, (height["vg"] - height["vbn"] - 2 * TRACK) // max(1, len(tracks) - 1))
    pitch = min(SPREAD, span - span % T.GRID)
    mid = T.snap((pins["inp"].center().y + pins["outp"].center().y) / 2)
    rows = [T.snap(mid + (j - (len(tracks) - 1) / 2) * pitch) for j in range(len(tracks))]
    order = []
    for j in range(len(tracks)):
        order.append(j // 2 if j % 2 == 0 else len(tracks) - 1 - j // 2)
    longest = sorted(tracks, key=lambda t: -max(nets[n][1] - nets[n][0] for n in t))
    for t, j in zip(longest, order):
        for net in t:
            height[net] = rows[j]
    for net, (lo, hi) in nets.items():
        h = height[net]
        # vbn5 has one column only, so its track is lengthened to meet Mn.d
        x1, x2 = lo - PAD, hi + PAD
        if x2 - x1 < MIN_LEN:
            x1 = T.snap_down((x1 + x2 - MIN_LEN) // 2)
            x2 = x1 + MIN_LEN
        box(top, M4, x1, h - T.M2_W // 2, x2, h + T.M2_W // 2)

    # columns with their vias
    for net, x, y, along in taps:
        h = height[net]
        y1, y2 = min(y, h) - PAD, max(y, h) + PAD
        if y2 - y1 < MIN_LEN:
            y1 = T.snap_down((y1 + y2 - MIN_LEN) // 2)
            y2 = y1 + MIN_LEN
        box(top, M3, x - T.M2_W // 2, y1, x + T.M2_W // 2, y2)
        via_up(top, 2, x, y, along, "y")
        via_up(top, 3, x, h, "y", "x")

    # supply strips over the cells' ring bars
    for name in ("VDD", "VSS"):
        a, b = at(1, name), at(5, name)
        box(top, M1, a.left, a.bottom, b.right, a.top)
        pin(top, "Metal1", name, a.left, a.bottom, b.right, a.top)

    # ports on the Metal2 of the top cell
    h = T.M2_W // 2
    for name in ("outp", "outn", "vg", "vbn", "vbn5"):
        _net, x, y, _a = next(t for t in taps if t[0] == name)
        pin(top, "Metal2", name, x - h, y - h, x + h, y + h)
    return ly


if __name__ == "__main__":
    from layout.cells import standalone
    sys.exit(standalone(CELL, sys.argv))
