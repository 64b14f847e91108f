"""Impedance from a DC sweep"""

from pathlib import Path

import numpy as np
import pytest

from fundq import impedance

from conftest import run_ngspice

VDDQ = 0.7
CASES = Path(__file__).parent / "cases"


def sweep(points=61):
    return np.linspace(0.2, 0.8, points) * VDDQ


def write_table(path, rows, names=("v(pad_pd)", "i(vsense_pd)", "v(pad_odt)", "i(vsense_odt)")):
    lines = [" ".join(["v(fraction)"] + list(names))]
    for number, row in enumerate(rows):
        lines.append(" ".join(f"{value:.9e}" for value in [0.2 + 0.01 * number] + list(row)))
    path.write_text("\n".join(lines) + "\n")


def test_pulldown_resistor():
    print("pull-down of a 40 ohm resistor")
    v = sweep()
    assert impedance.span(v, impedance.pulldown_ohm(v, v / 40.0), VDDQ) == pytest.approx((40.0, 40.0))


def test_pulldown_catches_factor_of_two():
    v = sweep()
    low, high = impedance.span(v, impedance.pulldown_ohm(v, v / 20.0), VDDQ)
    assert high == pytest.approx(20.0)
    assert not 34 <= low <= 46


def test_termination_resistor():
    print("termination of a 60 ohm resistor to VDDQ")
    v = sweep()
    current = -(VDDQ - v) / 60.0
    assert impedance.span(v, impedance.termination_ohm(v, current, VDDQ), VDDQ) == pytest.approx((60.0, 60.0))


def test_termination_refuses_the_pulldown_sign():
    v = sweep()
    with pytest.raises(impedance.ImpedanceError):
        impedance.termination_ohm(v, (VDDQ - v) / 60.0, VDDQ)
    with pytest.raises(impedance.ImpedanceError):
        impedance.pulldown_ohm(v, -v / 40.0)


def test_termination_with_a_sneak_path_to_ground():
    print("60 ohm termination with a 30 ohm path to ground above 0.5 VDDQ")
    v = sweep()
    current = -(VDDQ - v) / 60.0 + np.where(v > 0.5 * VDDQ, (v - 0.5 * VDDQ) / 30.0, 0.0)
    ohm = impedance.termination_ohm(v, current, VDDQ)
    low, high = impedance.span(v, ohm, VDDQ)
    assert high == impedance.OPEN_OHM
    assert low == pytest.approx(60.0)
    assert ohm[v > 0.8 * VDDQ - 1e-9][0] == impedance.OPEN_OHM
    near = v < 0.5 * VDDQ
    assert ohm[near] == pytest.approx(np.full(np.count_nonzero(near), 60.0))


def test_pulldown_that_stops_sinking():
    v = sweep()
    current = v / 40.0 - np.where(v > 0.6 * VDDQ, (v - 0.6 * VDDQ) / 5.0, 0.0)
    low, high = impedance.span(v, impedance.pulldown_ohm(v, current), VDDQ)
    assert low == pytest.approx(40.0)
    assert high == impedance.OPEN_OHM


def test_termination_measured_from_vddq_not_ground():
    v = sweep()
    current = -(VDDQ - v) / 60.0
    wrong = v / -current
    right = impedance.termination_ohm(v, current, VDDQ)
    assert not np.allclose(wrong, right)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_found_in_both_orders(rising):
    print(f"resistance {'rising' if rising else 'falling'} over the sweep")
    v = sweep()
    ohm = np.linspace(36.0, 44.0, len(v))
    if not rising:
        ohm = ohm[::-1]
    low, high = impedance.span(v, impedance.pulldown_ohm(v, v / ohm), VDDQ)
    assert (low, high) == pytest.approx((36.0, 44.0))


def test_points_outside_the_window_are_ignored():
    v = np.linspace(0.1, 0.9, 81) * VDDQ
    ohm = np.where((v < 0.2 * VDDQ - 1e-9) | (v > 0.8 * VDDQ + 1e-9), 500.0, 40.0)
    assert impedance.span(v, ohm, VDDQ) == pytest.approx((40.0, 40.0))


def test_short_sweep_fails():
    v = np.linspace(0.3, 0.8, 51) * VDDQ
    with pytest.raises(impedance.ImpedanceError):
        impedance.span(v, np.full(len(v), 40.0), VDDQ)


def test_table_known_answer(tmp_path):
    v = sweep()
    write_table(tmp_path / "z.txt", [(p, p / 40.0, p, -(VDDQ - p) / 60.0) for p in v])
    found = impedance.figures(tmp_path / "z.txt", VDDQ)
    assert found["pulldown_min_ohm"] == pytest.approx(40.0)
    assert found["pulldown_max_ohm"] == pytest.approx(40.0)
    assert found["odt_min_ohm"] == pytest.approx(60.0)
    assert found["odt_max_ohm"] == pytest.approx(60.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(impedance.ImpedanceError):
        impedance.figures(tmp_path / "none.txt", VDDQ)


def test_garbled_table_fails(tmp_path):
    v = sweep()
    write_table(tmp_path / "z.txt", [(p, p / 40.0, p, -(VDDQ - p) / 60.0) for p in v])
    text = (tmp_path / "z.txt").read_text().splitlines()
    text[10] = text[10].replace("e-", "x-", 1)
    (tmp_path / "z.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(impedance.ImpedanceError):
        impedance.figures(tmp_path / "z.txt", VDDQ)


def test_missing_column_fails(tmp_path):
    v = sweep()
    write_table(tmp_path / "z.txt", [(p, p / 40.0, p) for p in v], names=("v(pad_pd)", "i(vsense_pd)", "v(pad_odt)"))
    with pytest.raises(impedance.ImpedanceError):
        impedance.figures(tmp_path / "z.txt", VDDQ)


def test_ngspice_resistors(tmp_path):
    print("ngspice .dc sweep of ideal 40 and 60 ohm resistors")
    run_ngspice(tmp_path, "impedance_resistors.sp", (CASES / "impedance_resistors.sp").read_text())
    found = impedance.figures(tmp_path / "z.txt", VDDQ)
    assert found["pulldown_min_ohm"] == pytest.approx(40.0, rel=1e-6)
    assert found["pulldown_max_ohm"] == pytest.approx(40.0, rel=1e-6)
    assert found["odt_min_ohm"] == pytest.approx(60.0, rel=1e-6)
    assert found["odt_max_ohm"] == pytest.approx(60.0, rel=1e-6)
