
import numpy as np
import pytest
from conftest import run_ngspice

from fundq.energy import (EnergyError, Supply, delivered_energy_pj, energy_pj_per_bit,
                          total_pj_per_bit)
from fundq.raw import read_raw

DECK = """* supply energy test
Vdd vdd 0 0.7
Rdd vdd 0 700
Vddq vddq 0 0.7
Rq vddq 0 350
Vneg 0 neg 0.7
Rneg neg 0 700
.control
tran 1p 2n
write supplies.raw v(vdd) i(vdd) v(vddq) i(vddq) v(neg) i(vneg)
.endc
.end
"""


# synthetic waveforms

def test_one_milliamp_for_one_nanosecond():
    t = np.linspace(0, 2e-9, 201)
    # a delivering source carries a negative ngspice current
    current = np.full_like(t, -1e-3)
    assert delivered_energy_pj(t, 0.7, current, 0.5e-9, 1.5e-9) == pytest.approx(0.7, rel=1e-9)
    assert energy_pj_per_bit(t, 0.7, current, 0.5e-9, 1.5e-9, 12) == pytest.approx(0.7 / 12, rel=1e-9)
    with pytest.raises(EnergyError, match="reversed"):
        delivered_energy_pj(t, 0.7, -current, 0.5e-9, 1.5e-9)


def test_window_edges_between_points():
    # uneven steps, a ramp of current, window edges off the grid
    t = np.sort(np.concatenate((np.linspace(0, 1e-9, 37), [0.3e-9 + 1e-15, 0.61e-9])))
    current = -1e-3 * t / 1e-9
    energy = delivered_energy_pj(t, 0.7, current, 0.25e-9, 0.75e-9)
    assert energy == pytest.approx(0.7 * (0.75 ** 2 - 0.25 ** 2) / 2, rel=1e-9)


def test_voltage_waveform():
    t = np.linspace(0, 1e-9, 101)
    voltage = 0.6 + 0.2 * t / 1e-9
    energy = delivered_energy_pj(t, voltage, np.full_like(t, -2e-3), 0, 1e-9)
    assert energy == pytest.approx(0.7 * 2, rel=1e-9)


def test_shared_supply_divided():
    t = np.linspace(0, 1e-9, 11)
    core = Supply("vdd", 0.7, np.full_like(t, -1e-3))
    strobe = Supply("vdd_strobe", 0.7, np.full_like(t, -3.2e-3), share=16)
    expected = (0.7 + 0.7 * 3.2 / 16) / 4
    assert total_pj_per_bit(t, [core, strobe], 0, 1e-9, 4) == pytest.approx(expected, rel=1e-9)
    assert total_pj_per_bit(t, [strobe, core], 0, 1e-9, 4) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(EnergyError, match="twice"):
        total_pj_per_bit(t, [core, core], 0, 1e-9, 4)
    with pytest.raises(EnergyError):
        total_pj_per_bit(t, [Supply("vdd", 0.7, core.i, share=0)], 0, 1e-9, 4)
    with pytest.raises(EnergyError):
        total_pj_per_bit(t, [], 0, 1e-9, 4)


def test_bad_input():
    t = np.linspace(0, 1e-9, 11)
    current = np.full_like(t, -1e-3)
    with pytest.raises(EnergyError):
        delivered_energy_pj(t, 0.7, current, 0.5e-9, 0.5e-9)
    with pytest.raises(EnergyError):
        delivered_energy_pj(t, 0.7, current, 0.5e-9, 2e-9)
    with pytest.raises(EnergyError):
        delivered_energy_pj(t, 0.7, current[:-1], 0, 1e-9)
    nan = current.copy()
    nan[3] = np.nan
    with pytest.raises(EnergyError):
        delivered_energy_pj(t, 0.7, nan, 0, 1e-9)
    with pytest.raises(EnergyError):
        energy_pj_per_bit(t, 0.7, current, 0, 1e-9, 0)


# ngspice's own sign

@pytest.fixture(scope="module")
def supplies(tmp_path_factory):
    folder = run_ngspice(tmp_path_factory.mktemp("energy"), "supplies.sp", DECK)
    return read_raw(folder / "supplies.raw", ["v(vdd)", "i(vdd)", "v(vddq)", "i(vddq)",
                                              "v(neg)", "i(vneg)"])


def test_ngspice_supplies(supplies):
    t = supplies["time"]
    core = delivered_energy_pj(t, supplies["v(vdd)"], supplies["i(vdd)"], 0.5e-9, 1.5e-9)
    assert core == pytest.approx(0.7, rel=1e-6)
    both = total_pj_per_bit(t, [Supply("vdd", supplies["v(vdd)"], supplies["i(vdd)"]),
                                Supply("vddq", supplies["v(vddq)"], supplies["i(vddq)"], 16)],
                            0.5e-9, 1.5e-9, 12)
    assert both == pytest.approx((0.7 + 1.4 / 16) / 12, rel=1e-6)


def test_ngspice_reversed_source(supplies):
    # Vneg has its positive node at ground, so its own voltage is 0 - v(neg)
    t = supplies["time"]
    own = -supplies["v(neg)"]
    assert delivered_energy_pj(t, own, supplies["i(vneg)"], 0.5e-9, 1.5e-9) == pytest.approx(0.7, rel=1e-6)
    with pytest.raises(EnergyError, match="reversed"):
        delivered_energy_pj(t, supplies["v(neg)"], supplies["i(vneg)"], 0.5e-9, 1.5e-9)
