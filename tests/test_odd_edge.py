"""Serializer odd-UI shift and duty-cycle adjuster measurements on known waveforms"""

import numpy as np
import pytest

from fundq import characterise, lane, prbs, spice

UI = characterise.SER_UI
VDD = 0.7
EDGE = 15e-12


def stream(bits, first, odd_ps, fall_ps=0.0, step=0.25e-12):
    """Linear-edged stream whose bit j starts at first + j UI, odd bits late by odd_ps, falls late by fall_ps."""
    t = np.arange(0.0, first + (len(bits) + 4) * UI, step)
    v = np.zeros_like(t)
    level = 0
    for j, bit in enumerate(bits):
        if bit == level:
            continue
        at = first + j * UI + (odd_ps * 1e-12 if j % 2 else 0.0) + (fall_ps * 1e-12 if bit == 0 else 0.0)
        ramp = np.clip((t - at) / EDGE + 0.5, 0.0, 1.0)
        v = v + (bit - level) * VDD * ramp
        level = bit
    return t, v


def known_stream(odd_ps, fall_ps=0.0):
    bits = prbs.prbs7_bits(24, offset=characterise.SER_OFFSET)
    first = 1e-9
    t, v = stream([0] * 8 + bits + [0] * 4, first - 8 * UI, odd_ps, fall_ps)
    return characterise.stream_timing(t, v, VDD, bits, first, first - 2 * UI)


@pytest.mark.parametrize("odd_ps", [4.0, -4.0, 8.0])
def test_odd_shift_known(odd_ps):
    print(f"a stream whose odd UIs leave {odd_ps:+g} ps late")
    found = known_stream(odd_ps)
    assert found["odd_ps"] == pytest.approx(odd_ps, abs=0.2)
    assert found["jitter_pp_ps"] == pytest.approx(abs(odd_ps), abs=0.3)


def test_rise_fall_skew_is_no_odd_shift():
    print("falling edges 5 ps late on PRBS data move both parities alike")
    found = known_stream(0.0, fall_ps=5.0)
    assert abs(found["odd_ps"]) < 1.5
    assert found["jitter_pp_ps"] == pytest.approx(5.0, abs=0.3)


def test_strobe_pattern_falls_late_as_an_odd_shift():
    print("the strobe pattern's falling edges start the odd UIs, so a late fall is an odd shift")
    pattern = characterise.SER_STROBE * characterise.SER_BYTES
    first = 1e-9
    t, v = stream([0] * 8 + pattern + [0] * 4, first - 8 * UI, 0.0, fall_ps=6.0)
    found = characterise.stream_timing(t, v, VDD, pattern, first, first - 2 * UI)
    assert found["odd_ps"] == pytest.approx(6.0, abs=0.2)


def test_stream_with_a_wrong_bit_fails():
    bits = prbs.prbs7_bits(24, offset=characterise.SER_OFFSET)
    first = 1e-9
    t, v = stream([0] * 8 + bits + [0] * 4, first - 8 * UI, 3.0)
    wrong = list(bits)
    wrong[5] = 1 - wrong[5]
    with pytest.raises(spice.SimulationError, match="bit errors"):
        characterise.stream_timing(t, v, VDD, wrong, first, first - 2 * UI)


def test_flat_stream_fails():
    t = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(spice.SimulationError, match="edges"):
        characterise.stream_timing(t, np.zeros_like(t), VDD, [0, 1] * 12, 1e-9, 0.8e-9)


# adjuster

def adjuster_waves(even_ps=30.0, odd_ps=lambda code: 20.0 + 2.0 * code, fall_extra_ps=5.0, lose=None, step=0.25e-12):
    """ine and ino as complementary squares, each output a delayed copy; falling edges fall_extra_ps later."""
    slots = characterise.dca_slots()
    stop = slots[-1][2] + characterise.DCA_T
    t = np.arange(0.0, stop, step)
    period = characterise.DCA_T

    def square(times, delay_of=None):
        v = np.zeros_like(t)
        for k in range(int(stop / period) + 1):
            rise = k * period + period / 4
            fall = rise + period / 2
            if delay_of is not None:
                code = max(0, min(15, int((rise - characterise.DCA_LEAD) // (characterise.DCA_CYCLES * period))))
                if lose == (code, k % characterise.DCA_CYCLES == characterise.DCA_CYCLES - 1):
                    continue
                rise += delay_of(code) * 1e-12
                fall += (delay_of(code) + fall_extra_ps) * 1e-12
            v += VDD * (np.clip((t - rise) / EDGE + 0.5, 0, 1) - np.clip((t - fall) / EDGE + 0.5, 0, 1))
        return v

    shifted = lambda v: np.interp(t - period / 2, t, v, left=0.0)
    ine = square(t)
    clk_e = square(t, lambda code: even_ps)
    ino = shifted(ine)
    clk_o = shifted(square(t, lambda code: odd_ps(code)))
    return t, {"ine": ine, "ino": ino, "clk_e": clk_e, "clk_o": clk_o}, slots


def test_adjuster_known_delays():
    print("even side 30 ps, odd side 20 ps plus 2 ps a code, falls 5 ps later")
    t, waves, slots = adjuster_waves()
    found = characterise.dca_figures(t, waves, VDD, slots)
    values, figures = characterise.dca_tables(found)
    assert values["dca_even_ps"] == pytest.approx(30.0, abs=0.1)
    assert values["dca_odd_ps"] == pytest.approx([20.0 + 2.0 * code for code in range(16)], abs=0.1)
    assert figures["dca_step_min_ps"] == pytest.approx(2.0, abs=0.1)
    assert figures["dca_shift_low_ps"] == pytest.approx(-10.0, abs=0.1)
    assert figures["dca_mid_skew_ps"] == pytest.approx(6.0, abs=0.1)


def test_adjuster_swapped_outputs_read_wrong():
    print("clk_e and clk_o swapped: the odd table no longer follows the code")
    t, waves, slots = adjuster_waves()
    waves["clk_e"], waves["clk_o"] = waves["clk_o"], waves["clk_e"]
    try:
        values, _ = characterise.dca_tables(characterise.dca_figures(t, waves, VDD, slots))
    except spice.SimulationError:
        return
    assert values["dca_odd_ps"] != pytest.approx([20.0 + 2.0 * code for code in range(16)], abs=1.0)


def test_adjuster_lost_edge_fails():
    t, waves, slots = adjuster_waves(lose=(5, True))
    with pytest.raises(spice.SimulationError, match="code 5"):
        characterise.dca_figures(t, waves, VDD, slots)


def test_adjuster_missing_node_fails():
    t, waves, slots = adjuster_waves()
    del waves["clk_o"]
    with pytest.raises(spice.SimulationError, match="clk_o"):
        characterise.dca_figures(t, waves, VDD, slots)


def test_adjuster_table_must_rise(tmp_path):
    from test_characterise import complete
    values = complete()
    values["dca_odd_ps"][9] = values["dca_odd_ps"][8]
    with pytest.raises(characterise.CharacterisationError, match="dca_odd_ps"):
        characterise.write(tmp_path / "tt.txt", values, "tt")


def test_lane_ties_the_adjuster_code():
    text = lane.codes_deck(lane.Codes(dca=5), VDD)
    assert "Vc_dc0 dc0 0 0.7" in text and "Vc_dc1 dc1 0 0\n" in text and "Vc_dc2 dc2 0 0.7" in text
    assert "Vc_dc3 dc3 0 0\n" in text
    with pytest.raises(lane.DeckError):
        lane.codes_deck(lane.Codes(dca=16), VDD)
