"""bias_tempco: temperature spread and start-up of a plain beta-multiplier reference (SG13G2).

Usage (from the repository root): python3 studies/bias_tempco/run.py [JOB]
Run folders: build/runs/bias_tempco/JOB/<run>/ (deck, .spiceinit copied from the kit,
ngspice log). Results: build/runs/bias_tempco/JOB/results.json and summary.md.
Each ngspice run has one thread (set num_threads=1, OMP_NUM_THREADS=1); at most two run
at once. Needs PDK_ROOT; PDK is set to ihp-sg13g2. No random input.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
PDK = "ihp-sg13g2"

# Sizes (instance parameters of beta_plain / beta_su in beta.cir).
# S: the study's sizing, strong inversion in MN1 (the sizer's square-law form applies).
# W: a second sizing with MN1 and MN2 40x wider at 1 um, moderate-to-weak inversion.
SIZES = {
    "S": "wn=2u lnn=2u k=4 wp=16u lpp=2u rw=0.5u rl=17.5u",
    "W": "wn=80u lnn=1u k=4 wp=16u lpp=2u rw=1u rl=13.5u",
}
# corner name -> (MOS section, RES section)
CORNERS = {
    "tt": ("mos_tt", "res_typ"),
    "ss": ("mos_ss", "res_wcs"),
    "ff": ("mos_ff", "res_bcs"),
}
# cross pairings, a check on the pairing above
CROSS = {
    "ss_rbcs": ("mos_ss", "res_bcs"),
    "ff_rwcs": ("mos_ff", "res_wcs"),
}
TEMPS = (-40, 27, 125)
VDDS = (1.08, 1.20, 1.32)
NODESET = ".nodeset v(dn)=0.55 v(p)=0.55"
RAMPS = {"100ns": 100e-9, "100us": 100e-6}
T_STOP = 300e-6          # s, every start-up transient
RING_27C_MA = 0.7       # mA, ring at 27 C (Regora: architecture, section 12)
D2S_MA = 0.35           # mA, d2s budget (same table)
I_ON = 1e-6              # A: the reference counts as running from this current on

def _fill(template, **kw):
    with open(os.path.join(HERE, template)) as f:
        text = f.read()
    for k, v in kw.items():
        text = text.replace("@" + k + "@", str(v))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise ValueError(f"{template}: unfilled {left}")
    return text

def _run(jobdir, name, deck):
    rundir = os.path.join(jobdir, name)
    os.makedirs(rundir, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], PDK, "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(rundir, ".spiceinit"))
    shutil.copy(os.path.join(HERE, "beta.cir"), rundir)
    with open(os.path.join(rundir, "deck.sp"), "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, env=env,
                       capture_output=True, text=True, timeout=600)
    with open(os.path.join(rundir, "ngspice.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    m = re.search(r"^RESULT (.*)$", p.stdout, re.M)
    out = {"run": name}
    if m:
        for kv in m.group(1).split():
            k, v = kv.split("=", 1)
            try:
                out[k] = float(v)
            except ValueError:
                out[k] = None          # a measure that failed (e.g. never reached I_ON)
    return rundir, out

def op_jobs():
    jobs = []
    for sz in ("S", "W"):
        for block in ("beta_plain", "beta_su") if sz == "S" else ("beta_plain",):
            for cname, (mos, res) in {**CORNERS, **(CROSS if block == "beta_plain" else {})}.items():
                if sz == "W" and cname in CROSS:
                    continue
                for t in TEMPS:
                    for vdd in VDDS:
                        for ns in (True, False) if (sz == "S" and block == "beta_plain"
                                                    and cname in CORNERS) else (True,):
                            name = (f"op_{sz}_{block[5:]}_{cname}_{t}C_{vdd:.2f}V"
                                    + ("" if ns else "_free"))
                            deck = _fill("op.sp", MOS=mos, RES=res, TEMP=t, VDD=f"{vdd:.2f}",
                                         BLOCK=block, SIZES=SIZES[sz],
                                         NODESET=NODESET if ns else "")
                            meta = dict(kind="op", sizing=sz, block=block, corner=cname,
                                        temp=t, vdd=vdd, nodeset=ns)
                            jobs.append((name, deck, meta))
    return jobs

def tran_jobs():
    jobs = []
    for block in ("beta_plain", "beta_su"):
        for cname, (mos, res) in CORNERS.items():
            for t in TEMPS:
                vdd = 1.08
                for rname, tr in RAMPS.items():
                    name = f"tran_{block[5:]}_{cname}_{t}C_{vdd:.2f}V_{rname}"
                    deck = _fill("tran.sp", MOS=mos, RES=res, TEMP=t, VDD=f"{vdd:.2f}",
                                 BLOCK=block, SIZES=SIZES["S"],
                                 SUPPLY=f"VDD vdd 0 PWL(0 0 {tr:.3e} {vdd:.2f})", IC="",
                                 TSTEP=f"{tr / 100:.3e}", TSTOP=f"{T_STOP:.3e}",
                                 TMAX=f"{tr / 5:.3e}", ION=f"{I_ON:.3e}")
                    meta = dict(kind="tran", sizing="S", block=block, corner=cname, temp=t,
                                vdd=vdd, ramp=rname, tramp=tr)
                    jobs.append((name, deck, meta))
    return jobs

def loop_jobs():
    jobs = []
    for cname, (mos, res) in CORNERS.items():
        for t in TEMPS:
            vdd = 1.08
            name = f"loop_S_{cname}_{t}C_{vdd:.2f}V"
            deck = _fill("loop.sp", MOS=mos, RES=res, TEMP=t, VDD=f"{vdd:.2f}",
                         SIZES=SIZES["S"])
            jobs.append((name, deck, dict(kind="loop", sizing="S", corner=cname, temp=t,
                                          vdd=vdd)))
    return jobs

def _loop_result(rundir):
    rows = []
    with open(os.path.join(rundir, "loop.txt")) as f:
        for line in f:
            c = line.split()
            if len(c) >= 6:
                rows.append(dict(vdn=float(c[0]), i1=float(c[1]), imp1=float(c[3]),
                                 vp=float(c[5])))
    out = {"rows": rows}
    pts = [r for r in rows if r["i1"] > 0]
    # the DC states of the closed loop: G crossing 1
    cross = []
    for a, b in zip(pts, pts[1:]):
        ga, gb = a["imp1"] / a["i1"], b["imp1"] / b["i1"]
        if (ga - 1) * (gb - 1) < 0:
            cross.append(dict(vdn=a["vdn"] + (b["vdn"] - a["vdn"]) * (ga - 1) / (ga - gb),
                              falling=gb < ga))
    out["crossings"] = cross
    return out

def main():
    job = sys.argv[1] if len(sys.argv) > 1 else "main"
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    jobdir = os.path.join(ROOT, "build", "runs", "bias_tempco", job)
    os.makedirs(jobdir, exist_ok=True)
    jobs = op_jobs() + tran_jobs() + loop_jobs()

    def work(j):
        name, deck, meta = j
        rundir, out = _run(jobdir, name, deck)
        if meta["kind"] == "loop":
            out.update(_loop_result(rundir))
        return {**meta, **out}

    with ThreadPoolExecutor(max_workers=2) as ex:
        results = list(ex.map(work, jobs))
    with open(os.path.join(jobdir, "results.json"), "w") as f:
        json.dump(results, f, indent=1)
    summary = summarize(results, job)
    with open(os.path.join(jobdir, "summary.md"), "w") as f:
        f.write(summary)
    print(summary)

def _ua(x):
    return "n/a" if x is None else f"{x * 1e6:.2f}"

def summarize(res, job):
    L = [f"# bias_tempco, run {job}", ""]

    def op(sz, block, c, t, v, ns=True):
        for r in res:
            if (r["kind"] == "op" and r["sizing"] == sz and r["block"] == block
                    and r["corner"] == c and r["temp"] == t and abs(r["vdd"] - v) < 1e-6
                    and r["nodeset"] == ns):
                return r
        return None

    for sz, block, corners in (("S", "beta_plain", CORNERS), ("S", "beta_plain", CROSS),
                               ("S", "beta_su", CORNERS), ("W", "beta_plain", CORNERS)):
        L += [f"## op: sizing {sz}, {block}, I (uA) / IDD (uA), .nodeset "
              "v(dn)=v(p)=0.55 V", "",
              "| corner | T (C) | " + " | ".join(f"I @ {v:.2f} V" for v in VDDS) + " | "
              + " | ".join(f"IDD @ {v:.2f} V" for v in VDDS) + " |",
              "|---|---|" + "---|" * (2 * len(VDDS))]
        vals = []
        for c in corners:
            for t in TEMPS:
                rr = [op(sz, block, c, t, v) for v in VDDS]
                vals += [r["iref"] for r in rr]
                L.append(f"| {c} | {t} | " + " | ".join(_ua(r.get("iref")) for r in rr) + " | "
                         + " | ".join(_ua(r.get("idd")) for r in rr) + " |")
        nom = op(sz, block, "tt", 27, 1.20)
        tt = [op(sz, block, "tt", t, 1.20)["iref"] for t in TEMPS]
        L += ["", f"- I at tt 1.20 V 27 C: {_ua(nom['iref'])} uA; IDD {_ua(nom['idd'])} uA",
              f"- greatest/least over the {len(vals)} points: {max(vals) / min(vals):.3f} "
              f"(max {_ua(max(vals))} uA, min {_ua(min(vals))} uA)",
              f"- over temperature at tt 1.20 V: I(125 C)/I(-40 C) = {tt[2] / tt[0]:.3f}; "
              f"I(125 C)/I(27 C) = {tt[2] / tt[1]:.3f}", ""]
        if corners is CORNERS:
            hot = [op(sz, block, c, 125, v)["iref"] for c in CORNERS for v in VDDS]
            idd = [op(sz, block, c, t, v)["idd"] for c in CORNERS for t in TEMPS for v in VDDS]
            L += [f"- max I at 125 C over corners and VDD / I(tt 1.20 V 27 C): "
                  f"{max(hot) / nom['iref']:.3f}; over all points: max/nominal "
                  f"{max(vals) / nom['iref']:.3f}, min/nominal {min(vals) / nom['iref']:.3f}",
                  f"- IDD of the block: max {_ua(max(idd))} uA over the 27 points", ""]
            if block == "beta_su":
                extra = [op(sz, block, c, t, v)["idd"] - op(sz, "beta_plain", c, t, v)["idd"]
                         for c in CORNERS for t in TEMPS for v in VDDS]
                ring = RING_27C_MA * max(hot) / nom["iref"]
                total = ring + max(idd) * 1e3 + D2S_MA
                L += [f"- start-up branch (IDD of beta_su - IDD of beta_plain): "
                      f"{_ua(min(extra))} to {_ua(max(extra))} uA over the 27 points",
                      f"- budget: ring {RING_27C_MA} mA x {max(hot) / nom['iref']:.3f} = "
                      f"{ring:.3f} mA + bias {max(idd) * 1e3:.3f} mA + d2s {D2S_MA} mA = "
                      f"{total:.3f} mA (limit 1.5 mA)", ""]

    free = [r for r in res if r["kind"] == "op" and not r["nodeset"]]
    agree = sum(1 for r in free
                if abs(r["iref"] - op("S", "beta_plain", r["corner"], r["temp"], r["vdd"])["iref"])
                < 1e-3 * r["iref"])
    L += ["## op without .nodeset (sizing S, beta_plain)", "",
          f"- {agree} of {len(free)} points land on the conducting state of the nodeset run "
          f"(within 0.1 %); least I without nodeset: {_ua(min(r['iref'] for r in free))} uA", ""]

    L += ["## start-up transients (sizing S, VDD PWL from 0 V, uic, every node at 0 V; "
          f"stop {T_STOP * 1e6:.0f} us; running from I = {I_ON * 1e6:.1f} uA)", "",
          "| block | corner | T (C) | ramp | t_on (us) | VDD at t_on (V) | I peak (uA) | "
          "I end (uA) | I op (uA) | IDD end (uA) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        if r["kind"] != "tran":
            continue
        ref = op("S", r["block"], r["corner"], r["temp"], r["vdd"])
        ton = r.get("t_on")
        von = None if ton is None else min(1.0, ton / r["tramp"]) * r["vdd"]
        L.append(f"| {r['block']} | {r['corner']} | {r['temp']} | {r['ramp']} | "
                 f"{'never' if ton is None else f'{ton * 1e6:.3f}'} | "
                 f"{'-' if von is None else f'{von:.3f}'} | {_ua(r.get('iref_max'))} | "
                 f"{_ua(r.get('iref_end'))} | "
                 f"{_ua(ref['iref'])} | {_ua(r.get('idd_end'))} |")
    L += ["", "## loop gain G = I_MP1/I1 with dn forced (sizing S, beta_plain, VDD 1.08 V)", "",
          "| corner | T (C) | I_MP1 at v(dn) = 0 V (pA) | G at v(dn) = 0.005 / 0.05 / 0.10 / "
          "0.20 / 0.30 / 0.40 V | G = 1 at v(dn) (V) |", "|---|---|---|---|---|"]
    for r in res:
        if r["kind"] != "loop":
            continue
        g = {round(x["vdn"], 3): x["imp1"] / x["i1"] for x in r["rows"] if x["i1"] > 0}
        i0 = [x["imp1"] for x in r["rows"] if x["vdn"] == 0.0][0]
        gs = " / ".join(f"{g.get(v, float('nan')):.2f}"
                        for v in (0.005, 0.05, 0.10, 0.20, 0.30, 0.40))
        cr = ", ".join(f"{c['vdn']:.3f} ({'stable' if c['falling'] else 'unstable'})"
                       for c in r["crossings"])
        L.append(f"| {r['corner']} | {r['temp']} | {i0 * 1e12:.1f} | {gs} | {cr} |")
    return "\n".join(L) + "\n"

if __name__ == "__main__":
    main()
