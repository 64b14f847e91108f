"""Corner set-up: the wire-scale switch and the kit's location"""

import pytest

from fundq import spice


def test_wirescale_switch_is_refused_under_signoff(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    print("a corner under signoff with FUNDQ_WIRESCALE=2 is refused")
    monkeypatch.setenv("FUNDQ_WIRESCALE", "2")
    with pytest.raises(SystemExit, match="refused under signoff"):
        spice.Corner()
    print("signoff's own wire scale is taken")
    monkeypatch.delenv("FUNDQ_WIRESCALE")
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "2")
    assert spice.Corner().params["wirescale"] == 2.0


def test_wirescale_switch_serves_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_WIRESCALE", raising=False)
    monkeypatch.setenv("FUNDQ_WIRESCALE", "2")
    assert spice.Corner("ss").params["wirescale"] == 2.0


def test_kit_needs_pdk_root(monkeypatch, tmp_path):
    print("no PDK_ROOT, or one without the asap7 kit, fails with the reason")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.pdk()
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.Corner("tt").header_text()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="holds no asap7"):
        spice.kit_cells(["INVx1_ASAP7_75t_R"])
    (tmp_path / "asap7").mkdir()
    assert spice.pdk() == tmp_path / "asap7"
