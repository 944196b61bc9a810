"""The ngspice runner (regora.spice) on small decks with answers known in advance."""
from __future__ import annotations

import os
import re

import pytest

from regora import spice


def probe(tmp_path, body, analysis, names):
    return spice.probe(str(tmp_path), "spice test", spice.model_lib(), "mos_tt", body, analysis, names)


def test_divider_by_hand(tmp_path):
    # 1 V over 1k and 3k: 0.75 V at the tap and 0.25 mA drawn, so i(v1) is -0.25 mA
    res = probe(tmp_path, "v1 a 0 1\nr1 a m 1k\nr2 m 0 3k", "op", ["v(m)", "i(v1)"])
    assert res["v(m)"] == pytest.approx(0.75, rel=1e-9)
    assert res["i(v1)"] == pytest.approx(-0.25e-3, rel=1e-9)


def test_capacitor_by_hand(tmp_path):
    # 1 pF at 1 MHz: |I| = 2 pi f C V = 6.283 uA, leading by 90 degrees
    res = probe(tmp_path, "v1 a 0 0 ac 1\nc1 a 0 1p", "ac lin 1 1meg 1meg", ["i(v1)"])
    assert abs(res["i(v1)"].imag) == pytest.approx(6.2832e-6, rel=1e-4)
    assert abs(res["i(v1)"].real) < 1e-12


def test_unknown_vector_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"no vector v\(nowhere\)"):
        probe(tmp_path, "v1 a 0 1\nr1 a 0 1k", "op", ["v(nowhere)"])


def test_deck_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice exit"):
        probe(tmp_path, "v1 a 0 1\nx1 a 0 no_such_subcircuit", "op", ["v(a)"])


def test_stale_raw_is_not_read(tmp_path):
    probe(tmp_path, "v1 a 0 1\nr1 a 0 1k", "op", ["v(a)"])
    with pytest.raises(spice.SpiceError):
        probe(tmp_path, "v1 a 0 1\nx1 a 0 no_such_subcircuit", "op", ["v(a)"])
    assert not os.path.exists(tmp_path / "probe.raw")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.Ngspice, "spice_exe", [])
    with pytest.raises(spice.SpiceError, match="ngspice: not found"):
        probe(tmp_path, "v1 a 0 1\nr1 a 0 1k", "op", ["v(a)"])


def test_wrong_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no ihp-sg13g2 kit"):
        spice.model_lib()


def test_spiceinit_is_the_kit_and_one_thread():
    text = spice.spiceinit()
    osdi = os.path.join(spice.kit_root(), "libs.tech", "ngspice", "osdi")
    for name in spice.OSDI:
        assert f"osdi '{os.path.join(osdi, name)}'" in text
        assert os.path.isfile(os.path.join(osdi, name))
    assert "\nset num_threads=1\n" in text
    assert "$PDK" not in text


def test_version():
    assert re.fullmatch(r"ngspice-\d+", spice.version())
