"""checks/netcap.py: wiring capacitance per net, on small cases and against signoff's figure."""
from __future__ import annotations

import json
import os
import subprocess

import pytest

from checks import netcap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "netcap")


def case(name):
    return os.path.join(CASES, name + ".spice")


def test_pieces_and_coupling_summed():
    per_net, total = netcap.read(case("small"))
    fF = {k: round(v * 1e15, 6) for k, v in per_net.items()}
    assert fF == {"a": 5.0, "b": 2.5, "VSS": 5.5}
    assert round(total * 1e15, 6) == 7.0


def test_order_of_nets_in_the_table(capsys):
    assert netcap.main([case("small")]) == 0
    rows = [ln.split()[0] for ln in capsys.readouterr().out.splitlines()[:-1]]
    assert rows == ["VSS", "a", "b"]


@pytest.mark.parametrize("name,words", [
    ("garbled_value", "not a capacitance"),
    ("short_line", "3 fields"),
    ("no_capacitor", "no capacitor"),
    ("negative", "negative"),
    ("missing", "No such file"),
])
def test_bad_netlist_fails(name, words, capsys):
    assert netcap.main([case(name)]) == 2
    assert words in capsys.readouterr().err


def test_total_equals_signoffs_wiring_figure():
    for cell in ("dcell", "ring"):
        assert os.path.isfile(os.path.join(ROOT, "build", "gds", f"{cell}.gds")), "run make gds"
    r = subprocess.run(["signoff", "run", "signoff/vco.toml", "--only", "pex"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    figures = json.load(open(os.path.join(ROOT, "build", "signoff", "vco", "report.json")))["figures"]
    for cell in ("dcell", "ring"):
        _per_net, total = netcap.read(os.path.join(ROOT, "build", "signoff", "vco", "netlists",
                                                   f"{cell}.spice"))
        assert abs(total * 1e15 - figures[f"{cell}.wiring_fF"]) < 0.01, cell
