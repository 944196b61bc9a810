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
    (PMOS, "cgate", "g"), (PMOS, "cdrain", "d"), (PMOS, "csource", "s"),
])
def test_capacitance_against_ac(tmp_path, device, field, node):
    # tt, 27 C, W/L 1/0.13 um, VGS = VDS = 0.6 V: the gate comes to about 1.60 fF
    body = sources(device, 0.6, 0.6, 0, ac=node) + f"\nxm d g s b {device} w=1u l=0.13u ng=1"
    res = simulate(tmp_path, device, "mos_tt", body, f"ac lin 1 {FREQ:g} {FREQ:g}", [f"i(v{node})"])
    c_ac = abs(np.imag(res[f"i(v{node})"])) / (2 * math.pi * FREQ)
    c_table = table(device).sized(field, 1.0, 1, 0.6, 0.6, 0.13, 0.0, 27.0)
    assert c_table == pytest.approx(c_ac, rel=0.10, abs=0), f"{field}: table {c_table:.4g} F, AC {c_ac:.4g} F"


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_junction_geometry_is_the_kits(tmp_path, device):
    # the kit's subcircuit works AS, AD, PS and PD out itself; ngspice reports what it made
    shapes = [(1.0, 1), (1.6, 2), (0.45, 3), (4.0, 4), (2.5, 5), (0.3, 2)]
    body = sources(device, 0.6, 0.6, 0) + "".join(
        f"\nxm{k} d g s b {device} w={w:g}u l=0.5u ng={nf}" for k, (w, nf) in enumerate(shapes))
    names = [f"@n.xm{k}.n{device}[{p}]" for k in range(len(shapes)) for p in ("as", "ad", "ps", "pd")]
    res = simulate(tmp_path, device, "mos_tt", body, "op", names)
    z = tables.subckt_defaults(device)
    for k, (w, nf) in enumerate(shapes):
        got = tables.junction_geometry(w, nf, z)
        for p, scale in (("as", 1e12), ("ad", 1e12), ("ps", 1e6), ("pd", 1e6)):
            kit = res[f"@n.xm{k}.n{device}[{p}]"] * scale
            assert got[p] == pytest.approx(kit, rel=1e-9, abs=0), f"w {w} um, {nf} fingers: {p}"


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("vsb", [0.0, 0.37])
def test_terminals_of_finger_counts_against_ac(tmp_path, device, vsb):
    # the junctions follow AD, PD, AS and PS of each finger count, and part of the overlaps
    # comes once a device, so neither scales with the width alone
    shapes = [(1.0, 1), (2.0, 2), (1.5, 3), (4.0, 4), (0.6, 4), (4.0, 8)]
    want = {}
    for node, field in (("g", "cgate"), ("d", "cdrain"), ("s", "csource")):
        for k, (w, nf) in enumerate(shapes):
            body = sources(device, 0.6, 0.45, vsb, ac=node) + \
                f"\nxm d g s b {device} w={w:g}u l=0.3u ng={nf}"
            res = simulate(tmp_path / f"{node}{k}", device, "mos_tt", body,
                           f"ac lin 1 {FREQ:g} {FREQ:g}", [f"i(v{node})"])
            want[field, k] = abs(np.imag(res[f"i(v{node})"])) / (2 * math.pi * FREQ)
    t = table(device)
    for (field, k), c_ac in want.items():
        w, nf = shapes[k]
        got = t.sized(field, w, nf, 0.6, 0.45, 0.3, vsb)
        assert got == pytest.approx(c_ac, rel=0.10, abs=0), f"{field}, w {w} um in {nf}: {got / c_ac:.3f}"


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_diode_node_against_ac(tmp_path, device):
    # gate and drain on one node, as the diode loads MP3 and MP4 (0.3/2 um in two fingers)
    shapes = [(0.3, 2, 2.0, 0.8), (1.0, 1, 0.13, 0.6), (4.0, 4, 0.5, 0.45), (0.6, 2, 1.0, 1.0)]
    t = table(device)
    for k, (w, nf, l, v) in enumerate(shapes):
        pos, neg = ("d", "0") if device == NMOS else ("0", "d")
        body = (f"vd {pos} {neg} {v:g} ac 1\nvb 0 b 0\nvs s 0 0\n"
                f"xm d d s b {device} w={w:g}u l={l:g}u ng={nf}")
        if device == PMOS:
            body = body.replace("vb 0 b 0", "vb b 0 0")
        res = simulate(tmp_path / f"k{k}", device, "mos_tt", body, f"ac lin 1 {FREQ:g} {FREQ:g}",
                       ["i(vd)"])
        c_ac = abs(np.imag(res["i(vd)"])) / (2 * math.pi * FREQ)
        got = t.sized("cdiode", w, nf, v, v, l)
        assert got == pytest.approx(c_ac, rel=0.10, abs=0), f"w {w} um in {nf}, l {l} um: {got / c_ac:.3f}"
        # cgate plus cdrain counts the gate-drain terms that the joined node does not see
        assert t.sized("cgate", w, nf, v, v, l) + t.sized("cdrain", w, nf, v, v, l) > got


def test_gate_capacitance_is_not_cgg_alone():
    # PSP's cgg leaves out both overlaps, which are more than half of the gate here
    t = table(NMOS)
    assert t.cgate_w(0.6, 0.6, 0.13) == pytest.approx(1.60e-15, rel=0.02, abs=0)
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
        assert got == pytest.approx(res[name], rel=0.02, abs=0), f"{field}: table {got:.4g}, op {res[name]:.4g}"


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("l", [0.14, 0.18, 0.85, 1.5])
@pytest.mark.parametrize("vgs", [0.4, 0.7])
def test_lookup_between_grid_lengths(tmp_path, device, l, vgs):
    # currents go in 1/L and capacitances in L between the grid's lengths; 5 % is the bar here.
    # At 0.4 V and L 0.14 um the NMOS threshold rolls off fastest.
    vds = 0.6
    inst = f"@n.xm.n{device}"
    body = sources(device, vgs, vds, 0) + f"\nxm d g s b {device} w=1u l={l}u ng=1"
    res = simulate(tmp_path / "op", device, "mos_tt", body, "op", [f"{inst}[ids]", f"{inst}[gm]"])
    body = sources(device, vgs, vds, 0, ac="g") + f"\nxm d g s b {device} w=1u l={l}u ng=1"
    ac = simulate(tmp_path / "ac", device, "mos_tt", body, f"ac lin 1 {FREQ:g} {FREQ:g}", ["i(vg)"])
    t = table(device)
    assert t.id_w(vgs, vds, l) == pytest.approx(res[f"{inst}[ids]"], rel=0.05, abs=0)
    assert t.lookup("gm", vgs, vds, l) == pytest.approx(res[f"{inst}[gm]"], rel=0.05, abs=0)
    c_ac = abs(np.imag(ac["i(vg)"])) / (2 * math.pi * FREQ)
    assert t.cgate_w(vgs, vds, l) == pytest.approx(c_ac, rel=0.05, abs=0)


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
    assert g == pytest.approx(g_op, rel=0.02, abs=0)


def test_triode_conductance_needs_pmos_and_a_swing():
    with pytest.raises(ValueError, match="PMOS"):
        tables.triode_conductance(table(NMOS), 0.7, 0.4, 0.5)
    with pytest.raises(tables.OffGrid, match="swing"):
        tables.triode_conductance(table(PMOS), 0.7, 0.0, 0.5)


# finger width

W_FINGERS = (0.15, 0.5, 1.0, 2.0, 4.0)
W_LENGTHS = (0.13, 0.5, 1.0, 2.0)
W_CONDITIONS = {"tt 27 C": ("mos_tt", 27.0), "ss 125 C": ("mos_ss", 125.0)}
# (|VGS|, |VDS|, VSB), none of them on a grid step: a pair in saturation with its source above
# the bulk, and a load in triode at the swing's VSD
W_BIAS = {"saturation": (0.71, 0.63, 0.13), "triode": (0.95, 0.23, 0.0)}


@pytest.fixture(scope="module")
def width_runs(tmp_path_factory):
    """One op run and one AC run of every finger width and L per device, condition and bias,
    each device with a gate of its own."""
    runs = {}

    def get(device, condition, bias):
        key = (device, condition, bias)
        if key not in runs:
            corner, temp = W_CONDITIONS[condition]
            vgs, vds, vsb = W_BIAS[bias]
            shapes = [(fw, l) for fw in W_FINGERS for l in W_LENGTHS]
            gate = ("vg{k} g{k} 0 {v:g}" if device.endswith("nmos") else "vg{k} 0 g{k} {v:g}")
            others = sources(device, vgs, vds, vsb).split("\n")[1:]
            body = "\n".join(others + [gate.format(k=k, v=vgs) + " ac 1" for k in range(len(shapes))]
                             + [f"xm{k} d g{k} s b {device} w={fw:g}u l={l:g}u ng=1"
                                for k, (fw, l) in enumerate(shapes)])
            folder = tmp_path_factory.mktemp("width")
            inst = [f"@n.xm{k}.n{device}" for k in range(len(shapes))]
            op = simulate(folder / "op", device, corner, body, "op",
                          [f"{i}[{v}]" for i in inst for v in ("ids", "gm")], temp)
            ac = simulate(folder / "ac", device, corner, body, f"ac lin 1 {FREQ:g} {FREQ:g}",
                          [f"i(vg{k})" for k in range(len(shapes))], temp)
            runs[key] = {shape: (op[f"{inst[k]}[ids]"], op[f"{inst[k]}[gm]"],
                                 abs(np.imag(ac[f"i(vg{k})"])) / (2 * math.pi * FREQ))
                         for k, shape in enumerate(shapes)}
        return runs[key]
    return get


W_CASES = [(d, c, b, fw, l) for d in (NMOS, PMOS) for c in W_CONDITIONS for b in W_BIAS
           for fw in W_FINGERS for l in W_LENGTHS]


@pytest.mark.parametrize("device,condition,bias,fw,l", W_CASES)
def test_finger_width_against_a_device(width_runs, device, condition, bias, fw, l):
    # one finger of each width against the lookup at that width: id and gm within 5 %, the
    # whole gate capacitance within 10 %
    corner, temp = W_CONDITIONS[condition]
    vgs, vds, vsb = W_BIAS[bias]
    ids, gm, cgate = width_runs(device, condition, bias)[(fw, l)]
    t = table(device, corner)
    got = {f: t.sized(f, fw, 1, vgs, vds, l, vsb, temp) for f in ("id", "gm", "cgate")}
    assert got["id"] == pytest.approx(ids, rel=0.05, abs=0), f"id {got['id'] / ids:.4f}"
    assert got["gm"] == pytest.approx(gm, rel=0.05, abs=0), f"gm {got['gm'] / gm:.4f}"
    assert got["cgate"] == pytest.approx(cgate, rel=0.10, abs=0), f"cgate {got['cgate'] / cgate:.4f}"


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("l", tables.GRID["l"][0])
@pytest.mark.parametrize("ng", [1, 4])
def test_width_scaling(tmp_path, device, l, ng):
    # 4 um drawn as one finger or as four: the lookup at that finger width, times the width
    vgs, vds = 0.7, 0.6
    body = sources(device, vgs, vds, 0) + f"\nxm d g s b {device} w=4u l={l}u ng={ng}"
    res = simulate(tmp_path, device, "mos_tt", body, "op", [f"@n.xm.n{device}[ids]"])
    want = table(device).sized("id", 4.0, ng, vgs, vds, l)
    got = res[f"@n.xm.n{device}[ids]"]
    assert got == pytest.approx(want, rel=0.05, abs=0), f"4 um, {ng} fingers, L {l} um: {got / want:.3f}"


def test_one_finger_of_four_um_is_not_four_of_one():
    # the narrow- and wide-finger terms of the kit's model, which the width term carries
    t = table(NMOS)
    assert t.id_w(0.7, 0.6, 0.13, fw=4.0) / t.id_w(0.7, 0.6, 0.13) == pytest.approx(1.268, abs=0.01)
    assert t.id_w(0.7, 0.6, 0.13, fw=0.15) / t.id_w(0.7, 0.6, 0.13) == pytest.approx(1.80, abs=0.02)
    assert t.id_w(0.7, 0.6, 0.13, fw=1.0) == t.id_w(0.7, 0.6, 0.13)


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


@pytest.mark.parametrize("fw", [0.15, 4.0])
def test_finger_width_edges_pass(fw):
    assert np.isfinite(table(PMOS).lookup("gm", 0.6, 0.6, 0.5, fw=fw))


@pytest.mark.parametrize("fw", [0.149, 4.01])
def test_finger_width_just_off_fails(fw):
    with pytest.raises(tables.OffGrid, match=rf"fw = {fw:g} um is off the table grid \(0.15 to 4 um\)"):
        table(NMOS).lookup("id", 0.6, 0.6, 0.13, fw=fw)


@pytest.mark.parametrize("w,nf", [(0.29, 2), (8.1, 2)])
def test_sized_device_off_the_finger_widths_fails(w, nf):
    with pytest.raises(tables.OffGrid, match=rf"fw = {w / nf:g} um"):
        table(NMOS).sized("cdrain", w, nf, 0.6, 0.6, 0.13)


def test_sized_device_needs_whole_fingers():
    with pytest.raises(ValueError, match="whole number of fingers"):
        table(NMOS).sized("id", 1.0, 1.5, 0.6, 0.6, 0.13)
    with pytest.raises(KeyError, match="no device field"):
        table(NMOS).sized("cjd", 1.0, 1, 0.6, 0.6, 0.13)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_drain_junction_at_the_far_corner_passes(device):
    # the drain junction is read at VDS + VSB, so the largest of both must stay on the vj axis
    vds, vsb = tables.GRID["vds"][0][-1], tables.GRID["vsb"][0][-1]
    assert np.isfinite(table(device).sized("cdrain", 1.0, 1, 0.6, vds, 0.13, vsb))


def test_junction_off_its_grid_fails():
    with pytest.raises(tables.OffGrid, match="vj = 2.33 V"):
        table(NMOS).junction(2.33, 1.0, 4.0, 1.0)


def test_named_cases_off_the_grid():
    t = table(PMOS)
    for axis, value in (("vsb", 1.01), ("vgs", 1.33), ("t", 126.0)):
        with pytest.raises(tables.OffGrid, match=rf"{axis} = {value:g} "):
            t.lookup("id", **_at(axis, value))


def test_off_grid_in_an_array_names_the_value():
    with pytest.raises(tables.OffGrid, match="vds = 1.4 "):
        table(NMOS).id_w(0.6, np.array([0.2, 1.4]), 0.13)


def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(tables.TablesError, match="sg13_lv_nmos_mos_tt.npz: missing"):
        tables.Table(NMOS, "mos_tt", str(tmp_path))


def test_garbled_table_names_the_file(tmp_path):
    path = tmp_path / "sg13_lv_nmos_mos_tt.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(tables.TablesError, match=rf"{path}: unreadable"):
        tables.Table(NMOS, "mos_tt", str(tmp_path))


def test_table_without_the_width_axis_is_rebuilt(tmp_path):
    # an npz of the earlier grid (no width term) is refused, never read
    path = tmp_path / "sg13_lv_nmos_mos_tt.npz"
    np.savez(path, **{f"axis_{a}": v for a, (v, _) in tables.GRID.items()})
    with pytest.raises(tables.TablesError, match="has no width fw axis.*rebuild with `regora tables`"):
        tables.Table(NMOS, "mos_tt", str(tmp_path))


def test_table_of_an_older_length_axis_is_rebuilt(tmp_path):
    path = tmp_path / "sg13_lv_nmos_mos_tt.npz"
    axes = {f"axis_{a}": v for a, (v, _) in tables.GRID.items()}
    axes["axis_l"] = np.array([0.13, 0.2, 0.3, 0.5, 1.0])
    np.savez(path, **axes)
    with pytest.raises(tables.TablesError, match="its l axis is not the grid of this version"):
        tables.Table(NMOS, "mos_tt", str(tmp_path))


# the manifest

def test_manifest_matches_the_tables():
    import json
    with open(tables.MANIFEST) as fh:
        m = json.load(fh)
    assert m["devices"] == list(tables.DEVICES)
    assert m["corners"] == tables.corners()
    for key, grid in (("grid", tables.GRID), ("width_grid", tables.WIDTH_GRID),
                      ("junction_grid", tables.JUNCTION_GRID)):
        for a, (values, unit) in grid.items():
            assert m[key][a] == {"values": [float(x) for x in values], "unit": unit}
    for d in tables.DEVICES:
        assert m["junction_defaults_um"][d] == tables.subckt_defaults(d)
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


def _copy_run(tmp_path, device=NMOS, as_device=NMOS, name=tables.RAW_NAME):
    """A run folder of as_device whose file name is a copy of device's, the other two linked."""
    folder = tmp_path / "runs" / tables.job_name(as_device, "mos_tt")
    folder.mkdir(parents=True)
    for raw in (tables.RAW_NAME, tables.WIDTH_RAW, tables.JUNCTION_RAW):
        src = os.path.join(tables.RUNS_DIR, tables.job_name(device if raw == name else as_device,
                                                             "mos_tt"), raw)
        assert os.path.isfile(src), f"{src}: missing; `make tables` builds it"
        if raw == name:
            shutil.copy(src, folder / raw)
        else:
            os.symlink(src, folder / raw)
    return folder / name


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
    sweeps = len(tables.GRID["l"][0]) * len(tables.GRID["vsb"][0]) * len(tables.GRID["t"][0])
    _fails_cleanly(tmp_path, raw, f"1 sweeps, expected {sweeps}")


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


def test_missing_width_raw_fails(tmp_path):
    raw = _copy_run(tmp_path, name=tables.WIDTH_RAW)
    raw.unlink()
    _fails_cleanly(tmp_path, raw, "missing")


def test_width_raw_cut_short_fails(tmp_path):
    raw = _copy_run(tmp_path, name=tables.WIDTH_RAW)
    data = raw.read_bytes()
    # Cut where a sweep begins past the middle. The sweeps are all one size, so with an odd
    # count the middle itself falls inside one and the reader says truncated instead.
    raw.write_bytes(data[: data.index(b"Title:", len(data) // 2)])
    sweeps = len(tables.WIDTH_GRID["l"][0]) * len(tables.WIDTH_GRID["vsb"][0]) * 3
    _fails_cleanly(tmp_path, raw, f"sweeps, expected {sweeps}")


def test_garbled_junction_raw_fails(tmp_path):
    raw = _copy_run(tmp_path, name=tables.JUNCTION_RAW)
    raw.write_bytes(b"Title: regora\nnot a raw file\n")
    _fails_cleanly(tmp_path, raw, "junction.raw")


def test_junction_raw_of_the_other_device_fails(tmp_path):
    raw = _copy_run(tmp_path, device=PMOS, as_device=NMOS, name=tables.JUNCTION_RAW)
    _fails_cleanly(tmp_path, raw, "sweep 1 is not at the grid's junction voltage")


def test_unknown_corner_fails(tmp_path):
    res = _regora_tables(tmp_path / "runs", tmp_path / "out", corner="mos_xx")
    assert res.returncode == 2
    assert "no corner mos_xx" in res.stderr and "cornerMOSlv.lib" in res.stderr
    assert not (tmp_path / "out").exists()
