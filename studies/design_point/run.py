"""Design point study of the Regora delay cell: runs the ring decks and writes the tables.

    .venv/bin/python studies/design_point/run.py candidates   # every candidate, vctrl 0 to 1.08 V
    .venv/bin/python studies/design_point/run.py design       # candidate G, 9 steps lo..hi
    .venv/bin/python studies/design_point/run.py design --node-ff 11 --values 9
    .venv/bin/python studies/design_point/run.py spot         # 20 ps against 5 ps, one point

Each mode writes build/runs/design_point/MODE/ (decks, logs, one .json per run, table.md,
results.json); --job NAME changes the folder name. At most 3 ngspice runs at once, one thread
each. Needs PDK_ROOT (the kit under $PDK_ROOT/ihp-sg13g2) and ngspice on PATH.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "src"))
import ring  # noqa: E402
from regora import design  # noqa: E402

PARALLEL = 3
SWEEP = [round(0.12 * i, 2) for i in range(10)]          # 0 to 1.08 V in 0.12 V steps

# Sizes: (w total um, l um, nf). itail in uA per cell. cnode_ff: wiring + buffer estimate
# on every ring node. lo, hi: the control range read off the tt row of the sweep.
CANDIDATES = [
    dict(name="A", note="design review's naive ring, triode loads only",
         pair=(2.0, 0.13, 2), load=(1.0, 0.13, 2), diode=None, tail=(4.0, 0.5, 4),
         itail_ua=100, lo=0.24, hi=0.72),
    dict(name="B", note="plan's triode 1u/0.13u + diode 0.5u/0.13u at 100 uA",
         pair=(2.0, 0.13, 2), load=(1.0, 0.13, 2), diode=(0.5, 0.13, 2), tail=(4.0, 0.5, 4),
         itail_ua=100, lo=0.24, hi=1.08),
    dict(name="C", note="long triode load 1.6u/0.5u, no diode, 60 uA",
         pair=(4.0, 0.13, 2), load=(1.6, 0.5, 2), diode=None, tail=(4.0, 0.5, 4),
         itail_ua=60, lo=0.12, hi=0.72),
    dict(name="D", note="triode 1u/0.5u + diode 0.4u/1u, 50 uA",
         pair=(4.0, 0.13, 2), load=(1.0, 0.5, 2), diode=(0.4, 1.0, 2), tail=(4.0, 0.5, 4),
         itail_ua=50, lo=0.0, hi=0.84),
    dict(name="E", note="triode 1u/0.5u + diode 0.3u/1.5u, 50 uA",
         pair=(4.0, 0.13, 2), load=(1.0, 0.5, 2), diode=(0.3, 1.5, 2), tail=(4.0, 0.5, 4),
         itail_ua=50, lo=0.0, hi=0.96),
    dict(name="F", note="triode 1.6u/0.5u + diode 0.3u/1.5u, 60 uA",
         pair=(4.0, 0.13, 2), load=(1.6, 0.5, 2), diode=(0.3, 1.5, 2), tail=(4.0, 0.5, 4),
         itail_ua=60, lo=0.12, hi=0.96),
    dict(name="G", note="triode 1.6u/0.5u + diode 0.3u/2u, 60 uA",
         pair=(4.0, 0.13, 2), load=(1.6, 0.5, 2), diode=(0.3, 2.0, 2), tail=(4.0, 0.5, 4),
         itail_ua=60, lo=0.12, hi=0.96),
    dict(name="G4", note="G with 4 fF a ring node instead of 2 fF",
         pair=(4.0, 0.13, 2), load=(1.6, 0.5, 2), diode=(0.3, 2.0, 2), tail=(4.0, 0.5, 4),
         itail_ua=60, lo=0.12, hi=0.96, cnode_ff=4.0),
]
SPOT = ("ff_1.32V_-40C", "lo")     # the fastest point of the chosen design
# the chosen design, kept as a case of the ring model since the control path replaced it
CANDIDATE_G = "tests/cases/model/candidate_g.yaml"


def _size(s):
    return "none" if not s else f"{s[0]:g}u/{s[1]:g}u nf{s[2]}"


def _fcell(r):
    if r["live"]:
        return f"{r['f_mhz']:.0f}"
    return "dead" if "f_mhz" not in r else f"dead ({r['cycles']} cyc)"


REUSE = False


def run_all(cands_points_vctrl, outdir, step_ps=20):
    jobs = [(c, p, v) for c, ps, vs in cands_points_vctrl for p in ps for v in vs]
    with ThreadPoolExecutor(PARALLEL) as ex:
        return list(ex.map(lambda j: ring.run_point(j[0], j[1], j[2], os.path.join(outdir, j[0]["name"]),
                                                    step_ps, REUSE), jobs))


def grid(res, c, vs, key):
    lines = ["| point | " + " | ".join(f"{v:.2f} V" for v in vs) + " |",
             "|---|" + "---|" * len(vs)]
    for p in ring.POINTS:
        row = {r["vctrl"]: r for r in res if r["cand"] == c["name"] and r["point"] == p}
        cells = [key(row[v]) for v in vs]
        lines.append(f"| {p} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def in_range(c, vs):
    """The vctrl values of vs inside c's lo..hi (ends included, 1 nV slack)."""
    return [v for v in vs if c["lo"] - 1e-9 <= v <= c["hi"] + 1e-9]


def dead_in_range(at, c, vs):
    """Dead points of candidate c over ring.POINTS and the vctrl values of vs inside lo..hi.

    at: {(point, vctrl): measure dict}. A missing point raises KeyError."""
    return sum(1 for p in ring.POINTS for v in in_range(c, vs) if not at[(p, v)]["live"])


def point_summary(res):
    """{point: (fmin, fmax, dead, falls)} over the runs of one design.

    fmin and fmax are the least and greatest f of the live runs (None when none is live);
    dead counts the dead runs; falls is True when every run is live and f falls strictly
    with rising vctrl. A point with no run raises ValueError."""
    fl = {}
    for p in ring.POINTS:
        mine = sorted((r for r in res if r["point"] == p), key=lambda r: r["vctrl"])
        if not mine:
            raise ValueError(f"no run at {p}")
        live = [r["f_mhz"] for r in mine if r["live"]]
        dead = len(mine) - len(live)
        fs = [r["f_mhz"] if r["live"] else None for r in mine]
        mono = all(a is not None and b is not None and b < a for a, b in zip(fs, fs[1:]))
        fl[p] = (min(live) if live else None, max(live) if live else None, dead, mono)
    return fl


def summary_table(fl):
    out = ["| point | fmin (MHz) | fmax (MHz) | dead points | f falls strictly |", "|---|---|---|---|---|"]
    for p, (lo, hi, dead, mono) in fl.items():
        out.append(f"| {p} | {lo:.0f} | {hi:.0f} | {dead} | {'yes' if mono else 'no'} |"
                   if lo is not None else f"| {p} | - | - | {dead} | no |")
    return out


def mode_candidates(outdir):
    res = run_all([(c, list(ring.POINTS), SWEEP) for c in CANDIDATES], outdir)
    out = ["# Candidates: f (MHz) of v(op1)-v(on1) and ring supply current (uA) over vctrl", ""]
    summ = ["| cand | pair | load | diode | tail | itail | lo..hi | " +
            " | ".join(ring.POINTS) + " | dead in lo..hi | ring idd at lo, tt |",
            "|---|---|---|---|---|---|---|" + "---|" * len(ring.POINTS) + "---|---|"]
    for c in CANDIDATES:
        mine = [r for r in res if r["cand"] == c["name"]]
        at = {(r["point"], r["vctrl"]): r for r in mine}
        rng = in_range(c, SWEEP)
        dead = dead_in_range(at, c, SWEEP)
        ends = [f"{_fcell(at[(p, c['lo'])])} / {_fcell(at[(p, c['hi'])])}" for p in ring.POINTS]
        summ.append(f"| {c['name']} | {_size(c['pair'])} | {_size(c['load'])} | {_size(c['diode'])} | "
                    f"{_size(c['tail'])} | {c['itail_ua']:g} uA | {c['lo']:.2f}..{c['hi']:.2f} V | "
                    + " | ".join(ends) + f" | {dead} of {len(rng) * len(ring.POINTS)} | "
                    f"{at[('tt_1.20V_27C', c['lo'])]['idd_ua']:.0f} uA |")
        out += [f"## {c['name']}: {c['note']}", "",
                f"pair {_size(c['pair'])}, load {_size(c['load'])}, diode {_size(c['diode'])}, "
                f"tail {_size(c['tail'])}, itail {c['itail_ua']:g} uA, "
                f"{c.get('cnode_ff', 2.0):g} fF a ring node", "",
                "f (MHz):", "", grid(res, c, SWEEP, _fcell), "",
                "ring supply current (uA, VDD source, mean over the measured periods):", "",
                grid(res, c, SWEEP, lambda r: f"{r['idd_ua']:.0f}"), ""]
    out = out[:2] + ["f at lo / hi (MHz) per point:", ""] + summ + [""] + out[2:]
    return res, "\n".join(out)


def _from_design(path, node_ff=None):
    d = design.load(os.path.join(ROOT, path))
    if d.has_ctrl:
        raise design.DesignError(f"{path}: ctrl: the study's deck drives the load gates with vctrl, "
                                 "and this design's vctrl goes into its control path")
    g = {k: (v.w, v.l, v.nf) for k, v in d.groups.items()}
    c = dict(name="design", note=f"{path}: {d.origin}", pair=g["pair"], load=g["load"],
             diode=g.get("diode"), tail=g["tail"], itail_ua=d.itail_ua,
             lo=d.vctrl_lo, hi=d.vctrl_hi)
    if node_ff is not None:
        c["cnode_ff"] = node_ff
    return c


def design_values(c, count=10):
    """count equal vctrl values from lo to hi, both ends included."""
    if count < 2:
        raise ValueError(f"{count} vctrl values: want at least 2 (the two ends of the range)")
    return [round(c["lo"] + (c["hi"] - c["lo"]) * i / (count - 1), 4) for i in range(count)]


def mode_design(outdir, path, node_ff=None, count=10):
    c = _from_design(path, node_ff)
    vs = design_values(c, count)
    res = run_all([(c, list(ring.POINTS), vs)], outdir)
    out = [f"# Design point {path}: {count - 1} equal vctrl steps from {c['lo']:g} V to {c['hi']:g} V", "",
           f"pair {_size(c['pair'])}, load {_size(c['load'])}, diode {_size(c['diode'])}, "
           f"tail {_size(c['tail'])}, itail {c['itail_ua']:g} uA, {c.get('cnode_ff', 2.0):g} fF a ring node", "",
           "f (MHz):", "", grid(res, c, vs, _fcell), "",
           "ring supply current (uA):", "", grid(res, c, vs, lambda r: f"{r['idd_ua']:.0f}"), "",
           "v(op1) low..high over the measured periods (V):", "",
           grid(res, c, vs, lambda r: f"{r['vp_min_v']:.2f}..{r['vp_max_v']:.2f}"), "",
           "differential peak of v(op1)-v(on1), last measured cycle (V):", "",
           grid(res, c, vs, lambda r: f"{r.get('vd_pk_v', 0):.2f}"), ""]
    out += summary_table(point_summary(res))
    return res, "\n".join(out) + "\n"


def mode_spot(outdir, path, node_ff=None):
    c = _from_design(path, node_ff)
    p, end = SPOT
    v = c[end]
    res = [ring.run_point(c, p, v, os.path.join(outdir, "design"), s) for s in (20, 5)]
    return res, "\n".join(spot_table(res, p, v))


def spot_table(res, p, v):
    """The step check table: the 20 ps run against the 5 ps run, found by step_ps.

    The difference is f(20 ps) / f(5 ps) - 1. Raises ValueError when either run is missing or
    dead (a dead spot run is no step check)."""
    by = {r["step_ps"]: r for r in res}
    for s in (20, 5):
        if s not in by:
            raise ValueError(f"spot check: no {s} ps run")
        if not by[s]["live"]:
            raise ValueError(f"spot check: the {s} ps run is dead ({by[s]['cycles']} cycles)")
    a, b = by[20], by[5]
    out = [f"# Spot check: {p}, vctrl {v:g} V, max step 20 ps against 5 ps", "",
           "| max step | f (MHz) | ring idd (uA) | cycles |", "|---|---|---|---|"]
    for r in (a, b):
        out.append(f"| {r['step_ps']} ps | {r['f_mhz']:.1f} | {r['idd_ua']:.1f} | {r['cycles']} |")
    out += ["", f"f difference: {100 * (a['f_mhz'] / b['f_mhz'] - 1):+.2f} % (20 ps against 5 ps)", ""]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=("candidates", "design", "spot"))
    ap.add_argument("--job", help="folder name under build/runs/design_point (default: the mode)")
    ap.add_argument("--design", default=CANDIDATE_G)
    ap.add_argument("--node-ff", type=float,
                    help="load on every ring node in fF, design and spot (default 2)")
    ap.add_argument("--values", type=int,
                    help="vctrl values from lo to hi, design mode only (default 10)")
    ap.add_argument("--reuse", action="store_true",
                    help="take results of earlier runs with equal sizes from the job folder")
    a = ap.parse_args(argv)
    global REUSE
    REUSE = a.reuse
    if "PDK_ROOT" not in os.environ:
        sys.exit("run.py: PDK_ROOT is not set")
    if a.node_ff is not None and (a.mode == "candidates" or not a.node_ff > 0):
        sys.exit(f"run.py: --node-ff {a.node_ff:g}: want a load above 0 fF, in the design or spot mode")
    if a.values is not None and (a.mode != "design" or a.values < 2):
        sys.exit(f"run.py: --values {a.values}: want at least 2 (the two ends of the range), in the design mode")
    if a.mode != "candidates":
        try:
            _from_design(a.design)
        except design.DesignError as e:
            sys.exit(f"run.py: {e}")
    outdir = os.path.join(ROOT, "build", "runs", "design_point", a.job or a.mode)
    os.makedirs(outdir, exist_ok=True)
    if a.mode == "candidates":
        res, text = mode_candidates(outdir)
    elif a.mode == "design":
        res, text = mode_design(outdir, a.design, a.node_ff, a.values or 10)
    else:
        res, text = mode_spot(outdir, a.design, a.node_ff)
    with open(os.path.join(outdir, "results.json"), "w") as fh:
        json.dump(res, fh, indent=1)
    with open(os.path.join(outdir, "table.md"), "w") as fh:
        fh.write(text)
    print(text)


if __name__ == "__main__":
    main()
