"""Device tables (regora tables) against second ngspice runs, their grid edges and bad raw files.

The tables in build/tables and the run folders in build/runs/tables come from `make tables`,
which `make test` runs first; without them these tests fail.
"""
from __future__ import annotations

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from regora import spice, tables

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "tables")
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
FREQ = 1e5


def table(device, corner="mos_tt"):
    return tables.Table(device, corner)


def simulate(folder, device, corner, body, analysis, names, temp=27):
    return spice.probe(str(folder), f"regora tables test: {device} at {corner}", spice.model_lib(),
                       corner, body, analysis, names, temp)


sources = tables.bias_sources


# capacitances against AC runs

@pytest.mark.parametrize("device,field,node", [
    (NMOS, "cgate", "g"), (NMOS, "cdrain", "d"), (NMOS, "csource", "s"),
    (PMOS, "cgate", "g"), (PMOS, "cdrain", "d"),
])
def test_capacitance_against_ac(tmp_path, device, field, node):
    # tt, 27 C, W/L 1/0.13 um, VGS = VDS = 0.6 V: the gate comes to about 1.60 fF
    body = sources(device, 0.6, 0.6, 0, ac=node) + f"\nxm d g s b {device} w=1u l=0.13u ng=1"
    res = simulate(tmp_path, device, "mos_tt", body, f"ac lin 1 {FREQ:g} {FREQ:g}", [f"i(v{node})"])
    c_ac = abs(np.imag(res[f"i(v{node})"])) / (2 * math.pi * FREQ)
    c_table = table(device).lookup(field, 0.6, 0.6, 0.13, 0.0, 27.0)
    assert c_table == pytest.approx(c_ac, rel=0.10), f"{field}: table {c_table:.4g} F, AC {c_ac:.4g} F"


def test_gate_capacitance_is_not_cgg_alone():
    # PSP's cgg leaves out both overlaps, which are more than half of the gate here
    t = table(NMOS)
    assert t.cgate_w(0.6, 0.6, 0.13) == pytest.approx(1.60e-15, rel=0.02)
    assert t.cgate_w(0.6, 0.6, 0.13) > 3 * 0.363e-15


# currents and conductances against operating points

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_lookup_between_grid_points(tmp_path, device):
    # VGS, VDS and VSB all between grid points, L and T on it
    vgs, vds, vsb = 0.71, 0.53, 0.15
    body = sources(device, vgs, vds, vsb) + f"\nxm d g s b {device} w=1u l=0.13u ng=1"
    inst = f"@n.xm.n{device}"
    names = [f"{inst}[{v}]" for v in ("ids", "gm", "gds", "gmb")]
    res = simulate(tmp_path, device, "mos_tt", body, "op", names)
    t = table(device)
    for field, name in zip(("id", "gm", "gds", "gmb"), names):
        got = t.lookup(field, vgs, vds, 0.13, vsb, 27.0)
        assert got == pytest.approx(res[name], rel=0.02), f"{field}: table {got:.4g}, op {res[name]:.4g}"


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("l", [0.16, 0.75])
def test_lookup_between_grid_lengths(tmp_path, device, l):
    # currents go in 1/L and capacitances in L between the five lengths (3.4 % worst in
    # studies/tables/check.py); 5 % is the bar here
    vgs, vds = 0.7, 0.6
    inst = f"@n.xm.n{device}"
    body = sources(device, vgs, vds, 0) + f"\nxm d g s b {device} w=1u l={l}u ng=1"
    res = simulate(tmp_path / "op", device, "mos_tt", body, "op", [f"{inst}[ids]", f"{inst}[gm]"])
    body = sources(device, vgs, vds, 0, ac="g") + f"\nxm d g s b {device} w=1u l={l}u ng=1"
    ac = simulate(tmp_path / "ac", device, "mos_tt", body, f"ac lin 1 {FREQ:g} {FREQ:g}", ["i(vg)"])
    t = table(device)
    assert t.id_w(vgs, vds, l) == pytest.approx(res[f"{inst}[ids]"], rel=0.05)
    assert t.lookup("gm", vgs, vds, l) == pytest.approx(res[f"{inst}[gm]"], rel=0.05)
    c_ac = abs(np.imag(ac["i(vg)"])) / (2 * math.pi * FREQ)
    assert t.cgate_w(vgs, vds, l) == pytest.approx(c_ac, rel=0.05)


def test_gm_id_is_the_ratio():
    t = table(NMOS)
    assert t.gm_id(0.71, 0.53, 0.13, 0.15) == pytest.approx(
        t.lookup("gm", 0.71, 0.53, 0.13, 0.15) / t.id_w(0.71, 0.53, 0.13, 0.15), rel=1e-12)
    assert math.isnan(t.gm_id(0.6, 0.0, 0.13))


def test_triode_conductance_against_op(tmp_path):
    vsg, swing, l = 0.71, 0.43, 0.5
    body = sources(PMOS, vsg, swing, 0) + f"\nxm d g s b {PMOS} w=1u l={l}u ng=1"
    res = simulate(tmp_path, PMOS, "mos_tt", body, "op", ["i(vd)"])
    g_op = abs(res["i(vd)"]) / swing
    g = tables.triode_conductance(table(PMOS), vsg, swing, l)
    assert g == pytest.approx(g_op, rel=0.02)


def test_triode_conductance_needs_pmos_and_a_swing():
    with pytest.raises(ValueError, match="PMOS"):
        tables.triode_conductance(table(NMOS), 0.7, 0.4, 0.5)
    with pytest.raises(tables.OffGrid, match="swing"):
        tables.triode_conductance(table(PMOS), 0.7, 0.0, 0.5)


# width scaling

W_SCALE = {(d, l) for d in (NMOS, PMOS) for l in tables.GRID["l"][0]}
# a single 4 um finger carries more than four 1 um ones at every L for the NMOS, and the PMOS
# falls away from L 0.3 um (doc/tables.md, width)
W_MISSES = {(NMOS, 0.13), (NMOS, 0.2), (NMOS, 0.3), (NMOS, 0.5), (NMOS, 1.0),
            (PMOS, 0.3), (PMOS, 0.5), (PMOS, 1.0)}


@pytest.mark.parametrize("device,l,ng", [
    pytest.param(d, l, 1, marks=pytest.mark.xfail(
        (d, l) in W_MISSES, strict=True, raises=AssertionError,
        reason=f"listed miss regora:tables:finger_width: one 4 um finger of {d} at L {l} um "
               "is more than 5 % off four times the 1 um table"))
    for d, l in sorted(W_SCALE)] + [(d, l, 4) for d, l in sorted(W_SCALE)])
def test_width_scaling(tmp_path, device, l, ng):
    vgs, vds = 0.7, 0.6
    body = sources(device, vgs, vds, 0) + f"\nxm d g s b {device} w=4u l={l}u ng={ng}"
    res = simulate(tmp_path, device, "mos_tt", body, "op", [f"@n.xm.n{device}[ids]"])
    want = 4 * table(device).id_w(vgs, vds, l)
    got = res[f"@n.xm.n{device}[ids]"]
    assert got == pytest.approx(want, rel=0.05), f"4 um, {ng} fingers, L {l} um: {got / want:.3f}"


# corners

def test_corners_from_the_kit_library():
    assert tables.corners() == ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]


def test_corner_library_without_sections_fails():
    with pytest.raises(tables.TablesError, match="no corner section"):
        tables.corners(os.path.join(CASES, "no_sections.lib"))


def test_corner_library_missing_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="cannot read"):
        tables.corners(str(tmp_path / "cornerMOSlv.lib"))


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_current_orders_with_corner(device):
    ss, tt, ff = (table(device, c).id_w(0.8, 0.6, 0.13) for c in ("mos_ss", "mos_tt", "mos_ff"))
    assert ss < tt < ff


# grid edges

EDGES = [(a, v[0], v[-1]) for a, (v, _) in tables.GRID.items()]
STEP_OUT = {"vgs": 0.01, "vds": 0.01, "l": 0.01, "vsb": 0.01, "t": 1.0}


def _at(axis, value):
    point = dict(vgs=0.6, vds=0.6, l=0.13, vsb=0.0, t=27.0)
    point[axis] = value
    return point


@pytest.mark.parametrize("axis,lo,hi", EDGES)
def test_grid_edges_pass(axis, lo, hi):
    t = table(NMOS)
    assert np.isfinite(t.lookup("id", **_at(axis, hi)))
    assert np.isfinite(t.lookup("id", **_at(axis, lo)))


@pytest.mark.parametrize("axis,lo,hi", EDGES)
@pytest.mark.parametrize("side", ["above", "below"])
def test_just_off_the_grid_fails(axis, lo, hi, side):
    value = hi + STEP_OUT[axis] if side == "above" else lo - STEP_OUT[axis]
    with pytest.raises(tables.OffGrid, match=rf"{axis} = {value:g} "):
        table(NMOS).lookup("id", **_at(axis, value))


def test_named_cases_off_the_grid():
    t = table(PMOS)
    for axis, value in (("vsb", 0.61), ("vgs", 1.33), ("t", 126.0)):
        with pytest.raises(tables.OffGrid, match=rf"{axis} = {value:g} "):
            t.lookup("id", **_at(axis, value))


def test_off_grid_in_an_array_names_the_value():
    with pytest.raises(tables.OffGrid, match="vds = 1.4 "):
        table(NMOS).id_w(0.6, np.array([0.2, 1.4]), 0.13)


def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(tables.TablesError, match="sg13_lv_nmos_mos_tt.npz: missing"):
        tables.Table(NMOS, "mos_tt", str(tmp_path))


# the manifest

def test_manifest_matches_the_tables():
    import json
    with open(tables.MANIFEST) as fh:
        m = json.load(fh)
    assert m["devices"] == list(tables.DEVICES)
    assert m["corners"] == tables.corners()
    for a, (values, unit) in tables.GRID.items():
        assert m["grid"][a] == {"values": [float(x) for x in values], "unit": unit}
    assert m["ngspice"] == spice.version()
    assert m["kit"] == tables.kit_version()
    for d in tables.DEVICES:
        for c in m["corners"]:
            with np.load(table(d, c).path) as z:
                assert str(z["ngspice"]) == m["ngspice"]
                assert json.loads(str(z["kit"])) == m["kit"]


# bad raw files: `regora tables --reuse` on a copy of one run folder

def _regora_tables(runs, out, corner="mos_tt", device=NMOS):
    cmd = [sys.executable, "-m", "regora.cli", "tables", "--reuse", "--devices", device,
           "--corners", corner, "--runs", str(runs), "--out", str(out),
           "--manifest", str(out / "manifest.json")]
    return subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)


def _copy_run(tmp_path, device=NMOS, as_device=NMOS):
    src = os.path.join(tables.RUNS_DIR, tables.job_name(device, "mos_tt"), tables.RAW_NAME)
    assert os.path.isfile(src), f"{src}: missing; `make tables` builds it"
    folder = tmp_path / "runs" / tables.job_name(as_device, "mos_tt")
    folder.mkdir(parents=True)
    shutil.copy(src, folder / tables.RAW_NAME)
    return folder / tables.RAW_NAME


def _fails_cleanly(tmp_path, raw, says):
    out = tmp_path / "out"
    res = _regora_tables(tmp_path / "runs", out)
    lines = res.stderr.strip().splitlines()
    errors = [x for x in lines if "runs done" not in x]
    assert res.returncode == 2, res.stderr
    assert len(errors) == 1 and str(raw) in errors[0] and says in errors[0], res.stderr
    assert not out.exists() or not os.listdir(out)


def test_raw_copy_reads_back(tmp_path):
    _copy_run(tmp_path)
    out = tmp_path / "out"
    res = _regora_tables(tmp_path / "runs", out)
    assert res.returncode == 0, res.stderr
    assert sorted(os.listdir(out)) == ["manifest.json", "sg13_lv_nmos_mos_tt.npz"]


def test_missing_raw_fails(tmp_path):
    raw = _copy_run(tmp_path)
    raw.unlink()
    _fails_cleanly(tmp_path, raw, "missing")


def test_truncated_raw_fails(tmp_path):
    raw = _copy_run(tmp_path)
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) * 2 // 3])
    _fails_cleanly(tmp_path, raw, "truncated")


def test_raw_cut_between_sweeps_fails(tmp_path):
    raw = _copy_run(tmp_path)
    data = raw.read_bytes()
    second = data.index(b"Title:", 10)
    raw.write_bytes(data[:second])
    _fails_cleanly(tmp_path, raw, "1 sweeps, expected 105")


def test_raw_without_a_vector_fails(tmp_path):
    raw = _copy_run(tmp_path)
    data = raw.read_bytes()
    name = b"@n.xm.nsg13_lv_nmos[gmb]"
    # same length, so the binary block stays where the header says
    raw.write_bytes(data.replace(name, b"@n.xm.nsg13_lv_nmos[gmx]", 1))
    _fails_cleanly(tmp_path, raw, "no vector @n.xm.nsg13_lv_nmos[gmb]")


def test_raw_of_the_other_device_fails(tmp_path):
    raw = _copy_run(tmp_path, device=PMOS, as_device=NMOS)
    _fails_cleanly(tmp_path, raw, "sweep 1 is not at the grid's VGS")


def test_unknown_corner_fails(tmp_path):
    res = _regora_tables(tmp_path / "runs", tmp_path / "out", corner="mos_xx")
    assert res.returncode == 2
    assert "no corner mos_xx" in res.stderr and "cornerMOSlv.lib" in res.stderr
    assert not (tmp_path / "out").exists()
