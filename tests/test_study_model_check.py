"""The model check study (studies/model_check): its error figure, rows and benches."""
from __future__ import annotations

import os

import pytest

from regora import design
from studies.model_check import run as study

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def vco():
    return design.load(os.path.join(ROOT, "tests", "cases", "model", "candidate_g.yaml"))


def test_error_sense():
    # model over simulation less one: a high model is positive, a low one negative
    assert study.error(110.0, 100.0) == pytest.approx(10.0)
    assert study.error(100.0, 110.0) == pytest.approx(-9.0909, abs=1e-4)
    assert study.error(50.0, 100.0) == pytest.approx(-50.0)


def test_error_of_zero_simulation_fails():
    with pytest.raises(ZeroDivisionError):
        study.error(1.0, 0.0)


def sim(live=True, f=500.0, idd=300.0):
    out = {"live": live, "idd_ua": idd, "vp_min_v": 0.85, "vp_max_v": 1.19}
    if f is not None:
        out["f_mhz"] = f
    return out


def test_compare_live_point(vco):
    m = study.model.Model(vco, wiring_f=0.0)
    row = study.compare(m, "tt_1.20V_27C", 0.12, sim())
    p = row["model"]
    assert row["f_error_pct"] == pytest.approx(100 * (p["f"] / 1e6 / 500.0 - 1))
    assert row["idd_error_pct"] == pytest.approx(100 * (p["idd_parts"]["ring"] * 1e6 / 300.0 - 1))
    assert row["sim_swing_v"] == pytest.approx(0.34)
    assert row["loads_over_sim_swing_ua"] > 0


def test_compare_dead_simulation_has_no_f_error(vco):
    m = study.model.Model(vco, wiring_f=0.0)
    row = study.compare(m, "tt_1.20V_27C", 0.12, sim(live=False, f=None))
    assert row["sim_f_mhz"] is None and "f_error_pct" not in row
    assert "dead" in "\n".join(study.table([row]))


def test_compare_garbled_simulation_fails(vco):
    m = study.model.Model(vco, wiring_f=0.0)
    bad = sim()
    del bad["idd_ua"]
    with pytest.raises(KeyError):
        study.compare(m, "tt_1.20V_27C", 0.12, bad)
    with pytest.raises(KeyError):
        study.compare(m, "tt_1.00V_27C", 0.12, sim())


def test_stage_bench_drives(vco):
    gain = study.stage_body(vco, 1.0, 1.2, 0.12, "gain")
    node = study.stage_body(vco, 1.0, 1.2, 0.12, "node")
    assert "VIP inp 0 1.000000 ac 0.5\n" in gain and "VIN inn 0 1.000000 ac 0.5 180" in gain
    assert "VX o1p 0 1.000000 ac 1\n" in node and "VY o1n 0 1.000000 ac 1 180" in node
    # x1 drives x2 crossed, and x2's outputs are held
    assert "X2 o1n o1p o2p o2n vctrl vbn VDD VSS dcell" in gain
    with pytest.raises(ValueError):
        study.stage_body(vco, 1.0, 1.2, 0.12, "tail")


def test_ring_bench_bias(vco):
    body = study.ring_op_body(vco, 1.08, 0.54)
    assert "VDD VDD 0 1.08\n" in body and "VC vctrl 0 0.54\n" in body
    assert "IREF 0 vbn 60.0u\n" in body
    assert "XMB vbn vbn VSS VSS sg13_lv_nmos w=4.0u l=0.5u ng=4" in body


def test_balanced_operating_point():
    ok = {"v(outp)": 1.0448, "v(outn)": 1.0451}
    assert study.balanced(ok, "tt") is ok
    for a, b in ((1.19, 0.40), (0.40, 1.19), (1.0, 1.0011)):
        with pytest.raises(study.LatchedError, match="not a balanced ring"):
            study.balanced({"v(outp)": a, "v(outn)": b}, "tt")
    with pytest.raises(study.LatchedError):
        study.balanced({"v(outp)": float("nan"), "v(outn)": 1.0}, "tt")
    with pytest.raises(KeyError):
        study.balanced({"v(outp)": 1.0}, "tt")


# candidate G's schematic ring

def test_schematic_ring_of_candidate_g(vco):
    text = study.schematic(vco)
    lines = text.splitlines()
    assert lines[0] == ".subckt ring outp outn vctrl vbn VDD VSS"
    cells = [line for line in lines if line.startswith("X") and line.endswith(" dcell")]
    # cell 5 drives the ring's ports, and cell 1 takes them crossed
    assert cells[0].startswith("X1 outn outp ") and cells[4].startswith("X5 op4 on4 outp outn ")
    assert all(" vctrl vbn VDD VSS dcell" in c for c in cells) and len(cells) == 5
    assert ".subckt dcell inp inn outp outn vctrl vbn VDD VSS" in lines
    devices = [line.split()[0] for line in lines if " sg13_lv_" in line]
    assert devices == ["XMN1", "XMN2", "XMP1", "XMP2", "XMP3", "XMP4", "XMN0", "XMD1", "XMD2"]
    assert "XMP3 outp outp VDD VDD sg13_lv_pmos w=0.300u l=2.000u ng=2 m=1" in lines
    assert "XMD1 tail tail tail VSS sg13_lv_nmos w=4.000u l=0.130u ng=2 m=1" in lines


def test_schematic_without_diode():
    d = design.load(os.path.join(ROOT, "tests", "cases", "designs", "no_diode.yaml"))
    text = study.schematic(d)
    assert "XMP3" not in text and "XMP4" not in text
    assert "XMP1 outp vctrl VDD VDD sg13_lv_pmos w=1.000u l=0.130u ng=2 m=1" in text


def test_schematic_of_control_path_design_fails():
    d = design.load(os.path.join(ROOT, "designs", "vco.yaml"))
    with pytest.raises(design.DesignError, match="ctrl"):
        study.schematic(d)
    with pytest.raises(design.DesignError, match="ctrl"):
        study.ring_op_body(d, 1.2, 0.3)


def test_written_schematic_names_its_generator(tmp_path, vco):
    path = study.write_schematic(vco, str(tmp_path / "run"))
    with open(path) as fh:
        first = fh.readline()
    assert "candidate_g.yaml" in first and "studies/model_check/run.py" in first
    assert study.bench.ring_ports(path) == study.bench.PORTS_VCTRL


def test_study_stops_on_control_path_design(capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(SystemExit) as e:
        study.main(["--design", os.path.join(ROOT, "designs", "vco.yaml"), "--job", "none"])
    assert "ctrl" in str(e.value.code)
    assert capsys.readouterr().out == ""
    assert not os.path.isdir(os.path.join(ROOT, "build", "runs", "model_check", "none"))


# extracted ring results

def extracted(ports=None, key="table tt_1.20V_27C 0.12 V"):
    r = {"point": "tt_1.20V_27C", "vctrl": 0.12}
    if ports is not None:
        r["ports"] = list(ports)
    return {key: r, "timing extracted 20 ps": {"ports": ["a"]}}


def test_extracted_runs_of_candidate_g():
    for ports in (None, study.bench.PORTS_VCTRL):
        runs, other = study.extracted_runs(extracted(ports))
        assert other == "" and [r["vctrl"] for r in runs] == [0.12]


def test_extracted_runs_of_another_ring():
    runs = extracted(study.bench.PORTS)
    runs.update(extracted(None, "table tt_1.20V_27C 0.54 V"))
    _, other = study.extracted_runs(runs)
    assert other == "outp outn vg vbn vbn5 VDD VSS"


def test_extracted_runs_garbled():
    with pytest.raises(AttributeError):
        study.extracted_runs([{"point": "tt_1.20V_27C"}])
