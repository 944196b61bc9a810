"""The delay cell `dcell` drawn from a design point (architecture, section 4).

    python layout/cells/dcell.py designs/vco.yaml build/gds

Floor plan, bottom to top:
    p+ ring (VSS) around the NMOS group:
        MN0 (tail): sources down to the VSS bar, drains up to the tail bar of the pair row
        MN1 | MN2 (pair): sources down to the tail bar, drains up to Metal2 tracks outn, outp
    n+ ring (VDD) in NWell around the loads, one over the other:
        MP1: sources down to a VDD bar, drains up to the Metal2 track outp on its gate bar
        MP2 (mirrored): sources up to a VDD bar, drains down to the Metal2 track outn; the vg
        line in Metal2 on its gate pad, which is joined to MP1's in Metal1
    outp joins the NMOS and PMOS tracks on the left, outn on the right, both in Metal2.
Pins: inp, vbn, vg, outp on the left; inn, outn on the right; VDD and VSS on the rings.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from layout.primitives import tech as T  # noqa: E402
from layout.primitives.guard_ring import guard_ring  # noqa: E402
from layout.primitives.mos import draw_mos  # noqa: E402
from layout.primitives.pin import pin  # noqa: E402
from layout.primitives.via import box, layer, via1, via1_row  # noqa: E402

CELL = "dcell"
PORTS = ("inp", "inn", "outp", "outn", "vg", "vbn", "VDD", "VSS")
# device bounding boxes to the inner Activ edge of their ring; in x a bounding box is the
# device's Activ, and a PMOS's pSD reaches pSD.c beyond it
P_RING_MARGIN = max(T.PSD_S_NACT + T.PSD_ENC_PACT_PW, T.ACT_S, T.M1_S)
N_RING_MARGIN = max(T.PSD_ENC_PACT_NW + T.PSD_S_NACT_NW, T.ACT_S, T.M1_S)
RING_GAP = T.NW_S_PTIE + T.NW_ENC_NTIE     # p+ ring Activ to n+ ring Activ
TRACK = T.M2_W + T.M2_S                    # Metal2 track pitch
EXIT = 600            # Metal2 reach beyond a ring for the pins
ROW_GAP = T.ACT_S     # Activ to Activ in a row


def _probe(dev, kind, nets, mirror=False, pad_side="left", **kw):
    """Draw a device alone at the origin and return its geometry (sizes and offsets)."""
    ly = db.Layout()
    ly.dbu = T.DBU_UM
    c = ly.create_cell("probe")
    return draw_mos(c, "probe", kind, dev, nets, 0, 0, mirror, pad_side, **kw)


def _hline(cell, lay, x1, x2, yc, w=T.M2_W):
    return box(cell, lay, min(x1, x2), yc - w // 2, max(x1, x2), yc + w // 2)


def _vline(cell, lay, xc, y1, y2, w=T.M2_W):
    return box(cell, lay, xc - w // 2, min(y1, y2), xc + w // 2, max(y1, y2))


def _track_vias(cell, t, xs):
    """Join drain straps at x positions xs to the Metal2 track at height t. Straps closer than
    a via pad pitch share one Metal1 bar, which takes a row of vias at the V1.b pitch."""
    M1 = layer(cell.layout(), "Metal1")
    e = T.V1 // 2 + T.V1_ENDCAP
    xs = sorted(set(xs))
    groups = [[xs[0]]]
    for x in xs[1:]:
        if x - groups[-1][-1] < 2 * e + T.M1_S:
            groups[-1].append(x)
        else:
            groups.append([x])
    for grp in groups:
        if len(grp) > 1:
            box(cell, M1, grp[0] - e, t - e, grp[-1] + e, t + e)
            via1_row(cell, grp[0] - e, grp[-1] + e, t)
        else:
            via1(cell, grp[0], t)


def _row_frame(specs, mirror):
    """Common source-bar and gate-bar heights of a row (local frame), so the devices line up."""
    probes = [_probe(dev, kind, nets, mirror, side) for _n, kind, dev, nets, side in specs]
    return {"sbar_top": min(p.sbar_top_local for p in probes),
            "bar_lo": max(p.bar_lo_local for p in probes)}


def _row_width(specs, mirror, gap=ROW_GAP):
    fr = _row_frame(specs, mirror)
    w = 0
    for i, (_n, kind, dev, nets, side) in enumerate(specs):
        p = _probe(dev, kind, nets, mirror, side, **fr)
        w += p.bbox.width() + (gap if i else 0)
    return w


def _place_row(cell, specs, y0, mirror, x_start, gap=ROW_GAP):
    """Draw a row's devices left to right from x_start, `gap` nm between bounding boxes."""
    fr = _row_frame(specs, mirror)
    out = []
    x = x_start
    for name, kind, dev, nets, side in specs:
        p = _probe(dev, kind, nets, mirror, side, **fr)
        out.append(draw_mos(cell, name, kind, dev, nets, x - p.bbox.left, y0, mirror, side, **fr))
        x = out[-1].bbox.right + gap
    return out


def build(d):
    """Return a klayout Layout holding cell dcell for design point d (regora.design.Design)."""
    if d.has_diode:
        from regora.design import DesignError
        raise DesignError(f"{d.path}: dcell.diode: the layout has no diode loads (MP3, MP4); "
                          "drop the group from the design point")
    ly = db.Layout()
    ly.dbu = T.DBU_UM
    top = ly.create_cell(CELL)
    M1, M2 = layer(ly, "Metal1"), layer(ly, "Metal2")
    g = d.groups

    # ---- NMOS group -------------------------------------------------------------------
    tail_spec = [("MN0", "nmos", g["tail"], {"G": "vbn", "D": "tail", "S": "VSS"}, "left")]
    pair_spec = [("MN1", "nmos", g["pair"], {"G": "inp", "D": "outn", "S": "tail"}, "left"),
                 ("MN2", "nmos", g["pair"], {"G": "inn", "D": "outp", "S": "tail"}, "right")]
    # loads stacked: MP1 (outp) below with sources down, MP2 (outn) above it mirrored
    low_spec = [("MP1", "pmos", g["load"], {"G": "vg", "D": "outp", "S": "VDD"}, "left")]
    high_spec = [("MP2", "pmos", g["load"], {"G": "vg", "D": "outn", "S": "VDD"}, "left")]
    w_tail = _row_width(tail_spec, False)
    w_pair = _row_width(pair_spec, False)
    w_pmos = _row_width(low_spec, False)
    width = max(w_tail, w_pair, w_pmos)

    # MN0 at y = 0
    mn0 = _place_row(top, tail_spec, 0, False, T.snap((width - w_tail) / 2))[0]
    # pair row: its source (tail) bar sits M1.b above MN0's gate bar and pad
    pp = _probe(g["pair"], "nmos", pair_spec[0][3], **_row_frame(pair_spec, False))
    y_pair = T.snap(mn0.bbox.top + T.M1_S - pp.sbar.bottom)
    mn1, mn2 = _place_row(top, pair_spec, y_pair, False, T.snap((width - w_pair) / 2))
    # tail: MN0 drains up into the pair's tail bar; the bar spans them all
    tail_bar_lo = min(mn1.sbar.bottom, mn2.sbar.bottom)
    tail_bar_hi = min(mn1.sbar.top, mn2.sbar.top)
    xs = [s.x for s in mn0.drains()] + [mn1.sbar.left + T.STRAP_W // 2, mn2.sbar.right - T.STRAP_W // 2]
    box(top, M1, min(xs) - T.STRAP_W // 2, tail_bar_lo, max(xs) + T.STRAP_W // 2, tail_bar_hi)
    for s in mn0.drains():
        box(top, M1, s.x - T.STRAP_W // 2, s.y_hi - 10, s.x + T.STRAP_W // 2, tail_bar_lo + 10)
    # pair gates and drain tracks
    yg = mn1.gate_xy[1]
    t1 = yg + TRACK          # outn
    t2 = t1 + TRACK          # outp
    for m, t in ((mn1, t1), (mn2, t2)):
        for s in m.drains():
            box(top, M1, s.x - T.STRAP_W // 2, s.y_hi - 10, s.x + T.STRAP_W // 2, t)
        _track_vias(top, t, [s.x for s in m.drains()])
    for m in (mn0, mn1, mn2):
        via1(top, *m.gate_xy)
    nb = db.Box()
    for m in (mn0, mn1, mn2):
        nb += m.bbox
    nb += db.Box(nb.left, nb.bottom, nb.right, t2 + T.V1 // 2 + T.V1_ENDCAP)
    p_inner = nb.enlarged(P_RING_MARGIN, P_RING_MARGIN)
    p_inner = db.Box(T.snap(p_inner.left), T.snap(p_inner.bottom), T.snap(p_inner.right), T.snap(p_inner.top))

    # ---- PMOS group --------------------------------------------------------------------
    n_inner_bottom = p_inner.top + T.RING_W + RING_GAP + T.RING_W
    x_pmos = T.snap((width - w_pmos) / 2)
    low = _probe(g["load"], "pmos", low_spec[0][3], False, "left")
    mp1 = _place_row(top, low_spec, n_inner_bottom + N_RING_MARGIN - low.bbox.bottom, False, x_pmos)[0]
    # tracks between the rows: t4 (outp) on MP1's gate bar, t3 (outn) far enough above it that
    # via pads on drains of the two rows clear each other by M1.b where they line up
    t4 = mp1.gate_xy[1]
    t3 = t4 + max(TRACK, 2 * (T.V1 // 2 + T.V1_ENDCAP) + T.M1_S)
    # MP2's gate line (vg, Metal2) one track over t3
    high = _probe(g["load"], "pmos", high_spec[0][3], True, "left")
    mp2 = _place_row(top, high_spec, t3 + TRACK - high.gate_xy[1], True, x_pmos)[0]
    for s in mp1.drains():
        box(top, M1, s.x - T.STRAP_W // 2, s.y_hi - 10, s.x + T.STRAP_W // 2, t4)
    for s in mp2.drains():
        box(top, M1, s.x - T.STRAP_W // 2, t3, s.x + T.STRAP_W // 2, s.y_lo + 10)
    _track_vias(top, t4, [s.x for s in mp1.drains()])
    _track_vias(top, t3, [s.x for s in mp2.drains()])
    # the two gate pads sit one over the other, joined in Metal1; vg reaches MP2's in Metal2
    px = mp2.gate_pad.center().x
    box(top, M1, px - T.PAD // 2, mp1.gate_pad.bottom, px + T.PAD // 2, mp2.gate_pad.top)
    via1(top, *mp2.gate_xy)
    n_inner = (mp1.bbox + mp2.bbox).enlarged(N_RING_MARGIN, N_RING_MARGIN)

    # rings share one width
    left = T.snap(min(p_inner.left, n_inner.left))
    right = T.snap(max(p_inner.right, n_inner.right))
    p_inner = db.Box(left, p_inner.bottom, right, p_inner.top)
    n_inner = db.Box(left, n_inner_bottom, right, T.snap(n_inner.top))
    p_out = guard_ring(top, "p", p_inner)
    n_out = guard_ring(top, "n", n_inner)

    # supply bars into the rings
    box(top, M1, p_inner.left - 10, mn0.sbar.bottom, p_inner.right + 10, mn0.sbar.top)
    for m in (mp1, mp2):
        box(top, M1, n_inner.left - 10, m.sbar.bottom, n_inner.right + 10, m.sbar.top)

    # ---- Metal2 wiring and pins ----------------------------------------------------------
    xl = p_out.left - EXIT        # left pin column
    xr = p_out.right + EXIT       # right pin column
    # outn: t1 (NMOS) and t3 (PMOS) joined on the right, outside the rings
    x_outn = xr - T.M2_W // 2
    x_outp = xl + T.M2_W // 2
    d1 = [s.x for s in mn1.drains()]
    d2 = [s.x for s in mn2.drains()]
    d3 = [s.x for s in mp2.drains()]
    d4 = [s.x for s in mp1.drains()]
    _hline(top, M2, min(d1), x_outn + T.M2_W // 2, t1)
    _hline(top, M2, min(d3), x_outn + T.M2_W // 2, t3)
    _vline(top, M2, x_outn, t1 - T.M2_W // 2, t3 + T.M2_W // 2)
    # outp: t2 and t4 joined on the left
    _hline(top, M2, x_outp - T.M2_W // 2, max(d2), t2)
    _hline(top, M2, x_outp - T.M2_W // 2, max(d4), t4)
    _vline(top, M2, x_outp, t2 - T.M2_W // 2, t4 + T.M2_W // 2)
    # gates
    _hline(top, M2, xl, mn0.gate_xy[0], mn0.gate_xy[1])                  # vbn
    _hline(top, M2, xl, mn1.gate_xy[0], mn1.gate_xy[1])                  # inp
    _hline(top, M2, mn2.gate_xy[0], xr, mn2.gate_xy[1])                  # inn
    _hline(top, M2, xl, mp2.gate_xy[0], mp2.gate_xy[1])                  # vg
    h = T.M2_W // 2
    pin(top, "Metal2", "vbn", xl, mn0.gate_xy[1] - h, xl + T.M2_W, mn0.gate_xy[1] + h)
    pin(top, "Metal2", "inp", xl, mn1.gate_xy[1] - h, xl + T.M2_W, mn1.gate_xy[1] + h)
    pin(top, "Metal2", "inn", xr - T.M2_W, mn2.gate_xy[1] - h, xr, mn2.gate_xy[1] + h)
    pin(top, "Metal2", "vg", xl, mp2.gate_xy[1] - h, xl + T.M2_W, mp2.gate_xy[1] + h)
    ym = T.snap((t2 + t4) / 2)
    pin(top, "Metal2", "outp", xl, ym - h, xl + T.M2_W, ym + h)
    ym = T.snap((t1 + t3) / 2)
    pin(top, "Metal2", "outn", xr - T.M2_W, ym - h, xr, ym + h)
    pin(top, "Metal1", "VSS", p_out.left, p_out.bottom, p_out.right, p_inner.bottom)
    pin(top, "Metal1", "VDD", n_out.left, n_inner.top, n_out.right, n_out.top)
    return ly


if __name__ == "__main__":
    from layout.cells import standalone
    sys.exit(standalone(CELL, sys.argv))
