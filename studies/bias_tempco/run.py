"""bias_tempco: temperature spread and start-up of a plain beta-multiplier reference (SG13G2).

Usage (from the repository root): python3 studies/bias_tempco/run.py [JOB]
Run folders: build/runs/bias_tempco/JOB/<run>/ (deck, .spiceinit copied from the kit,
ngspice log). Results: build/runs/bias_tempco/JOB/results.json and summary.md.
Each ngspice run has one thread (set num_threads=1, OMP_NUM_THREADS=1); at most two run
at once. Needs PDK_ROOT; PDK is set to ihp-sg13g2. No random input.
A run that cannot be read stops the study with StudyError: a non-zero ngspice exit, an ngspice
error line, a missing or garbled RESULT field, an unparsed line in tran.txt or loop.txt, or a
start-up crossing that the samples do not resolve. Only t_on may be empty: 'did not start'.
Tests: tests/test_study_bias.py.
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
RAMP_STEPS = 100         # PWL points along each ramp; the hold after it keeps this spacing
HOLD_RAMPS = 3           # ... up to this many ramp times (breakpoints bound the time step)
STEP_LIMIT = 1 / 50      # t_on is refused if the samples around it are wider than tramp x this
OP_KEYS = ("iref", "idd", "vdn", "vp", "vsr")
TRAN_KEYS = ("t_on", "iref_end", "idd_end", "iref_max", "vdn_end", "vp_end")
# log lines ngspice writes when the t_on measure finds no crossing (the 'did not start' case)
TON_FAILED = (r"meas tran t_on when .* failed!", r"Error: measure\s+t_on\s+when",
              r"Error: &t_on: no such variable")


class StudyError(RuntimeError):
    """A run or an output that this study cannot read: never a pass, a zero or a skip."""


def check_log(text, allowed=()):
    """Raise on any ngspice error line that is not in allowed (regular expressions)."""
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.I) and not any(re.search(a, line) for a in allowed):
            raise StudyError(f"ngspice: {line.strip()}")


def parse_result(text, keys, empty_ok=()):
    """The one RESULT line of an ngspice log: every key in keys, each a finite float.

    A key in empty_ok may be empty (ngspice prints nothing for a failed measure); it reads
    as None. Anything else (no RESULT line, two, a missing, extra or garbled key) raises.
    """
    lines = re.findall(r"^RESULT (.*)$", text, re.M)
    if len(lines) != 1:
        raise StudyError(f"{len(lines)} RESULT lines, expected 1")
    fields = {}
    for kv in lines[0].split():
        if "=" not in kv:
            raise StudyError(f"RESULT field without '=': {kv!r}")
        k, v = kv.split("=", 1)
        if k in fields:
            raise StudyError(f"RESULT field {k} twice")
        fields[k] = v
    if set(fields) != set(keys):
        raise StudyError(f"RESULT fields {sorted(fields)}, expected {sorted(keys)}")
    out = {}
    for k in keys:
        v = fields[k]
        if v == "" and k in empty_ok:
            out[k] = None
            continue
        try:
            x = float(v)
        except ValueError:
            raise StudyError(f"RESULT {k}={v!r} is not a number") from None
        if x != x or x in (float("inf"), float("-inf")):
            raise StudyError(f"RESULT {k}={v!r} is not finite")
        out[k] = x
    return out


def read_op(logpath):
    """iref, idd (A), vdn, vp, vsr (V) of one op.sp run, from its ngspice log."""
    with open(logpath) as f:
        text = f.read()
    check_log(text)
    return parse_result(text, OP_KEYS)


def parse_table(text, ncol, what):
    """wrdata output: rows of ncol floats; every other column repeats the x value."""
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        c = line.split()
        if len(c) != ncol:
            raise StudyError(f"{what} line {n}: {len(c)} columns, expected {ncol}")
        try:
            x = [float(v) for v in c]
        except ValueError:
            raise StudyError(f"{what} line {n}: not numbers: {line.strip()!r}") from None
        if any(x[i] != x[0] for i in range(2, ncol, 2)):
            raise StudyError(f"{what} line {n}: x columns differ")
        rows.append(x)
    if len(rows) < 2:
        raise StudyError(f"{what}: {len(rows)} rows")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise StudyError(f"{what}: x does not rise")
    return rows


def read_wave(path):
    """tran.txt (wrdata iref v(dn) v(p) v(vdd)): lists t, iref, vdn, vp, vdd."""
    with open(path) as f:
        rows = parse_table(f.read(), 8, path)
    return {k: [r[i] for r in rows] for k, i in
            (("t", 0), ("iref", 1), ("vdn", 3), ("vp", 5), ("vdd", 7))}


def first_rise(t, y, level, max_step):
    """The first time y rises through level (linear between samples), or None if it never does.

    The waveform must start below level (the transient starts from 0 V everywhere). The two
    samples around the crossing must be at most max_step apart, else the time is not resolved
    and this raises.
    """
    if len(t) != len(y) or len(t) < 2:
        raise StudyError("waveform: fewer than 2 samples or unequal lengths")
    if y[0] >= level:
        raise StudyError(f"waveform starts at {y[0]:.3e}, not below {level:.3e}")
    for i in range(1, len(t)):
        if y[i] >= level:
            if t[i] - t[i - 1] > max_step:
                raise StudyError(f"crossing between {t[i - 1]:.4e} s and {t[i]:.4e} s: "
                                 f"step wider than {max_step:.3e} s")
            return t[i - 1] + (t[i] - t[i - 1]) * (level - y[i - 1]) / (y[i] - y[i - 1])
    return None


def read_tran(rundir, tramp):
    """One tran.sp run: the RESULT figures, t_on from tran.txt (None: did not start).

    ngspice's own t_on measure must agree with the waveform's within 1e-4 (its print has 6
    digits), and both must say 'did not start' together.
    """
    with open(os.path.join(rundir, "ngspice.log")) as f:
        text = f.read()
    check_log(text, allowed=TON_FAILED)
    out = parse_result(text, TRAN_KEYS, empty_ok=("t_on",))
    if out["t_on"] is None and not re.search(TON_FAILED[0], text):
        raise StudyError("t_on empty without the measure's failure line")
    w = read_wave(os.path.join(rundir, "tran.txt"))
    ton = first_rise(w["t"], w["iref"], I_ON, tramp * STEP_LIMIT)
    meas = out["t_on"]
    if (ton is None) != (meas is None) or (ton is not None and abs(ton - meas) > 1e-4 * ton):
        raise StudyError(f"t_on: waveform {ton}, ngspice measure {meas}")
    out["t_on"] = ton
    return out


def vdd_at(ton, tramp, vdd):
    """VDD of the PWL ramp (0 V at t = 0, vdd from tramp on) at time ton."""
    return min(1.0, ton / tramp) * vdd


def ramp_pwl(tramp, vdd):
    """The VDD source: 0 V to vdd in RAMP_STEPS points over tramp, then held; the points go
    on every tramp/RAMP_STEPS up to HOLD_RAMPS x tramp (or T_STOP), so that the simulator's
    step around the start-up is at most that spacing."""
    dt = tramp / RAMP_STEPS
    n = int(round(min(HOLD_RAMPS * tramp, T_STOP) / dt))
    pts = ["0 0"] + [f"{k * dt:.6e} {min(k, RAMP_STEPS) * vdd / RAMP_STEPS:.6f}"
                     for k in range(1, n + 1)]
    return f"VDD vdd 0 PWL({' '.join(pts)})"


def spread(vals):
    """(greatest / least, greatest, least) of positive currents."""
    vals = list(vals)
    if not vals or any(v is None or not v > 0 for v in vals):
        raise StudyError(f"spread of {vals}: needs positive values")
    return max(vals) / min(vals), max(vals), min(vals)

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
    if p.returncode != 0:
        raise StudyError(f"{name}: ngspice exit {p.returncode}")
    return rundir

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

def tran_deck(block, mos, res, t, vdd, tr):
    """tran.sp filled for sizing S: VDD ramps from 0 V to vdd (V) in tr (s) at t (C)."""
    return _fill("tran.sp", MOS=mos, RES=res, TEMP=t, VDD=f"{vdd:.2f}", BLOCK=block,
                 SIZES=SIZES["S"], SUPPLY=ramp_pwl(tr, vdd), IC="",
                 TSTEP=f"{tr / 100:.3e}", TSTOP=f"{T_STOP:.3e}", TMAX=f"{tr / 5:.3e}",
                 ION=f"{I_ON:.3e}")


def tran_jobs():
    jobs = []
    for block in ("beta_plain", "beta_su"):
        for cname, (mos, res) in CORNERS.items():
            for t in TEMPS:
                vdd = 1.08
                for rname, tr in RAMPS.items():
                    name = f"tran_{block[5:]}_{cname}_{t}C_{vdd:.2f}V_{rname}"
                    deck = tran_deck(block, mos, res, t, vdd, tr)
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

def parse_loop(text, what="loop.txt"):
    """loop.txt (wrdata i1 imp1 v(p) over the VX sweep): rows vdn, i1, imp1, vp.

    I1 must be positive wherever v(dn) > 0 (MN1 conducts from any positive gate voltage)."""
    rows = [dict(vdn=r[0], i1=r[1], imp1=r[3], vp=r[5]) for r in parse_table(text, 6, what)]
    bad = [r["vdn"] for r in rows if r["vdn"] > 0 and not r["i1"] > 0]
    if bad:
        raise StudyError(f"{what}: I1 <= 0 at v(dn) = {bad[:3]} V")
    return rows


def loop_gain(rows):
    """(v(dn), G = I_MP1 / I1) at every point with I1 > 0."""
    return [(r["vdn"], r["imp1"] / r["i1"]) for r in rows if r["i1"] > 0]


def loop_gain_at(rows, vdn):
    """G at the sweep point v(dn) = vdn (V); a point the sweep does not hold raises."""
    hit = [g for v, g in loop_gain(rows) if abs(v - vdn) < 1e-9]
    if len(hit) != 1:
        raise StudyError(f"loop: no single sweep point at v(dn) = {vdn} V")
    return hit[0]


def loop_crossings(rows):
    """The DC states of the closed loop: v(dn) where G crosses 1 (linear between points).

    falling = G falls through 1 as v(dn) rises (a stable state). A point with G exactly 1 is
    a crossing when its neighbours lie on opposite sides."""
    pts = loop_gain(rows)
    cross = []
    for i, ((va, ga), (vb, gb)) in enumerate(zip(pts, pts[1:])):
        if (ga - 1) * (gb - 1) < 0:
            cross.append(dict(vdn=va + (vb - va) * (ga - 1) / (ga - gb), falling=gb < ga))
        elif gb == 1 and i + 2 < len(pts) and (ga - 1) * (pts[i + 2][1] - 1) < 0:
            cross.append(dict(vdn=vb, falling=pts[i + 2][1] < ga))
    return cross


def read_loop(rundir):
    with open(os.path.join(rundir, "ngspice.log")) as f:
        check_log(f.read())
    with open(os.path.join(rundir, "loop.txt")) as f:
        rows = parse_loop(f.read(), os.path.join(rundir, "loop.txt"))
    return {"rows": rows, "crossings": loop_crossings(rows)}


def main():
    job = sys.argv[1] if len(sys.argv) > 1 else "main"
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    jobdir = os.path.join(ROOT, "build", "runs", "bias_tempco", job)
    os.makedirs(jobdir, exist_ok=True)
    jobs = op_jobs() + tran_jobs() + loop_jobs()

    def work(j):
        name, deck, meta = j
        rundir = _run(jobdir, name, deck)
        if meta["kind"] == "op":
            out = read_op(os.path.join(rundir, "ngspice.log"))
        elif meta["kind"] == "tran":
            out = read_tran(rundir, meta["tramp"])
        else:
            out = read_loop(rundir)
        return {**meta, "run": name, **out}

    with ThreadPoolExecutor(max_workers=2) as ex:
        results = list(ex.map(work, jobs))
    with open(os.path.join(jobdir, "results.json"), "w") as f:
        json.dump(results, f, indent=1)
    summary = summarize(results, job)
    with open(os.path.join(jobdir, "summary.md"), "w") as f:
        f.write(summary)
    print(summary)

def _ua(x):
    if x is None:
        raise StudyError("a current to print is missing")
    return f"{x * 1e6:.2f}"

def summarize(res, job):
    L = [f"# bias_tempco, run {job}", ""]

    def op(sz, block, c, t, v, ns=True):
        for r in res:
            if (r["kind"] == "op" and r["sizing"] == sz and r["block"] == block
                    and r["corner"] == c and r["temp"] == t and abs(r["vdd"] - v) < 1e-6
                    and r["nodeset"] == ns):
                return r
        raise StudyError(f"no op result for {sz} {block} {c} {t} C {v} V nodeset={ns}")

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
                L.append(f"| {c} | {t} | " + " | ".join(_ua(r["iref"]) for r in rr) + " | "
                         + " | ".join(_ua(r["idd"]) for r in rr) + " |")
        nom = op(sz, block, "tt", 27, 1.20)
        tt = [op(sz, block, "tt", t, 1.20)["iref"] for t in TEMPS]
        ratio, imax, imin = spread(vals)
        L += ["", f"- I at tt 1.20 V 27 C: {_ua(nom['iref'])} uA; IDD {_ua(nom['idd'])} uA",
              f"- greatest/least over the {len(vals)} points: {ratio:.3f} "
              f"(max {_ua(imax)} uA, min {_ua(imin)} uA)",
              f"- over temperature at tt 1.20 V: I(125 C)/I(-40 C) = {tt[2] / tt[0]:.3f}; "
              f"I(125 C)/I(27 C) = {tt[2] / tt[1]:.3f}", ""]
        if corners is CORNERS:
            hot = [op(sz, block, c, 125, v)["iref"] for c in CORNERS for v in VDDS]
            idd = [op(sz, block, c, t, v)["idd"] for c in CORNERS for t in TEMPS for v in VDDS]
            L += [f"- max I at 125 C over corners and VDD / I(tt 1.20 V 27 C): "
                  f"{max(hot) / nom['iref']:.3f}; over all points: max/nominal "
                  f"{imax / nom['iref']:.3f}, min/nominal {imin / nom['iref']:.3f}",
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
        ton = r["t_on"]
        von = None if ton is None else vdd_at(ton, r["tramp"], r["vdd"])
        L.append(f"| {r['block']} | {r['corner']} | {r['temp']} | {r['ramp']} | "
                 f"{'did not start' if ton is None else f'{ton * 1e6:.3f}'} | "
                 f"{'-' if von is None else f'{von:.3f}'} | {_ua(r['iref_max'])} | "
                 f"{_ua(r['iref_end'])} | "
                 f"{_ua(ref['iref'])} | {_ua(r['idd_end'])} |")
    L += ["", "## loop gain G = I_MP1/I1 with dn forced (sizing S, beta_plain, VDD 1.08 V)", "",
          "| corner | T (C) | I_MP1 at v(dn) = 0 V (pA) | G at v(dn) = 0.005 / 0.05 / 0.10 / "
          "0.20 / 0.30 / 0.40 V | G = 1 at v(dn) (V) |", "|---|---|---|---|---|"]
    for r in res:
        if r["kind"] != "loop":
            continue
        i0 = [x["imp1"] for x in r["rows"] if x["vdn"] == 0.0]
        if len(i0) != 1:
            raise StudyError(f"{r['run']}: no single sweep point at v(dn) = 0 V")
        i0 = i0[0]
        gs = " / ".join(f"{loop_gain_at(r['rows'], v):.2f}"
                        for v in (0.005, 0.05, 0.10, 0.20, 0.30, 0.40))
        cr = ", ".join(f"{c['vdn']:.3f} ({'stable' if c['falling'] else 'unstable'})"
                       for c in r["crossings"]) or "none"
        L.append(f"| {r['corner']} | {r['temp']} | {i0 * 1e12:.1f} | {gs} | {cr} |")
    return "\n".join(L) + "\n"

if __name__ == "__main__":
    main()
