"""Datasheet tables from a signoff run"""

import pytest

from fundq import datasheet
from fundq.wires2x import Row


def rows():
    return [Row("eye_height_ss", "lane", "eye_height_mv", low=100, unit="mV", corners=["ss"],
                about="eye height at slicer input, slow corner (transistors)"),
            Row("pulldown_high", "blocks", "pulldown_max_ohm", high=46, unit="ohm", corners=["tt", "ss"],
                about="pull-down impedance over 0.2 to 0.8 VDDQ, highest (transistors)"),
            Row("wake", "blocks", "wake_ns", high=40, unit="ns", corners=["tt"],
                about="wake from idle to first error-free word (model)"),
            Row("margin_1e12", "blocks", "margin_1e12_ui", low=0.25, unit="UI", corners=["tt"], stretch=True,
                about="estimated timing margin at 1e-12 (model)")]


COMMANDS = {"lane": "python3 -m fundq.bench lane", "blocks": "python3 -m fundq.bench blocks"}
LOGS = {("lane", "ss"): {"bits": 256.0}}


@pytest.mark.parametrize("order", [[158.7, 120.0], [120.0, 158.7]])
def test_worst_value_and_its_margin_in_both_orders(order):
    print(f"datasheet: eye heights {order}")
    body = datasheet.row_lines(rows()[:1], {("eye_height_ss", "ss"): order}, COMMANDS, LOGS, {})
    name, _, corner, value, limit, margin, source, run = body[0]
    assert (name, corner, value, limit, margin) == ("eye_height_ss", "ss", "120 mV", ">= 100 mV", "+20 mV")
    assert source == "schematic"
    assert run == "`python3 -m fundq.bench lane`, ss, 256 bits compared"


def test_a_miss_shows_a_negative_margin():
    print("datasheet: a pull-down over its bar")
    body = datasheet.row_lines(rows()[1:2], {("pulldown_high", "tt"): [44.0], ("pulldown_high", "ss"): [46.5]},
                               COMMANDS, LOGS, {})
    assert body[0][5] == "+2 ohm"
    assert body[1][5] == "-0.5 ohm"


def test_model_and_stretch_rows_say_so():
    print("datasheet: a model row and the stretch row")
    body = datasheet.row_lines(rows()[2:], {("wake", "tt"): [21.3], ("margin_1e12", "tt"): [0.61]}, COMMANDS, LOGS, {})
    assert body[0][6] == "model"
    assert body[1][6] == "model estimate"
    assert "gates nothing" in body[1][1]


def test_a_row_without_a_figure_gives_its_pending_reason():
    print("datasheet: a row with no figure in the run")
    pending = datasheet.pending_reasons("# header\nfundq:spec:wake    the wake is not built yet\n")
    body = datasheet.row_lines(rows()[2:3], {}, COMMANDS, LOGS, pending)
    assert body[0][3] == "**not run**"
    assert body[0][7] == "the wake is not built yet"


def test_printed_figures_take_numbers_only():
    print("datasheet: a bench log")
    found = datasheet.printed_figures("blocks: corner tt\ncode_pu = 22\nwirescale = 1\nname = text\ncode_pu = 23\n")
    assert found == {"code_pu": 23.0, "wirescale": 1.0}


def test_missing_logs_fail(tmp_path):
    print("datasheet: a spec folder without logs")
    with pytest.raises(datasheet.WiresError):
        datasheet.bench_logs(tmp_path)


def test_the_sheet_names_the_neighbours_phase():
    print("datasheet: the lane's neighbours behind the eye figures")
    text = datasheet.document("0" * 40, {"verdict": "OPEN"}, [], [], [], [], ["tt"])
    assert "PRBS9 and PRBS11 neighbours, their edges aligned with the victim's at the pads" in text
    assert "Neighbours that switch mid-UI lower the eye." in text
