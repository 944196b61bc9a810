"""The ring model (src/regora/model.py) against hand calculations and ngspice."""
from __future__ import annotations

import dataclasses
import json
import math
import os
import shutil

import pytest

from regora import design, model, spice, tables
from studies.model_check import run as study

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
DESIGN = os.path.join(CASES, "candidate_g.yaml")
# the control-path study's design point
CONTROL_PATH = os.path.join(ROOT, "tests", "cases", "designs", "control_path.yaml")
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


def test_edge_form_hand_calculation():
    # a stage delay of 1 ns in five stages: 1/(2 * 5 * 1 ns) = 100 MHz
    f = model.delay_frequency(1e-9, n=5)
    assert f == pytest.approx(100e6, rel=0.01), "f is not 1/(2 N td)"


def test_prediction_follows_its_form(vco):
    m = model.Model(vco)
    fast, slow = m.predict(*TT, vco.vctrl_lo), m.predict(*TT, 0.54)
    assert fast.form == "rc" and fast.f_rc > fast.f_starved
    assert fast.f == pytest.approx(model.RC_FACTOR * math.tan(math.pi / 5)
                                   / (2 * math.pi * fast.r_load * fast.cl_balance), rel=1e-9)
    assert fast.cl == fast.cl_balance
    assert slow.form == "current-starved" and slow.f_starved > slow.f_rc
    assert slow.f == pytest.approx(1 / (5 * (slow.t_rise + slow.t_fall)), rel=1e-9)
    for p in (fast, slow):
        assert p.td == pytest.approx(1 / (2 * 5 * p.f), rel=1e-9)
        assert p.cl_parts["wiring"] == model.WIRING_F


def test_supply_current_adds_up(vco):
    m = model.Model(vco)
    fast, slow = m.predict(*TT, vco.vctrl_lo), m.predict(*TT, 0.54)
    assert fast.idd_parts["ring"] == pytest.approx(5 * fast.i_tail, rel=1e-12)
    # current-starved: every load carries its pulled-down current, and the rising node's charge
    # comes on top once a period
    charge = slow.cl * slow.swing
    assert slow.idd_parts["ring"] == pytest.approx(5 * slow.i_load + 10 * charge * slow.f,
                                                   rel=1e-9)
    for p in (fast, slow):
        assert p.idd_parts["mirror"] == pytest.approx(60e-6, rel=1e-12)
        assert p.idd_parts["control path"] == 60e-6 and p.idd_parts["d2s"] == 350e-6
        assert p.idd == pytest.approx(sum(p.idd_parts.values()), rel=1e-12)
    # the tail is a 1:1 copy of itail, off by its VDS against the diode's (59.5 uA here)
    assert 0.95 * 60e-6 < fast.i_tail < 1.05 * 60e-6


@pytest.mark.parametrize("vctrl", [0.12, 0.54, 0.96])
def test_wiring_slows_the_ring(vco, vctrl):
    with_wiring = model.Model(vco).predict(*TT, vctrl)
    without = model.Model(vco, wiring_f=0.0).predict(*TT, vctrl)
    assert with_wiring.cl_balance - without.cl_balance == pytest.approx(model.WIRING_F, rel=1e-9)
    assert with_wiring.f < without.f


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
    assert 5 * p.i_tail == pytest.approx(-sim["i(vdd)"], rel=0.01, abs=0)


@pytest.mark.parametrize("vctrl", [0.12, 0.54, 0.96])
def test_loop_gain_against_ac(tmp_path, bare, vco, vctrl):
    p = bare.predict(*TT, vctrl)
    gain = study.stage_gain(tmp_path, vco, p)
    assert p.gain == pytest.approx(gain, rel=0.03, abs=0), f"model {p.gain:.3f}, ngspice {gain:.3f}"


@pytest.mark.parametrize("vctrl", [0.12, 0.54, 0.96])
def test_node_capacitance_against_ac(tmp_path, vco, bare, vctrl):
    p = bare.predict(*TT, vctrl)
    c = study.node_capacitance(tmp_path, vco, p)
    assert p.cl_balance == pytest.approx(c, rel=0.03, abs=0), \
        f"model {p.cl_balance * 1e15:.2f} fF, AC {c * 1e15:.2f} fF"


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
    (("tt", 1.5, 27.0, 0.12), "vdd = 1.5 V"),      # the load's VSG past 1.32 V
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


def test_control_path_design_goes_through_its_front_end():
    d = design.load(CONTROL_PATH)
    m = model.Model(d)
    steps = m.steps(*TT)
    assert len(steps) == 9 and all(p.live for p in steps)
    assert [p.vctrl for p in steps] == pytest.approx([0.10 + 0.05 * k for k in range(9)])
    ends = m.front_end.solve(*TT, [0.10, 0.50], "typ")
    assert steps[0].vg == pytest.approx(ends.vg[0], abs=1e-12)
    assert steps[-1].vg == pytest.approx(ends.vg[1], abs=1e-12)
    # f rises with vctrl: the replica current grows and vg falls
    assert steps[-1].f > steps[0].f and steps[-1].vg < steps[0].vg


def test_bare_ring_has_no_front_end(vco):
    with pytest.raises(design.DesignError, match="ctrl: this design has no control path"):
        model.Model(vco).front_end


def test_design_without_diode():
    d = design.load(os.path.join(ROOT, "tests", "cases", "designs", "no_diode.yaml"))
    p = model.Model(d).predict(*TT, 0.3)
    assert "diode" not in p.cl_parts
    assert p.gain > 0 and p.i_tail > 0


# f over the tune bench's nine steps

FLAT = ("with the triode loads off, candidate G's diode loads alone set f, so the model's f is "
        "flat within 0.4 MHz over the last four steps at ss 1.08 V -40 C (23.2 to 22.9 MHz); the "
        "model check study's schematic runs of candidate G read 83.2 and 34.1 MHz at vctrl 0.54 "
        "and 0.96 V (studies/model_check, job main)")


@pytest.mark.parametrize("point", [
    p if p[:2] != ("ss", 1.08) or p[2] != -40.0
    else pytest.param(p, marks=pytest.mark.xfail(strict=True, reason=FLAT))
    for p in model.DECIDING_POINTS])
def test_f_falls_at_every_step(vco, point):
    f = [p.f for p in model.Model(vco).steps(*point)]
    assert all(b < a for a, b in zip(f, f[1:])), [round(x / 1e6, 1) for x in f]


@pytest.mark.parametrize("point", model.DECIDING_POINTS)
def test_control_path_f_rises_at_every_step(point):
    f = [p.f for p in model.Model(design.load(CONTROL_PATH)).steps(*point)]
    assert all(b > a for a, b in zip(f, f[1:])), [round(x / 1e6, 1) for x in f]


# command line

def test_command_prints_the_steps(capsys):
    from regora import cli
    cli.main(["model", DESIGN, "--corner", "ss", "--vdd", "1.08", "--temp", "125", "--steps", "3",
              "--wiring-ff", "11"])
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("vco: 5 stages, wiring 11 fF a node")
    rows = [line.split() for line in out[2:]]
    assert [r[3] for r in rows] == ["0.120", "0.540", "0.960"]
    assert all(r[0] == "mos_ss" for r in rows)


def test_command_off_reach_is_one_line(capsys):
    from regora import cli
    with pytest.raises(SystemExit) as e:
        cli.main(["model", os.path.join(CASES, "load_l_2p5.yaml"), "--corner", "tt", "--wiring-ff", "11"])
    assert e.value.code == 2
    out, err = capsys.readouterr()
    err = err.strip().splitlines()
    assert len(err) == 1 and "l = 2.5 um" in err[0]


def test_command_control_path_design(capsys):
    from regora import cli
    cli.main(["model", CONTROL_PATH, "--corner", "tt", "--steps", "3"])
    out = capsys.readouterr().out.splitlines()
    assert "vctrl" in out[1] and "vg" in out[1] and "vr" in out[1]
    rows = out[2:]
    assert len(rows) == 3
    assert [float(r.split()[3]) for r in rows] == pytest.approx([0.10, 0.30, 0.50])


def test_command_bad_design(capsys, tmp_path):
    from regora import cli
    with pytest.raises(SystemExit) as e:
        cli.main(["model", str(tmp_path / "none.yaml")])
    assert e.value.code == 2
    assert "no such design point file" in capsys.readouterr().err


# the terms over the oscillation, each against its own simulation

STARVED = os.path.join(ROOT, "tests", "cases", "calibration", "c01.yaml")


@pytest.fixture(scope="module")
def starved():
    """c01 of the calibration set at tt and vg 0.75 V, a current-starved point, with the wiring
    of the ground truth's bench."""
    d = design.load(STARVED)
    return d, model.Model(d, wiring_f=8e-15).predict(*TT, 0.75)


def _device_current(folder, kind, size, vgs, vds, vsb, temp):
    sign = 1 if kind == "nmos" else -1
    body = (f"vg g 0 {sign * vgs:.6f}\nvd d 0 {sign * vds:.6f}\nvb b 0 {-sign * vsb:.6f}\n"
            f"XM d g 0 b sg13_lv_{kind} w={size.w:g}u l={size.l:g}u ng={size.nf}")
    sim = spice.probe(str(folder), "regora model: one device", spice.model_lib(), "mos_tt", body,
                      "op", ["i(vd)"], temp)
    return abs(sim["i(vd)"])


def test_load_current_against_dc(tmp_path, starved):
    d, p = starved
    assert p.form == "current-starved"
    i = _device_current(tmp_path, "pmos", d.groups["load"], 1.2 - 0.75, 1.2 - p.v_low, 0.0, 27.0)
    assert p.i_load == pytest.approx(i, rel=0.02), f"model {p.i_load * 1e9:.1f} nA, DC {i * 1e9:.1f} nA"


def test_switching_level_against_dc(tmp_path, starved):
    # at the switching level the next pair carries TRIGGER times the load current
    d, p = starved
    i = _device_current(tmp_path, "nmos", d.groups["pair"], p.v_on - p.v_tail_low,
                        1.2 - p.v_tail_low, p.v_tail_low, 27.0)
    assert i == pytest.approx(model.TRIGGER * p.i_load, rel=0.03), \
        f"pair {i * 1e6:.3f} uA at {p.v_on:.3f} V, want {model.TRIGGER} x {p.i_load * 1e6:.3f} uA"


def test_swing_levels_against_transient(starved):
    # the ground truth's run of this point: the tap swings from its floor to near VDD
    from studies.model_truth import run as truth
    rows = truth.read_fixture(os.path.join(ROOT, "tests", "cases", "calibration", "truth.csv"))
    sim = next(r for r in rows if (r["design"], r["point"], r["vg"]) == ("c01", "tt_1.20V_27C", 0.75))
    _, p = starved
    assert p.v_low == pytest.approx(sim["vp_min_v"], abs=0.05)
    assert p.v_top == pytest.approx(sim["vp_max_v"], abs=0.08)
    assert p.v_low < 0.5 * p.v_top


def test_averaged_capacitance_against_ac(tmp_path, starved):
    # the node at the middle of the swing in an AC run of two dcells, against the model's
    # capacitance averaged over the swing
    d, p = starved
    mid = dataclasses.replace(p, vcm=(p.v_low + p.v_top) / 2)
    c = study.node_capacitance(tmp_path, d, mid) + 8e-15
    assert p.cl == pytest.approx(c, rel=0.15), f"model {p.cl * 1e15:.2f} fF, AC {c * 1e15:.2f} fF"


def test_boundary_picks_the_two_forms(vco):
    # between the fast end (RC) and the middle (current-starved) the forms give the same f; a
    # step of the load current either side picks each form, and f does not jump
    m = model.Model(vco)
    lo, hi = vco.vctrl_lo, 0.54
    assert m.predict(*TT, lo).form == "rc" and m.predict(*TT, hi).form == "current-starved"
    for _ in range(40):
        mid = (lo + hi) / 2
        if m.predict(*TT, mid).form == "rc":
            lo = mid
        else:
            hi = mid
    a, b = m.predict(*TT, lo - 1e-4), m.predict(*TT, hi + 1e-4)
    assert a.form == "rc" and b.form == "current-starved"
    assert a.i_load > b.i_load
    assert b.f == pytest.approx(a.f, rel=0.01)


def test_interpolator_calls_a_design_point():
    d = design.load(CONTROL_PATH)
    m = model.Model(d)
    m.design_point()
    tables.reset_slice_counts()
    model.Model(d).design_point()
    assert tables.SLICE_CALLS <= CALLS_A_DESIGN_POINT, tables.SLICE_CALLS


CALLS_A_DESIGN_POINT = 150
