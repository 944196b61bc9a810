#!/usr/bin/env python3
"""DC check of the control path's front end: ctrl alone with the ideal reference, en high, vctrl swept."""
from __future__ import annotations

import argparse
import csv
import datetime
import importlib.util
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "src"))
sys.path.insert(0, ROOT)
from regora import annotate, design  # noqa: E402
from studies.model_truth.run import git_commit  # noqa: E402


def _bench():
    # the control-path study's bench under its own name, so another study's module named bench
    # cannot stand in for it
    path = os.path.join(ROOT, "studies", "control_path", "bench.py")
    spec = importlib.util.spec_from_file_location("control_path_bench", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


bench = _bench()

RUNS = os.path.join(ROOT, "build", "runs", "front_end")
FIXTURE = os.path.join(ROOT, "tests", "cases", "front_end", "dc.csv")
TOPS = os.path.join(ROOT, "tests", "cases", "front_end", "regulation.csv")
COMMAND = "PDK_ROOT=/opt/pdk .venv/bin/python studies/front_end/run.py"

# the deciding points at res_typ, then the resistor pairings of the deciding ends
PAIRINGS = [(p, "typ") for p in bench.DECIDING] + [("ss_1.08V_125C", "wcs"), ("ff_1.32V_125C", "bcs")]
STEPS = 9
SWEEP_STEP_V = 0.005
# the sweep runs on past vctrl_hi to find where the servo lets vr fall short
SWEEP_TOP_V = 0.90
REG_TOL = 0.02
FIELDS = ("point", "res", "vctrl", "vr", "i_ctrl_ua", "i_off_ua", "i_replica_ua", "vg", "og",
          "i_vdd_ua")
TOP_FIELDS = ("point", "res", "vctrl_top")

# saved vectors: (column name, ngspice vector, scale); currents are taken as magnitudes
VECTORS = (
    ("vr", "v(xc.vr)", 1.0),
    ("i_ctrl_ua", "i(v.xc.vsense)", 1e6),
    ("i_off_ua", "@n.xc.xmo.nsg13_lv_pmos[ids]", 1e6),
    ("i_replica_ua", "@n.xc.xmr.nsg13_lv_pmos[ids]", 1e6),
    ("vg", "v(vg)", 1.0),
    ("og", "v(xc.og)", 1.0),
    # The bench's VDD source feeds ctrl alone: IREF is fed from ground and the ten load gates
    # on vg draw only gate leakage.
    ("i_vdd_ua", "i(vdd)", 1e6),
    ("i_servo_ua", "@n.xc.xms.nsg13_lv_nmos[ids]", 1e6),
    ("vbp", "v(xc.vbp)", 1.0),
    ("xd", "v(xc.xd)", 1.0),
    ("yd", "v(xc.yd)", 1.0),
    ("ot", "v(xc.ot)", 1.0),
    ("oa", "v(xc.oa)", 1.0),
    ("ob", "v(xc.ob)", 1.0),
    ("vbn", "v(vbn)", 1.0),
)


def steps(d):
    return [round(v, 4) for v in np.linspace(d.vctrl_lo, d.vctrl_hi, STEPS)]


def sized(text, d):
    """ctrl with every device at the sizes of design d. netlist/ctrl.spice follows
    designs/vco.yaml, and a run on another design point must not take its sizes from there."""
    sizes = annotate.ctrl_sizes(d)
    out, seen = [], set()
    for x in text.splitlines():
        f = x.split()
        if f and f[0][:1] == "X":
            given = sizes.get(f[0][1:])
            if given is None:
                raise bench.BenchError(f"ctrl's {f[0]} has no size in {d.path}")
            keys = {w.split("=", 1)[0] for w in f if "=" in w}
            if not keys >= set(given):
                raise bench.BenchError(f"ctrl's {f[0]} has no {', '.join(sorted(set(given) - keys))}")
            words = []
            for w in f:
                key = w.split("=", 1)[0]
                words.append(f"{key}={given[key]}" if "=" in w and key in given else w)
            x = " ".join(words)
            seen.add(f[0][1:])
        out.append(x)
    if seen != set(sizes):
        raise bench.BenchError(f"ctrl lacks {', '.join(sorted(set(sizes) - seen))} of {d.path}")
    return "\n".join(out)


def sensed(text):
    """ctrl with a 0 V source between R1 and VSS, so the deck reads R1's own current."""
    out, hit = [], 0
    for x in text.splitlines():
        f = x.split()
        if f and f[0] == "XR1":
            if f[1:4] != ["vr", "VSS", "VSS"]:
                raise bench.BenchError(f"XR1 is on {' '.join(f[1:4])}, want vr VSS VSS")
            f[2] = "rsense"
            x = " ".join(f)
            hit += 1
        elif f and f[0] == ".ends":
            out.append("VSENSE rsense VSS 0")
        out.append(x)
    if hit != 1:
        raise bench.BenchError(f"XR1 found {hit} times, want once")
    return "\n".join(out)


def dc_deck(d, corner, vdd, temp, res, data):
    body = bench.ctrl_bench(d, corner, vdd, temp, res, sensed(sized(bench.ctrl_text(), d)), [
        f"VC vctrl 0 {d.vctrl_lo:.5f}", "XC vctrl vg vbn en vbt vbt5 kick VDD VSS ctrl"])
    saves = " ".join(v for _, v, _ in VECTORS if v.startswith("@"))
    return f"""* front end: ctrl alone, vctrl swept, {corner} {vdd:g} V {temp:g} C, res_{res}
{body}
.options klu
.control
set num_threads=1
set wr_singlescale
save all {saves}
dc VC {d.vctrl_lo:.5f} {SWEEP_TOP_V + SWEEP_STEP_V / 2:.5f} {SWEEP_STEP_V}
wrdata {data} {" ".join(v for _, v, _ in VECTORS)}
quit
.endc
.end
"""


def top_of_regulation(vctrl, vr, tol=REG_TOL):
    """The least vctrl past which vr falls short of vctrl by more than tol, linear between the
    sweep's points; None when it holds to the end of the sweep."""
    vctrl = np.asarray(vctrl, float)
    short = 1 - np.asarray(vr, float) / vctrl - tol
    k = np.where(short > 0)[0]
    if not len(k):
        return None
    k = int(k[0])
    if k == 0:
        raise bench.BenchError(f"vr falls short of vctrl at the sweep's start ({vctrl[0]:g} V)")
    a, b = short[k - 1], short[k]
    return float(vctrl[k - 1] + (vctrl[k] - vctrl[k - 1]) * (-a) / (b - a))


def job(out, d, point, res):
    corner, vdd, temp = bench.DECIDING[point]
    folder = os.path.join(out, f"{point}_res{res}")
    started = time.time()
    bench.run_deck(folder, "dc", dc_deck(d, corner, vdd, temp, res, "dc.dat"))
    a = bench.read_data(os.path.join(folder, "dc.dat"), len(VECTORS))
    x = a[:, 0]
    cols = {name: a[:, 1 + k] * scale for k, (name, _, scale) in enumerate(VECTORS)}
    for name in cols:
        if name.endswith("_ua"):
            cols[name] = np.abs(cols[name])
    want = int(round((SWEEP_TOP_V - d.vctrl_lo) / SWEEP_STEP_V)) + 1
    if len(x) != want or abs(x[0] - d.vctrl_lo) > 1e-6 or abs(x[-1] - SWEEP_TOP_V) > 1e-6:
        raise bench.BenchError(f"{folder}/dc.dat: the sweep runs {x[0]:g} to {x[-1]:g} V in "
                               f"{len(x)} points, want {d.vctrl_lo:g} to {SWEEP_TOP_V:g} V in {want}")
    rows = []
    for v in steps(d):
        k = int(np.argmin(np.abs(x - v)))
        if abs(x[k] - v) > 1e-6:
            raise bench.BenchError(f"{folder}/dc.dat: no point at vctrl {v:g} V")
        rows.append(dict(point=point, res=res, vctrl=v, **{n: float(c[k]) for n, c in cols.items()}))
    return dict(point=point, res=res, rows=rows, vctrl_top=top_of_regulation(x, cols["vr"]),
                sweep={"vctrl": x.tolist(), **{n: c.tolist() for n, c in cols.items()}},
                wall_s=time.time() - started)


def write_csv(path, fields, rows, command):
    head = (f"# generated by `{command}` at commit {git_commit()} on "
            f"{datetime.date.today().isoformat()}; do not edit")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".tmp", "w", newline="") as fh:
        fh.write(head + "\n")
        w = csv.DictWriter(fh, fields, lineterminator="\n", extrasaction="ignore")
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else ("" if v is None else v))
                        for k, v in r.items()})
    os.replace(path + ".tmp", path)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--design", default=os.path.join(ROOT, "designs", "vco.yaml"))
    p.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    p.add_argument("--job", default="main", help="run folder name under build/runs/front_end")
    a = p.parse_args(argv)
    d = design.load(a.design)
    if not d.has_ctrl:
        raise SystemExit(f"run.py: {a.design}: no ctrl section")
    out = os.path.join(RUNS, a.job)
    os.makedirs(out, exist_ok=True)

    # one run a pairing, in its own folder
    results = [None] * len(PAIRINGS)
    with ThreadPoolExecutor(a.jobs) as ex:
        futures = {ex.submit(job, out, d, pt, res): k for k, (pt, res) in enumerate(PAIRINGS)}
        for n, fut in enumerate(as_completed(futures), 1):
            results[futures[fut]] = fut.result()
            print(f"front_end: runs done {n} of {len(PAIRINGS)}", flush=True)
    with open(os.path.join(out, "results.json"), "w") as fh:
        json.dump(results, fh, indent=1)

    # the fixture
    command = (f"{COMMAND} --design {os.path.relpath(os.path.abspath(a.design), ROOT)}"
               + (f" --jobs {a.jobs}" if a.jobs != 2 else ""))
    write_csv(FIXTURE, FIELDS, [r for res in results for r in res["rows"]], command)
    write_csv(TOPS, TOP_FIELDS, results, command)
    t = os.times()
    cpu = t.children_user + t.children_system
    print(f"run.py: wrote {out}/results.json, {FIXTURE} and {TOPS} ({cpu:.1f} CPU s of ngspice)")


if __name__ == "__main__":
    main()
