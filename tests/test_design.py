"""The design point loader: every limit it holds, a case just past each, and garbled input.

Each case starts from tests/cases/designs/kit_minimum.yaml (every group at the kit's minimum),
with the ctrl section of designs/vco.yaml for the control-path cases, and changes one field; the
changed file is written under tmp_path.
"""
from __future__ import annotations

import copy
import os

import pytest
import yaml

from regora import design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BASE = os.path.join(ROOT, "tests", "cases", "designs", "kit_minimum.yaml")
VCO = os.path.join(ROOT, "designs", "vco.yaml")


def base():
    with open(BASE) as fh:
        return yaml.safe_load(fh)


def with_ctrl():
    raw = base()
    with open(VCO) as fh:
        raw["ctrl"] = yaml.safe_load(fh)["ctrl"]
    return raw


def write(tmp_path, raw, name="case.yaml"):
    p = tmp_path / name
    p.write_text(yaml.safe_dump(raw) if not isinstance(raw, str) else raw)
    return str(p)


def changed(path, value, raw=None):
    raw = base() if raw is None else raw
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
    assert sorted(d.groups) == ["load", "pair", "tail"]
    for g in ("pair", "load", "tail"):
        assert (d.groups[g].w, d.groups[g].l, d.groups[g].nf) == (0.15, 0.13, 1)
    assert not d.has_diode and not d.has_ctrl and list(d.ctrl_devices()) == []


def test_default_design_loads():
    d = design.load(VCO)
    with open(VCO) as fh:
        raw = yaml.safe_load(fh)
    assert not d.has_diode and d.vctrl_lo < d.vctrl_hi
    assert d.has_ctrl and sorted(d.ctrl) == sorted(design.CTRL_GROUPS)
    names = [name for name, _kind, _group, _size in d.ctrl_devices()]
    assert len(names) == len(set(names)) == 39
    for group, size in raw["dcell"].items():
        dev = d.groups[group]
        assert (dev.w, dev.l, dev.nf) == (size["w"], size["l"], size["nf"]), group
    assert d.ctrl["res"] == design.Passive(**raw["ctrl"]["res"])
    assert d.ctrl["comp"] == design.Passive(**raw["ctrl"]["comp"])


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
    d = design.load(VCO)
    assert d.dummy_l_max == 0.5
    assert {g: dev.dummy_l for g, dev in d.groups.items()} == {
        "pair": 0.13, "load": 0.5, "tail": 0.5}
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


# the control path: (field, failing value, passing value), the failing one the nearest grid value
# past the limit; MOS groups hold the same limits as the delay cell's, one case each
CTRL_LIMITS = [
    ("ctrl.res.w", 0.495, 0.5),               # Rppd.a
    ("ctrl.res.l", 0.495, 0.5),               # Rppd.e
    ("ctrl.res.l", 500.005, 500.0),           # longest rppd body drawn
    ("ctrl.comp.w", 1.135, 1.14),             # MIM.a
    ("ctrl.comp.l", 1.135, 1.14),             # MIM.a
    ("ctrl.bias_n.w", 0.145, 0.15),           # Act.a
    ("ctrl.servo.l", 0.125, 0.13),            # Gat.a1
    ("ctrl.delay_cap.l", 10.005, 10.0),       # generator's longest
    ("ctrl.mirror_p.w", 200.005, 200.0),      # generator's widest
    ("ctrl.offset.nf", 0, 1),
    ("ctrl.bias_p.nf", 65, 64),
]


@pytest.mark.parametrize("field,bad,good", CTRL_LIMITS)
def test_ctrl_limit(tmp_path, field, bad, good):
    def case(v):
        raw = changed(field, v, with_ctrl())
        if field == "ctrl.bias_p.nf" and v > 1:
            raw["ctrl"]["bias_p"]["w"] = round(0.25 * v, 3)
        return raw
    with pytest.raises(design.DesignError) as e:
        design.load(write(tmp_path, case(bad), "bad.yaml"))
    msg = str(e.value)
    assert "bad.yaml" in msg and f": {field}: " in msg, msg
    assert "\n" not in msg
    design.load(write(tmp_path, case(good), "good.yaml"))


def comp(w, l):
    raw = with_ctrl()
    raw["ctrl"]["comp"] = {"w": w, "l": l}
    return raw


@pytest.mark.parametrize("w,l", [(75.005, 75.0), (75.0, 75.005)])
def test_mim_area_above_mim_g(tmp_path, w, l):
    with pytest.raises(design.DesignError, match=r"ctrl\.comp: .* um2 is above .*5625 um2 \(MIM\.g\)"):
        design.load(write(tmp_path, comp(w, l)))
    assert design.load(write(tmp_path, comp(75.0, 75.0))).ctrl["comp"] == design.Passive(75.0, 75.0)


def test_mim_area_below_mim_f(tmp_path):
    # MIM.a lets both sides down to 1.14 um, which gives 1.2996 um2, just under MIM.f's 1.3 um2,
    # so the area rule still bites at the narrowest square: one more grid step on a side clears it.
    with pytest.raises(design.DesignError, match=r"ctrl\.comp: 1\.2996 um2 is below .*\(MIM\.f\)"):
        design.load(write(tmp_path, comp(1.14, 1.14)))
    for w, l in ((1.14, 1.145), (1.145, 1.14)):
        assert design.load(write(tmp_path, comp(w, l))).ctrl["comp"] == design.Passive(w, l)


def test_ctrl_width_per_finger(tmp_path):
    raw = with_ctrl()
    raw["ctrl"]["bias_p"] = {"w": 2.32, "l": 1.0, "nf": 16}      # 0.145 um a finger
    with pytest.raises(design.DesignError, match=r"ctrl\.bias_p\.w: .*a finger"):
        design.load(write(tmp_path, raw))
    raw["ctrl"]["bias_p"]["w"] = 2.4
    assert design.load(write(tmp_path, raw)).ctrl["bias_p"].wf == pytest.approx(0.15)


@pytest.mark.parametrize("field,value,match", [
    ("ctrl.res.w", 0.502, r"ctrl\.res\.w: .*grid"),
    ("ctrl.res.l", 130.001, r"ctrl\.res\.l: .*grid"),
    ("ctrl.comp.l", 8.003, r"ctrl\.comp\.l: .*grid"),
    ("ctrl.servo.l", 0.502, r"ctrl\.servo\.l: .*grid"),
    ("ctrl.spare", {"w": 1.0, "l": 1.0, "nf": 1}, r"ctrl\.spare: unknown key"),
    ("ctrl.kick", KeyError, r"ctrl\.kick: missing"),
    ("ctrl.res", KeyError, r"ctrl\.res: missing"),
    ("ctrl.res", 67.0, r"ctrl\.res: expected a mapping of w, l"),
    ("ctrl.bias_n", [1.0, 0.5, 1], r"ctrl\.bias_n: expected a mapping of w, l, nf"),
    ("ctrl", ["bias_n"], r"ctrl: expected a mapping"),
    ("ctrl.res.w", "0.5u", r"ctrl\.res\.w: expected a number"),
    ("ctrl.comp.l", float("nan"), r"ctrl\.comp\.l: expected a number"),
    ("ctrl.comp.w", True, r"ctrl\.comp\.w: expected a number"),
    ("ctrl.res.l", KeyError, r"ctrl\.res\.l: missing"),
    ("ctrl.res.nf", 1, r"ctrl\.res\.nf: unknown key"),
    ("ctrl.servo.nf", 4.0, r"ctrl\.servo\.nf: expected a whole number"),
    ("ctrl.servo.w", None, r"ctrl\.servo\.w: expected a number"),
])
def test_bad_ctrl_fields(tmp_path, field, value, match):
    with pytest.raises(design.DesignError, match=match):
        design.load(write(tmp_path, changed(field, value, with_ctrl())))


def test_ctrl_section_may_be_left_out_but_not_emptied(tmp_path):
    assert design.load(write(tmp_path, base())).ctrl is None
    raw = with_ctrl()
    raw["ctrl"] = {}
    with pytest.raises(design.DesignError, match=r"ctrl\.bias_n: missing"):
        design.load(write(tmp_path, raw))
    text = open(BASE).read() + "ctrl:\n"
    with pytest.raises(design.DesignError, match=r"ctrl: expected a mapping"):
        design.load(write(tmp_path, text))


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


# the sizer's keys: sense, its record and the predicted f per pairing

def test_sized_design_reads_its_prediction():
    d = design.load(VCO)
    assert d.sense == "rising" and d.sized["spec"] == "specs/vco.yaml"
    assert len(d.prediction) == 11
    for row in d.prediction.values():
        assert len(row["f"]) == 9 and row["idd_fmax_ma"] > 0
    assert design.load(BASE).prediction is None and design.load(BASE).sense is None


PREDICTION = {"tt_1.20V_27C": {"f": [100.0, None, 300.0], "idd_fmax_ma": 0.9}}


@pytest.mark.parametrize("field,value,words", [
    ("operating.sense", "sideways", "expected rising or falling"),
    ("sized", [1, 2], "expected a mapping"),
    ("prediction", {}, "expected a mapping of pairings"),
    ("prediction", {"tt": [1, 2]}, "expected a mapping of f and idd_fmax_ma"),
    ("prediction", {"tt": {"f": [1.0, 2.0], "idd_fmax_ma": 1.0, "vg": 1}}, "unknown key"),
    ("prediction", {"tt": {"f": [1.0, 2.0]}}, "missing"),
    ("prediction", {"tt": {"f": [1.0], "idd_fmax_ma": 1.0}}, "list of f"),
    ("prediction", {"tt": {"f": [1.0, "fast"], "idd_fmax_ma": 1.0}}, "expected a number"),
    ("prediction", {"tt": {"f": [1.0, 2.0], "idd_fmax_ma": float("nan")}}, "expected a number"),
])
def test_sizer_keys_garbled(tmp_path, field, value, words):
    with pytest.raises(design.DesignError, match=words):
        design.load(write(tmp_path, changed(field, value)))


def test_sizer_keys_good(tmp_path):
    raw = changed("prediction", PREDICTION)
    raw["operating"]["sense"] = "falling"
    raw["sized"] = {"seed": 1}
    d = design.load(write(tmp_path, raw))
    assert d.prediction["tt_1.20V_27C"]["f"] == [100.0, None, 300.0] and d.sense == "falling"
