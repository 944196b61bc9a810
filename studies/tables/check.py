"""Table lookups against ngspice runs of single devices, over L, finger width and finger count.

    .venv/bin/python studies/tables/check.py      (needs build/tables from `make tables`)

Prints markdown tables for doc/tables.md. Run folders: build/runs/tables_check/NAME/.
"""
from __future__ import annotations

import math
import os
import sys

from regora import spice, tables

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RUNS = os.path.join(ROOT, "build", "runs", "tables_check")
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
FREQ = 1e5
FINGER_W = (0.15, 0.3, 0.5, 1.0, 2.0, 4.0)
WIDTH_BIAS = (0.7, 0.6)          # VGS, VDS of the width table
MATRIX_W = (0.15, 0.5, 1.0, 2.0, 4.0)
MATRIX_L = (0.13, 0.5, 1.0, 2.0)
BETWEEN_W = (0.155, 0.165, 0.19, 0.23, 0.35, 0.6, 1.2, 2.4, 3.3)
# |VGS|, |VDS|, VSB off every grid step, as in tests/test_tables.py
MATRIX_BIAS = {"saturation": (0.71, 0.63, 0.13), "triode": (0.95, 0.23, 0.0)}
# two more that the tests do not hold, near and below the threshold
LOW_BIAS = {"moderate": (0.45, 0.5, 0.07), "weak": (0.33, 0.41, 0.0)}


def probe(name, device, body, analysis, names):
    return spice.probe(os.path.join(RUNS, name), f"tables check {name}", spice.model_lib(),
                       "mos_tt", body, analysis, names)


def _ac(name, device, body, node, corner="mos_tt", temp=27.0):
    res = spice.probe(os.path.join(RUNS, name), f"tables check {name}", spice.model_lib(), corner,
                      body, f"ac lin 1 {FREQ:g} {FREQ:g}", [f"i(v{node})"], temp)
    return abs(res[f"i(v{node})"].imag) / (2 * math.pi * FREQ)


def capacitances():
    rows = []
    for device in (NMOS, PMOS):
        for field, node in (("cgate", "g"), ("cdrain", "d"), ("csource", "s")):
            body = tables.bias_sources(device, 0.6, 0.6, 0, ac=node) + \
                f"\nxm d g s b {device} w=1u l=0.13u ng=1"
            c_ac = _ac(f"cap_{device}_{node}", device, body, node)
            c_tab = tables.Table(device, "mos_tt").sized(field, 1.0, 1, 0.6, 0.6, 0.13)
            rows.append((device, field, c_tab * 1e15, c_ac * 1e15))
    print("| device | terminal | table (fF) | AC run (fF) | error |")
    print("|---|---|---|---|---|")
    for device, field, t, a in rows:
        print(f"| {device} | {field} | {t:.3f} | {a:.3f} | {100 * (t / a - 1):+.2f} % |")


def between_points():
    vgs, vds, vsb = 0.71, 0.53, 0.15
    print(f"\n| device | field | table | op | error |")
    print("|---|---|---|---|---|")
    for device in (NMOS, PMOS):
        inst = f"@n.xm.n{device}"
        names = [f"{inst}[{v}]" for v in ("ids", "gm", "gds", "gmb")]
        body = tables.bias_sources(device, vgs, vds, vsb) + f"\nxm d g s b {device} w=1u l=0.13u ng=1"
        res = probe(f"op_{device}", device, body, "op", names)
        t = tables.Table(device, "mos_tt")
        for field, name, unit, scale in (("id", names[0], "uA", 1e6), ("gm", names[1], "uS", 1e6),
                                         ("gds", names[2], "uS", 1e6), ("gmb", names[3], "uS", 1e6)):
            got = t.lookup(field, vgs, vds, 0.13, vsb)
            print(f"| {device} | {field} ({unit}) | {got * scale:.3f} | {res[name] * scale:.3f} | "
                  f"{100 * (got / res[name] - 1):+.2f} % |")
    vsg, swing, l = 0.71, 0.43, 0.5
    body = tables.bias_sources(PMOS, vsg, swing, 0) + f"\nxm d g s b {PMOS} w=1u l={l}u ng=1"
    res = probe("triode", PMOS, body, "op", ["i(vd)"])
    g_op = abs(res["i(vd)"]) / swing
    g = tables.triode_conductance(tables.Table(PMOS, "mos_tt"), vsg, swing, l)
    print(f"| {PMOS} | I/VSD (uS), L {l} um | {g * 1e6:.3f} | {g_op * 1e6:.3f} | "
          f"{100 * (g / g_op - 1):+.2f} % |")


LENGTH_COLUMNS = {"id": "id error", "gm": "gm error", "cgate": "cgate error",
                  "id_low": "id error at 0.4 V"}


def row(head, errors, columns):
    """A table row of relative errors (ratios) in the order of columns, whatever order they
    were measured in."""
    return f"| {head} | " + " | ".join(f"{100 * (errors[c] - 1):+.1f} %" for c in columns) + " |"


def lengths():
    print("\n| device | L (um) | " + " | ".join(LENGTH_COLUMNS.values()) + " |")
    print("|---|---|" + "---|" * len(LENGTH_COLUMNS))
    vgs, vds = WIDTH_BIAS
    for device in (NMOS, PMOS):
        t = tables.Table(device, "mos_tt")
        inst = f"@n.xm.n{device}"
        for l in (0.14, 0.15, 0.18, 0.25, 0.4, 0.6, 0.85, 1.5):
            errors = {}
            for key, v in (("id", vgs), ("id_low", 0.4)):
                body = tables.bias_sources(device, v, vds, 0) + f"\nxm d g s b {device} w=1u l={l}u ng=1"
                res = probe(f"length_{device}_{l}_{v}", device, body, "op", [f"{inst}[ids]", f"{inst}[gm]"])
                errors[key] = t.id_w(v, vds, l) / res[f"{inst}[ids]"]
                if key == "id":
                    errors["gm"] = t.lookup("gm", v, vds, l) / res[f"{inst}[gm]"]
            body = tables.bias_sources(device, vgs, vds, 0, ac="g") + f"\nxm d g s b {device} w=1u l={l}u ng=1"
            errors["cgate"] = t.cgate_w(vgs, vds, l) / _ac(f"length_ac_{device}_{l}", device, body, "g")
            print(row(f"{device} | {l:g}", errors, LENGTH_COLUMNS))


def kit_widths():
    """id of one finger against width times the 1 um finger, as the kit's model gives it."""
    vgs, vds = WIDTH_BIAS
    print(f"\n| device | L (um) | " + " | ".join(f"{w:g} um" for w in FINGER_W) + " |")
    print("|---|---|" + "---|" * len(FINGER_W))
    for device in (NMOS, PMOS):
        lines = [tables.bias_sources(device, vgs, vds, 0)]
        names = {}
        for i, l in enumerate(tables.GRID["l"][0]):
            for j, w in enumerate(FINGER_W):
                lines.append(f"xm{i}_{j} d g s b {device} w={w:g}u l={l:g}u ng=1")
                names[(l, w)] = f"@n.xm{i}_{j}.n{device}[ids]"
        res = probe(f"width_{device}", device, "\n".join(lines), "op", list(names.values()))
        for l in tables.GRID["l"][0]:
            ratios = [res[names[(l, w)]] / w / res[names[(l, 1.0)]] for w in FINGER_W]
            print(f"| {device} | {l:g} | " + " | ".join(f"{r:.3f}" for r in ratios) + " |")


def _width_errors(device, corner, temp, bias, shapes, name):
    """Errors of id, gm and the whole gate capacitance of one finger of each (fw, L)."""
    vgs, vds, vsb = bias
    gate = "vg{k} g{k} 0 {v:g} ac 1" if device.endswith("nmos") else "vg{k} 0 g{k} {v:g} ac 1"
    body = "\n".join(tables.bias_sources(device, vgs, vds, vsb).split("\n")[1:]
                     + [gate.format(k=k, v=vgs) for k in range(len(shapes))]
                     + [f"xm{k} d g{k} s b {device} w={fw:g}u l={l:g}u ng=1"
                        for k, (fw, l) in enumerate(shapes)])
    inst = [f"@n.xm{k}.n{device}" for k in range(len(shapes))]
    op = spice.probe(os.path.join(RUNS, name + "_op"), f"tables check {name}", spice.model_lib(),
                     corner, body, "op", [f"{i}[{v}]" for i in inst for v in ("ids", "gm")], temp)
    ac = spice.probe(os.path.join(RUNS, name + "_ac"), f"tables check {name}", spice.model_lib(),
                     corner, body, f"ac lin 1 {FREQ:g} {FREQ:g}",
                     [f"i(vg{k})" for k in range(len(shapes))], temp)
    t = tables.Table(device, corner)
    out = []
    for k, (fw, l) in enumerate(shapes):
        c_ac = abs(ac[f"i(vg{k})"].imag) / (2 * math.pi * FREQ)
        out.append((fw, l, t.sized("id", fw, 1, vgs, vds, l, vsb, temp) / op[f"{inst[k]}[ids]"] - 1,
                    t.sized("gm", fw, 1, vgs, vds, l, vsb, temp) / op[f"{inst[k]}[gm]"] - 1,
                    t.sized("cgate", fw, 1, vgs, vds, l, vsb, temp) / c_ac - 1))
    return out


def _worst(errors, i):
    e = max(errors, key=lambda r: abs(r[i]))
    return f"{100 * e[i]:+.1f} % ({e[0]:g}/{e[1]:g})"


def widths():
    shapes = [(fw, l) for fw in MATRIX_W for l in MATRIX_L]
    print("\n| device | corner, T | bias | worst id (fw/L) | worst gm (fw/L) | worst cgate (fw/L) |")
    print("|---|---|---|---|---|---|")
    for device in (NMOS, PMOS):
        for corner, temp in (("mos_tt", 27.0), ("mos_ss", 125.0)):
            for label, bias in {**MATRIX_BIAS, **LOW_BIAS}.items():
                errors = _width_errors(device, corner, temp, bias, shapes,
                                       f"matrix_{device}_{corner}_{temp:g}_{label}")
                print(f"| {device} | {corner[4:]} {temp:g} C | {label} | " +
                      " | ".join(_worst(errors, i) for i in (2, 3, 4)) + " |")


def between_widths():
    shapes = [(fw, l) for fw in BETWEEN_W for l in (0.13, 0.5, 2.0)]
    print("\n| device | bias | worst id (fw/L) | worst gm (fw/L) | worst cgate (fw/L) |")
    print("|---|---|---|---|---|")
    for device in (NMOS, PMOS):
        for label, bias in MATRIX_BIAS.items():
            errors = _width_errors(device, "mos_tt", 27.0, bias, shapes, f"between_{device}_{label}")
            print(f"| {device} | {label} | " + " | ".join(_worst(errors, i) for i in (2, 3, 4)) + " |")


def fingers():
    shapes = [(1.0, 1), (2.0, 2), (1.5, 3), (4.0, 4), (0.6, 4), (4.0, 8)]
    print("\n| device | w (um) | fingers | cgate error | cdrain error | csource error |")
    print("|---|---|---|---|---|---|")
    for device in (NMOS, PMOS):
        t = tables.Table(device, "mos_tt")
        for w, nf in shapes:
            errors = []
            for node, field in (("g", "cgate"), ("d", "cdrain"), ("s", "csource")):
                body = tables.bias_sources(device, 0.6, 0.45, 0.37, ac=node) + \
                    f"\nxm d g s b {device} w={w:g}u l=0.3u ng={nf}"
                c_ac = _ac(f"fingers_{device}_{w:g}_{nf}_{node}", device, body, node)
                errors.append(t.sized(field, w, nf, 0.6, 0.45, 0.3, 0.37) / c_ac - 1)
            print(f"| {device} | {w:g} | {nf} | " + " | ".join(f"{100 * e:+.1f} %" for e in errors) + " |")


if __name__ == "__main__":
    try:
        capacitances()
        between_points()
        lengths()
        kit_widths()
        widths()
        between_widths()
        fingers()
    except (spice.SpiceError, tables.TablesError) as e:
        sys.exit(f"check: {e}")
