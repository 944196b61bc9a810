"""The ring model (src/regora/model.py) against hand calculations and ngspice."""
from __future__ import annotations

import json
import math
import os
import shutil

import pytest

from regora import design, model, tables
from studies.model_check import run as study

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
DESIGN = os.path.join(CASES, "candidate_g.yaml")
CONTROL_PATH = os.path.join(ROOT, "designs", "vco.yaml")
TT = ("tt", 1.2, 27.0)


@pytest.fixture(scope="module")
def vco():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def bare(vco):
    """The schematic ring: no wiring on its nodes."""
    return model.Model(vco, wiring_f=0.0)


# hand calculations

def test_rc_form_hand_calculation():
    # R_load 10 kohm, CL 20 fF: td = 200 ps, and five stages give 1/(2 * 5 * 200 ps) = 500 MHz
    f = model.rc_frequency(10e3, 20e-15, n=5)
    assert f == pytest.approx(500e6, rel=0.01), "f is not 1/(2 N td)"


def test_starved_form_hand_calculation():
    # 60 uA across a 0.3 V swing into 20 fF: 60e-6 / (2 * 5 * 0.3 * 20e-15) = 1 GHz
    f = model.starved_frequency(60e-6, 0.3, 20e-15, n=5)
    assert f == pytest.approx(1e9, rel=0.01), "f is not I/(2 N Vosc CL)"


def test_prediction_follows_its_form(vco):
    m = model.Model(vco)
    fast, slow = m.ends(*TT)
    assert fast.form == "rc" and not fast.clamped
    assert fast.f == pytest.approx(1 / (2 * 5 * fast.r_load * fast.cl), rel=1e-9)
    assert fast.f_starved == pytest.approx(fast.f_rc, rel=1e-6)
    assert slow.form == "current-starved" and slow.clamped
    assert slow.f == pytest.approx(slow.i_tail / (2 * 5 * slow.swing * slow.cl), rel=1e-9)
    assert slow.f_rc < slow.f_starved
    for p in (fast, slow):
        assert p.td == pytest.approx(1 / (2 * 5 * p.f), rel=1e-9)
        assert p.cl == pytest.approx(sum(p.cl_parts.values()), rel=1e-12)
        assert p.cl_parts["wiring"] == model.WIRING_F


def test_supply_current_adds_up(vco):
    p = model.Model(vco).predict(*TT, vco.vctrl_lo)
    assert p.idd_parts["ring"] == pytest.approx(5 * p.i_tail, rel=1e-12)
    assert p.idd_parts["mirror"] == pytest.approx(60e-6, rel=1e-12)
    assert p.idd_parts["control path"] == 60e-6 and p.idd_parts["d2s"] == 350e-6
    assert p.idd == pytest.approx(sum(p.idd_parts.values()), rel=1e-12)
    # the tail is a 1:1 copy of itail, off by its VDS against the diode's (59.5 uA here)
    assert 0.95 * 60e-6 < p.i_tail < 1.05 * 60e-6


def test_wiring_slows_the_ring(vco):
    with_wiring = model.Model(vco).predict(*TT, vco.vctrl_lo)
    without = model.Model(vco, wiring_f=0.0).predict(*TT, vco.vctrl_lo)
    assert with_wiring.cl - without.cl == pytest.approx(model.WIRING_F, rel=1e-9)
    assert with_wiring.f == pytest.approx(without.f * without.cl / with_wiring.cl, rel=1e-9)


# second simulations

@pytest.mark.parametrize("corner,vdd,temp,vctrl", [
    ("tt", 1.2, 27.0, 0.12), ("tt", 1.2, 27.0, 0.96), ("ff", 1.32, -40.0, 0.12),
    ("ss", 1.08, 125.0, 0.54),
])
def test_balance_against_ring_operating_point(tmp_path, vco, bare, corner, vdd, temp, vctrl):
    # ngspice's operating point of the ring is its balanced state, every node at the common mode
    sim = study.ring_op(tmp_path, vco, corner, vdd, temp, vctrl)
    p = bare.predict(corner, vdd, temp, vctrl)
    assert sim["v(outp)"] == pytest.approx(sim["v(outn)"], abs=1e-6)
    assert p.vcm == pytest.approx(sim["v(outp)"], abs=0.002)
    assert p.v_tail == pytest.approx(sim["v(xr.x1.tail)"], abs=0.002)
    assert p.vbn == pytest.approx(sim["v(vbn)"], abs=0.002)
    assert p.idd_parts["ring"] == pytest.approx(-sim["i(vdd)"], rel=0.01, abs=0)


@pytest.mark.parametrize("vctrl", [0.12, 0.54, 0.96])
def test_loop_gain_against_ac(tmp_path, bare, vco, vctrl):
    p = bare.predict(*TT, vctrl)
    gain = study.stage_gain(tmp_path, vco, p)
    assert p.gain == pytest.approx(gain, rel=0.03, abs=0), f"model {p.gain:.3f}, ngspice {gain:.3f}"


@pytest.mark.parametrize("vctrl", [0.12, 0.54, 0.96])
def test_node_capacitance_against_ac(tmp_path, vco, bare, vctrl):
    p = bare.predict(*TT, vctrl)
    c = study.node_capacitance(tmp_path, vco, p)
    assert p.cl == pytest.approx(c, rel=0.03, abs=0), f"model {p.cl * 1e15:.2f} fF, AC {c * 1e15:.2f} fF"


def test_against_schematic_ring(tmp_path, vco, bare):
    # f and ring current at both ends and the middle against a transient of candidate G's
    # schematic ring with the same bias. No bar is set on the errors; they are written to
    # build/model/schematic_tt.json and printed.
    bench = study.bench
    op = bench.op_point(os.path.relpath(DESIGN, ROOT))
    ring = study.write_schematic(vco, str(tmp_path))
    rows = []
    for vctrl in (vco.vctrl_lo, round((vco.vctrl_lo + vco.vctrl_hi) / 2, 4), vco.vctrl_hi):
        sim = bench.run_point(ring, "tt_1.20V_27C", vctrl, op, str(tmp_path / f"v{vctrl}"),
                              kind="schematic")
        p = bare.predict(*TT, vctrl)
        assert sim["live"], f"vctrl {vctrl} V: the schematic ring is dead"
        assert p.live, f"vctrl {vctrl} V: the model calls the ring dead"
        rows.append(dict(vctrl=vctrl, f_sim_mhz=sim["f_mhz"], f_model_mhz=p.f / 1e6,
                         idd_sim_ua=sim["idd_ua"], idd_model_ua=p.idd_parts["ring"] * 1e6,
                         f_error_pct=100 * (p.f / 1e6 / sim["f_mhz"] - 1),
                         idd_error_pct=100 * (p.idd_parts["ring"] * 1e6 / sim["idd_ua"] - 1)))
    out = os.path.join(ROOT, "build", "model")
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "schematic_tt.json"), "w") as fh:
        json.dump(rows, fh, indent=1)
    for r in rows:
        print(f"vctrl {r['vctrl']:.2f} V: f {r['f_model_mhz']:.1f} MHz against {r['f_sim_mhz']:.1f} "
              f"({r['f_error_pct']:+.0f} %), ring {r['idd_model_ua']:.1f} uA against "
              f"{r['idd_sim_ua']:.1f} ({r['idd_error_pct']:+.0f} %)")
    # both fall from the fast end to the slow end
    for key in ("f_sim_mhz", "f_model_mhz", "idd_sim_ua", "idd_model_ua"):
        values = [r[key] for r in rows]
        assert values == sorted(values, reverse=True), f"{key} does not fall with vctrl: {values}"


# loop gain

def test_loop_gain_boundary(vco):
    p = model.Model(vco).predict(*TT, vco.vctrl_lo)
    assert p.live and p.gain > model.GAIN_MIN
    ratio = p.gain / model.GAIN_MIN
    above = model.Model(vco, margin=ratio * (1 - 1e-4) - 1).predict(*TT, vco.vctrl_lo)
    below = model.Model(vco, margin=ratio * (1 + 1e-4) - 1).predict(*TT, vco.vctrl_lo)
    assert above.live and above.f == pytest.approx(p.f, rel=1e-12)
    assert not below.live and below.f is None and below.td is None
    # the other figures stay, so a dead point still says why
    assert below.gain == pytest.approx(p.gain, rel=1e-12) and below.f_rc > 0


def test_gain_min_is_five_stages():
    assert model.GAIN_MIN == pytest.approx(1.2361, abs=1e-4)
    assert model.GAIN_MIN == pytest.approx(1 / math.cos(math.radians(36)), rel=1e-12)


def test_live_needs_both_ends(vco):
    m = model.Model(vco)
    lo, hi = m.ends(*TT)
    assert m.live(*TT)
    # a margin between the two ends' gains kills the end with the lower gain only
    low, high = sorted((lo.gain, hi.gain))
    m2 = model.Model(vco, margin=(low + high) / 2 / model.GAIN_MIN - 1)
    a, b = m2.ends(*TT)
    assert [a.live, b.live].count(True) == 1
    assert not m2.live(*TT)


# corners

@pytest.mark.parametrize("vctrl", [0.12, 0.54, 0.96])
def test_corners_order(vco, vctrl):
    m = model.Model(vco)
    ss = m.predict("ss", 1.08, 125.0, vctrl).f
    tt = m.predict("tt", 1.2, 27.0, vctrl).f
    ff = m.predict("ff", 1.32, -40.0, vctrl).f
    assert ss < tt < ff


def test_corner_names(vco):
    m = model.Model(vco)
    assert m.predict("tt", 1.2, 27.0, 0.5).f == m.predict("mos_tt", 1.2, 27.0, 0.5).f
    assert model.corner_name("ff") == "mos_ff"


# off the tables' reach

@pytest.mark.parametrize("args,field", [
    (("tt", 1.5, 27.0, 0.12), "vgs = 1.38 V"),     # the load's VSG past 1.32 V
    (("tt", 1.2, 126.0, 0.5), "t = 126 C"),
    (("tt", 1.2, -41.0, 0.5), "t = -41 C"),
])
def test_off_reach_names_the_field(vco, args, field):
    with pytest.raises(tables.OffGrid, match=field):
        model.Model(vco).predict(*args)


def test_long_load_off_reach():
    d = design.load(os.path.join(CASES, "load_l_2p5.yaml"))
    with pytest.raises(tables.OffGrid, match="l = 2.5 um"):
        model.Model(d).predict(*TT, 0.5)


def test_tail_current_beyond_the_mirror():
    d = design.load(os.path.join(CASES, "itail_2000.yaml"))
    with pytest.raises(tables.OffGrid, match="tail mirror"):
        model.Model(d).predict(*TT, 0.5)


def test_missing_tables(tmp_path, vco):
    with pytest.raises(tables.TablesError, match="missing"):
        model.Model(vco, folder=str(tmp_path)).predict(*TT, 0.5)


def test_garbled_tables(tmp_path, vco):
    for name in os.listdir(tables.TABLES_DIR):
        if name.endswith(".npz"):
            shutil.copy(os.path.join(tables.TABLES_DIR, name), tmp_path / name)
    with open(tmp_path / "sg13_lv_pmos_mos_tt.npz", "wb") as fh:
        fh.write(b"not a table")
    with pytest.raises(tables.TablesError, match="unreadable"):
        model.Model(vco, folder=str(tmp_path)).predict(*TT, 0.5)


def test_control_path_design_is_refused():
    d = design.load(CONTROL_PATH)
    assert d.has_ctrl
    with pytest.raises(design.DesignError, match=r"vco\.yaml: ctrl: .*load-gate voltage.*step 2c"):
        model.Model(d)


def test_design_without_diode():
    d = design.load(os.path.join(ROOT, "tests", "cases", "designs", "no_diode.yaml"))
    p = model.Model(d).predict(*TT, 0.3)
    assert "diode" not in p.cl_parts
    assert p.gain > 0 and p.i_tail > 0


# f over the tune bench's nine steps

FLAT = ("f is flat or rises where the headroom clamps the swing while the loads still carry more "
        "than half the tail current, because the current-starved form holds the tail current "
        "there (Ring model, section \"Known gaps\")")


@pytest.mark.parametrize("point", [
    pytest.param(("tt", 1.2, 27.0), marks=pytest.mark.xfail(strict=True, reason=FLAT)),
    ("ss", 1.08, 125.0),
    pytest.param(("ss", 1.08, -40.0), marks=pytest.mark.xfail(strict=True, reason=FLAT)),
    pytest.param(("ff", 1.32, -40.0), marks=pytest.mark.xfail(strict=True, reason=FLAT)),
    pytest.param(("ff", 1.32, 125.0), marks=pytest.mark.xfail(strict=True, reason=FLAT)),
])
def test_f_falls_at_every_step(vco, point):
    f = [p.f for p in model.Model(vco).steps(*point)]
    assert all(b < a for a, b in zip(f, f[1:])), [round(x / 1e6, 1) for x in f]


# command line

def test_command_prints_the_steps(capsys):
    from regora import cli
    cli.main(["model", DESIGN, "--corner", "ss", "--vdd", "1.08", "--temp", "125", "--steps", "3"])
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("vco: 5 stages, wiring 11 fF a node")
    rows = [line.split() for line in out[2:]]
    assert [r[3] for r in rows] == ["0.120", "0.540", "0.960"]
    assert all(r[0] == "mos_ss" for r in rows)


def test_command_off_reach_is_one_line(capsys):
    from regora import cli
    with pytest.raises(SystemExit) as e:
        cli.main(["model", DESIGN, "--corner", "tt", "--vdd", "1.5"])
    assert e.value.code == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "vgs = 1.38 V" in err[0]


def test_command_control_path_design(capsys):
    from regora import cli
    with pytest.raises(SystemExit) as e:
        cli.main(["model", CONTROL_PATH])
    assert e.value.code == 2
    out, err = capsys.readouterr()
    assert out == ""
    err = err.strip().splitlines()
    assert len(err) == 1
    assert err[0].startswith(f"regora model: {CONTROL_PATH}: ctrl: ")
    assert "takes the load-gate voltage" in err[0] and "not built yet (Release 1, step 2c)" in err[0]


def test_command_bad_design(capsys, tmp_path):
    from regora import cli
    with pytest.raises(SystemExit) as e:
        cli.main(["model", str(tmp_path / "none.yaml")])
    assert e.value.code == 2
    assert "no such design point file" in capsys.readouterr().err
