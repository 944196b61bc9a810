"""Table lookups against ngspice runs of single devices, and how id scales with finger width.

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


def probe(name, device, body, analysis, names):
    return spice.probe(os.path.join(RUNS, name), f"tables check {name}", spice.model_lib(),
                       "mos_tt", body, analysis, names)


def capacitances():
    rows = []
    for device, field, node in ((NMOS, "cgate", "g"), (NMOS, "cdrain", "d"), (NMOS, "csource", "s"),
                                (PMOS, "cgate", "g"), (PMOS, "cdrain", "d")):
        body = tables.bias_sources(device, 0.6, 0.6, 0, ac=node) + \
            f"\nxm d g s b {device} w=1u l=0.13u ng=1"
        res = probe(f"cap_{device}_{node}", device, body, f"ac lin 1 {FREQ:g} {FREQ:g}", [f"i(v{node})"])
        c_ac = abs(res[f"i(v{node})"].imag) / (2 * math.pi * FREQ)
        c_tab = tables.Table(device, "mos_tt").lookup(field, 0.6, 0.6, 0.13)
        rows.append((device, field, c_tab * 1e15, c_ac * 1e15))
    print("| device | field | table (fF) | AC run (fF) | error |")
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


def lengths():
    vgs, vds = WIDTH_BIAS
    print("\n| device | L (um) | id error | gm error | cgate error |")
    print("|---|---|---|---|---|")
    for device in (NMOS, PMOS):
        t = tables.Table(device, "mos_tt")
        inst = f"@n.xm.n{device}"
        for l in (0.16, 0.25, 0.4, 0.75):
            body = tables.bias_sources(device, vgs, vds, 0) + f"\nxm d g s b {device} w=1u l={l}u ng=1"
            res = probe(f"length_{device}_{l}", device, body, "op", [f"{inst}[ids]", f"{inst}[gm]"])
            body = tables.bias_sources(device, vgs, vds, 0, ac="g") + \
                f"\nxm d g s b {device} w=1u l={l}u ng=1"
            ac = probe(f"length_ac_{device}_{l}", device, body, f"ac lin 1 {FREQ:g} {FREQ:g}", ["i(vg)"])
            c_ac = abs(ac["i(vg)"].imag) / (2 * math.pi * FREQ)
            errors = (t.id_w(vgs, vds, l) / res[f"{inst}[ids]"], t.lookup("gm", vgs, vds, l) / res[f"{inst}[gm]"],
                      t.cgate_w(vgs, vds, l) / c_ac)
            print(f"| {device} | {l:g} | " + " | ".join(f"{100 * (e - 1):+.1f} %" for e in errors) + " |")


def widths():
    vgs, vds = WIDTH_BIAS
    print(f"\n| device | L (um) | " + " | ".join(f"{w:g} um" for w in FINGER_W) + " |")
    print("|---|---|" + "---|" * len(FINGER_W))
    for device in (NMOS, PMOS):
        t = tables.Table(device, "mos_tt")
        lines = [tables.bias_sources(device, vgs, vds, 0)]
        names = {}
        for i, l in enumerate(tables.GRID["l"][0]):
            for j, w in enumerate(FINGER_W):
                lines.append(f"xm{i}{j} d g s b {device} w={w:g}u l={l:g}u ng=1")
                names[(l, w)] = f"@n.xm{i}{j}.n{device}[ids]"
        res = probe(f"width_{device}", device, "\n".join(lines), "op", list(names.values()))
        for l in tables.GRID["l"][0]:
            ratios = [res[names[(l, w)]] / (w * t.id_w(vgs, vds, l)) for w in FINGER_W]
            print(f"| {device} | {l:g} | " + " | ".join(f"{r:.3f}" for r in ratios) + " |")


if __name__ == "__main__":
    try:
        capacitances()
        between_points()
        lengths()
        widths()
    except (spice.SpiceError, tables.TablesError) as e:
        sys.exit(f"check: {e}")
