"""Model against simulation: the ring of a design point, schematic and extracted."""
from __future__ import annotations

import argparse
import importlib.util
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "studies", "design_point"))
sys.path.insert(0, os.path.join(ROOT, "src"))
import math  # noqa: E402

import numpy as np  # noqa: E402

import ring  # noqa: E402
from regora import annotate, design, model, spice  # noqa: E402


def _bench():
    spec = importlib.util.spec_from_file_location(
        "ring_bench", os.path.join(ROOT, "studies", "ring_extracted", "run.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


bench = _bench()

CANDIDATE_G = os.path.join(ROOT, "tests", "cases", "model", "candidate_g.yaml")
EXTRACTED_RESULTS = os.path.join(ROOT, "build", "runs", "ring_extracted", "table", "results.json")
PARALLEL = 4


# the schematic ring of a design point

def schematic(d):
    """The ring and dcell subcircuits of d as netlist/ring.spice drew them before the control
    path: load gates on vctrl, one tail bias, and the pair's end dummies on tail. Written with
    the design point study's deck writer, in the order of that netlist's devices."""
    if d.has_ctrl:
        raise design.DesignError(f"{d.path}: ctrl: the schematic ring here has its load gates on "
                                 "vctrl, and this design's vctrl goes into its control path")
    cell = {k: (v.w, v.l, v.nf) for k, v in d.groups.items()}
    cell["dummies"] = {name: (w, l, ng) for name, (_kind, _group, w, l, ng)
                       in annotate.dummies(d).items()}
    return "\n".join([".subckt ring " + " ".join(bench.PORTS_VCTRL),
                      ring.ring(out5=("outp", "outn")), ".ends ring", ring.dcell(cell)])


def write_schematic(d, folder):
    """schematic(d) in folder/ring.spice, for the bench to include; returns the path."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "ring.spice")
    with open(path, "w") as fh:
        fh.write(f"* ring and dcell of {os.path.relpath(d.path, ROOT)}: written by "
                 f"studies/model_check/run.py\n{schematic(d)}\n")
    return path


# small-signal benches at the model's balance

def ring_op_body(d, vdd, vctrl):
    """The schematic ring with the bench's bias, for an operating point."""
    t = d.groups["tail"]
    return (f"{schematic(d)}\nVDD VDD 0 {vdd}\nVSS VSS 0 0\nVC vctrl 0 {vctrl}\n"
            f"IREF 0 vbn {d.itail_ua}u\n"
            f"XMB vbn vbn VSS VSS sg13_lv_nmos w={t.w}u l={t.l}u ng={t.nf}\n"
            "XR outp outn vctrl vbn VDD VSS ring")


OP_VECTORS = ["v(outp)", "v(outn)", "v(xr.x1.tail)", "v(vbn)", "i(vdd)"]


def stage_body(d, vcm, vdd, vctrl, drive):
    """Two dcells at the balance vcm: x1's inputs on sources at vcm, x1 drives x2, x2's outputs
    held at vcm. drive is 'gain' (1 V AC across x1's inputs) or 'node' (x1's outputs driven in
    opposite phase, 1 V AC each, as the ring drives them, so x2's tail stays still)."""
    t = d.groups["tail"]
    lines = [schematic(d), f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VC vctrl 0 {vctrl}",
             f"IREF 0 vbn {d.itail_ua}u",
             f"XMB vbn vbn VSS VSS sg13_lv_nmos w={t.w}u l={t.l}u ng={t.nf}",
             "X1 inp inn o1p o1n vctrl vbn VDD VSS dcell",
             "X2 o1n o1p o2p o2n vctrl vbn VDD VSS dcell",
             f"VO2P o2p 0 {vcm:.6f}", f"VO2N o2n 0 {vcm:.6f}"]
    if drive == "gain":
        lines += [f"VIP inp 0 {vcm:.6f} ac 0.5", f"VIN inn 0 {vcm:.6f} ac 0.5 180"]
    elif drive == "node":
        lines += [f"VIP inp 0 {vcm:.6f}", f"VIN inn 0 {vcm:.6f}",
                  f"VX o1p 0 {vcm:.6f} ac 1", f"VY o1n 0 {vcm:.6f} ac 1 180"]
    else:
        raise ValueError(f"drive {drive!r}: want gain or node")
    return "\n".join(lines)


NODE_FREQ = 1e9


def probe(folder, title, corner, body, analysis, names, temp):
    return spice.probe(str(folder), title, spice.model_lib(), model.corner_name(corner), body,
                       analysis, names, temp)


BALANCE_TOL_V = 1e-3


class LatchedError(RuntimeError):
    """ngspice's operating point is not the balanced ring, so it cannot stand beside the model."""


def balanced(sim, where):
    """The operating point, if both ring outputs sit at one common mode; raises otherwise."""
    split = abs(sim["v(outp)"] - sim["v(outn)"])
    if not split <= BALANCE_TOL_V:
        raise LatchedError(f"{where}: outp and outn differ by {split * 1e3:.1f} mV at the "
                           "operating point, not a balanced ring")
    return sim


def ring_op(folder, d, corner, vdd, temp, vctrl):
    sim = probe(folder, "regora model check: ring operating point", corner,
                ring_op_body(d, vdd, vctrl), "op", OP_VECTORS, temp)
    return balanced(sim, f"{corner} {vdd:g} V {temp:g} C vctrl {vctrl:g} V")


def stage_gain(folder, d, p):
    sim = probe(folder, "regora model check: stage gain", p.corner,
                stage_body(d, p.vcm, p.vdd, p.vg, "gain"), "ac lin 1 1k 1k",
                ["v(o1p)", "v(o1n)"], p.t)
    return abs(sim["v(o1p)"] - sim["v(o1n)"])


def node_capacitance(folder, d, p):
    sim = probe(folder, "regora model check: node capacitance", p.corner,
                stage_body(d, p.vcm, p.vdd, p.vg, "node"),
                f"ac lin 1 {NODE_FREQ:g} {NODE_FREQ:g}", ["i(vx)"], p.t)
    return abs(np.imag(sim["i(vx)"])) / (2 * math.pi * NODE_FREQ)


def small_signal(d, outdir):
    """Balance, gain and CL of the model against ngspice at tt and at the deciding ends."""
    bare = model.Model(d, wiring_f=0.0)
    op_rows, ac_rows = [], []
    for point in ring.POINTS:
        corner, vdd, temp = ring.POINTS[point]
        for v in vctrls(d):
            p = bare.predict(corner, vdd, temp, v)
            sim = ring_op(os.path.join(outdir, "op", f"{point}_v{v:.3f}"), d, corner, vdd, temp, v)
            op_rows.append(f"| {point} | {v:.2f} | {sim['v(outp)']:.4f} | {p.vcm:.4f} | "
                           f"{sim['v(xr.x1.tail)']:.4f} | {p.v_tail:.4f} | "
                           f"{-sim['i(vdd)'] * 1e6:.1f} | {p.idd_parts['ring'] * 1e6:.1f} |")
            if point != "tt_1.20V_27C":
                continue
            g = stage_gain(os.path.join(outdir, "gain", f"v{v:.3f}"), d, p)
            c = node_capacitance(os.path.join(outdir, "node", f"v{v:.3f}"), d, p)
            ac_rows.append(f"| {v:.2f} | {p.gain:.2f} | {g:.2f} | {error(p.gain, g):+.1f} % | "
                           f"{p.cl * 1e15:.2f} | {c * 1e15:.2f} | {error(p.cl, c):+.1f} % |")
    head_op = ["| point | vctrl (V) | vcm, ngspice | model | v_tail, ngspice | model | "
               "ring current, ngspice (uA) | model (uA) |", "|---|---|---|---|---|---|---|---|"]
    head_ac = ["| vctrl (V) | gain, model | gain, AC | error | CL, model (fF) | CL, AC (fF) | error |",
               "|---|---|---|---|---|---|---|"]
    return head_op + op_rows, head_ac + ac_rows


def vctrls(d):
    return (d.vctrl_lo, round((d.vctrl_lo + d.vctrl_hi) / 2, 4), d.vctrl_hi)


def error(predicted, simulated):
    """Model over simulation less one, in percent."""
    return 100.0 * (predicted / simulated - 1.0)


def compare(m, point, vctrl, sim):
    """One row: the simulated point and the model's prediction at the same bias."""
    corner, vdd, temp = ring.POINTS[point]
    p = m.predict(corner, vdd, temp, vctrl)
    row = {"point": point, "vctrl": vctrl, "sim_live": sim["live"],
           "sim_f_mhz": sim.get("f_mhz") if sim["live"] else None,
           "sim_idd_ua": sim["idd_ua"], "model": p.as_dict()}
    row["sim_swing_v"] = sim["vp_max_v"] - sim["vp_min_v"]
    if sim["live"] and p.live:
        row["f_error_pct"] = error(p.f / 1e6, sim["f_mhz"])
    row["idd_error_pct"] = error(p.idd_parts["ring"] * 1e6, sim["idd_ua"])
    # the ring current if each side's loads ran evenly over the simulated swing
    vsd = np.clip(np.linspace(vdd - sim["vp_max_v"], vdd - sim["vp_min_v"], 61), 0.0, 1.32)
    row["loads_over_sim_swing_ua"] = (2e6 * model.N_STAGES
                                      * float(np.mean(m._loads(m.group(corner, temp), vdd, vctrl, vsd))))
    return row


def extracted_runs(runs):
    """The table runs of the extracted ring study's results, and the ports of any run whose ring
    does not have its load gates on vctrl ('' when none). A run written before the study recorded
    the ports was of candidate G's layout, whose ring had them on vctrl."""
    table_runs = [r for k, r in sorted(runs.items()) if k.startswith("table")]
    other = sorted({" ".join(r["ports"]) for r in table_runs
                    if tuple(r.get("ports", bench.PORTS_VCTRL)) != bench.PORTS_VCTRL})
    return table_runs, "; ".join(other)


def table(rows):
    out = ["| point | vctrl (V) | f sim (MHz) | f model (MHz) | error | form | regime | "
           "ring idd sim (uA) | model (uA) | error | loads over the simulated swing (uA) | "
           "swing sim (V) | model (V) | gain |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        p = r["model"]
        f_sim = f"{r['sim_f_mhz']:.1f}" if r["sim_live"] else "dead"
        f_mod = f"{p['f'] / 1e6:.1f}" if p["live"] else "dead"
        err = f"{r['f_error_pct']:+.0f} %" if "f_error_pct" in r else "n/a"
        out.append(f"| {r['point']} | {r['vctrl']:.2f} | {f_sim} | {f_mod} | {err} | {p['form']} | "
                   f"{p['regime']} | {r['sim_idd_ua']:.1f} | {p['idd_parts']['ring'] * 1e6:.1f} | "
                   f"{r['idd_error_pct']:+.0f} % | {r['loads_over_sim_swing_ua']:.1f} | "
                   f"{r['sim_swing_v']:.3f} | {p['swing']:.3f} | "
                   f"{p['gain']:.2f} |")
    return out


def schematic_runs(d, outdir, points):
    op = bench.op_point(os.path.relpath(d.path, ROOT))
    netlist = write_schematic(d, outdir)
    jobs = [(p, v, dict(netlist=netlist, point=p, vctrl=v, op=op, step_ps=20, kind="schematic",
                        rundir=os.path.join(outdir, f"{p}_v{v:.3f}")))
            for p in points for v in vctrls(d)]
    out = {}
    with ThreadPoolExecutor(PARALLEL) as ex:
        futures = {ex.submit(bench.run_point, **kw): (p, v) for p, v, kw in jobs}
        for k, fut in enumerate(as_completed(futures), 1):
            out[futures[fut]] = fut.result()
            print(f"{k} of {len(jobs)} runs done", flush=True)
    return [out[(p, v)] for p, v, _ in jobs]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--design", default=CANDIDATE_G)
    ap.add_argument("--job", default="main")
    a = ap.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("run.py: PDK_ROOT is not set")
    try:
        d = design.load(a.design)
        schematic(d)
    except design.DesignError as e:
        sys.exit(f"run.py: {e}")
    outdir = os.path.join(ROOT, "build", "runs", "model_check", a.job)
    os.makedirs(outdir, exist_ok=True)

    # schematic ring, no wiring
    bare = model.Model(d, wiring_f=0.0)
    sims = schematic_runs(d, outdir, list(ring.POINTS))
    rows = [compare(bare, s["point"], s["vctrl"], s) for s in sims]
    text = [f"# Model against the schematic ring ({os.path.relpath(a.design, ROOT)}, no wiring)", ""]
    text += table(rows) + [""]
    op_table, ac_table = small_signal(d, outdir)
    text += ["# Balance against ngspice's operating point of the ring", ""] + op_table + [""]
    text += ["# Stage gain and node capacitance against AC runs at tt 1.2 V 27 C", ""] + ac_table + [""]

    # extracted ring, with the wiring term
    ext_rows = []
    if os.path.isfile(EXTRACTED_RESULTS):
        with open(EXTRACTED_RESULTS) as fh:
            runs, other = extracted_runs(json.load(fh)["runs"])
        where = os.path.relpath(EXTRACTED_RESULTS, ROOT)
        if other:
            text += [f"The extracted ring results ({where}) are of a ring with ports {other}, not a "
                     "ring with its load gates on vctrl, so the model is not put beside them.", ""]
        else:
            wired = model.Model(d)
            ext_rows = [compare(wired, r["point"], r["vctrl"], r) for r in runs]
            ext_rows.sort(key=lambda r: (list(ring.POINTS).index(r["point"]), r["vctrl"]))
            text += [f"# Model against the extracted ring ({where}), "
                     f"wiring {model.WIRING_F * 1e15:g} fF a node", ""] + table(ext_rows) + [""]
    else:
        text += [f"No extracted ring results ({EXTRACTED_RESULTS}); run studies/ring_extracted first.", ""]
    with open(os.path.join(outdir, "results.json"), "w") as fh:
        json.dump({"schematic": rows, "extracted": ext_rows}, fh, indent=1)
    with open(os.path.join(outdir, "table.md"), "w") as fh:
        fh.write("\n".join(text))
    print("\n".join(text))


if __name__ == "__main__":
    main()
