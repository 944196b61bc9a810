#!/usr/bin/env python3
"""Ground truth of the ring model: the generated design points' schematic rings in ngspice."""
from __future__ import annotations

import argparse
import csv
import datetime
import glob
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed


HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "src"))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "studies", "design_point"))

import ring  # noqa: E402
from studies.control_path import bench  # noqa: E402
from regora import annotate, design, measure  # noqa: E402

SETS = ("calibration", "model_check")
CASES = os.path.join(ROOT, "tests", "cases")
RUNS = os.path.join(ROOT, "build", "runs", "model_truth")

# corner, VDD (V), T (C)
POINTS = {
    "tt_1.20V_27C": ("tt", 1.20, 27),
    "ss_1.08V_125C": ("ss", 1.08, 125),
    "ss_1.08V_-40C": ("ss", 1.08, -40),
    "ff_1.32V_-40C": ("ff", 1.32, -40),
    "ff_1.32V_125C": ("ff", 1.32, 125),
}
VG_STEPS = (0.12, 0.33, 0.54, 0.75, 0.96)
WIRING_FF = 8.0          # a ring node, as in the plan's schematic probes of the control path
KICK_UA = 20.0
FIRST_NS = 300.0
FIRST_STEP_PS = 20.0
PERIODS = 36             # a rerun's length in periods of what the first run saw
STEPS_A_PERIOD = 400     # a rerun's largest time step
SLOW_NS = 30000.0        # a run with no crossing but a held differential is rerun this long
LONGEST_NS = 400000.0
BALANCED_V = 1e-3        # a differential this small at the end is the balance of a dead ring
TIMEOUT_S = 1800
FIELDS = ("design", "point", "vg", "live", "f_mhz", "period_ns", "idd_ua", "swing_v", "vp_min_v", "vp_max_v",
          "vd_pp_v", "counted", "t_stop_ns", "step_ps")

class TruthError(RuntimeError):
    """A run that cannot be made or read: never a dead point."""


def design_files(set_name):
    files = sorted(glob.glob(os.path.join(CASES, set_name, "*.yaml")))
    if not files:
        raise TruthError(f"{os.path.join(CASES, set_name)}: no design files")
    return files


def dcell_lines(d):
    """The delay cell of a generated point: loads on the load-gate net vctrl, pair end dummies
    on tail, as the drawing holds them."""
    cell = {k: (v.w, v.l, v.nf) for k, v in d.groups.items()}
    cell["dummies"] = {name: (w, l, ng) for name, (_kind, _group, w, l, ng)
                       in annotate.dummies(d).items()}
    return ring.dcell(cell)


def deck(d, point, vg, tstop_ns, step_ps, data):
    corner, vdd, temp = POINTS[point]
    lib = os.path.join(bench.kit(), "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    tail = d.groups["tail"]
    nodes = [f"{p}{k}" for k in range(1, 5) for p in ("op", "on")] + ["outp", "outn"]
    caps = "\n".join(f"CW{i} {n} VSS {WIRING_FF:g}f" for i, n in enumerate(nodes))
    return f"""* model truth: {d.name} at {point}, vg {vg:.3f} V
.lib {lib} mos_{corner}
{dcell_lines(d)}
VDD VDD 0 {vdd:g}
VSS VSS 0 0
VG vctrl 0 {vg:.4f}
IREF 0 vbn PWL(0 0 1n 0 2n {d.itail_ua:g}u)
XMB vbn vbn VSS VSS sg13_lv_nmos w={tail.w:g}u l={tail.l:g}u ng={tail.nf} m=1
IKICK outn VSS PWL(0 0 1n 0 1.05n {KICK_UA:g}u 2n {KICK_UA:g}u 2.05n 0)
{ring.ring(out5=("outp", "outn"))}
{caps}
.temp {temp:g}
.options klu
.control
set num_threads=1
set wr_singlescale
save outp outn vdd#branch
tran {step_ps:g}p {tstop_ns:g}n 0 {step_ps:g}p
wrdata {data} v(outp) v(outn) i(vdd)
quit
.endc
.end
"""


def _ngspice(folder, name, text):
    try:
        bench.run_deck(folder, name, text, timeout=TIMEOUT_S)
    except bench.BenchError as e:
        raise TruthError(str(e)) from None


def simulate(d, point, vg, folder, tstop_ns, step_ps, name):
    _ngspice(folder, name, deck(d, point, vg, tstop_ns, step_ps, f"{name}.dat"))
    data = os.path.join(folder, f"{name}.dat")
    try:
        a = measure.read_wrdata(data, 3, tstop_ns)
    except measure.MeasureError as e:
        raise TruthError(str(e)) from None
    res = measure.oscillation(a[:, 0], a[:, 1], a[:, 2], -a[:, 3])
    os.remove(data)
    res.update(t_stop_ns=tstop_ns, step_ps=step_ps)
    return res


def next_run(res, tstop_ns):
    """(tstop_ns, step_ps) of the rerun a result asks for, or None when it is decided."""
    if res["live"] and res["counted"] >= 2 * measure.N_COUNT:
        return None
    if res["counted"] < 2:
        # no two cycles: a ring holding a differential may be slow, one at balance is dead
        if res.get("vd_last_v", 0.0) < BALANCED_V or tstop_ns >= SLOW_NS:
            return None
        return SLOW_NS, SLOW_NS * 1e3 / 4000
    period = res["period_ns"] * 1e-9
    need = PERIODS * period * 1e9 + 20.0
    if need <= tstop_ns * 1.05 or tstop_ns >= LONGEST_NS:
        return None
    step = max(FIRST_STEP_PS, period * 1e12 / STEPS_A_PERIOD)
    return min(math.ceil(need / 10) * 10, LONGEST_NS), round(step, 1)


def run_point(path, point, vg, folder, reuse=False):
    """The measured ring of the design file at a point and vg: up to three runs, each
    lengthened to about PERIODS periods of what the one before saw. reuse takes the result an
    earlier run left in folder when its first deck is the one this would write."""
    d = design.load(path)
    first = deck(d, point, vg, FIRST_NS, FIRST_STEP_PS, "tran0.dat")
    saved = os.path.join(folder, "result.json")
    if reuse and os.path.isfile(saved):
        with open(saved) as fh:
            old = json.load(fh)
        if old.get("deck") == first:
            return old["result"]
    tstop, step = FIRST_NS, FIRST_STEP_PS
    for k in range(3):
        res = simulate(d, point, vg, folder, tstop, step, f"tran{k}")
        nxt = next_run(res, tstop)
        if nxt is None:
            break
        tstop, step = nxt
    res.update(design=d.name, point=point, vg=vg)
    with open(saved, "w") as fh:
        json.dump({"deck": first, "result": res}, fh)
    return res


def row(res):
    out = {}
    for k in FIELDS:
        v = res.get(k)
        if isinstance(v, float):
            v = f"{v:.6g}"
        out[k] = "" if v is None else v
    return out


def git_commit():
    """The commit a generated file names, with "with changes" for a dirty tree."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        return git("rev-parse", "--short", "HEAD") + (" with changes" if git("status", "--porcelain") else "")
    except (OSError, subprocess.CalledProcessError):
        raise TruthError("git: cannot read the commit for a generated file's header") from None


def write_fixture(path, rows, command, cpu_s):
    head = [f"# generated by studies/model_truth/run.py: {command}",
            f"# commit {git_commit()}, {datetime.date.today().isoformat()}, "
            f"{len(rows)} runs, {cpu_s / 3600:.2f} CPU h; do not edit"]
    with open(path + ".tmp", "w", newline="") as fh:
        fh.write("\n".join(head) + "\n")
        w = csv.DictWriter(fh, FIELDS, lineterminator="\n")
        w.writeheader()
        for r in rows:
            w.writerow(row(r))
    os.replace(path + ".tmp", path)


def read_fixture(path):
    """Rows of a committed fixture, numbers as floats and live as a bool."""
    if not os.path.isfile(path):
        raise TruthError(f"{path}: no fixture")
    with open(path) as fh:
        lines = [x for x in fh if not x.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or set(rows[0]) != set(FIELDS):
        raise TruthError(f"{path}: want the columns {', '.join(FIELDS)}")
    out = []
    for k, r in enumerate(rows, 1):
        try:
            x = {"design": r["design"], "point": r["point"], "live": {"True": True, "False": False}[r["live"]]}
            for f in FIELDS[2:]:
                if f == "live":
                    continue
                x[f] = float(r[f]) if r[f] != "" else None
        except (KeyError, ValueError):
            raise TruthError(f"{path}: row {k} is garbled") from None
        if x["point"] not in POINTS or x["vg"] is None:
            raise TruthError(f"{path}: row {k} names no known point or vg")
        if x["live"] and (x["f_mhz"] is None or x["idd_ua"] is None):
            raise TruthError(f"{path}: row {k} is live without f and current")
        out.append(x)
    return out


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__)
    a.add_argument("--set", choices=SETS + ("both",), default="both")
    a.add_argument("--jobs", type=int, default=4)
    a.add_argument("--designs", nargs="*", help="design names to run (default every one)")
    a.add_argument("--reuse", action="store_true", help="take results left in the run folders")
    args = a.parse_args(argv)
    sets = SETS if args.set == "both" else (args.set,)
    command = "studies/model_truth/run.py " + " ".join(argv if argv is not None else sys.argv[1:])
    for set_name in sets:
        files = design_files(set_name)
        if args.designs:
            files = [f for f in files if os.path.basename(f)[:-5] in args.designs]
        jobs = [(f, p, v, os.path.join(RUNS, set_name, f"{os.path.basename(f)[:-5]}_{p}_{v:.2f}"))
                for f in files for p in POINTS for v in VG_STEPS]
        t0 = os.times()
        rows = [None] * len(jobs)
        with ThreadPoolExecutor(args.jobs) as ex:
            futs = {ex.submit(run_point, *j, reuse=args.reuse): k for k, j in enumerate(jobs)}
            for n, fut in enumerate(as_completed(futs), 1):
                rows[futs[fut]] = fut.result()
                print(f"model truth {set_name}: runs done {n} of {len(jobs)}", flush=True)
        t1 = os.times()
        cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
        out = os.path.join(CASES, set_name, "truth.csv")
        if args.designs:
            out = os.path.join(RUNS, set_name, "truth_part.csv")
        write_fixture(out, rows, command, cpu)
        print(f"model truth {set_name}: wrote {os.path.relpath(out, ROOT)} ({cpu / 3600:.2f} CPU h)")


if __name__ == "__main__":
    main()
