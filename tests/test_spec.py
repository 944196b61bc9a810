"""Specification files: the default spec loads, and each fault stops with one line naming the
file and the field."""
from __future__ import annotations

import os

import pytest
import yaml

from regora import spec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VCO = os.path.join(ROOT, "specs", "vco.yaml")
GOOD = dict(name="x", kit="ihp-sg13g2", vdd=1.2, f_lo_mhz=200, f_hi_mhz=500, idd_max_ma=1.5)


def write(tmp_path, raw, name="x.yaml"):
    path = tmp_path / name
    path.write_text(raw if isinstance(raw, str) else yaml.safe_dump(raw))
    return str(path)


def changed(**kw):
    raw = dict(GOOD)
    for k, v in kw.items():
        if v is None:
            raw.pop(k)
        else:
            raw[k] = v
    return raw


def test_default_spec():
    s = spec.load(VCO)
    assert (s.name, s.f_lo_mhz, s.f_hi_mhz, s.idd_max_ma, s.area_max_um2) == ("vco", 200, 500, 1.5, 12000)


def test_area_defaults_to_the_specification_row(tmp_path):
    assert spec.load(write(tmp_path, GOOD)).area_max_um2 == 12000


@pytest.mark.parametrize("raw,field,words", [
    (changed(f_lo_mhz=500), "f_lo_mhz", "not below f_hi_mhz"),
    (changed(f_lo_mhz=500.001), "f_lo_mhz", "not below f_hi_mhz"),
    (changed(f_lo_mhz=900, f_hi_mhz=300), "f_lo_mhz", "not below f_hi_mhz"),
    (changed(idd_max_ma=0), "idd_max_ma", "above zero"),
    (changed(idd_max_ma=-1.5), "idd_max_ma", "above zero"),
    (changed(idd_max_ma=100.001), "idd_max_ma", "above 100 mA"),
    (changed(vdd=1.5), "vdd", "outside the kit's range"),
    (changed(vdd=1.08), "vdd", "outside the kit's range"),
    (changed(vdd="1.2"), "vdd", "expected a number"),
    (changed(kit="nokit"), "kit", "not a kit on this machine"),
    (changed(f_lo_mhz=0.5), "f_lo_mhz", "outside 1 to 20000 MHz"),
    (changed(f_hi_mhz=20000.5), "f_hi_mhz", "outside 1 to 20000 MHz"),
    (changed(f_hi_mhz=float("nan")), "f_hi_mhz", "expected a number"),
    (changed(f_hi_mhz=True), "f_hi_mhz", "expected a number"),
    (changed(area_max_um2=0), "area_max_um2", "above zero"),
    (changed(f_lo_mhz=None), "f_lo_mhz", "missing"),
    (changed(idd_max_ma=None), "idd_max_ma", "missing"),
    (changed(kit=None), "kit", "missing"),
    (changed(name="not a name"), "name", "plain identifier"),
    (changed(name="y"), "name", "differs from the file's name 'x'"),
    (changed(budget=1.0), "budget", "unknown key"),
    ("name: [unclosed\n", "file", "not valid YAML"),
    ("- just\n- a list\n", "file", "mapping at the top level"),
], ids=lambda v: v if isinstance(v, str) and " " not in v else None)
def test_fault_names_file_and_field(tmp_path, raw, field, words):
    path = write(tmp_path, raw)
    with pytest.raises(spec.SpecError) as e:
        spec.load(path)
    line = str(e.value)
    assert "\n" not in line
    assert line.startswith(f"{path}: {field}: "), line
    assert words in line


def test_just_inside_the_limits(tmp_path):
    s = spec.load(write(tmp_path, changed(f_lo_mhz=499.999, idd_max_ma=100, f_hi_mhz=500)))
    assert s.f_lo_mhz < s.f_hi_mhz
    spec.load(write(tmp_path, changed(f_lo_mhz=1, f_hi_mhz=20000, idd_max_ma=0.001)))


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="missing.yaml: file: no such specification file"):
        spec.load(str(tmp_path / "missing.yaml"))
