"""`make gds`: bad design points stop it with one line and exit 2; the kit's minimum is drawn,
with the ports in the order of the netlists and of signoff.

Each run writes into a folder under tmp_path (GDS_DIR), never into build/gds.
"""
from __future__ import annotations

import os
import re
import subprocess
import tomllib

import klayout.db as db
import pytest

from layout.cells import dcell, ring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "designs")
PORTS = {"dcell": ("inp", "inn", "outp", "outn", "vg", "vbn", "VDD", "VSS"),
         "ring": ("outp", "outn", "vg", "vbn", "vbn5", "VDD", "VSS")}


def make_gds(design_path, out_dir):
    # a fresh make, not a sub-make of `make test`
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run(["make", "-s", "--no-print-directory", "gds", f"DESIGN={design_path}",
                           f"GDS_DIR={out_dir}"], cwd=ROOT, capture_output=True, text=True, env=env)


@pytest.mark.parametrize("case,field", [
    ("missing.yaml", "file"),
    ("unknown_key.yaml", "dcell.pair.width"),
    ("w_below_min.yaml", "dcell.pair.w"),
    ("l_below_min.yaml", "dcell.load.l"),
])
def test_bad_design_stops_make_gds(tmp_path, case, field):
    path = os.path.join(CASES, case) if case != "missing.yaml" else str(tmp_path / "missing.yaml")
    out = tmp_path / "gds"
    r = make_gds(path, out)
    assert r.returncode == 2, r.stderr
    # make adds its own "make: *** ... Error 2" line; the tool says one line
    ours = [ln for ln in r.stderr.splitlines() if not re.match(r"make(\[\d+\])?: ", ln)]
    assert len(ours) == 1, r.stderr
    assert path in ours[0] and f": {field}:" in ours[0], ours[0]
    assert not out.exists() or os.listdir(out) == []


def test_design_with_diode_loads_stops_make_gds(tmp_path):
    path = os.path.join(CASES, "diode_loads.yaml")
    out = tmp_path / "gds"
    r = make_gds(path, out)
    assert r.returncode == 2, r.stderr
    ours = [ln for ln in r.stderr.splitlines() if not re.match(r"make(\[\d+\])?: ", ln)]
    assert len(ours) == 1, r.stderr
    assert path in ours[0] and ": dcell.diode:" in ours[0] and "no diode loads" in ours[0], ours[0]
    assert not out.exists() or os.listdir(out) == []


def labels(path):
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    found = set()
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype == 25:
            found |= {s.text_string for s in top.shapes(li).each() if s.is_text()}
    return top.name, found


def test_kit_minimum_is_drawn(tmp_path):
    out = tmp_path / "gds"
    r = make_gds(os.path.join(CASES, "kit_minimum.yaml"), out)
    assert r.returncode == 0, r.stderr
    assert sorted(os.listdir(out)) == ["dcell.gds", "ring.gds"]
    for name, ports in PORTS.items():
        assert labels(out / f"{name}.gds") == (name, set(ports))


def test_port_order_agrees_with_netlist_and_signoff():
    assert dcell.PORTS == PORTS["dcell"] and ring.PORTS == PORTS["ring"]
    with open(os.path.join(ROOT, "signoff", "vco.toml"), "rb") as fh:
        config = tomllib.load(fh)
    ports = {c["name"]: tuple(c["ports"].split()) for c in config["cell"]}
    for name, order in PORTS.items():
        assert ports[name] == order, name
        text = open(os.path.join(ROOT, "netlist", f"{name}.spice")).read()
        subckt = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
        assert subckt and tuple(subckt.group(1).split()) == order, name


def test_ring_places_five_cells_mirrored_after_crossed_links(tmp_path):
    out = tmp_path / "gds"
    assert make_gds(os.path.join(ROOT, "designs", "vco.yaml"), out).returncode == 0
    ly = db.Layout()
    ly.read(str(out / "ring.gds"))
    placed = sorted((i.trans.disp.x, i.trans.is_mirror()) for i in ly.top_cell().each_inst())
    assert [ly.cell(i.cell_index).name for i in ly.top_cell().each_inst()] == ["dcell"] * 5
    # cells 1 to 5 left to right; links 1-2 and 3-4 crossed, 5-1 closes the loop
    assert [m for _x, m in placed] == [False, True, True, False, False]


def test_layout_is_repeatable(tmp_path):
    """Two builds of the default design give the same shapes."""
    a, b = tmp_path / "a", tmp_path / "b"
    for d in (a, b):
        assert make_gds(os.path.join(ROOT, "designs", "vco.yaml"), d).returncode == 0
    for name in PORTS:
        la, lb = db.Layout(), db.Layout()
        la.read(str(a / f"{name}.gds"))
        lb.read(str(b / f"{name}.gds"))
        assert db.LayoutDiff().compare(la, lb), f"two builds of {name} from designs/vco.yaml differ"
