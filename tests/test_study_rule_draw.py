"""studies/rule_draw: the cut, the tech.py rewrite and the reading of what caught a cut."""
from __future__ import annotations

import os

import pytest

from studies.rule_draw import draw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "rule_draw")


def signoff_output(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()

TECH = """DBU_UM = 0.001
GRID = 5
LAYERS = {
    "Activ": (1, 0),
}
M1_S = 180           # M1.b
PAD = CNT + 2 * CNT_POLY_ENC    # poly pad
"""
SIGNOFF_CLEAN = "PASS  lvs          2 of 2 items passed, 0 s\nPASS  drc          1 of 1 items passed, 6 s\n"
GEOMETRY_BASE = "geometry: 34 of 35 constants drawn at exactly their value; not: V1_S\n"


def test_drawable_leaves_out_the_units_and_tables():
    assert draw.drawable(TECH) == ["M1_S", "PAD"]


@pytest.mark.parametrize("value,cut", [(180, 135), (10, 5), (5, 0), (30, 20), (300, 225)])
def test_cut_is_about_a_quarter_and_on_the_grid(value, cut):
    assert draw.cut_value(value) == cut


def test_cut_text_keeps_the_comment():
    out = draw.cut_text(TECH, "M1_S", 135)
    assert "M1_S = 135           # M1.b" in out and "M1_S = 180" not in out
    assert "PAD = 225    # poly pad" in draw.cut_text(TECH, "PAD", 225)


def test_cut_text_of_an_unknown_name_fails():
    with pytest.raises(ValueError, match="NO_SUCH"):
        draw.cut_text(TECH, "NO_SUCH", 1)


def test_verdicts():
    assert draw.verdict(False, "", [], []) == ["generator"]
    assert draw.verdict(True, SIGNOFF_CLEAN, ["V1_S"], ["V1_S"]) == []
    drc_fail = SIGNOFF_CLEAN.replace("PASS  drc", "FAIL  drc")
    assert draw.verdict(True, drc_fail, ["V1_S"], ["V1_S"]) == ["drc"]
    assert draw.verdict(True, SIGNOFF_CLEAN, ["ACT_W", "V1_S"], ["V1_S"]) == ["geometry"]


def test_signoff_without_a_drc_verdict_is_not_a_survivor():
    with pytest.raises(ValueError, match="drc"):
        draw.verdict(True, "PASS  lvs          2 of 2 items passed\n", [], [])


def test_two_cell_outputs_of_signoff():
    assert draw.check_verdict(signoff_output("pass.txt"), "drc") == "PASS"
    assert draw.check_verdict(signoff_output("pass.txt"), "lvs") == "PASS"
    assert draw.verdict(True, signoff_output("pass.txt"), [], []) == []
    assert draw.verdict(True, signoff_output("drc_fail.txt"), [], []) == ["drc"]
    assert draw.verdict(True, signoff_output("lvs_fail.txt"), [], []) == ["lvs"]


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_a_check_that_could_not_run_is_no_verdict(check):
    with pytest.raises(ValueError, match=rf"could not run {check}: error ring: .*no file build/gds/ring.gds"):
        draw.check_verdict(signoff_output("error.txt"), check)
    with pytest.raises(ValueError, match="could not run drc"):
        draw.verdict(True, signoff_output("error.txt"), [], [])


def test_cells_come_from_the_signoff_file(tmp_path):
    assert draw.signed_off_cells(os.path.join(ROOT, draw.SIGNOFF)) == ["dcell", "ring"]
    config = tmp_path / "vco.toml"
    config.write_text('[library]\ncells = ["dcell", "ring", "vco"]\n')
    assert draw.signed_off_cells(str(config)) == ["dcell", "ring", "vco"]
    for bad in ('[library]\ncells = []\n', '[library]\ncells = "dcell"\n', '[cell]\nname = "dcell"\n'):
        config.write_text(bad)
        with pytest.raises(ValueError, match="cells"):
            draw.signed_off_cells(str(config))
    config.write_text("[library\n")
    with pytest.raises(ValueError, match="vco.toml: not valid TOML"):
        draw.signed_off_cells(str(config))
    with pytest.raises(FileNotFoundError):
        draw.signed_off_cells(str(tmp_path / "none.toml"))


def test_geometry_last_line():
    assert draw.geometry_failures(GEOMETRY_BASE) == ["V1_S"]
    assert draw.geometry_failures("geometry: 35 of 35 constants drawn at exactly their value\n") == []
    with pytest.raises(ValueError):
        draw.geometry_failures("Traceback (most recent call last):\n")
    with pytest.raises(ValueError):
        draw.geometry_failures("")
