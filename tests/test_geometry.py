"""checks/geometry.py: every tech.py constant drawn at exactly its value, on the kit-minimum
design point and on designs/vco.yaml (dcell and ring), and the check's own short cases."""
from __future__ import annotations

import os
import re

import klayout.db as db
import pytest

from checks import geometry
from layout.primitives import tech as T
from layout.primitives.via import box, layer, via1_row
from regora import cli, design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGNS = {
    "kit_minimum": os.path.join(ROOT, "tests", "cases", "designs", "kit_minimum.yaml"),
    "vco": os.path.join(ROOT, "designs", "vco.yaml"),
}
# listed misses: constants no built cell draws at exactly their value yet
MISSES = {
    "V1_S": "regora:layout:V1_S: no cell of designs/vco.yaml places two Via1 cuts on one wire",
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("geometry")
    paths = []
    for name, design_path in DESIGNS.items():
        cli.main(["layout", design_path, "--out", str(out / name), "--cells", "dcell"])
        paths.append(str(out / name / "dcell.gds"))
    cli.main(["layout", DESIGNS["vco"], "--out", str(out / "vco"), "--cells", "ring"])
    paths.append(str(out / "vco" / "ring.gds"))
    return paths


@pytest.fixture(scope="module")
def cells(built):
    _constants, layers = geometry.load_constants(geometry.TECH)
    return [geometry.Cell(p, layers) for p in built]


def tech_and_design():
    values, _layers = geometry.load_constants(geometry.TECH)
    values.update(geometry.design_sizes(DESIGNS["vco"]))
    return values


@pytest.fixture(scope="module")
def constants():
    return tech_and_design()


def rows_by_name(constants, cells):
    return {r[0]: r for r in geometry.check(constants, cells)}


def all_constants():
    return sorted(tech_and_design())


@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(strict=True, reason=MISSES[n])) if n in MISSES else n
    for n in all_constants()])
def test_constant_is_drawn_exactly(name, constants, cells):
    _n, rule, value, measured, path, ok = rows_by_name(constants, cells)[name]
    assert ok, f"{name} ({rule}) is {value}, least drawn {measured} in {path}"


def moved(name, value, sign):
    if name == "DBU_UM":
        return value * 2 if sign > 0 else value / 2
    return value + sign * T.GRID


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(strict=True, reason=MISSES[n])) if n in MISSES else n
    for n in all_constants()])
def test_constant_moved_one_step_fails(name, sign, constants, cells):
    # only a constant that holds unmoved can show that a one-step move is seen
    assert rows_by_name(constants, cells)[name][5]
    copy = dict(constants)
    copy[name] = moved(name, constants[name], sign)
    assert not rows_by_name(copy, cells)[name][5]


def test_least_over_cells_in_either_order(constants, cells):
    # kit minimum: Cnt.f 140 nm beside its dog-bones; vco: 110 nm on plain fingers
    dcells = cells[:2]
    a = rows_by_name(constants, dcells)["CNT_GATE_S"]
    b = rows_by_name(constants, dcells[::-1])["CNT_GATE_S"]
    assert a[3] == b[3] == 110 and a[4] == b[4] == cells[1].path
    assert [c.measure("CNT_GATE_S") for c in dcells] == [140, 110]


def gate_rows(cell):
    """Gate lengths in nm, left to right, of every Activ row with three gates or more."""
    rows = set()
    for act in cell.regions["Activ"].each():
        if act.holes():
            continue
        gates = sorted((g.bbox() for g in (cell.gate & db.Region(act)).each()), key=lambda b: b.left)
        if len(gates) >= 3:
            rows.add(tuple(g.width() for g in gates))
    return rows


def test_rows_past_the_cap_end_in_dummies_at_it(cells):
    # checks/geometry.py measures dummies.l_max on rows like these only, so designs/vco.yaml needs one
    d = design.load(DESIGNS["vco"])
    cap = round(d.dummy_l_max * 1000)
    longer = {g: dev for g, dev in d.groups.items() if dev.l > d.dummy_l_max}
    assert longer, "no row of designs/vco.yaml has gates longer than its dummy cap"
    for cell in cells[1:]:
        rows = gate_rows(cell)
        for group, dev in longer.items():
            assert (cap,) + (round(dev.l * 1000),) * dev.nf + (cap,) in rows, (cell.path, group)
        assert geometry.dummy_length(cell) == cap


def test_kit_minimum_against_its_design_point(cells):
    # 0.15 um fingers, 0.13 um gates, every device one finger
    kit = cells[0]
    assert geometry.width(kit.regions["Activ"]) == 150
    assert geometry.width(kit.regions["GatPoly"]) == 130
    assert geometry.dummy_length(kit) is None


def test_cli_on_a_tech_copy_with_a_constant_moved(tmp_path, built, capsys):
    text = open(geometry.TECH).read()
    copy = tmp_path / "tech.py"
    copy.write_text(re.sub(r"^M1_S = 180\b", "M1_S = 185", text, count=1, flags=re.M))
    assert "M1_S = 185" in copy.read_text()
    assert geometry.main(["--tech", str(copy)] + built) == 1
    out = capsys.readouterr().out
    assert re.search(r"^M1_S .* 185 +180  FAIL", out, re.M), out


def test_cli_fails_on_an_unmeasured_constant(tmp_path, built, capsys):
    copy = tmp_path / "tech.py"
    copy.write_text(open(geometry.TECH).read() + "\nNEW_RULE = 100\n")
    assert geometry.main(["--tech", str(copy)] + built) == 1
    assert "NEW_RULE" in capsys.readouterr().out.splitlines()[-1]


def design_with_cap(tmp_path, l_max, name="point.yaml"):
    text = open(DESIGNS["vco"]).read()
    path = tmp_path / name
    path.write_text(re.sub(r"^  l_max: 0\.5\b", f"  l_max: {l_max}", text, count=1, flags=re.M))
    assert f"l_max: {l_max}" in path.read_text()
    return str(path)


@pytest.fixture(scope="module")
def capped(tmp_path_factory):
    # dcell of designs/vco.yaml with its dummies capped at 0.4 um, below the loads and the tail
    folder = tmp_path_factory.mktemp("capped")
    point = design_with_cap(folder, 0.4)
    cli.main(["layout", point, "--out", str(folder / "gds"), "--cells", "dcell"])
    return point, str(folder / "gds" / "dcell.gds")


@pytest.mark.parametrize("l_max", [0.395, 0.405])
def test_cli_on_a_design_with_its_dummy_cap_one_step_off(tmp_path, capped, capsys, l_max):
    _point, gds = capped
    assert geometry.main(["--design", design_with_cap(tmp_path, l_max), gds]) == 1
    out = capsys.readouterr().out
    assert re.search(rf"^dummies\.l_max .* {round(l_max * 1000)} +400  FAIL", out, re.M), out


def test_layout_of_a_changed_dummy_cap_against_each_design(capped, capsys):
    # held against its own design point and then against designs/vco.yaml; one dcell alone misses
    # other constants, so only the dummy row is read
    point, gds = capped
    cap = round(design.load(DESIGNS["vco"]).dummy_l_max * 1000)
    assert cap != 400
    capsys.readouterr()
    geometry.main(["--design", point, gds])
    assert re.search(r"^dummies\.l_max .* 400 +400  ok", capsys.readouterr().out, re.M)
    assert geometry.main(["--design", DESIGNS["vco"], gds]) == 1
    assert re.search(rf"^dummies\.l_max .* {cap} +400  FAIL", capsys.readouterr().out, re.M)


def test_missing_or_garbled_design_fails(tmp_path, built, capsys):
    assert geometry.main(["--design", str(tmp_path / "none.yaml")] + built) == 2
    assert "none.yaml: file: no such" in capsys.readouterr().err
    bad = design_with_cap(tmp_path, "half", "bad.yaml")
    assert geometry.main(["--design", bad] + built) == 2
    assert "dummies.l_max: expected a number" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, built, capsys):
    assert geometry.main([built[0], str(tmp_path / "none.gds")]) == 2
    assert "none.gds: no such GDS" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    assert geometry.main([str(bad)]) == 2
    assert "bad.gds" in capsys.readouterr().err


def test_missing_tech_fails(tmp_path, built, capsys):
    assert geometry.main(["--tech", str(tmp_path / "tech.py")] + built) == 2


def test_gds_with_no_via_fails_its_via_rules(tmp_path, built, constants):
    # the kit-minimum cell with Via1 taken out
    ly = db.Layout()
    ly.read(built[0])
    ly.clear_layer(ly.find_layer(*T.LAYERS["Via1"]))
    path = str(tmp_path / "novia.gds")
    ly.write(path)
    _c, layers = geometry.load_constants(geometry.TECH)
    rows = rows_by_name(constants, [geometry.Cell(path, layers)])
    for name in ("V1", "V1_S", "V1_M1_ENC", "V1_ENDCAP", "V1_M2_ENC", "V1_M2_ENDCAP"):
        assert rows[name][3] is None and not rows[name][5]


def small_layout():
    ly = db.Layout()
    ly.dbu = T.DBU_UM
    return ly, ly.create_cell("top")


def test_cut_sides_by_hand():
    # a 160 nm cut in a Metal1 box 10 nm off on the left, 50 on the right, 25 below, flush on top
    m1 = db.Region([db.Box(-10, -25, 210, 160)])
    sides = geometry.cut_sides(m1, db.Box(0, 0, 160, 160))
    assert sides == {"left": 10, "right": 50, "bottom": 25, "top": 0}
    enc = geometry.cut_enclosures(m1, db.Region(db.Box(0, 0, 160, 160)))
    assert [(e[0], e[1]) for e in enc] == [(0, 10)]


def test_endcap_taken_from_either_pair():
    # the same cut turned a quarter: the end cap now comes from the bottom and top pair
    m1 = db.Region([db.Box(0, -10, 185, 210)])
    sides = geometry.cut_sides(m1, db.Box(0, 0, 160, 160))
    assert sides == {"left": 0, "right": 25, "bottom": 10, "top": 50}
    enc = geometry.cut_enclosures(m1, db.Region(db.Box(0, 0, 160, 160)))
    assert [(e[0], e[1]) for e in enc] == [(0, 10)]


def test_cut_sides_across_two_shapes():
    # the cover is two abutting boxes; a gap 300 nm to the left ends the left side there
    m1 = db.Region([db.Box(-100, -50, 80, 210), db.Box(80, -50, 260, 210), db.Box(-600, -50, -300, 210)])
    sides = geometry.cut_sides(m1.merged(), db.Box(0, 0, 160, 160))
    assert sides == {"left": 100, "right": 100, "bottom": 50, "top": 50}


def test_uncovered_cut_is_left_out():
    m1 = db.Region([db.Box(0, 0, 100, 160)])
    assert geometry.cut_enclosures(m1, db.Region(db.Box(0, 0, 160, 160))) == []


def test_dummy_length_by_hand(tmp_path):
    # one Activ row: gates 500, 2000, 2000, 500 nm long; a second row of 130 nm gates
    ly, top = small_layout()
    act, poly = layer(ly, "Activ"), layer(ly, "GatPoly")
    box(top, act, 0, 0, 8000, 300)
    x = 300
    for length in (500, 2000, 2000, 500):
        box(top, poly, x, -180, x + length, 480)
        x += length + 500
    box(top, act, 0, 2000, 3000, 2300)
    for x in (300, 900, 1500):
        box(top, poly, x, 1820, x + 130, 2480)
    path = str(tmp_path / "rows.gds")
    ly.write(path)
    _c, layers = geometry.load_constants(geometry.TECH)
    assert geometry.dummy_length(geometry.Cell(path, layers)) == 500


def test_via_row_at_the_rule_pitch(tmp_path):
    # a 1500 nm bar takes (1500 - 2 * 145) // 410 + 1 = 3 cuts
    ly, top = small_layout()
    box(top, layer(ly, "Metal1"), 0, -145, 1500, 145)
    box(top, layer(ly, "Cont"), 0, 0, 160, 160)
    xs = via1_row(top, 0, 1500, 0)
    assert len(xs) == 3 and xs[1] - xs[0] == T.V1 + T.V1_S
    path = str(tmp_path / "row.gds")
    ly.write(path)
    _c, layers = geometry.load_constants(geometry.TECH)
    cell = geometry.Cell(path, layers)
    assert geometry.space(cell.regions["Via1"]) == T.V1_S


def test_misses_are_on_the_pending_list():
    pending = open(os.path.join(ROOT, "signoff", "pending")).read()
    for reason in MISSES.values():
        key = reason.split(": ")[0]
        assert re.search(rf"^{re.escape(key)}\s", pending, re.M), key
