import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from regora import signoff_files as sf
from regora import spec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOCKED = os.path.join(ROOT, "signoff", "vco.limits.toml")
VCO_COMMAND = "regora size specs/vco.yaml --trials 400 --seed 1"


def load(rel):
    """A spec read by its path from the project's root, as make gives it."""
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        return spec.load(rel)
    finally:
        os.chdir(here)


def rows_of(text):
    data = tomllib.loads(text)
    return {r["name"]: r for r in data["spec"]}


def test_default_limits_equal_the_locked_file_row_by_row():
    text = sf.render(load("specs/vco.yaml"), VCO_COMMAND)["vco.limits.toml"]
    assert sf.differences(text, open(LOCKED).read(), LOCKED) == []
    assert tomllib.loads(text) == tomllib.load(open(LOCKED, "rb"))


def test_default_config_is_the_committed_one():
    text = sf.render(load("specs/vco.yaml"), VCO_COMMAND)["vco.toml"]
    assert text == open(os.path.join(ROOT, "signoff", "vco.toml")).read()


def test_wide_limits_hold_its_range_and_budget():
    files = sf.render(load("specs/wide.yaml"), "regora size specs/wide.yaml --trials 400 --seed 1")
    rows = rows_of(files["wide.limits.toml"])
    assert rows["fmin"]["max"] == 100 and rows["fmin_mc"]["max"] == 100
    assert rows["fmax"]["min"] == 800 and rows["fmax_mc"]["min"] == 800
    assert rows["idd_fmax"]["max"] == 1.0
    assert (rows["duty_100"]["min"], rows["duty_100"]["max"]) == (40, 60)
    assert rows["duty_100"]["figure"] == "duty.duty_100_pct" and "duty_200" not in rows
    assert (rows["duty_f100"]["min"], rows["duty_f100"]["max"]) == (98, 102)
    assert (rows["duty_f800"]["min"], rows["duty_f800"]["max"]) == (784, 816)
    assert rows["area"]["max"] == 12000
    # the rest as the locked file has them
    locked = rows_of(open(LOCKED).read())
    for name in ("alive", "monotonic", "startup", "pn", "noise_match", "pushing"):
        assert rows[name] == locked[name]
    assert tomllib.loads(files["wide.limits.toml"])["corner"] == tomllib.load(open(LOCKED, "rb"))["corner"]
    assert rows["fmin_mc"]["samples"] == locked["fmin_mc"]["samples"] == 40
    assert rows["fmin"]["at"] == locked["fmin"]["at"]


def test_wide_config_points_at_its_own_folders():
    config = tomllib.loads(sf.render(load("specs/wide.yaml"), "x")["wide.toml"])
    assert config["include"] == "signoff/wide.limits.toml"
    assert config["name"] == "vco-wide"
    assert config["library"]["layout"] == "build/wide/gds/{cell}.gds"
    assert config["library"]["schematic"] == "netlist/wide/{cell}.spice"
    builds = {f["name"]: f.get("build") for f in config["fault"]}
    assert builds["ring_open"] == "make SPEC=specs/wide.yaml gds"


def test_a_fractional_frequency_names_its_duty_rows(tmp_path):
    path = tmp_path / "half.yaml"
    path.write_text("name: half\nkit: ihp-sg13g2\nvdd: 1.2\nf_lo_mhz: 250.5\nf_hi_mhz: 600\n"
                    "idd_max_ma: 2\n")
    rows = rows_of(sf.render(spec.load(str(path)), "x")["half.limits.toml"])
    assert rows["duty_250p5"]["figure"] == "duty.duty_250p5_pct"
    assert rows["duty_f250p5"]["min"] == pytest.approx(245.49)


# what may be overwritten

def test_locked_limits_are_kept_when_equal(tmp_path):
    shutil.copy(LOCKED, tmp_path / "vco.limits.toml")
    plan = sf.plan(load("specs/vco.yaml"), VCO_COMMAND, str(tmp_path))
    assert [os.path.basename(p) for p, _ in plan] == ["vco.toml"]


@pytest.mark.parametrize("old,new", [("max = 200", "max = 201"), ("min = 500", "min = 499")])
def test_locked_limits_that_differ_stop_the_writer(tmp_path, old, new):
    text = open(LOCKED).read().replace(old, new, 1)
    (tmp_path / "vco.limits.toml").write_text(text)
    with pytest.raises(sf.SignoffFileError, match="not overwritten"):
        sf.plan(load("specs/vco.yaml"), VCO_COMMAND, str(tmp_path))
    assert (tmp_path / "vco.limits.toml").read_text() == text


def test_a_config_from_elsewhere_is_not_overwritten(tmp_path):
    (tmp_path / "wide.toml").write_text("# not written by the sizer\ninclude = \"signoff/wide.limits.toml\"\n")
    with pytest.raises(sf.SignoffFileError, match="wide.toml: file: differs"):
        sf.plan(load("specs/wide.yaml"), "x", str(tmp_path))


def test_a_written_file_is_rewritten(tmp_path):
    s = load("specs/wide.yaml")
    old = sf.render(s, "regora size specs/wide.yaml --seed 2")
    for name, text in old.items():
        (tmp_path / name).write_text(text)
    plan = sf.plan(s, "regora size specs/wide.yaml --seed 3", str(tmp_path))
    assert sorted(os.path.basename(p) for p, _ in plan) == ["wide.limits.toml", "wide.toml"]


def test_differences_both_ways():
    locked = open(LOCKED).read()
    lower = locked.replace("max = 1.5", "max = 1.4", 1)
    assert sf.differences(lower, locked, "L") == ["spec.idd_fmax.max: 1.4 written, 1.5 in L"]
    assert sf.differences(locked, lower, "L") == ["spec.idd_fmax.max: 1.5 written, 1.4 in L"]
    short = locked.split('[[spec]]\nname = "pushing"')[0]
    assert sf.differences(short, locked, "L") == ["spec.pushing: only in L"]
    assert sf.differences(locked, short, "L") == ["spec.pushing: only in the written limits"]


def test_garbled_locked_file_stops_the_writer(tmp_path):
    (tmp_path / "vco.limits.toml").write_text("kind = \"analog\"\n[[spec]\n")
    with pytest.raises(sf.SignoffFileError, match="not valid TOML"):
        sf.plan(load("specs/vco.yaml"), VCO_COMMAND, str(tmp_path))


# through regora size

def size(*args):
    return subprocess.run([sys.executable, "-m", "regora.cli", "size", *args], cwd=ROOT,
                          capture_output=True, text=True, check=False, timeout=600)


def test_size_writes_the_sign_off_files(tmp_path):
    p = size("tests/cases/specs/easy.yaml", "--trials", "100", "--seed", "1",
             "--out", str(tmp_path / "easy.yaml"), "--signoff", str(tmp_path / "s"))
    assert p.returncode == 0, p.stderr
    rows = rows_of((tmp_path / "s" / "easy.limits.toml").read_text())
    assert (rows["fmin"]["max"], rows["fmax"]["min"], rows["idd_fmax"]["max"]) == (300, 400, 3)
    config = (tmp_path / "s" / "easy.toml").read_text()
    assert config.startswith("# Sign-off of the VCO variant easy, written by "
                             "`regora size tests/cases/specs/easy.yaml --trials 100 --seed 1`")


def test_a_locked_file_that_differs_stops_before_the_search(tmp_path):
    folder = tmp_path / "s"
    folder.mkdir()
    text = open(LOCKED).read().replace("max = 1.5", "max = 1.4", 1)
    (folder / "vco.limits.toml").write_text(text)
    p = size("specs/vco.yaml", "--out", str(tmp_path / "vco.yaml"), "--signoff", str(folder))
    assert p.returncode == 2
    assert p.stderr.splitlines() == [f"regora size: {folder}/vco.limits.toml: spec.idd_fmax.max: "
                                     f"1.5 written, 1.4 in {folder}/vco.limits.toml; the file was "
                                     f"not written by regora size, so it is not overwritten"]
    assert not (tmp_path / "vco.yaml").exists() and (folder / "vco.limits.toml").read_text() == text
