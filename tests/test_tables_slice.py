"""Sliced lookups of the device tables against Table.sized, their edges and their call count."""
from __future__ import annotations

import numpy as np
import pytest

from regora import tables

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
FIELDS = tuple(tables.SIZED_FIELDS)

# (L um, T C, finger width um): L and T off the grid and on it, finger widths off the width grid
CUTS = [(0.17, 0.0, 0.63), (0.42, 85.0, 0.155), (1.5, 27.0, 3.3),
        (0.13, -40.0, 1.9), (2.0, 125.0, 0.43), (0.5, 85.0, 1.0)]


def same(got, want):
    want = np.asarray(want)
    np.testing.assert_allclose(got, want, rtol=1e-9, atol=1e-12 * np.max(np.abs(want)))


def random_points(n=300, seed=7):
    rng = np.random.default_rng(seed)
    return (rng.uniform(0.0, 1.32, n), rng.uniform(0.0, 1.32, n), rng.uniform(0.0, 1.0, n))


# against the full lookup

@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss"])
@pytest.mark.parametrize("field", FIELDS)
def test_slice_equals_sized(device, corner, field):
    t = tables.Table(device, corner)
    vgs, vds, vsb = random_points()
    for nf in (1, 2, 3, 4):
        for l, temp, fw in CUTS:
            w = fw * nf
            got = t.slice(field, w, nf, l, temp)(vgs, vds, vsb)
            want = t.sized(field, w, nf, vgs, vds, l, vsb, temp)
            same(got, want)


@pytest.mark.parametrize("field", FIELDS)
def test_grid_corners_pass(field):
    t = tables.Table(NMOS, "mos_tt")
    part = t.slice(field, 1.2, 2, 0.3, 27.0)
    for vgs, vds, vsb in ((1.32, 1.32, 1.0), (0.0, 0.0, 0.0), (1.32, 0.0, 1.0)):
        same(part(vgs, vds, vsb), t.sized(field, 1.2, 2, vgs, vds, 0.3, vsb, 27.0))
    # within the 1e-9 V that _check allows past an edge, read at the edge
    same(part(1.32 + 5e-10, 1.32, 1.0), t.sized(field, 1.2, 2, 1.32, 1.32, 0.3, 1.0, 27.0))


def test_biases_broadcast_together():
    t = tables.Table(PMOS, "mos_tt")
    vgs, vds = np.array([[0.31], [0.77]]), np.array([[0.05, 0.61, 1.17]])
    got = t.slice("cdrain", 2.0, 2, 0.5)(vgs, vds, 0.23)
    assert got.shape == (2, 3)
    same(got, t.sized("cdrain", 2.0, 2, vgs, vds, 0.5, 0.23))
    scalar = t.slice("id", 2.0, 2, 0.5)(0.7, 0.6)
    assert np.ndim(scalar) == 0
    same(scalar, t.sized("id", 2.0, 2, 0.7, 0.6, 0.5))


def test_diode_node_leaves_vds_unused():
    t = tables.Table(NMOS, "mos_tt")
    part = t.slice("cdiode", 0.6, 2, 2.0)
    same(part(0.65, 1.3), part(0.65, 0.1))
    same(part(0.65, 1.3), t.sized("cdiode", 0.6, 2, 0.65, 1.3, 2.0))


# off the grid

@pytest.mark.parametrize("vgs,vds,vsb,axis,value", [
    (1.33, 0.6, 0.0, "vgs", "1.33 V"), (-0.01, 0.6, 0.0, "vgs", "-0.01 V"),
    (0.6, -0.01, 0.0, "vds", "-0.01 V"), (0.6, 1.33, 0.0, "vds", "1.33 V"),
    (0.6, 0.6, 1.01, "vsb", "1.01 V"), (0.6, 0.6, -0.01, "vsb", "-0.01 V"),
])
def test_bias_just_off_the_grid_fails(vgs, vds, vsb, axis, value):
    part = tables.Table(NMOS, "mos_tt").slice("id", 1.0, 1, 0.13)
    with pytest.raises(tables.OffGrid, match=rf"^sg13_lv_nmos mos_tt: {axis} = {value} is off"):
        part(np.array([0.5, vgs]), vds, vsb)


@pytest.mark.parametrize("l,temp,w,axis,value", [
    (2.1, 27.0, 1.0, "l", "2.1 um"), (0.12, 27.0, 1.0, "l", "0.12 um"),
    (0.5, 126.0, 1.0, "t", "126 C"), (0.5, -41.0, 1.0, "t", "-41 C"),
    (0.5, 27.0, 4.1, "fw", "4.1 um"), (0.5, 27.0, 0.14, "fw", "0.14 um"),
])
def test_slice_just_off_the_grid_fails(l, temp, w, axis, value):
    with pytest.raises(tables.OffGrid, match=rf"^sg13_lv_pmos mos_ss: {axis} = {value} is off"):
        tables.Table(PMOS, "mos_ss").slice("gm", w, 1, l, temp)


def test_bad_biases_fail():
    part = tables.Table(NMOS, "mos_tt").slice("gds", 1.0, 1, 0.13)
    with pytest.raises(tables.OffGrid, match="vds = nan V"):
        part(0.6, np.array([0.3, np.nan]))
    with pytest.raises(ValueError):
        part("high", 0.6)


def test_bad_slices_fail():
    t = tables.Table(NMOS, "mos_tt")
    with pytest.raises(KeyError, match="no device field cjd"):
        t.slice("cjd", 1.0, 1, 0.13)
    with pytest.raises(KeyError, match="no device field"):
        t.slice("cdrain_ch", 1.0, 1, 0.13)
    with pytest.raises(ValueError, match="whole number of fingers"):
        t.slice("id", 1.0, 0, 0.13)
    with pytest.raises(ValueError, match="must be above 0 um"):
        t.slice("id", 0.0, 1, 0.13)


def test_unknown_corner_fails():
    with pytest.raises(tables.TablesError, match="sg13_lv_nmos_nokit.npz: missing"):
        tables.Table(NMOS, "nokit")


def test_garbled_field_fails(tmp_path):
    # a table whose axes are right but whose id is not on the grid
    with np.load(tables.Table(NMOS, "mos_tt").path) as z:
        keep = ("axis_", "width_axis_", "junction_", "default_", "width_id")
        arrays = {k: z[k] for k in z.files if k.startswith(keep)}
        arrays["id"] = z["id"][:, :, :, :5]
    np.savez(tmp_path / "sg13_lv_nmos_mos_tt.npz", **arrays)
    t = tables.Table(NMOS, "mos_tt", str(tmp_path))
    with pytest.raises(tables.TablesError, match=r"id has shape \(67, 67, 9, 5, 3\)"):
        t.slice("id", 1.0, 1, 0.13)


# the call count

def test_counts_one_per_call():
    t = tables.Table(NMOS, "mos_tt")
    tables.reset_slice_counts()
    assert (tables.SLICES_BUILT, tables.SLICE_CALLS) == (0, 0)
    gm, cgate = t.slice("gm", 1.0, 1, 0.13), t.slice("cgate", 2.0, 2, 0.5, 85.0)
    gm(*random_points(1000))
    gm(0.6, 0.6)
    cgate(*random_points(99))
    assert (tables.SLICES_BUILT, tables.SLICE_CALLS) == (2, 3)
    with pytest.raises(tables.OffGrid):
        gm(1.4, 0.6)
    assert tables.SLICE_CALLS == 4
    tables.reset_slice_counts()
    assert (tables.SLICES_BUILT, tables.SLICE_CALLS) == (0, 0)
