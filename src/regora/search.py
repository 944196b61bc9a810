"""The sizer: an optuna search over the ring and its control path, judged by the ring model.

Each trial draws the cell's sizes, the tail current, the control path's resistor, mirror and
replica and the control range, and the model predicts f, the swing's regime and the supply
current at the search's eleven pairings over the tune bench's nine steps. A trial that meets
every condition scores its worst supply current at fmax; one that misses scores above every
trial that meets, by how far it misses, so the sampler is drawn towards the conditions first.
The met trials are then trimmed in order of score (MO narrowed until the slow end's loads carry
SLOW_FLOOR of the tail current) and judged again; the first that still meets is the design.
"""
from __future__ import annotations

import dataclasses
import os
from dataclasses import dataclass, field

import numpy as np

from regora import design, frontend, model, tables

STEPS = 9
# the range's ends against the spec, and the least rise from one step to the next
F_MARGIN = 0.10
STEP_RISE = 0.03
# vr within this share of vctrl at every step
VR_TOL = frontend.REG_TOL
# the change of mode at tt lies at least this far above MODE_F
MODE_F = 400e6
MODE_MARGIN = 0.10
MODE_POINTS = 41
# a load whose replica carries less than this current density is cut off: the kit's usual
# constant-current threshold, 0.1 uA times W/L
CUTOFF_A = 0.1e-6
TT = ("tt", 1.20, 27.0)
# The slow end's floor: at vctrl_lo a load carries at least SLOW_FLOOR of the tail current at the
# five deciding points and the eight resistor pairings, with the ideal reference of the benches.
# Below it the cells are strong inverters for the common mode, and the extracted ring through
# ctrl ran with its taps moving together (Design point, section "Both ends after extraction").
# The trials do not see it: the kept trial's offset MO is narrowed from one bias unit in
# OFFSET_STEP steps until it holds, and the trimmed design is judged again whole.
SLOW_FLOOR = 0.05
OFFSET_STEP = 0.05     # um of MO's width
OFFSET_LEAST = 0.5     # um: MO is not trimmed below half a bias unit
FLOOR_POINTS = tuple((c, v, t, "typ") for c, v, t in model.DECIDING_POINTS) + (
    ("ss", 1.08, 125.0, "wcs"), ("ss", 1.08, -40.0, "wcs"), ("ff", 1.32, 125.0, "bcs"),
    ("ff", 1.32, -40.0, "bcs"), ("ss", 1.08, 125.0, "bcs"), ("ss", 1.08, -40.0, "bcs"),
    ("ff", 1.32, 125.0, "wcs"), ("ff", 1.32, -40.0, "wcs"))

# search variables: finger widths in um (on a 0.05 um step), lengths from the tables' grid
PAIR_L = (0.13, 0.16, 0.2, 0.3)
LOAD_L = (0.13, 0.2, 0.3, 0.5, 0.7, 1.0)
TAIL_L = (0.3, 0.5, 0.7, 1.0)
DIODE_L = (0.5, 1.0, 2.0)
# The diode load is not offered while dcell's drawing and layout have none (the layout stops on
# one, and the wiring fit has no diode rows); "diode" joins these once they do.
DIODE_CHOICES = ("none",)
WIDTH_STEP = 0.05
DUMMY_L_MAX = 0.5
RES_W = 0.5
RES_L = (20.0, 300.0)

# the control path's groups that the search does not size (the control-path design's)
FIXED_CTRL = {
    "bias_p": (16.0, 1.0, 16),
    "ota_tail": (4.0, 1.0, 4),
    "ota_pair": (4.0, 1.0, 2),
    "ota_load": (2.0, 1.0, 2),
    "ota_gain": (6.0, 1.0, 6),
    "ota_gain_load": (6.0, 1.0, 6),
    "comp": (8.0, 8.0),
    "servo": (8.0, 0.5, 4),
    "offset": (1.0, 1.0, 1),
    "mirror_p": (8.0, 1.0, 4),
    "mirror_n": (2.0, 1.0, 2),
    "logic_n": (0.3, 0.13, 1),
    "logic_p": (0.6, 0.13, 1),
    "switch_n": (0.5, 0.13, 1),
    "switch_p": (0.5, 0.13, 1),
    "hold": (0.3, 0.13, 1),
    "kick": (1.0, 0.13, 1),
    "delay_source": (1.0, 1.0, 1),
    "delay_switch": (0.6, 0.13, 1),
    "delay_cap": (2.0, 2.0, 1),
}
MIRROR_N_FINGER = (1.0, 1.0)    # um: mirror_n_out is made of mirror_n's fingers


# optuna's multivariate TPE (its default for one objective) with more random trials first and
# more candidates a trial than its defaults (10 and 24): on specs/vco.yaml this met the spec at
# more seeds (Sizer, section "How a trial is judged")
SAMPLER = dict(n_startup_trials=30, n_ei_candidates=64)


class SearchError(Exception):
    """The search cannot run, or no trial met the specification: str() names why, or the
    nearest figures reached."""


def avx512_loops() -> bool:
    """True when numpy runs its AVX-512 loops, whose rounding moves the search (see regora's
    package file)."""
    from numpy._core._multiarray_umath import __cpu_features__
    return bool(__cpu_features__.get("X86_V4"))


def _width(trial, name, low, high):
    return round(trial.suggest_float(name, low, high, step=WIDTH_STEP), 2)


def suggest(trial) -> dict:
    """One trial's variables. The resistor is not drawn directly: the trial draws the share of
    the tail current that the loads carry at vctrl_hi, and R follows from it through the
    mirrors, so the sampler works on what sets the fast end."""
    p = {}
    for group, widths, fingers, lengths in (("pair", (0.5, 3.0), (2, 6), PAIR_L),
                                            ("load", (0.3, 2.0), (2, 8), LOAD_L),
                                            ("tail", (0.5, 2.0), (2, 8), TAIL_L)):
        p[f"{group}_wf"] = _width(trial, f"{group}_wf", *widths)
        p[f"{group}_nf"] = trial.suggest_int(f"{group}_nf", *fingers, step=2)
        p[f"{group}_l"] = trial.suggest_categorical(f"{group}_l", lengths)
    p["diode"] = trial.suggest_categorical("diode", DIODE_CHOICES)
    if p["diode"] == "diode":
        p["diode_wf"] = _width(trial, "diode_wf", 0.15, 1.0)
        p["diode_l"] = trial.suggest_categorical("diode_l", DIODE_L)
    p["itail_ua"] = trial.suggest_int("itail_ua", 20, 150)
    p["load_share"] = round(trial.suggest_float("load_share", 0.3, 1.2, step=0.01), 2)
    p["mirror_nf"] = trial.suggest_int("mirror_nf", 2, 12)
    p["replica_nf"] = trial.suggest_int("replica_nf", 1, 2)
    p["vctrl_lo"] = round(trial.suggest_float("vctrl_lo", 0.10, 0.30, step=0.01), 2)
    p["vctrl_hi"] = round(trial.suggest_float("vctrl_hi", 0.35, 0.70, step=0.01), 2)
    p["res_l"] = res_length(p)
    return p


def res_length(p) -> float:
    """R1's length (um, on a 0.5 um step within RES_L) for the loads to carry load_share of the
    tail current at vctrl_hi, at tt 27 C with the offset of one bias unit."""
    gain = p["mirror_nf"] / FIXED_CTRL["mirror_n"][2] * p["load_nf"] / p["replica_nf"]
    offset = p["itail_ua"] / p["tail_nf"] / FIXED_CTRL["bias_p"][2]
    current = (p["load_share"] * p["itail_ua"] / gain + offset) * 1e-6
    rppd = frontend._kit_rppd(os.environ.get("PDK_ROOT", ""))
    at_low = rppd.resistance(RES_W, RES_L[0], 27.0)
    per_um = (rppd.resistance(RES_W, RES_L[1], 27.0) - at_low) / (RES_L[1] - RES_L[0])
    length = RES_L[0] + (p["vctrl_hi"] / current - at_low) / per_um
    return float(min(max(round(length * 2) / 2, RES_L[0]), RES_L[1]))


def _device(wf, l, nf):
    return design.Device(w=round(wf * nf, 4), l=l, nf=nf, dummy_l=min(l, DUMMY_L_MAX))


def to_design(p: dict, name: str, path: str = "") -> design.Design:
    """The design point of a trial's variables, with the fixed groups of the control path."""
    groups = {g: _device(p[f"{g}_wf"], p[f"{g}_l"], p[f"{g}_nf"]) for g in ("pair", "load", "tail")}
    if p.get("diode") == "diode":
        groups["diode"] = _device(p["diode_wf"], p["diode_l"], 2)
    ctrl = {}
    for g, size in FIXED_CTRL.items():
        ctrl[g] = design.Passive(*size) if len(size) == 2 else _device(size[0] / size[2], size[1], size[2])
    # the reference branch is one tail finger, the replica one or two load fingers
    ctrl["bias_n"] = _device(p["tail_wf"], p["tail_l"], 1)
    ctrl["replica"] = _device(p["load_wf"], p["load_l"], p["replica_nf"])
    ctrl["mirror_n_out"] = _device(MIRROR_N_FINGER[0], MIRROR_N_FINGER[1], p["mirror_nf"])
    ctrl["res"] = design.Passive(RES_W, p["res_l"])
    ctrl = {g: ctrl[g] for g in design.CTRL_GROUPS}
    return design.Design(path=path, name=name, origin="", groups=groups, dummy_l_max=DUMMY_L_MAX,
                         itail_ua=float(p["itail_ua"]), vctrl_lo=p["vctrl_lo"],
                         vctrl_hi=p["vctrl_hi"], ctrl=ctrl)


def slow_share(d, folder: str = tables.TABLES_DIR):
    """The least share of the tail current that one load carries at vctrl_lo over FLOOR_POINTS,
    by the front end with the ideal reference, and where: (share, 'point res_R')."""
    load, replica = d.groups["load"], d.ctrl["replica"]
    if load.l != replica.l:
        raise SearchError(f"replica l {replica.l:g} um differs from the loads' {load.l:g} um, so "
                          "the replica's current does not scale to a load's")
    front = model.Model(d, folder=folder).front_end
    shares = []
    for c, v, t, res in FLOOR_POINTS:
        point = front.solve(c, v, t, [d.vctrl_lo], res)
        share = float(point.i_replica[0]) * load.w / replica.w / (d.itail_ua * 1e-6)
        shares.append((share, f"{c}_{v:.2f}V_{t:g}C res_{res}"))
    return min(shares)


def trim(d, folder: str = tables.TABLES_DIR):
    """d with MO narrowed until the slow end's floor holds, and the floor reached: (design,
    share, where). The design is None when MO at OFFSET_LEAST still leaves the floor unmet; a
    design without a control path is returned as it is, with share None."""
    if not d.has_ctrl:
        return d, None, ""
    w, l, _nf = FIXED_CTRL["offset"]
    while True:
        trimmed = dataclasses.replace(d, ctrl={**d.ctrl, "offset": _device(w, l, 1)})
        share, where = slow_share(trimmed, folder)
        if share >= SLOW_FLOOR:
            return trimmed, share, where
        w = round(w - OFFSET_STEP, 4)
        if w < OFFSET_LEAST - 1e-9:
            return None, share, where


@dataclass
class Verdict:
    """A design point judged against a spec: the conditions it misses and by how much."""
    misses: dict                 # condition -> (shortfall > 0, what was reached)
    idd_fmax: float              # worst supply current at fmax over the pairings judged, A
    idd_where: str
    mode_f: float | None         # f at the change of mode at tt; None above the range or not judged
    complete: bool               # False when the first pairings missed by so much that the rest were skipped
    predictions: dict = field(default_factory=dict)   # pairing -> predictions over the steps
    where: dict = field(default_factory=dict)         # condition -> every pairing that misses it

    @property
    def met(self) -> bool:
        return self.complete and not self.misses

    def shortfall(self) -> float:
        return sum(s for s, _ in self.misses.values())

    def score(self, budget_a: float) -> float:
        """mA when met; past every met trial by the sum of the shortfalls when not, and by one
        more when pairings were skipped."""
        if self.met:
            return self.idd_fmax * 1e3
        return budget_a * 1e3 * (2.0 + 10.0 * (self.shortfall() + (not self.complete)))


# pairings judged first, where the ends are nearly always decided: ss at both temperatures (the
# tail weakest at -40 C with the reference's spread) and ff at 125 C; the rest are judged only
# when these come close
FIRST = tuple(n for n, (c, v, t, r) in model.SEARCH_PAIRINGS.items() if c == "ss" or (c, t) == ("ff", 125.0))
FIRST_CUT = 0.1


def _worst(misses, key, shortfall, text, name=None, where=None):
    if shortfall > 0:
        if key not in misses or shortfall > misses[key][0]:
            misses[key] = (shortfall, text)
        if where is not None:
            where.setdefault(key, []).append(name)


def sense(d) -> str:
    """rising through a control path; falling for a bare ring whose load gates are vctrl, since
    a higher gate gives the loads less current."""
    return "rising" if d.has_ctrl else "falling"


def _pairings(m, spec, points, misses, where):
    """Every condition at the pairings given; returns the worst current at fmax and where."""
    f_hi = spec.f_hi_mhz * 1e6 * (1 + F_MARGIN)
    f_lo = spec.f_lo_mhz * 1e6 * (1 - F_MARGIN)
    d = m.design
    if d.has_ctrl:
        gate = d.ctrl["replica"]
    else:
        gate = d.groups["load"]
    floor = CUTOFF_A * gate.w / gate.l
    idd_fmax, idd_where = 0.0, ""
    for name, steps in points.items():
        # slow end first
        steps = steps if sense(d) == "rising" else steps[::-1]
        f = np.array([p.f if p.live else 0.0 for p in steps])
        dead = sum(not p.live for p in steps)
        _worst(misses, "live", dead / len(steps), f"{dead} of {len(steps)} steps dead at {name}",
               name, where)
        _worst(misses, "fast end", 1 - f[-1] / f_hi,
               f"fast end {f[-1] / 1e6:.1f} MHz at {name}, want at least {f_hi / 1e6:.1f}",
               name, where)
        _worst(misses, "slow end", f[0] / f_lo - 1 if f[0] > 0 else 0.0,
               f"slow end {f[0] / 1e6:.1f} MHz at {name}, want at most {f_lo / 1e6:.1f}",
               name, where)
        with np.errstate(divide="ignore", invalid="ignore"):
            rise = np.where(f[:-1] > 0, f[1:] / f[:-1] - 1, 0.0)
        k = int(np.argmin(rise))
        _worst(misses, "steps", STEP_RISE - rise[k],
               f"f rises by {rise[k] * 100:.1f} % from step {k + 1} to {k + 2} (slow end first) "
               f"at {name}, want at least {STEP_RISE * 100:g} %", name, where)
        if d.has_ctrl:
            vr = np.array([abs(p.vr / p.vctrl - 1) for p in steps])
            k = int(np.argmax(vr))
            _worst(misses, "vr", (vr[k] - VR_TOL) * 10,
                   f"vr {steps[k].vr:.3f} V for vctrl {steps[k].vctrl:.3f} V at {name}, "
                   f"want within {VR_TOL * 100:g} %", name, where)
            low = min(steps, key=lambda p: p.i_replica)
            _worst(misses, "load cut-off", 1 - low.i_replica / floor,
                   f"replica {low.i_replica * 1e6:.3f} uA at vctrl {low.vctrl:.3f} V at {name}, "
                   f"want at least {floor * 1e6:.3f} uA", name, where)
        else:
            low = min(steps, key=lambda p: p.i_load)
            _worst(misses, "load cut-off", 1 - low.i_load / floor,
                   f"load {low.i_load * 1e6:.3f} uA at vg {low.vg:.3f} V at {name}, "
                   f"want at least {floor * 1e6:.3f} uA", name, where)
        top = steps[int(np.argmax(f))]
        if top.idd > idd_fmax:
            idd_fmax, idd_where = top.idd, name
    return idd_fmax, idd_where


def judge(m: model.Model, spec, whole: bool = False) -> Verdict:
    """Every condition of the search on the model m of a design point. Unless whole, a design
    that misses by more than FIRST_CUT at the first pairings is not judged further."""
    budget = spec.idd_max_ma * 1e-3
    misses, where = {}, {}
    points = m.design_point(STEPS, FIRST)
    idd_fmax, idd_where = _pairings(m, spec, points, misses, where)
    complete = whole or sum(s for s, _ in misses.values()) <= FIRST_CUT
    mode_f = None
    if complete:
        rest = m.design_point(STEPS, [n for n in model.SEARCH_PAIRINGS if n not in FIRST])
        points.update(rest)
        points = {n: points[n] for n in model.SEARCH_PAIRINGS}
        idd, at = _pairings(m, spec, rest, misses, where)
        if idd > idd_fmax:
            idd_fmax, idd_where = idd, at

        # the change of mode at tt, on a finer grid than the steps, slow end first
        fine = m.steps(*TT, MODE_POINTS)
        fine = fine if sense(m.design) == "rising" else fine[::-1]
        # the loads carrying the whole tail current, or the RC form taking over, whichever
        # comes first, since f steps up at either
        triode = [k for k, p in enumerate(fine) if p.regime == "triode load" or p.form == "rc"]
        if triode:
            k = triode[0]
            mode_f = fine[k - 1].f if k > 0 and fine[k - 1].live else 0.0
            want = MODE_F * (1 + MODE_MARGIN)
            at = fine[k].vctrl if fine[k].vctrl is not None else fine[k].vg
            _worst(misses, "change of mode", 1 - mode_f / want,
                   f"the change of mode at tt at {mode_f / 1e6:.1f} MHz (vctrl {at:.3f} V), "
                   f"want at least {want / 1e6:.0f}", "tt_1.20V_27C", where)
    _worst(misses, "current", idd_fmax / budget - 1,
           f"{idd_fmax * 1e3:.3f} mA at fmax at {idd_where}, want at most {budget * 1e3:g}",
           idd_where, where)
    return Verdict(misses=misses, idd_fmax=idd_fmax, idd_where=idd_where, mode_f=mode_f,
                   complete=complete, predictions=points, where=where)


@dataclass
class Result:
    spec: object
    seed: int
    trials: int
    params: dict
    design: design.Design
    verdict: Verdict
    best_trial: int
    met: int                   # trials that met every condition
    pruned: dict               # cause -> count
    slow_share: float | None = None   # least share of the tail a load carries at vctrl_lo
    slow_where: str = ""


PRUNE_CAUSES = {
    tables.OffGrid: "off the tables' grid",
    frontend.FrontEndError: "no operating point of the control path",
    model.ModelError: "no figure from the model",
}


def size(spec, trials: int = 400, seed: int = 1, reference=None, wiring=None, progress=None,
         folder: str = tables.TABLES_DIR) -> Result:
    """The search. wiring gives a design's wiring per ring node (F); None keeps the model's
    constant. progress(done, trials, best) is called after each trial."""
    import optuna

    if avx512_loops():
        raise SearchError("numpy runs its AVX-512 loops (X86_V4), which round differently and "
                          "change the sized design: import regora before numpy, or set "
                          "NPY_DISABLE_CPU_FEATURES=X86_V4")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    budget = spec.idd_max_ma * 1e-3
    pruned = {cause: 0 for cause in PRUNE_CAUSES.values()}
    verdicts = {}

    def objective(trial):
        p = suggest(trial)
        d = to_design(p, spec.name)
        w = model.WIRING_F if wiring is None else wiring(d)
        try:
            v = judge(model.Model(d, wiring_f=w, folder=folder, reference=reference), spec)
        except tuple(PRUNE_CAUSES) as e:
            cause = next(c for k, c in PRUNE_CAUSES.items() if isinstance(e, k))
            pruned[cause] += 1
            raise optuna.TrialPruned(cause) from None
        verdicts[trial.number] = v
        return v.score(budget)

    def report(study, trial):
        if progress is not None:
            done = [t for t in study.trials if t.value is not None]
            best = min(done, key=lambda t: t.value) if done else None
            progress(trial.number + 1, trials, best.value if best else None,
                     verdicts[best.number].met if best else False)

    sampler = optuna.samplers.TPESampler(seed=seed, **SAMPLER)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.optimize(objective, n_trials=trials, callbacks=[report], gc_after_trial=False)

    scored = [t for t in study.trials if t.value is not None]
    if not scored:
        raise SearchError(f"{spec.path}: every one of {trials} trials left the tables' reach "
                          f"({_pruned_text(pruned)})")
    def judged(d):
        w = model.WIRING_F if wiring is None else wiring(d)
        return judge(model.Model(d, wiring_f=w, folder=folder, reference=reference), spec,
                     whole=True)

    met = sum(verdicts[t.number].met for t in scored)
    ranked = sorted(scored, key=lambda t: (t.value, t.number))
    if not verdicts[ranked[0].number].met:
        # nothing met: the nearest trial, untrimmed, for its figures
        best = ranked[0]
        params = suggest(optuna.trial.FixedTrial(best.params))
        d = to_design(params, spec.name)
        return Result(spec=spec, seed=seed, trials=trials, params=params, design=d,
                      verdict=judged(d), best_trial=best.number, met=met, pruned=pruned)

    # the met trials in order, each trimmed to the slow end's floor and judged again whole
    why = []
    for best in (t for t in ranked if verdicts[t.number].met):
        params = suggest(optuna.trial.FixedTrial(best.params))
        try:
            d, share, where = trim(to_design(params, spec.name), folder)
        except tuple(PRUNE_CAUSES) as e:
            cause = next(c for k, c in PRUNE_CAUSES.items() if isinstance(e, k))
            why.append(f"trial {best.number}: its trim left {cause} ({e})")
            continue
        if d is None:
            why.append(f"trial {best.number} keeps {share * 100:.2f} % at {where} with MO at "
                       f"{OFFSET_LEAST:g} um")
            continue
        verdict = judged(d)
        if verdict.met:
            return Result(spec=spec, seed=seed, trials=trials, params=params, design=d,
                          verdict=verdict, best_trial=best.number, met=met, pruned=pruned,
                          slow_share=share, slow_where=where)
        why.append(f"trial {best.number} with MO at {d.ctrl['offset'].w:g} um: "
                   + "; ".join(text for _, text in verdict.misses.values()))
    raise SearchError(f"{spec.path}: {met} trials met the search's conditions, but none meets "
                      f"them once MO is trimmed for its loads to carry {SLOW_FLOOR * 100:g} % of "
                      f"the tail current at vctrl_lo; the best, {why[0]}")


def _pruned_text(pruned):
    return ", ".join(f"{n} {cause}" for cause, n in pruned.items() if n) or "none pruned"


def nearest(result: Result) -> str:
    """The conditions that the best trial missed, with what it reached."""
    return "; ".join(text for _, text in result.verdict.misses.values())


def _num(x) -> str:
    return f"{round(float(x), 4):g}"


def render(result: Result, command: str, wiring_ff: float, reference: str) -> str:
    """The design file of a search's best trial."""
    import jinja2

    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(os.path.join(os.path.dirname(__file__), "templates")),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    d = result.design
    rows = []
    for name, steps in result.verdict.predictions.items():
        f = ", ".join(f"{p.f / 1e6:.1f}" if p.live else "null" for p in steps)
        top = max(steps, key=lambda p: p.f if p.live else 0.0)
        rows.append({"name": name, "f": f, "idd": f"{top.idd * 1e3:.3f}"})
    mode = result.verdict.mode_f
    return env.get_template("design.yaml.j2").render(
        dev=lambda g: f"{{w: {_num(g.w)}, l: {_num(g.l)}, nf: {g.nf}}}",
        passive=lambda g: f"{{w: {_num(g.w)}, l: {_num(g.l)}}}",
        num=_num, name=d.name, command=command, spec_path=result.spec.path, spec=result.spec,
        groups=d.groups, ctrl=d.ctrl, dummy_l_max=d.dummy_l_max, itail_ua=d.itail_ua,
        vctrl_lo=d.vctrl_lo, vctrl_hi=d.vctrl_hi, seed=result.seed, trials=result.trials,
        met=result.met, pruned=sum(result.pruned.values()), best_trial=result.best_trial,
        wiring_ff=wiring_ff, reference=reference, idd_fmax_ma=result.verdict.idd_fmax * 1e3,
        mode_change="null" if mode is None else f"{mode / 1e6:.1f}", prediction=rows,
        slow_floor=SLOW_FLOOR, slow_share=result.slow_share, slow_where=result.slow_where)
