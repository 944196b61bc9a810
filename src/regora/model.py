"""Analytic model of the five-stage differential ring on the device tables.

For a design point at a corner, VDD, T and load gate voltage vg the model solves the stage's
balanced operating point, then takes the stage delay over the oscillation: the current-starved
form integrates the ring node's slow edges across their switching steps with the tables' current
and capacitance at each voltage, and the RC form takes the load's resistance and the node
capacitance at the balance. A design with a control path reaches vg through its front end
(regora.frontend). Every point of one corner and temperature is evaluated together on table
slices cut once.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field

import numpy as np

from regora import tables
from regora.design import DesignError

N_STAGES = 5
# 1/cos(180/N degrees): the gain a stage needs for a single-pole ring of five to oscillate
GAIN_MIN = 1.0 / math.cos(math.pi / N_STAGES)
# the five-stage phase condition of a linear ring: f = tan(pi/N) / (2 pi R C)
PHASE_FACTOR = math.tan(math.pi / N_STAGES) * 2 * N_STAGES / (2 * math.pi)

# Mean wiring of the ten ring nodes of the extracted ring, from `python -m checks.netcap` on
# build/signoff/vco/netlists/ring.spice of the `make test` run at f1e5470 (8.57 to 15.34 fF a
# node; Layout, section "Results")
WIRING_F = 11.0e-15

# Fitted on tests/cases/calibration by studies/model_truth/fit.py (Ring model, section
# "Constants"): the next pair pulls its node down once it carries TRIGGER times the load
# current; a falling input has switched its pair when the other side keeps STEER_SHARE of the
# tail current; the RC form's delay factor.
TRIGGER = 5.0
STEER_SHARE = 0.05
RC_FACTOR = 0.9

# supply current the model does not compute (Regora: architecture, section 12, Budgets); with a
# control path the front end gives its own current in place of its allowance
ALLOWANCES_A = {
    "control path": 60e-6,
    "d2s": 350e-6,
}

# the search's pairings (Regora: architecture, section 6, Search): name -> corner, VDD, T and
# resistor corner; every pairing is judged over the tune bench's steps
SEARCH_PAIRINGS = {
    **{f"{end}_{c}_{v:.2f}V_{t:g}C": (c, v, float(t), "typ")
       for end in ("lo", "hi") for c, v in (("ss", 1.08), ("ff", 1.32)) for t in (-40, 125)},
    "tt_1.20V_27C": ("tt", 1.20, 27.0, "typ"),
    "wcs_ss_1.08V_125C": ("ss", 1.08, 125.0, "wcs"),
    "bcs_ff_1.32V_125C": ("ff", 1.32, 125.0, "bcs"),
}

# the five PVT points that decide the range (Regora: architecture, section 4)
DECIDING_POINTS = (
    ("tt", 1.20, 27.0),
    ("ss", 1.08, 125.0),
    ("ss", 1.08, -40.0),
    ("ff", 1.32, -40.0),
    ("ff", 1.32, 125.0),
)

NMOS, PMOS = tables.DEVICES
CORNERS = ("tt", "ss", "ff", "sf", "fs")
V_TOP = float(tables.GRID["vgs"][0][-1])
VSB_TOP = float(tables.GRID["vsb"][0][-1])
VOLTAGE_POINTS = 111     # a node's voltage grid from 0 to VDD
GATE_STEP = 0.01         # grid on which a device's current is inverted for its VGS
BALANCE_STEP = 0.01      # the same for the balance, whose gain decides live or dead
# tail node grid of the balance: geometric near 0, where a weak ring's tail sits at a few mV
TAIL_NODES = np.concatenate([[0.0], np.geomspace(1e-4, 0.05, 40),
                             np.linspace(0.06, float(tables.GRID["vsb"][0][-1]), 30)])
TAIL_POINTS = 101        # tail VDS grid of a pulled-down cell
LOW_MARGIN = 0.005       # a pulled-down node sits this far above the tail node
TOP_MARGIN = 0.002       # a node's top, below VDD, where the off pair lets go of it
TOP_PASSES = 2           # passes of the fall and the top it starts from


class ModelError(ValueError):
    """The model cannot give a figure at this point; the message names the point and the cause."""


# the forms

def rc_frequency(r_load, cl, n=N_STAGES):
    """f of n stages whose delay is the load's RC: td = cl * r_load, f = 1/(2 n td)."""
    return 1.0 / (2 * n * cl * r_load)


def starved_frequency(current, swing, cl, n=N_STAGES):
    """The paper's closed current-starved form: f of n stages whose node slews across the swing
    with the current; the model integrates the same form over the edge."""
    return current / (2 * n * swing * cl)


def delay_frequency(td, n=N_STAGES):
    """f of n stages of delay td: f = 1/(2 n td)."""
    return 1.0 / (2 * n * td)


def corner_name(corner: str) -> str:
    """The tables' name of a process corner: tt and mos_tt both give mos_tt."""
    return corner if corner.startswith("mos_") else f"mos_{corner}"


@dataclass
class Prediction:
    """What the model gives at one corner, VDD, T and vg. SI units throughout."""
    corner: str
    vdd: float
    t: float
    vg: float
    live: bool
    f: float | None            # None when dead
    td: float | None
    form: str                  # the form that gives f: "current-starved" or "rc"
    regime: str                # "current-source load" or "triode load" (architecture, section 4)
    f_rc: float
    f_starved: float
    r_load: float              # small-signal resistance of a ring node at the balance
    swing: float               # single-ended swing of a ring node, current-starved form
    v_low: float               # node pulled down
    v_top: float               # node at the end of its rise
    v_on: float                # switching level: the next pair pulls its node down
    v_tail_low: float          # tail node of a cell whose outputs are pulled down
    i_load: float              # one side's loads with the node pulled down
    t_rise: float              # rise across the switching step
    t_fall: float              # fall across the steering step
    steer: float               # steering step of a pair carrying the tail current
    i_switched: float          # one cell's tail current, switched
    cl: float                  # node capacitance of the form: over the swing, or at the balance
    cl_balance: float
    cl_parts: dict = field(default_factory=dict)
    gain: float = 0.0
    gain_min: float = GAIN_MIN
    vbn: float = 0.0
    vcm: float = 0.0           # output and input common mode at balance
    v_tail: float = 0.0
    i_tail: float = 0.0        # one cell's tail current at balance
    idd: float = 0.0
    idd_parts: dict = field(default_factory=dict)
    vctrl: float | None = None   # with a control path: the input, its resistor corner and vr
    res: str | None = None
    vr: float | None = None
    i_ctrl: float | None = None      # control current vr/R
    i_replica: float | None = None   # the replica's current, which sets the loads'
    ratio: float = 1.0               # the reference's ratio: the tail current is itail times it

    def as_dict(self) -> dict:
        return asdict(self)


def _through(predictions, point, res):
    """Predictions made at the front end's vg: their vctrl, vr, control current and the control
    path's own supply current in place of its allowance."""
    for k, p in enumerate(predictions):
        p.vctrl, p.res, p.vr = float(point.vctrl[k]), res, float(point.vr[k])
        p.i_ctrl, p.i_replica = float(point.i_ctrl[k]), float(point.i_replica[k])
        p.idd_parts["control path"] = float(point.i_supply[k])
        p.idd = sum(p.idd_parts.values())


# vectorized helpers

def _first_reach(x, y, target):
    """Per row of y (rising along the last axis over the grid x, 1-D or per row), the x where
    it first reaches target, linear between grid points; nan where a row never does."""
    y = np.asarray(y, float)
    target = np.broadcast_to(np.asarray(target, float), y.shape[:-1])
    x = np.broadcast_to(np.asarray(x, float), y.shape)
    above = y >= target[..., None]
    reached = above.any(axis=-1)
    k = np.argmax(above, axis=-1)
    k1 = np.clip(k, 1, y.shape[-1] - 1)[..., None]
    y0 = np.take_along_axis(y, k1 - 1, -1)[..., 0]
    y1 = np.take_along_axis(y, k1, -1)[..., 0]
    x0 = np.take_along_axis(x, k1 - 1, -1)[..., 0]
    x1 = np.take_along_axis(x, k1, -1)[..., 0]
    with np.errstate(divide="ignore", invalid="ignore"):
        w = np.clip(np.where(y1 != y0, (target - y0) / (y1 - y0), 0.0), 0.0, 1.0)
    out = np.where(k == 0, x[..., 0], x0 + (x1 - x0) * w)
    return np.where(reached, out, np.nan)


def _cumulative(dx, y):
    """Trapezoid integral of the rows of y from the first grid point, step dx per row."""
    c = np.cumsum((y[..., 1:] + y[..., :-1]) / 2, axis=-1) * np.asarray(dx)[..., None]
    return np.concatenate([np.zeros(y.shape[:-1] + (1,)), c], axis=-1)


def _at(dx, rows, v):
    """Per row, the value of rows (on the grid 0, dx, 2 dx, ...) at v, linear."""
    n = rows.shape[-1]
    s = np.clip(np.asarray(v) / dx, 0.0, n - 1 - 1e-9)
    k = np.floor(s).astype(int)
    w = s - k
    r0 = np.take_along_axis(rows, k[..., None], -1)[..., 0]
    r1 = np.take_along_axis(rows, np.minimum(k + 1, n - 1)[..., None], -1)[..., 0]
    return r0 + (r1 - r0) * w


_TABLES = {}


class _Group:
    """The slices of one design's devices at one corner and temperature."""

    def __init__(self, model, corner, t):
        self.corner, self.t = corner, t
        self._model = model
        self._slices = {}

    def __call__(self, group, name, vgs, vds, vsb=0.0):
        key = (group, name)
        if key not in self._slices:
            d = self._model.design.groups[group]
            device = PMOS if group in ("load", "diode") else NMOS
            self._slices[key] = self._model.table(device, self.corner).slice(
                name, d.w, d.nf, d.l, self.t)
        vgs, vds, vsb = (np.clip(np.asarray(v, float), 0.0, None) for v in (vgs, vds, vsb))
        return self._slices[key](vgs, vds, vsb)


class Model:
    """The ring of a design point (regora.design.Design) on the tables in folder. Without a
    control path the input is the load-gate voltage vg; with one, vctrl goes through the front
    end to vg."""

    def __init__(self, design, wiring_f: float = WIRING_F, margin: float = 0.0,
                 folder: str = tables.TABLES_DIR, reference=None):
        """reference gives the reference current's ratio at a corner, VDD and T
        (regora.reference.Spread); the tail current there is itail times it. None is the ideal
        reference of the benches."""
        self.design = design
        self.wiring_f = wiring_f
        self.margin = margin
        self.folder = folder
        self.reference = reference
        self._groups = {}
        self._front_end = None

    def table(self, device, corner):
        """The table of a device at a corner, shared by every model on the same folder, because
        reading a field costs tens of ms and a search builds a model a trial."""
        key = (device, corner_name(corner), self.folder)
        if key not in _TABLES:
            _TABLES[key] = tables.Table(device, key[1], self.folder)
        return _TABLES[key]

    def group(self, corner, t):
        """The table slices at a corner and temperature, cut once and kept."""
        corner = corner_name(corner)
        if corner[4:] not in CORNERS:
            raise tables.TablesError(f"corner {corner[4:]}: want one of {', '.join(CORNERS)}")
        key = (corner, float(t))
        if key not in self._groups:
            self._groups[key] = _Group(self, corner, float(t))
        return self._groups[key]

    @property
    def front_end(self):
        if not self.design.has_ctrl:
            raise DesignError(f"{self.design.path}: ctrl: this design has no control path, so "
                              "the model takes the load-gate voltage vg")
        if self._front_end is None:
            from regora import frontend
            self._front_end = frontend.FrontEnd(self.design, self.folder, tables_from=self.table,
                                                reference=self.reference)
        return self._front_end

    def _loads(self, g, vdd, vg, vsd, name="id"):
        """A field of one side's loads (the triode PMOS and the diode beside it) at VSD."""
        vsd = np.asarray(vsd, float)
        value = g("load", name, vdd - vg, vsd)
        if self.design.has_diode:
            value = value + g("diode", "cdiode" if name == "cdrain" else name, vsd, vsd)
        return value

    # the evaluation of every point of one corner and T

    def ratio(self, corner, vdd, t):
        """The reference current's ratio at a point: 1 with the ideal reference."""
        if self.reference is None:
            return 1.0
        return float(self.reference.ratio(corner_name(corner)[4:], float(vdd), float(t)))

    def _solve(self, corner, t, vdd, vg, ratio=1.0):
        """Every figure at one corner and T for arrays vdd and vg (same shape, 1-D), with the
        tail current itail times ratio."""
        g = self.group(corner, t)
        d = self.design
        vdd = np.asarray(vdd, float)
        vg = np.asarray(vg, float)
        where = f"{corner_name(corner)} at {t:g} C"
        if np.any(vdd > V_TOP) or np.any(vdd <= 0):
            raise tables.OffGrid(f"{where}: vdd = {vdd.max():g} V is off the table grid "
                                 f"(above 0 to {V_TOP:g} V)")
        if np.any(vg < 0) or np.any(vg > vdd):
            raise tables.OffGrid(f"{where}: vg = {vg.max():g} V is outside 0 to VDD")
        itail = d.itail_ua * 1e-6 * ratio
        gates = np.arange(0.0, V_TOP + GATE_STEP / 2, GATE_STEP)

        # reference diode: vbn
        fine = np.arange(0.0, V_TOP + BALANCE_STEP / 2, BALANCE_STEP)
        i_diode = g("tail", "id", fine, fine)
        vbn = float(_first_reach(fine, i_diode, itail))
        if not np.isfinite(vbn):
            raise tables.OffGrid(f"{where}: the tail mirror cannot carry {d.itail_ua:g} uA within "
                                 f"the table's reach ({i_diode[-1] * 1e6:.3g} uA at {V_TOP:g} V)")

        # balance: each side carries half the tail current, inputs and outputs at vcm
        vt = TAIL_NODES
        i_t = g("tail", "id", vbn, vt)
        vgs_pair = _first_reach(fine, g("pair", "id", fine[None, :], fine[None, :], vt[:, None]),
                                i_t / 2)
        vcm_of = vt + vgs_pair
        vsd = np.clip(vdd[:, None] - vcm_of[None, :], 0.0, V_TOP)
        residual = self._loads(g, vdd[:, None], vg[:, None], vsd) - i_t[None, :] / 2
        residual = np.where(np.isfinite(vcm_of)[None, :] & (vcm_of[None, :] < vdd[:, None]),
                            residual, -1.0)
        v_tail = _first_reach(vt, -residual, 0.0)
        bad = ~np.isfinite(v_tail)
        if bad.any():
            raise tables.OffGrid(f"{NMOS} {corner_name(corner)}: vsb = the tail node above "
                                 f"{VSB_TOP:g} V is off the table grid (0 to {VSB_TOP:g} V) at "
                                 f"vdd {vdd[bad][0]:g} V, vg {vg[bad][0]:g} V")
        i_tail = np.interp(v_tail, vt, i_t)
        vcm = np.interp(v_tail, vt, vcm_of)
        vgs_b = vcm - v_tail
        vsd_b = vdd - vcm

        # loop gain and node capacitance at the balance
        gm = g("pair", "gm", vgs_b, vgs_b, v_tail)
        conductance = g("pair", "gds", vgs_b, vgs_b, v_tail) + self._loads(g, vdd, vg, vsd_b, "gds")
        if d.has_diode:
            conductance = conductance + g("diode", "gm", vsd_b, vsd_b)
        gain = gm / conductance
        c_parts_b = {
            "pair drain": g("pair", "cdrain", vgs_b, vgs_b, v_tail),
            "load drain": self._loads(g, vdd, vg, vsd_b, "cdrain"),
            "next pair gate": g("pair", "cgate", vgs_b, vgs_b, v_tail),
        }
        c_b = sum(c_parts_b.values()) + self.wiring_f
        r_load = 1.0 / conductance
        f_rc = RC_FACTOR * PHASE_FACTOR * rc_frequency(r_load, c_b)

        # the switched cell: its tail current and the steering step
        i_sw = g("tail", "id", vbn, vdd / 2)
        vsbs = tables.GRID["vsb"][0]
        supplies, which = np.unique(vdd, return_inverse=True)
        curves = g("pair", "id", gates[None, None, :], (supplies / 2)[:, None, None],
                   vsbs[None, :, None])[which]
        on_vgs = _first_reach(gates, curves, ((1 - STEER_SHARE) * i_sw)[:, None])
        off_vgs = _first_reach(gates, curves, (STEER_SHARE * i_sw)[:, None])
        # the tail node where the on side's VGS fits under VDD
        node = _first_reach(vsbs, -(vsbs[None, :] + on_vgs - vdd[:, None]), 0.0)
        node = np.where(np.isfinite(node), node, vsbs[-1])
        steer = _at(vsbs[1], on_vgs, node) - _at(vsbs[1], off_vgs, node)

        # a ring node's voltage grid, its loads and its capacitance
        dv = vdd / (VOLTAGE_POINTS - 1)
        v = dv[:, None] * np.arange(VOLTAGE_POINTS)[None, :]
        load_i = self._loads(g, vdd[:, None], vg[:, None], vdd[:, None] - v)
        i_full = load_i[:, 0]

        # pulled down: the tail carries what the loads give, in triode, or the loads carry the
        # whole tail current higher up
        tail_vds = np.linspace(0.0, VSB_TOP, TAIL_POINTS)
        tail_i = g("tail", "id", vbn, tail_vds)
        low_tail = np.interp(np.minimum(i_full, tail_i[-1]), tail_i, tail_vds)
        carry = _first_reach(vdd[:, None] - v[:, ::-1], load_i[:, ::-1], i_sw)
        v_low = np.maximum(low_tail + LOW_MARGIN, np.where(np.isfinite(carry), vdd - carry, 0.0))
        v_low = np.minimum(v_low, vdd - 2 * dv)
        i_load = _at(dv, load_i, v_low)

        c_parts = {
            "pair drain": g("pair", "cdrain", 0.5, v - low_tail[:, None], low_tail[:, None]),
            "load drain": self._loads(g, vdd[:, None], vg[:, None], vdd[:, None] - v, "cdrain"),
            "next pair gate": g("pair", "cgate", v - low_tail[:, None], vdd[:, None] - v,
                                low_tail[:, None]),
        }
        c_v = sum(c_parts.values()) + self.wiring_f

        # rise: the node climbs on its loads until the next pair carries TRIGGER times their
        # current, then pays the next pair's gate-drain charge as that pair's drain falls
        pair_on = g("pair", "id", gates[None, :], (vdd - low_tail)[:, None], low_tail[:, None])
        with np.errstate(divide="ignore"):
            rise = _cumulative(dv, np.where(load_i > 0, c_v / load_i, np.inf))
        gd_gs = np.linspace(0.0, V_TOP, 23)
        gd = 0.5 * (g("pair", "cgate", gd_gs[None, :], gd_gs[None, :], low_tail[:, None])
                    + g("pair", "cdrain", gd_gs[None, :], gd_gs[None, :], low_tail[:, None])
                    - g("pair", "cdiode", gd_gs[None, :], gd_gs[None, :], low_tail[:, None]))
        v_on = low_tail + _first_reach(gates, pair_on, TRIGGER * i_load)
        v_on = np.minimum(np.where(np.isfinite(v_on), v_on, vdd), vdd - TOP_MARGIN)
        c_gd = np.maximum(_at(gd_gs[1], gd, np.maximum(v_on - low_tail, 0.0)), 0.0)
        t_rise = (np.maximum(_at(dv, rise, v_on) - _at(dv, rise, v_low), 0.0)
                  + c_gd * (vdd - v_low) / _at(dv, load_i, v_on))

        # fall: from the node's top with the tail current less the loads', across the steering
        # step. The top is where the rise got to in half a period, so the two are solved
        # together; a node with only a diode to pull it up stops short of VDD.
        net = i_sw[:, None] - load_i
        with np.errstate(divide="ignore"):
            fall = _cumulative(dv, np.where(net > 0, c_v / np.where(net > 0, net, 1.0), 0.0))
        v_top = vdd - TOP_MARGIN
        for _ in range(TOP_PASSES):
            top = np.minimum(v_top, vdd - TOP_MARGIN)
            start = np.maximum(top - steer, v_low)
            span = (v >= start[:, None] - dv[:, None]) & (v <= top[:, None])
            stalls = np.any(span & (net <= 0), axis=-1)
            t_fall = np.where(stalls, np.inf, _at(dv, fall, top) - _at(dv, fall, start))
            td = (t_rise + t_fall) / 2
            with np.errstate(divide="ignore"):
                f_starved = np.where(np.isfinite(td) & (td > 0), delay_frequency(td), 0.0)
            period = np.where(f_starved > 0, 1.0 / np.where(f_starved > 0, f_starved, 1.0), np.inf)
            reach = _at(dv, rise, v_low) + period / 2
            v_top = np.where(np.isfinite(reach), _first_reach(v, rise, reach), vdd)
            v_top = np.where(np.isfinite(v_top), v_top, vdd)

        # capacitance averaged over the swing, and current of the current-starved form
        charge = _cumulative(dv, c_v)
        q = _at(dv, charge, v_top) - _at(dv, charge, v_low)
        swing = v_top - v_low
        cl = np.where(swing > 0, q / np.where(swing > 0, swing, 1.0), c_b)
        idd_starved = N_STAGES * i_load + np.where(np.isfinite(period), 2 * N_STAGES * q / period, 0.0)

        rc = f_rc > f_starved
        carries = np.isfinite(carry) & (carry <= steer)
        return dict(
            vbn=np.full(vdd.shape, vbn), vcm=vcm, v_tail=v_tail, i_tail=i_tail, gain=gain,
            r_load=r_load, c_b=c_b, f_rc=f_rc, f_starved=f_starved, rc=rc, carries=carries,
            i_switched=i_sw, steer=steer, v_low=v_low, v_top=v_top, v_on=v_on, i_load=i_load,
            t_rise=t_rise, t_fall=t_fall, swing=swing, cl=cl, low_tail=low_tail,
            idd_ring=np.where(rc, N_STAGES * i_tail, idd_starved),
            c_parts={k: np.asarray(_at(dv, p, (v_low + v_top) / 2)) for k, p in c_parts.items()},
        )

    # prediction

    def predict_many(self, corner, vdd, t, vg):
        """Predictions at one corner and T for every (vdd, vg) pair (arrays or scalars)."""
        vdd, vg = np.broadcast_arrays(np.atleast_1d(np.asarray(vdd, float)),
                                      np.atleast_1d(np.asarray(vg, float)))
        supplies = np.unique(vdd)
        ratios = {v: self.ratio(corner, v, t) for v in supplies}
        if len(set(ratios.values())) == 1:
            ratio = ratios[supplies[0]]
            s = self._solve(corner, float(t), vdd, vg, ratio)
            scale = np.full(len(vdd), ratio)
        else:
            # one solve a supply, since the tail current differs between them
            s, scale = {}, np.array([ratios[v] for v in vdd])
            for v in supplies:
                pick = vdd == v
                part = self._solve(corner, float(t), vdd[pick], vg[pick], ratios[v])
                for key, value in part.items():
                    if key == "c_parts":
                        target = s.setdefault(key, {n: np.zeros(len(vdd)) for n in value})
                        for n, p in value.items():
                            target[n][pick] = p
                    else:
                        s.setdefault(key, np.zeros(len(vdd), np.asarray(value).dtype))[pick] = value
        out = []
        for k in range(len(vdd)):
            gain_min = GAIN_MIN * (1 + self.margin)
            rc = bool(s["rc"][k])
            f_form = float(s["f_rc"][k] if rc else s["f_starved"][k])
            live = bool(s["gain"][k] >= gain_min and f_form > 0)
            f = f_form if live else None
            idd_parts = {"ring": float(s["idd_ring"][k]),
                         "mirror": self.design.itail_ua * 1e-6 * float(scale[k])}
            idd_parts.update(ALLOWANCES_A)
            out.append(Prediction(
                corner=corner_name(corner), vdd=float(vdd[k]), t=float(t), vg=float(vg[k]),
                live=live, f=f, td=None if f is None else 1 / (2 * N_STAGES * f),
                form="rc" if rc else "current-starved",
                regime="triode load" if s["carries"][k] else "current-source load",
                f_rc=float(s["f_rc"][k]), f_starved=float(s["f_starved"][k]),
                r_load=float(s["r_load"][k]), swing=float(s["swing"][k]),
                v_low=float(s["v_low"][k]), v_top=float(s["v_top"][k]), v_on=float(s["v_on"][k]),
                v_tail_low=float(s["low_tail"][k]),
                i_load=float(s["i_load"][k]), t_rise=float(s["t_rise"][k]),
                t_fall=float(s["t_fall"][k]), steer=float(s["steer"][k]),
                i_switched=float(s["i_switched"][k]),
                cl=float(s["c_b"][k] if rc else s["cl"][k]), cl_balance=float(s["c_b"][k]),
                cl_parts={n: float(p[k]) for n, p in s["c_parts"].items()} | {"wiring": self.wiring_f},
                gain=float(s["gain"][k]), gain_min=gain_min, vbn=float(s["vbn"][k]),
                vcm=float(s["vcm"][k]), v_tail=float(s["v_tail"][k]),
                i_tail=float(s["i_tail"][k]), idd=sum(idd_parts.values()), idd_parts=idd_parts,
                ratio=float(scale[k])))
        return out

    def predict(self, corner, vdd, t, vg) -> Prediction:
        """The ring at one corner (tt or mos_tt), VDD (V), T (C) and load gate voltage vg (V)."""
        return self.predict_many(corner, vdd, t, vg)[0]

    def control(self, corner, vdd, t, vctrl, res="typ"):
        """Predictions through the control path: vctrl (V, scalar or array) at a resistor corner
        (typ, bcs or wcs) gives vg by the front end, then the ring."""
        vctrl = np.atleast_1d(np.asarray(vctrl, float))
        point = self.front_end.solve(corner, vdd, t, vctrl, res)
        out = self.predict_many(corner, vdd, t, np.asarray(point.vg, float))
        _through(out, point, res)
        return out

    def steps(self, corner, vdd, t, count=9, res="typ"):
        """Predictions at count equal steps of the control range (the tune bench's): of vctrl
        through the front end with a control path, else of the load-gate voltage."""
        d = self.design
        if count < 2:
            raise ModelError(f"steps {count}: want at least 2 (the two ends of the range)")
        values = np.linspace(d.vctrl_lo, d.vctrl_hi, count)
        if d.has_ctrl:
            return self.control(corner, vdd, t, values, res)
        return self.predict_many(corner, vdd, t, values)

    def design_point(self, count=9, pairings=None):
        """Predictions at the search pairings (every one, or the names given) over count steps
        of the control range: pairing name -> list of predictions. Each corner and temperature
        is solved once for all its pairings; pairings that differ only in the end they judge
        share their predictions."""
        d = self.design
        values = np.linspace(d.vctrl_lo, d.vctrl_hi, count)
        wanted = list(SEARCH_PAIRINGS) if pairings is None else list(pairings)
        runs = {}
        for name in wanted:
            corner, vdd, t, res = SEARCH_PAIRINGS[name]
            runs.setdefault((corner, t), {}).setdefault((vdd, res), []).append(name)
        out = {}
        for (corner, t), sets in runs.items():
            vdds, vgs, keys, fronts = [], [], [], []
            for (vdd, res), names in sets.items():
                if d.has_ctrl:
                    fronts.append(self.front_end.solve(corner, vdd, t, values, res))
                    vg = np.asarray(fronts[-1].vg, float)
                else:
                    vg = values
                vdds.append(np.full(count, vdd))
                vgs.append(vg)
                keys.append((vdd, res, names))
            preds = self.predict_many(corner, np.concatenate(vdds), t, np.concatenate(vgs))
            for k, (vdd, res, names) in enumerate(keys):
                chunk = preds[k * count:(k + 1) * count]
                if d.has_ctrl:
                    _through(chunk, fronts[k], res)
                for name in names:
                    out[name] = chunk
        return {name: out[name] for name in wanted}

    def ends(self, corner, vdd, t, res="typ"):
        """Predictions at vctrl_lo and vctrl_hi."""
        return tuple(self.steps(corner, vdd, t, 2, res))

    def live(self, corner, vdd, t, res="typ") -> bool:
        """The loop-gain condition at both ends of the range."""
        return all(p.live for p in self.ends(corner, vdd, t, res))
