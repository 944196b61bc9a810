"""regora annotate and xschem/netlist.sh: sizes from the design point into the drawings and the netlists.

Every test works on a copy of xschem/ under tmp_path; the repository's files are only read.
The netlist tests run xschem and the kit's symbols; without them they fail.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys

import pytest
import yaml

from regora import annotate, design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "designs")
VCO = os.path.join(ROOT, "designs", "vco.yaml")
REGORA = os.path.join(os.path.dirname(sys.executable), "regora")
PINS = "inp inn outp outn vg vbn VDD VSS"
CTRL_PINS = "vctrl vg vbn en vbt vbt5 kick VDD VSS"
# instance -> (drain, gate, source, bulk, model, device group), as xschem/dcell.sch draws it
DEVICES = {
    "MN1": ("outn", "inp", "tail", "VSS", "sg13_lv_nmos", "pair"),
    "MN2": ("outp", "inn", "tail", "VSS", "sg13_lv_nmos", "pair"),
    "MP1": ("outp", "vg", "VDD", "VDD", "sg13_lv_pmos", "load"),
    "MP2": ("outn", "vg", "VDD", "VDD", "sg13_lv_pmos", "load"),
    "MN0": ("tail", "vbn", "VSS", "VSS", "sg13_lv_nmos", "tail"),
    "MD1": ("tail", "tail", "tail", "VSS", "sg13_lv_nmos", "pair"),
    "MD2": ("tail", "tail", "tail", "VSS", "sg13_lv_nmos", "pair"),
}
DUMMIES = {"MD1", "MD2"}
# instance -> (nodes, model), as xschem/ctrl.sch draws it; MOS d g s b, rppd p m body, cmim top bottom
CTRL_DEVICES = {
    "MB1": (("vbp", "vbn", "VSS", "VSS"), "sg13_lv_nmos"),
    "MB2": (("vbp", "vbp", "VDD", "VDD"), "sg13_lv_pmos"),
    "MT": (("ot", "vbp", "VDD", "VDD"), "sg13_lv_pmos"),
    "MA": (("oa", "vr", "ot", "ot"), "sg13_lv_pmos"),
    "MB": (("ob", "vctrl", "ot", "ot"), "sg13_lv_pmos"),
    "MC": (("oa", "oa", "VSS", "VSS"), "sg13_lv_nmos"),
    "MD": (("ob", "oa", "VSS", "VSS"), "sg13_lv_nmos"),
    "ME": (("og", "ob", "VSS", "VSS"), "sg13_lv_nmos"),
    "MF": (("og", "vbp", "VDD", "VDD"), "sg13_lv_pmos"),
    "CC": (("og", "ob"), "cap_cmim"),
    "MS": (("xd", "og", "vr", "VSS"), "sg13_lv_nmos"),
    "R1": (("vr", "VSS", "VSS"), "rppd"),
    "MO": (("xd", "vbp", "VDD", "VDD"), "sg13_lv_pmos"),
    "MP1": (("xd", "xd", "VDD", "VDD"), "sg13_lv_pmos"),
    "MP2": (("yd", "xd", "VDD", "VDD"), "sg13_lv_pmos"),
    "MN1": (("yd", "yd", "VSS", "VSS"), "sg13_lv_nmos"),
    "MN2": (("vg", "yd", "VSS", "VSS"), "sg13_lv_nmos"),
    "MR": (("vg", "vg", "VDD", "VDD"), "sg13_lv_pmos"),
    "MI1": (("enb", "en", "VSS", "VSS"), "sg13_lv_nmos"),
    "MI3": (("e5b", "nd", "VSS", "VSS"), "sg13_lv_nmos"),
    "MI5": (("e5", "e5b", "VSS", "VSS"), "sg13_lv_nmos"),
    "MI2": (("enb", "en", "VDD", "VDD"), "sg13_lv_pmos"),
    "MI4": (("e5b", "nd", "VDD", "VDD"), "sg13_lv_pmos"),
    "MI6": (("e5", "e5b", "VDD", "VDD"), "sg13_lv_pmos"),
    "MG1": (("vbt", "en", "vbn", "VSS"), "sg13_lv_nmos"),
    "MG4": (("vbt5", "e5", "vbn", "VSS"), "sg13_lv_nmos"),
    "MG2": (("vbt", "enb", "vbn", "VDD"), "sg13_lv_pmos"),
    "MG5": (("vbt5", "e5b", "vbn", "VDD"), "sg13_lv_pmos"),
    "MG3": (("vbt", "enb", "VSS", "VSS"), "sg13_lv_nmos"),
    "MG6": (("vbt5", "e5b", "VSS", "VSS"), "sg13_lv_nmos"),
    "MD1": (("nd", "enb", "VSS", "VSS"), "sg13_lv_nmos"),
    "MI7": (("kg", "enb", "VSS", "VSS"), "sg13_lv_nmos"),
    "MI8": (("kg", "e5", "VSS", "VSS"), "sg13_lv_nmos"),
    "MI9": (("nk", "enb", "VDD", "VDD"), "sg13_lv_pmos"),
    "MI10": (("kg", "e5", "nk", "VDD"), "sg13_lv_pmos"),
    "MK": (("kick", "kg", "VSS", "VSS"), "sg13_lv_nmos"),
    "MD2": (("nx", "vbp", "VDD", "VDD"), "sg13_lv_pmos"),
    "MD3": (("nd", "enb", "nx", "VDD"), "sg13_lv_pmos"),
    "MDC": (("VDD", "nd", "VDD", "VDD"), "sg13_lv_pmos"),
}


@pytest.fixture
def work(tmp_path):
    """A copy of xschem/ at tmp_path/xschem; netlist.sh writes tmp_path/netlist/."""
    shutil.copytree(os.path.join(ROOT, "xschem"), tmp_path / "xschem")
    return tmp_path


def regora_annotate(design_path, xschem_dir):
    return subprocess.run([REGORA, "annotate", str(design_path), "--xschem", str(xschem_dir)],
                          capture_output=True, text=True)


def netlist(work_dir, cell="dcell", **env):
    # HOME without .xschem, as in CI: netlist.sh must make it.
    e = dict(os.environ, HOME=str(work_dir / "home"), **env)
    return subprocess.run(["bash", str(work_dir / "xschem" / "netlist.sh"), cell],
                          capture_output=True, text=True, env=e)


def instance_attrs(sch_text, symbols=r"sg13_lv_[np]mos|rppd|cap_cmim"):
    """Instance name -> {key: value} for the kit instances of a drawing."""
    out = {}
    for m in re.finditer(rf"^C \{{sg13g2_pr/(?:{symbols})\.sym\}} \S+ \S+ \S+ \S+ \{{([^}}]*)\}}",
                         sch_text, re.M):
        attrs = dict(kv.split("=", 1) for kv in m.group(1).split())
        out[attrs["name"]] = attrs
    return out


def device_lines(spice_text):
    """Instance name (without the X prefix) -> (nodes, model, {parameter: value})."""
    out = {}
    for line in spice_text.splitlines():
        if not line.startswith(("XM", "XC", "XR")):
            continue
        f = line.split()
        words = [w for w in f if "=" not in w]
        params = dict(p.split("=", 1) for p in f if "=" in p)
        out[f[0][1:]] = (tuple(words[1:-1]), words[-1], params)
    return out


def um(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def metres_um(text):
    assert text.endswith("e-6"), text
    return float(text[:-3])


def vco_with(tmp_path, **groups):
    """designs/vco.yaml with some ctrl groups replaced, written under tmp_path."""
    with open(VCO) as fh:
        raw = yaml.safe_load(fh)
    raw["ctrl"].update(groups)
    path = tmp_path / "point.yaml"
    path.write_text(yaml.safe_dump(raw, sort_keys=False))
    return path


def spread_sizes(tmp_path):
    """designs/vco.yaml with a size of its own in every ctrl group, so a swapped group shows."""
    groups = {}
    for i, (group, (_names, kind)) in enumerate(design.CTRL_GROUPS.items()):
        if kind == "rppd":
            groups[group] = {"w": 0.6, "l": 101.5}
        elif kind == "cmim":
            groups[group] = {"w": 9.5, "l": 7.25}
        else:
            groups[group] = {"w": round(0.5 * (i + 1), 3), "l": round(0.13 + 0.01 * i, 3), "nf": 1}
    return vco_with(tmp_path, **groups)


# bad design points and drawings

@pytest.mark.parametrize("case, field", [
    ("missing.yaml", "file"),
    ("unknown_key.yaml", "dcell.pair.width"),
    ("w_below_min.yaml", "dcell.pair.w"),
    ("l_below_min.yaml", "dcell.load.l"),
    ("diode_loads.yaml", "dcell.diode"),
])
def test_bad_design_stops_with_one_line_and_writes_nothing(work, case, field):
    path = os.path.join(CASES, case) if case != "missing.yaml" else str(work / "missing.yaml")
    xdir = work / "xschem"
    before = {name: (xdir / name).read_bytes() for name in os.listdir(xdir)}
    r = regora_annotate(path, xdir)
    assert r.returncode == 2, r.stderr
    lines = r.stderr.splitlines()
    assert len(lines) == 1, r.stderr
    assert path in lines[0]
    assert f": {field}: " in lines[0], lines[0]
    assert r.stdout == ""
    assert {name: (xdir / name).read_bytes() for name in os.listdir(xdir)} == before


def test_diode_group_is_refused_because_the_drawing_has_none(work):
    r = regora_annotate(os.path.join(CASES, "diode_loads.yaml"), work / "xschem")
    assert r.returncode == 2
    assert "has no diode loads" in r.stderr, r.stderr


def drop_instance(text, name):
    kept = [ln for ln in text.splitlines(keepends=True) if not re.search(rf"\{{name={name} ", ln)]
    assert len(kept) == len(text.splitlines()) - 1, name
    return "".join(kept)


@pytest.mark.parametrize("name, group", [("MK", "ctrl.kick"), ("R1", "ctrl.res"), ("CC", "ctrl.comp"),
                                         ("MI5", "ctrl.logic_n")])
def test_ctrl_drawing_missing_an_instance_is_refused(work, name, group):
    xdir = work / "xschem"
    sch = xdir / "ctrl.sch"
    sch.write_text(drop_instance(sch.read_text(), name))
    before = {n: (xdir / n).read_bytes() for n in os.listdir(xdir)}
    r = regora_annotate(VCO, xdir)
    assert r.returncode == 2
    assert r.stderr == f"regora annotate: {sch}: {name}: instance not in the drawing " \
                       f"(device group {group})\n"
    # dcell.sch is checked first but must not be written either
    assert {n: (xdir / n).read_bytes() for n in os.listdir(xdir)} == before


@pytest.mark.parametrize("name, drawn, expected", [
    ("R1", "sg13g2_pr/rhigh.sym", "sg13g2_pr/rppd.sym"),
    ("CC", "sg13g2_pr/cap_cmom.sym", "sg13g2_pr/cap_cmim.sym"),
    ("MS", "sg13g2_pr/sg13_lv_pmos.sym", "sg13g2_pr/sg13_lv_nmos.sym"),
    ("MR", "sg13g2_pr/sg13_hv_pmos.sym", "sg13g2_pr/sg13_lv_pmos.sym"),
])
def test_ctrl_drawing_with_a_swapped_symbol_is_refused(work, name, drawn, expected):
    xdir = work / "xschem"
    sch = xdir / "ctrl.sch"
    text, count = re.subn(rf"^C \{{{re.escape(expected)}\}}(?= .*\{{name={name} )",
                          f"C {{{drawn}}}", sch.read_text(), flags=re.M)
    assert count == 1
    sch.write_text(text)
    before = (xdir / "dcell.sch").read_bytes()
    r = regora_annotate(VCO, xdir)
    assert r.returncode == 2
    assert r.stderr == f"regora annotate: {sch}: {name}: drawn with {drawn}, expected {expected}\n"
    assert (xdir / "dcell.sch").read_bytes() == before
    assert sch.read_text() == text


def test_instance_drawn_twice_is_refused(work):
    xdir = work / "xschem"
    sch = xdir / "ctrl.sch"
    text = sch.read_text()
    record = next(ln for ln in text.splitlines(keepends=True) if "{name=MO " in ln)
    sch.write_text(text + record.replace(" -350 0 0 ", " -350 0 1 ", 1))
    r = regora_annotate(VCO, xdir)
    assert r.returncode == 2
    assert r.stderr == f"regora annotate: {sch}: MO: drawn twice\n"


def test_ctrl_section_without_its_drawing_is_refused(work):
    xdir = work / "xschem"
    os.remove(xdir / "ctrl.sch")
    before = (xdir / "dcell.sch").read_bytes()
    r = regora_annotate(VCO, xdir)
    assert r.returncode == 2
    assert r.stderr == f"regora annotate: {xdir / 'ctrl.sch'}: file: no such schematic\n"
    assert (xdir / "dcell.sch").read_bytes() == before


# the delay cell

def test_kit_minimum_passes_and_reannotating_is_byte_identical(work):
    xdir = work / "xschem"
    case = os.path.join(CASES, "kit_minimum.yaml")
    ctrl_before = (xdir / "ctrl.sch").read_bytes()
    r = regora_annotate(case, xdir)
    assert r.returncode == 0, r.stderr
    # no ctrl section: ctrl.sch is left alone
    assert r.stdout == f"regora annotate: wrote {xdir / 'dcell.sch'}\n"
    assert (xdir / "ctrl.sch").read_bytes() == ctrl_before
    first = (xdir / "dcell.sch").read_bytes()
    attrs = instance_attrs(first.decode())
    assert sorted(attrs) == sorted(DEVICES)
    for name, a in attrs.items():
        assert (a["w"], a["l"], a["ng"], a["m"]) == ("0.15u", "0.13u", "1", "1"), name
    r = regora_annotate(case, xdir)
    assert r.returncode == 0, r.stderr
    assert (xdir / "dcell.sch").read_bytes() == first


def test_design_without_ctrl_needs_no_ctrl_drawing(work):
    xdir = work / "xschem"
    os.remove(xdir / "ctrl.sch")
    r = regora_annotate(os.path.join(CASES, "no_diode.yaml"), xdir)
    assert r.returncode == 0, r.stderr
    assert sorted(os.listdir(xdir)) == sorted(n for n in os.listdir(os.path.join(ROOT, "xschem"))
                                              if n != "ctrl.sch")


def test_drawing_has_no_diode_loads():
    text = open(os.path.join(ROOT, "xschem", "dcell.sch")).read()
    assert not re.search(r"name=MP[34]\b", text)
    assert "vctrl" not in text
    assert "{name=vg dir=in}" in open(os.path.join(ROOT, "xschem", "dcell.sym")).read()


def test_annotate_changes_only_the_sizes(work):
    """Annotating touches the w, l, ng, m (and rppd's b) of the kit instances and nothing else."""
    xdir = work / "xschem"
    before = {c: (xdir / f"{c}.sch").read_text() for c in ("dcell", "ctrl")}
    r = regora_annotate(spread_sizes(work), xdir)
    assert r.returncode == 0, r.stderr
    strip = re.compile(r"(?<=\s)(w|l|ng|m|b)=\S+(?=[\s}])")
    for cell, text in before.items():
        after = (xdir / f"{cell}.sch").read_text()
        assert strip.sub("", text) == strip.sub("", after), cell
    assert (xdir / "ctrl.sch").read_text() != before["ctrl"]


def test_vco_design_point_reaches_the_netlist(work):
    d = design.load(VCO)
    with open(VCO) as fh:
        raw = yaml.safe_load(fh)
    pair, l_max = raw["dcell"]["pair"], raw["dummies"]["l_max"]
    assert pair["nf"] % 2 == 0, "an odd pair has no dummy on tail at its drain end"
    xdir = work / "xschem"
    r = regora_annotate(VCO, xdir)
    assert r.returncode == 0, r.stderr
    r = netlist(work)
    assert r.returncode == 0, r.stdout + r.stderr
    text = (work / "netlist" / "dcell.spice").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "generated" in lines[0]
    assert lines[1].startswith("* ") and "make netlist" in lines[1]
    assert f".subckt dcell {PINS}" in lines
    assert lines[-1] == ".ends"
    assert str(work) not in text and ROOT not in text
    got = device_lines(text)
    assert sorted(got) == sorted(DEVICES)
    for name, (dn, gn, sn, bn, model, group) in DEVICES.items():
        nodes, mdl, p = got[name]
        dev = d.groups[group]
        w, l, nf = dev.w, dev.l, dev.nf
        if name in DUMMIES:
            # both row ends of the pair devices, one pair finger each, L up to the cap
            w, l, nf = 2 * pair["w"] / pair["nf"], min(pair["l"], l_max), 2
        assert nodes == (dn, gn, sn, bn), name
        assert mdl == model, name
        assert um(p["w"]) == pytest.approx(w, abs=1e-9), name
        assert um(p["l"]) == pytest.approx(l, abs=1e-9), name
        assert int(p["ng"]) == nf, name
        assert p["m"] == "1", name


# the control path

def test_every_ctrl_instance_gets_its_size(work):
    path = spread_sizes(work)
    d = design.load(str(path))
    xdir = work / "xschem"
    r = regora_annotate(path, xdir)
    assert r.returncode == 0, r.stderr
    assert r.stdout == (f"regora annotate: wrote {xdir / 'dcell.sch'}\n"
                        f"regora annotate: wrote {xdir / 'ctrl.sch'}\n")
    attrs = instance_attrs((xdir / "ctrl.sch").read_text())
    assert sorted(attrs) == sorted(CTRL_DEVICES)
    seen = set()
    for name, kind, group, size in d.ctrl_devices():
        a = attrs[name]
        seen.add(name)
        assert a["m"] == "1", name
        if kind in ("rppd", "cmim"):
            assert (metres_um(a["w"]), metres_um(a["l"])) == (size.w, size.l), name
            assert ("b" in a) == (kind == "rppd") and a.get("b", "0") == "0", name
        else:
            assert (um(a["w"]), um(a["l"]), int(a["ng"])) == (size.w, size.l, size.nf), name
    assert seen == set(CTRL_DEVICES)


def test_ctrl_netlist_carries_the_design_point(work):
    path = spread_sizes(work)
    d = design.load(str(path))
    r = regora_annotate(path, work / "xschem")
    assert r.returncode == 0, r.stderr
    r = netlist(work, cell="ctrl")
    assert r.returncode == 0, r.stdout + r.stderr
    text = (work / "netlist" / "ctrl.spice").read_text()
    assert f".subckt ctrl {CTRL_PINS}" in text.splitlines()
    got = device_lines(text)
    assert list(got) == list(CTRL_DEVICES)
    sizes = {name: (kind, size) for name, kind, _group, size in d.ctrl_devices()}
    for name, (nodes, model) in CTRL_DEVICES.items():
        found_nodes, found_model, p = got[name]
        assert (found_nodes, found_model) == (nodes, model), name
        kind, size = sizes[name]
        assert p["m"] == "1", name
        if kind in ("rppd", "cmim"):
            # the kit's rppd and cap_cmim subcircuits take metres
            assert float(p["w"]) == pytest.approx(size.w * 1e-6, rel=1e-12), name
            assert float(p["l"]) == pytest.approx(size.l * 1e-6, rel=1e-12), name
            assert "ng" not in p
            if kind == "rppd":
                assert p["b"] == "0"
        else:
            assert um(p["w"]) == pytest.approx(size.w, abs=1e-9), name
            assert um(p["l"]) == pytest.approx(size.l, abs=1e-9), name
            assert int(p["ng"]) == size.nf, name


@pytest.mark.parametrize("x, text", [(0.5, "0.5e-6"), (130.0, "130.0e-6"), (8.0, "8.0e-6"),
                                     (1.145, "1.145e-6"), (0.005, "0.005e-6"), (1.1449999, "1.145e-6")])
def test_metres_as_written(x, text):
    assert annotate._metres(x) == text


# the committed files

@pytest.mark.parametrize("cell", ["dcell", "ctrl"])
def test_committed_drawing_carries_designs_vco(work, cell):
    """xschem/CELL.sch as committed is what annotating designs/vco.yaml gives."""
    xdir = work / "xschem"
    r = regora_annotate(VCO, xdir)
    assert r.returncode == 0, r.stderr
    committed = open(os.path.join(ROOT, "xschem", f"{cell}.sch"), "rb").read()
    assert (xdir / f"{cell}.sch").read_bytes() == committed, \
        f"xschem/{cell}.sch is stale: run regora annotate designs/vco.yaml and make netlist"


@pytest.mark.parametrize("cell", ["dcell", "ring", "ctrl"])
def test_committed_netlist_is_reproduced(work, cell):
    """netlist/CELL.spice as committed is what xschem/netlist.sh makes from xschem/CELL.sch."""
    r = netlist(work, cell=cell)
    assert r.returncode == 0, r.stdout + r.stderr
    committed = open(os.path.join(ROOT, "netlist", f"{cell}.spice"), "rb").read()
    assert (work / "netlist" / f"{cell}.spice").read_bytes() == committed, \
        f"netlist/{cell}.spice is stale: run make netlist"


def test_ring_ports_and_tail_nets():
    text = open(os.path.join(ROOT, "netlist", "ring.spice")).read().splitlines()
    assert ".subckt ring outp outn vg vbn vbn5 VDD VSS" in text
    tails = {ln.split()[0]: ln.split()[6] for ln in text if re.match(r"x[1-5] ", ln)}
    assert tails == {"x1": "vbn", "x2": "vbn", "x3": "vbn", "x4": "vbn", "x5": "vbn5"}


def test_netlist_fails_without_the_kit(work):
    r = netlist(work, PDK_ROOT=str(work / "nokit"))
    assert r.returncode != 0
    assert "nokit" in r.stderr
    assert not (work / "netlist" / "dcell.spice").exists()


def test_netlist_fails_on_a_missing_cell(work):
    r = netlist(work, cell="nocell")
    assert r.returncode != 0
    assert "nocell" in r.stderr
    assert not (work / "netlist").exists()


@pytest.mark.parametrize("nf,l,l_max,ng,w,dummy_l", [
    (2, 0.13, 0.5, 2, 2.0, 0.13),     # both row ends are sources
    (3, 0.13, 0.5, 1, 1.0, 0.13),     # one end is a drain: its dummy is not on tail
    (2, 0.5, 0.5, 2, 2.0, 0.5),       # at the design point's cap
    (2, 0.505, 0.5, 2, 2.0, 0.5),     # just past it
    (2, 0.5, 0.3, 2, 2.0, 0.3),       # a shorter cap in the design point
])
def test_pair_dummies_as_drawn(tmp_path, nf, l, l_max, ng, w, dummy_l):
    text = open(os.path.join(CASES, "control_path.yaml")).read()
    drawn = "pair:  {w: 4.0, l: 0.13, nf: 2}"
    assert text.count(drawn) == 1
    text = text.replace(drawn, f"pair:  {{w: {nf * 1.0}, l: {l}, nf: {nf}}}")
    text = re.sub(r"^  l_max: 0\.5\b", f"  l_max: {l_max}", text, count=1, flags=re.M)
    assert f"nf: {nf}" in text and f"l_max: {l_max}" in text
    path = tmp_path / "point.yaml"
    path.write_text(text)
    got = annotate.sizes(design.load(str(path)))
    for name in DUMMIES:
        assert got[name] == {"w": f"{w:g}u", "l": f"{dummy_l:g}u", "ng": str(ng), "m": "1"}
