"""regora.measure on synthetic waveforms, bad data files and one ngspice run against its meas."""
from __future__ import annotations

import importlib.util
import math
import os
import re
import subprocess

import numpy as np
import pytest

from regora import design, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "measure")


def wave(amp=0.4, f=100e6, t_stop=400e-9, dt=20e-12, t0=5.31e-9, vcm=0.6, idd=None, neg=None):
    """Taps vp, vn of a differential sine rising through 0 at t0 + k / f. amp(k, t) is the peak
    of cycle k (a number for all of them), neg the negative peak when it differs."""
    t = np.arange(0.0, t_stop + dt / 2, dt)
    k = np.floor((t - t0) * f)
    s = np.sin(2 * np.pi * f * (t - t0))
    up = amp(k, t) if callable(amp) else np.full_like(t, amp)
    down = up if neg is None else (neg(k, t) if callable(neg) else np.full_like(t, neg))
    vd = np.where(s >= 0, up, down) * s
    current = idd(t) if idd else np.full_like(t, 100e-6)
    return t, vcm + vd / 2, vcm - vd / 2, current


# frequency, current and swing

@pytest.mark.parametrize("order", ["vp_vn", "vn_vp"])
def test_f_current_and_swing_in_both_edge_orders(order):
    # 300 uA with a fundamental and a third harmonic, and 900 uA before 100 ns
    def idd(t):
        x = 2 * np.pi * 137e6 * t
        return np.where(t < 100e-9, 900e-6, 300e-6 + 200e-6 * np.sin(x + 0.4) + 50e-6 * np.sin(3 * x))

    t, vp, vn, i = wave(f=137e6, idd=idd)
    if order == "vn_vp":
        vp, vn = vn, vp
    r = measure.oscillation(t, vp, vn, i)
    assert r["live"] and r["counted"] >= measure.N_COUNT
    assert r["f_mhz"] == pytest.approx(137.0, rel=1e-6)
    assert r["period_ns"] == pytest.approx(1e3 / 137.0, rel=1e-6)
    assert r["idd_ua"] == pytest.approx(300.0, rel=1e-4)
    assert r["vp_min_v"] == pytest.approx(0.4, abs=1e-4)
    assert r["vp_max_v"] == pytest.approx(0.8, abs=1e-4)
    assert r["swing_v"] == pytest.approx(0.4, abs=2e-4)
    assert r["vd_pp_v"] == pytest.approx(0.8, abs=2e-4)


def test_current_over_part_of_a_period_would_miss():
    """The same current over 10.5 periods is 1.5 % off: the check above can tell."""
    t = np.arange(0.0, 400e-9, 20e-12)
    i = 300e-6 + 200e-6 * np.sin(2 * np.pi * 137e6 * t + 0.4)
    t1 = 300e-9
    whole = measure.time_mean(t, i, t1 - 10 / 137e6, t1)
    part = measure.time_mean(t, i, t1 - 10.5 / 137e6, t1)
    assert whole == pytest.approx(300e-6, rel=1e-4)
    assert abs(part / 300e-6 - 1) > 0.005


# live and dead

def test_decaying_waveform_is_dead():
    t, vp, vn, i = wave(amp=lambda k, t: np.exp(-t / 100e-9), t_stop=200e-9)
    r = measure.oscillation(t, vp, vn, i)
    assert r["counted"] >= measure.N_COUNT and not r["live"]
    assert r["decay"] == pytest.approx(math.exp(-9 / 100e6 / 100e-9), rel=1e-6)


@pytest.mark.parametrize("ratio,live", [(0.801, True), (0.799, False), (1.25, True)],
                         ids=["above", "below", "growing"])
def test_decay_limit(ratio, live):
    """The last cycle's peak-to-peak against the first of the last 10, 9 periods earlier."""
    tau = 9 / 100e6 / math.log(1 / ratio)
    t, vp, vn, i = wave(amp=lambda k, t: 0.5 * np.exp(-(t - 300e-9) / tau), t_stop=400e-9)
    r = measure.oscillation(t, vp, vn, i)
    assert r["decay"] == pytest.approx(ratio, rel=1e-6)
    assert r["live"] is live
    assert measure.DECAY_MIN == 0.8


@pytest.mark.parametrize("n,live", [(10, True), (9, False)])
def test_cycle_count_limit(n, live):
    """n large cycles at the end, small ones before: 10 make a live point, 9 do not."""
    last = 35
    t, vp, vn, i = wave(amp=lambda k, t: np.where(k > last - 1 - n, 0.5, 0.05),
                        t_stop=5.31e-9 + (last + 0.5) / 100e6)
    r = measure.oscillation(t, vp, vn, i)
    assert r["counted"] == n and r["live"] is live
    assert ("f_mhz" in r) is live
    # the run's first crossing is where the peak steps, so it moves by a share of a sample
    assert r["period_ns"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("peak,live", [(0.1005, True), (0.0995, False)])
def test_differential_peak_limit(peak, live):
    r = measure.oscillation(*wave(amp=peak))
    assert r["live"] is live
    assert r["counted"] == (r["cycles"] if live else 0)


@pytest.mark.parametrize("pos,neg", [(0.5, 0.0995), (0.0995, 0.5)], ids=["low_short", "high_short"])
def test_one_sided_peak_is_not_a_cycle(pos, neg):
    r = measure.oscillation(*wave(amp=pos, neg=neg))
    assert r["counted"] == 0 and not r["live"]


@pytest.mark.parametrize("ratio,live", [(0.499, True), (0.501, False)], ids=["under", "over"])
def test_common_mode_limit(ratio, live):
    """Both taps also move together at twice f, with a common-mode peak-to-peak of ratio times
    the differential's 0.8 V."""
    t, vp, vn, i = wave(amp=0.4)
    cm = ratio * 0.8 / 2 * np.sin(2 * np.pi * 200e6 * t)
    r = measure.oscillation(t, vp + cm, vn + cm, i)
    assert r["counted"] >= measure.N_COUNT and r["decay"] == pytest.approx(1.0, rel=1e-3)
    assert r["cm_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert r["live"] is live
    assert measure.CM_MAX == 0.5


def orbit(cycles=16, period=37.7e-9, dt=20e-12):
    """Taps of a ring running in common mode, drawn after the extracted ring's orbit at ff 1.32 V
    -40 C: each cycle both taps sit at 0 V for 8 ns, rise together to about 1 V in 20 ns with vp
    0.1 to 0.24 V above vn, then vp falls first, so the differential swings to -1.03 V in a pulse
    of 4 ns, and both taps fall back to 0 V."""
    knots = np.array([0.0, 8.0, 18.0, 28.0, 30.0, 32.0, 37.7]) * 1e-9 * period / 37.7e-9
    vp_k = np.array([0.0, 0.0, 0.55, 1.14, 0.0, 0.0, 0.0])
    vn_k = np.array([0.0, 0.0, 0.45, 0.90, 1.03, 0.50, 0.0])
    t = np.arange(0.0, cycles * period, dt)
    phase = np.mod(t, period)
    return t, np.interp(phase, knots, vp_k), np.interp(phase, knots, vn_k), np.full_like(t, 1e-4)


@pytest.mark.parametrize("order", ["vp_vn", "vn_vp"])
def test_common_mode_orbit_is_dead(order):
    """The differential reaches +0.24 V and -1.03 V in every cycle, so each cycle counts, but the
    taps' common mode swings 1.02 V against a differential of 1.27 V. From the drawn knots the
    common mode runs from 0 (both taps at 0 V) to (1.14 + 0.90) / 2 = 1.02 V, a ratio of
    1.02 / 1.27 = 0.803."""
    t, vp, vn, i = orbit()
    if order == "vn_vp":
        vp, vn = vn, vp
    r = measure.oscillation(t, vp, vn, i)
    assert r["counted"] >= measure.N_COUNT and r["decay"] == pytest.approx(1.0, rel=1e-6)
    assert r["f_mhz"] == pytest.approx(1e3 / 37.7, rel=1e-3)
    assert r["vd_pp_v"] == pytest.approx(1.27, abs=1e-3)
    assert r["cm_ratio"] == pytest.approx(1.02 / 1.27, abs=2e-3)
    assert not r["live"]


def test_dead_point_current_and_last_differential():
    t, vp, vn, _ = wave(amp=0.05)
    i = np.where(t < 250e-9, 50e-6, 80e-6)
    r = measure.oscillation(t, vp, vn, i)
    assert not r["live"] and "f_mhz" not in r
    assert r["idd_ua"] == pytest.approx(80.0, rel=1e-9)        # the last quarter of the data
    assert r["vd_last_v"] == pytest.approx(abs(vp[-1] - vn[-1]))


def test_bad_arrays_raise():
    t, vp, vn, i = wave()
    with pytest.raises(measure.MeasureError, match="unequal"):
        measure.oscillation(t, vp[:-1], vn, i)
    with pytest.raises(measure.MeasureError, match="before 500 ns"):
        measure.oscillation(t, vp, vn, i, t_from_ns=500.0)
    bad = vp.copy()
    bad[100] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.oscillation(t, bad, vn, i)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.oscillation(t[::-1], vp, vn, i)


# data files

def test_read_good_file():
    a = measure.read_wrdata(os.path.join(CASES, "good.dat"), 3, t_stop_ns=2.0)
    assert a.shape == (5, 4)
    assert a[-1, 0] == pytest.approx(2e-9)


@pytest.mark.parametrize("name,columns,t_stop_ns,match", [
    ("no_such.dat", 3, None, "no data file"),
    ("empty.dat", 3, None, "no data rows"),
    ("garbled.dat", 3, None, "not a table"),
    ("short_row.dat", 3, None, "not a table"),
    ("nonfinite.dat", 3, None, "not finite"),
    ("time_not_rising.dat", 3, None, "does not rise"),
    ("blank_row.dat", 3, None, "blank line"),
    ("truncated.dat", 3, 2.0, "truncated"),
    ("good.dat", 3, 2.001, "truncated"),
    ("good.dat", 4, None, "4 columns, want 5"),
])
def test_bad_file_raises(name, columns, t_stop_ns, match):
    with pytest.raises(measure.MeasureError, match=match):
        measure.read_wrdata(os.path.join(CASES, name), columns, t_stop_ns)


# one run against ngspice's meas

POINT, VG, TSTOP_NS, STEP_PS = "tt_1.20V_27C", 0.54, 300.0, 20.0

# Rising crossings of the differential from 10 ns, counted as measure.crossings counts them, so
# meas can start at the one N_COUNT before the last. Both counts skip the start because meas
# takes every sample at exactly 0 as a change of side, and the ring sits at exactly 0 V
# differential until the kick at 1 ns (58 samples, some 28 extra rises).
TD = 10e-9
MEAS = f"""let vd = v(outp) - v(outn)
let samples = length(vd)
let before = vd[0,samples-2]
let after = vd[1,samples-1]
let late = time[0,samples-2] ge {TD:g}
let rises = floor(mean((before lt 0) and (after ge 0) and late) * (samples - 1) + 0.5)
let first = rises - {measure.N_COUNT}
print rises
meas tran t_first when vd=0 rise=$&first td={TD:g}
meas tran t_last when vd=0 rise=LAST td={TD:g}
meas tran periods trig vd val=0 rise=$&first td={TD:g} targ vd val=0 rise=LAST td={TD:g}
meas tran i_avg avg i(vdd) from=$&t_first to=$&t_last
"""


def _truth():
    spec = importlib.util.spec_from_file_location(
        "model_truth_run", os.path.join(ROOT, "studies", "model_truth", "run.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_against_ngspice_meas(tmp_path):
    """c01 at tt 1.20 V 27 C, vg 0.54 V, 300 ns at 20 ps in the ground-truth deck: f and supply
    current over the last 10 whole periods, against ngspice's meas of the same run, within
    0.5 %. A missing kit or ngspice fails the test."""
    truth = _truth()
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
    assert os.path.isdir(kit), f"PDK_ROOT: no ihp-sg13g2 kit under {os.environ.get('PDK_ROOT')}"
    d = design.load(os.path.join(ROOT, "tests", "cases", "calibration", "c01.yaml"))
    text = truth.deck(d, POINT, VG, TSTOP_NS, STEP_PS, "tran.dat")
    line = re.search(r"^tran .*\n", text, re.M)
    assert line, "no tran line in the ground-truth deck"
    text = text[:line.end()] + MEAS + text[line.end():]

    run = tmp_path / "run"
    run.mkdir()
    osdi = os.path.join(kit, "libs.tech", "ngspice", "osdi")
    (run / ".spiceinit").write_text(
        "".join(f"osdi '{osdi}/{m}.osdi'\n" for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
        + "set num_threads=1\n")
    (run / "tran.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "tran.sp"], cwd=run, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=900, check=False)
    log = p.stdout + p.stderr
    (run / "tran.out").write_text(log)
    assert p.returncode == 0, f"ngspice exit {p.returncode}; see {run / 'tran.out'}"

    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M):
        found.setdefault(name, float(value))
    need = ("rises", "t_first", "t_last", "periods", "i_avg")
    assert all(n in found for n in need), f"ngspice printed no {[n for n in need if n not in found]}"

    a = measure.read_wrdata(str(run / "tran.dat"), 3, TSTOP_NS)
    r = measure.oscillation(a[:, 0], a[:, 1], a[:, 2], -a[:, 3])
    xs, xi = measure.crossings(a[:, 0], a[:, 1] - a[:, 2])
    assert r["live"]
    assert np.sum(a[xi, 0] >= TD) == found["rises"]
    assert found["t_first"] == pytest.approx(xs[-1 - measure.N_COUNT], abs=1e-12)
    assert found["t_last"] == pytest.approx(xs[-1], abs=1e-12)
    f_meas = measure.N_COUNT / found["periods"] / 1e6
    idd_meas = -found["i_avg"] * 1e6
    print(f"f {r['f_mhz']:.4f} MHz, meas {f_meas:.4f} MHz; idd {r['idd_ua']:.3f} uA, "
          f"meas {idd_meas:.3f} uA")
    assert r["f_mhz"] == pytest.approx(f_meas, rel=0.005)
    assert r["idd_ua"] == pytest.approx(idd_meas, rel=0.005)
