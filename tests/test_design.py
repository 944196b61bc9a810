"""The design point loader: every limit it holds, a case just past each, and garbled input.

Each case starts from tests/cases/designs/kit_minimum.yaml (every group at the kit's minimum)
and changes one field; the changed file is written under tmp_path.
"""
from __future__ import annotations

import copy
import os

import pytest
import yaml

from regora import design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BASE = os.path.join(ROOT, "tests", "cases", "designs", "kit_minimum.yaml")


def base():
    with open(BASE) as fh:
        return yaml.safe_load(fh)


def write(tmp_path, raw, name="case.yaml"):
    p = tmp_path / name
    p.write_text(yaml.safe_dump(raw) if not isinstance(raw, str) else raw)
    return str(p)


def changed(path, value):
    raw = base()
    node = raw
    keys = path.split(".")
    for k in keys[:-1]:
        node = node[k]
    if value is KeyError:
        del node[keys[-1]]
    else:
        node[keys[-1]] = value
    return raw


def test_kit_minimum_loads():
    d = design.load(BASE)
    for g in ("pair", "load", "diode", "tail"):
        assert (d.groups[g].w, d.groups[g].l, d.groups[g].nf) == (0.15, 0.13, 1)


def test_default_design_loads():
    d = design.load(os.path.join(ROOT, "designs", "vco.yaml"))
    assert d.has_diode and d.vctrl_lo < d.vctrl_hi


# (field, failing value, passing value): the failing one is the nearest grid value past the limit
LIMITS = [
    ("dcell.pair.w", 0.145, 0.15),        # Act.a, total
    ("dcell.tail.l", 0.125, 0.13),        # Gat.a1
    ("dcell.load.l", 10.005, 10.0),       # generator's longest
    ("dcell.pair.w", 200.005, 200.0),     # generator's widest
    ("dcell.tail.nf", 0, 1),
    ("dcell.tail.nf", 65, 64),
    ("operating.itail_ua", 0, 0.001),
    ("operating.itail_ua", 2000.001, 2000),
    ("operating.vctrl_hi", 1.081, 1.08),
    ("operating.vctrl_lo", -0.001, 0.0),
    ("dummies.l_max", 0.125, 0.13),       # Gat.a1
    ("dummies.l_max", 10.005, 10.0),      # generator's longest
]


@pytest.mark.parametrize("field,bad,good", LIMITS)
def test_limit(tmp_path, field, bad, good):
    def case(v):
        raw = changed(field, v)
        if field.startswith("dcell.tail.nf") and isinstance(v, int) and v > 1:
            raw["dcell"]["tail"]["w"] = round(0.15 * v, 3)
        if field == "operating.vctrl_hi":
            raw["operating"]["vctrl_lo"] = 0.0
        if field == "operating.vctrl_lo":
            raw["operating"]["vctrl_hi"] = 0.5
        return raw
    with pytest.raises(design.DesignError) as e:
        design.load(write(tmp_path, case(bad), "bad.yaml"))
    msg = str(e.value)
    assert "bad.yaml" in msg and (field in msg or field.rsplit(".", 1)[0] in msg), msg
    assert "\n" not in msg
    design.load(write(tmp_path, case(good), "good.yaml"))


def test_width_per_finger(tmp_path):
    raw = changed("dcell.pair.nf", 2)
    raw["dcell"]["pair"]["w"] = 0.29          # 0.145 um a finger
    with pytest.raises(design.DesignError, match=r"dcell\.pair\.w: .*a finger"):
        design.load(write(tmp_path, raw))
    raw["dcell"]["pair"]["w"] = 0.30
    assert design.load(write(tmp_path, raw)).groups["pair"].wf == pytest.approx(0.15)


def test_off_grid(tmp_path):
    with pytest.raises(design.DesignError, match=r"dcell\.load\.l: .*grid"):
        design.load(write(tmp_path, changed("dcell.load.l", 0.131)))
    with pytest.raises(design.DesignError, match=r"dummies\.l_max: .*grid"):
        design.load(write(tmp_path, changed("dummies.l_max", 0.502)))
    raw = changed("dcell.pair.nf", 3)
    raw["dcell"]["pair"]["w"] = 1.0           # 0.3333 um a finger
    with pytest.raises(design.DesignError, match=r"dcell\.pair\.w: .*grid"):
        design.load(write(tmp_path, raw))


def test_dummy_length_follows_the_cap(tmp_path):
    d = design.load(os.path.join(ROOT, "designs", "vco.yaml"))
    assert d.dummy_l_max == 0.5
    assert {g: dev.dummy_l for g, dev in d.groups.items()} == {
        "pair": 0.13, "load": 0.5, "diode": 0.5, "tail": 0.5}
    raw = changed("dummies.l_max", 0.2)
    raw["dcell"]["load"]["l"] = 0.3
    d = design.load(write(tmp_path, raw))
    assert (d.groups["load"].dummy_l, d.groups["pair"].dummy_l) == (0.2, 0.13)


def test_control_range_order(tmp_path):
    raw = base()
    raw["operating"]["vctrl_lo"], raw["operating"]["vctrl_hi"] = 0.7, 0.7
    with pytest.raises(design.DesignError, match="vctrl_lo"):
        design.load(write(tmp_path, raw))


@pytest.mark.parametrize("field,value,match", [
    ("dcell.pair.nf", True, "whole number"),
    ("dcell.pair.nf", 2.0, "whole number"),
    ("dcell.pair.w", "2u", "number"),
    ("dcell.pair.w", float("nan"), "number"),
    ("dcell.tail", KeyError, "dcell.tail: missing"),
    ("dcell.load.l", KeyError, "dcell.load.l: missing"),
    ("operating.vctrl_hi", KeyError, "operating.vctrl_hi: missing"),
    ("dcell.spare", {"w": 1, "l": 0.13, "nf": 1}, "dcell.spare: unknown key"),
    ("name", "has space", "name"),
    ("dummies", KeyError, "dummies: missing"),
    ("dummies.l_max", KeyError, "dummies.l_max: missing"),
    ("dummies.l_max", "0.5u", "dummies.l_max: expected a number"),
    ("dummies", 0.5, "dummies: expected a mapping"),
    ("dummies.length", 0.5, "dummies.length: unknown key"),
])
def test_bad_fields(tmp_path, field, value, match):
    with pytest.raises(design.DesignError, match=match):
        design.load(write(tmp_path, changed(field, value)))


@pytest.mark.parametrize("text,match", [
    ("dcell: [unclosed\n", "not valid YAML"),
    ("- a\n- b\n", "mapping at the top level"),
    ("", "mapping at the top level"),
])
def test_garbled_file(tmp_path, text, match):
    with pytest.raises(design.DesignError, match=match):
        design.load(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match=r"missing\.yaml: file: no such"):
        design.load(str(tmp_path / "missing.yaml"))


def test_write_atomic_leaves_no_temporary(tmp_path):
    p = tmp_path / "out.txt"
    design.write_atomic(str(p), "x\n")
    assert p.read_text() == "x\n" and os.listdir(tmp_path) == ["out.txt"]
