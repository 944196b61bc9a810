"""The control path's front end: vctrl to vr, the control current, the replica and vg."""
from __future__ import annotations

import os
import re
from dataclasses import asdict, dataclass, field

import numpy as np

from regora import tables
from regora.design import DesignError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
NODES = tables.GRID["vgs"][0]
V_TOP = float(NODES[-1])
VSB_TOP = float(tables.GRID["vsb"][0][-1])
T_LOW, T_HIGH = float(tables.GRID["t"][0][0]), float(tables.GRID["t"][0][-1])
RES_CORNERS = ("typ", "bcs", "wcs")
# regulated: vr within this share of vctrl (the search's limit on vr)
REG_TOL = 0.02
# the solve for vr (V): lowest trial, first slope's step, steps, residual and bracket that end it
VR_FLOOR = 0.005
SLOPE_V = 0.001
OUTER_STEPS = 60
F_TOL = 5e-5
VR_TOL = 1e-7
# MT is read at least this far below VDD, because past the top of the range a pass that put ot
# at VDD would turn the tail off and the next pass would swing back
OT_GAP = 0.005

# group -> (device, the form the solve reads, see _Term); the reference diode is a tail of the ring
DEVICES = {
    "tail": (NMOS, "diagonal"),
    "bias_n": (NMOS, "rows"),
    "bias_p": (PMOS, "diagonal"),
    "ota_tail": (PMOS, "rows"),
    "ota_pair": (PMOS, "pair"),
    "ota_load": (NMOS, "curves"),
    "ota_gain": (NMOS, "curves"),
    "ota_gain_load": (PMOS, "rows"),
    "servo": (NMOS, "bulk"),
    "offset": (PMOS, "rows"),
    "mirror_p": (PMOS, "rows"),
    "mirror_n": (NMOS, "diagonal"),
    "mirror_n_out": (NMOS, "rows"),
    "replica": (PMOS, "diagonal"),
}


class FrontEndError(Exception):
    """The kit's rppd model is not in the form read here, or the servo has no operating point."""


# rppd

@dataclass(frozen=True)
class Rppd:
    rsh: dict           # res corner -> sheet resistance, ohm/sq
    width_offset: float  # um, added to the drawn width by the subcircuit and by the model's xw
    end_rz: float       # ohm um, each end's resistance times the drawn width
    tc1: float
    tc2: float
    tc1_end: float
    tc2_end: float
    tnom: float         # C

    def resistance(self, w, l, t, res="typ"):
        """Resistance (ohm) of a body w x l um at t C."""
        if res not in self.rsh:
            raise ValueError(f"resistor corner {res!r}: want {', '.join(RES_CORNERS)}")
        dt = t - self.tnom
        body = self.rsh[res] * l / (w + self.width_offset) * (1 + dt * (self.tc1 + dt * self.tc2))
        ends = 2 * self.end_rz / w * (1 + dt * (self.tc1_end + dt * self.tc2_end))
        return body + ends


def _card_params(text):
    """name=value pairs of a card and its + lines, comments after ; dropped."""
    lines = [x.split(";")[0] for x in text.splitlines()]
    return dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(x.lstrip("+") for x in lines)))


def _number(where, params, name, default=None):
    if name not in params:
        if default is not None:
            return default
        raise FrontEndError(f"{where}: no {name}")
    try:
        return float(params[name])
    except ValueError:
        raise FrontEndError(f"{where}: {name} = {params[name]} is not a number") from None


def read_rppd(models=None) -> Rppd:
    """rppd of the kit's ngspice models (cornerRES.lib and resistors_mod.lib).

    resistors_mod.lib draws rppd as one r3_cmc body NR1 of L = (b+1) l (b = 0 here) and
    W = w + 0.006 um, whose model adds xw = 0.006 um more, so the body is rsh L / (w + 0.012 um)
    with tc1, tc2 about 27 C (r3_cmc's tnom, which the card leaves alone). Each end adds
    rc = rzspec / w (70 ohm at w = 0.5 um) with its own tc1rc. lhead enters only the parasitic
    area and perimeter. The depletion and field terms are left out: on rppd alone ngspice gives
    R flat within 1e-6 from 0.1 to 0.5 V, and this form within 1e-6 of it at the three resistor
    corners and -40, 27 and 125 C."""
    if models is None:
        root = os.environ.get("PDK_ROOT", "")
        models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    corners_lib = os.path.join(models, "cornerRES.lib")
    mod_lib = os.path.join(models, "resistors_mod.lib")
    texts = {}
    for path in (corners_lib, mod_lib):
        try:
            with open(path) as fh:
                texts[path] = fh.read()
        except OSError as e:
            raise FrontEndError(f"{path}: cannot read ({e.strerror}); is PDK_ROOT set?") from None

    # sheet resistance of each corner
    rsh = {}
    for res in RES_CORNERS:
        m = re.search(rf"^\.lib\s+res_{res}\s*$(.*?)^\.endl", texts[corners_lib], re.I | re.M | re.S)
        if not m:
            raise FrontEndError(f"{corners_lib}: no section res_{res}")
        params = dict(re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", m.group(1), re.M | re.I))
        rsh[res] = _number(f"{corners_lib} res_{res}", params, "rsh_rppd")

    # the subcircuit and its model
    text = texts[mod_lib]
    m = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd", text, re.I | re.M | re.S)
    if not m:
        raise FrontEndError(f"{mod_lib}: no .subckt rppd")
    body = m.group(1)
    where = f"{mod_lib} rppd"
    # a card runs on over its + lines
    card = re.search(r"^\.model\s+res_rppd\s+r3_cmc\b(.*?)(?=^[^+]|\Z)", body, re.I | re.M | re.S)
    if not card:
        raise FrontEndError(f"{where}: no .model res_rppd r3_cmc")
    model = _card_params(card.group(1))
    param = re.search(r"^\.param\b(.*?)(?=^[^+]|\Z)", body, re.I | re.M | re.S)
    if not param:
        raise FrontEndError(f"{where}: no .param card")
    sub = _card_params(param.group(1))
    forms = {"weff": r"w\+([-+.\deE]+)", "leff": r"\(b\+1\)\*l\+.*\*b", "rz": r"rzspec/w(-\(postsim>0\)\*.*)?",
             "postsim": r"0"}
    for name, form in forms.items():
        if not re.fullmatch(form, sub.get(name, "")):
            raise FrontEndError(f"{where}: {name} = {sub.get(name, '(none)')} is not the form read here")
    if model.get("rsh") != "rsh_rppd" or model.get("rc") != "rz":
        raise FrontEndError(f"{where}: the model does not take rsh = rsh_rppd and rc = rz")
    instance = re.search(r"^NR1\b.*\bL=leff\s+W=weff\b", body, re.I | re.M)
    if not instance:
        raise FrontEndError(f"{where}: NR1 is not drawn at L=leff W=weff")
    offset = float(re.fullmatch(forms["weff"], sub["weff"]).group(1)) * 1e6
    return Rppd(rsh=rsh, width_offset=offset + _number(where, model, "xw", 0.0),
                end_rz=_number(where, sub, "rzspec") * 1e6,
                tc1=_number(where, model, "tc1", 0.0), tc2=_number(where, model, "tc2", 0.0),
                tc1_end=_number(where, model, "tc1rc", 0.0), tc2_end=_number(where, model, "tc2rc", 0.0),
                tnom=_number(where, model, "tnom", 27.0))


_KIT_RPPD = {}


def _kit_rppd(pdk_root):
    """read_rppd of the kit under pdk_root, read once a process because every design point of
    a search makes its own FrontEnd."""
    if pdk_root not in _KIT_RPPD:
        _KIT_RPPD[pdk_root] = read_rppd()
    return _KIT_RPPD[pdk_root]


# device terms

VSB_NODES = tables.GRID["vsb"][0]
NODE_STEP = float(NODES[1] - NODES[0])
VSB_STEP = float(VSB_NODES[1] - VSB_NODES[0])
_BASE_SHAPE = tuple(len(tables.GRID[a][0]) for a in ("vgs", "vds", "vsb"))
_RATIO_SHAPE = tuple(len(tables.WIDTH_GRID[a][0]) for a in ("vgs", "vds", "vsb"))
_BASE_SIZE, _RATIO_SIZE = int(np.prod(_BASE_SHAPE)), int(np.prod(_RATIO_SHAPE))


def _spread(fine, coarse):
    """Linear interpolation from the coarse axis to the fine one, as a (fine, coarse) matrix."""
    x = np.interp(fine, coarse, np.arange(len(coarse), dtype=float))
    k = np.minimum(x.astype(np.intp), len(coarse) - 2)
    m = np.zeros((len(fine), len(coarse)))
    m[np.arange(len(fine)), k] = 1 - (x - k)
    m[np.arange(len(fine)), k + 1] += x - k
    return m


# width grid to nodes, one an axis
_GATE, _DRAIN, _BULK = (_spread(tables.GRID[a][0], tables.WIDTH_GRID[a][0])
                        for a in ("vgs", "vds", "vsb"))


def _parts(piece):
    """The base (vgs, vds, vsb) and the width ratio of a slice as it holds them, or None.

    A slice keeps the base cut at L and T and the width ratio cut at the finger width one after
    the other in its flat array. We read them there, because the base is already on our nodes
    and the ratio only needs spreading from its coarser grid, which costs far less than calling
    the slice on every node (test_samples_equal_slice_calls holds the two equal). A slice laid
    out any other way is called on the nodes instead."""
    flat = getattr(piece, "flat", None)
    if (piece.field != "id" or not isinstance(flat, np.ndarray)
            or flat.shape != (_BASE_SIZE + _RATIO_SIZE,)):
        return None
    return flat[:_BASE_SIZE].reshape(_BASE_SHAPE), flat[_BASE_SIZE:].reshape(_RATIO_SHAPE)


def _sampled(piece, form):
    """A slice's drain current on the nodes at VSB = 0: at VGS = VDS (diagonal) or over
    (vgs, vds) (plane)."""
    parts = _parts(piece)
    if parts is None:
        if form == "diagonal":
            return piece(NODES, NODES)
        return piece(*np.meshgrid(NODES, NODES, indexing="ij"))
    base, ratio = parts
    if form == "diagonal":
        i = np.arange(len(NODES))
        return piece.w * base[i, i, 0] * ((_GATE @ ratio[..., 0]) * _DRAIN).sum(axis=1)
    return piece.w * base[..., 0] * (_GATE @ ratio[..., 0] @ _DRAIN.T)


def _bulk_ratio(parts):
    """The width ratio spread over the VDS and VSB nodes and left on its own VGS grid, as
    (vds, vgs, vsb), or None for a slice that is only called."""
    if parts is None:
        return None
    ratio = parts[1]
    gates, drains, bulks = ratio.shape
    spread = _DRAIN @ ratio.transpose(1, 0, 2).reshape(drains, gates * bulks)
    spread = spread.reshape(-1, bulks) @ _BULK.T
    return spread.reshape(len(_DRAIN), gates, len(_BULK))


def _columns(piece, parts, spread, j, k):
    """A slice's drain current over the VGS nodes at each VDS node j and VSB node k (1-D
    arrays), as (points, VGS nodes). spread is _bulk_ratio's. Only the columns asked for are
    worked out, because the servo reads a few dozen of the grid's VDS and VSB pairs."""
    if parts is None:
        return piece(NODES, NODES[j][:, None], VSB_NODES[k][:, None])
    base = parts[0].reshape(-1)[(j * len(VSB_NODES) + k)[:, None] + _GATE_STARTS]
    return piece.w * base * (spread[j, :, k] @ _GATE.T)


def _locate(v, step, count, low=0.0):
    """Cell index and share along an axis of count nodes from low in steps of step. v is held
    to the axis, as the solve holds every voltage to the grid (its callers pass railed or
    scanned values, so this only takes up rounding)."""
    x = np.multiply(np.subtract(v, low) if low else v, 1.0 / step)
    x = np.minimum(np.maximum(x, 0.0), count - 1)
    k = np.minimum(x.astype(np.intp), count - 2)
    return k, x - k


def _between(table, v):
    """Rows of table, one a VGS node, at each v, linear between nodes."""
    i, f = _locate(v, NODE_STEP, len(NODES))
    low = table[i]
    return low + f[..., None] * (table[i + 1] - low)


class _Term:
    """Drain current of one device at one corner and T on the table's own VGS, VDS (and VSB)
    nodes, linear between them, in the form the solve reads it:

    - diagonal: VGS = VDS (a diode)
    - rows: over the VDS nodes at a VGS
    - curves: over the VGS nodes at a VDS
    - pair: curves, and over the VGS nodes with VDS a set step from VGS
    - bulk: over the VGS nodes at a VDS and a VSB"""

    def __init__(self, sample, fingers, form):
        """sample is one finger's current from _sampled, shared by the groups of its shape (the
        plane, or the diagonal for diagonal alone), and for bulk the slice itself."""
        self.fingers = fingers
        if form == "bulk":
            self.piece, self.parts = sample, _parts(sample)
            self.spread = _bulk_ratio(self.parts)
            return
        self.diagonal = fingers * (sample if sample.ndim == 1 else sample.diagonal())
        if form == "rows":
            self.sample = sample
        elif form in ("curves", "pair"):
            self.grid = np.multiply(sample.T, fingers, out=np.empty_like(sample))
            self.step = np.diff(self.grid, axis=0)
        if form == "pair":
            # row o has VDS o - (len(NODES) - 1) nodes above VGS, railed to the grid as the OTA
            # reads it
            self.skew = fingers * sample.take(_SKEW)
            self.skew_step = np.diff(self.skew, axis=0)

    def rows(self, vgs):
        """Currents over the VDS nodes at each vgs."""
        return _between(self.sample, vgs) * self.fingers

    def at(self, vgs, vds):
        """Currents at each vgs and every vds of a 1-D array, as (vgs points, vds)."""
        r = self.rows(vgs)
        j, f = _locate(vds, NODE_STEP, len(NODES))
        low = r[..., j]
        return low + f * (r[..., j + 1] - low)

    def curve(self, vds):
        """Currents over the VGS nodes at each point's vds, as (points, VGS nodes)."""
        j, f = _locate(vds, NODE_STEP, len(NODES))
        return self.grid[j] + f[..., None] * self.step[j]

    def along(self, offset):
        """Currents over the VGS nodes at VDS = VGS + offset (railed to the grid) for each
        point's offset, as (points, VGS nodes)."""
        o, f = _locate(offset, NODE_STEP, len(_SKEW), low=-V_TOP)
        return self.skew[o] + f[..., None] * self.skew_step[o]

    def bulk(self, vds, vsb):
        """Currents over the VGS nodes at each point's vds and vsb, as (points, VGS nodes)."""
        j, f = _locate(vds, NODE_STEP, len(NODES))
        k, g = _locate(vsb, VSB_STEP, len(VSB_NODES))
        # the four corners of each point's cell, in one go
        c = _columns(self.piece, self.parts, self.spread, np.concatenate([j, j, j + 1, j + 1]),
                     np.concatenate([k, k + 1, k, k + 1])).reshape(4, len(j), -1)
        f, g = f[:, None], g[:, None]
        low = c[0] + g * (c[1] - c[0])
        high = c[2] + g * (c[3] - c[2])
        return (low + f * (high - low)) * self.fingers


_COLUMNS = np.arange(len(NODES))
_SKEW = (np.clip(_COLUMNS + np.arange(1 - len(NODES), len(NODES))[:, None], 0, len(NODES) - 1)
         + _COLUMNS * len(NODES))
_GATE_STARTS = _COLUMNS * len(NODES) * len(VSB_NODES)

# a scan's first node at or above its target -> the cell it lands in
_CELL = np.minimum(np.maximum(np.arange(-1, len(NODES)), 0), len(NODES) - 2)
_STARTS = {}


def _scan(values, target, edges=True):
    """Where a curve that rises along NODES (last axis of values, one curve or one a point)
    first reaches target, linear between nodes, and with edges where target lies beyond its
    ends (the result then sits at that end)."""
    target = np.asarray(target, float)
    n = len(NODES)
    if values.ndim == 1 and (values[1:] > values[:-1]).all():
        where = np.interp(target, values, NODES)
        return (where, (target > values[-1]) | (target < values[0])) if edges else where
    if values.ndim > 1 and values.shape[:-1] != target.shape:
        target = np.broadcast_to(target, values.shape[:-1])
    below = values < target[..., None]
    count = np.where(below[..., -1], n, below.argmin(axis=-1))
    k = _CELL[count]
    if values.ndim == 1:
        f0, f1 = values[k], values[k + 1]
    else:
        rows = len(values)
        if rows not in _STARTS:
            _STARTS[rows] = np.arange(0, rows * n, n)
        at = k + _STARTS[rows]
        flat = values.ravel()
        f0, f1 = flat[at], flat[at + 1]
    span = f1 - f0
    share = np.minimum(np.maximum((target - f0) / np.where(span > 0, span, np.inf), 0.0), 1.0)
    where = (k + share) * NODE_STEP
    if not edges:
        return where
    return where, (count == n) | ((count == 0) & (target < values[..., 0]))


def _rail(v):
    return np.minimum(np.maximum(v, 0.0), V_TOP)


@dataclass
class Point:
    """The front end at one corner, VDD, T and resistor corner over vctrl. Volts, amperes, ohm;
    the PMOS replica's VSG as a magnitude."""
    corner: str
    vdd: float
    t: float
    res: str
    r: float
    vctrl: np.ndarray
    vr: np.ndarray
    i_ctrl: np.ndarray
    i_off: np.ndarray
    i_replica: np.ndarray
    vsg: np.ndarray
    vg: np.ndarray
    og: np.ndarray
    regulated: np.ndarray
    i_supply: np.ndarray = None   # ctrl's own supply current with the tails running
    ratio: float = 1.0            # the reference's ratio at this point (regora.reference)
    nodes: dict = field(default_factory=dict)   # vbn, vbp, xd, yd, ot, oa, ob

    def as_dict(self) -> dict:
        return asdict(self)


class FrontEnd:
    """ctrl of a design point (regora.design.Design) on the tables in folder.

    The OTA servoes vr to vctrl across R1 through MS, MO's offset current is taken off at the
    diode MP1, and the rest is mirrored 1:1 (MP2 into MN1) and 1:3 (MN2) into the replica MR,
    whose gate is vg. Every device is read at its own operating point, so vr carries the OTA's
    systematic offset and falls short of vctrl past the top of the range."""

    def __init__(self, design, folder: str = tables.TABLES_DIR, rppd: Rppd | None = None,
                 tables_from=None, reference=None):
        """tables_from gives the Table of (device, corner), the corner named as in the tables
        (mos_tt), or is a dict of them under those keys to share and fill, so the ring model's
        Table objects (Model.table) can serve here too and no table is loaded twice. reference
        gives the reference current's ratio at a point (regora.reference), which scales itail
        and so every current taken from vbn; None is the ideal reference."""
        if not design.has_ctrl:
            raise DesignError(f"{design.path}: ctrl: missing; the front end needs the control path")
        self.design = design
        self.folder = folder
        self.rppd = rppd
        self._tables = {}
        self._tables_from = None
        if callable(tables_from):
            self._tables_from = tables_from
        elif tables_from is not None:
            self._tables = tables_from
        self.reference = reference
        self._terms = {}
        self._bias = {}

    def resistance(self, t, res="typ"):
        """R1 (ohm) at t C and the resistor corner res."""
        if self.rppd is None:
            self.rppd = _kit_rppd(os.environ.get("PDK_ROOT", ""))
        size = self.design.ctrl["res"]
        return self.rppd.resistance(size.w, size.l, t, res)

    def _table(self, device, corner):
        key = (device, f"mos_{corner}")
        if self._tables_from is not None:
            return self._tables_from(*key)
        if key not in self._tables:
            self._tables[key] = tables.Table(device, key[1], self.folder)
        return self._tables[key]

    def _devices(self, corner, t):
        """Each group's current at one corner and T."""
        key = (corner, t)
        if key not in self._terms:
            # id is nf times one finger's, so groups of one device, finger width and L share a
            # slice and its samples
            shapes = {}
            for group, (device, form) in DEVICES.items():
                size = self.design.groups[group] if group == "tail" else self.design.ctrl[group]
                shape = (device, size.w / size.nf, size.l)
                shapes.setdefault(shape, []).append((group, form, size.nf))
            terms = {}
            for (device, width, length), members in shapes.items():
                piece = self._table(device, corner).slice("id", width, 1, length, t)
                forms = {form for _, form, _ in members}
                sample = None
                if forms - {"bulk", "diagonal"}:
                    sample = _sampled(piece, "plane")
                elif "diagonal" in forms:
                    sample = _sampled(piece, "diagonal")
                for group, form, fingers in members:
                    terms[group] = _Term(piece if form == "bulk" else sample, fingers, form)
            self._terms[key] = terms
        return self._terms[key]

    def _biases(self, corner, vdd, t, terms, where):
        """The bias branch and the curves it sets, which hold for every resistor corner."""
        key = (corner, vdd, t)
        if key not in self._bias:
            # reference diode, MB1 into MB2
            ratio = 1.0 if self.reference is None else self.reference.ratio(corner, vdd, t)
            vbn, off = _scan(terms["tail"].diagonal, self.design.itail_ua * 1e-6 * ratio)
            _check(off, where, "the reference diode (tail) does not carry itail")
            drains = _rail(vdd - NODES)
            mb1 = terms["bias_n"].at(vbn, drains)
            vsg_bias, off = _scan(terms["bias_p"].diagonal - mb1, 0.0)
            _check(off, where, "MB1 and MB2 (bias_n, bias_p) do not meet")
            offset = terms["offset"].rows(vsg_bias)
            self._bias[key] = dict(
                vdd=vdd, vbn=float(vbn), vsg_bias=float(vsg_bias), offset=offset, drains=drains,
                ratio=ratio, i_bias=float(np.interp(vsg_bias, NODES, terms["bias_p"].diagonal)),
                tail=terms["ota_tail"].rows(vsg_bias),
                gain_load=terms["ota_gain_load"].rows(vsg_bias),
                xd_curve=terms["mirror_p"].diagonal + offset)
        return self._bias[key]

    def solve(self, corner, vdd, t, vctrl, res="typ") -> Point:
        """The front end at vctrl (V, a number or an array). vr, the currents, vsg, vg and og
        are held against DC runs of ctrl; the OTA's inner nodes are for diagnosis and are not
        held past the top of the range."""
        corner = corner[4:] if corner.startswith("mos_") else corner
        res = res[4:] if res.startswith("res_") else res
        if not 0 < vdd <= V_TOP:
            raise tables.OffGrid(f"front end: vdd = {vdd:g} V is off the table grid (0 to {V_TOP:g} V)")
        if not T_LOW <= t <= T_HIGH:
            raise tables.OffGrid(f"front end: t = {t:g} C is off the table grid ({T_LOW:g} to {T_HIGH:g} C)")
        vctrl = np.atleast_1d(np.asarray(vctrl, float))
        if vctrl.ndim > 1:
            raise ValueError(f"vctrl must be a number or a 1-D array, not of shape {vctrl.shape}")
        if np.any(~np.isfinite(vctrl)) or np.any(vctrl <= 0) or np.any(vctrl >= vdd):
            raise ValueError(f"vctrl must lie between 0 V and VDD ({vdd:g} V)")
        r = self.resistance(t, res)
        terms = self._devices(corner, t)
        where = f"front end {corner} {vdd:g} V {t:g} C"
        bias = dict(self._biases(corner, vdd, t, terms, where), r=r)

        # the servo: vr where the OTA's inputs meet
        # The residual rises with vr at a slope of at least one, so |residual| < F_TOL puts vr
        # within F_TOL of the root. Past the top of the range it climbs almost straight up as
        # MB turns off, and the bracket's width ends the search there instead.
        n = len(vctrl)
        below = np.maximum(vctrl - SLOPE_V, VR_FLOOR)
        both = np.concatenate([vctrl, vctrl])
        f, state = self._ota(terms, bias, np.concatenate([vctrl, below]), both,
                             np.minimum(both + 0.5, vdd), 3)
        near = np.abs(f[n:]) < np.abs(f[:n])
        x, x_last = np.where(near, below, vctrl), np.where(near, vctrl, below)
        f, f_last = np.where(near, f[n:], f[:n]), np.where(near, f[:n], f[n:])
        pick = np.concatenate([~near, near])
        state = {k: v[pick] for k, v in state.items()}
        lo = np.where(f_last < 0, np.maximum(x_last, VR_FLOOR), VR_FLOOR)
        hi = np.where(f_last > 0, x_last, vdd)
        for k in range(OUTER_STEPS):
            lo = np.where(f < 0, np.maximum(lo, x), lo)
            hi = np.where(f > 0, np.minimum(hi, x), hi)
            done = (np.abs(f) < F_TOL) | (hi - lo < VR_TOL)
            if np.all(done):
                break
            with np.errstate(divide="ignore", invalid="ignore"):
                secant = (f - f_last) / (x - x_last)
            slope = np.where(np.isfinite(secant), np.maximum(secant, 1.0), 1.0)
            step = x - f / slope
            halve = (step <= lo) | (step >= hi)
            if k > 0:
                halve |= np.abs(f) > np.abs(f_last) / 2
            step = np.where(halve, (lo + hi) / 2, step)
            x_last, f_last = x, f
            x = np.where(done, x, step)
            f, state = self._ota(terms, bias, x, vctrl, state["ot_next"])
        else:
            raise FrontEndError(f"{where}: the servo has no operating point between "
                                f"{VR_FLOOR:g} V and VDD (vr unsettled after {OUTER_STEPS} steps)")
        vr = x
        if np.any(vr > VSB_TOP):
            raise tables.OffGrid(f"{where}: MS (servo) vsb = {vr.max():g} V is off the table grid "
                                 f"(0 to {VSB_TOP:g} V)")
        _check(state["off_xd"], where, "MP1 and MO (mirror_p, offset) do not carry the control current")
        _check(state["off_servo"], where, "MS (servo) does not carry the control current")
        _check(state["off_load"], where, "MC and MD (ota_load) do not carry the OTA's tail current")

        # mirrors: MP2 into MN1, MN2 into MR
        vsg_p = state["vsg_p"]
        mp2 = terms["mirror_p"].at(vsg_p, bias["drains"])
        yd, off = _scan(terms["mirror_n"].diagonal - mp2, 0.0)
        _check(off, where, "MP2 and MN1 (mirror_p, mirror_n) do not meet")
        mn2 = terms["mirror_n_out"].at(yd, bias["drains"])
        vsg, off = _scan(terms["replica"].diagonal - mn2, 0.0)
        _check(off, where, "MN2 and MR (mirror_n_out, replica) do not meet")
        i_replica = np.interp(vsg, NODES, terms["replica"].diagonal)
        i_off = np.interp(vsg_p, NODES, bias["offset"])
        i_ctrl = vr / r
        # MP1 with MO, MP2 (as MP1 less the offset), MR, MB2, MT and MF; the enable draws
        # nothing once the delay node has charged
        i_supply = (2 * i_ctrl - i_off + i_replica + bias["i_bias"] + state["i_tail"]
                    + state["i_gain"])
        return Point(corner=corner, vdd=vdd, t=t, res=res, r=r, vctrl=vctrl, vr=vr, i_ctrl=i_ctrl,
                     i_off=i_off, i_replica=i_replica, vsg=vsg, vg=vdd - vsg, og=state["og"],
                     regulated=np.abs(vr / vctrl - 1) <= REG_TOL, i_supply=i_supply,
                     ratio=bias["ratio"],
                     nodes=dict(vbn=bias["vbn"], vbp=vdd - bias["vsg_bias"], xd=vdd - vsg_p, yd=yd,
                                ot=state["ot"], oa=state["oa"], ob=state["ob"]))

    def _ota(self, terms, bias, vr, vctrl, ot, passes=2):
        """The OTA's input difference for vr held at a trial value: (vr + VSG of MA) less
        (vctrl + VSG of MB), which rises with vr and is zero at the operating point. ot is a
        first guess of the pair's source node."""
        vdd = bias["vdd"]
        i_ctrl = vr / bias["r"]

        # xd: MP1 and MO
        vsg_p, off_xd = _scan(bias["xd_curve"], i_ctrl)

        # og: the servo's gate
        ms = terms["servo"].bulk(_rail(vdd - vsg_p - vr), np.minimum(_rail(vr), VSB_TOP))
        vgs_servo, off_servo = _scan(ms, i_ctrl)
        og = vr + vgs_servo

        # ob: ME sinks MF's current
        i_gain = np.interp(vdd - og, NODES, bias["gain_load"], left=0.0)
        me = terms["ota_gain"].curve(_rail(og))
        ob = _scan(me, i_gain, edges=False)

        # first stage, ot from MA each pass
        # Near the top of the range MT runs out of VSD and plain passes swing about ot, so the
        # third pass (and the next call) starts from the secant root of ot - pass(ot).
        tried, found = [], []
        md = terms["ota_load"].curve(ob)
        load = terms["ota_load"].diagonal + md
        for k in range(passes):
            if k == 1:
                ot = found[-1]
            elif k > 1:
                ot = _secant_fixed(tried, found, vr, vdd)
            tried.append(ot)
            i_tail = np.interp(vdd - np.minimum(ot, vdd - OT_GAP), NODES, bias["tail"])
            oa = _scan(load, i_tail, edges=False)
            i_a = np.interp(oa, NODES, terms["ota_load"].diagonal)
            ma = terms["ota_pair"].along(vr - oa)
            found.append(vr + _scan(ma, i_a, edges=False))
        ot = found[-1]
        off_load = i_tail > load[..., -1]
        mb = terms["ota_pair"].curve(_rail(ot - ob))
        vsg_b = _scan(mb, i_tail - i_a, edges=False)
        guess = _secant_fixed(tried, found, vr, vdd) if passes > 1 else ot
        # MA, MB and ME read the grid's end where their branch is off, which is how the OTA
        # saturates past the top. A trial vr whose og would pass VDD lies above the root.
        state = dict(vsg_p=vsg_p, og=og, ob=ob, oa=oa, ot=ot, ot_next=guess, off_xd=off_xd,
                     off_servo=off_servo, off_load=off_load, i_tail=i_tail, i_gain=i_gain)
        residual = ot - vsg_b - vctrl
        return np.where(og < vdd, residual, 1.0 + og - vdd), state


def _secant_fixed(tried, found, low, high):
    """The secant root of x - g(x) through the last two (x, g(x)), within low and high."""
    x0, x1, g0, g1 = tried[-2], tried[-1], found[-2], found[-1]
    d0, d1 = g0 - x0, g1 - x1
    with np.errstate(divide="ignore", invalid="ignore"):
        x = x1 - d1 * (x1 - x0) / (d1 - d0)
    x = np.where(np.isfinite(x), x, g1)
    return np.minimum(np.maximum(x, low), high)


def _check(off, where, what):
    off = np.asarray(off)
    if np.any(off):
        raise tables.OffGrid(f"{where}: {what} on the table grid (0 to {V_TOP:g} V)")
