"""regora annotate and xschem/netlist.sh: sizes from the design point into the drawing and the netlist.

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

from regora import annotate, design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "designs")
VCO = os.path.join(ROOT, "designs", "vco.yaml")
REGORA = os.path.join(os.path.dirname(sys.executable), "regora")
PINS = "inp inn outp outn vctrl vbn VDD VSS"
# instance -> (drain, gate, source, bulk, model, device group), as xschem/dcell.sch draws it
DEVICES = {
    "MN1": ("outn", "inp", "tail", "VSS", "sg13_lv_nmos", "pair"),
    "MN2": ("outp", "inn", "tail", "VSS", "sg13_lv_nmos", "pair"),
    "MP1": ("outp", "vctrl", "VDD", "VDD", "sg13_lv_pmos", "load"),
    "MP2": ("outn", "vctrl", "VDD", "VDD", "sg13_lv_pmos", "load"),
    "MP3": ("outp", "outp", "VDD", "VDD", "sg13_lv_pmos", "diode"),
    "MP4": ("outn", "outn", "VDD", "VDD", "sg13_lv_pmos", "diode"),
    "MN0": ("tail", "vbn", "VSS", "VSS", "sg13_lv_nmos", "tail"),
    "MD1": ("tail", "tail", "tail", "VSS", "sg13_lv_nmos", "pair"),
    "MD2": ("tail", "tail", "tail", "VSS", "sg13_lv_nmos", "pair"),
}
DUMMIES = {"MD1", "MD2"}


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


def instance_attrs(sch_text):
    """Instance name -> {key: value} for the MOS instances of a drawing."""
    out = {}
    for m in re.finditer(r"^C \{sg13g2_pr/sg13_lv_[np]mos\.sym\} \S+ \S+ \S+ \S+ \{([^}]*)\}",
                         sch_text, re.M):
        attrs = dict(kv.split("=", 1) for kv in m.group(1).split())
        out[attrs["name"]] = attrs
    return out


def device_lines(spice_text):
    """Instance name (without the X prefix) -> (nodes, model, {w, l, ng, m})."""
    out = {}
    for line in spice_text.splitlines():
        if not line.startswith("XM"):
            continue
        f = line.split()
        params = dict(p.split("=", 1) for p in f[6:])
        out[f[0][1:]] = (tuple(f[1:5]), f[5], params)
    return out


def um(text):
    assert text.endswith("u"), text
    return float(text[:-1])


@pytest.mark.parametrize("case, field", [
    ("missing.yaml", "file"),
    ("unknown_key.yaml", "dcell.pair.width"),
    ("w_below_min.yaml", "dcell.pair.w"),
    ("l_below_min.yaml", "dcell.load.l"),
    ("no_diode.yaml", "dcell.diode"),
])
def test_bad_design_stops_with_one_line_and_writes_nothing(work, case, field):
    path = os.path.join(CASES, case) if case != "missing.yaml" else str(work / "missing.yaml")
    xdir = work / "xschem"
    before = (xdir / "dcell.sch").read_bytes()
    listing = sorted(os.listdir(xdir))
    r = regora_annotate(path, xdir)
    assert r.returncode == 2, r.stderr
    lines = r.stderr.splitlines()
    assert len(lines) == 1, r.stderr
    assert path in lines[0]
    assert f": {field}: " in lines[0], lines[0]
    assert r.stdout == ""
    assert (xdir / "dcell.sch").read_bytes() == before
    assert sorted(os.listdir(xdir)) == listing


def test_kit_minimum_passes_and_reannotating_is_byte_identical(work):
    xdir = work / "xschem"
    case = os.path.join(CASES, "kit_minimum.yaml")
    r = regora_annotate(case, xdir)
    assert r.returncode == 0, r.stderr
    assert r.stdout == f"regora annotate: wrote {xdir / 'dcell.sch'}\n"
    first = (xdir / "dcell.sch").read_bytes()
    attrs = instance_attrs(first.decode())
    assert sorted(attrs) == sorted(DEVICES)
    for name, a in attrs.items():
        assert (a["w"], a["l"], a["ng"], a["m"]) == ("0.15u", "0.13u", "1", "1"), name
    r = regora_annotate(case, xdir)
    assert r.returncode == 0, r.stderr
    assert (xdir / "dcell.sch").read_bytes() == first


def test_annotate_changes_only_the_sizes(work):
    """Annotating touches the w, l, ng, m of the seven MOS instances and nothing else."""
    xdir = work / "xschem"
    before = (xdir / "dcell.sch").read_text()
    r = regora_annotate(os.path.join(CASES, "kit_minimum.yaml"), xdir)
    assert r.returncode == 0, r.stderr
    after = (xdir / "dcell.sch").read_text()
    strip = re.compile(r"(?<=\s)(w|l|ng|m)=\S+(?=[\s}])")
    assert strip.sub("", before) == strip.sub("", after)


def test_vco_design_point_reaches_the_netlist(work):
    d = design.load(VCO)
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
            # two end dummies of the 2-finger pair device, each one 2 um finger, L as the pair's
            w, l, nf = 4.0, 0.13, 2
        assert nodes == (dn, gn, sn, bn), name
        assert mdl == model, name
        assert um(p["w"]) == pytest.approx(w, abs=1e-9), name
        assert um(p["l"]) == pytest.approx(l, abs=1e-9), name
        assert int(p["ng"]) == nf, name
        assert p["m"] == "1", name


def test_committed_drawing_carries_designs_vco(work):
    """xschem/dcell.sch as committed is what annotating designs/vco.yaml gives."""
    xdir = work / "xschem"
    r = regora_annotate(VCO, xdir)
    assert r.returncode == 0, r.stderr
    committed = open(os.path.join(ROOT, "xschem", "dcell.sch"), "rb").read()
    assert (xdir / "dcell.sch").read_bytes() == committed, \
        "xschem/dcell.sch is stale: run regora annotate designs/vco.yaml and make netlist"


def test_committed_netlist_is_reproduced(work):
    """netlist/dcell.spice as committed is what xschem/netlist.sh makes from xschem/dcell.sch."""
    r = netlist(work)
    assert r.returncode == 0, r.stdout + r.stderr
    committed = open(os.path.join(ROOT, "netlist", "dcell.spice"), "rb").read()
    assert (work / "netlist" / "dcell.spice").read_bytes() == committed, \
        "netlist/dcell.spice is stale: run make netlist"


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
    text = open(VCO).read().replace("pair:  {w: 4.0, l: 0.13, nf: 2}",
                                    f"pair:  {{w: {nf * 1.0}, l: {l}, nf: {nf}}}")
    text = re.sub(r"^  l_max: 0\.5\b", f"  l_max: {l_max}", text, count=1, flags=re.M)
    assert f"nf: {nf}" in text and f"l_max: {l_max}" in text
    path = tmp_path / "point.yaml"
    path.write_text(text)
    got = annotate.sizes(design.load(str(path)))
    for name in DUMMIES:
        assert got[name] == {"w": f"{w:g}u", "l": f"{dummy_l:g}u", "ng": str(ng), "m": "1"}
