"""checks/parity.py: the loop sign of the ring netlist, and the check's own short cases."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from checks import parity

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING = os.path.join(ROOT, "netlist", "ring.spice")
DCELL = os.path.join(ROOT, "netlist", "dcell.spice")
CASES = os.path.join(ROOT, "tests", "cases", "ring_parity")

# links of the ring netlist, from x1: 1-2 crossed, 2-3 straight, 3-4 crossed, 4-5 straight, 5-1 crossed
RING_LINKS = [("x1", "x2", -1), ("x2", "x3", 1), ("x3", "x4", -1), ("x4", "x5", 1), ("x5", "x1", -1)]


def case(name):
    return os.path.join(CASES, name + ".spice")


def signs(report):
    return [c.sign for c in report.cells]


# the ring netlist

def test_ring_netlist_oscillates():
    report = parity.check(RING)
    assert report.top == "ring"
    assert [c.name for c in report.cells] == ["x1", "x2", "x3", "x4", "x5"]
    assert signs(report) == [1] * 5
    assert report.links == RING_LINKS
    assert report.product == -1 and report.passed
    # cell 5 has a tail bias of its own, which the sign does not read
    assert [c.nets["vbn"] for c in report.cells] == ["vbn"] * 4 + ["vbn5"]
    assert {c.nets["vg"] for c in report.cells} == {"vg"}


def test_ring_netlist_from_the_command_line():
    run = subprocess.run([sys.executable, "-m", "checks.parity", "netlist/ring.spice", "--top", "ring"],
                         cwd=ROOT, capture_output=True, text=True)
    lines = run.stdout.splitlines()
    assert run.returncode == 0, run.stdout + run.stderr
    assert lines[-1].startswith("parity: PASS  ring in netlist/ring.spice: loop sign -1")
    assert ["x5", "->", "x1", "crossed", "-1"] in [line.split() for line in lines]
    assert "loop of 5 cells (0 inverting), 3 crossed links: product -1" in lines


def test_dcell_netlist_does_not_invert():
    subckts = parity.read_netlist(DCELL)
    assert parity.cell_sign(subckts["dcell"], subckts, DCELL) == (1, "inp->outn inn->outp")


# cell and link signs, each way round

def test_inverting_cell_flips_every_cell_sign():
    report = parity.check(case("inverting_dcell"))
    assert signs(report) == [-1] * 5
    assert report.links == RING_LINKS
    assert report.product == 1 and not report.passed


def test_latch_has_two_crossed_links():
    report = parity.check(case("latch"))
    assert signs(report) == [1] * 5
    assert report.links == [("x1", "x2", 1), ("x2", "x3", -1), ("x3", "x4", 1), ("x4", "x5", -1),
                            ("x5", "x1", 1)]
    assert report.product == 1


@pytest.mark.parametrize("name, crossed, product", [
    ("inv_straight", 0, -1),
    ("inv_one_crossed", 1, 1),
    ("inv_two_crossed", 2, -1),
])
def test_rings_of_inverting_cells(name, crossed, product):
    report = parity.check(case(name))
    assert signs(report) == [-1] * 5
    assert sum(1 for link in report.links if link[2] < 0) == crossed
    assert report.product == product


def test_sign_is_read_for_each_instance():
    report = parity.check(case("mixed"))
    assert [(c.name, c.cell, c.sign) for c in report.cells] == [
        ("x1", "dcell", 1), ("x2", "dcell", 1), ("x3", "dcell", 1), ("x4", "dcell_inv", -1),
        ("x5", "dcell", 1)]
    assert [link[2] for link in report.links] == [1] * 5
    assert report.passed


def test_loop_follows_the_nets_not_the_file_order():
    report = parity.check(case("shuffled"))
    assert [c.name for c in report.cells] == ["xa", "xb", "xc", "xd", "xe"]
    assert report.links == [("xa", "xd", -1), ("xd", "xb", 1), ("xb", "xc", -1), ("xc", "xe", -1),
                            ("xe", "xa", 1)]
    assert report.passed


def test_upper_case_continuations_and_m_devices_read_like_the_ring_netlist():
    report = parity.check(case("formats"))
    assert report.top == "ring"
    assert signs(report) == [1] * 5
    assert report.links == RING_LINKS
    assert report.passed


# every case through the command line

CLI_CASES = [
    ("formats", 0, "loop sign -1"),
    ("shuffled", 0, "loop sign -1"),
    ("mixed", 0, "loop sign -1"),
    ("inv_straight", 0, "loop sign -1"),
    ("inv_two_crossed", 0, "loop sign -1"),
    ("latch", 1, "loop sign +1, so the ring latches"),
    ("inverting_dcell", 1, "loop sign +1"),
    ("inv_one_crossed", 1, "loop sign +1"),
    ("open_link", 1, "problem: x3 inp (net n2q) is driven by no cell"),
    ("shared_input", 1, "problem: x3 inp and inn are both on net n2p"),
    ("two_drivers", 1, "problem: net n1p is driven by x1 outp and x3 outp"),
    ("delay_line", 1, "problem: x5 outp (net outp) feeds no cell"),
    ("fan_out", 1, "problem: x5 outp (net outp) feeds x1 inn and x6 inp"),
    ("split_pair", 1, "problem: x3 inp comes from x2 and inn from x1"),
    ("two_loops", 1, "problem: the cells form 2 loops (x1 x2 | x3 x4 x5), not one"),
    ("cell_same_output", 1, "problem: cell dcell: inp and inn both drive outn"),
    ("cell_idle_input", 1, "problem: cell dcell: inn drives neither outp nor outn"),
    ("cell_both_outputs", 1, "problem: cell dcell: inp drives both outp and outn"),
    ("cell_follower", 1, "problem: cell dcell: inp is on the gate of xmn1, whose source is on outn"),
    ("no_ends", 2, ": .subckt dcell (line 10) has no .ends"),
    ("no_dcell", 2, ":3: x1 calls dcell, which is neither a .subckt here nor a kit transistor"),
    ("bad_line", 2, ":6: unparsed line '4 n3n n3p"),
    ("short_transistor", 2, ":12: xmn2 in dcell is a sg13_lv_nmos with 3 nodes, not 4"),
    ("pin_count", 2, ":5: x3 has 7 nodes and dcell has 8 pins"),
    ("include_card", 2, ":2: card .include is not read by this check"),
    ("ends_mismatch", 2, ":18: .ends ring closes .subckt dcell"),
    ("two_tops", 2, ": 2 top subcircuits (ring, spare), name one with --top"),
    ("leading_plus", 2, ":2: continuation line with no line before it"),
    ("comments_only", 2, ": no .subckt"),
    ("outside_subckt", 2, ":2: element xring outside any .subckt"),
    ("open_brace", 2, ":11: unbalanced braces or quotes"),
    ("nested_subckt", 2, ":9: .subckt inside .subckt ring"),
    ("hierarchical_cell", 2, ":11: xpair in dcell is an instance of pair, and only transistors are read"),
    ("source_in_cell", 2, ":17: e1 in dcell is neither a transistor nor R, C or L"),
]


@pytest.mark.parametrize("name, code, text", CLI_CASES, ids=[c[0] for c in CLI_CASES])
def test_case_verdict(name, code, text, capsys):
    path = case(name)
    assert parity.main([path]) == code
    out, err = capsys.readouterr()
    if code == 2:
        assert out == "" and err.count("\n") == 1
        assert err.startswith(f"parity: FAIL  {path}") and text in err, err
        return
    verdict = "PASS" if code == 0 else "FAIL"
    assert out.splitlines()[-1].startswith(f"parity: {verdict}  ring in {path}"), out
    assert text in out, out


def test_every_case_file_is_run():
    listed = {c[0] + ".spice" for c in CLI_CASES}
    assert listed == {f for f in os.listdir(CASES) if f.endswith(".spice")}


def test_every_case_file_says_what_it_is():
    for name in os.listdir(CASES):
        if name.endswith(".spice"):
            with open(os.path.join(CASES, name)) as f:
                assert f.readline().startswith("* "), name


# the top subcircuit and the file

def test_top_named_on_the_command_line(capsys):
    assert parity.main([case("two_tops"), "--top", "RING"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("parity: PASS")


def test_top_without_cells_fails(capsys):
    assert parity.main([case("two_tops"), "--top", "spare"]) == 2
    assert "spare holds no cell" in capsys.readouterr().err


def test_top_that_is_not_there_fails(capsys):
    assert parity.main([RING, "--top", "oscillator"]) == 2
    assert "ring.spice: no .subckt oscillator" in capsys.readouterr().err


def test_cell_netlist_alone_fails(capsys):
    assert parity.main([DCELL]) == 2
    assert "dcell holds no cell" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    missing = tmp_path / "none.spice"
    assert parity.main([str(missing)]) == 2
    assert capsys.readouterr().err == f"parity: FAIL  {missing}: no such file\n"
