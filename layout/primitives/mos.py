"""One MOS device drawn as a row of fingers with a dummy gate at each end.

Local frame (NMOS as drawn; a PMOS row is the same picture mirrored, sources to VDD on top):

    y > Activ : gate bar in GatPoly joining the real fingers, a contacted pad at one end;
                drain straps (Metal1) run up across the bar to the wiring above.
    Activ     : outer diffusion | dummy | S | g1 | D | g2 | S | ... | dummy | outer diffusion
    y < 0     : source bar (Metal1) joining every source strap and the dummy gates beside
                sources, which are contacted on poly heads under the bar.

Inner diffusions alternate S, D, S, ... from the left. Each outer diffusion is tied to its
neighbour. A dummy beside a source has its gate on a poly head under the source bar; a dummy
beside a drain (odd nf, the right end) has its gate on a head above the Activ joined to the drain
straps. Every dummy thus has drain, source and gate on one net. Where that net is also the
bulk (a source on VSS or VDD) LVS drops the dummy; elsewhere (the pair's dummies on tail, any
dummy beside a drain) the kit's KLayout deck keeps it as a device, so the schematic must hold it
(MD1, MD2 in xschem/dcell.sch). A pad on the right is the same picture mirrored in x. Narrow fingers (under one contact
with Cnt.c on both sides) widen the Activ around each contact (a dog-bone), 70 nm clear of the
gates (Gat.d). Dummy gates are as long as the device's, up to the design point's dummies.l_max
(dummy_length).
"""
from dataclasses import dataclass, field

import klayout.db as db

from layout.primitives import tech as T
from layout.primitives.via import box, cont, layer


@dataclass
class Strap:
    x: int          # centre of the Metal1 strap
    net: str
    role: str       # "S" or "D"
    y_lo: int       # Metal1 extent over the contacts (absolute)
    y_hi: int


@dataclass
class Mos:
    name: str
    kind: str
    straps: list = field(default_factory=list)
    sbar: db.Box = None          # Metal1 source bar
    gate_pad: db.Box = None      # Metal1 pad on the gate contact
    gate_xy: tuple = None        # centre of the gate contact
    active: db.Box = None
    bbox: db.Box = None
    gate_bar: db.Box = None      # GatPoly bar (absolute)
    sbar_top_local: int = 0      # top of the source bar, local frame
    bar_lo_local: int = 0        # bottom of the gate bar, local frame

    def drains(self):
        return [s for s in self.straps if s.role == "D"]

    def sources(self):
        return [s for s in self.straps if s.role == "S"]


def _nm(um):
    return T.snap(um * 1000.0)


def mos_width(dev):
    """Width in nm of the drawn row (Activ), pad beyond it excluded; same as draw_mos draws."""
    wf = _nm(dev.wf)
    l = _nm(dev.l)
    sd = 2 * contact_to_gate(wf) + T.CNT
    e = T.CNT_ACT_ENC + T.CNT + contact_to_gate(wf)
    return 2 * e + 2 * dummy_length(dev) + dev.nf * l + (dev.nf + 1) * sd


def contact_to_gate(wf):
    """Cont to gate in nm for a finger of width wf. A finger narrower than one contact with
    Cnt.c on both sides gets a dog-bone, whose widened Activ must stay Gat.d off the gate."""
    if wf >= T.CNT + 2 * T.CNT_ACT_ENC:
        return T.CNT_GATE_S
    return max(T.CNT_GATE_S, T.CNT_ACT_ENC + T.GAT_ACT_S)


def dummy_length(dev):
    """Length of the dummy gates in nm, as the design point sets it (Device.dummy_l). A dummy
    keeps the end fingers' diffusion and poly neighbourhood, and one longer than that only
    costs area."""
    return _nm(dev.dummy_l)


def draw_mos(cell, name, kind, dev, nets, x0, y0, mirror=False, pad_side="left",
             gate_to_drain=False, sbar_top=None, bar_lo=None):
    """Draw device `dev` (design.Device) into `cell` with its Activ's lower-left corner at
    (x0, y0) in the local frame; mirror=True flips it about y = y0 (sources on top).
    nets: {"G": gate net, "D": drain net, "S": source net}. sbar_top and bar_lo (local nm)
    lower the source bar and raise the gate bar so that devices of one row line up.
    Returns a Mos."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"{name}: kind {kind!r}")
    lay = cell.layout()
    L_act, L_poly, L_m1, L_psd = (layer(lay, n) for n in ("Activ", "GatPoly", "Metal1", "pSD"))
    wf = _nm(dev.wf)
    l = _nm(dev.l)
    nf = dev.nf
    if wf < T.ACT_W or l < T.GAT_L:
        raise ValueError(f"{name}: finger {wf} nm by {l} nm is below Act.a {T.ACT_W} nm or Gat.a {T.GAT_L} nm")
    dog = wf < T.CNT + 2 * T.CNT_ACT_ENC
    c2g = contact_to_gate(wf)
    sd = 2 * c2g + T.CNT
    e = T.CNT_ACT_ENC + T.CNT + c2g

    flip = pad_side == "right"       # drawn with the pad on the left, then mirrored in x
    if pad_side not in ("left", "right"):
        raise ValueError(f"{name}: pad_side {pad_side!r}")
    x_span = mos_width(dev)

    def X(x):
        return x0 + (x_span - x if flip else x)

    def Y(y):
        return y0 - y if mirror else y0 + y

    def rect(lyr, x1, y1, x2, y2):
        return box(cell, lyr, X(x1), Y(y1), X(x2), Y(y2))

    m = Mos(name=name, kind=kind)

    # x positions of every diffusion's contact column and every gate
    cols = []                      # (x centre, role, net)
    gates = []                     # (x left, is_dummy)
    x = 0
    cols.append((T.CNT_ACT_ENC + T.CNT // 2, None, None))        # outer left
    ld = dummy_length(dev)
    x = e
    gates.append((x, True))
    x += ld
    for i in range(nf + 1):
        role = "S" if i % 2 == 0 else "D"
        cols.append((x + sd // 2, role, nets[role]))
        x += sd
        if i < nf:
            gates.append((x, False))
            x += l
    gates.append((x, True))
    x += ld
    cols.append((x + c2g + T.CNT // 2, None, None))             # outer right
    x_act = x + e
    # outer diffusions share their neighbour's net
    cols[0] = (cols[0][0], cols[1][1], cols[1][2])
    cols[-1] = (cols[-1][0], cols[-2][1], cols[-2][2])

    # Activ, contacts, straps
    rect(L_act, 0, 0, x_act, wf)
    act_lo, act_hi = 0, wf
    if dog:
        yc = T.snap(wf / 2)
        ys = [yc]
        half = T.CNT // 2 + T.CNT_ACT_ENC
        for xc, _r, _n in cols:
            rect(L_act, xc - half, yc - half, xc + half, yc + half)
        act_lo, act_hi = min(0, yc - half), max(wf, yc + half)
    else:
        pitch = T.CNT + T.CNT_S
        n = max(1, (wf - 2 * T.CNT_ACT_ENC - T.CNT) // pitch + 1)
        span = (n - 1) * pitch + T.CNT
        first = T.snap_down((wf - span) // 2) + T.CNT // 2
        ys = [first + i * pitch for i in range(n)]
    c_lo = min(ys) - T.CNT // 2 - T.M1_ENDCAP
    c_hi = max(ys) + T.CNT // 2 + T.M1_ENDCAP
    hs = T.STRAP_W // 2
    for xc, role, net in cols:
        for yc_ in ys:
            cont(cell, X(xc), Y(yc_))
        rect(L_m1, xc - hs, c_lo, xc + hs, c_hi)
        lo, hi = sorted((Y(c_lo), Y(c_hi)))
        m.straps.append(Strap(x=X(xc), net=net, role=role, y_lo=lo, y_hi=hi))

    # source bar below, with the dummy gates contacted on heads under it
    top_ = T.snap_down(c_lo - T.M1_S)
    top_ = min(top_, T.snap_down(act_lo - T.CNT_POLY_ACT_S) + T.M1_ENDCAP)
    if sbar_top is not None:
        top_ = min(top_, sbar_top)
    sbar_top = top_
    sbar_bot = sbar_top - T.PAD
    cnt_top = sbar_top - T.M1_ENDCAP
    m.sbar_top_local = sbar_top
    x_src = [xc for xc, role, _n in cols if role == "S"]
    # each dummy gate is tied to the net of the diffusions beside it: under the source bar
    # when they are sources, on a head above the Activ joined to the drain straps when not
    heads = []                     # (x centre, width, at source bar?)
    dummies = [gx for gx, dummy in gates if dummy]
    for gx, col in ((dummies[0], cols[1]), (dummies[1], cols[-2])):
        heads.append((gx + ld // 2, max(T.PAD, ld), col[1] == "S"))
    low = [(cx, hw) for cx, hw, s_ in heads if s_]
    left = min([min(x_src) - hs] + [cx - hw // 2 for cx, hw in low])
    right = max([max(x_src) + hs] + [cx + hw // 2 for cx, hw in low])
    m.sbar = rect(L_m1, left, sbar_bot, right, sbar_top)
    for xc in x_src:
        rect(L_m1, xc - hs, sbar_top, xc + hs, c_lo)
    head_lo = cnt_top - T.CNT - T.CNT_POLY_ENC
    dummy_top = wf + T.GAT_ENDCAP
    up_cnt_lo = act_hi + T.CNT_POLY_ACT_S            # Cnt.e
    up_lo, up_hi = up_cnt_lo - T.CNT_POLY_ENC, up_cnt_lo + T.CNT + T.CNT_POLY_ENC
    for (cx, hw, at_src), gx in zip(heads, dummies):
        if at_src:
            cont(cell, X(cx), Y(cnt_top - T.CNT // 2))
            rect(L_poly, cx - hw // 2, head_lo, cx + hw // 2, cnt_top + T.CNT_POLY_ENC)
            rect(L_poly, gx, head_lo, gx + ld, dummy_top)
        else:
            cont(cell, X(cx), Y(up_cnt_lo + T.CNT // 2))
            rect(L_poly, cx - hw // 2, up_lo, cx + hw // 2, up_hi)
            rect(L_poly, gx, -T.GAT_ENDCAP, gx + ld, up_hi)
            d_cols = [c[0] for c in cols if c[1] == "D" and abs(c[0] - cx) < sd + ld]
            rect(L_m1, min(d_cols + [cx]) - hs, up_lo, max(d_cols + [cx]) + hs, up_hi)
            rect(L_m1, cx - hw // 2, up_lo, cx + hw // 2, up_hi)
    # real fingers run up to the gate bar, which clears the dummies' ends and heads (Gat.b)
    tops = [wf + T.GAT_ENDCAP] + [up_hi for _cx, _hw, s_ in heads if not s_]
    bar_lo = max(max(tops) + T.GAT_S, bar_lo or 0)
    m.bar_lo_local = bar_lo
    bar_hi = bar_lo + T.PAD
    for gx, dummy in gates:
        if not dummy:
            rect(L_poly, gx, -T.GAT_ENDCAP, gx + l, bar_lo)
    real = [gx for gx, dummy in gates if not dummy]
    # gate pad over the left outer diffusion, a source whose strap runs down
    px = cols[0][0]
    bx1 = min(px - T.PAD // 2, min(real))
    bx2 = max(real) + l
    m.gate_bar = rect(L_poly, bx1, bar_lo, bx2, bar_hi)
    gy = bar_lo + T.PAD // 2
    cont(cell, X(px), Y(gy))
    m.gate_pad = rect(L_m1, px - T.PAD // 2, bar_lo, px + T.PAD // 2, bar_hi)
    m.gate_xy = (X(px), Y(gy))
    if gate_to_drain:
        # a diode: join the gate pad to the nearest drain strap at the bar's height
        d = min((c for c in cols if c[1] == "D"), key=lambda c: abs(c[0] - px))
        rect(L_m1, min(px - T.PAD // 2, d[0] - hs), bar_lo, max(px + T.PAD // 2, d[0] + hs), bar_hi)
    m.active = db.Box(X(0), Y(act_lo), X(x_act), Y(act_hi))
    if kind == "pmos":
        # the gates end on the Activ's long edges and sit far inside its short ones
        e_act, e_gate = T.PSD_ENC_PACT_NW, T.PSD_ENC_PGATE
        rect(L_psd, -e_act, min(act_lo - e_act, -e_gate), x_act + e_act, max(act_hi + e_act, wf + e_gate))
    xs_all = [X(v) for v in (0, x_act, bx1, bx2, left, right)]
    ys_all = [Y(sbar_bot), Y(bar_hi), Y(act_lo), Y(act_hi)]
    m.bbox = db.Box(min(xs_all), min(ys_all), max(xs_all), max(ys_all))
    return m
