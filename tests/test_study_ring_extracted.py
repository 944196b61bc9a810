"""The extracted ring study (studies/ring_extracted): deck, netlist checks, runner and figures."""
from __future__ import annotations

import importlib.util
import os
import re
import stat
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ring_extracted")

_spec = importlib.util.spec_from_file_location(
    "ring_extracted_run", os.path.join(ROOT, "studies", "ring_extracted", "run.py"))
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)
ring = study.ring

OP = dict(itail_ua=60.0, tail=(4.0, 0.5, 4), lo=0.12, hi=0.96)
NETLIST = os.path.join(CASES, "small.spice")


def case(name):
    return os.path.join(CASES, name)


# deck

@pytest.mark.parametrize("point,corner,vdd,temp", [
    ("tt_1.20V_27C", "mos_tt", "1.2", "27"),
    ("ss_1.08V_125C", "mos_ss", "1.08", "125"),
    ("ff_1.32V_-40C", "mos_ff", "1.32", "-40"),
])
def test_deck_point(point, corner, vdd, temp):
    text = study.deck(NETLIST, point, 0.54, OP, 140.0, 20, "x.dat")
    lib = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    assert f"\n.lib {lib} {corner}\n" in text
    assert f"\n.include {NETLIST}\n" in text
    assert f"\nVDD VDD 0 {vdd}\n" in text
    assert f"\n.temp {temp}\n" in text
    assert "\nVC vg 0 0.5400\n" in text
    assert "\ntran 20p 140.0n 0 20p\n" in text


def test_deck_step_is_a_parameter():
    a = study.deck(NETLIST, "tt_1.20V_27C", 0.54, OP, 140.0, 5, "x.dat")
    assert re.search(r"^tran 5p 140.0n 0 5p$", a, re.M)
    assert "20p" not in a


def test_deck_bench_parts():
    text = study.deck(NETLIST, "tt_1.20V_27C", 0.12, OP, 140.0, 20, "x.dat")
    assert text.startswith("* ")
    # the ring since the control path: cell 5's tail bias on the bench's vbn
    assert "\nXRING outp outn vg vbn vbn VDD VSS ring\n" in text
    assert "\nVC vg 0 0.1200\n" in text and "vctrl" not in text
    assert "\nXMB vbn vbn VSS VSS sg13_lv_nmos w=4.000u l=0.500u ng=4 m=1\n" in text
    assert "\nIREF 0 vbn PWL(0 0 1n 0 2n 60.0u)\n" in text
    assert re.search(r"^IKICK outn VSS PWL\(", text, re.M)
    assert "\nset num_threads=1\n" in text
    assert "\nwrdata x.dat v(outp) v(outn) i(vdd)\n" in text
    assert re.search(r"^rusage$", text, re.M)
    assert not re.search(r"^\s*\.(ic|nodeset)\b", text, re.M | re.I)
    ring_line = next(line for line in text.splitlines() if line.startswith("XRING"))
    assert "m=" not in ring_line
    assert text.rstrip().endswith(".end")


def test_deck_of_candidate_g_ring():
    text = study.deck(NETLIST, "tt_1.20V_27C", 0.12, OP, 140.0, 20, "x.dat", study.PORTS_VCTRL)
    assert "\nXRING outp outn vctrl vbn VDD VSS ring\n" in text
    assert "\nVC vctrl 0 0.1200\n" in text
    assert "vg" not in text and "vbn5" not in text


def test_deck_include_is_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    text = study.deck("tests/cases/ring_extracted/small.spice", "tt_1.20V_27C", 0.54, OP, 140.0, 20, "x.dat")
    assert f"\n.include {os.path.join(str(tmp_path), 'tests/cases/ring_extracted/small.spice')}\n" in text


# netlist

def test_counts_flat():
    assert study.netlist_counts(case("small.spice")) == dict(devices=2, resistors=3, capacitors=2)


def test_counts_hierarchical():
    assert study.netlist_counts(case("hierarchical.spice")) == dict(devices=2, resistors=0, capacitors=2)


def control_path_form(tmp_path, name):
    """A case netlist with its ring's ports as they stand since the control path."""
    text = read(name).replace(" ".join(study.PORTS_VCTRL), " ".join(study.PORTS))
    assert " ".join(study.PORTS) in text
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_counts_control_path_form(tmp_path):
    path = control_path_form(tmp_path, "small.spice")
    assert study.netlist_counts(path) == dict(devices=2, resistors=3, capacitors=2)
    assert study.ring_ports(path) == study.PORTS
    assert study.ring_ports(case("small.spice")) == study.PORTS_VCTRL


def test_ports_of_another_ring_raise(tmp_path):
    # vbn5 left out, and the load gate under the old name beside vbn5
    for ports in ("outp outn vg vbn VDD VSS", "outp outn vctrl vbn vbn5 VDD VSS"):
        path = tmp_path / "ring.spice"
        path.write_text(read("small.spice").replace(" ".join(study.PORTS_VCTRL), ports))
        with pytest.raises(study.NetlistError, match=f"has ports {ports}, the bench wants"):
            study.ring_ports(str(path))


def test_counts_schematic_ring():
    """netlist/ring.spice: five dcell instances times the kit devices of dcell, counted here
    with plain patterns. It is the ring of the control-path design."""
    path = os.path.join(ROOT, "netlist", "ring.spice")
    with open(path) as fh:
        text = fh.read()
    cell = re.search(r"^\.subckt dcell .*?^\.ends", text, re.M | re.S).group(0)
    per_cell = len(re.findall(r"^X\S+ .* sg13_lv_[np]mos ", cell, re.M))
    cells = len(re.findall(r"^x\d .* dcell$", text, re.M))
    assert cells == 5 and per_cell >= 7
    assert study.netlist_counts(path) == dict(devices=cells * per_cell, resistors=0, capacitors=0)
    assert study.ring_ports(path) == study.PORTS


@pytest.mark.parametrize("name,message", [
    ("missing.spice", "no such file"),
    ("empty.spice", "no .subckt ring"),
    ("no_ring.spice", "no .subckt ring"),
    ("no_ends.spice", "has no .ends"),
    ("port_order.spice", "has ports outn outp"),
    ("no_devices.spice", "holds no"),
    ("unknown_cell.spice", "dcell is called but not defined"),
])
def test_bad_netlist_raises(name, message):
    with pytest.raises(study.NetlistError, match=re.escape(message)):
        study.netlist_counts(case(name))


@pytest.mark.parametrize("name,message", [
    ("missing.spice", "no such file"),
    ("no_ends.spice", "has no .ends"),
])
def test_study_stops_on_bad_netlist(name, message, capsys):
    with pytest.raises(SystemExit) as e:
        study.main(["table", "--existing", "--netlist", os.path.relpath(case(name), ROOT)])
    assert message in str(e.value.code)
    assert capsys.readouterr().out == ""


def test_study_stops_on_control_path_design(capsys):
    with pytest.raises(SystemExit) as e:
        study.main(["table", "--existing", "--netlist", os.path.relpath(NETLIST, ROOT),
                    "--design", "designs/vco.yaml", "--job", "none"])
    assert "designs/vco.yaml: ctrl: " in str(e.value.code)
    assert capsys.readouterr().out == ""


def test_study_stops_on_two_rings(tmp_path, capsys):
    """An extracted netlist whose ring has the other port list than netlist/ring.spice."""
    committed = study.ring_ports(os.path.join(ROOT, study.SCHEMATIC))
    other = study.PORTS_VCTRL if committed == study.PORTS else study.PORTS
    path = tmp_path / "ring.spice"
    path.write_text(read("small.spice").replace(" ".join(study.PORTS_VCTRL), " ".join(other)))
    with pytest.raises(SystemExit) as e:
        study.main(["table", "--existing", "--netlist", str(path), "--job", "none"])
    assert "not the same ring" in str(e.value.code)
    assert capsys.readouterr().out == ""


def fake_tool(tmp_path, name, body):
    d = tmp_path / "bin"
    d.mkdir(exist_ok=True)
    f = d / name
    f.write_text("#!/bin/sh\n" + body + "\n")
    f.chmod(f.stat().st_mode | stat.S_IXUSR)
    return str(d)


def test_extract_failure_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path, "signoff", "echo 'no layout for ring'; exit 1")
                       + os.pathsep + os.environ["PATH"])
    with pytest.raises(study.RunError, match="exit 1.*no layout for ring"):
        study.extract(str(tmp_path))


def test_extract_without_file_fails(tmp_path, monkeypatch):
    """signoff exits 0 but leaves no netlist: the count that follows raises."""
    monkeypatch.setenv("PATH", fake_tool(tmp_path, "signoff", "exit 0") + os.pathsep + os.environ["PATH"])
    path = study.extract(str(tmp_path))
    with pytest.raises(study.NetlistError, match="no such file"):
        study.netlist_counts(path)


# ngspice's rusage and the CPU figure

def read(name):
    with open(case(name)) as fh:
        return fh.read()


def test_analysis_seconds():
    assert study.analysis_seconds(read("rusage_one.log")) == 3.58886


@pytest.mark.parametrize("name", ["rusage_none.log", "rusage_two.log", "rusage_garbled.log", "rusage_zero.log"])
def test_analysis_seconds_bad_log_raises(name):
    with pytest.raises(study.RunError):
        study.analysis_seconds(read(name))


@pytest.mark.parametrize("cpu,analysis,ok", [
    (28.53, 28.03, True),
    (3.50, 3.40, True),
    (10.0, 10.0 / 0.95 * 0.999, True),
    (10.0, 10.0 / 0.95 * 1.001, False),         # ngspice counts more than the process used
    (9.0 * 1.25 + 1.0 - 0.01, 9.0, True),
    (9.0 * 1.25 + 1.0 + 0.01, 9.0, False),      # set-up far beyond the analysis
    (20.0, 9.0, False),                          # a factor of 2 on the process side
    (9.0, 18.0, False),                          # the two figures swapped after a factor of 2
    (0.0, 1.0, False),
])
def test_check_cpu_limits(cpu, analysis, ok):
    if ok:
        study.check_cpu(cpu, analysis)
    else:
        with pytest.raises(study.RunError):
            study.check_cpu(cpu, analysis)


def test_cpu_rate():
    """12.6 s over 140 ns is 0.09 s a ns; a factor of 2 either way or ns / s would show."""
    r = study.cpu_rate(12.6, 140.0)
    assert r == pytest.approx(0.09, rel=1e-12)
    assert r != pytest.approx(0.18, rel=0.1) and r != pytest.approx(0.045, rel=0.1)
    assert r != pytest.approx(140.0 / 12.6, rel=0.1)


@pytest.mark.parametrize("cpu,ns", [(0.0, 140.0), (12.6, 0.0), (-1.0, 140.0), (None, 140.0)])
def test_cpu_rate_bad_input_raises(cpu, ns):
    with pytest.raises((ValueError, TypeError)):
        study.cpu_rate(cpu, ns)


def test_cost_ratio_both_orders():
    """Extracted 28 s over 140 ns (0.2 s/ns), schematic 2 s over 20 ns (0.1 s/ns): 2.0, not the
    raw CPU ratio of 14; swapped, 0.5."""
    ext = dict(cpu_s=28.0, t_stop_ns=140.0)
    sch = dict(cpu_s=2.0, t_stop_ns=20.0)
    assert study.cost_ratio(ext, sch) == pytest.approx(2.0, rel=1e-12)
    assert study.cost_ratio(sch, ext) == pytest.approx(0.5, rel=1e-12)


def step_runs(f20, f5):
    return [dict(step_ps=20, f_mhz=f20, live=True, cycles=16),
            dict(step_ps=5, f_mhz=f5, live=True, cycles=16)]


@pytest.mark.parametrize("order", ["20_then_5", "5_then_20"])
def test_step_difference_sense(order):
    """f(20 ps) / f(5 ps) - 1: 172.3 / 174.0 - 1 = -0.977 %, whatever the list order."""
    runs = step_runs(172.3, 174.0)
    if order == "5_then_20":
        runs = runs[::-1]
    assert study.step_difference(runs) == pytest.approx(-0.97701, abs=1e-4)


def test_step_difference_swapped_values():
    assert study.step_difference(step_runs(174.0, 172.3)) == pytest.approx(0.98665, abs=1e-4)


@pytest.mark.parametrize("bad", ["dead_20", "dead_5", "no_5"])
def test_step_difference_dead_or_missing_raises(bad):
    runs = step_runs(172.3, 174.0)
    if bad == "dead_20":
        runs[0]["live"] = False
    elif bad == "dead_5":
        runs[1]["live"] = False
    else:
        runs = runs[:1]
    with pytest.raises(ValueError):
        study.step_difference(runs)


# tables

def table_run(point, vctrl, live, f=None, cycles=40):
    r = dict(point=point, vctrl=vctrl, live=live, cycles=cycles, idd_ua=123.4, t_stop_ns=140.0,
             cpu_total_s=28.0)
    if f is not None:
        r["f_mhz"] = f
    return r


def test_dead_point_has_no_f():
    rows = study.point_table([table_run("ss_1.08V_125C", 0.96, False, f=35.2, cycles=3),
                              table_run("tt_1.20V_27C", 0.12, True, f=969.0)])
    assert rows[2].startswith("| tt_1.20V_27C | 0.12 | 969.0 | live |")
    assert rows[3].startswith("| ss_1.08V_125C | 0.96 | dead | dead (3 cycles) | 123.4 | 3 | 40 to 140 |")
    assert "35.2" not in rows[3]


def test_report_timing_lines():
    runs = {
        "timing extracted 5 ps": dict(ring="extracted", step_ps=5, f_mhz=174.0, live=True, cycles=16,
                                      t_stop_ns=140.0, cpu_s=112.0, analysis_s=111.0),
        "timing extracted 20 ps": dict(ring="extracted", step_ps=20, f_mhz=172.3, live=True, cycles=16,
                                       t_stop_ns=140.0, cpu_s=28.0, analysis_s=27.5),
        "timing schematic 20 ps": dict(ring="schematic", step_ps=20, f_mhz=296.0, live=True, cycles=29,
                                       t_stop_ns=140.0, cpu_s=3.5, analysis_s=3.4),
    }
    counts = dict(extracted=dict(devices=150, resistors=1121, capacitors=434),
                  schematic=dict(devices=35, resistors=0, capacitors=0))
    text = study.report("timing", runs, counts, OP)
    assert "f difference: -0.98 % (20 ps against 5 ps)" in text
    assert "extracted against schematic at 20 ps: 8.0 x the CPU per ns" in text
    assert "5 ps against 20 ps on the extracted ring: 4.0 x" in text
    assert "| extracted | 150 | 1121 | 434 | 20 | 140 | 28.0 | 27.5 | 0.200 | 172.3 |" in text
    assert "| schematic | 35 | 0 | 0 | 20 | 140 | 3.5 | 3.4 | 0.025 | 296.0 |" in text


# runner faults

TT_MID = ("tt_1.20V_27C", 0.54)


def test_run_without_ngspice_raises(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(FileNotFoundError):
        study.run_point(NETLIST, *TT_MID, OP, str(tmp_path / "run"))


def test_run_ngspice_error_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path, "ngspice", "echo 'Error: fatal'; exit 1")
                       + os.pathsep + os.environ["PATH"])
    with pytest.raises(study.RunError, match="exit 1"):
        study.run_point(NETLIST, *TT_MID, OP, str(tmp_path / "run"))


def test_run_without_rusage_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path, "ngspice", "exit 0") + os.pathsep + os.environ["PATH"])
    with pytest.raises(study.RunError, match="0 'Total analysis time' lines"):
        study.run_point(NETLIST, *TT_MID, OP, str(tmp_path / "run"))


def test_run_without_data_raises(tmp_path, monkeypatch):
    """ngspice prints its rusage and exits 0 but writes no data file. The analysis time of a
    busy loop keeps the CPU check satisfied, so the missing file is what stops the run."""
    body = ("i=0; while [ $i -lt 20000 ]; do i=$((i+1)); done; "
            "echo 'Total analysis time (seconds) = 0.001'; exit 0")
    monkeypatch.setenv("PATH", fake_tool(tmp_path, "ngspice", body) + os.pathsep + os.environ["PATH"])
    with pytest.raises(FileNotFoundError):
        study.run_point(NETLIST, *TT_MID, OP, str(tmp_path / "run"))


def test_run_timeout_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path, "ngspice", "exec sleep 30") + os.pathsep + os.environ["PATH"])
    monkeypatch.setattr(study, "TIMEOUT_S", 1)
    with pytest.raises(subprocess.TimeoutExpired):
        study.run_point(NETLIST, *TT_MID, OP, str(tmp_path / "run"))


def test_run_deck_follows_the_netlist(tmp_path, monkeypatch):
    """run_point writes the deck for the ports of the ring it includes."""
    monkeypatch.setenv("PATH", fake_tool(tmp_path, "ngspice", "exit 1") + os.pathsep + os.environ["PATH"])
    runs = ((NETLIST, "XRING outp outn vctrl vbn VDD VSS ring"),
            (control_path_form(tmp_path, "small.spice"), "XRING outp outn vg vbn vbn VDD VSS ring"))
    for k, (path, line) in enumerate(runs):
        rd = tmp_path / f"run{k}"
        with pytest.raises(study.RunError):
            study.run_point(path, *TT_MID, OP, str(rd))
        assert f"\n{line}\n" in (rd / "tt_1.20V_27C_v0.540_s20.sp").read_text()


def test_run_folder_gets_the_osdi_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path, "ngspice", "exit 1") + os.pathsep + os.environ["PATH"])
    with pytest.raises(study.RunError):
        study.run_point(NETLIST, *TT_MID, OP, str(tmp_path / "run"))
    assert (tmp_path / "run" / ".spiceinit").read_text() == ring.SPICEINIT


# one real run

N_PER = 20
MEAS = f"""let vd = v(outp) - v(outn)
meas tran tper trig vd val=0 rise=1 td={ring.T_SETTLE_NS:g}n targ vd val=0 rise={N_PER + 1} td={ring.T_SETTLE_NS:g}n
meas tran ta when vd=0 rise=1 td={ring.T_SETTLE_NS:g}n
meas tran tb when vd=0 rise={N_PER + 1} td={ring.T_SETTLE_NS:g}n
meas tran iavg avg i(vdd) from=$&ta to=$&tb
"""


def test_schematic_ring_against_ngspice_meas(tmp_path, monkeypatch):
    """netlist/ring.spice in the bench at tt 1.20 V 27 C, vctrl 0.54 V, 140 ns, 20 ps, with
    ngspice's meas after tran: f over 20 periods after 40 ns within 1 %, supply current within
    2 %. The run's own CPU check (wait4 against ngspice's analysis time) must also pass."""
    orig = study.deck

    def deck_with_meas(*a, **k):
        text = orig(*a, **k)
        line = re.search(r"^tran .*\n", text, re.M)
        return text[:line.end()] + MEAS + text[line.end():]

    monkeypatch.setattr(study, "deck", deck_with_meas)
    rd = tmp_path / "run"
    r = study.run_point(os.path.join(ROOT, "netlist", "ring.spice"), *TT_MID, OP, str(rd), 20,
                        adapt=False, kind="schematic")
    log = (rd / "tt_1.20V_27C_v0.540_s20.out").read_text()
    m = {}
    for name, val in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M):
        m.setdefault(name, float(val))
    assert "tper" in m and "iavg" in m, "meas missing from the ngspice log"
    assert r["live"] and r["cycles"] >= N_PER and r["t_stop_ns"] == 140.0
    assert r["ports"] == list(study.PORTS)
    assert r["f_mhz"] == pytest.approx(N_PER / m["tper"] / 1e6, rel=0.01)
    assert r["idd_ua"] == pytest.approx(-m["iavg"] * 1e6, rel=0.02)
    assert r["analysis_s"] == study.analysis_seconds(log)
    assert r["rate_s_per_ns"] == pytest.approx(r["cpu_s"] / 140.0, rel=1e-12)
    print(f"f {r['f_mhz']:.2f} MHz, meas {N_PER / m['tper'] / 1e6:.2f} MHz; idd {r['idd_ua']:.2f} uA, "
          f"meas {-m['iavg'] * 1e6:.2f} uA; CPU {r['cpu_s']:.2f} s, ngspice {r['analysis_s']:.2f} s")
