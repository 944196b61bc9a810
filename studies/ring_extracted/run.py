"""Extracted ring study: the laid-out ring over load-gate voltage and PVT, and its simulation cost."""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "studies", "design_point"))
sys.path.insert(0, os.path.join(ROOT, "src"))
import ring  # noqa: E402
from regora import design  # noqa: E402

EXTRACTED = "build/extracted/ring.spice"
SCHEMATIC = "netlist/ring.spice"
# the ring's ports since the control path, and before it (candidate G, load gates on vctrl)
PORTS = ("outp", "outn", "vg", "vbn", "vbn5", "VDD", "VSS")
PORTS_VCTRL = ("outp", "outn", "vctrl", "vbn", "VDD", "VSS")
# bench net of each ring port that is not wired by its own name
BENCH_NETS = {"vbn5": "vbn"}
# the bias of the ring runs: candidate G's itail, tail and load-gate range
CANDIDATE_G = "tests/cases/model/candidate_g.yaml"
KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
EXTRACT_CMD = ["signoff", "extract", "signoff/vco.toml", "ring", "-j", "1"]

POINTS = ("tt_1.20V_27C", "ss_1.08V_125C", "ff_1.32V_-40C")
VCTRL_MID = 0.54
TIMING_POINT = ("tt_1.20V_27C", VCTRL_MID)
STEPS_PS = (20, 5)
PARALLEL = 4

# A guard only. An extracted run costs about 0.2 CPU s a ns at 20 ps, so a rerun to T_MAX_NS
# (2000 ns) takes some 400 s, and a 5 ps run costs several times its 20 ps twin.
TIMEOUT_S = 3600
EXTRACT_TIMEOUT_S = 600
POLL_S = 0.5

# ngspice's analysis clock (rusage) against the process's user+system CPU from wait4
CPU_AGREE_LOW = 0.95
CPU_AGREE_HIGH = 1.25
CPU_AGREE_SLACK_S = 1.0


class NetlistError(ValueError):
    """The ring netlist is missing or cannot be used by the bench."""


class RunError(RuntimeError):
    """An ngspice run that the study cannot use: never a dead point or a zero."""


# netlist

def _cards(path):
    with open(path) as fh:
        raw = fh.read().splitlines()
    cards = []
    for line in raw:
        s = line.strip()
        if not s or s[0] == "*":
            continue
        if s[0] == "+" and cards:
            cards[-1] += " " + s[1:]
        else:
            cards.append(s)
    return cards


def _read(path, top):
    """The subcircuits of the netlist and the ports of top, which must be one of the bench's two
    port lists."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file; run `{' '.join(EXTRACT_CMD[:4])}` "
                           "or give --netlist")
    subckts, cur, ports = {}, None, {}
    for card in _cards(path):
        words = card.split()
        key = words[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside .subckt {cur}")
            cur = words[1]
            ports[cur] = tuple(w for w in words[2:] if "=" not in w)
            subckts[cur] = {"devices": 0, "resistors": 0, "capacitors": 0, "calls": []}
        elif key == ".ends":
            if cur is None:
                raise NetlistError(f"{path}: .ends outside a .subckt")
            cur = None
        elif cur is not None:
            body = subckts[cur]
            if key[0] == "x":
                model = [w for w in words if "=" not in w][-1]
                if model in KIT_MODELS:
                    body["devices"] += 1
                else:
                    body["calls"].append(model)
            elif key[0] == "r":
                body["resistors"] += 1
            elif key[0] == "c":
                body["capacitors"] += 1
    if cur is not None:
        raise NetlistError(f"{path}: .subckt {cur} has no .ends (truncated file?)")
    if top not in subckts:
        raise NetlistError(f"{path}: no .subckt {top}")
    if ports[top] not in (PORTS, PORTS_VCTRL):
        raise NetlistError(f"{path}: .subckt {top} has ports {' '.join(ports[top])}, "
                           f"the bench wants {' '.join(PORTS)} or {' '.join(PORTS_VCTRL)}")
    return subckts, ports[top]


def ring_ports(path, top="ring"):
    """The ports of subcircuit top, checked as netlist_counts checks them."""
    return _read(path, top)[1]


def netlist_counts(path, top="ring"):
    """Kit devices, resistors and capacitors of subcircuit top, expanded through its instances.

    Raises NetlistError when the file is missing, has no `.subckt top` with one of the bench's
    port lists, lacks the matching .ends, calls an unknown subcircuit or holds no kit device."""
    subckts, _ports = _read(path, top)

    def expand(name, depth=0):
        if name not in subckts:
            raise NetlistError(f"{path}: subcircuit {name} is called but not defined")
        if depth > 10:
            raise NetlistError(f"{path}: subcircuit {name} calls itself")
        body = subckts[name]
        total = {k: body[k] for k in ("devices", "resistors", "capacitors")}
        for sub in body["calls"]:
            for k, v in expand(sub, depth + 1).items():
                total[k] += v
        return total

    total = expand(top)
    if total["devices"] == 0:
        raise NetlistError(f"{path}: .subckt {top} holds no {' or '.join(KIT_MODELS)} device")
    return total


def extract(root=ROOT):
    """Run signoff extract on the ring; the netlist lands in build/extracted/ring.spice."""
    r = subprocess.run(EXTRACT_CMD, cwd=root, capture_output=True, text=True,
                       timeout=EXTRACT_TIMEOUT_S, check=False)
    if r.returncode != 0:
        tail = (r.stdout + r.stderr).strip().splitlines()[-5:]
        raise RunError(f"{' '.join(EXTRACT_CMD)}: exit {r.returncode}: " + " | ".join(tail))
    return os.path.join(root, EXTRACTED)


# bench

def op_point(path=CANDIDATE_G):
    d = design.load(os.path.join(ROOT, path))
    if d.has_ctrl:
        raise design.DesignError(f"{path}: ctrl: the bench drives the load gates itself, and this "
                                 "design's vctrl goes into its control path")
    t = d.groups["tail"]
    return dict(itail_ua=d.itail_ua, tail=(t.w, t.l, t.nf), lo=d.vctrl_lo, hi=d.vctrl_hi)


def deck(netlist, point, vctrl, op, tstop_ns, step_ps, data_file, ports=PORTS):
    """vctrl is the load-gate voltage, on the ring's third port (vg, or vctrl before the control
    path)."""
    corner, vdd, temp = ring.POINTS[point]
    pdk = os.environ["PDK_ROOT"]
    it = op["itail_ua"]
    gate = ports[2]
    pins = " ".join(BENCH_NETS.get(p, p) for p in ports)
    tied = "".join(f"* ring port {p} on the bench net {n}\n"
                   for p, n in BENCH_NETS.items() if p in ports)
    return f"""* Regora ring bench: {os.path.basename(netlist)} at {point}, {gate} {vctrl:.3f} V, step {step_ps} ps
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {corner}
.include {os.path.abspath(netlist)}
VDD VDD 0 {vdd}
VSS VSS 0 0
VC {gate} 0 {vctrl:.4f}
* reference current into the bench diode MB (size of MN0), ramped 1 ns to 2 ns
IREF 0 vbn PWL(0 0 1n 0 2n {it}u)
{ring._dev("MB", "vbn", "vbn", "VSS", "VSS", "nmos", op["tail"])}
* start kick on the port net outn, since no ring node may carry an .ic
IKICK outn VSS PWL(0 0 1n 0 1.05n {ring.KICK_UA}u 2n {ring.KICK_UA}u 2.05n 0)
{tied}XRING {pins} ring
.temp {temp}
.control
set num_threads=1
set wr_singlescale
save outp outn vdd#branch
tran {step_ps}p {tstop_ns}n 0 {step_ps}p
rusage
wrdata {data_file} v(outp) v(outn) i(vdd)
quit
.endc
.end
"""


# runner

def ngspice(deck_name, rundir, log):
    """Run ngspice -b on deck_name in rundir. Returns (exit code, user+system CPU seconds).

    The CPU time is the process's own, from wait4, so parallel runs do not mix. Raises
    FileNotFoundError without ngspice and subprocess.TimeoutExpired past TIMEOUT_S."""
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as fh:
        p = subprocess.Popen(["ngspice", "-b", deck_name], cwd=rundir, stdout=fh,
                             stderr=subprocess.STDOUT, env=env)
    deadline = time.monotonic() + TIMEOUT_S
    while True:
        pid, status, usage = os.wait4(p.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            p.kill()
            os.wait4(p.pid, 0)
            p.returncode = -9
            raise subprocess.TimeoutExpired(["ngspice", "-b", deck_name], TIMEOUT_S)
        time.sleep(POLL_S)
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, usage.ru_utime + usage.ru_stime


def analysis_seconds(text, where="log"):
    """ngspice's 'Total analysis time (seconds) = X' from the deck's rusage; exactly one line."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise RunError(f"{where}: {len(found)} 'Total analysis time' lines, want 1")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{where}: analysis time not a number: {found[0]!r}") from None
    if not value > 0:
        raise RunError(f"{where}: analysis time {value:g} s")
    return value


def check_cpu(cpu_s, analysis_s, where="run"):
    """Raise unless ngspice's analysis time and the process CPU tell the same story.

    The analysis time may exceed the process CPU by clock granularity only (CPU_AGREE_LOW), and
    the process CPU may exceed CPU_AGREE_HIGH times the analysis time by CPU_AGREE_SLACK_S of
    set-up (parsing, osdi loading) at most."""
    if not (cpu_s > 0 and analysis_s > 0):
        raise RunError(f"{where}: CPU {cpu_s:g} s, analysis {analysis_s:g} s")
    if analysis_s > cpu_s / CPU_AGREE_LOW:
        raise RunError(f"{where}: ngspice reports {analysis_s:.2f} s of analysis, "
                       f"more than the process used ({cpu_s:.2f} s)")
    if cpu_s > analysis_s * CPU_AGREE_HIGH + CPU_AGREE_SLACK_S:
        raise RunError(f"{where}: process CPU {cpu_s:.2f} s is far above ngspice's "
                       f"analysis time {analysis_s:.2f} s")


def run_point(netlist, point, vctrl, op, rundir, step_ps=20, adapt=True, kind="extracted"):
    """One bench run in its own folder rundir, with the design point study's window rule.

    adapt: a point with 1 to 9 counted cycles is rerun with 14 of its periods after the settle
    time (at most ring.T_MAX_NS). The CPU figures are those of the last run."""
    ports = ring_ports(netlist)
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as fh:
        fh.write(ring.SPICEINIT)
    tag = f"{point}_v{vctrl:.3f}_s{step_ps}"
    tstop = ring.T_FIRST_NS
    runs, cpu_total = 0, 0.0
    while True:
        sp, dat, log = (os.path.join(rundir, f"{tag}.{e}") for e in ("sp", "dat", "out"))
        with open(sp, "w") as fh:
            fh.write(deck(netlist, point, vctrl, op, tstop, step_ps, os.path.basename(dat), ports))
        if os.path.exists(dat):
            os.remove(dat)
        t0 = time.monotonic()
        rc, cpu = ngspice(os.path.basename(sp), rundir, log)
        wall = time.monotonic() - t0
        runs += 1
        cpu_total += cpu
        if rc != 0:
            raise RunError(f"ngspice exit {rc} on {sp}; see {log}")
        with open(log) as fh:
            analysis = analysis_seconds(fh.read(), log)
        check_cpu(cpu, analysis, log)
        res = ring.measure(dat, t_stop_ns=tstop)
        os.remove(dat)
        if not adapt or res["live"] or "f_mhz" not in res:
            break
        need = ring.T_SETTLE_NS + 14e3 / res["f_mhz"]
        if need <= tstop or need > ring.T_MAX_NS:
            break
        tstop = round(need + 1)
    res.update(point=point, vctrl=vctrl, step_ps=step_ps, ring=kind, netlist=netlist,
               ports=list(ports), t_stop_ns=tstop, cpu_s=cpu, analysis_s=analysis, wall_s=wall,
               runs=runs, cpu_total_s=cpu_total, rate_s_per_ns=cpu_rate(cpu, tstop))
    with open(os.path.join(rundir, f"{tag}.json"), "w") as fh:
        json.dump(res, fh, indent=1)
    return res


# figures

def cpu_rate(cpu_s, sim_ns):
    """CPU seconds per simulated ns of transient."""
    if not (cpu_s > 0 and sim_ns > 0):
        raise ValueError(f"CPU {cpu_s!r} s over {sim_ns!r} ns")
    return cpu_s / sim_ns


def cost_ratio(extracted, schematic):
    """How many times the schematic ring's CPU rate the extracted ring costs."""
    return cpu_rate(extracted["cpu_s"], extracted["t_stop_ns"]) / \
        cpu_rate(schematic["cpu_s"], schematic["t_stop_ns"])


def step_difference(runs):
    """f(20 ps) / f(5 ps) - 1 in percent, from two runs found by step_ps; both must be live."""
    by = {r["step_ps"]: r for r in runs}
    for s in STEPS_PS:
        if s not in by:
            raise ValueError(f"no {s} ps run")
        if not by[s]["live"]:
            raise ValueError(f"the {s} ps run is dead ({by[s]['cycles']} cycles)")
    return 100 * (by[20]["f_mhz"] / by[5]["f_mhz"] - 1)


def f_cell(r):
    return f"{r['f_mhz']:.1f}" if r["live"] else "dead"


def state_cell(r):
    return "live" if r["live"] else f"dead ({r['cycles']} cycles)"


def point_table(res):
    out = ["| point | load gate (V) | f (MHz) | state | ring idd (uA) | cycles | window (ns) | CPU (s) |",
           "|---|---|---|---|---|---|---|---|"]
    for r in sorted(res, key=lambda r: (POINTS.index(r["point"]), r["vctrl"])):
        out.append(f"| {r['point']} | {r['vctrl']:.2f} | {f_cell(r)} | {state_cell(r)} | "
                   f"{r['idd_ua']:.1f} | {r['cycles']} | {ring.T_SETTLE_NS:g} to {r['t_stop_ns']:g} | "
                   f"{r['cpu_total_s']:.0f} |")
    return out


def timing_table(runs, counts):
    out = ["| ring | kit devices | R | C | max step (ps) | transient (ns) | CPU (s) | "
           "ngspice analysis (s) | CPU s per ns | f (MHz) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in runs:
        n = counts[r["ring"]]
        out.append(f"| {r['ring']} | {n['devices']} | {n['resistors']} | {n['capacitors']} | "
                   f"{r['step_ps']} | {r['t_stop_ns']:g} | {r['cpu_s']:.1f} | {r['analysis_s']:.1f} | "
                   f"{cpu_rate(r['cpu_s'], r['t_stop_ns']):.3f} | {f_cell(r)} |")
    return out


# study

def run_jobs(jobs):
    """jobs: (label, kwargs of run_point). Runs them PARALLEL at a time, with a progress line."""
    out = {}
    with ThreadPoolExecutor(PARALLEL) as ex:
        futures = {ex.submit(run_point, **kw): label for label, kw in jobs}
        for k, fut in enumerate(as_completed(futures), 1):
            label = futures[fut]
            r = fut.result()
            out[label] = r
            f = f"{r['f_mhz']:.1f} MHz" if r["live"] else "dead"
            print(f"{k} of {len(jobs)} runs done: {label}, {f}, {r['cpu_total_s']:.0f} s CPU", flush=True)
    return out


def table_jobs(netlist, op, outdir):
    vs = (op["lo"], VCTRL_MID, op["hi"])
    return [(f"table {p} {v:.2f} V", dict(netlist=netlist, point=p, vctrl=v, op=op, step_ps=20,
                                          rundir=os.path.join(outdir, f"{p}_v{v:.2f}")))
            for p in POINTS for v in vs]


def timing_jobs(netlist, op, outdir):
    p, v = TIMING_POINT
    jobs = [(f"timing extracted {s} ps", dict(netlist=netlist, point=p, vctrl=v, op=op, step_ps=s,
                                              adapt=False, rundir=os.path.join(outdir, f"timing_extracted_s{s}")))
            for s in STEPS_PS]
    jobs.append(("timing schematic 20 ps", dict(netlist=os.path.join(ROOT, SCHEMATIC), point=p, vctrl=v,
                                                op=op, step_ps=20, adapt=False, kind="schematic",
                                                rundir=os.path.join(outdir, "timing_schematic_s20"))))
    return jobs


def report(mode, res, counts, op):
    out = [f"# Extracted ring ({mode})", "",
           f"itail {op['itail_ua']:g} uA, load gate {op['lo']:g} / {VCTRL_MID:g} / {op['hi']:g} V", ""]
    table = [r for k, r in res.items() if k.startswith("table")]
    if table:
        out += ["f of v(outp)-v(outn), max step 20 ps:", ""] + point_table(table) + [""]
    timing = [res[k] for k in ("timing extracted 20 ps", "timing extracted 5 ps", "timing schematic 20 ps")
              if k in res]
    if timing:
        p, v = TIMING_POINT
        ext = {r["step_ps"]: r for r in timing if r["ring"] == "extracted"}
        sch = next(r for r in timing if r["ring"] == "schematic")
        out += [f"Timing at {p}, load gate {v:g} V, one thread a run:", ""] + timing_table(timing, counts) + [
            "",
            f"f difference: {step_difference(list(ext.values())):+.2f} % (20 ps against 5 ps)",
            f"extracted against schematic at 20 ps: {cost_ratio(ext[20], sch):.1f} x the CPU per ns",
            f"5 ps against 20 ps on the extracted ring: "
            f"{cpu_rate(ext[5]['cpu_s'], ext[5]['t_stop_ns']) / cpu_rate(ext[20]['cpu_s'], ext[20]['t_stop_ns']):.1f} x",
            ""]
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", nargs="?", default="all", choices=("all", "table", "timing"))
    ap.add_argument("--netlist", default=EXTRACTED)
    ap.add_argument("--existing", action="store_true", help="use the netlist file as it is")
    ap.add_argument("--job")
    ap.add_argument("--design", default=CANDIDATE_G,
                    help="the design point whose itail, tail and load-gate range bias the ring")
    a = ap.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("run.py: PDK_ROOT is not set")
    netlist = os.path.join(ROOT, a.netlist)
    schematic = os.path.join(ROOT, SCHEMATIC)
    try:
        op = op_point(a.design)
        if not a.existing:
            if os.path.abspath(netlist) != os.path.join(ROOT, EXTRACTED):
                sys.exit(f"run.py: signoff extract writes {EXTRACTED}; give --existing with --netlist")
            print(f"{' '.join(EXTRACT_CMD)}", flush=True)
            extract()
        counts = {"extracted": netlist_counts(netlist), "schematic": netlist_counts(schematic)}
        # the timing puts the two side by side, so they must be the same ring
        if ring_ports(netlist) != ring_ports(schematic):
            raise NetlistError(f"{a.netlist} has ports {' '.join(ring_ports(netlist))} and "
                               f"{SCHEMATIC} {' '.join(ring_ports(schematic))}; not the same ring")
    except (NetlistError, RunError, design.DesignError) as e:
        sys.exit(f"run.py: {e}")
    outdir = os.path.join(ROOT, "build", "runs", "ring_extracted", a.job or a.mode)
    os.makedirs(outdir, exist_ok=True)
    jobs = []
    if a.mode in ("all", "timing"):
        jobs += timing_jobs(netlist, op, outdir)
    if a.mode in ("all", "table"):
        jobs += table_jobs(netlist, op, outdir)
    res = run_jobs(jobs)
    text = report(a.mode, res, counts, op)
    with open(os.path.join(outdir, "results.json"), "w") as fh:
        json.dump(dict(counts=counts, runs=res), fh, indent=1)
    with open(os.path.join(outdir, "table.md"), "w") as fh:
        fh.write(text)
    print(text)


if __name__ == "__main__":
    main()
