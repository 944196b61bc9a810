"""`regora model` refuses an option off its range: one line on stderr, exit 2, nothing on stdout."""
from __future__ import annotations

import argparse
import os
import subprocess
import sys

import pytest

from regora import cli

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "tests", "cases", "calibration", "c01.yaml")


@pytest.mark.parametrize("option,value,names", [
    ("--steps", "0", ["--steps 0", "at least 2"]),
    ("--steps", "1", ["--steps 1", "at least 2"]),
    ("--steps", "-3", ["--steps -3", "at least 2"]),
    ("--corner", "nokit", ["--corner nokit", "tt, ss, ff, sf, fs"]),
    ("--corner", "mos_nokit", ["--corner mos_nokit", "tt, ss, ff, sf, fs"]),
    ("--vdd", "2.0", ["--vdd 2", "above 0 up to 1.32 V"]),
    ("--vdd", "1.3201", ["--vdd 1.3201", "above 0 up to 1.32 V"]),
    ("--vdd", "0", ["--vdd 0", "above 0 up to 1.32 V"]),
    ("--vdd", "-1.2", ["--vdd -1.2", "above 0 up to 1.32 V"]),
    ("--vdd", "nan", ["--vdd nan", "above 0 up to 1.32 V"]),
    ("--temp", "125.1", ["--temp 125.1", "-40 to 125 C"]),
    ("--temp", "-40.1", ["--temp -40.1", "-40 to 125 C"]),
])
def test_option_off_range(capsys, option, value, names):
    with pytest.raises(SystemExit) as e:
        cli.main(["model", DESIGN, f"{option}={value}"])
    assert e.value.code == 2
    out, err = capsys.readouterr()
    assert out == ""
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith("regora model: ")
    for text in names:
        assert text in lines[0]


def options(**kw):
    base = dict(steps=3, corner=None, vdd=1.2, temp=27.0)
    return argparse.Namespace(**{**base, **kw})


@pytest.mark.parametrize("kw", [
    dict(steps=2), dict(corner="tt"), dict(corner="fs"), dict(corner="mos_sf"),
    dict(vdd=1.32), dict(vdd=0.01), dict(temp=-40.0), dict(temp=125.0),
], ids=lambda kw: "_".join(f"{k}={v}" for k, v in kw.items()))
def test_ends_of_range_pass(capsys, kw):
    assert cli._model_options(options(**kw)) is None
    assert capsys.readouterr() == ("", "")


def test_steps_zero_as_a_command():
    p = subprocess.run([sys.executable, "-m", "regora.cli", "model", DESIGN, "--steps", "0"],
                       capture_output=True, text=True, check=False, timeout=120)
    assert p.returncode == 2
    assert p.stdout == ""
    assert p.stderr == "regora model: --steps 0: want at least 2 (the two ends of the vctrl range)\n"


def test_wiring_defaults_to_the_fit(capsys):
    from regora import design, wiring
    cli.main(["model", DESIGN, "--corner", "tt", "--steps", "2"])
    head = capsys.readouterr().out.splitlines()[0]
    assert f"wiring {wiring.per_node(design.load(DESIGN)) * 1e15:g} fF a node" in head
    cli.main(["model", DESIGN, "--corner", "tt", "--steps", "2", "--wiring-ff", "11"])
    assert "wiring 11 fF a node" in capsys.readouterr().out


def test_diode_design_needs_its_wiring(capsys):
    g = os.path.join(ROOT, "tests", "cases", "model", "candidate_g.yaml")
    with pytest.raises(SystemExit) as e:
        cli.main(["model", g, "--corner", "tt", "--steps", "2"])
    assert e.value.code == 2
    assert capsys.readouterr().err.strip().endswith("give --wiring-ff")
    cli.main(["model", g, "--corner", "tt", "--steps", "2", "--wiring-ff", "11"])
