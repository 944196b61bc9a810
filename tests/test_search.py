"""The sizer: each condition just either side of its limit on made-up predictions, the worst of
two pairings in both orders, the reference's spread in the model, and `regora size` on good and
bad input."""
from __future__ import annotations

import dataclasses
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass

import pytest
import yaml

from regora import design, model, reference, search, spec, tables, wiring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = spec.Spec(path="x.yaml", name="x", kit="ihp-sg13g2", vdd=1.2, f_lo_mhz=200.0,
                 f_hi_mhz=500.0, idd_max_ma=1.5, area_max_um2=12000.0)
F_HI = 550e6           # f_hi with the margin
F_LO = 180e6
BUDGET = 1.5e-3
REPLICA = design.Device(w=0.8, l=0.5, nf=1, dummy_l=0.5)
FLOOR = search.CUTOFF_A * 0.8 / 0.5


@dataclass
class Step:
    f: float | None
    vctrl: float
    vr: float
    i_replica: float = 10e-6
    idd: float = 1.0e-3
    regime: str = "current-source load"
    form: str = "current-starved"

    @property
    def live(self):
        return self.f is not None


def steps(f_lo=150e6, f_hi=700e6, **kw):
    """Nine steps rising geometrically from f_lo to f_hi, with kw applied to every step or, for
    a list, step by step."""
    out = []
    for k in range(9):
        f = f_lo * (f_hi / f_lo) ** (k / 8)
        vctrl = 0.1 + 0.05 * k
        one = {key: (v[k] if isinstance(v, list) else v) for key, v in kw.items()}
        out.append(Step(f=one.pop("f", f), vctrl=vctrl, vr=one.pop("vr", vctrl), **one))
    return out


class Stub:
    """A model whose predictions are given: pairing -> steps, and the fine tt grid."""

    def __init__(self, points, fine=None):
        self.points = points
        self.fine = fine or steps()
        self.design = type("D", (), {"ctrl": {"replica": REPLICA}, "has_ctrl": True,
                                     "vctrl_lo": 0.1, "vctrl_hi": 0.5})()

    def design_point(self, count, pairings=None):
        names = list(model.SEARCH_PAIRINGS) if pairings is None else pairings
        return {n: self.points.get(n, steps()) for n in names}

    def steps(self, corner, vdd, t, count):
        return self.fine


def verdict(points=None, fine=None):
    return search.judge(Stub(points or {}, fine), SPEC, whole=True)


def test_a_good_design_meets():
    v = verdict()
    assert v.met, v.misses
    assert v.score(BUDGET) == pytest.approx(1.0)


@pytest.mark.parametrize("key,inside,outside", [
    ("fast end", dict(f_hi=F_HI * (1 + 1e-6)), dict(f_hi=F_HI * (1 - 1e-6))),
    ("slow end", dict(f_lo=F_LO * (1 - 1e-6)), dict(f_lo=F_LO * (1 + 1e-6))),
    ("vr", dict(vr=[0.1 * 0.9801] + [0.1 + 0.05 * k for k in range(1, 9)]),
     dict(vr=[0.1 * 0.9799] + [0.1 + 0.05 * k for k in range(1, 9)])),
    ("load cut-off", dict(i_replica=FLOOR * 1.001), dict(i_replica=FLOOR * 0.999)),
    ("current", dict(idd=BUDGET * 0.999), dict(idd=BUDGET * 1.001)),
    ("live", dict(f=[150e6 * 1.2 ** k for k in range(8)] + [F_HI * 1.01]),
     dict(f=[150e6 * 1.2 ** k for k in range(8)] + [None])),
])
def test_each_condition_either_side(key, inside, outside):
    name = "wcs_ss_1.08V_125C"
    assert key not in verdict({name: steps(**inside)}).misses
    v = verdict({name: steps(**outside)})
    assert key in v.misses and not v.met
    assert name in v.misses[key][1]


def test_steps_three_percent_apart():
    flat = [150e6 * 1.25 ** k for k in range(9)]
    for rise, met in ((1.0301, True), (1.0299, False)):
        f = list(flat)
        f[5] = f[4] * rise
        f[6:] = [max(x, f[5] * 1.1 ** (k + 1)) for k, x in enumerate(f[6:])]
        v = verdict({"tt_1.20V_27C": steps(f=f)})
        assert ("steps" not in v.misses) is met, v.misses.get("steps")


def test_change_of_mode_at_tt():
    want = search.MODE_F * (1 + search.MODE_MARGIN)

    def fine(f_before):
        f = [100e6 + 40e6 * k for k in range(9)]
        f[4] = f_before
        return steps(f=f, regime=["current-source load"] * 5 + ["triode load"] * 4)

    assert "change of mode" not in verdict(fine=fine(want * 1.001)).misses
    v = verdict(fine=fine(want * 0.999))
    assert "change of mode" in v.misses
    assert v.mode_f == pytest.approx(want * 0.999)
    # the RC form taking over counts as the change as well
    rc = steps(f=[100e6 + 40e6 * k for k in range(9)], form=["current-starved"] * 3 + ["rc"] * 6)
    assert verdict(fine=rc).mode_f == pytest.approx(180e6)
    # no change inside the range: nothing to hold
    assert verdict().mode_f is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_of_two_pairings(order):
    names = ("wcs_ss_1.08V_125C", "lo_ss_1.08V_-40C")
    fast = (500e6, 520e6)
    idd = (1.2e-3, 1.3e-3)
    points = {names[k]: steps(f_hi=fast[k], idd=idd[k]) for k in order}
    v = verdict(points)
    assert "500.0 MHz at wcs_ss_1.08V_125C" in v.misses["fast end"][1]
    assert v.idd_fmax == pytest.approx(1.3e-3) and v.idd_where == "lo_ss_1.08V_-40C"


def test_scores_order_met_unmet_and_skipped():
    met = verdict()
    unmet = verdict({"tt_1.20V_27C": steps(f_hi=F_HI * 0.99)})
    assert met.score(BUDGET) < BUDGET * 1e3 < unmet.score(BUDGET)
    skipped = search.Verdict(misses=dict(unmet.misses), idd_fmax=1e-3, idd_where="", mode_f=None,
                             complete=False)
    assert skipped.score(BUDGET) > unmet.score(BUDGET)
    assert not skipped.met


def test_a_bad_hot_pairing_skips_the_rest():
    calls = []

    class Counting(Stub):
        def design_point(self, count, pairings=None):
            calls.append(tuple(pairings))
            return super().design_point(count, pairings)

    far = Counting({"wcs_ss_1.08V_125C": steps(f_hi=F_HI * 0.5)})
    v = search.judge(far, SPEC)
    assert not v.complete and len(calls) == 1 and set(calls[0]) == set(search.FIRST)
    v = search.judge(far, SPEC, whole=True)
    assert v.complete and len(calls) == 3


# the design point of a trial

def trial_params(**kw):
    p = dict(pair_wf=2.0, pair_nf=2, pair_l=0.13, load_wf=0.8, load_nf=4, load_l=0.5, tail_wf=1.0,
             tail_nf=4, tail_l=0.5, diode="none", itail_ua=70, load_share=0.9, mirror_nf=6,
             replica_nf=1, vctrl_lo=0.1, vctrl_hi=0.5)
    p.update(kw)
    p["res_l"] = search.res_length(p)
    return p


def test_trial_to_design():
    d = search.to_design(trial_params(), "x")
    assert d.groups["pair"] == design.Device(4.0, 0.13, 2, 0.13)
    assert d.ctrl["bias_n"] == design.Device(1.0, 0.5, 1, 0.5)
    assert d.ctrl["replica"] == design.Device(0.8, 0.5, 1, 0.5)
    assert d.ctrl["mirror_n_out"] == design.Device(6.0, 1.0, 6, 0.5)
    assert list(d.ctrl) == list(design.CTRL_GROUPS)
    assert "diode" not in d.groups
    assert "diode" in search.to_design(trial_params(diode="diode", diode_wf=0.3, diode_l=2.0), "x").groups


def test_resistor_from_the_load_share():
    # loads 12 times the mirror's input: 0.9 x 70 uA / 12 + 70/64 uA = 6.34 uA at 0.5 V, 78.9 kohm
    from regora import frontend
    p = trial_params()
    r = frontend._kit_rppd(os.environ.get("PDK_ROOT", "")).resistance(0.5, p["res_l"], 27.0)
    assert 0.5 / r == pytest.approx(0.9 * 70e-6 / 12 + 70e-6 / 64, rel=0.01)
    assert search.res_length(trial_params(load_share=0.45)) > p["res_l"]
    assert search.res_length(trial_params(load_share=0.01)) == search.RES_L[1]


# the reference's spread

def test_spread_scales_the_tail_share_at_fmax():
    """A ratio of 1.5 at 125 C scales the reference and the five tails by 1.5 where the tails set
    the current: the control-path design with twice its loads, near the top of the range, where
    the RC form holds and the ring draws five tail currents."""
    import dataclasses
    base = design.load(os.path.join(ROOT, "tests", "cases", "designs", "control_path.yaml"))
    groups = dict(base.groups, load=design.Device(6.4, 0.5, 8, 0.5))
    d = dataclasses.replace(base, groups=groups)
    hot = reference.Spread.from_dict({("ss", 1.08, 125.0): 1.5}, fill=1.0)
    plain = model.Model(d).control("ss", 1.08, 125.0, 0.4)[0]
    spread = model.Model(d, reference=hot).control("ss", 1.08, 125.0, 0.4)[0]
    assert plain.form == spread.form == "rc" and spread.live
    assert spread.ratio == 1.5 and plain.ratio == 1.0
    assert spread.idd_parts["mirror"] == pytest.approx(1.5 * plain.idd_parts["mirror"], rel=1e-9)
    # the tails sit at a lower VDS than the reference diode once it carries more, so the
    # mirror gives them 4 % less than 1.5 times
    assert spread.idd_parts["ring"] == pytest.approx(1.5 * plain.idd_parts["ring"], rel=0.06)
    tail = plain.idd_parts["ring"] + plain.idd_parts["mirror"]
    assert spread.idd - plain.idd > 0.45 * tail
    # 27 C keeps its ratio of 1
    cold = model.Model(d, reference=hot).control("tt", 1.2, 27.0, 0.4)[0]
    assert cold.idd == model.Model(d).control("tt", 1.2, 27.0, 0.4)[0].idd


# regora size

def size(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "regora.cli", "size", *args], cwd=cwd,
                          capture_output=True, text=True, check=False, timeout=600)


@pytest.mark.parametrize("raw,field", [
    ("name: [unclosed\n", "file"),
    ({"name": "x", "kit": "ihp-sg13g2", "vdd": 1.2, "f_lo_mhz": 200, "f_hi_mhz": 500,
      "idd_max_ma": 1.5, "colour": "red"}, "colour"),
    ({"name": "x", "kit": "ihp-sg13g2", "vdd": 1.2, "f_lo_mhz": 500, "f_hi_mhz": 500,
      "idd_max_ma": 1.5}, "f_lo_mhz"),
    ({"name": "x", "kit": "ihp-sg13g2", "vdd": 1.2, "f_lo_mhz": 200, "f_hi_mhz": 500,
      "idd_max_ma": 0}, "idd_max_ma"),
    ({"name": "x", "kit": "ihp-sg13g2", "vdd": 1.2, "f_lo_mhz": 200, "f_hi_mhz": 500,
      "idd_max_ma": -1}, "idd_max_ma"),
    ({"name": "x", "kit": "ihp-sg13g2", "vdd": 3.3, "f_lo_mhz": 200, "f_hi_mhz": 500,
      "idd_max_ma": 1.5}, "vdd"),
    ({"name": "x", "kit": "nokit", "vdd": 1.2, "f_lo_mhz": 200, "f_hi_mhz": 500,
      "idd_max_ma": 1.5}, "kit"),
    (None, "file"),
], ids=["garbled", "unknown_key", "f_lo_at_f_hi", "zero_budget", "negative_budget", "vdd_3v3",
        "nokit", "missing"])
def test_bad_spec_writes_nothing(tmp_path, raw, field):
    path = tmp_path / "x.yaml"
    if raw is not None:
        path.write_text(raw if isinstance(raw, str) else yaml.safe_dump(raw))
    out = tmp_path / "out" / "x.yaml"
    p = size(str(path), "--trials", "3", "--out", str(out))
    assert p.returncode == 2, p.stderr
    lines = p.stderr.splitlines()
    assert len(lines) == 1, p.stderr
    assert lines[0].startswith(f"regora size: {path}: {field}: ")
    assert not out.exists() and not (tmp_path / "out").exists()


def test_zero_trials(tmp_path):
    p = size("specs/vco.yaml", "--trials", "0", "--out", str(tmp_path / "x.yaml"))
    assert p.returncode == 2 and "--trials 0" in p.stderr
    assert not (tmp_path / "x.yaml").exists()


def test_unmeetable_spec_names_what_it_reached(tmp_path):
    out = tmp_path / "u.yaml"
    p = size("tests/cases/specs/unmeetable.yaml", "--trials", "30", "--out", str(out),
             "--signoff", str(tmp_path / "signoff"))
    assert p.returncode == 2, p.stdout + p.stderr
    last = p.stderr.splitlines()[-1]
    assert last.startswith("regora size: tests/cases/specs/unmeetable.yaml: no trial met")
    assert "fast end" in last and "want at least 9900.0" in last
    assert not out.exists() and not (tmp_path / "signoff").exists()


def test_same_seed_same_file():
    """Two searches of one spec and seed render the same bytes, another seed does not."""
    s = spec.load(os.path.join(ROOT, "tests", "cases", "specs", "easy.yaml"))
    spread = reference.Spread.load()
    text = []
    for seed in (4, 4, 5):
        r = search.size(s, 40, seed, reference=spread, wiring=wiring.per_node)
        text.append(search.render(r, f"regora size easy --seed {seed}", wiring.per_node(r.design) * 1e15, "x"))
    assert text[0] == text[1]
    assert text[0] != text[2]


def test_numpy_loops_fixed_by_importing_regora():
    """A fresh process that imports regora, then numpy, runs numpy without its AVX-512 loops,
    whether the machine has them or not."""
    env = {k: v for k, v in os.environ.items() if k != "NPY_DISABLE_CPU_FEATURES"}
    code = "import regora, numpy; from regora import search; print(search.avx512_loops())"
    p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip() == "False"


def test_search_stops_on_avx512_loops(monkeypatch):
    monkeypatch.setattr(search, "avx512_loops", lambda: True)
    s = spec.load(os.path.join(ROOT, "tests", "cases", "specs", "easy.yaml"))
    with pytest.raises(search.SearchError, match="AVX-512"):
        search.size(s, 5, 1)


def test_default_design_is_the_sizers(tmp_path):
    """designs/vco.yaml and signoff/vco.toml are what `regora size specs/vco.yaml` writes, byte
    for byte, and the locked limits beside them are left as they are."""
    out = tmp_path / "vco.yaml"
    folder = tmp_path / "signoff"
    folder.mkdir()
    locked = os.path.join(ROOT, "signoff", "vco.limits.toml")
    shutil.copy(locked, folder / "vco.limits.toml")
    p = size("specs/vco.yaml", "--out", str(out), "--signoff", str(folder))
    assert p.returncode == 0, p.stderr
    with open(os.path.join(ROOT, "designs", "vco.yaml"), "rb") as fh:
        assert out.read_bytes() == fh.read()
    with open(os.path.join(ROOT, "signoff", "vco.toml"), "rb") as fh:
        assert (folder / "vco.toml").read_bytes() == fh.read()
    with open(locked, "rb") as fh:
        assert (folder / "vco.limits.toml").read_bytes() == fh.read()
    assert f"wrote {folder}/vco.limits.toml" not in p.stdout
    d = design.load(str(out))
    assert d.sized["seed"] == 1 and d.sized["trials"] == 400
    assert set(d.prediction) == set(model.SEARCH_PAIRINGS)


def test_candidate_g_fails_fmax_and_the_strict_change():
    """Candidate G, its loads on vctrl (falling sense), misses fmax at ss 1.08 V 125 C and the
    strict change at ss 1.08 V -40 C in the model, as the plan's third review found in schematic."""
    d = design.load(os.path.join(ROOT, "tests", "cases", "model", "candidate_g.yaml"))
    assert search.sense(d) == "falling"
    v = search.judge(model.Model(d), spec.load(os.path.join(ROOT, "specs", "vco.yaml")), whole=True)
    assert not v.met
    assert "wcs_ss_1.08V_125C" in v.where["fast end"] and "lo_ss_1.08V_125C" in v.where["fast end"]
    assert "lo_ss_1.08V_-40C" in v.where["steps"]
    f = [p.f for p in v.predictions["lo_ss_1.08V_-40C"]]
    assert max(f[-4:]) / min(f[-4:]) < 1 + search.STEP_RISE


def test_trials_off_the_grid_are_pruned_and_counted(monkeypatch):
    """A trial that leaves the tables' reach is pruned, not scored, and the count is kept."""
    from regora import frontend, tables
    real = search.judge
    seen = []

    def judge(m, s, whole=False):
        if whole:
            return real(m, s, whole)
        seen.append(len(seen))
        if len(seen) % 3 == 1:
            raise tables.OffGrid("vsb = 0.7 V is off the table grid")
        if len(seen) % 3 == 2:
            raise frontend.FrontEndError("the servo has no operating point")
        return real(m, s, whole)

    monkeypatch.setattr(search, "judge", judge)
    s = spec.load(os.path.join(ROOT, "tests", "cases", "specs", "easy.yaml"))
    r = search.size(s, 12, 1)
    assert r.pruned == {"off the tables' grid": 4, "no operating point of the control path": 4,
                        "no figure from the model": 0}
    assert r.best_trial % 3 == 2
    text = search.render(r, "x", 10.0, "x")
    assert "  pruned: 8\n" in text


def test_two_supplies_with_their_own_ratios():
    """One call over two supplies whose ratios differ gives what one call a supply gives."""
    d = design.load(os.path.join(ROOT, "tests", "cases", "designs", "control_path.yaml"))
    spread = reference.Spread.from_dict({("ss", 1.08, 125.0): 1.3, ("ss", 1.32, 125.0): 0.8}, fill=1.0)
    m = model.Model(d, reference=spread)
    both = m.predict_many("ss", [1.08, 1.32, 1.08], 125.0, [0.4, 0.5, 0.5])
    one = [model.Model(d, reference=spread).predict("ss", v, 125.0, g)
           for v, g in ((1.08, 0.4), (1.32, 0.5), (1.08, 0.5))]
    for a, b in zip(both, one):
        assert a.ratio == b.ratio and a.idd == pytest.approx(b.idd, rel=1e-12)
        assert a.f == pytest.approx(b.f, rel=1e-12) and a.cl_parts == pytest.approx(b.cl_parts, rel=1e-12)
    assert [p.ratio for p in both] == [1.3, 0.8, 1.3]


# the slow end's floor and the trim of the offset MO

def _vco():
    return design.load(os.path.join(ROOT, "designs", "vco.yaml"))


def with_offset(d, w):
    return dataclasses.replace(d, ctrl={**d.ctrl, "offset": search._device(w, 1.0, 1)})


def test_trim_takes_the_widest_offset_that_meets_the_floor(monkeypatch):
    vco = _vco()
    shares = {w: search.slow_share(with_offset(vco, w))[0] for w in (1.0, 0.95, 0.9)}
    # a narrower MO takes less off the servo current and leaves the loads more
    assert shares[1.0] < shares[0.95] < shares[0.9]
    monkeypatch.setattr(search, "SLOW_FLOOR", shares[0.95])
    d, share, where = search.trim(with_offset(vco, 1.0))
    assert d.ctrl["offset"] == search._device(0.95, 1.0, 1) and share == shares[0.95]
    assert d.groups == vco.groups
    assert {g: x for g, x in d.ctrl.items() if g != "offset"} == \
        {g: x for g, x in vco.ctrl.items() if g != "offset"}
    # just past the limit: one step narrower
    monkeypatch.setattr(search, "SLOW_FLOOR", shares[0.95] * (1 + 1e-9))
    d, share, _ = search.trim(with_offset(vco, 1.0))
    assert d.ctrl["offset"].w == 0.9 and share == shares[0.9]


def test_trim_gives_up_at_half_a_unit(monkeypatch):
    vco = _vco()
    monkeypatch.setattr(search, "SLOW_FLOOR", 1.0)
    d, share, where = search.trim(vco)
    assert d is None
    assert (share, where) == search.slow_share(with_offset(vco, search.OFFSET_LEAST))


@pytest.mark.parametrize("order", ["as_listed", "reversed"])
def test_slow_share_is_the_least_in_either_order(monkeypatch, order):
    points = search.FLOOR_POINTS if order == "as_listed" else search.FLOOR_POINTS[::-1]
    monkeypatch.setattr(search, "FLOOR_POINTS", points)
    share, where = search.slow_share(with_offset(_vco(), 1.0))
    # the extracted ring's common-mode orbit: ff 1.32 V -40 C with rppd at res_wcs
    assert where == "ff_1.32V_-40C res_wcs"
    assert share == pytest.approx(0.016, abs=0.001)


def test_slow_share_needs_the_replica_at_the_loads_length():
    vco = _vco()
    r = vco.ctrl["replica"]
    d = dataclasses.replace(vco, ctrl={**vco.ctrl, "replica": design.Device(r.w, 1.0, r.nf, 0.5)})
    with pytest.raises(search.SearchError, match="replica l 1 um differs"):
        search.slow_share(d)


def test_slow_share_against_ctrl_in_ngspice(tmp_path):
    """The floor's figure at its worst point against a second simulation: the control-path
    study's DC run of ctrl with ten load gates, MR's current times a load's width over MR's,
    over the tail current."""
    import importlib.util
    folder = os.path.join(ROOT, "studies", "control_path")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    spec_ = importlib.util.spec_from_file_location("control_path_run_for_search",
                                                   os.path.join(folder, "run.py"))
    run = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(run)
    vco = _vco()
    r = run.dc_job(str(tmp_path), vco, "ff_1.32V_-40C", "wcs")
    sim = r["irep_lo_ua"] * vco.groups["load"].w / vco.ctrl["replica"].w / vco.itail_ua
    share, where = search.slow_share(vco)
    assert where == "ff_1.32V_-40C res_wcs"
    assert share == pytest.approx(sim, rel=0.1)


def test_a_search_whose_met_trials_miss_the_floor_stops(monkeypatch):
    s = spec.load(os.path.join(ROOT, "tests", "cases", "specs", "easy.yaml"))
    monkeypatch.setattr(search, "SLOW_FLOOR", 1.0)
    with pytest.raises(search.SearchError, match=r"1 trials met the search's conditions, but none "
                       r"meets them once MO is trimmed for its loads to carry 100 % of the tail "
                       r"current at vctrl_lo; the best, trial \d+ keeps \d+\.\d\d % at \S+ res_\w+ "
                       r"with MO at 0.5 um$"):
        search.size(s, 40, 5, reference=reference.Spread.load(), wiring=wiring.per_node)
    # the same search with the floor as it stands writes its met trial, trimmed
    monkeypatch.undo()
    r = search.size(s, 40, 5, reference=reference.Spread.load(), wiring=wiring.per_node)
    assert r.met == 1 and r.verdict.met and r.slow_share >= search.SLOW_FLOOR
    assert r.design.ctrl["offset"].w < 1.0


def test_default_design_keeps_the_floor():
    d = _vco()
    assert d.sized["slow_floor"] == search.SLOW_FLOOR
    assert d.sized["slow_share"] >= search.SLOW_FLOOR
    share, where = search.slow_share(d)
    assert d.sized["slow_share"] == round(share, 4)


def test_a_trimmed_trial_that_misses_a_condition_is_passed_over(monkeypatch):
    """The one met trial of easy.yaml at seed 5 needs MO at 0.95 um; when its trimmed design
    misses a condition the search has no design and names the miss."""
    s = spec.load(os.path.join(ROOT, "tests", "cases", "specs", "easy.yaml"))
    judge = search.judge

    def strict(m, spec_, whole=False):
        v = judge(m, spec_, whole)
        if whole and m.design.ctrl["offset"].w < 1.0:
            v.misses["slow end"] = (0.05, "slow end 189.0 MHz at bcs_ff_1.32V_125C, want at most 180.0")
        return v

    monkeypatch.setattr(search, "judge", strict)
    with pytest.raises(search.SearchError, match=r"the best, trial \d+ with MO at 0.95 um: slow "
                       r"end 189.0 MHz at bcs_ff_1.32V_125C, want at most 180.0$"):
        search.size(s, 40, 5, reference=reference.Spread.load(), wiring=wiring.per_node)


def test_a_trim_off_the_grid_passes_the_trial_over(monkeypatch):
    s = spec.load(os.path.join(ROOT, "tests", "cases", "specs", "easy.yaml"))

    def off(d, folder=None):
        raise tables.OffGrid("front end: vdd = 9 V is off the table grid")

    monkeypatch.setattr(search, "slow_share", off)
    with pytest.raises(search.SearchError, match=r"the best, trial \d+: its trim left off the "
                       r"tables' grid \(front end: vdd = 9 V is off the table grid\)$"):
        search.size(s, 40, 5, reference=reference.Spread.load(), wiring=wiring.per_node)
