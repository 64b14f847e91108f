"""Datasheet plots and the Touchstone file on hand-made data"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from fundq import bathtub, characterise, delay, delayplot, legiv, stateye, touchstone
from fundq.delay import EDGES

CASES = Path(__file__).resolve().parent / "cases"
VDDQ = 0.7


# delay table

def test_delay_table_known_steps():
    print("delayplot: five codes with known steps")
    codes, delays = delayplot.read_table(CASES / "delay_table_small.txt")
    assert list(codes) == [0, 1, 2, 3, 4]
    assert list(np.diff(delays["out_rise"])) == pytest.approx([2.0, 2.5, 1.5, 3.0])
    found = delayplot.sweep_figures(delays)
    assert found["delay_range_ps"] == pytest.approx(9.0)
    assert found["delay_step_max_ps"] == pytest.approx(3.5)
    assert found["delay_step_min_ps"] == pytest.approx(1.0)


def test_delay_table_round_trip(tmp_path):
    print("delayplot: the bench's writer against the plot's reader")
    table = {code: {"out_rise": (200 + 2 * code) * 1e-12, "out_fall": (201 + 2 * code) * 1e-12,
                    "outb_rise": (202 + 2.5 * code) * 1e-12} for code in range(delay.CODES)}
    delay.write_table(tmp_path / delayplot.TABLE, table)
    codes, delays = delayplot.read_table(tmp_path / delayplot.TABLE)
    assert list(codes) == list(range(delay.CODES))
    for label in EDGES:
        assert delays[label] == pytest.approx([table[code][label] * 1e12 for code in codes], abs=1e-4)
    found = delayplot.sweep_figures(delays)
    assert found["delay_range_ps"] == pytest.approx(2 * (delay.CODES - 1))
    assert found["delay_step_max_ps"] == pytest.approx(2.5)
    assert found["delay_step_min_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("name", ["delay_table_garbled.txt", "delay_table_gap.txt",
                                  "delay_table_short_row.txt", "no_such_table.txt"])
def test_bad_delay_table_fails(name):
    print(f"delayplot: {name} must be refused")
    with pytest.raises(delayplot.TableError):
        delayplot.read_table(CASES / name)


def test_delay_table_header_checked(tmp_path):
    print("delayplot: a table with its columns swapped")
    path = tmp_path / delayplot.TABLE
    path.write_text("code out_fall_ps out_rise_ps outb_rise_ps\n0 1 2 3\n1 2 3 4\n")
    with pytest.raises(delayplot.TableError):
        delayplot.read_table(path)


def test_partial_sweep_is_not_plotted(tmp_path, monkeypatch):
    print("delayplot: a run folder that holds five codes of 128")
    (tmp_path / delayplot.TABLE).write_text((CASES / "delay_table_small.txt").read_text())
    monkeypatch.setattr(sys, "argv", ["delayplot", str(tmp_path), "--out", str(tmp_path / "plot.png")])
    assert delayplot.main() == 1
    assert not (tmp_path / "plot.png").exists()


@pytest.mark.parametrize("folder, corner", [("build/runs/delay.tt", "tt"),
                                            ("build/signoff/fundq/spec/delay/ss", "ss"),
                                            ("build/runs/elsewhere", None)])
def test_corner_from_run_folder(folder, corner):
    print(f"delayplot: corner of {folder}")
    assert delayplot.corner_of(folder) == corner


# leg I-V

def test_leg_iv_known_impedances():
    # pull-downs 240 ohm and 200 + 100 Vpad/VDDQ ohm, pull-ups 250 ohm and 300 - 100 Vpad/VDDQ ohm
    print("legiv: made-up wrdata table with known V/I")
    iv = legiv.read_iv(CASES / "leg_iv_small.txt", VDDQ)
    ohm = legiv.impedances(iv, VDDQ)
    assert ohm["pd"][1:] == pytest.approx([240.0] * 4)
    assert ohm["pu"][:-1] == pytest.approx([250.0] * 4)
    assert ohm["pdn"][1:] == pytest.approx([225.0, 250.0, 275.0, 300.0])
    assert ohm["pun"][:-1] == pytest.approx([300.0, 275.0, 250.0, 225.0])
    assert math.isnan(ohm["pd"][0]) and math.isnan(ohm["pu"][-1])

    spreads = {key: legiv.window_spread(iv["vpad"], trace, VDDQ) for key, trace in ohm.items()}
    assert spreads["pd"] == pytest.approx((240.0, 240.0))
    assert spreads["pdn"] == pytest.approx((225.0, 275.0))
    assert spreads["pun"] == pytest.approx((225.0, 275.0))


def test_leg_iv_sweep_must_span_the_rail():
    print("legiv: the same table read against a 0.8 V rail")
    with pytest.raises(legiv.LegError):
        legiv.read_iv(CASES / "leg_iv_small.txt", 0.8)


def test_leg_iv_bad_tables_fail(tmp_path):
    print("legiv: missing, garbled and column-short tables")
    with pytest.raises(legiv.LegError):
        legiv.read_iv(tmp_path / "none.txt", VDDQ)
    lines = (CASES / "leg_iv_small.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:2] + [lines[2].replace("7.291666667e-04", "7.29166x667e-04")] + lines[3:]))
    with pytest.raises(legiv.LegError):
        legiv.read_iv(garbled, VDDQ)
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    with pytest.raises(legiv.LegError):
        legiv.read_iv(missing, VDDQ)


def test_leg_current_of_the_wrong_sign_fails():
    print("legiv: a pull-down that sources current")
    iv = legiv.read_iv(CASES / "leg_iv_small.txt", VDDQ)
    iv["i_pdn"] = -iv["i_pdn"]
    with pytest.raises(legiv.LegError):
        legiv.impedances(iv, VDDQ)


def test_leg_deck_sweeps_the_rail_at_the_codes():
    print("legiv: deck made from benches/leg.sp at codes 24 and 22")
    text = legiv.deck_text(24, 22)
    assert ".param code_pd=24 code_pu=22" in text
    assert len(re.findall(r"^\.control$", text, re.M)) == 1
    assert "dc vfraction 0 1 0.01" in text
    assert f"wrdata {legiv.DATA} vpad i_pd i_pu i_pdn i_pun" in text
    assert "leg_pd_nodiode" in text and "leg_pu_nodiode" in text


# bathtub

@pytest.fixture(scope="module")
def simple():
    return characterise.read(CASES / "model_params_simple.txt")


def test_bathtub_of_a_box_pulse(simple):
    # box pulse from 99 to 183 ps at mid-level, centred on 141 ps; code 56 is 0.599 V, code 20 is 240 ohm
    print("bathtub: box pulse, no tap, threshold midway between the levels")
    curve = bathtub.bathtub(simple, 20, 20, 56, 0, 10)
    ui_ps = simple["ui_ps"][0]
    # the simple tables' strobe edges at code 10 are 1 ps apart and the serializer has no jitter
    assert curve["dj_ps"] == pytest.approx(1.0)
    width, rates = stateye.margin(simple, simple["vref_v"][56], 0, 1.0, dj_ps=1.0)
    assert curve["width_ui"] == pytest.approx(width)
    assert list(curve["rates"]) == pytest.approx(list(rates))
    assert curve["phase_ui"][0] == pytest.approx(-0.5)
    assert np.diff(curve["phase_ui"]) * ui_ps == pytest.approx(
        [ui_ps / len(rates)] * (len(rates) - 1))

    # the open phases sit around the box centre and span the margin
    good = curve["phase_ui"][curve["rates"] <= stateye.BER]
    assert len(good) / len(rates) == pytest.approx(curve["width_ui"])
    assert abs(good.mean()) * ui_ps < 1.0
    assert 0.8 < curve["width_ui"] < 0.95


def test_bathtub_codes_per_file():
    print("bathtub: one code for every file or one a file")
    assert bathtub.parse_codes("code-pd", [7], 2) == [7, 7]
    assert bathtub.parse_codes("code-pd", [7, 9], 2) == [7, 9]
    with pytest.raises(SystemExit):
        bathtub.parse_codes("code-pd", [7, 9, 11], 2)


def test_bathtub_unknown_vref_code_fails(simple):
    print("bathtub: Vref code beyond the table")
    with pytest.raises(stateye.StatEyeError):
        bathtub.bathtub(simple, 20, 20, len(simple["vref_v"]), 0, 10)


# Touchstone

def made_up_network(points=9, ports=3):
    rng = np.random.default_rng(7)
    frequency = skrf.Frequency.from_f(np.linspace(20e6, 8.02e9, points), unit="hz")
    s = 0.3 * (rng.normal(size=(points, ports, ports)) + 1j * rng.normal(size=(points, ports, ports)))
    network = skrf.Network(frequency=frequency, s=s, z0=50.0)
    network.port_names = [f"p{index}" for index in range(ports)]
    return network


def test_touchstone_round_trip(tmp_path):
    print("touchstone: a made-up 3-port written and read back")
    network = made_up_network()
    path, points, stride = touchstone.write(network, tmp_path / "made", ["generated by a test"], max_points=100)
    assert path.name == "made.s3p" and points == 9 and stride == 1
    assert path.read_text().splitlines()[0] == "! generated by a test"
    back = skrf.Network(str(path))
    assert back.f == pytest.approx(network.f, rel=1e-12)
    assert back.s[4] == pytest.approx(network.s[4], abs=1e-6)
    assert back.z0 == pytest.approx(np.full((9, 3), 50.0))


def test_touchstone_thinning_keeps_the_run_points(tmp_path):
    print("touchstone: 9 points thinned to at most 4, on the run's grid")
    network = made_up_network()
    path, points, stride = touchstone.write(network, tmp_path / "thin", ["generated by a test"], max_points=4)
    assert points == 3 and stride == 3
    back = skrf.Network(str(path))
    assert back.f == pytest.approx(network.f[[0, 3, 6]], rel=1e-12)
    assert back.s[1] == pytest.approx(network.s[3], abs=1e-6)
    assert back.s[2] == pytest.approx(network.s[6], abs=1e-6)


@pytest.mark.parametrize("count, limit, expected", [(1500, 150, 150), (1500, 100, 100), (1500, 1500, 1500),
                                                    (10, 3, 3), (1, 5, 1)])
def test_thinned_point_count(count, limit, expected):
    print(f"touchstone: {count} points under a limit of {limit}")
    network = made_up_network(points=count, ports=1)
    small, stride = touchstone.thinned(network, limit)
    assert len(small.f) == expected
    assert small.f[0] == network.f[0]
    if expected > 2:
        assert np.diff(small.f) == pytest.approx(np.full(expected - 1, small.f[1] - small.f[0]))


def test_empty_network_fails():
    print("touchstone: a network with no points")
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.thinned(made_up_network()[[]], 10)
