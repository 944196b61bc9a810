"""Testbenches of the control-path study: the drawn ring and ctrl in schematic, with ideal sources."""
from __future__ import annotations

import math
import os
import re
import subprocess

import numpy as np

from regora import measure
from regora.measure import N_COUNT

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
RING = os.path.join(ROOT, "netlist", "ring.spice")
CTRL = os.path.join(ROOT, "netlist", "ctrl.spice")

# corner, VDD (V), T (C)
DECIDING = {
    "tt_1.20V_27C": ("tt", 1.20, 27),
    "ss_1.08V_125C": ("ss", 1.08, 125),
    "ss_1.08V_-40C": ("ss", 1.08, -40),
    "ff_1.32V_-40C": ("ff", 1.32, -40),
    "ff_1.32V_125C": ("ff", 1.32, 125),
}
ALL_POINTS = {f"{c}_{v:.2f}V_{t}C": (c, v, t)
              for c in ("tt", "ss", "ff") for v in (1.08, 1.20, 1.32) for t in (-40, 27, 125)}
# the skewed corners at the four ends of the supply and temperature ranges
CROSS_POINTS = {f"{c}_{v:.2f}V_{t}C": (c, v, t)
                for c in ("sf", "fs") for v in (1.08, 1.32) for t in (-40, 125)}

WIRING_FF = 11.0       # a ring node: mean of the extracted ring's nodes (Ring model, wiring term)
STEP_PS = 20
EN_AT_NS = 20.0        # en rises here; before it every tail is off
EN_RISE_NS = 0.1
TIMEOUT_S = 900

SPICEINIT = """* models of the kit, one thread
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
set num_threads=1
"""


class BenchError(ValueError):
    """A deck cannot be written or a result cannot be read: never taken as a dead point."""


def kit():
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "ihp-sg13g2")
    if not root or not os.path.isdir(path):
        raise BenchError(f"PDK_ROOT: no ihp-sg13g2 kit under {root or '(unset)'}")
    return path


def models(corner, res="typ", mismatch=False):
    """.lib lines of the kit: MOS corner, rppd corner (typ, bcs, wcs) and the MIM capacitor."""
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise BenchError(f"corner {corner!r}: want tt, ss, ff, sf or fs")
    if res not in ("typ", "bcs", "wcs"):
        raise BenchError(f"resistor corner {res!r}: want typ, bcs or wcs")
    lib = os.path.join(kit(), "libs.tech", "ngspice", "models")
    mos = f"mos_{corner}_mismatch" if mismatch else f"mos_{corner}"
    rcorner = "res_typ_mismatch" if mismatch and res == "typ" else f"res_{res}"
    return "\n".join([f".lib {lib}/cornerMOSlv.lib {mos}", f".lib {lib}/cornerRES.lib {rcorner}",
                      f".lib {lib}/cornerCAP.lib cap_typ"])


def subckt(path, name):
    """The lines of .subckt NAME ... .ends in a netlist file, and its port list."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such netlist")
    lines = open(path).read().splitlines()
    start = next((i for i, x in enumerate(lines) if x.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise BenchError(f"{path}: no .subckt {name}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1] == [".ends"]), None)
    if end is None:
        raise BenchError(f"{path}: .subckt {name} has no .ends")
    return lines[start:end + 1], lines[start].split()[2:]


def ring_body(ring_path=None):
    """The ring's instances at the top level, so the bench can load its inner nodes. Returns the
    instance lines and the ring nodes (every net a dcell output drives)."""
    ring_path = ring_path or RING
    lines, ports = subckt(ring_path, "ring")
    want = ["outp", "outn", "vg", "vbn", "vbn5", "VDD", "VSS"]
    if ports != want:
        raise BenchError(f"{ring_path}: ring ports {' '.join(ports)}, want {' '.join(want)}")
    inst = [x for x in lines[1:-1] if x[:1].lower() == "x"]
    if len(inst) != 5:
        raise BenchError(f"{ring_path}: ring holds {len(inst)} instances, want 5 dcells")
    nodes = []
    for x in inst:
        f = x.split()
        if len(f) != 10 or f[-1] != "dcell":
            raise BenchError(f"{ring_path}: not a dcell instance: {x!r}")
        nodes += f[3:5]
    return inst, nodes


def dcell_text(ring_path=None):
    ring_path = ring_path or RING
    lines, ports = subckt(ring_path, "dcell")
    want = ["inp", "inn", "outp", "outn", "vg", "vbn", "VDD", "VSS"]
    if ports != want:
        raise BenchError(f"{ring_path}: dcell ports {' '.join(ports)}, want {' '.join(want)}")
    return "\n".join(lines)


def ctrl_text(ctrl_path=None, break_at=None):
    """ctrl's netlist. break_at='servo' moves the servo's gate onto a new port gs and brings og out
    as a port; break_at='input' moves MA's gate (the OTA's vr input) onto port fb and brings vr out.
    A bench then closes the loop through its injection sources."""
    ctrl_path = ctrl_path or CTRL
    lines, ports = subckt(ctrl_path, "ctrl")
    want = ["vctrl", "vg", "vbn", "en", "vbt", "vbt5", "kick", "VDD", "VSS"]
    if ports != want:
        raise BenchError(f"{ctrl_path}: ctrl ports {' '.join(ports)}, want {' '.join(want)}")
    if break_at is None:
        return "\n".join(lines)
    if break_at not in BREAKS:
        raise BenchError(f"break {break_at!r}: want {' or '.join(BREAKS)}")
    name, driving, driven = BREAKS[break_at]
    out = []
    hit = 0
    for x in lines:
        f = x.split()
        if f and f[0] == name:
            if f[2] != driving:
                raise BenchError(f"{ctrl_path}: {name}'s gate is on {f[2]}, want {driving}")
            f[2] = driven
            x = " ".join(f)
            hit += 1
        elif f and f[0] == ".subckt":
            x = f"{x} {driving} {driven}"
        out.append(x)
    if hit != 1:
        raise BenchError(f"{ctrl_path}: {name} found {hit} times, want once")
    return "\n".join(out)


# break point -> (instance whose gate is moved, driving net, new gate net)
BREAKS = {"servo": ("XMS", "og", "gs"), "input": ("XMA", "vr", "fb")}


def ctrl_at_once(text):
    """ctrl released in one step, for comparison: MI3 and MI4 take en in place of the delay node
    nd, and MK takes enb in place of kg, so MK holds outp while en is low and lets go with every
    tail."""
    moves = {"XMI3": ("nd", "en"), "XMI4": ("nd", "en"), "XMK": ("kg", "enb")}
    out, hit = [], 0
    for x in text.splitlines():
        f = x.split()
        if f and f[0] in moves:
            was, now = moves[f[0]]
            if f[2] != was:
                raise BenchError(f"{f[0]}'s gate is on {f[2]}, want {was}")
            f[2] = now
            x = " ".join(f)
            hit += 1
        out.append(x)
    if hit != len(moves):
        raise BenchError(f"MI3, MI4 and MK found {hit} times, want {len(moves)}")
    return "\n".join(out)


def bias_lines(design):
    """The ideal reference into a diode NMOS of the tail's size (1:1 to every tail)."""
    t = design.groups["tail"]
    return [f"IREF 0 vbn {design.itail_ua:g}u",
            f"XMBR vbn vbn VSS VSS sg13_lv_nmos w={t.w:g}u l={t.l:g}u ng={t.nf} m=1"]


def tran_deck(design, corner, vdd, temp, vctrl, tstop_ns, data, res="typ", wiring_ff=WIRING_FF,
              vdd_wave=None, vctrl_wave=None, mismatch=False, ring_path=None, ctrl_path=None,
              release="two-phase"):
    """Ring and ctrl from en low: every tail off until EN_AT_NS, then en rises. release='at-once'
    is a comparison only (ctrl_at_once): cell 5 and the kick are released with cells 1 to 4."""
    inst, nodes = ring_body(ring_path)
    ports = {"outp": "outp", "outn": "outn", "vg": "vg", "vbn": "vbt", "vbn5": "vbt5",
             "VDD": "VDD", "VSS": "VSS"}
    ring = []
    for x in inst:
        f = x.split()
        ring.append(" ".join([f"XR{f[0][1:]}"] + [ports.get(n, n) for n in f[1:-1]] + ["dcell"]))
    caps = [f"CW{i} {n} VSS {wiring_ff:g}f" for i, n in enumerate(ports.get(n, n) for n in nodes)]
    supply = vdd_wave or f"{vdd:g}"
    control = vctrl_wave or f"{vctrl:.5f}"
    return "\n".join([
        f"* control-path study: ring and ctrl, {corner} {vdd:g} V {temp:g} C, res_{res}, vctrl {vctrl:.4f} V",
        models(corner, res, mismatch),
        dcell_text(ring_path), ctrl_at_once(ctrl_text(ctrl_path)) if release == "at-once" else ctrl_text(ctrl_path),
        f"VDD VDD 0 {supply}", "VSS VSS 0 0", f"VC vctrl 0 {control}",
        f"VEN en 0 PWL(0 0 {EN_AT_NS:g}n 0 {EN_AT_NS + EN_RISE_NS:g}n {vdd:g})",
        *bias_lines(design),
        "XC vctrl vg vbn en vbt vbt5 outp VDD VSS ctrl",
        *ring,
        "* wiring of every ring node",
        *caps,
        f".temp {temp:g}",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save outp outn vdd#branch vg xc.vr vbt vbt5 " + " ".join(ports.get(n, n) for n in nodes),
        f"tran {STEP_PS}p {tstop_ns:g}n 0 {STEP_PS}p",
        f"wrdata {data} v(outp) v(outn) i(vdd) v(vg) v(xc.vr)",
        "quit",
        ".endc",
        ".end", ""])


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT.format(osdi=os.path.join(kit(), "libs.tech", "ngspice", "osdi")))


def run_deck(folder, name, text, seed=None, timeout=None):
    """Write and run one deck in folder (one thread); return ngspice's output text. timeout is
    in seconds, TIMEOUT_S unless given."""
    timeout = timeout or TIMEOUT_S
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    if seed is not None:
        # the seed goes into the deck: agauss draws at parse time, and `set rndseed` in
        # .spiceinit gave different samples for one seed in two runs
        title, _, rest = text.partition("\n")
        text = f"{title}\n.options seed={int(seed)}\n{rest}"
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as fh:
        fh.write(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                           text=True, env=env, timeout=timeout, check=False)
    except FileNotFoundError:
        raise BenchError("ngspice: not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran past {timeout} s") from None
    out = p.stdout + p.stderr
    with open(os.path.join(folder, f"{name}.out"), "w") as fh:
        fh.write(out)
    if p.returncode != 0:
        raise BenchError(f"{deck}: ngspice exit {p.returncode}; see {name}.out")
    return out


# measurement (regora.measure)

read_data = measure.read_wrdata
crossings = measure.crossings


def oscillation(t, vp, vn, idd, vdd, t_en_ns=EN_AT_NS):
    """measure.oscillation of the taps from en on. vdd is not used."""
    return measure.oscillation(t, vp, vn, idd, t_from_ns=t_en_ns)


def mode(res, vdd):
    """'starved' while the tap swings over at least half the supply, else 'small'."""
    if "vp_min_v" not in res:
        return None
    return "starved" if res["vp_max_v"] - res["vp_min_v"] >= 0.5 * vdd else "small"


def run_tran(folder, design, corner, vdd, temp, vctrl, res="typ", t_first_ns=400.0, t_max_ns=3000.0,
             seed=None, timeout=None, **kw):
    """One point, lengthened once when the window holds too few cycles after the start."""
    tstop = t_first_ns
    out = None
    for attempt in range(2):
        name = f"tran{attempt}"
        text = tran_deck(design, corner, vdd, temp, vctrl, tstop, f"{name}.dat", res=res, **kw)
        run_deck(folder, name, text, seed=seed, timeout=timeout)
        a = read_data(os.path.join(folder, f"{name}.dat"), 5, tstop)
        out = oscillation(a[:, 0], a[:, 1], a[:, 2], -a[:, 3], vdd)
        out["vg_v"] = float(a[-1, 4]); out["vr_v"] = float(a[-1, 5]); out["t_stop_ns"] = tstop
        os.remove(os.path.join(folder, f"{name}.dat"))
        if out["live"] and out["counted"] >= 2 * N_COUNT:
            break
        # too few cycles: lengthen to about 3 * N_COUNT periods of what was seen, within t_max
        f = out.get("f_mhz") or (out["cycles"] / max(tstop - EN_AT_NS, 1) * 1e3)
        if f <= 0:
            break
        need = EN_AT_NS + 3 * N_COUNT * 1e3 / f + (out.get("t_start_ns") or 100.0)
        if need <= tstop * 1.05 or need > t_max_ns:
            break
        tstop = math.ceil(need / 10) * 10
    out["mode"] = mode(out, vdd)
    return out


# control-path loop and DC

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def measures(text, names):
    """name = value lines of ngspice's output; raises when one is missing or failed."""
    found = {k: float(v) for k, v in _MEAS.findall(text)}
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return {n: found[n] for n in names}


def ctrl_bench(design, corner, vdd, temp, res, ctrl_lines, extra):
    """ctrl alone with the reference, en high, and ten load gates on vg."""
    load = design.groups["load"]
    loads = [f"XML{i} VDD vg VDD VDD sg13_lv_pmos w={load.w:g}u l={load.l:g}u ng={load.nf} m=1"
             for i in range(10)]
    return "\n".join([models(corner, res), ctrl_lines, f"VDD VDD 0 {vdd:g}", "VSS VSS 0 0",
                      f"VEN en 0 {vdd:g}", *bias_lines(design), "CK kick 0 1f",
                      "CT1 vbt 0 1f", "CT2 vbt5 0 1f", *loads, *extra, f".temp {temp:g}"])


def loop_deck(design, corner, vdd, temp, vctrl, res="typ", at="servo", injection="v", ctrl_path=None):
    """AC loop gain at a break point: a series voltage source from the driving net x to the
    driven gate y carries the AC drive in the 'v' run, a current source into y in the 'i' run."""
    _name, x, y = BREAKS[at]
    inst = f"XC vctrl vg vbn en vbt vbt5 kick VDD VSS {x} {y} ctrl"
    vac, iac = (1, 0) if injection == "v" else (0, 1)
    src = [f"VINJ {y} {x} dc 0 ac {vac}", f"IINJ 0 {y} dc 0 ac {iac}"]
    body = ctrl_bench(design, corner, vdd, temp, res, ctrl_text(ctrl_path, break_at=at),
                      [f"VC vctrl 0 {vctrl:.5f}", inst, *src])
    return f"""* control-path study: OTA loop broken at {at}, {injection} injection, {corner} {vdd:g} V {temp:g} C, vctrl {vctrl:.4f} V
{body}
.options klu
.control
set num_threads=1
set wr_singlescale
ac dec 40 1k 10g
wrdata loop.dat real(v({x})) imag(v({x})) real(v({y})) imag(v({y})) real(i(vinj)) imag(i(vinj))
quit
.endc
.end
"""


def read_complex(path, pairs):
    a = read_data(path, 2 * pairs)
    f = a[:, 0]
    cols = [a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k] for k in range(pairs)]
    return f, cols


def loop_gain(vrun, irun):
    """Middlebrook's two injections at one break. vrun: v(x), v(y) of the voltage run, where x is
    the driving net and y the driven gate; irun: i(VINJ) of the current run, the share of the
    injected 1 A that flows from y back into the driving side.
    Tv = -v(x)/v(y), Ti = i/(1 - i), T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    vx, vy = vrun
    tv = -np.asarray(vx) / np.asarray(vy)
    i = np.asarray(irun)
    ti = i / (1 - i)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(f, t):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (deg) of a loop gain T(f)."""
    f = np.asarray(f, float); t = np.asarray(t, complex)
    mag = 20 * np.log10(np.abs(t))
    if mag[0] <= 0:
        raise BenchError(f"loop gain {mag[0]:.1f} dB at {f[0]:g} Hz: no unity crossing above it")
    k = np.where((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if not len(k):
        raise BenchError("loop gain does not fall through 0 dB in the sweep")
    k = k[0]
    w = mag[k] / (mag[k] - mag[k + 1])
    fu = 10 ** (np.log10(f[k]) + w * (np.log10(f[k + 1]) - np.log10(f[k])))
    ph = np.unwrap(np.angle(t))
    turns = 2 * np.pi * round(ph[0] / (2 * np.pi))
    if abs(ph[0] - turns) > np.pi / 2:
        raise BenchError(f"loop gain phase {math.degrees(ph[0]):.0f} deg at {f[0]:g} Hz: the feedback is positive")
    phu = ph[k] + w * (ph[k + 1] - ph[k]) - turns
    return float(mag[0]), float(fu), float(180 + math.degrees(phu))
