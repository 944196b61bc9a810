"""The bias_tempco study (studies/bias_tempco/run.py): its readers, its picks and its figures.

Pure parts run on small inputs (tests/cases/bias_tempco/ and text cut from it here). The
start-up finder also runs on real ngspice output: tran.sp's own .control section drives a PWL
current source of known shape. Three figures are checked against a second computation at one
point, sizing S, beta_plain, tt:
- I at 1.20 V 27 C against v(sr) / R1, R1 from a one-rppd ngspice run and from the kit's
  rppd parameters, within 2 %;
- I at 300 us of a 100 ns VDD ramp to 1.20 V at 27 C against the DC op I, within 1 %;
  VDD at t_on from the ramp formula against v(vdd) in tran.txt, within 1 mV;
- the loop's G = 1 point at 1.08 V 27 C against v(dn) of the DC op, within 5 mV.
Each ngspice run has one thread; run folders are under tmp_path. No ngspice or no PDK_ROOT
fails these tests; they do not skip.
"""
from __future__ import annotations

import copy
import importlib.util
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUDY = os.path.join(ROOT, "studies", "bias_tempco")
CASES = os.path.join(ROOT, "tests", "cases", "bias_tempco")
OP_LOG = os.path.join(CASES, "op_S_plain_tt_27C_1.20V.log")
LOOP_TXT = os.path.join(CASES, "loop_S_tt_27C_1.08V.txt")

_spec = importlib.util.spec_from_file_location("bias_tempco_run", os.path.join(STUDY, "run.py"))
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)
StudyError = run.StudyError


def read(path):
    with open(path) as f:
        return f.read()


# ---- the op-current reader -------------------------------------------------------------

def test_op_reader_reads_the_real_log():
    r = run.read_op(OP_LOG)
    assert r == {"iref": 2.02087e-05, "idd": 4.04427e-05, "vdn": 0.575352, "vp": 0.604934,
                 "vsr": 0.182418}


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("RESULT", "RESLT"),                        # no RESULT line
    lambda t: t + t[t.index("RESULT"):],                            # two RESULT lines
    lambda t: t[:t.index("idd=") + 6],                              # truncated in idd
    lambda t: t.replace("iref=2.02087E-05", "iref=2.02087E-05x"),   # garbled number
    lambda t: t.replace("iref=2.02087E-05", "iref="),               # empty: only t_on may be
    lambda t: t.replace("iref=2.02087E-05", "iref=nan"),
    lambda t: t.replace(" vsr=0.182418", ""),                       # a field missing
    lambda t: t.replace(" vsr=0.182418", " vsr=0.182418 vx=1"),     # a field not expected
    lambda t: t.replace(" vsr=0.182418", " vsr=0.182418 vsr=0.1"),  # a field twice
    lambda t: t.replace(" vsr=0.182418", " vsr"),                   # a field without '='
    lambda t: t + "Error: no such vector v(xb.sr)\n",               # an ngspice error line
    lambda t: "",                                                   # empty log
], ids=["no_result", "two_results", "truncated", "garbled", "empty_value", "nan",
        "missing_key", "extra_key", "key_twice", "no_equals", "error_line", "empty_log"])
def test_op_reader_refuses(tmp_path, edit):
    p = tmp_path / "ngspice.log"
    p.write_text(edit(read(OP_LOG)))
    with pytest.raises(StudyError):
        run.read_op(str(p))


def test_op_reader_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.read_op(str(tmp_path / "ngspice.log"))


def test_empty_value_reads_none_only_where_allowed():
    text = "RESULT t_on= iref_end=1e-5\n"
    assert run.parse_result(text, ("t_on", "iref_end"), empty_ok=("t_on",))["t_on"] is None
    with pytest.raises(StudyError):
        run.parse_result(text, ("t_on", "iref_end"))


# ---- the start-up time finder, pure ------------------------------------------------------

US = 1e-6


def test_rise_at_a_known_time():
    t = [0, 1 * US, 2 * US, 3 * US]
    i = [0, 0.5e-6, 1.5e-6, 2e-6]
    assert run.first_rise(t, i, 1e-6, 1 * US) == pytest.approx(1.5 * US, rel=1e-12)


def test_never_crosses_is_none_not_a_time_or_zero():
    t = [0, 1 * US, 2 * US, 3 * US]
    assert run.first_rise(t, [0, 0.5e-6, 0.999e-6, 0.9e-6], 1e-6, 1 * US) is None


def test_level_reached_exactly_counts():
    # just past the limit in the other direction: reaching 1 uA is running
    t = [0, 1 * US, 2 * US]
    assert run.first_rise(t, [0, 0.5e-6, 1e-6], 1e-6, 1 * US) == pytest.approx(2 * US)


def test_first_crossing_is_the_rising_one():
    # rises through 1 uA at 1.5 us, falls back through it at 3.5 us
    t = [k * US for k in range(6)]
    i = [0, 0.5e-6, 1.5e-6, 1.5e-6, 0.5e-6, 0.2e-6]
    assert run.first_rise(t, i, 1e-6, 1 * US) == pytest.approx(1.5 * US)


def test_second_rise_after_a_dip_is_not_taken():
    t = [k * US for k in range(6)]
    i = [0, 2e-6, 0.5e-6, 0.2e-6, 2e-6, 2e-6]
    assert run.first_rise(t, i, 1e-6, 1 * US) == pytest.approx(0.5 * US)


def test_falling_only_waveform_is_refused():
    # the study's transients start at 0 V everywhere; a current already above 1 uA is wrong input
    t = [0, 1 * US, 2 * US]
    with pytest.raises(StudyError):
        run.first_rise(t, [2e-6, 1.5e-6, 0.5e-6], 1e-6, 1 * US)


def test_unresolved_crossing_is_refused():
    t = [0.0, 1.0, 3.0]                # s; whole numbers so that the step is exactly 2 s
    i = [0, 0.5e-6, 1.5e-6]
    assert run.first_rise(t, i, 1e-6, 2.0) == pytest.approx(2.0)          # step at the limit
    with pytest.raises(StudyError):
        run.first_rise(t, i, 1e-6, 1.999)                                # just past it


@pytest.mark.parametrize("t,i", [([0], [0]), ([0, 1 * US], [0])])
def test_finder_refuses_short_or_unequal(t, i):
    with pytest.raises(StudyError):
        run.first_rise(t, i, 1e-6, 1 * US)


def test_vdd_at_ton():
    assert run.vdd_at(50 * US, 100 * US, 1.08) == pytest.approx(0.54)
    assert run.vdd_at(250 * US, 100 * US, 1.08) == pytest.approx(1.08)


def test_ramp_pwl_ends_and_spacing():
    s = run.ramp_pwl(100e-9, 1.08)
    pts = [float(x) for x in s[s.index("(") + 1:s.index(")")].split()]
    ts, vs = pts[0::2], pts[1::2]
    assert (ts[0], vs[0]) == (0, 0)
    assert ts[100] == pytest.approx(100e-9) and vs[100] == pytest.approx(1.08)
    assert vs[50] == pytest.approx(0.54)
    assert ts[-1] == pytest.approx(300e-9) and vs[-1] == pytest.approx(1.08)
    assert max(b - a for a, b in zip(ts, ts[1:])) == pytest.approx(1e-9, rel=1e-3)


# ---- the start-up time finder on ngspice output (tran.sp's .control, a known current) ---

FAKE = """* known current into the study's measure: XB's VSENSE carries I1 (a PWL)
VDD vdd 0 PWL(0 0 1u 1.08)
XB vdd 0 dn p fake
.subckt fake vdd vss dn p
I1 vdd sr PWL({pwl})
VSENSE sr sx 0
R1 sx vss 1k
RDN dn vss 1k
RP p vss 1k
.ends fake
"""


def fake_tran(tmp_path, pwl, name):
    """Run tran.sp's .control section on the fake block; return the run folder."""
    ctl = read(os.path.join(STUDY, "tran.sp"))
    ctl = ctl[ctl.index(".control"):]
    for k, v in dict(TSTEP="1.000e-08", TSTOP="4.000e-06", TMAX="2.000e-08",
                     ION=f"{run.I_ON:.3e}").items():
        ctl = ctl.replace("@" + k + "@", v)
    assert "@" not in ctl
    d = tmp_path / name
    d.mkdir()
    (d / "deck.sp").write_text(FAKE.format(pwl=pwl) + ctl)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=60)
    assert p.returncode == 0, p.stderr
    (d / "ngspice.log").write_text(p.stdout + p.stderr)
    return d


def test_ngspice_crossing_at_a_known_time(tmp_path):
    # I rises 0 -> 2 uA from 1 us to 3 us: 1 uA at 2.000 us; then falls back to 0 at 4 us
    d = fake_tran(tmp_path, "0 0 1u 0 3u 2u 3.5u 2u 4u 0", "cross")
    r = run.read_tran(str(d), tramp=2e-6)
    assert r["t_on"] == pytest.approx(2e-6, rel=1e-4)
    assert r["iref_max"] == pytest.approx(2e-6, rel=1e-4)
    assert r["iref_end"] == pytest.approx(0, abs=1e-9)
    assert r["idd_end"] == pytest.approx(0, abs=1e-9)


def test_ngspice_never_crosses_did_not_start(tmp_path):
    d = fake_tran(tmp_path, "0 0 2u 0.5u 4u 0.5u", "never")
    assert "failed" in read(d / "ngspice.log")
    r = run.read_tran(str(d), tramp=2e-6)
    assert r["t_on"] is None
    assert r["iref_end"] == pytest.approx(0.5e-6, rel=1e-4)


def test_tran_reader_refuses(tmp_path):
    d = fake_tran(tmp_path, "0 0 1u 0 3u 2u 4u 2u", "bad")
    log, wave = read(d / "ngspice.log"), read(d / "tran.txt")
    lines = wave.splitlines()

    def expect_raise(log_text, wave_text, exc=StudyError):
        (d / "ngspice.log").write_text(log_text)
        if wave_text is None:
            (d / "tran.txt").unlink(missing_ok=True)
        else:
            (d / "tran.txt").write_text(wave_text)
        with pytest.raises(exc):
            run.read_tran(str(d), tramp=2e-6)

    assert run.read_tran(str(d), tramp=2e-6)["t_on"] == pytest.approx(2e-6, rel=1e-4)
    # t_on empty although the measure did not fail
    expect_raise(re.sub(r"t_on=\S+", "t_on=", log), wave)
    # the measure and the waveform disagree (the measure says 2.1 us)
    expect_raise(re.sub(r"t_on=\S+", "t_on=2.1E-06", log), wave)
    # the measure failed but the waveform crosses
    expect_raise(re.sub(r"t_on=\S+", "t_on=", log) + " meas tran t_on when x failed!\n", wave)
    # a truncated last line, a garbled line, an empty file, no file
    expect_raise(log, "\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    expect_raise(log, "\n".join(lines[:3] + ["1e-6 abc" + lines[3][8:]] + lines[4:]) + "\n")
    expect_raise(log, "")
    expect_raise(log, None, FileNotFoundError)
    # no log
    (d / "tran.txt").write_text(wave)
    (d / "ngspice.log").unlink()
    with pytest.raises(FileNotFoundError):
        run.read_tran(str(d), tramp=2e-6)


# ---- the loop-gain reader ---------------------------------------------------------------

def loop_text(rows):
    """wrdata layout of loop.sp: vdn i1 vdn imp1 vdn vp."""
    return "".join(f" {v:.8e} {i1:.8e} {v:.8e} {ip:.8e} {v:.8e} {vp:.8e}\n"
                   for v, i1, ip, vp in rows)


def test_loop_reader_real_file_matches_the_readme_row():
    rows = run.parse_loop(read(LOOP_TXT))
    assert len(rows) == 161
    assert rows[0]["vdn"] == 0 and rows[0]["imp1"] == pytest.approx(3.92088039e-09)
    assert round(run.loop_gain_at(rows, 0.05), 1) == 17.1
    assert round(run.loop_gain_at(rows, 0.40), 2) == 1.82
    cr = run.loop_crossings(rows)
    assert len(cr) == 1 and round(cr[0]["vdn"], 3) == 0.568 and cr[0]["falling"]


def test_loop_gain_is_imp1_over_i1():
    rows = run.parse_loop(loop_text([(0.1, 1e-6, 2e-6, 0.9), (0.2, 4e-6, 1e-6, 0.8)]))
    assert run.loop_gain_at(rows, 0.1) == pytest.approx(2.0)
    assert run.loop_gain_at(rows, 0.2) == pytest.approx(0.25)
    assert rows[0]["vp"] == pytest.approx(0.9)


@pytest.mark.parametrize("g,vdn,falling", [
    ((2.0, 0.5), 0.1 + 0.1 / 1.5, True),     # G falls through 1: stable
    ((0.5, 2.0), 0.1 + 0.05 / 1.5, False),   # G rises through 1: unstable
])
def test_loop_crossing_both_senses(g, vdn, falling):
    rows = run.parse_loop(loop_text([(0.1, 1e-6, g[0] * 1e-6, 0.5),
                                     (0.2, 1e-6, g[1] * 1e-6, 0.5)]))
    cr = run.loop_crossings(rows)
    assert len(cr) == 1
    assert cr[0]["vdn"] == pytest.approx(vdn) and cr[0]["falling"] is falling


def test_loop_crossing_on_a_sample_and_a_touch():
    mk = lambda gs: run.parse_loop(loop_text([(0.1 * (k + 1), 1e-6, g * 1e-6, 0.5)
                                              for k, g in enumerate(gs)]))
    cr = run.loop_crossings(mk((2.0, 1.0, 0.5)))
    assert len(cr) == 1 and cr[0]["vdn"] == pytest.approx(0.2) and cr[0]["falling"]
    assert run.loop_crossings(mk((2.0, 1.0, 2.0))) == []
    assert run.loop_crossings(mk((2.0, 1.5, 1.2))) == []


@pytest.mark.parametrize("edit", [
    lambda t: "",
    lambda t: t.splitlines()[0] + "\n",                               # one row
    lambda t: t.replace(t.splitlines()[5], t.splitlines()[5][:40]),  # short line
    lambda t: t.replace(t.splitlines()[5], t.splitlines()[5].replace("e-", "x-", 1)),
    lambda t: t.replace(t.splitlines()[5], " 1 2 3 4 5 6"),           # x columns differ
    lambda t: "\n".join(reversed(t.splitlines())) + "\n",              # x does not rise
    lambda t: t.replace(t.splitlines()[5], " 2.50000000e-02 -1.0e-10 2.50000000e-02 1e-9 "
                        "2.50000000e-02 0.8"),                        # I1 < 0 at v(dn) > 0
], ids=["empty", "one_row", "short", "garbled", "x_differ", "x_falls", "i1_negative"])
def test_loop_reader_refuses(edit):
    with pytest.raises(StudyError):
        run.parse_loop(edit(read(LOOP_TXT)))


def test_loop_reader_missing_file(tmp_path):
    (tmp_path / "ngspice.log").write_text("No. of Data Rows : 161\n")
    with pytest.raises(FileNotFoundError):
        run.read_loop(str(tmp_path))


def test_loop_gain_at_a_point_not_swept():
    rows = run.parse_loop(read(LOOP_TXT))
    with pytest.raises(StudyError):
        run.loop_gain_at(rows, 0.0025)


# ---- greatest / least -------------------------------------------------------------------

@pytest.mark.parametrize("vals", [[1e-6, 2e-6], [2e-6, 1e-6], [2e-6, 3e-6, 1e-6]])
def test_spread_both_orders(vals):
    ratio, hi, lo = run.spread(vals)
    assert (hi, lo) == (max(vals), min(vals))
    assert ratio == pytest.approx(max(vals) / min(vals))
    assert ratio > 1


@pytest.mark.parametrize("vals", [[], [1e-6, None], [1e-6, 0.0], [1e-6, -1e-6]])
def test_spread_refuses(vals):
    with pytest.raises(StudyError):
        run.spread(vals)


# ---- the summary's picks ----------------------------------------------------------------

def gsyn(vdn):
    return 2.9 - vdn / 0.21


def synthetic(order):
    """Results for every job of the study with known values (no ngspice).

    I is 20 uA everywhere except: tt 1.20 V -40 C 16 uA and 125 C 24 uA, and two extremes,
    25 uA and 10 uA, at ff 1.32 V 125 C and ss 1.08 V -40 C ('hi_hot') or the other way round.
    IDD is 2 I; beta_su adds 0.6 uA, 1.0 uA at tt 1.08 V 27 C and 0.2 uA at ss 1.32 V 125 C.
    beta_plain does not start at ss -40 C; every other transient starts at half its ramp.
    The loop's G is 2.9 - v(dn) / 0.21 V: 1 at v(dn) = 0.399 V, falling.
    """
    hi_pt, lo_pt = ("ff", 125, 1.32), ("ss", -40, 1.08)
    if order == "hi_cold":
        hi_pt, lo_pt = lo_pt, hi_pt
    res = []
    for name, _, meta in run.op_jobs() + run.tran_jobs() + run.loop_jobs():
        r = {**meta, "run": name}
        if meta["kind"] == "op":
            pt = (meta["corner"], meta["temp"], round(meta["vdd"], 2))
            i = {("tt", -40, 1.2): 16e-6, ("tt", 125, 1.2): 24e-6,
                 hi_pt: 25e-6, lo_pt: 10e-6}.get(pt, 20e-6)
            idd = 2 * i + (0.6e-6 if meta["block"] == "beta_su" else 0)
            if meta["block"] == "beta_su" and pt == ("tt", 27, 1.08):
                idd = 2 * i + 1.0e-6
            if meta["block"] == "beta_su" and pt == ("ss", 125, 1.32):
                idd = 2 * i + 0.2e-6
            r.update(iref=i, idd=idd, vdn=0.5, vp=0.5, vsr=0.18)
        elif meta["kind"] == "tran":
            ton = None if (meta["block"], meta["corner"], meta["temp"]) == (
                "beta_plain", "ss", -40) else 0.5 * meta["tramp"]
            r.update(t_on=ton, iref_end=20e-6, idd_end=40e-6, iref_max=20.5e-6,
                     vdn_end=0.5, vp_end=0.5)
        else:
            rows = [dict(vdn=k * 0.005, i1=k * 1e-7,
                         imp1=k * 1e-7 * gsyn(k * 0.005) if k else 1e-12, vp=0.5)
                    for k in range(161)]
            r.update(rows=rows, crossings=run.loop_crossings(rows))
        res.append(r)
    return res


def section(text, head):
    a = text.index(head)
    b = text.find("\n## ", a + 1)
    return text[a:] if b < 0 else text[a:b]


@pytest.mark.parametrize("order", ["hi_hot", "hi_cold"])
def test_summary_picks(order):
    s = run.summarize(synthetic(order), "t")
    plain = section(s, "## op: sizing S, beta_plain")
    assert "greatest/least over the 27 points: 2.500 (max 25.00 uA, min 10.00 uA)" in plain
    assert "I(125 C)/I(-40 C) = 1.500; I(125 C)/I(27 C) = 1.200" in plain
    assert "max/nominal 1.250, min/nominal 0.500" in plain
    hot = 1.250 if order == "hi_hot" else 1.200      # 24 uA at tt 1.20 V 125 C otherwise
    assert f"max I at 125 C over corners and VDD / I(tt 1.20 V 27 C): {hot:.3f}" in plain
    assert f"IDD of the block: max 50.00 uA over the 27 points" in plain
    su = section(s, "## op: sizing S, beta_su")
    assert "start-up branch (IDD of beta_su - IDD of beta_plain): 0.20 to 1.00 uA" in su
    assert (f"budget: ring 0.7 mA x {hot:.3f} = {0.7 * hot:.3f} mA + bias 0.051 mA + "
            f"d2s 0.35 mA = {0.7 * hot + 0.0506 + 0.35:.3f} mA") in su
    # the table row puts each VDD in its own column
    row = [ln for ln in plain.splitlines() if ln.startswith("| ff | 125 |")][0]
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[2:5] == ["20.00", "20.00", "25.00" if order == "hi_hot" else "10.00"]
    tran = section(s, "## start-up transients")
    assert "| beta_plain | ss | -40 | 100us | did not start | - |" in tran
    assert "| beta_su | ss | -40 | 100us | 50.000 | 0.540 |" in tran
    loop = section(s, "## loop gain")
    gs = " / ".join(f"{gsyn(v):.2f}" for v in (0.005, 0.05, 0.10, 0.20, 0.30, 0.40))
    assert gs == "2.88 / 2.66 / 2.42 / 1.95 / 1.47 / 1.00"
    assert f"| tt | 27 | 1.0 | {gs} | 0.399 (stable) |" in loop


def test_summary_refuses_a_missing_point():
    res = [r for r in synthetic("hi_hot")
           if not (r["kind"] == "op" and r["corner"] == "ff" and r["temp"] == 125
                   and r["block"] == "beta_su")]
    with pytest.raises(StudyError):
        run.summarize(res, "t")


def test_summary_refuses_a_missing_figure():
    res = synthetic("hi_hot")
    r = [x for x in res if x["kind"] == "tran"][0]
    r["iref_end"] = None
    with pytest.raises(StudyError):
        run.summarize(res, "t")


def test_summary_refuses_a_loop_without_its_points():
    res = copy.deepcopy(synthetic("hi_hot"))
    r = [x for x in res if x["kind"] == "loop"][0]
    r["rows"] = [x for x in r["rows"] if abs(x["vdn"] - 0.05) > 1e-9]
    with pytest.raises(StudyError):
        run.summarize(res, "t")


# ---- second simulation and hand calculation at one point (sizing S, beta_plain, tt) -------

def sizes_s():
    return dict(kv.split("=") for kv in run.SIZES["S"].split())


def um(s):
    assert s.endswith("u")
    return float(s[:-1])


@pytest.fixture(scope="module")
def op_tt(tmp_path_factory):
    """op.sp at tt 1.20 V 27 C and 1.08 V 27 C, sizing S, beta_plain, with the .nodeset."""
    job = str(tmp_path_factory.mktemp("bias_op"))
    mos, res = run.CORNERS["tt"]
    out = {}
    for vdd in (1.20, 1.08):
        deck = run._fill("op.sp", MOS=mos, RES=res, TEMP=27, VDD=f"{vdd:.2f}",
                         BLOCK="beta_plain", SIZES=run.SIZES["S"], NODESET=run.NODESET)
        d = run._run(job, f"op_{vdd:.2f}", deck)
        out[vdd] = run.read_op(os.path.join(d, "ngspice.log"))
    return job, out


def test_reference_current_against_one_rppd_run(op_tt):
    job, out = op_tt
    r = out[1.20]
    sz = sizes_s()
    deck = read(os.path.join(CASES, "rppd_one.sp"))
    for k, v in dict(V=f"{r['vsr']:.6f}", W=sz["rw"], L=sz["rl"], TEMP="27").items():
        deck = deck.replace("@" + k + "@", v)
    d = os.path.join(job, "rppd_one")
    os.makedirs(d)
    with open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice",
                           ".spiceinit")) as f:
        init = f.read()
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(init)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=120)
    assert p.returncode == 0, p.stderr
    run.check_log(p.stdout + p.stderr)
    ir = run.parse_result(p.stdout, ("ir",))["ir"]
    r1 = r["vsr"] / ir
    assert 8.5e3 < r1 < 9.5e3                        # ohm; the README's 9.03 kOhm
    assert r["iref"] == pytest.approx(r["vsr"] / r1, rel=0.02)


def test_reference_current_against_kit_rppd_parameters(op_tt):
    # rppd of the kit (resistors_mod.lib, cornerRES.lib res_typ), b = 0, at its reference temperature:
    # R = rsh * l / (w + 0.006 um + xw 0.006 um) + 2 * rzspec / w
    # rsh = 260 ohm/sq, rzspec = 35e-6 ohm m
    _, out = op_tt
    sz = sizes_s()
    w, l = um(sz["rw"]), um(sz["rl"])
    r1 = 260.0 * l / (w + 0.012) + 2 * 35e-6 / (w * 1e-6)
    assert r1 == pytest.approx(9026.7, abs=0.1)      # ohm at w 0.5 um, l 17.5 um
    assert out[1.20]["iref"] == pytest.approx(out[1.20]["vsr"] / r1, rel=0.02)


def test_settled_transient_equals_dc_op(op_tt, tmp_path):
    _, out = op_tt
    mos, res = run.CORNERS["tt"]
    tr = run.RAMPS["100ns"]
    deck = run.tran_deck("beta_plain", mos, res, 27, 1.20, tr)
    d = run._run(str(tmp_path), "tran_tt_27C_1.20V_100ns", deck)
    r = run.read_tran(d, tr)
    assert r["t_on"] is not None
    assert r["iref_end"] == pytest.approx(out[1.20]["iref"], rel=0.01)
    # VDD at t_on: the ramp formula of the summary against v(vdd) in the transient
    w = run.read_wave(os.path.join(d, "tran.txt"))
    k = next(n for n, t in enumerate(w["t"]) if t >= r["t_on"])
    t0, t1, v0, v1 = w["t"][k - 1], w["t"][k], w["vdd"][k - 1], w["vdd"][k]
    v_wave = v0 + (v1 - v0) * (r["t_on"] - t0) / (t1 - t0)
    assert run.vdd_at(r["t_on"], tr, 1.20) == pytest.approx(v_wave, abs=1e-3)


def test_loop_crossing_equals_dc_op_vdn(op_tt, tmp_path):
    _, out = op_tt
    mos, res = run.CORNERS["tt"]
    deck = run._fill("loop.sp", MOS=mos, RES=res, TEMP=27, VDD="1.08", SIZES=run.SIZES["S"])
    d = run._run(str(tmp_path), "loop_tt_27C_1.08V", deck)
    cr = run.read_loop(d)["crossings"]
    assert len(cr) == 1 and cr[0]["falling"]
    assert cr[0]["vdn"] == pytest.approx(out[1.08]["vdn"], abs=5e-3)
