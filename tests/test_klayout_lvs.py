"""checks/klayout_lvs.py: the verdict on the kit deck's log, the netlist we hand the deck, and
real runs of the deck on dcell and ring."""
from __future__ import annotations

import os
import re

import pytest

from checks import klayout_lvs as lvs
from layout.primitives import tech as T

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "klayout_lvs")
GDS = os.path.join(ROOT, "build", "gds", "dcell.gds")
NETLIST = os.path.join(ROOT, "netlist", "dcell.spice")
RING = os.path.join(ROOT, "netlist", "ring.spice")


def case_text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def write(path, text):
    path.write_text(text)
    return str(path)


# judged logs

@pytest.mark.parametrize("name, returncode, code, words", [
    ("match.log", 0, lvs.PASS, "netlists match"),
    ("mismatch.log", 0, lvs.MISMATCHED, "netlists don't match"),
    ("match.log", 1, lvs.CANT_RUN, "run_lvs.py exited 1"),
    ("mismatch.log", 1, lvs.CANT_RUN, "run_lvs.py exited 1"),
    ("crash.log", 1, lvs.CANT_RUN, "run_lvs.py exited 1"),
    ("crash.log", 0, lvs.CANT_RUN, "no verdict"),
])
def test_case_logs(name, returncode, code, words):
    got, reason = lvs.judge(returncode, os.path.join(CASES, name))
    assert got == code, reason
    assert words in reason


def test_missing_log_fails(tmp_path):
    code, reason = lvs.judge(0, str(tmp_path / "dcell.log"))
    assert code == lvs.CANT_RUN and "no deck log" in reason


def test_empty_log_fails(tmp_path):
    code, reason = lvs.judge(0, write(tmp_path / "dcell.log", ""))
    assert code == lvs.CANT_RUN and "empty" in reason


def test_log_cut_in_its_verdict_line_fails(tmp_path):
    text = case_text("match.log")
    cut = text[:text.index("Congratulations")]
    code, reason = lvs.judge(0, write(tmp_path / "dcell.log", cut))
    assert code == lvs.CANT_RUN and "middle of a line" in reason


def test_log_cut_before_its_verdict_fails(tmp_path):
    lines = case_text("match.log").splitlines(keepends=True)
    verdict = next(i for i, ln in enumerate(lines) if lvs.MATCH in ln)
    code, reason = lvs.judge(0, write(tmp_path / "dcell.log", "".join(lines[:verdict])))
    assert code == lvs.CANT_RUN and "no verdict" in reason


@pytest.mark.parametrize("name", ["match.log", "mismatch.log"])
def test_log_without_the_run_time_line_fails(tmp_path, name):
    lines = case_text(name).splitlines(keepends=True)
    assert lvs.END in lines[-1]
    code, reason = lvs.judge(0, write(tmp_path / "dcell.log", "".join(lines[:-1])))
    assert code == lvs.CANT_RUN and "run time line" in reason


def test_log_without_the_header_fails(tmp_path):
    lines = case_text("match.log").splitlines(keepends=True)
    code, reason = lvs.judge(0, write(tmp_path / "dcell.log", "".join(lines[1:])))
    assert code == lvs.CANT_RUN and "header" in reason


def test_bare_verdict_line_is_not_read(tmp_path):
    # the match words outside the logger's format, after a log that stops early
    text = case_text("crash.log") + lvs.MATCH + "\n"
    code, reason = lvs.judge(0, write(tmp_path / "dcell.log", text))
    assert code == lvs.CANT_RUN and "line 6 unparsed" in reason


@pytest.mark.parametrize("first, second", [("match.log", "mismatch.log"),
                                           ("mismatch.log", "match.log")])
def test_log_with_both_verdicts_fails(tmp_path, first, second):
    def verdict(name):
        return next(ln for ln in case_text(name).splitlines(keepends=True)
                    if lvs.MATCH in ln or lvs.MISMATCH in ln)
    lines = case_text(first).splitlines(keepends=True)
    lines.insert(-1, verdict(second))
    code, reason = lvs.judge(0, write(tmp_path / "dcell.log", "".join(lines)))
    assert code == lvs.CANT_RUN and "2 verdicts" in reason


# the netlist handed to the deck

def test_ring_netlist_prepared(tmp_path):
    out = tmp_path / "ring.spice"
    lvs.prepare_netlist("ring", RING, str(out))
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* Written by checks/klayout_lvs.py")
    assert len([ln for ln in lines if re.match(r"MXM\w+ .* sg13_lv_[np]mos ", ln)]) == 7
    assert len([ln for ln in lines if re.match(r"x[1-5] .* dcell$", ln)]) == 5
    assert not [ln for ln in lines if re.match(r"XM", ln)]


def test_continuation_lines_joined(tmp_path):
    src = write(tmp_path / "src.spice", ".subckt inv a y VDD VSS\n"
                "XMN y a VSS VSS sg13_lv_nmos\n+ w=1u l=0.13u\n.ends\n")
    out = tmp_path / "inv.spice"
    lvs.prepare_netlist("inv", src, str(out))
    assert "MXMN y a VSS VSS sg13_lv_nmos w=1u l=0.13u" in out.read_text().splitlines()


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(lvs.CantRun, match="no .subckt ring"):
        lvs.prepare_netlist("ring", NETLIST, str(tmp_path / "ring.spice"))


def test_x_line_to_another_model_fails(tmp_path):
    # a kit resistor drawn as a subcircuit call would drop out of the reference
    src = write(tmp_path / "src.spice", ".subckt res a b VSS\nXR1 a b VSS rppd w=0.5u l=1u\n.ends\n")
    with pytest.raises(lvs.CantRun, match="XR1 calls rppd"):
        lvs.prepare_netlist("res", src, str(tmp_path / "res.spice"))


# inputs missing before the deck runs

def test_missing_gds_fails(tmp_path, capsys):
    code = lvs.main(["dcell", "--gds", str(tmp_path / "none.gds"), "--run-dir", str(tmp_path / "run")])
    assert code == lvs.CANT_RUN and "no GDS" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    write(tmp_path / "dcell.gds", "")
    code = lvs.main(["dcell", "--gds", str(tmp_path / "dcell.gds"),
                     "--netlist", str(tmp_path / "none.spice"), "--run-dir", str(tmp_path / "run")])
    assert code == lvs.CANT_RUN and "no netlist" in capsys.readouterr().err


def test_wrong_kit_fails(tmp_path, capsys):
    code = lvs.main(["dcell", "--pdk", "nokit", "--run-dir", str(tmp_path / "run")])
    assert code == lvs.CANT_RUN and "nokit" in capsys.readouterr().err


def test_run_dir_with_other_files_is_kept(tmp_path, capsys):
    gds = write(tmp_path / "dcell.gds", "")
    (tmp_path / "run").mkdir()
    keep = write(tmp_path / "run" / "notes.txt", "not an LVS file\n")
    code = lvs.main(["dcell", "--gds", gds, "--netlist", NETLIST, "--run-dir", str(tmp_path / "run")])
    assert code == lvs.CANT_RUN and "notes.txt" in capsys.readouterr().err
    assert os.path.isfile(keep)


# real runs of the deck on build/gds/dcell.gds and ring.gds

def size(value):
    found = re.fullmatch(r"([0-9.]+)u", value)
    assert found, value
    return float(found.group(1))


def run_deck(tmp_path, netlist):
    assert os.path.isfile(GDS), f"{GDS} is missing (make gds)"
    return lvs.run("dcell", GDS, netlist, str(tmp_path / "run"), os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2")


def test_clean_dcell_matches(tmp_path):
    # the pair's end dummies (MD1, MD2 on tail) are in the drawing, so the deck finds them too
    code, line = run_deck(tmp_path, NETLIST)
    assert code == lvs.PASS, line
    assert line.startswith("dcell: netlists match; kit deck, deep mode")


def test_dcell_without_its_pair_dummies_fails(tmp_path):
    text = re.sub(r"^XMD[12] .*\n", "", open(NETLIST).read(), flags=re.M)
    assert "XMD" not in text
    code, line = run_deck(tmp_path, write(tmp_path / "dcell.spice", text))
    assert code == lvs.MISMATCHED, line


@pytest.mark.parametrize("instance,key", [("XMN1", "w"), ("XMP1", "l"), ("XMD1", "l"), ("XMD1", "w")])
def test_one_size_changed_fails(tmp_path, instance, key):
    # one 5 nm grid step larger than drawn; signoff's lvs passes such a change on the dummy XMD1
    # (signoff/pending, regora:layout:DUMMY_L_MAX), so this deck stands in for it there
    text = open(NETLIST).read()
    drawn = size(re.search(rf"^{instance} .* {key}=(\S+)", text, re.M).group(1))
    larger = round(drawn + T.GRID / 1000, 3)
    changed = re.sub(rf"^({instance} .* {key}=)\S+", rf"\g<1>{larger:g}u", text, count=1, flags=re.M)
    code, line = run_deck(tmp_path, write(tmp_path / "dcell.spice", changed))
    assert code == lvs.MISMATCHED, line
    # the deck joins MD1 and MD2, which lie in parallel, so a wider XMD1 shows in their sum
    shown = round(2 * drawn + T.GRID / 1000, 3) if (instance, key) == ("XMD1", "w") else larger
    assert f"schematic {instance} sg13_lv_" in line and f" {key.upper()}={shown:g} " in line


def test_ring_with_cell_5_on_vbn_fails(tmp_path):
    # cell 5's tail gate drawn on vbn5; a reference that puts it on vbn must not match
    gds = os.path.join(ROOT, "build", "gds", "ring.gds")
    assert os.path.isfile(gds), f"{gds} is missing (make gds)"
    text = open(RING).read()
    changed = re.sub(r"^(x5 .*) vbn5 ", r"\1 vbn ", text, count=1, flags=re.M)
    assert changed != text
    code, line = lvs.run("ring", gds, write(tmp_path / "ring.spice", changed), str(tmp_path / "run"),
                         os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    assert code == lvs.MISMATCHED, line
