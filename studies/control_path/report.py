"""Tables of the control-path study from its results.json files, as Markdown on stdout."""
from __future__ import annotations

import argparse
import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "src"))
import bench  # noqa: E402
import run  # noqa: E402
from regora import design  # noqa: E402

F_MIN_LIMIT, F_MAX_LIMIT = 200.0, 500.0


def load(job, mode):
    path = os.path.join(ROOT, "build", "runs", "control_path", mode, job, "results.json")
    if not os.path.isfile(path):
        return None
    with open(path) as fh:
        return json.load(fh)


def cell(r):
    if not r["live"]:
        return "dead"
    return f"{r['f_mhz']:.1f}" + ("" if r.get("mode") == "starved" else "*")


def tune_table(rows, d, key):
    vs = run.steps(d)
    groups = {}
    for r in rows:
        groups.setdefault(key(r), []).append(r)
    out = ["| point | " + " | ".join(f"{v:.2f}" for v in vs)
           + " | fmin | fmax | dead | least step | uA at fmax |",
           "|---" * (len(vs) + 6) + "|"]
    worst = {"fmin": None, "fmax": None, "step": None, "idd": None}
    for k, rr in groups.items():
        rr = sorted(rr, key=lambda r: r["vctrl"])
        s = run.summarize(rr, None)
        out.append(f"| {k} | " + " | ".join(cell(r) for r in rr) + " | "
                   + (f"{s['fmin']:.1f}" if "fmin" in s else "-") + " | "
                   + (f"{s['fmax']:.1f}" if "fmax" in s else "-") + f" | {s['dead']} | "
                   + (f"{s['least_step'] * 100:.1f} %" if "least_step" in s else "-") + " | "
                   + (f"{s['idd_fmax']:.0f}" if "idd_fmax" in s else "-") + " |")
        if "fmin" in s and (worst["fmin"] is None or s["fmin"] > worst["fmin"][0]):
            worst["fmin"] = (s["fmin"], k)
        if "fmax" in s and (worst["fmax"] is None or s["fmax"] < worst["fmax"][0]):
            worst["fmax"] = (s["fmax"], k)
        if "least_step" in s and (worst["step"] is None or s["least_step"] < worst["step"][0]):
            worst["step"] = (s["least_step"], k)
        if "idd_fmax" in s and (worst["idd"] is None or s["idd_fmax"] > worst["idd"][0]):
            worst["idd"] = (s["idd_fmax"], k)
    return "\n".join(out), worst


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--job", default="main")
    p.add_argument("--design", default=os.path.join(ROOT, "designs", "vco.yaml"))
    a = p.parse_args(argv)
    d = design.load(a.design)
    parts = []

    rel = load(a.job, "release")
    if rel:
        parts.append("## release\n")
        parts.append("| point | vctrl | at once: diff p-p / live | two-phase: diff p-p / live |")
        parts.append("|---|---|---|---|")
        by = {}
        for r in rel:
            by.setdefault((r["point"], r["vctrl"]), {})[r["release"]] = r
        for (pt, v), x in sorted(by.items()):
            f = lambda r: (f"{r['vd_pp_v']:.2f} V live" if r["live"] else
                           f"{r['vd_pp_v']:.2f} V DEAD" if "vd_pp_v" in r else "no swing, DEAD")
            parts.append(f"| {pt} | {v:.2f} | {f(x['at-once'])} | {f(x['two-phase'])} |")

    for mode, title, key in (("tune", "tune, res_typ (MHz; * small-swing mode)", lambda r: r["point"]),
                             ("pairs", "resistor pairings", lambda r: f"res_{r['res']} {r['point']}"),
                             ("cross", "skewed corners", lambda r: r["point"])):
        rows = load(a.job, mode)
        if rows:
            t, worst = tune_table(rows, d, key)
            parts += [f"## {title}\n", t, "", f"worst: {worst}"]

    ota = load(a.job, "ota")
    if ota:
        parts.append("## OTA loop (Middlebrook at the servo gate)\n")
        parts.append("| point | vctrl | DC gain dB | unity MHz | phase margin |")
        parts.append("|---|---|---|---|---|")
        for r in ota["loops"]:
            parts.append(f"| {r['point']} | {r['vctrl']:.2f} | {r['gdc_db']:.1f} | {r['ugf_mhz']:.1f} | {r['pm_deg']:.1f} |")
        c = ota["check"]
        parts.append(f"\nsecond break at the OTA input: {c['point']} {c['vctrl']:.2f} V: "
                     f"{c['gdc_db']:.1f} dB, {c['ugf_mhz']:.1f} MHz, {c['pm_deg']:.1f} deg\n")
        parts.append("| point | step | overshoot | extrema past 1 % | settled to 1 % (ns) |")
        parts.append("|---|---|---|---|---|")
        for r in ota["steps"]:
            parts.append(f"| {r['point']} | {r['v0']:.2f} to {r['v1']:.2f} V | {r['overshoot'] * 100:.2f} % | {r['rings']} | {r['settle_ns']:.1f} |")
        parts.append("\n| point | res | worst vr/vctrl - 1 | at vctrl | vg at lo, hi | replica uA at lo, hi | og at hi |")
        parts.append("|---|---|---|---|---|---|---|")
        for r in ota["dc"]:
            parts.append(f"| {r['point']} | {r['res']} | {r['err'] * 100:+.2f} % | {r['at']:.3f} | {r['vg_lo']:.3f}, {r['vg_hi']:.3f} | "
                         f"{r.get('irep_lo_ua', float('nan')):.2f}, {r.get('irep_hi_ua', float('nan')):.2f} | {r['og_hi']:.3f} |")
        worst = max(ota["dc"], key=lambda r: abs(r["err"]))
        parts.append(f"\nworst: {worst['err'] * 100:+.2f} % at {worst['point']} res_{worst['res']} {worst['at']:.3f} V")

    fine = load(a.job, "fine")
    if fine:
        parts.append("## tt fine sweep\n")
        parts.append("| vctrl | f MHz | mode | tap low..high | ring+ctrl uA |")
        parts.append("|---|---|---|---|---|")
        for r in fine["rows"]:
            if not r["live"]:
                parts.append(f"| {r['vctrl']:.2f} | dead | - | - | - |")
                continue
            parts.append(f"| {r['vctrl']:.2f} | {r['f_mhz']:.1f} | {r['mode']} | "
                         f"{r['vp_min_v']:.2f}..{r['vp_max_v']:.2f} | {r['idd_ua']:.0f} |")
        runs = ", ".join(f"{p['vdd']:.3f} V {p['f_mhz']:.2f} MHz" for p in fine["push"])
        parts.append(f"\nvctrl of 400 MHz: {fine['v400']:.4f} V; pushing {fine['pushing']:.3f} %/% ({runs})")
        if fine["change"]:
            a_, b_ = fine["change"]
            parts.append(f"change of mode between {a_['vctrl']:.2f} V ({a_['f_mhz']:.1f} MHz, starved) and "
                         f"{b_['vctrl']:.2f} V ({b_['f_mhz']:.1f} MHz, small swing)")

    mc = load(a.job, "mc")
    if mc:
        parts.append("## mismatch, tt 1.2 V 27 C\n")
        for v, lab in ((d.vctrl_lo, "slow end"), (d.vctrl_hi, "fast end")):
            rr = [r for r in mc if abs(r["vctrl"] - v) < 1e-9]
            f = np.array([r["f_mhz"] for r in rr if r["live"]])
            dead = sum(not r["live"] for r in rr)
            parts.append(f"{lab} ({v:.2f} V): {len(rr)} samples, {dead} dead, f mean {f.mean():.1f} MHz, "
                         f"sigma {f.std(ddof=1):.1f}, least {f.min():.1f}, greatest {f.max():.1f}")

    en = load(a.job, "enable")
    if en:
        parts.append("## enable\n")
        parts.append("| point | vctrl | ring nodes with en low (V) | uA with en low | vg low/high | cell 5 released (ns) | cells 1-4 split (V) | held | t_start (ns) |")
        parts.append("|---|---|---|---|---|---|---|---|---|")
        for r in en:
            lv = r["levels"]
            if not r["live"]:
                r = dict(r, t_start_ns=None)
            parts.append(f"| {r['point']} | {r['vctrl']:.2f} | {min(lv.values()):.3f}..{max(lv.values()):.3f} | "
                         f"{r.get('idd_off_ua', float('nan')):.1f} | "
                         f"{r['vg_low']:.3f}/{r['vg_high']:.3f} | {r['release_ns']:.1f} | "
                         f"{', '.join(f'{x:.2f}' for x in r['split_v'])} | {r['held']} | "
                         + (f"{r['t_start_ns']:.1f} |" if r.get("t_start_ns") is not None else "none |"))
    print("\n".join(parts))


if __name__ == "__main__":
    main()
