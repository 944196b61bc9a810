"""The control-path study's benches and measurements: synthetic waveforms with known answers,
faulty netlists and data, and two short ngspice runs against a second method."""
from __future__ import annotations

import cmath
import dataclasses
import math
import os
import shutil
import sys

import numpy as np
import pytest
import yaml

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
import importlib.util  # noqa: E402

from regora import design, measure  # noqa: E402


def _study(name):
    """A module of studies/control_path under its own name: other studies have a run.py too."""
    folder = os.path.join(ROOT, "studies", "control_path")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    spec = importlib.util.spec_from_file_location(f"control_path_{name}", os.path.join(folder, f"{name}.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


run = _study("run")
bench = run.bench

CASES = os.path.join(ROOT, "tests", "cases", "control_path")
VCO = os.path.join(ROOT, "designs", "vco.yaml")
needs_kit = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                               reason="needs ngspice and PDK_ROOT")


def wave(f_hz=100e6, amp=1.0, t_stop=400e-9, dt=20e-12, phase=0.0, envelope=None, vcm=0.6):
    t = np.arange(0, t_stop, dt)
    a = amp * (envelope(t) if envelope else np.ones_like(t))
    vd = a * np.sin(2 * np.pi * f_hz * t + phase)
    return t, vcm + vd / 2, vcm - vd / 2


# oscillation

def test_f_of_a_steady_sine():
    t, vp, vn = wave()
    r = bench.oscillation(t, vp, vn, np.full_like(t, 1e-4), 1.2)
    assert r["live"] and r["f_mhz"] == pytest.approx(100.0, rel=1e-4)
    assert r["idd_ua"] == pytest.approx(100.0, rel=1e-9)
    assert r["vd_pp_v"] == pytest.approx(2.0, rel=1e-3)


def test_f_in_both_edge_orders():
    t, vp, vn = wave(f_hz=137e6, phase=0.3)
    a = bench.oscillation(t, vp, vn, np.zeros_like(t), 1.2)
    b = bench.oscillation(t, vn, vp, np.zeros_like(t), 1.2)
    assert a["f_mhz"] == pytest.approx(137.0, rel=1e-4)
    assert b["f_mhz"] == pytest.approx(137.0, rel=1e-4)


def test_supply_current_over_whole_periods():
    t, vp, vn = wave(f_hz=90e6)
    idd = 200e-6 + 80e-6 * np.sin(2 * np.pi * 180e6 * t)
    r = bench.oscillation(t, vp, vn, idd, 1.2)
    assert r["idd_ua"] == pytest.approx(200.0, rel=2e-3)


def test_decaying_oscillation_is_dead():
    t, vp, vn = wave(envelope=lambda t: np.exp(-np.clip(t - 20e-9, 0, None) / 60e-9))
    r = bench.oscillation(t, vp, vn, np.zeros_like(t), 1.2)
    assert not r["live"]


def test_common_mode_oscillation_is_dead():
    t = np.arange(0, 400e-9, 20e-12)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 120e6 * t)
    r = bench.oscillation(t, v, v.copy(), np.zeros_like(t), 1.2)
    assert not r["live"] and r["counted"] == 0


def test_too_few_cycles_is_dead():
    t, vp, vn = wave(f_hz=20e6)          # 7 cycles after en
    r = bench.oscillation(t, vp, vn, np.zeros_like(t), 1.2)
    assert not r["live"] and "f_mhz" not in r


def test_start_time_of_a_growing_oscillation():
    # amplitude ramps from 0 at en (20 ns) to full at 120 ns: 0.9 of it at 110 ns
    env = lambda t: np.clip((t - 20e-9) / 100e-9, 0, 1)
    t, vp, vn = wave(f_hz=100e6, envelope=env)
    r = bench.oscillation(t, vp, vn, np.zeros_like(t), 1.2)
    # the first counted rising crossing whose cycle reaches 0.9 of the settled swing
    assert 89.0 <= r["t_start_ns"] <= 91.0


def test_unequal_or_early_data_fails():
    t, vp, vn = wave()
    with pytest.raises(measure.MeasureError, match="unequal"):
        bench.oscillation(t, vp[:-1], vn, np.zeros_like(t), 1.2)
    with pytest.raises(measure.MeasureError, match="before 20 ns"):
        bench.oscillation(t[:500], vp[:500], vn[:500], np.zeros(500), 1.2)


def test_mode_threshold_both_sides():
    assert bench.mode({"vp_min_v": 0.0, "vp_max_v": 0.6}, 1.2) == "starved"
    assert bench.mode({"vp_min_v": 0.0, "vp_max_v": 0.599}, 1.2) == "small"
    assert bench.mode({}, 1.2) is None


# data files

def test_reader_refuses_bad_files(tmp_path):
    with pytest.raises(measure.MeasureError, match="no data file"):
        bench.read_data(str(tmp_path / "none.dat"), 5)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        bench.read_data(str(empty), 5)
    with pytest.raises(measure.MeasureError, match="not a table"):
        bench.read_data(os.path.join(CASES, "garbled.dat"), 5)
    with pytest.raises(measure.MeasureError):
        bench.read_data(os.path.join(CASES, "short_row.dat"), 5)
    with pytest.raises(measure.MeasureError, match="columns"):
        bench.read_data(os.path.join(CASES, "truncated.dat"), 4)
    with pytest.raises(measure.MeasureError, match="ends at 2.000 ns"):
        bench.read_data(os.path.join(CASES, "truncated.dat"), 5, t_stop_ns=400)
    back = tmp_path / "back.dat"
    back.write_text("0 1 2 3 4 5\n2e-9 1 2 3 4 5\n1e-9 1 2 3 4 5\n")
    with pytest.raises(measure.MeasureError, match="does not rise"):
        bench.read_data(str(back), 5)
    nan = tmp_path / "nan.dat"
    nan.write_text("0 1 2 3 4 5\n1e-9 1 nan 3 4 5\n")
    with pytest.raises(measure.MeasureError, match="finite"):
        bench.read_data(str(nan), 5)


# netlists and decks

def test_deck_has_no_initial_condition_and_loads_every_ring_node():
    d = design.load(VCO)
    text = bench.tran_deck(d, "tt", 1.2, 27, 0.3, 400, "x.dat")
    low = text.lower()
    assert ".ic" not in low and ".nodeset" not in low and " uic" not in low
    _inst, nodes = bench.ring_body()
    assert len(nodes) == 10
    for n in ("n1p", "n1n", "n4p", "n4n", "outp", "outn"):
        assert f" {n} VSS 11f" in text
    assert "XR5 n4p n4n outp outn vg vbt5 VDD VSS dcell" in text
    assert "XR1 outn outp n1p n1n vg vbt VDD VSS dcell" in text
    assert "XC vctrl vg vbn en vbt vbt5 outp VDD VSS ctrl" in text


def test_bad_netlists_are_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="ring ports"):
        bench.ring_body(os.path.join(CASES, "ring_ports.spice"))
    with pytest.raises(bench.BenchError, match="4 instances"):
        bench.ring_body(os.path.join(CASES, "ring_four.spice"))
    with pytest.raises(bench.BenchError, match="XMS found 0 times"):
        bench.ctrl_text(os.path.join(CASES, "ctrl_no_servo.spice"), break_at="servo")
    with pytest.raises(bench.BenchError, match="no such netlist"):
        bench.ring_body(str(tmp_path / "ring.spice"))
    with pytest.raises(bench.BenchError, match="no .subckt ring"):
        bench.ring_body(os.path.join(CASES, "ctrl_no_servo.spice"))
    with pytest.raises(bench.BenchError, match="break"):
        bench.ctrl_text(break_at="tail")


def test_break_moves_one_gate():
    plain = bench.ctrl_text().splitlines()
    broken = bench.ctrl_text(break_at="servo").splitlines()
    diff = [(a, b) for a, b in zip(plain, broken) if a != b]
    assert len(diff) == 2
    assert diff[0][1].endswith(" og gs")
    assert diff[1][0].startswith("XMS xd og vr") and diff[1][1].startswith("XMS xd gs vr")


def test_release_at_once_moves_only_the_delayed_inverter():
    plain = bench.ctrl_text().splitlines()
    once = bench.ctrl_at_once(bench.ctrl_text()).splitlines()
    diff = [(a.split()[0], b.split()[2]) for a, b in zip(plain, once) if a != b]
    assert sorted(diff) == [("XMI3", "en"), ("XMI4", "en"), ("XMK", "enb")]


def test_netlists_at_the_sizes_of_the_design():
    run.check_netlists(design.load(VCO))


@pytest.mark.parametrize("change,names", [
    (lambda d: dict(ctrl=dict(d.ctrl, res=design.Passive(w=d.ctrl["res"].w, l=d.ctrl["res"].l + 1))),
     "ctrl's R1 not"),
    (lambda d: dict(groups=dict(d.groups, load=dataclasses.replace(d.groups["load"], nf=d.groups["load"].nf + 2))),
     "dcell's MP1, MP2 not"),
])
def test_netlists_of_another_design_fail(change, names):
    d = design.load(VCO)
    with pytest.raises(bench.BenchError, match=names):
        run.check_netlists(dataclasses.replace(d, **change(d)))


def test_netlist_with_a_device_more_fails(tmp_path):
    lines = bench.ctrl_text().splitlines()
    path = tmp_path / "ctrl.spice"
    path.write_text("\n".join(lines[:-1] + ["XMZ a b VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1",
                                            lines[-1]]) + "\n")
    with pytest.raises(bench.BenchError, match="ctrl's MZ not"):
        run.check_netlists(design.load(VCO), ctrl_path=str(path))


def test_study_stops_on_a_design_its_netlists_do_not_carry(tmp_path):
    raw = yaml.safe_load(open(VCO))
    raw["ctrl"]["res"]["l"] += 1
    other = tmp_path / "other.yaml"
    other.write_text(yaml.safe_dump(raw))
    with pytest.raises(SystemExit, match="R1 not at the sizes of"):
        run.main(["tune", "--design", str(other), "--job", "none"])
    assert not os.path.isdir(os.path.join(ROOT, "build", "runs", "control_path", "tune", "none"))


# loop gain

def test_two_injections_give_the_loop_gain_of_a_loaded_source():
    # driving side: open-circuit voltage -A v(y) behind Zs; driven side: Zl.
    for a, zs, zl in [(300 * cmath.exp(-0.4j), 2e5 + 1e5j, 1 / (2j * math.pi * 1e7 * 20e-15)),
                      (40.0, 1e3, 1e6), (2.0 - 1j, 5e4, 3e3 - 8e3j)]:
        i = 1 / (zl * (1 + a) + zs)           # voltage run: v(y) - v(x) = 1
        vy = i * zl
        vx = vy - 1
        v = 1 / (1 / zl + (1 + a) / zs)       # current run: 1 A into y
        iv = v * (1 + a) / zs
        t = bench.loop_gain((np.array([vx]), np.array([vy])), np.array([iv]))[0]
        assert t == pytest.approx(a * zl / (zs + zl), rel=1e-9)
        wrong = bench.loop_gain((np.array([vy]), np.array([vx])), np.array([iv]))[0]
        assert abs(wrong - a * zl / (zs + zl)) > 1e-3 * abs(a)


def two_pole(f, a0=1000.0, p1=1e4, p2=1e7):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_margins_of_a_two_pole_loop():
    f = np.logspace(3, 10, 2000)
    gdc, fu, pm = bench.margins(f, two_pole(f))
    # hand: |T| = 1 found on a fine grid; the phase there is the sum of the two poles' arctangents
    w = np.logspace(6, 8, 200001)
    k = np.argmin(np.abs(np.abs(two_pole(w)) - 1))
    pm_hand = 180 - math.degrees(math.atan(w[k] / 1e4) + math.atan(w[k] / 1e7))
    assert gdc == pytest.approx(20 * math.log10(abs(two_pole(1e3))), abs=1e-9)
    assert fu == pytest.approx(w[k], rel=2e-3)
    assert pm == pytest.approx(pm_hand, abs=0.2)


def test_margins_refuse_positive_feedback_and_no_crossing():
    f = np.logspace(3, 10, 500)
    with pytest.raises(bench.BenchError, match="positive"):
        bench.margins(f, -two_pole(f))
    with pytest.raises(bench.BenchError, match="no unity"):
        bench.margins(f, two_pole(f, a0=0.5))
    with pytest.raises(bench.BenchError, match="does not fall"):
        bench.margins(f, two_pole(f, p1=1e12, p2=1e13))


# the study's own sums

def rows(fs, vdd=1.2):
    return [dict(vctrl=0.1 + 0.05 * k, live=f is not None, f_mhz=f, idd_ua=100.0 + k, point="tt_1.20V_27C")
            for k, f in enumerate(fs)]


def test_summary_picks_least_and_greatest_in_either_order():
    up = rows([100.0, 150.0, 300.0])
    s = run.summarize(list(reversed(up)), 1.2)
    assert (s["fmin"], s["fmax"], s["idd_fmax"], s["vctrl_fmax"]) == (100.0, 300.0, 102.0, 0.2)
    down = rows([300.0, 150.0, 100.0])
    s = run.summarize(down, 1.2)
    assert (s["fmin"], s["fmax"], s["idd_fmax"]) == (100.0, 300.0, 100.0)
    assert not s["rising"] and s["least_step"] == pytest.approx(-0.5)


def test_summary_counts_dead_points_and_the_least_step():
    s = run.summarize(rows([100.0, None, 300.0]), 1.2)
    assert s["dead"] == 1 and "least_step" not in s
    s = run.summarize(rows([100.0, 103.0, 200.0]), 1.2)
    assert s["rising"] and s["least_step"] == pytest.approx(0.03)


def test_settle_of_first_and_second_order_steps():
    t = np.linspace(0, 400e-9, 40001)
    t0, tau = 100e-9, 10e-9
    y = np.where(t < t0, 0.0, 1 - np.exp(-(t - t0) / tau))
    over, rings, ts = run.settle(t, y, t0, 0.0, 1.0)
    assert over == 0 and rings == 0 and ts == pytest.approx(tau * math.log(100), rel=1e-3)
    z, wn = 0.3, 2 * math.pi * 50e6
    wd = wn * math.sqrt(1 - z * z)
    s = np.clip(t - t0, 0, None)
    y2 = np.where(t < t0, 0.0, 1 - np.exp(-z * wn * s) * (np.cos(wd * s) + z / math.sqrt(1 - z * z) * np.sin(wd * s)))
    over, rings, _ts = run.settle(t, y2, t0, 0.0, 1.0)
    assert over == pytest.approx(math.exp(-z * math.pi / math.sqrt(1 - z * z)), rel=1e-3)
    assert rings >= 2
    with pytest.raises(bench.BenchError, match="not within"):
        run.settle(t, np.where(t < t0, 0.0, 1 - np.exp(-(t - t0) / 200e-9)), t0, 0.0, 1.0)
    with pytest.raises(bench.BenchError, match="zero"):
        run.settle(t, y, t0, 1.0, 1.0)


def test_vr_error_picks_the_largest_in_either_order():
    v = np.array([0.1, 0.2, 0.3])
    assert run.vr_error(v, np.array([0.1, 0.2015, 0.297])) == pytest.approx((-0.01, 0.3))
    assert run.vr_error(v[::-1], np.array([0.297, 0.2015, 0.1])) == pytest.approx((-0.01, 0.3))
    with pytest.raises(bench.BenchError):
        run.vr_error(np.array([0.0, 0.1]), np.array([0.0, 0.1]))


def test_log_interp_and_pushing_by_hand():
    # ln f halfway between ln 200 and ln 800 is ln 400
    assert run.log_interp(0.2, 200.0, 0.4, 800.0, 400.0) == pytest.approx(0.3)
    with pytest.raises(bench.BenchError):
        run.log_interp(0.2, 200.0, 0.4, 200.0, 400.0)
    # 396 and 404 MHz at -2 % and +2 %: 2 % of f over 4 % of VDD
    assert run.pushing(396.0, 400.0, 404.0) == pytest.approx(0.5)
    assert run.pushing(404.0, 400.0, 396.0) == pytest.approx(0.5)


def test_measures_need_every_name():
    assert bench.measures("a = 1.5e-9\nb= -2\n", ["a", "b"]) == {"a": 1.5e-9, "b": -2.0}
    with pytest.raises(bench.BenchError, match="no b"):
        bench.measures("a = 1\nb = failed\n", ["a", "b"])


# against a second method in ngspice

@needs_kit
def test_loop_gain_is_the_same_at_two_breaks(tmp_path):
    d = design.load(VCO)
    res = {}
    for at in ("servo", "input"):
        runs = {}
        for inj in "vi":
            folder = str(tmp_path / f"{at}_{inj}")
            bench.run_deck(folder, "loop", bench.loop_deck(d, "tt", 1.2, 27, d.vctrl_lo, at=at, injection=inj))
            runs[inj] = bench.read_complex(os.path.join(folder, "loop.dat"), 3)
        f = runs["v"][0]
        t = bench.loop_gain((runs["v"][1][0], runs["v"][1][1]), runs["i"][1][2])
        res[at] = bench.margins(f, t)
    assert res["servo"][2] == pytest.approx(res["input"][2], abs=0.5)
    assert res["servo"][1] == pytest.approx(res["input"][1], rel=0.01)
    assert res["servo"][2] >= 45


@needs_kit
def test_f_and_current_against_ngspice_meas(tmp_path):
    d = design.load(VCO)
    text = bench.tran_deck(d, "tt", 1.2, 27, 0.3, 400, "x.dat")
    text = text.replace("wrdata x.dat", "\n".join([
        "meas tran t1 when v(outp)=v(outn) rise=60", "meas tran t2 when v(outp)=v(outn) rise=70",
        "meas tran iavg avg i(vdd) from=t1 to=t2", "wrdata x.dat"]))
    log = bench.run_deck(str(tmp_path), "x", text)
    m = bench.measures(log, ["t1", "t2", "iavg"])
    a = bench.read_data(str(tmp_path / "x.dat"), 5, 400)
    r = bench.oscillation(a[:, 0], a[:, 1], a[:, 2], -a[:, 3], 1.2)
    assert r["live"]
    assert r["f_mhz"] == pytest.approx(10 / (m["t2"] - m["t1"]) / 1e6, rel=0.005)
    assert r["idd_ua"] == pytest.approx(-m["iavg"] * 1e6, rel=0.01)


@needs_kit
def test_mismatch_samples_repeat_under_a_seed(tmp_path):
    d = design.load(VCO)
    body = bench.ctrl_bench(d, "tt", 1.2, 27, "typ", bench.ctrl_text(),
                            ["VC vctrl 0 0.1", "XC vctrl vg vbn en vbt vbt5 kick VDD VSS ctrl"])
    body = body.replace(bench.models("tt"), bench.models("tt", mismatch=True))
    text = f"* seed check\n{body}\n.control\nop\nprint v(xc.vr)\nquit\n.endc\n.end\n"

    def vr(seed, tag):
        out = bench.run_deck(str(tmp_path / tag), "s", text, seed=seed)
        return bench.measures(out.replace("v(xc.vr)", "vr"), ["vr"])["vr"]

    a, b, c = vr(1001, "a"), vr(1001, "b"), vr(1002, "c")
    assert a == b and a != c
