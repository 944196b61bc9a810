"""The design point study's measure and tables (studies/design_point), and one ngspice point.

- measure_arrays on synthetic waveforms with known answers: f, the live criterion at each of
  its limits, both senses of v(op1) - v(on1), the supply current window and sign.
- read_wrdata / measure on the hand-written files in tests/cases/design_point: every garbled
  file raises.
- run_point with a missing, failing, silent, truncating or hanging ngspice: each raises.
- run.py's least and greatest picks (fmin, fmax), the strict-fall flag, the dead count in
  lo..hi and the 20 ps against 5 ps table, with unequal values in both orders.
- One ngspice run of the study's own deck (candidate G, tt 1.20 V 27 C, vctrl 0.12 V)
  with ngspice's `meas tran` added: f, supply current, v(op1) range and differential peak
  against the study's measure of the same run.
"""
from __future__ import annotations

import math
import os
import re
import stat
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUDY = os.path.join(ROOT, "studies", "design_point")
CASES = os.path.join(ROOT, "tests", "cases", "design_point")
sys.path.insert(0, STUDY)
import ring  # noqa: E402
import run  # noqa: E402

assert run.ring is ring


# --------------------------------------------------------------------------- synthetic waves

def wave(amp, n_end=6050, per=100, ph=30, dt=10e-12, vcm=0.9, cur=None, neg=None):
    """A differential sine, per samples a period, sampled every dt (10 ps: 1 GHz at per=100).

    Cycle k runs from sample ph + k * per to the next; amp(k) is its differential peak (V),
    neg(k) the negative peak when given (else amp(k)). Zero crossings and peaks fall on
    samples, so every answer is exact. cur(k, x) is the supply current (A, positive) at phase
    x in 0..1 of cycle k; i(vdd) = -cur. Returns t, v(op1), v(on1), i(vdd) as lists."""
    t, vp, vn, ivdd = [], [], [], []
    for i in range(n_end + 1):
        k, r = divmod(i - ph, per)
        s = math.sin(2 * math.pi * r / per)
        vd = (amp(k) if s >= 0 or neg is None else neg(k)) * s
        t.append(i * dt); vp.append(vcm + vd / 2); vn.append(vcm - vd / 2)
        ivdd.append(-(cur(k, r / per) if cur else 100e-6))
    return t, vp, vn, ivdd


def const(a):
    return lambda k: a


def last_n(n, big=0.5, small=0.05, k_last=59):
    """Cycles k_last - n + 1 .. k_last (and later) at big, earlier ones at small."""
    return lambda k: big if k > k_last - n else small


def test_sine_f_and_levels():
    r = ring.measure_arrays(*wave(const(0.3)))
    assert r["f_mhz"] == pytest.approx(1000.0, rel=1e-3)
    assert r["live"] and r["cycles"] == 20          # rising crossings 40.3 ns .. 60.3 ns
    assert r["vd_pk_v"] == pytest.approx(0.3, rel=1e-6)
    assert r["vp_min_v"] == pytest.approx(0.75, abs=1e-9)
    assert r["vp_max_v"] == pytest.approx(1.05, abs=1e-9)
    assert r["decay"] == pytest.approx(1.0, rel=1e-9)


def test_square_uneven_steps_f():
    """A near-square (clipped sine, edges ~8 ps) at 1.37 GHz on uneven steps of 3 ps to 17 ps."""
    f = 1.37e9
    t, x, k = [], 0.0, 0
    while x <= 70e-9:
        t.append(x)
        x += (3 + (k * 7919) % 15) * 1e-12
        k += 1
    vd = [0.4 * max(-1.0, min(1.0, 40 * math.sin(2 * math.pi * f * s + 0.7))) for s in t]
    vp = [0.9 + v / 2 for v in vd]
    vn = [0.9 - v / 2 for v in vd]
    r = ring.measure_arrays(t, vp, vn, [-1e-4] * len(t))
    assert r["f_mhz"] == pytest.approx(1370.0, rel=1e-3)
    assert r["live"] and r["vd_pk_v"] == pytest.approx(0.4, rel=1e-6)
    s = ring.measure_arrays(t, vn, vp, [-1e-4] * len(t))       # op1 and on1 swapped
    assert s["f_mhz"] == pytest.approx(1370.0, rel=1e-3) and s["live"]


def test_swap_op1_on1_same_f():
    t, vp, vn, i = wave(const(0.3))
    a = ring.measure_arrays(t, vp, vn, i)
    b = ring.measure_arrays(t, vn, vp, i)
    assert a["f_mhz"] == pytest.approx(1000.0, rel=1e-3)
    assert b["f_mhz"] == pytest.approx(1000.0, rel=1e-3)
    assert a["live"] and b["live"]


@pytest.mark.parametrize("ph", [75, 25], ids=["starts_high", "starts_low"])
def test_start_high_or_low(ph):
    t, vp, vn, i = wave(const(0.3), ph=ph)
    assert vp[0] - vn[0] == pytest.approx(0.3 if ph == 75 else -0.3, abs=1e-9)
    r = ring.measure_arrays(t, vp, vn, i)
    assert r["f_mhz"] == pytest.approx(1000.0, rel=1e-3) and r["live"]


@pytest.mark.parametrize("n,live", [(10, True), (9, False)])
def test_cycle_count_limit(n, live):
    r = ring.measure_arrays(*wave(last_n(n)))
    assert r["cycles"] == n
    assert r["live"] is live
    assert r["f_mhz"] == pytest.approx(1000.0, rel=1e-3)     # f is reported for 1..9 too


@pytest.mark.parametrize("a,live", [(0.1005, True), (0.0995, False)])
def test_amplitude_limit(a, live):
    r = ring.measure_arrays(*wave(const(a)))
    assert r["live"] is live
    assert r["cycles"] == (20 if live else 0)
    assert ("f_mhz" in r) is live


@pytest.mark.parametrize("pos,neg", [(0.5, 0.0995), (0.0995, 0.5)], ids=["low_side_short", "high_side_short"])
def test_one_sided_swing_is_not_a_cycle(pos, neg):
    """A cycle counts only when v(op1)-v(on1) reaches +0.1 V and -0.1 V: each side alone fails."""
    r = ring.measure_arrays(*wave(const(pos), neg=const(neg)))
    assert r["cycles"] == 0 and not r["live"]


def ramp(first, last, k0=45, k1=59, small=0.05):
    """Cycles k0..k1 (15 counted) at a linear ramp of peak first -> last; earlier ones small."""
    return lambda k: small if k < k0 else first + (last - first) * (min(k, k1) - k0) / (k1 - k0)


@pytest.mark.parametrize("ratio,live", [(0.801, True), (0.799, False)])
def test_decay_limit(ratio, live):
    r = ring.measure_arrays(*wave(ramp(0.5, 0.5 * ratio)))
    assert r["cycles"] == 15
    assert r["decay"] == pytest.approx(ratio, rel=1e-6)
    assert r["live"] is live


@pytest.mark.parametrize("first,last,live", [(0.4, 0.5, True), (0.5, 0.39, False)],
                         ids=["growing", "decaying"])
def test_decay_order(first, last, live):
    """first < last passes and first > last fails: a swapped first/last would flip both."""
    r = ring.measure_arrays(*wave(ramp(first, last)))
    assert r["decay"] == pytest.approx(last / first, rel=1e-6)
    assert r["vd_pk_v"] == pytest.approx(last, rel=1e-6)       # the last cycle, not the first
    assert r["live"] is live


def test_supply_current_window_and_sign():
    """300 uA plus a 2f ripple over the 15 counted cycles, 100 uA before: 300 uA, positive."""
    def cur(k, x):
        return 300e-6 + 100e-6 * math.sin(4 * math.pi * x) if k >= 45 else 100e-6
    r = ring.measure_arrays(*wave(ramp(0.5, 0.5), cur=cur))
    assert r["cycles"] == 15
    assert r["idd_ua"] == pytest.approx(300.0, rel=1e-3)


def test_dead_current_is_a_time_mean():
    """good_dead.dat: -100 uA to 45 ns, -300 uA from 50 ns, unequal steps. The time mean from 40 ns
    to 60 ns: (100 x 5 + 200 x 5 + 300 x 10) uA ns / 20 ns = 225 uA (a sample mean gives 200)."""
    r = ring.measure(os.path.join(CASES, "good_dead.dat"), 1.2)
    assert r["cycles"] == 0 and not r["live"] and "f_mhz" not in r
    assert r["idd_ua"] == pytest.approx(225.0, rel=1e-9)
    assert (r["vp_min_v"], r["vp_max_v"]) == (pytest.approx(0.60), pytest.approx(0.62))


def test_file_round_trip(tmp_path):
    """A synthetic wave written in the wrdata form reads back to the same result."""
    t, vp, vn, i = wave(const(0.3), n_end=6050)
    p = tmp_path / "w.dat"
    p.write_text("".join(f" {a:.8e}  {b:.8e}  {c:.8e} {d:.8e} \n" for a, b, c, d in zip(t, vp, vn, i)))
    r = ring.measure(str(p), 1.2, t_stop_ns=60.5)
    assert r["f_mhz"] == pytest.approx(1000.0, rel=1e-3) and r["live"]
    assert r["idd_ua"] == pytest.approx(100.0, rel=1e-6)


# --------------------------------------------------------------------------- garbled files

BAD = ["empty.dat", "three_columns.dat", "six_columns.dat", "truncated_row.dat",
       "ends_before_settle.dat", "nan_field.dat", "text_row.dat", "time_backwards.dat",
       "header_row.dat", "blank_row.dat"]


@pytest.mark.parametrize("name", BAD)
def test_garbled_file_raises(name):
    with pytest.raises(ring.MeasureError):
        ring.measure(os.path.join(CASES, name), 1.2)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        ring.measure(os.path.join(CASES, "no_such.dat"), 1.2)


@pytest.mark.parametrize("t_stop_ns,ok", [(60.0, True), (60.001, False), (140.0, False)])
def test_file_ending_before_stop_raises(t_stop_ns, ok):
    """good_dead.dat ends at 60 ns: a stop time just past it means a truncated run."""
    p = os.path.join(CASES, "good_dead.dat")
    if ok:
        assert ring.measure(p, 1.2, t_stop_ns=t_stop_ns)["t_end_ns"] == pytest.approx(60.0)
    else:
        with pytest.raises(ring.MeasureError, match="truncated"):
            ring.measure(p, 1.2, t_stop_ns=t_stop_ns)


def test_unequal_arrays_raise():
    t, vp, vn, i = wave(const(0.3))
    with pytest.raises(ring.MeasureError):
        ring.measure_arrays(t, vp, vn, i[:-1])


# --------------------------------------------------------------------------- run_point faults

G_TT = ("tt_1.20V_27C", 0.12)


def design_g():
    return run._from_design(run.CANDIDATE_G)


def test_design_mode_reads_candidate_g():
    c = design_g()
    assert (c["pair"], c["load"], c["diode"], c["tail"]) == (
        (4.0, 0.13, 2), (1.6, 0.5, 2), (0.3, 2.0, 2), (4.0, 0.5, 4))
    assert (c["itail_ua"], c["lo"], c["hi"]) == (60, 0.12, 0.96)


def test_control_path_design_is_refused(capsys, monkeypatch):
    from regora import design
    with pytest.raises(design.DesignError, match="designs/vco.yaml: ctrl: "):
        run._from_design("designs/vco.yaml")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(SystemExit) as e:
        run.main(["design", "--design", "designs/vco.yaml", "--job", "none"])
    assert "ctrl" in str(e.value.code) and capsys.readouterr().out == ""


# node load and vctrl values

@pytest.mark.parametrize("node_ff, want", [(None, "2.0f"), (11.0, "11.0f")])
def test_node_load_reaches_the_deck(node_ff, want, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = ring.deck(run._from_design(run.CANDIDATE_G, node_ff), *G_TT, 140.0, 20, "x.dat")
    caps = re.findall(r"^C(?:op|on)\d \S+ VSS (\S+)$", text, re.M)
    assert caps == [want] * 10


@pytest.mark.parametrize("count, want", [
    (10, [0.12, 0.2133, 0.3067, 0.4, 0.4933, 0.5867, 0.68, 0.7733, 0.8667, 0.96]),
    (9, [0.12, 0.225, 0.33, 0.435, 0.54, 0.645, 0.75, 0.855, 0.96]),
    (2, [0.12, 0.96]),
])
def test_design_values(count, want):
    assert run.design_values(design_g(), count) == want


def test_one_design_value_raises():
    with pytest.raises(ValueError, match="at least 2"):
        run.design_values(design_g(), 1)


@pytest.mark.parametrize("args, said", [
    (["design", "--node-ff", "0"], "--node-ff 0"),
    (["design", "--node-ff", "-1"], "--node-ff -1"),
    (["candidates", "--node-ff", "11"], "--node-ff 11"),
    (["design", "--values", "1"], "--values 1"),
    (["spot", "--values", "9"], "--values 9"),
])
def test_bad_options_stop_before_a_run(args, said, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(SystemExit) as e:
        run.main(args + ["--job", "none"])
    assert said in str(e.value.code) and capsys.readouterr().out == ""


def test_garbled_node_load_is_refused(capsys):
    with pytest.raises(SystemExit) as e:
        run.main(["design", "--node-ff", "11fF"])
    assert e.value.code == 2 and "--node-ff" in capsys.readouterr().err


def fake_ngspice(tmp_path, body):
    d = tmp_path / "bin"
    d.mkdir()
    f = d / "ngspice"
    f.write_text("#!/bin/sh\n" + body + "\n")
    f.chmod(f.stat().st_mode | stat.S_IXUSR)
    return str(d)


def test_run_point_without_ngspice_raises(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(FileNotFoundError):
        ring.run_point(design_g(), *G_TT, str(tmp_path / "run"))


def test_run_point_ngspice_error_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'Error: fatal' ; exit 1") + os.pathsep + os.environ["PATH"])
    with pytest.raises(RuntimeError, match="exit 1"):
        ring.run_point(design_g(), *G_TT, str(tmp_path / "run"))


def test_run_point_wrong_kit_raises(tmp_path, monkeypatch):
    """The real ngspice with PDK_ROOT at a kit that is not there (nokit): exit 1, raises."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="exit 1"):
        ring.run_point(design_g(), *G_TT, str(tmp_path / "run"))


def test_run_point_no_data_and_stale_file_raises(tmp_path, monkeypatch):
    """ngspice exits 0 and writes nothing; a valid data file of an earlier run is not read."""
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 0") + os.pathsep + os.environ["PATH"])
    rd = tmp_path / "run"
    rd.mkdir()
    t, vp, vn, i = wave(const(0.3), n_end=14000)          # 0 to 140 ns: would be live
    stale = rd / "design_tt_1.20V_27C_v0.120_s20.dat"
    stale.write_text("".join(f" {a:.8e}  {b:.8e}  {c:.8e} {d:.8e} \n" for a, b, c, d in zip(t, vp, vn, i)))
    assert ring.measure(str(stale), 1.2, 140.0)["live"]
    with pytest.raises(FileNotFoundError):
        ring.run_point(design_g(), *G_TT, str(rd))


def test_run_point_truncated_data_raises(tmp_path, monkeypatch):
    """ngspice exits 0 with data to 60 ns of a 140 ns transient."""
    body = f'cp "{os.path.join(CASES, "good_dead.dat")}" "${{2%.sp}}.dat"; exit 0'
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body) + os.pathsep + os.environ["PATH"])
    with pytest.raises(ring.MeasureError, match="truncated"):
        ring.run_point(design_g(), *G_TT, str(tmp_path / "run"))


def test_run_point_timeout_raises(tmp_path, monkeypatch):
    import subprocess
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exec sleep 30") + os.pathsep + os.environ["PATH"])
    monkeypatch.setattr(ring, "TIMEOUT_S", 1)
    with pytest.raises(subprocess.TimeoutExpired):
        ring.run_point(design_g(), *G_TT, str(tmp_path / "run"))


# --------------------------------------------------------------------------- run.py picks

def res_at(point, pairs, live=True, cycles=100):
    return [dict(point=point, vctrl=v, f_mhz=f, live=live, cycles=cycles) for v, f in pairs]


def all_points(extra):
    """Every point live at two vctrl (500 MHz, 400 MHz) except the ones extra sets."""
    out = []
    for p in ring.POINTS:
        out += extra.get(p, res_at(p, [(0.1, 500.0), (0.2, 400.0)]))
    return out


@pytest.mark.parametrize("order", ["as_is", "reversed"])
def test_fmin_fmax_both_orders(order):
    p = "ss_1.08V_125C"
    rows = res_at(p, [(0.1, 900.0), (0.2, 500.0), (0.3, 100.0)])
    if order == "reversed":
        rows = rows[::-1]
    fl = run.point_summary(all_points({p: rows}))
    assert fl[p] == (100.0, 900.0, 0, True)


def test_f_rising_with_vctrl_is_not_falls():
    p = "tt_1.20V_27C"
    fl = run.point_summary(all_points({p: res_at(p, [(0.1, 100.0), (0.2, 500.0), (0.3, 900.0)])}))
    assert fl[p] == (100.0, 900.0, 0, False)


def test_dead_points_are_not_fmin_fmax_nor_falls():
    """A dead run below the least and one above the greatest live f: neither is picked, and a
    dead run inside a falling row makes the row not fall strictly."""
    p = "ff_1.32V_-40C"
    rows = (res_at(p, [(0.1, 2000.0)], live=False, cycles=9) + res_at(p, [(0.2, 900.0), (0.3, 500.0)])
            + res_at(p, [(0.4, 50.0)], live=False, cycles=9))
    fl = run.point_summary(all_points({p: rows}))
    assert fl[p] == (500.0, 900.0, 2, False)


def test_equal_steps_do_not_fall_strictly():
    p = "ss_1.08V_-40C"
    fl = run.point_summary(all_points({p: res_at(p, [(0.1, 43.0), (0.2, 43.0)])}))
    assert fl[p][3] is False


def test_all_dead_point_row():
    p = "ff_1.32V_125C"
    rows = [dict(point=p, vctrl=0.1, live=False, cycles=0), dict(point=p, vctrl=0.2, live=False, cycles=3, f_mhz=80.0)]
    fl = run.point_summary(all_points({p: rows}))
    assert fl[p] == (None, None, 2, False)
    assert f"| {p} | - | - | 2 | no |" in run.summary_table(fl)


def test_point_without_runs_raises():
    res = [r for r in all_points({}) if r["point"] != "ss_1.08V_-40C"]
    with pytest.raises(ValueError, match="no run"):
        run.point_summary(res)


def test_dead_in_range_edges():
    """Dead runs at lo and hi count; dead runs one sweep step outside do not."""
    c = dict(lo=0.24, hi=0.72)
    at = {(p, v): {"live": True} for p in ring.POINTS for v in run.SWEEP}
    for v in (0.12, 0.24, 0.72, 0.84):
        at[("tt_1.20V_27C", v)] = {"live": False}
    assert run.in_range(c, run.SWEEP) == [0.24, 0.36, 0.48, 0.6, 0.72]
    assert run.dead_in_range(at, c, run.SWEEP) == 2
    del at[("ss_1.08V_-40C", 0.36)]
    with pytest.raises(KeyError):
        run.dead_in_range(at, c, run.SWEEP)


def spot_runs():
    return [dict(step_ps=20, f_mhz=1809.8, idd_ua=321.3, cycles=180, live=True),
            dict(step_ps=5, f_mhz=1817.4, idd_ua=321.3, cycles=181, live=True)]


@pytest.mark.parametrize("order", ["20_then_5", "5_then_20"])
def test_spot_difference_sense(order):
    """f(20 ps) / f(5 ps) - 1 = 1809.8 / 1817.4 - 1 = -0.418 %, whatever the list order."""
    res = spot_runs()
    if order == "5_then_20":
        res = res[::-1]
    text = "\n".join(run.spot_table(res, "ff_1.32V_-40C", 0.12))
    assert "f difference: -0.42 % (20 ps against 5 ps)" in text
    assert text.index("| 20 ps | 1809.8 |") < text.index("| 5 ps | 1817.4 |")


@pytest.mark.parametrize("bad", ["dead_5", "no_20"])
def test_spot_dead_or_missing_raises(bad):
    res = spot_runs()
    if bad == "dead_5":
        res[1]["live"] = False
    else:
        res = res[1:]
    with pytest.raises(ValueError):
        run.spot_table(res, "ff_1.32V_-40C", 0.12)


# --------------------------------------------------------------------------- second simulation

N_PER = 100
MEAS = f"""let vd = v(op1) - v(on1)
meas tran tper trig vd val=0 rise=1 td={ring.T_SETTLE_NS:g}n targ vd val=0 rise={N_PER + 1} td={ring.T_SETTLE_NS:g}n
meas tran ta when vd=0 rise=1 td={ring.T_SETTLE_NS:g}n
meas tran tb when vd=0 rise={N_PER + 1} td={ring.T_SETTLE_NS:g}n
meas tran iavg avg i(vdd) from=$&ta to=$&tb
meas tran vpmin min v(op1) from=$&ta to=$&tb
meas tran vpmax max v(op1) from=$&ta to=$&tb
meas tran vdmin min vd from=$&ta to=$&tb
meas tran vdmax max vd from=$&ta to=$&tb
"""


def test_against_ngspice_meas(tmp_path, monkeypatch):
    """Candidate G at tt 1.20 V 27 C, vctrl 0.12 V, 140 ns, 20 ps: one ngspice run of the
    study's deck with ngspice's own meas added after tran. f: 100 periods from the first rising
    crossing of v(op1)-v(on1) after 40 ns (TRIG/TARG), within 1 %; supply current: avg i(vdd)
    over the same 100 periods, within 2 %; v(op1) low and high within 5 mV; differential peak
    (max - min of v(op1)-v(on1)) / 2 within 2 %."""
    orig = ring.deck

    def deck_with_meas(*a, **k):
        text = orig(*a, **k)
        line = re.search(r"^tran .*\n", text, re.M)
        assert line, "no tran line in the study's deck"
        return text[:line.end()] + MEAS + text[line.end():]

    monkeypatch.setattr(ring, "deck", deck_with_meas)
    rd = tmp_path / "run"
    r = ring.run_point(design_g(), *G_TT, str(rd), 20)
    assert r["t_end_ns"] == pytest.approx(ring.T_FIRST_NS)        # one run, no rerun
    log = (rd / "design_tt_1.20V_27C_v0.120_s20.out").read_text()
    m = {}
    for name, val in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M):
        m.setdefault(name, float(val))
    need = ("tper", "iavg", "vpmin", "vpmax", "vdmin", "vdmax")
    assert all(n in m for n in need), f"meas missing from the ngspice log: {[n for n in need if n not in m]}"
    assert r["live"] and r["cycles"] >= N_PER
    f_meas = N_PER / m["tper"] / 1e6
    assert r["f_mhz"] == pytest.approx(f_meas, rel=0.01)
    assert r["idd_ua"] == pytest.approx(-m["iavg"] * 1e6, rel=0.02)
    assert r["vp_min_v"] == pytest.approx(m["vpmin"], abs=5e-3)
    assert r["vp_max_v"] == pytest.approx(m["vpmax"], abs=5e-3)
    assert r["vd_pk_v"] == pytest.approx((m["vdmax"] - m["vdmin"]) / 2, rel=0.02)
    print(f"study f {r['f_mhz']:.3f} MHz, meas {f_meas:.3f} MHz; study idd {r['idd_ua']:.2f} uA, "
          f"meas {-m['iavg'] * 1e6:.2f} uA; v(op1) {r['vp_min_v']:.4f}..{r['vp_max_v']:.4f} V, "
          f"meas {m['vpmin']:.4f}..{m['vpmax']:.4f} V; peak {r['vd_pk_v']:.4f} V, "
          f"meas {(m['vdmax'] - m['vdmin']) / 2:.4f} V")
