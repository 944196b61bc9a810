"""Analytic model of the five-stage differential ring on the device tables.

For a design point at a corner, VDD, T and load gate voltage vg, the model solves the stage's
balanced operating point from the tables, finds the swing that the loads and the headroom allow,
and gives the stage delay and f by the RC and the current-starved forms, the loop gain and the
supply current. Every device term is read at the device's own finger width, finger count and
length.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.optimize import brentq

from regora import tables
from regora.design import DesignError

N_STAGES = 5
# 1/cos(180/N degrees): the gain a stage needs for a single-pole ring of five to oscillate
GAIN_MIN = 1.0 / math.cos(math.pi / N_STAGES)

# Mean wiring of the ten ring nodes of the extracted ring, from `python -m checks.netcap` on
# build/signoff/vco/netlists/ring.spice of the `make test` run at f1e5470 (8.57 to 15.34 fF a
# node; Layout, section "Results")
WIRING_F = 11.0e-15

# supply current the model does not compute yet (Regora: architecture, section 12, Budgets)
ALLOWANCES_A = {
    "control path": 60e-6,
    "d2s": 350e-6,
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
VOLTAGE_STEP = 0.002     # grid on which a device's current is inverted for its VGS
SOLVE_XTOL = 1e-6


class ModelError(ValueError):
    """The model cannot give a figure at this point; the message names the point and the cause."""


# the two forms

def rc_frequency(r_load, cl, n=N_STAGES):
    """f of n stages whose delay is the load's RC: td = cl * r_load, f = 1/(2 n td)."""
    return 1.0 / (2 * n * cl * r_load)


def starved_frequency(current, swing, cl, n=N_STAGES):
    """f of n stages whose node slews across the swing with the tail current."""
    return current / (2 * n * swing * cl)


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
    form: str                  # the form that gives f: "rc" or "current-starved"
    regime: str                # "triode load" or "starved tail"
    f_rc: float
    f_starved: float
    r_load: float              # large-signal VSD/I of one side's loads at the swing
    swing: float               # single-ended swing of a ring node
    headroom: float            # largest swing before the low side reaches the tail node
    clamped: bool              # the headroom, not the load, sets the swing
    cl: float
    cl_parts: dict = field(default_factory=dict)
    gain: float = 0.0
    gain_min: float = GAIN_MIN
    vbn: float = 0.0
    vcm: float = 0.0           # output and input common mode at balance
    v_tail: float = 0.0
    i_tail: float = 0.0        # one cell's tail current at balance
    i_load_headroom: float = 0.0
    idd: float = 0.0
    idd_parts: dict = field(default_factory=dict)

    def as_dict(self) -> dict:
        return asdict(self)


class Model:
    """The ring of a design point (regora.design.Design) on the tables in folder. The design's
    loads must sit on the load-gate voltage; a design with a control path raises DesignError."""

    def __init__(self, design, wiring_f: float = WIRING_F, margin: float = 0.0,
                 folder: str = tables.TABLES_DIR):
        if design.has_ctrl:
            raise DesignError(f"{design.path}: ctrl: the ring model takes the load-gate voltage, "
                              "and its control-path front end is not built yet "
                              "(Release 1, step 2c)")
        self.design = design
        self.wiring_f = wiring_f
        self.margin = margin
        self.folder = folder
        self._tables = {}

    def table(self, device, corner):
        key = (device, corner_name(corner))
        if key not in self._tables:
            self._tables[key] = tables.Table(device, key[1], self.folder)
        return self._tables[key]

    # device terms

    def _sized(self, device, group, corner, name, vgs, vds, vsb, t):
        d = self.design.groups[group]
        return self.table(device, corner).sized(name, d.w, d.nf, vgs, vds, d.l, vsb, t)

    def _loads(self, corner, vdd, vg, vsd, t, name="id"):
        """A field of one side's loads (the triode PMOS and the diode beside it) at VSD."""
        vsd = np.asarray(vsd, dtype=float)
        value = self._sized(PMOS, "load", corner, name, vdd - vg, vsd, 0.0, t)
        if self.design.has_diode:
            value = value + self._sized(PMOS, "diode", corner, name, vsd, vsd, 0.0, t)
        return value

    def _invert(self, what, current, volts, currents):
        """The voltage at which a rising current curve reaches current."""
        if not currents[-1] >= current:
            raise tables.OffGrid(f"{what}: {current * 1e6:.3g} uA is beyond the table's reach "
                                 f"({currents[-1] * 1e6:.3g} uA at {volts[-1]:g} V)")
        k = int(np.argmax(currents >= current))
        if k == 0:
            return float(volts[0])
        x0, x1, y0, y1 = volts[k - 1], volts[k], currents[k - 1], currents[k]
        return float(x0 + (x1 - x0) * (current - y0) / (y1 - y0))

    def _vgs_grid(self):
        top = tables.GRID["vgs"][0][-1]
        return np.arange(0.0, top + VOLTAGE_STEP / 2, VOLTAGE_STEP)

    def mirror_gate(self, corner, t):
        """vbn: the gate of the reference diode (MN0's size) carrying itail."""
        v = self._vgs_grid()
        i = self._sized(NMOS, "tail", corner, "id", v, v, 0.0, t)
        return self._invert(f"{corner} tail mirror at {t:g} C",
                            self.design.itail_ua * 1e-6, v, i)

    def pair_vgs(self, corner, current, v_tail, t):
        """VGS of one pair device carrying current with its source at v_tail, its gate and drain
        at the same common mode."""
        v = self._vgs_grid()
        i = self._sized(NMOS, "pair", corner, "id", v, v, v_tail, t)
        return self._invert(f"{corner} pair at VSB {v_tail:.3f} V and {t:g} C", current, v, i)

    # operating point

    def balance(self, corner, vdd, t, vg, vbn):
        """The balanced stage: each pair device and each side's loads carry half the tail
        current, with input and output at the same common mode (as in the ring). Returns
        (vcm, v_tail, i_tail)."""
        vsb_top = float(tables.GRID["vsb"][0][-1])

        def state(v_tail):
            i_tail = float(self._sized(NMOS, "tail", corner, "id", vbn, v_tail, 0.0, t))
            vcm = v_tail + self.pair_vgs(corner, i_tail / 2, v_tail, t)
            return vcm, i_tail

        def residual(v_tail):
            vcm, i_tail = state(v_tail)
            if vcm >= vdd:
                return -i_tail / 2 - (vcm - vdd)
            return float(self._loads(corner, vdd, vg, vdd - vcm, t)) - i_tail / 2

        top = min(vsb_top, vdd)
        if residual(top) > 0:
            raise tables.OffGrid(f"{NMOS} {corner_name(corner)}: vsb = the tail node above "
                                 f"{top:g} V is off the table grid (0 to {vsb_top:g} V)")
        v_tail = brentq(residual, 0.0, top, xtol=SOLVE_XTOL)
        vcm, i_tail = state(v_tail)
        return vcm, v_tail, i_tail

    def headroom(self, corner, vdd, t, i_tail):
        """Largest swing: the low output cannot fall below the tail node, which sits the VGS of
        the whole tail current below the high input (at VDD)."""
        vsb_top = float(tables.GRID["vsb"][0][-1])

        def residual(v_tail):
            i = self._sized(NMOS, "pair", corner, "id", vdd - v_tail, vdd - v_tail, v_tail, t)
            return float(i) - i_tail

        top = min(vsb_top, vdd)
        if residual(top) > 0:
            raise tables.OffGrid(f"{NMOS} {corner_name(corner)}: vsb = the switched tail node "
                                 f"above {top:g} V is off the table grid (0 to {vsb_top:g} V)")
        return vdd - brentq(residual, 0.0, top, xtol=SOLVE_XTOL)

    def node_capacitance(self, corner, vdd, t, vg, vcm, v_tail):
        """One ring node at balance: the driving cell's pair drain, triode load drain and
        diode (gate and drain), the driven cell's pair gate, and the wiring."""
        vgs, vsd = vcm - v_tail, vdd - vcm
        parts = {
            "pair drain": float(self._sized(NMOS, "pair", corner, "cdrain", vgs, vgs, v_tail, t)),
            "load drain": float(self._sized(PMOS, "load", corner, "cdrain", vdd - vg, vsd, 0.0, t)),
        }
        if self.design.has_diode:
            parts["diode"] = float(self._sized(PMOS, "diode", corner, "cdiode", vsd, vsd, 0.0, t))
        parts["next pair gate"] = float(self._sized(NMOS, "pair", corner, "cgate", vgs, vgs,
                                                    v_tail, t))
        parts["wiring"] = self.wiring_f
        return sum(parts.values()), parts

    def loop_gain(self, corner, vdd, t, vg, vcm, v_tail):
        """gm of a pair device over the conductance of its drain node at balance."""
        vgs, vsd = vcm - v_tail, vdd - vcm
        gm = float(self._sized(NMOS, "pair", corner, "gm", vgs, vgs, v_tail, t))
        g = (float(self._sized(NMOS, "pair", corner, "gds", vgs, vgs, v_tail, t))
             + float(self._loads(corner, vdd, vg, vsd, t, "gds")))
        if self.design.has_diode:
            g += float(self._sized(PMOS, "diode", corner, "gm", vsd, vsd, 0.0, t))
        return gm / g

    # prediction

    def predict(self, corner, vdd, t, vg) -> Prediction:
        """The ring at one corner (tt or mos_tt), VDD (V), T (C) and load gate voltage vg (V)."""
        vbn = self.mirror_gate(corner, t)
        vcm, v_tail, i_tail = self.balance(corner, vdd, t, vg, vbn)
        head = self.headroom(corner, vdd, t, i_tail)
        i_head = float(self._loads(corner, vdd, vg, head, t))
        clamped = i_head < i_tail
        if clamped:
            swing = head
        else:
            v = np.append(np.arange(VOLTAGE_STEP, head, VOLTAGE_STEP), head)
            swing = self._invert(f"{corner} loads at vg {vg:g} V", i_tail, v,
                                 self._loads(corner, vdd, vg, v, t))
        r_load = swing / float(self._loads(corner, vdd, vg, swing, t))
        cl, cl_parts = self.node_capacitance(corner, vdd, t, vg, vcm, v_tail)
        f_rc = rc_frequency(r_load, cl)
        f_starved = starved_frequency(i_tail, swing, cl)
        form = "current-starved" if clamped else "rc"
        gain = self.loop_gain(corner, vdd, t, vg, vcm, v_tail)
        live = gain >= GAIN_MIN * (1 + self.margin)
        f = (f_starved if clamped else f_rc) if live else None
        i_mirror = float(self._sized(NMOS, "tail", corner, "id", vbn, vbn, 0.0, t))
        regime = "starved tail" if i_head < i_mirror / 2 else "triode load"
        idd_parts = {"ring": N_STAGES * i_tail, "mirror": self.design.itail_ua * 1e-6}
        idd_parts.update(ALLOWANCES_A)
        return Prediction(
            corner=corner_name(corner), vdd=vdd, t=t, vg=vg, live=live, f=f,
            td=None if f is None else 1 / (2 * N_STAGES * f), form=form, regime=regime,
            f_rc=f_rc, f_starved=f_starved, r_load=r_load, swing=swing, headroom=head,
            clamped=clamped, cl=cl, cl_parts=cl_parts, gain=gain,
            gain_min=GAIN_MIN * (1 + self.margin), vbn=vbn, vcm=vcm, v_tail=v_tail,
            i_tail=i_tail, i_load_headroom=i_head, idd=sum(idd_parts.values()),
            idd_parts=idd_parts)

    def ends(self, corner, vdd, t):
        """Predictions at vctrl_lo and vctrl_hi, the load gates on vctrl."""
        d = self.design
        return self.predict(corner, vdd, t, d.vctrl_lo), self.predict(corner, vdd, t, d.vctrl_hi)

    def live(self, corner, vdd, t) -> bool:
        """The loop-gain condition at both ends of the range."""
        return all(p.live for p in self.ends(corner, vdd, t))

    def steps(self, corner, vdd, t, count=9):
        """Predictions at count equal steps of vctrl over the range (the tune bench's)."""
        d = self.design
        return [self.predict(corner, vdd, t, v)
                for v in np.linspace(d.vctrl_lo, d.vctrl_hi, count)]
