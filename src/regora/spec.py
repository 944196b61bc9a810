"""Specification files (specs/NAME.yaml): the frequency range and the current budget to size for."""
from __future__ import annotations

import math
import os
from dataclasses import dataclass

from regora import design

KIT = "ihp-sg13g2"
# sg13_lv devices at 1.2 V; the device tables reach 1.08 to 1.32 V, the corners' +-10 %
VDD = 1.2
REQUIRED = ("name", "kit", "vdd", "f_lo_mhz", "f_hi_mhz", "idd_max_ma")
OPTIONAL = {"area_max_um2": 12000.0}
# a ring of five cells in this kit: beyond these the tables and the forms are not held
F_LOWEST_MHZ = 1.0
F_HIGHEST_MHZ = 20000.0
IDD_HIGHEST_MA = 100.0


class SpecError(Exception):
    """A fault in a specification file: str() is the one line shown to the user."""


@dataclass(frozen=True)
class Spec:
    path: str
    name: str
    kit: str
    vdd: float
    f_lo_mhz: float
    f_hi_mhz: float
    idd_max_ma: float
    area_max_um2: float


def _fail(path, field, msg):
    raise SpecError(f"{path}: {field}: {msg}")


def _number(path, field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, field, f"expected a number, got {value!r}")
    return float(value)


def load(path: str) -> Spec:
    raw = design.read_mapping(path, "specification", _fail)
    for key in raw:
        if key not in REQUIRED and key not in OPTIONAL:
            _fail(path, str(key), f"unknown key (expected {', '.join(REQUIRED + tuple(OPTIONAL))})")
    for key in REQUIRED:
        if key not in raw:
            _fail(path, key, "missing")

    name = raw["name"]
    if not isinstance(name, str) or not name.isidentifier():
        _fail(path, "name", f"expected a plain identifier, got {name!r}")
    # make finds the sign-off files of specs/NAME.yaml by the file's name
    stem = os.path.splitext(os.path.basename(path))[0]
    if name != stem:
        _fail(path, "name", f"{name!r} differs from the file's name {stem!r}")
    kit = raw["kit"]
    if kit != KIT:
        _fail(path, "kit", f"{kit!r} is not a kit on this machine (want {KIT})")
    vdd = _number(path, "vdd", raw["vdd"])
    if abs(vdd - VDD) > 1e-9:
        _fail(path, "vdd", f"{vdd:g} V is outside the kit's range for sg13_lv devices: want {VDD:g} V "
                           f"(the corners at +-10 % span the device tables' 1.08 to 1.32 V)")

    f_lo = _number(path, "f_lo_mhz", raw["f_lo_mhz"])
    f_hi = _number(path, "f_hi_mhz", raw["f_hi_mhz"])
    for field, f in (("f_lo_mhz", f_lo), ("f_hi_mhz", f_hi)):
        if not F_LOWEST_MHZ <= f <= F_HIGHEST_MHZ:
            _fail(path, field, f"{f:g} MHz is outside {F_LOWEST_MHZ:g} to {F_HIGHEST_MHZ:g} MHz")
    if f_lo >= f_hi:
        _fail(path, "f_lo_mhz", f"{f_lo:g} MHz is not below f_hi_mhz ({f_hi:g} MHz)")

    idd = _number(path, "idd_max_ma", raw["idd_max_ma"])
    if idd <= 0:
        _fail(path, "idd_max_ma", f"{idd:g} mA: the budget must be above zero")
    if idd > IDD_HIGHEST_MA:
        _fail(path, "idd_max_ma", f"{idd:g} mA is above {IDD_HIGHEST_MA:g} mA")
    area = _number(path, "area_max_um2", raw.get("area_max_um2", OPTIONAL["area_max_um2"]))
    if area <= 0:
        _fail(path, "area_max_um2", f"{area:g} um2: the area must be above zero")
    return Spec(path=path, name=name, kit=kit, vdd=vdd, f_lo_mhz=f_lo, f_hi_mhz=f_hi,
                idd_max_ma=idd, area_max_um2=area)
