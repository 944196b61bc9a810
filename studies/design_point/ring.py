"""Schematic ring study of the delay cell: deck writer, ngspice runner and frequency measure.

Circuit (Regora: architecture, section 4): five dcells, links 1->2 crossed, 2->3 straight,
3->4 crossed, 4->5 straight, 5->1 crossed. An ideal reference current into a diode NMOS
(MB, the size of MN0) sets vbn for the five tails (1:1 mirror). Study-only ideal parts: the
reference source, the supply, vctrl, the node loads and a start kick (below).

Start: the reference current ramps from 0 to itail between 1 ns and 2 ns, and an ideal
current of 20 uA pulls on1 to VSS from 1 ns to 2 ns, so the release is asymmetric in the
circuit. No .ic or .nodeset on any ring node.

Measure: the reading, the zero crossings and the mean over whole periods are regora.measure's.
The study keeps its own rule on top: cycles of v(op1) - v(on1) from the crossing that straddles
T_SETTLE, every counted cycle at the end of the window (not only the last 10) for f, current and
decay, and f reported for 1 to 9 counted cycles, which sets the length of a rerun. A cycle
counts when the differential reaches +A_MIN and -A_MIN within it. A point is live with >= 10
consecutive counted cycles at the end of the window and no decay (last cycle's peak >= 0.8 x
first measured peak). The supply current is the mean of the VDD source current over the same
whole periods (the ring only: the reference current comes from an ideal source to VSS and is
not in it). A point with no counted cycle reports the time mean from T_SETTLE to the end of the
window.

A missing data file raises FileNotFoundError, and an empty, garbled or truncated one raises
MeasureError; neither is read as a dead point.
"""
from __future__ import annotations

import json
import os
import subprocess

import numpy as np

from regora.measure import A_MIN_V, MeasureError, crossings, read_wrdata as _read, time_mean

T_SETTLE_NS = 40.0
T_FIRST_NS = 140.0       # first window; a point with 1 to 9 counted cycles is rerun with
                         # 14 of its periods after T_SETTLE (at most T_MAX_NS)
T_MAX_NS = 2000.0
N_MIN = 10               # cycles for a live point
DECAY_MIN = 0.8
KICK_UA = 20.0
TIMEOUT_S = 600       # one ngspice run; 2000 ns at 20 ps takes about 90 s

# corner, VDD (V), T (C)
POINTS = {
    "tt_1.20V_27C": ("mos_tt", 1.20, 27),
    "ss_1.08V_125C": ("mos_ss", 1.08, 125),
    "ss_1.08V_-40C": ("mos_ss", 1.08, -40),
    "ff_1.32V_-40C": ("mos_ff", 1.32, -40),
    "ff_1.32V_125C": ("mos_ff", 1.32, 125),
}

LINKS = ("crossed", "straight", "crossed", "straight", "crossed")   # k -> k+1, 5 -> 1 last

SPICEINIT = """* osdi models of the kit (copied from its libs.tech/ngspice/.spiceinit)
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/mosvar.osdi'
"""


def _dev(name, d, g, s, b, kind, size):
    w, l, nf = size
    return (f"X{name} {d} {g} {s} {b} sg13_lv_{kind} "
            f"w={w:.3f}u l={l:.3f}u ng={nf} m=1")


def dcell(c):
    """The dcell subcircuit for candidate c (dict of pair, load, diode or None, tail, and
    optionally dummies: instance -> size of a dummy NMOS with gate, drain and source on tail)."""
    lines = [".subckt dcell inp inn outp outn vctrl vbn VDD VSS",
             _dev("MN1", "outn", "inp", "tail", "VSS", "nmos", c["pair"]),
             _dev("MN2", "outp", "inn", "tail", "VSS", "nmos", c["pair"]),
             _dev("MP1", "outp", "vctrl", "VDD", "VDD", "pmos", c["load"]),
             _dev("MP2", "outn", "vctrl", "VDD", "VDD", "pmos", c["load"])]
    if c.get("diode"):
        lines += [_dev("MP3", "outp", "outp", "VDD", "VDD", "pmos", c["diode"]),
                  _dev("MP4", "outn", "outn", "VDD", "VDD", "pmos", c["diode"])]
    lines.append(_dev("MN0", "tail", "vbn", "VSS", "VSS", "nmos", c["tail"]))
    lines += [_dev(name, "tail", "tail", "tail", "VSS", "nmos", size)
              for name, size in c.get("dummies", {}).items()]
    lines.append(".ends dcell")
    return "\n".join(lines)


def ring(out5=None):
    """Five dcell instances; cell k drives op{k}/on{k}, or cell 5 drives the pair of nets out5."""
    def outputs(k):
        return out5 if k == 5 and out5 else (f"op{k}", f"on{k}")

    out = []
    for k in range(1, 6):
        j = 5 if k == 1 else k - 1              # the cell that drives cell k
        p, n = outputs(j)
        inp, inn = (n, p) if LINKS[j - 1] == "crossed" else (p, n)
        out.append(f"X{k} {inp} {inn} {' '.join(outputs(k))} vctrl vbn VDD VSS dcell")
    return "\n".join(out)


def deck(c, point, vctrl, tstop_ns, step_ps, data_file):
    corner, vdd, temp = POINTS[point]
    pdk = os.environ["PDK_ROOT"]
    cl = c.get("cnode_ff", 2.0)
    caps = "\n".join(f"C{p}{k} {p}{k} VSS {cl}f" for k in range(1, 6) for p in ("op", "on"))
    it = c["itail_ua"]
    return f"""* Regora design point study: {c['name']} at {point}, vctrl {vctrl:.3f} V
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {corner}
{dcell(c)}
VDD VDD 0 {vdd}
VSS VSS 0 0
VC vctrl 0 {vctrl:.4f}
* reference current into the diode NMOS MB (size of MN0), ramped 1 ns to 2 ns
IREF 0 vbn PWL(0 0 1n 0 2n {it}u)
{_dev("MB", "vbn", "vbn", "VSS", "VSS", "nmos", c["tail"])}
* start kick: {KICK_UA:g} uA from on1 to VSS, 1 ns to 2 ns
IKICK on1 VSS PWL(0 0 1n 0 1.05n {KICK_UA}u 2n {KICK_UA}u 2.05n 0)
{ring()}
* wiring and buffer estimate on every ring node
{caps}
.temp {temp}
.control
set num_threads=1
set wr_singlescale
save op1 on1 vdd#branch
tran {step_ps}p {tstop_ns}n 0 {step_ps}p
wrdata {data_file} v(op1) v(on1) i(vdd)
quit
.endc
.end
"""


def read_wrdata(path, t_stop_ns=None):
    """The deck's wrdata file as arrays t, v(op1), v(on1), i(vdd) (wr_singlescale).

    Raises FileNotFoundError when the file is missing and MeasureError (regora.measure) on
    every fault of its content, and when (t_stop_ns given) the data ends before the
    transient's stop time. measure_arrays raises when the data ends before T_SETTLE_NS."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no data file")
    a = _read(path, 3, t_stop_ns)
    return a[:, 0], a[:, 1], a[:, 2], a[:, 3]


def measure_arrays(t, vp, vn, ivdd):
    """f, live/dead and supply current from sampled t (s), v(op1), v(on1) (V), i(vdd) (A).

    i(vdd) is ngspice's branch current of the VDD source (negative when it supplies the ring);
    idd_ua is the supply current, positive. Raises MeasureError on unequal lengths or no sample
    at or after T_SETTLE_NS."""
    n = len(t)
    if not n or any(len(a) != n for a in (vp, vn, ivdd)):
        raise MeasureError(f"arrays of unequal or zero length: {n}, {len(vp)}, {len(vn)}, {len(ivdd)}")
    t, vp, vn = (np.asarray(a, float) for a in (t, vp, vn))
    idd = -np.asarray(ivdd, float)
    vd = vp - vn
    i0 = int(np.searchsorted(t, T_SETTLE_NS * 1e-9))
    if i0 == n:
        raise MeasureError(f"data ends at {t[-1] * 1e9:.3f} ns, before T_SETTLE {T_SETTLE_NS:g} ns")

    # crossings from the one between the last sample before T_SETTLE and the first after it;
    # xi is the sample after each crossing
    xs, xi = crossings(t, vd)
    keep = xi + 1 >= max(i0, 1)
    xs, xi = xs[keep], xi[keep] + 1

    # counted cycles: consecutive, ending at the last crossing
    pk = []
    for k in range(len(xi) - 1, 0, -1):
        seg = vd[xi[k - 1]:xi[k] + 1]
        if seg.max() >= A_MIN_V and seg.min() <= -A_MIN_V:
            pk.insert(0, float(seg.max() - seg.min()) / 2)
        else:
            break
    good = len(pk)
    res = {"cycles": good, "t_end_ns": float(t[-1] * 1e9),
           "vp_min_v": float(vp[i0:].min()), "vp_max_v": float(vp[i0:].max())}
    if good >= 1:
        a, b = xi[-1 - good], xi[-1]
        res["f_mhz"] = float(good / (xs[-1] - xs[-1 - good]) / 1e6)
        res["idd_ua"] = time_mean(t, idd, xs[-1 - good], xs[-1]) * 1e6
        res["vd_pk_v"] = pk[-1]
        res["decay"] = pk[-1] / pk[0]
        res["vp_min_v"] = float(vp[a:b + 1].min()); res["vp_max_v"] = float(vp[a:b + 1].max())
    else:
        # no counted cycle: time mean from the first sample after T_SETTLE to the end
        res["idd_ua"] = (time_mean(t, idd, t[i0], t[-1]) if n - 1 > i0 else float(idd[i0])) * 1e6
    res["live"] = good >= N_MIN and res.get("decay", 0) >= DECAY_MIN
    return res


def measure(path, vdd=None, t_stop_ns=None):
    """measure_arrays on the deck's wrdata file (read_wrdata). vdd is not used."""
    return measure_arrays(*read_wrdata(path, t_stop_ns))


def run_point(c, point, vctrl, rundir, step_ps=20, reuse=False):
    """Run one point, rerunning a slow one with a longer window. Returns the measure dict.

    Raises when ngspice is missing, exits non-zero or runs past TIMEOUT_S, and when its data
    file is missing, garbled or ends before the stop time (read_wrdata).

    reuse: take the result of an earlier run of the same candidate, point and vctrl from
    rundir when its recorded sizes equal c's (no ngspice run)."""
    os.makedirs(rundir, exist_ok=True)
    si = os.path.join(rundir, ".spiceinit")
    if not os.path.exists(si):
        with open(si, "w") as fh:
            fh.write(SPICEINIT)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    tag = f"{c['name']}_{point}_v{vctrl:.3f}_s{step_ps}"
    key = {k: c.get(k) for k in ("pair", "load", "diode", "tail", "itail_ua", "cnode_ff")}
    key = json.loads(json.dumps(key))
    old = os.path.join(rundir, f"{tag}.json")
    if reuse and os.path.exists(old):
        with open(old) as fh:
            res = json.load(fh)
        if res.get("sizes") == key:
            return res
    tstop = T_FIRST_NS
    for _ in range(2):
        sp, dat, log = (os.path.join(rundir, f"{tag}.{e}") for e in ("sp", "dat", "out"))
        with open(sp, "w") as fh:
            fh.write(deck(c, point, vctrl, tstop, step_ps, os.path.basename(dat)))
        if os.path.exists(dat):
            os.remove(dat)          # never measure a file left by an earlier run
        with open(log, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", os.path.basename(sp)], cwd=rundir,
                                stdout=fh, stderr=subprocess.STDOUT, env=env, check=False,
                                timeout=TIMEOUT_S).returncode
        if rc != 0:
            raise RuntimeError(f"ngspice exit {rc} on {sp}; see {log}")
        res = measure(dat, POINTS[point][1], tstop)
        os.remove(dat)
        if res["live"] or "f_mhz" not in res:
            break
        need = T_SETTLE_NS + 14e3 / res["f_mhz"]
        if need <= tstop or need > T_MAX_NS:
            break
        tstop = round(need + 1)
    res.update(point=point, vctrl=vctrl, step_ps=step_ps, cand=c["name"], sizes=key)
    with open(os.path.join(rundir, f"{tag}.json"), "w") as fh:
        json.dump(res, fh)
    return res
