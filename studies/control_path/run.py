"""Control-path study: the drawn ring with ctrl in schematic, over PVT, the resistor corners and mismatch."""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "src"))
import bench  # noqa: E402
from regora import annotate, design  # noqa: E402

STEPS = 9
DECIDING_LOOP = ("tt_1.20V_27C", "ss_1.08V_125C", "ff_1.32V_-40C")
# resistor pairings of the deciding ends (res_wcs slows the fast end, res_bcs speeds the slow end),
# then the crossed pairs
PAIRS = [("wcs", "ss_1.08V_125C"), ("wcs", "ss_1.08V_-40C"), ("bcs", "ff_1.32V_125C"),
         ("bcs", "ff_1.32V_-40C"), ("bcs", "ss_1.08V_125C"), ("bcs", "ss_1.08V_-40C"),
         ("wcs", "ff_1.32V_125C"), ("wcs", "ff_1.32V_-40C")]
MC_SAMPLES = 40
MC_SEED0 = 1001          # sample k runs with seed MC_SEED0 + k
FINE_STEP_V = 0.01
PUSH = 0.02              # VDD +-2 %
F_PUSH_MHZ = 400.0
VR_TOL = 0.02
DC_STEP_V = 0.005


def check_netlists(d, ctrl_path=None, ring_path=None):
    """Raise unless ctrl and the dcell in netlist/ carry the sizes of design d. The benches
    take both from there and only the bias, the loads on vg and the vctrl range from d, so a
    run on another design point would mix two designs."""
    for path, name, sizes in ((ctrl_path or bench.CTRL, "ctrl", annotate.ctrl_sizes(d)),
                              (ring_path or bench.RING, "dcell", annotate.sizes(d))):
        lines, _ports = bench.subckt(path, name)
        drawn = {}
        for x in lines[1:-1]:
            f = x.split()
            if f and f[0][:1] == "X":
                drawn[f[0][1:]] = dict(w.split("=", 1) for w in f if "=" in w)
        differ = {n for n in set(sizes) & set(drawn)
                  if any(drawn[n].get(k) != v for k, v in sizes[n].items())}
        differ |= set(sizes) ^ set(drawn)
        if differ:
            raise bench.BenchError(f"{os.path.relpath(path, ROOT)}: {name}'s {', '.join(sorted(differ))} "
                                   f"not at the sizes of {os.path.relpath(d.path, ROOT)}")


def steps(d, count=STEPS):
    return [round(v, 4) for v in np.linspace(d.vctrl_lo, d.vctrl_hi, count)]


class Pool:
    """Runs jobs on a thread pool and prints runs done of N."""

    def __init__(self, jobs, label):
        self.jobs, self.label = jobs, label

    def map(self, fn, items):
        out = [None] * len(items)
        with ThreadPoolExecutor(self.jobs) as ex:
            futs = {ex.submit(fn, *it): k for k, it in enumerate(items)}
            for n, fut in enumerate(as_completed(futs), 1):
                out[futs[fut]] = fut.result()
                print(f"{self.label}: runs done {n} of {len(items)}", flush=True)
        return out


def _point(name):
    points = {**bench.ALL_POINTS, **bench.CROSS_POINTS}
    if name not in points:
        raise SystemExit(f"run.py: point {name!r} is not one of the 27 or the skewed corners")
    return points[name]


# tune: every step at every point

def tune_job(out, d, point, vctrl, res="typ"):
    corner, vdd, temp = _point(point)
    folder = os.path.join(out, f"{point}_res{res}_{vctrl:.4f}")
    r = bench.run_tran(folder, d, corner, vdd, temp, vctrl, res=res)
    r.update(point=point, res=res, vctrl=vctrl)
    return r


def summarize(rows, vdd):
    """fmin, fmax, dead points, least step change and the current at fmax of one point's steps."""
    rows = sorted(rows, key=lambda r: r["vctrl"])
    live = [r for r in rows if r["live"]]
    s = {"dead": len(rows) - len(live)}
    if live:
        lo = min(live, key=lambda r: r["f_mhz"]); hi = max(live, key=lambda r: r["f_mhz"])
        s.update(fmin=lo["f_mhz"], fmax=hi["f_mhz"], idd_fmax=hi["idd_ua"], vctrl_fmax=hi["vctrl"])
    if not s["dead"]:
        ch = [b["f_mhz"] / a["f_mhz"] - 1 for a, b in zip(rows, rows[1:])]
        s["least_step"] = min(ch)
        s["rising"] = all(c > 0 for c in ch)
    return s


def mode_tune(a, d, out):
    items = [(out, d, p, v) for p in bench.ALL_POINTS for v in steps(d)]
    return Pool(a.jobs, "tune").map(tune_job, items)


def mode_cross(a, d, out):
    items = [(out, d, p, v) for p in bench.CROSS_POINTS for v in steps(d)]
    return Pool(a.jobs, "cross").map(tune_job, items)


def mode_pairs(a, d, out):
    items = [(out, d, p, v, res) for res, p in PAIRS for v in steps(d)]
    return Pool(a.jobs, "pairs").map(tune_job, items)


def table_tune(rows, d, keyname):
    vs = steps(d)
    groups = {}
    for r in rows:
        groups.setdefault(keyname(r), []).append(r)
    head = "| point | " + " | ".join(f"{v:.3f} V" for v in vs) + " | fmin | fmax | dead | least step | ring+ctrl uA at fmax |"
    lines = [head, "|" + "---|" * (len(vs) + 6)]
    summary = {}
    for key, rr in groups.items():
        rr = sorted(rr, key=lambda r: r["vctrl"])
        vdd = _point(rr[0]["point"])[1]
        s = summarize(rr, vdd)
        summary[key] = s
        cells = [f"{r['f_mhz']:.1f}{'' if r.get('mode') == 'starved' else '*'}" if r["live"] else "dead" for r in rr]
        lines.append(f"| {key} | " + " | ".join(cells) + " | " +
                     " | ".join([f"{s['fmin']:.1f}" if "fmin" in s else "-",
                                 f"{s['fmax']:.1f}" if "fmax" in s else "-", str(s["dead"]),
                                 f"{s['least_step'] * 100:.1f} %" if "least_step" in s else "-",
                                 f"{s['idd_fmax']:.0f}" if "idd_fmax" in s else "-"]) + " |")
    return "\n".join(lines), summary


# the OTA loop, a step of vctrl, vr against vctrl

def loop_job(out, d, point, vctrl, at="servo"):
    corner, vdd, temp = _point(point)
    runs = {}
    for inj in "vi":
        folder = os.path.join(out, f"{point}_{vctrl:.4f}_{at}_{inj}")
        bench.run_deck(folder, "loop", bench.loop_deck(d, corner, vdd, temp, vctrl, at=at, injection=inj))
        f, cols = bench.read_complex(os.path.join(folder, "loop.dat"), 3)
        runs[inj] = (f, cols)
    f = runs["v"][0]
    t = bench.loop_gain((runs["v"][1][0], runs["v"][1][1]), runs["i"][1][2])
    gdc, fu, pm = bench.margins(f, t)
    return dict(point=point, vctrl=vctrl, at=at, gdc_db=gdc, ugf_mhz=fu / 1e6, pm_deg=pm)


def step_deck(d, corner, vdd, temp, v0, v1, data):
    t_step = 200.0
    body = bench.ctrl_bench(d, corner, vdd, temp, "typ", bench.ctrl_text(), [
        f"VC vctrl 0 PWL(0 {v0:.5f} {t_step}n {v0:.5f} {t_step + 0.1}n {v1:.5f})",
        "XC vctrl vg vbn en vbt vbt5 kick VDD VSS ctrl"])
    return f"""* control-path study: vctrl step {v0:.4f} to {v1:.4f} V, {corner} {vdd:g} V {temp:g} C
{body}
.options klu
.control
set num_threads=1
set wr_singlescale
tran 50p 600n 0 50p
wrdata {data} v(xc.vr) v(vg)
quit
.endc
.end
"""


def settle(t, y, t0, y0, y1, tol=0.01):
    """Overshoot (share of the step), extrema past tol of the step after the first crossing of
    the final value, and the time from t0 to staying within tol of y1 (s)."""
    t = np.asarray(t); y = np.asarray(y)
    step = y1 - y0
    if step == 0:
        raise bench.BenchError("a step of zero")
    m = t >= t0
    t, e = t[m], (y[m] - y1) / step
    if len(t) < 3:
        raise bench.BenchError("no samples after the step")
    over = max(0.0, float(e.max()))
    cross = np.where(np.sign(e[:-1]) != np.sign(e[1:]))[0]
    rings = 0
    if len(cross):
        tail = e[cross[0] + 1:]
        ext = np.where((np.abs(tail[1:-1]) >= np.abs(tail[:-2])) & (np.abs(tail[1:-1]) >= np.abs(tail[2:]))
                       & (np.abs(tail[1:-1]) > tol))[0]
        rings = int(len(ext))
    outside = np.where(np.abs(e) > tol)[0]
    if len(outside) and outside[-1] == len(e) - 1:
        raise bench.BenchError(f"not within {tol:.0%} of the step at the end of the run")
    ts = float(t[outside[-1] + 1] - t0) if len(outside) else 0.0
    return over, rings, ts


def step_job(out, d, point, v0, v1):
    corner, vdd, temp = _point(point)
    folder = os.path.join(out, f"{point}_{v0:.4f}_{v1:.4f}")
    bench.run_deck(folder, "step", step_deck(d, corner, vdd, temp, v0, v1, "step.dat"))
    a = bench.read_data(os.path.join(folder, "step.dat"), 2, 600.0)
    t, vr = a[:, 0], a[:, 1]
    y0 = float(np.interp(199e-9, t, vr)); y1 = float(vr[-1])
    over, rings, ts = settle(t, vr, 200.1e-9, y0, y1)
    return dict(point=point, v0=v0, v1=v1, vr0=y0, vr1=y1, overshoot=over, rings=rings,
                settle_ns=ts * 1e9)


def dc_deck(d, corner, vdd, temp, res, data):
    body = bench.ctrl_bench(d, corner, vdd, temp, res, bench.ctrl_text(), [
        f"VC vctrl 0 {d.vctrl_lo:.5f}", "XC vctrl vg vbn en vbt vbt5 kick VDD VSS ctrl"])
    return f"""* control-path study: vr against vctrl, {corner} {vdd:g} V {temp:g} C, res_{res}
{body}
.options klu
.control
set num_threads=1
set wr_singlescale
save all @n.xc.xmr.nsg13_lv_pmos[ids]
dc VC {d.vctrl_lo:.5f} {d.vctrl_hi + DC_STEP_V / 2:.5f} {DC_STEP_V}
wrdata {data} v(xc.vr) v(vg) v(xc.og) @n.xc.xmr.nsg13_lv_pmos[ids]
quit
.endc
.end
"""


def vr_error(vctrl, vr):
    """The largest |vr/vctrl - 1| and the vctrl where it falls."""
    vctrl = np.asarray(vctrl, float); vr = np.asarray(vr, float)
    if len(vctrl) == 0 or np.any(vctrl <= 0):
        raise bench.BenchError("vctrl must be positive")
    e = vr / vctrl - 1
    k = int(np.argmax(np.abs(e)))
    return float(e[k]), float(vctrl[k])


def dc_job(out, d, point, res="typ"):
    corner, vdd, temp = _point(point)
    folder = os.path.join(out, f"{point}_res{res}")
    bench.run_deck(folder, "dc", dc_deck(d, corner, vdd, temp, res, "dc.dat"))
    a = bench.read_data(os.path.join(folder, "dc.dat"), 4)
    if abs(a[0, 0] - d.vctrl_lo) > 1e-6 or a[-1, 0] < d.vctrl_hi - 1e-6:
        raise bench.BenchError(f"{folder}/dc.dat: the sweep runs {a[0, 0]:g} to {a[-1, 0]:g} V")
    err, at = vr_error(a[:, 0], a[:, 1])
    return dict(point=point, res=res, err=err, at=at, vg_lo=float(a[0, 2]), vg_hi=float(a[-1, 2]),
                og_hi=float(a[-1, 3]), irep_lo_ua=abs(float(a[0, 4])) * 1e6,
                irep_hi_ua=abs(float(a[-1, 4])) * 1e6)


def mode_ota(a, d, out):
    loops = Pool(a.jobs, "loop").map(loop_job, [(out, d, p, v) for p in DECIDING_LOOP
                                                for v in (d.vctrl_lo, d.vctrl_hi)])
    check = loop_job(out, d, "tt_1.20V_27C", d.vctrl_lo, "input")
    st = steps(d)
    stepped = Pool(a.jobs, "step").map(step_job, [(out, d, p, v0, v1) for p in DECIDING_LOOP
                                                  for v0, v1 in ((st[0], st[1]), (st[-2], st[-1]))])
    dcs = Pool(a.jobs, "dc").map(dc_job, [(out, d, p) for p in bench.ALL_POINTS]
                                 + [(out, d, p, res) for res, p in PAIRS])
    return dict(loops=loops, check=check, steps=stepped, dc=dcs)


# tt: the fine sweep, the vctrl of 400 MHz and pushing there

def log_interp(x0, f0, x1, f1, target):
    """x where ln f reaches ln target on the line through (x0, ln f0) and (x1, ln f1)."""
    if f0 <= 0 or f1 <= 0 or target <= 0:
        raise bench.BenchError("frequencies must be positive")
    if f0 == f1:
        raise bench.BenchError("no slope between the two points")
    return x0 + (x1 - x0) * (math.log(target) - math.log(f0)) / (math.log(f1) - math.log(f0))


def pushing(f_lo, f_nom, f_hi, dv=PUSH):
    """|f(VDD + dv) - f(VDD - dv)| / f(VDD) over 2 dv, in %/%."""
    return abs(f_hi - f_lo) / f_nom / (2 * dv)


def mode_fine(a, d, out):
    vs = [round(v, 4) for v in np.arange(d.vctrl_lo, d.vctrl_hi + FINE_STEP_V / 2, FINE_STEP_V)]
    rows = Pool(a.jobs, "fine").map(tune_job, [(out, d, "tt_1.20V_27C", v) for v in vs])
    live = [r for r in rows if r["live"]]
    k = next((i for i in range(len(live) - 1) if live[i]["f_mhz"] < F_PUSH_MHZ <= live[i + 1]["f_mhz"]), None)
    if k is None:
        raise SystemExit("run.py fine: 400 MHz is not bracketed by the sweep")
    v400 = round(log_interp(live[k]["vctrl"], live[k]["f_mhz"], live[k + 1]["vctrl"],
                            live[k + 1]["f_mhz"], F_PUSH_MHZ), 5)
    corner, vdd, temp = _point("tt_1.20V_27C")
    push = Pool(a.jobs, "push").map(
        lambda v, s: dict(bench.run_tran(os.path.join(out, f"push_{s:+.2f}"), d, corner, v, temp, v400),
                          vdd=v),
        [(vdd * (1 + s), s) for s in (-PUSH, 0.0, PUSH)])
    dead = [p["vdd"] for p in push if not p["live"]]
    if dead:
        raise SystemExit(f"run.py fine: dead at VDD {dead} V at the vctrl of 400 MHz; no pushing")
    fl, fn, fh = (p["f_mhz"] for p in push)
    change = next((i for i in range(len(rows) - 1) if rows[i]["mode"] == "starved" and rows[i + 1]["mode"] == "small"), None)
    return dict(rows=rows, v400=v400, push=push, pushing=pushing(fl, fn, fh),
                change=(rows[change], rows[change + 1]) if change is not None else None)


# mismatch at tt: both ends

def mc_job(out, d, k, vctrl):
    corner, vdd, temp = _point("tt_1.20V_27C")
    folder = os.path.join(out, f"mc{k:02d}_{vctrl:.4f}")
    r = bench.run_tran(folder, d, corner, vdd, temp, vctrl, mismatch=True, seed=MC_SEED0 + k)
    r.update(sample=k, seed=MC_SEED0 + k, vctrl=vctrl)
    return r


def mode_mc(a, d, out):
    return Pool(a.jobs, "mc").map(mc_job, [(out, d, k, v) for k in range(MC_SAMPLES)
                                           for v in (d.vctrl_lo, d.vctrl_hi)])


# enable: en low holds the ring, en high starts it

def enable_job(out, d, point, vctrl):
    """en low until EN_AT_NS: the ring nodes' levels and vg just before en rises. Then the
    state of cells 1 to 4 just before cell 5 is released (e5 crossing VDD/2): held when each
    cell's outputs are more than 0.1 V apart and moved by no more than 5 % over the last 5 ns
    before it. Then the start time."""
    corner, vdd, temp = _point(point)
    folder = os.path.join(out, f"{point}_{vctrl:.4f}")
    inst, nodes = bench.ring_body()
    names = [{"vbn": "vbt", "vbn5": "vbt5"}.get(n, n) for n in nodes]
    text = bench.tran_deck(d, corner, vdd, temp, vctrl, 300.0, "en.dat")
    text = text.replace("wrdata en.dat v(outp) v(outn) i(vdd) v(vg) v(xc.vr)",
                        "wrdata en.dat v(outp) v(outn) i(vdd) v(vg) v(xc.vr) v(xc.e5) "
                        + " ".join(f"v({n})" for n in names))
    text = text.replace("save outp outn", "save xc.e5 outp outn")
    bench.run_deck(folder, "en", text)
    a = bench.read_data(os.path.join(folder, "en.dat"), 6 + len(names), 300.0)
    t = a[:, 0]
    before = int(np.searchsorted(t, (bench.EN_AT_NS - 1) * 1e-9))
    levels = {n: float(a[before, 7 + k]) for k, n in enumerate(names)}
    e5 = a[:, 6]
    up = np.where((e5[:-1] < vdd / 2) & (e5[1:] >= vdd / 2))[0]
    if not len(up):
        raise bench.BenchError(f"{folder}: cell 5 is never released (e5 stays below VDD/2)")
    t_rel = float(t[up[0]])
    k_rel = int(np.searchsorted(t, t_rel - 1e-9))
    k_early = int(np.searchsorted(t, t_rel - 6e-9))
    split = [abs(a[k_rel, 7 + 2 * c] - a[k_rel, 8 + 2 * c]) for c in range(4)]
    early = [abs(a[k_early, 7 + 2 * c] - a[k_early, 8 + 2 * c]) for c in range(4)]
    r = bench.oscillation(t, a[:, 1], a[:, 2], -a[:, 3], vdd)
    os.remove(os.path.join(folder, "en.dat"))
    return dict(point=point, vctrl=vctrl, levels=levels, vg_low=float(a[before, 4]), vg_high=float(a[-1, 4]),
                idd_off_ua=float(-a[before, 3] * 1e6),
                release_ns=t_rel * 1e9 - bench.EN_AT_NS, split_v=[float(x) for x in split],
                held=all(e > 0.1 and abs(x - e) <= 0.05 * x for x, e in zip(split, early)), live=r["live"], t_start_ns=r.get("t_start_ns"),
                f_mhz=r.get("f_mhz"))


def mode_enable(a, d, out):
    return Pool(a.jobs, "enable").map(enable_job, [(out, d, p, v) for p in bench.DECIDING
                                                   for v in (d.vctrl_lo, d.vctrl_hi)])


# release: every tail and the kick at once against the two-phase release of the design

def release_job(out, d, point, vctrl, release):
    corner, vdd, temp = _point(point)
    folder = os.path.join(out, f"{point}_{vctrl:.4f}_{release}")
    r = bench.run_tran(folder, d, corner, vdd, temp, vctrl, t_first_ns=300.0, t_max_ns=300.0,
                       release=release)
    r.update(point=point, vctrl=vctrl, release=release)
    return r


def mode_release(a, d, out):
    return Pool(a.jobs, "release").map(release_job, [(out, d, p, v, rel) for p in bench.DECIDING
                                                     for v in steps(d)
                                                     for rel in ("at-once", "two-phase")])


MODES = {"release": mode_release, "tune": mode_tune, "cross": mode_cross, "pairs": mode_pairs, "ota": mode_ota, "fine": mode_fine,
         "mc": mode_mc, "enable": mode_enable}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("mode", choices=list(MODES))
    p.add_argument("--design", default=os.path.join(ROOT, "designs", "vco.yaml"))
    p.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    p.add_argument("--job", default="main", help="run folder name under build/runs/control_path/MODE")
    a = p.parse_args(argv)
    d = design.load(a.design)
    if not d.has_ctrl:
        raise SystemExit(f"run.py: {a.design}: no ctrl section")
    try:
        check_netlists(d)
    except bench.BenchError as e:
        raise SystemExit(f"run.py: {e}") from None
    out = os.path.join(ROOT, "build", "runs", "control_path", a.mode, a.job)
    os.makedirs(out, exist_ok=True)
    result = MODES[a.mode](a, d, out)
    with open(os.path.join(out, "results.json"), "w") as fh:
        json.dump(result, fh, indent=1, default=float)
    print(f"run.py {a.mode}: wrote {out}/results.json")


if __name__ == "__main__":
    main()
