import os
import subprocess
import sys

import pytest
import yaml

from regora import design, netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "netlist")
DESIGN = os.path.join(ROOT, "designs", "vco.yaml")
OWN = ("dcell", "ring", "ctrl")


def case(name):
    return os.path.join(CASES, f"{name}.spice")


def written(tmp_path, path=DESIGN):
    d = design.load(path)
    netlist.write(d, str(tmp_path), "regora netlist test")
    return tmp_path


# the writer against xschem's netlists

@pytest.mark.parametrize("cell", netlist.CELLS)
def test_writer_matches_xschem(tmp_path, cell):
    out = written(tmp_path)
    assert netlist.compare(str(out / f"{cell}.spice"), os.path.join(ROOT, "netlist", f"{cell}.spice")) == []


@pytest.mark.parametrize("group,field,value,instances", [
    ("dcell", "pair", ("w", 4.83), ("MN1", "MN2", "MD1", "MD2")),     # the end dummies follow the pair
    ("dcell", "load", ("nf", 6), ("MP1", "MP2")),
    ("ctrl", "res", ("l", 128.5), ("R1",)),
    ("ctrl", "replica", ("l", 0.6), ("MR",)),
], ids=["pair_w", "load_nf", "res_l", "replica_l"])
def test_one_size_changed_fails(tmp_path, group, field, value, instances):
    raw = yaml.safe_load(open(DESIGN))
    raw[group][field][value[0]] = value[1]
    path = tmp_path / "vco.yaml"
    path.write_text(yaml.safe_dump(raw))
    out = written(tmp_path / "out", str(path))
    cell = "ctrl" if group == "ctrl" else "dcell"
    diffs = netlist.compare(str(out / f"{cell}.spice"), os.path.join(ROOT, "netlist", f"{cell}.spice"))
    assert {x.split(":")[0] for x in diffs} == {f"{cell}.X{i}" for i in instances}, diffs


def test_swapped_nets_fail():
    diffs = netlist.compare(case("swapped_nets"), os.path.join(ROOT, "netlist", "dcell.spice"))
    assert sorted(d.split(":")[0] for d in diffs) == ["dcell.XMN1", "dcell.XMN2"]
    assert "nets outn inn tail VSS against outn inp tail VSS" in diffs[0]


def test_missing_device_fails_both_ways(tmp_path):
    text = open(os.path.join(ROOT, "netlist", "dcell.spice")).read()
    short = tmp_path / "short.spice"
    short.write_text("\n".join(x for x in text.splitlines() if not x.startswith("XMD2")) + "\n")
    full = os.path.join(ROOT, "netlist", "dcell.spice")
    assert netlist.compare(str(short), full) == [f"dcell.XMD2: only in {full}"]
    assert netlist.compare(full, str(short)) == [f"dcell.XMD2: only in {full}"]


@pytest.mark.parametrize("name,message", [
    ("garbled_size", "is not a number"),
    ("no_ends", "has no .ends"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.compare(case(name), os.path.join(ROOT, "netlist", "dcell.spice"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        netlist.compare(str(tmp_path / "none.spice"), os.path.join(ROOT, "netlist", "dcell.spice"))


@pytest.mark.parametrize("text,expected", [("4.8u", 4.8e-6), ("4.8e-6", 4.8e-6), ("128.0e-6", 128e-6),
                                           ("2meg", 2e6), ("3", 3.0), ("10f", 10e-15)])
def test_values(text, expected):
    assert netlist.value(text, "here") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["u", "4.8x", "", "1.2.3u"])
def test_bad_values(text):
    with pytest.raises(netlist.NetlistError):
        netlist.value(text, "here")


def test_diode_design_is_refused(tmp_path):
    raw = yaml.safe_load(open(DESIGN))
    raw["dcell"]["diode"] = {"w": 1.0, "l": 0.5, "nf": 2}
    path = tmp_path / "vco.yaml"
    path.write_text(yaml.safe_dump(raw))
    with pytest.raises(netlist.NetlistError, match="dcell.diode"):
        netlist.render(design.load(str(path)), "dcell", "x")


def test_cli_writes_every_cell_and_refuses_a_bad_design(tmp_path):
    run = [sys.executable, "-m", "regora.cli", "netlist"]
    p = subprocess.run(run + [DESIGN, "--out", str(tmp_path / "n")], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert sorted(os.listdir(tmp_path / "n")) == ["ctrl.spice", "dcell.spice", "ring.spice"]
    bad = tmp_path / "bad.yaml"
    bad.write_text("name: [unclosed\n")
    p = subprocess.run(run + [str(bad), "--out", str(tmp_path / "m")], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2 and p.stderr.startswith(f"regora netlist: {bad}: file:")
    assert not (tmp_path / "m").exists()


# no m= on a subcircuit of the project's own

@pytest.mark.parametrize("name,hits", [("ring_m2", 1), ("continued_m", 1), ("spaced_m", 1), ("kit_m", 0)])
def test_multiplier_cases(name, hits):
    found = netlist.own_multipliers(open(case(name)).read(), name, OWN)
    assert len(found) == hits, found


def _project_netlists(tmp_path):
    """Every netlist the project draws or writes: committed SPICE files outside tests/ (whose
    cases are inputs to other checks, many garbled on purpose), the writer's cells for every
    design file, and the decks the control-path study and the model's ground truth write."""
    sys.path.insert(0, ROOT)
    from studies.control_path import bench
    from studies.model_truth import run as truth

    texts = {}
    for folder, _dirs, files in os.walk(ROOT):
        rel = os.path.relpath(folder, ROOT)
        if rel.split(os.sep)[0] in ("build", ".venv", ".git", "tests"):
            continue
        for f in files:
            if f.endswith((".spice", ".sp", ".cir")):
                texts[os.path.join(rel, f)] = open(os.path.join(folder, f)).read()
    designs = [os.path.join(ROOT, "designs", f) for f in os.listdir(os.path.join(ROOT, "designs"))]
    designs.append(os.path.join(ROOT, "tests", "cases", "designs", "control_path.yaml"))
    for path in designs:
        d = design.load(path)
        for cell in netlist.CELLS:
            texts[f"{path}:{cell}"] = netlist.render(d, cell, "scan")
    d = design.load(DESIGN)
    texts["tune bench"] = netlist.bench(d, "tt", 1.2, 27.0, 9, "scan")
    texts["control-path study"] = bench.tran_deck(d, "tt", 1.2, 27, 0.3, 100, "x.dat")
    first = truth.design_files("model_check")[0]
    texts["model's ground truth"] = truth.deck(design.load(first), "tt_1.20V_27C", 0.5, 100, 20, "x.dat")
    return texts


def test_no_project_netlist_multiplies_its_own_subcircuits(tmp_path):
    texts = _project_netlists(tmp_path)
    assert len(texts) > 10
    hits = [h for where, text in texts.items() for h in netlist.own_multipliers(text, where, OWN)]
    assert hits == []


# the tune bench's wrapper

def test_bench_reads_its_targets_from_the_design():
    d = design.load(DESIGN)
    text = netlist.bench(d, "ss", 1.08, 125.0, 9, "x", res="wcs")
    assert text.startswith("* tune bench of vco: ring and ctrl at vctrl 0.3800 V (step 9 of 9)")
    f = d.prediction["wcs_ss_1.08V_125C"]["f"][-1]
    assert f"the model's f here {f:g} MHz (wcs_ss_1.08V_125C)" in text
    assert f"duty at {d.sized['f_lo_mhz']:g} and {d.sized['f_hi_mhz']:g} MHz" in text
    assert f"CW9 n4n VSS {d.sized['wiring_ff']:g}f" in text
    first = netlist.bench(d, "tt", 1.2, 27.0, 1, "x")
    assert f"VC vctrl 0 {d.vctrl_lo:.4f}" in first
    assert f"the model's f here {d.prediction['tt_1.20V_27C']['f'][0]:g} MHz" in first


@pytest.mark.parametrize("step", [0, 10])
def test_bench_step_off_the_range(step):
    with pytest.raises(netlist.NetlistError, match="want 1 to 9"):
        netlist.bench(design.load(DESIGN), "tt", 1.2, 27.0, step, "x")


def test_bench_against_the_control_path_study(tmp_path):
    """f of the wrapper at tt and vctrl_hi against the control-path study's own deck, built from
    xschem's netlists, at the same wiring."""
    sys.path.insert(0, ROOT)
    from regora import measure
    from studies.control_path import bench

    d = design.load(DESIGN)
    folder = written(tmp_path / "tune")
    (folder / "tune.sp").write_text(netlist.bench(d, "tt", 1.2, 27.0, 9, "test", tstop_ns=200))
    bench.spiceinit(str(folder))
    p = subprocess.run(["ngspice", "-b", "tune.sp"], cwd=folder, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert p.returncode == 0, p.stdout[-2000:]
    a = measure.read_wrdata(str(folder / "tune.dat"), 4, 200)
    ours = measure.oscillation(a[:, 0], a[:, 1], a[:, 2], -a[:, 3], t_from_ns=netlist.EN_NS)
    theirs = bench.run_tran(str(tmp_path / "study"), d, "tt", 1.2, 27, d.vctrl_hi, t_first_ns=200,
                            wiring_ff=d.sized["wiring_ff"])
    assert ours["live"] and theirs["live"]
    assert ours["f_mhz"] == pytest.approx(theirs["f_mhz"], rel=0.005)
