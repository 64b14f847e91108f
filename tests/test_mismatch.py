"""Mismatch draw"""

import re
from pathlib import Path

import numpy as np
import pytest

from fundq import mismatch

CELLS = (Path(__file__).parent / "cases" / "mismatch_cells.sp").read_text()
DRAW = re.compile(r"^(N\S+).*delvtrand=(\S+)", re.M | re.I)


def draws(text):
    return {m.group(1): float(m.group(2)) for m in DRAW.finditer(text)}


def subckt_text(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S | re.I)
    assert match, name
    return match.group(0)


def test_every_device_gets_a_draw_before_its_comment():
    text, names = mismatch.draw(CELLS, [("xa", "inner")], seed=1)
    print("drawn:", names)
    assert names == {"xa": "inner_xa"}
    body = subckt_text(text, "inner_xa")
    assert len(draws(body)) == 2
    assert re.search(r"nfin=1 delvtrand=\S+ \$ small", body)
    assert re.search(r"nfin=2 delvtrand=\S+ \$ continued line", body)
    assert "Cw y vss" in body


def test_same_instance_same_draw_in_any_deck():
    alone, _ = mismatch.draw(CELLS, [("xse", "inner")], seed=7)
    among, _ = mismatch.draw(CELLS, [("xso", "inner"), ("xb", "outer"), ("xse", "inner")], seed=7)
    assert draws(subckt_text(alone, "inner_xse")) == draws(subckt_text(among, "inner_xse"))


def test_other_instance_or_seed_differs():
    text, _ = mismatch.draw(CELLS, [("xse", "inner"), ("xso", "inner")], seed=7)
    assert draws(subckt_text(text, "inner_xse")) != draws(subckt_text(text, "inner_xso"))
    other, _ = mismatch.draw(CELLS, [("xse", "inner")], seed=8)
    assert draws(subckt_text(text, "inner_xse")) != draws(subckt_text(other, "inner_xse"))


def test_nested_instances_are_copied_apart():
    text, names = mismatch.draw(CELLS, [("xb", "outer")], seed=3)
    outer = subckt_text(text, "outer_xb")
    assert "Xi1 m y vdd vss inner_outer_xb_xi1" in outer
    assert "Xi2 m y2 vdd vss inner_outer_xb_xi2" in outer
    first = draws(subckt_text(text, "inner_outer_xb_xi1"))
    second = draws(subckt_text(text, "inner_outer_xb_xi2"))
    assert first.keys() == second.keys() and first != second


def test_sigma_of_the_draw():
    values = [mismatch.offset(5, f"x.n{k}", 0.010) for k in range(4000)]
    print(f"mean {np.mean(values) * 1e3:.3f} mV, sigma {np.std(values) * 1e3:.3f} mV")
    assert abs(np.mean(values)) < 0.0006
    assert 0.0095 < np.std(values) < 0.0105
    doubled = [mismatch.offset(5, f"x.n{k}", 0.020) for k in range(4000)]
    assert 0.019 < np.std(doubled) < 0.021


def test_missing_cell_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(CELLS, [("xa", "nosuchcell")], seed=1)


def test_garbled_or_empty_input_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw("* nothing here\n", [("xa", "inner")], seed=1)
    drawn, _ = mismatch.draw(CELLS, [("xa", "inner")], seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(drawn, [("xb", "inner_xa")], seed=1)


def test_instance_drawn_twice_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(CELLS, [("xa", "inner"), ("XA", "inner")], seed=1)
