"""Design point files (designs/NAME.yaml): the single source of every size.

A design point names each device group of the delay cell with its total width w (um),
length l (um) and finger count nf, and the longest end dummy gate (dummies.l_max, um). Every
reader (annotate, netlist, layout) loads it through load(), which stops on the first fault with
one line naming the file and the field. The kit's minimum sizes are those of sg13_lv_nmos and
sg13_lv_pmos in the SG13G2 Layout Rules (Act.a: Activ width 0.15 um; Gat.a1, Gat.a2: gate
length 0.13 um). The control path's resistor and capacitor follow Rppd.a, Rppd.e, MIM.a, MIM.f and
MIM.g of the same document.
"""
from __future__ import annotations

import math
import os
from dataclasses import dataclass

import yaml

W_MIN_UM = 0.15          # SG13G2 Layout Rules, Act.a (per finger)
L_MIN_UM = 0.13          # SG13G2 Layout Rules, Gat.a1 and Gat.a2
GRID_UM = 0.005          # the kit's manufacturing grid
W_MAX_UM = 200.0         # largest total width the cell generator draws
L_MAX_UM = 10.0          # largest length the cell generator draws
NF_MAX = 64

# device group -> (devices, kind, required)
GROUPS = {
    "pair": (("MN1", "MN2"), "nmos", True),
    "load": (("MP1", "MP2"), "pmos", True),
    "diode": (("MP3", "MP4"), "pmos", False),
    "tail": (("MN0",), "nmos", True),
}
# control path: group -> (instances, kind); every group is required once the section is there
CTRL_GROUPS = {
    "bias_n": (("MB1",), "nmos"),
    "bias_p": (("MB2",), "pmos"),
    "ota_tail": (("MT",), "pmos"),
    "ota_pair": (("MA", "MB"), "pmos"),
    "ota_load": (("MC", "MD"), "nmos"),
    "ota_gain": (("ME",), "nmos"),
    "ota_gain_load": (("MF",), "pmos"),
    "comp": (("CC",), "cmim"),
    "servo": (("MS",), "nmos"),
    "res": (("R1",), "rppd"),
    "offset": (("MO",), "pmos"),
    "mirror_p": (("MP1", "MP2"), "pmos"),
    "mirror_n": (("MN1",), "nmos"),
    "mirror_n_out": (("MN2",), "nmos"),
    "replica": (("MR",), "pmos"),
    "logic_n": (("MI1", "MI3", "MI5", "MI7", "MI8"), "nmos"),
    "logic_p": (("MI2", "MI4", "MI6", "MI9", "MI10"), "pmos"),
    "switch_n": (("MG1", "MG4"), "nmos"),
    "switch_p": (("MG2", "MG5"), "pmos"),
    "hold": (("MG3", "MG6", "MD1"), "nmos"),
    "kick": (("MK",), "nmos"),
    "delay_source": (("MD2",), "pmos"),
    "delay_switch": (("MD3",), "pmos"),
    "delay_cap": (("MDC",), "pmos"),
}
RPPD_W_MIN_UM = 0.5      # Rppd.a
RPPD_L_MIN_UM = 0.5      # Rppd.e, the salicide block that sets the body
RPPD_L_MAX_UM = 500.0    # longest body the generator is meant to fold
MIM_W_MIN_UM = 1.14      # MIM.a
MIM_AREA_MIN_UM2 = 1.3   # MIM.f
MIM_AREA_MAX_UM2 = 5625.0   # MIM.g
PASSIVE_KEYS = {"w", "l"}

TOP_KEYS = {"name", "origin", "dcell", "dummies", "operating", "ctrl", "sized", "prediction"}
DEVICE_KEYS = {"w", "l", "nf"}
OPERATING_KEYS = {"itail_ua", "vctrl_lo", "vctrl_hi"}
SENSES = ("rising", "falling")
PREDICTION_KEYS = {"f", "idd_fmax_ma"}
DUMMY_KEYS = {"l_max"}


class DesignError(Exception):
    """A fault in a design point file: str() is the one line shown to the user."""


@dataclass(frozen=True)
class Device:
    w: float     # total width, um
    l: float     # length, um
    nf: int      # fingers
    dummy_l: float   # end dummy gates, um: l, up to the design's dummies.l_max

    @property
    def wf(self) -> float:
        """Width of one finger, um."""
        return self.w / self.nf


@dataclass(frozen=True)
class Passive:
    w: float     # um
    l: float     # um


@dataclass(frozen=True)
class Design:
    path: str
    name: str
    origin: str
    groups: dict          # group name -> Device
    dummy_l_max: float    # longest end dummy gate, um (schematic MD1, MD2 and every layout row)
    itail_ua: float
    vctrl_lo: float
    vctrl_hi: float
    ctrl: dict | None = None     # control-path group -> Device or Passive; None for a bare ring
    sense: str | None = None     # of f against vctrl, as the sizer states it
    sized: dict | None = None    # the sizer's record: spec, seed, trials and what it reached
    prediction: dict | None = None   # pairing -> {"f": MHz at each step (None dead), "idd_fmax_ma"}

    @property
    def has_ctrl(self) -> bool:
        return self.ctrl is not None

    def ctrl_devices(self):
        """(instance, kind, group, size) for every element of the control path."""
        if self.ctrl is None:
            return
        for g, (names, kind) in CTRL_GROUPS.items():
            for n in names:
                yield n, kind, g, self.ctrl[g]

    @property
    def has_diode(self) -> bool:
        return "diode" in self.groups

    def devices(self):
        """(instance, kind, group, Device) for every device of the delay cell."""
        for g, (names, kind, _req) in GROUPS.items():
            if g in self.groups:
                for n in names:
                    yield n, kind, g, self.groups[g]


def _fail(path, field, msg):
    raise DesignError(f"{path}: {field}: {msg}")


def _number(path, field, v):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        _fail(path, field, f"expected a number, got {v!r}")
    return float(v)


def _on_grid(x):
    return abs(x / GRID_UM - round(x / GRID_UM)) < 1e-6


def _dummies(path, raw):
    """The longest end dummy gate, um. Schematic and layout both read it, and the kit's LVS deck
    compares the pair's dummies, so it is a size of the design point rather than a layout rule."""
    d = raw.get("dummies")
    if d is None:
        _fail(path, "dummies", "missing")
    if not isinstance(d, dict):
        _fail(path, "dummies", f"expected a mapping of l_max, got {d!r}")
    for k in d:
        if k not in DUMMY_KEYS:
            _fail(path, f"dummies.{k}", "unknown key (expected l_max)")
    if "l_max" not in d:
        _fail(path, "dummies.l_max", "missing")
    l_max = _number(path, "dummies.l_max", d["l_max"])
    if l_max < L_MIN_UM - 1e-9:
        _fail(path, "dummies.l_max", f"{l_max:g} um is below the kit's minimum length {L_MIN_UM} um")
    if l_max > L_MAX_UM + 1e-9:
        _fail(path, "dummies.l_max", f"{l_max:g} um is above {L_MAX_UM} um, the longest the generator draws")
    if not _on_grid(l_max):
        _fail(path, "dummies.l_max", f"{l_max:g} um is off the kit's {GRID_UM} um grid")
    return l_max


def _device(path, field, d, dummy_l_max):
    if not isinstance(d, dict):
        _fail(path, field, f"expected a mapping of w, l, nf, got {d!r}")
    for k in d:
        if k not in DEVICE_KEYS:
            _fail(path, f"{field}.{k}", "unknown key (expected w, l, nf)")
    for k in ("w", "l", "nf"):
        if k not in d:
            _fail(path, f"{field}.{k}", "missing")
    w = _number(path, f"{field}.w", d["w"])
    l = _number(path, f"{field}.l", d["l"])
    nf = d["nf"]
    if isinstance(nf, bool) or not isinstance(nf, int):
        _fail(path, f"{field}.nf", f"expected a whole number of fingers, got {nf!r}")
    if not 1 <= nf <= NF_MAX:
        _fail(path, f"{field}.nf", f"{nf} fingers is outside 1 to {NF_MAX}")
    if l < L_MIN_UM - 1e-9:
        _fail(path, f"{field}.l", f"{l:g} um is below the kit's minimum length {L_MIN_UM} um")
    if l > L_MAX_UM + 1e-9:
        _fail(path, f"{field}.l", f"{l:g} um is above {L_MAX_UM} um, the longest the generator draws")
    if w < W_MIN_UM - 1e-9:
        _fail(path, f"{field}.w", f"{w:g} um is below the kit's minimum width {W_MIN_UM} um")
    if w > W_MAX_UM + 1e-9:
        _fail(path, f"{field}.w", f"{w:g} um is above {W_MAX_UM} um, the widest the generator draws")
    if w / nf < W_MIN_UM - 1e-9:
        _fail(path, f"{field}.w", f"{w:g} um in {nf} fingers gives {w / nf:g} um a finger, "
                                  f"below the kit's minimum width {W_MIN_UM} um")
    if not _on_grid(l):
        _fail(path, f"{field}.l", f"{l:g} um is off the kit's {GRID_UM} um grid")
    if not _on_grid(w / nf):
        _fail(path, f"{field}.w", f"{w:g} um in {nf} fingers gives {w / nf:g} um a finger, "
                                  f"off the kit's {GRID_UM} um grid")
    return Device(w=w, l=l, nf=nf, dummy_l=min(l, dummy_l_max))


def _passive(path, field, d, kind):
    if not isinstance(d, dict):
        _fail(path, field, f"expected a mapping of w, l, got {d!r}")
    for k in d:
        if k not in PASSIVE_KEYS:
            _fail(path, f"{field}.{k}", "unknown key (expected w, l)")
    for k in ("w", "l"):
        if k not in d:
            _fail(path, f"{field}.{k}", "missing")
    w = _number(path, f"{field}.w", d["w"])
    l = _number(path, f"{field}.l", d["l"])
    if kind == "rppd":
        if w < RPPD_W_MIN_UM - 1e-9:
            _fail(path, f"{field}.w", f"{w:g} um is below the kit's minimum rppd width {RPPD_W_MIN_UM} um (Rppd.a)")
        if l < RPPD_L_MIN_UM - 1e-9:
            _fail(path, f"{field}.l", f"{l:g} um is below the kit's minimum rppd length {RPPD_L_MIN_UM} um (Rppd.e)")
        if l > RPPD_L_MAX_UM + 1e-9:
            _fail(path, f"{field}.l", f"{l:g} um is above {RPPD_L_MAX_UM:g} um, the longest rppd body drawn")
    else:
        for k, v in (("w", w), ("l", l)):
            if v < MIM_W_MIN_UM - 1e-9:
                _fail(path, f"{field}.{k}", f"{v:g} um is below the kit's minimum MIM width {MIM_W_MIN_UM} um (MIM.a)")
        if w * l < MIM_AREA_MIN_UM2 - 1e-9:
            _fail(path, field, f"{w * l:g} um2 is below the kit's least MIM area {MIM_AREA_MIN_UM2} um2 (MIM.f)")
        if w * l > MIM_AREA_MAX_UM2 + 1e-9:
            _fail(path, field, f"{w * l:g} um2 is above the kit's largest MIM area {MIM_AREA_MAX_UM2:g} um2 (MIM.g)")
    for k, v in (("w", w), ("l", l)):
        if not _on_grid(v):
            _fail(path, f"{field}.{k}", f"{v:g} um is off the kit's {GRID_UM} um grid")
    return Passive(w=w, l=l)


def _ctrl(path, raw, dummy_l_max):
    if "ctrl" not in raw:
        return None
    c = raw["ctrl"]
    # an empty "ctrl:" reads as None and must not pass for a design without a control path
    if not isinstance(c, dict):
        _fail(path, "ctrl", "expected a mapping of device groups")
    for k in c:
        if k not in CTRL_GROUPS:
            _fail(path, f"ctrl.{k}", f"unknown key (expected {', '.join(CTRL_GROUPS)})")
    out = {}
    for g, (_names, kind) in CTRL_GROUPS.items():
        if g not in c:
            _fail(path, f"ctrl.{g}", "missing")
        if kind in ("rppd", "cmim"):
            out[g] = _passive(path, f"ctrl.{g}", c[g], kind)
        else:
            out[g] = _device(path, f"ctrl.{g}", c[g], dummy_l_max)
    return out


def read_mapping(path: str, what: str, fail) -> dict:
    """The top-level mapping of a YAML file; fail(path, field, message) raises on a fault."""
    if not os.path.isfile(path):
        fail(path, "file", f"no such {what} file")
    try:
        with open(path) as fh:
            raw = yaml.safe_load(fh)
    except yaml.YAMLError as e:
        first = str(e).splitlines()[0] if str(e) else "unreadable"
        fail(path, "file", f"not valid YAML ({first})")
    if not isinstance(raw, dict):
        fail(path, "file", "expected a mapping at the top level")
    return raw


def load(path: str) -> Design:
    """Read and check a design point; raise DesignError with one line on any fault."""
    raw = read_mapping(path, "design point", _fail)
    for k in raw:
        if k not in TOP_KEYS:
            _fail(path, str(k), f"unknown key (expected {', '.join(sorted(TOP_KEYS))})")
    for k in ("name", "dcell", "operating"):
        if k not in raw:
            _fail(path, k, "missing")
    name = raw["name"]
    if not isinstance(name, str) or not name.isidentifier():
        _fail(path, "name", f"expected a plain identifier, got {name!r}")
    cell = raw["dcell"]
    if not isinstance(cell, dict):
        _fail(path, "dcell", "expected a mapping of device groups")
    for k in cell:
        if k not in GROUPS:
            _fail(path, f"dcell.{k}", f"unknown key (expected {', '.join(GROUPS)})")
    dummy_l_max = _dummies(path, raw)
    groups = {}
    for g, (_names, _kind, required) in GROUPS.items():
        if g in cell:
            groups[g] = _device(path, f"dcell.{g}", cell[g], dummy_l_max)
        elif required:
            _fail(path, f"dcell.{g}", "missing")
    op = raw["operating"]
    if not isinstance(op, dict):
        _fail(path, "operating", "expected a mapping")
    for k in op:
        if k not in OPERATING_KEYS | {"sense"}:
            _fail(path, f"operating.{k}", f"unknown key (expected {', '.join(sorted(OPERATING_KEYS | {'sense'}))})")
    sense = op.get("sense")
    if sense is not None and sense not in SENSES:
        _fail(path, "operating.sense", f"expected {' or '.join(SENSES)}, got {sense!r}")
    for k in OPERATING_KEYS:
        if k not in op:
            _fail(path, f"operating.{k}", "missing")
    itail = _number(path, "operating.itail_ua", op["itail_ua"])
    lo = _number(path, "operating.vctrl_lo", op["vctrl_lo"])
    hi = _number(path, "operating.vctrl_hi", op["vctrl_hi"])
    if not 0 < itail <= 2000:
        _fail(path, "operating.itail_ua", f"{itail:g} uA is outside 0 to 2000 uA")
    if not (0.0 <= lo < hi <= 1.08):
        _fail(path, "operating.vctrl_lo", f"need 0 V <= vctrl_lo < vctrl_hi <= 1.08 V, got {lo:g} V and {hi:g} V")
    origin = raw.get("origin", "")
    if not isinstance(origin, str):
        _fail(path, "origin", "expected text")
    ctrl = _ctrl(path, raw, dummy_l_max)
    sized = raw.get("sized")
    if sized is not None and not isinstance(sized, dict):
        _fail(path, "sized", "expected a mapping")
    return Design(path=path, name=name, origin=origin, groups=groups, dummy_l_max=dummy_l_max,
                  itail_ua=itail, vctrl_lo=lo, vctrl_hi=hi, ctrl=ctrl, sense=sense, sized=sized,
                  prediction=_prediction(path, raw))


def _prediction(path, raw):
    """The sizer's predicted f per pairing, which the benches read as their targets."""
    if "prediction" not in raw:
        return None
    rows = raw["prediction"]
    if not isinstance(rows, dict) or not rows:
        _fail(path, "prediction", "expected a mapping of pairings")
    out = {}
    for name, row in rows.items():
        field = f"prediction.{name}"
        if not isinstance(row, dict):
            _fail(path, field, "expected a mapping of f and idd_fmax_ma")
        for k in row:
            if k not in PREDICTION_KEYS:
                _fail(path, f"{field}.{k}", f"unknown key (expected {', '.join(sorted(PREDICTION_KEYS))})")
        for k in PREDICTION_KEYS:
            if k not in row:
                _fail(path, f"{field}.{k}", "missing")
        f = row["f"]
        if not isinstance(f, list) or len(f) < 2:
            _fail(path, f"{field}.f", "expected a list of f (MHz) at the steps, null where dead")
        values = [None if v is None else _number(path, f"{field}.f", v) for v in f]
        out[str(name)] = {"f": values, "idd_fmax_ma": _number(path, f"{field}.idd_fmax_ma",
                                                               row["idd_fmax_ma"])}
    return out


def write_atomic(path: str, text, mode: str = "w") -> None:
    """Write to a temporary name beside path, then rename it into place. text is the content,
    or a function that writes a file at the path it is given (a layout's write, say)."""
    d = os.path.dirname(path) or "."
    os.makedirs(d, exist_ok=True)
    base, ext = os.path.splitext(os.path.basename(path))
    tmp = os.path.join(d, f".{base}.tmp{os.getpid()}{ext}")
    try:
        if callable(text):
            text(tmp)
        else:
            with open(tmp, mode) as fh:
                fh.write(text)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)
