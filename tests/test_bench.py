"""Lane deck writing, transmit delay, aggressor offsets and the fixed-slip checker"""

import re

import numpy as np
import pytest

from fundq import bench, bitorder, lane, prbs, spice, stimulus
from fundq.spice import ROOT, SimulationError

UI = lane.UI
PS = 1e-12
VDD = 0.7
DECK = (ROOT / "benches" / "lane.sp").read_text()


def pwl_points(deck, name):
    t, v = stimulus.points_of(deck, name)
    # the last point only holds the level past the run
    return list(t[:-1]), list(v[:-1])


def level_at(deck, name, times):
    t, v = pwl_points(deck, name)
    return np.interp(times, t, v)


def pod(bits, delay, t_end=None, t=None, rise=25 * PS):
    """Pad voltage of a POD driver: VDD for 1, 0.4 VDD for 0, linear edges, bit n from delay + n UI."""
    if t is None:
        t = np.arange(0, t_end if t_end is not None else delay + len(bits) * UI, PS)
    n = np.clip(np.floor((t - delay + rise / 2) / UI).astype(int), 0, len(bits) - 1)
    previous = np.clip(n - 1, 0, len(bits) - 1)
    into = np.clip((t - delay - n * UI + rise / 2) / rise, 0, 1)
    level = np.array(bits)[previous] + (np.array(bits)[n] - np.array(bits)[previous]) * into
    return t, VDD * (0.4 + 0.6 * level)


# stimulus and codes

def test_pwl_edges_and_inversion():
    line = lane.pwl("Bx", "x", [0, 1, 1, 0], 100e-12, UI, 0.7, invert=False)
    times, levels = stimulus.points_of(line, "Bx")
    assert levels[0] == 0.0
    assert times[1] * 1e12 == pytest.approx(100 + UI * 1e12 - 10, abs=1e-3)
    assert list(levels[1:3]) == [0.0, 0.7]
    # flat past the run, so the source keeps no slope
    assert levels[-1] == levels[-2] and times[-1] - times[-2] >= 1e-6
    inverted = lane.pwl("Bx", "x", [0, 1, 1, 0], 100e-12, UI, 0.7)
    assert stimulus.points_of(inverted, "Bx")[1][0] == 0.7


def test_stimulus_sets_no_breakpoints():
    victim, aggressor0, aggressor2 = bench.victim_and_aggressors(64)
    deck = lane.stimulus(victim, aggressor0, aggressor2, VDD, lane.Timing(t_stop=3e-9))
    sources = [line for line in deck.splitlines() if line[:1] in "VvIi"]
    assert not sources and "PWL(" not in deck.upper().replace("V=PWL(", "")
    # two clocks, four phases, eight byte bits, two aggressors and two enables
    assert sum(line.startswith("B") for line in deck.splitlines()) == 18


def test_clock_runs_past_the_stop():
    victim, aggressor0, aggressor2 = bench.victim_and_aggressors(64)
    deck = lane.stimulus(victim, aggressor0, aggressor2, VDD, lane.Timing(t_stop=3e-9))
    t, v = pwl_points(deck, "Bph90")
    # inverted: the source falls where ph90 rises, one UI after ph0
    falls = [a for a, b, c in zip(t, v, v[1:]) if b == VDD and c == 0.0]
    assert falls[0] == pytest.approx(200e-12 + UI, abs=1e-15)
    assert np.allclose(np.diff(falls), 4 * UI, atol=1e-15)
    assert falls[-1] > 3e-9


def test_strobe_byte_is_alternating():
    strobe = [1 - (k % 2) for k in range(32)]
    assert bitorder.bytes_for_stream(strobe) == [0x55] * 4
    assert bitorder.stream_for_bytes([0x55]) == strobe[:8]


def test_codes_deck_pull_up_is_active_low():
    deck = lane.codes_deck(lane.Codes(pd=1, pu=1, vref=32, tap=2), 0.7)
    assert "Vc_cpd0 cpd0 0 0.7" in deck
    assert "Vc_cpu0 cpu0 0 0" in deck
    assert "Vc_cpu1 cpu1 0 0.7" in deck
    assert "Vc_post1 post1 0 0.7" in deck
    assert "Vc_post2 post2 0 0" in deck


def test_codes_deck_delay_and_reference():
    deck = lane.codes_deck(lane.Codes(delay=0b1000101, vref=0b100001), 0.7)
    assert [f"Vc_cd{k} cd{k} 0 {'0.7' if k in (0, 2, 6) else '0'}" in deck for k in range(7)] == [True] * 7
    assert "Vc_cv0 cv0 0 0.7" in deck and "Vc_cv5 cv5 0 0.7" in deck and "Vc_cv1 cv1 0 0\n" in deck


def trims(deck, prefix):
    return [int(re.search(rf"^Vc_{prefix}{k} \S+ 0 (\S+)$", deck, re.M).group(1) != "0") for k in range(7)]


def test_trims_even_and_odd_apart():
    deck = lane.codes_deck(lane.Codes(trim_even=5, trim_odd=-9), 0.7)
    print("even", trims(deck, "te"), "odd", trims(deck, "to"))
    assert trims(deck, "te") == [1, 0, 1, 0, 0, 0, 0]
    assert trims(deck, "to") == [1, 0, 0, 1, 0, 0, 1]
    swapped = lane.codes_deck(lane.Codes(trim_even=-9, trim_odd=5), 0.7)
    assert trims(swapped, "te") == [1, 0, 0, 1, 0, 0, 1]
    assert trims(swapped, "to") == [1, 0, 1, 0, 0, 0, 0]


def test_trim_ends_and_range():
    assert lane.trim_bits(63) == [1] * 6 + [0]
    assert lane.trim_bits(-63) == [1] * 7
    assert lane.trim_bits(0) == [0] * 7
    for bad in (64, -64, 2.5, None):
        with pytest.raises(lane.DeckError):
            lane.trim_bits(bad)


def test_slicers_take_their_own_trims():
    even = next(line for line in DECK.splitlines() if line.startswith("Xse "))
    odd = next(line for line in DECK.splitlines() if line.startswith("Xso "))
    assert even.split()[4:11] == [f"te{k}" for k in range(7)]
    assert odd.split()[4:11] == [f"to{k}" for k in range(7)]
    assert even.split()[3] == "clk_e" and odd.split()[3] == "clk_o"


# aggressor placement

def test_aggressors_leave_their_pads_with_the_victim():
    victim, aggressor0, aggressor2 = bench.victim_and_aggressors(400)
    timing = lane.Timing(tx_delay=97 * PS)
    deck = lane.stimulus(victim, aggressor0, aggressor2, VDD, timing)
    n = np.arange(20, 360)
    centres = bench.origin(timing) + timing.tx_delay + (n + 0.5) * UI
    for name, order in (("Bagg0", 9), ("Bagg2", 11)):
        # bit n of each aggressor's own sequence sits in the victim's UI n
        read = level_at(deck, name, centres) > VDD / 2
        expected = np.array(prbs.prbs_bits(order, 400))[n] == 1
        assert np.array_equal(read, expected), name
        # the edges sit on the victim's bit boundaries at the pad
        t, _ = pwl_points(deck, name)
        edges = (np.array(t[1::2]) + np.array(t[2::2])) / 2
        phase = (edges - bench.origin(timing) - timing.tx_delay) / UI
        assert np.allclose(phase, np.round(phase), atol=1e-6)


def test_aggressor_sources_lead_by_their_own_lag():
    victim, aggressor0, aggressor2 = bench.victim_and_aggressors(400)
    timing = lane.Timing(tx_delay=97 * PS, agg_lag=5 * PS)
    deck = lane.stimulus(victim, aggressor0, aggressor2, VDD, timing)
    t, _ = pwl_points(deck, "Bagg0")
    edges = (np.array(t[1::2]) + np.array(t[2::2])) / 2
    phase = (edges - bench.origin(timing) - 92 * PS) / UI
    assert np.allclose(phase, np.round(phase), atol=1e-6)


@pytest.mark.parametrize("lag", [3 * PS, 7 * PS])
def test_aggressor_lag_known(lag):
    victim, aggressor0, aggressor2 = bench.victim_and_aggressors(64)
    timing = lane.Timing(t_stop=3.4e-9)
    t = np.arange(0, 3.4e-9, PS)
    start = bench.origin(timing) + timing.tx_delay + lag
    waves = [pod(aggressor0, start, t=t)[1], pod(aggressor2, start, t=t)[1]]
    assert bench.aggressor_lag(t, waves, timing, VDD) == pytest.approx(lag, abs=0.5 * PS)
    with pytest.raises(SimulationError):
        bench.aggressor_lag(t, [np.full_like(t, VDD)], timing, VDD)


@pytest.mark.parametrize("delay", [95 * PS, 140 * PS])
def test_transmit_delay_known(delay):
    # one case rounds the fraction down and the other up
    victim, _, _ = bench.victim_and_aggressors(64)
    timing = lane.Timing(t_stop=3.4e-9)
    t, v = pod(victim, bench.origin(timing) + delay, t_end=timing.t_stop)
    found = bench.transmit_delay(t, v, victim, timing, VDD)
    print(f"transmit delay {delay / PS:.0f} ps found as {found / PS:.2f} ps")
    assert found == pytest.approx(delay, abs=1 * PS)


def test_transmit_delay_needs_a_switching_pad():
    victim, _, _ = bench.victim_and_aggressors(64)
    t = np.arange(0, 3.4e-9, PS)
    with pytest.raises(SimulationError):
        bench.transmit_delay(t, np.full_like(t, VDD), victim, lane.Timing(t_stop=3.4e-9), VDD)


@pytest.mark.parametrize("slip", [0, 1, -1])
def test_aggressor_alignment_at_the_pads(slip):
    # slip 1 is the first lane's fault: the aggressor one bit ahead of its place
    victim, aggressor0, aggressor2 = bench.victim_and_aggressors(400)
    timing = lane.Timing(tx_delay=97 * PS)
    start = bench.origin(timing) + timing.tx_delay
    t, v_victim = pod(victim, start)
    window = (5e-9, 30e-9)
    for stream in (aggressor0, aggressor2):
        shifted = stream[slip:] + stream[:slip]
        _, v_aggressor = pod(shifted, start - 4 * PS, t=t)
        mismatches, read, skew = bench.aggressor_alignment(t, v_victim, v_aggressor, stream, timing, VDD, window)
        print(f"aggressor {slip:+d} bits off: {mismatches} of {read} bits differ, skew {skew / PS:+.2f} ps")
        assert read > 250
        assert (mismatches == 0) if slip == 0 else (mismatches > read // 4)
        assert skew == pytest.approx(-4 * PS, abs=0.5 * PS)


def test_aggressor_alignment_reads_the_skew():
    victim, aggressor0, _ = bench.victim_and_aggressors(400)
    timing = lane.Timing(tx_delay=97 * PS)
    start = bench.origin(timing) + timing.tx_delay
    t, v_victim = pod(victim, start)
    _, v_aggressor = pod(aggressor0, start + 0.15 * UI, t=t)
    mismatches, _, skew = bench.aggressor_alignment(t, v_victim, v_aggressor, aggressor0, timing, VDD, (5e-9, 30e-9))
    assert mismatches == 0
    assert abs(skew) > bench.SKEW_LIMIT


def test_aggressor_alignment_refuses_a_stuck_pad_and_short_streams():
    victim, aggressor0, _ = bench.victim_and_aggressors(400)
    timing = lane.Timing(tx_delay=97 * PS)
    t, v_victim = pod(victim, bench.origin(timing) + timing.tx_delay)
    with pytest.raises(SimulationError):
        bench.aggressor_alignment(t, v_victim, np.full_like(t, VDD), aggressor0, timing, VDD, (5e-9, 30e-9))
    _, v_aggressor = pod(aggressor0, bench.origin(timing) + timing.tx_delay, t=t)
    with pytest.raises(SimulationError):
        bench.aggressor_alignment(t, v_victim, v_aggressor, aggressor0[:200], timing, VDD, (5e-9, 30e-9))


# div_en timing

@pytest.mark.parametrize("word,tx_delay", [(1, 89.6e-12), (2, 113.3e-12), (3, 75.7e-12)])
def test_div_en_on_the_word_clock(word, tx_delay):
    victim, aggressor0, aggressor2 = bench.victim_and_aggressors(64)
    timing = lane.Timing(en8_word=word, tx_delay=tx_delay)
    deck = lane.stimulus(victim, aggressor0, aggressor2, VDD, timing)
    t, v = pwl_points(deck, "Ben8")
    # inverted source behind a kit inverter: the source falls when div_en rises
    assert v[0] == VDD and v[-1] == 0.0 and len(t) == 3
    edge = (t[1] + t[2]) / 2
    assert edge == pytest.approx(timing.t_en8, abs=1e-15)
    # a word clock later each step, and the serializer-to-pad delay after the transmit clock
    assert edge - timing.t_clock == pytest.approx(word * 16 * UI + tx_delay, abs=1e-15)
    t_byte, _ = pwl_points(deck, "Bd0")
    byte_edges = (np.array(t_byte[1::2]) + np.array(t_byte[2::2])) / 2
    phase = np.mod(edge - byte_edges, 8 * UI)
    shift = tx_delay - lane.LAUNCH - lane.EDGE / 2
    assert np.allclose(phase, shift, atol=1e-15)


# fixed-slip checker

def received(sent, start, count):
    return prbs.bits_to_words(sent[start:start + 16 * count])


SENT = prbs.prbs7_bits(600)


@pytest.mark.parametrize("start", [35, 50, 77])
def test_checker_passes_at_the_trained_slip(start):
    words = received(SENT, start, 17)
    last_bit = start + 15 + 9
    result, found = bench.check_at_slip(words, SENT, -start % 16, last_bit)
    assert result == prbs.CheckResult(0, 272)
    assert found == start
    assert bench.found_slip(words, SENT, last_bit) == (-start % 16, 0)


@pytest.mark.parametrize("error", [-1, 1])
def test_checker_catches_a_one_bit_slip(error):
    start = 50
    words = received(SENT, start, 17)
    result, _ = bench.check_at_slip(words, SENT, (-start + error) % 16, start + 24)
    print(f"slip off by {error}: {result.errors} errors in {result.bits} bits")
    assert result.errors > 60
    assert bench.found_slip(words, SENT, start + 24)[0] == -start % 16


def test_checker_catches_swapped_even_and_odd():
    start = 50
    bits = list(SENT[start:start + 16 * 17])
    bits[0::2], bits[1::2] = bits[1::2], bits[0::2]
    result, _ = bench.check_at_slip(prbs.bits_to_words(bits), SENT, -start % 16, start + 24)
    print(f"swapped: {result.errors} errors in {result.bits} bits")
    assert result.errors > 60


def test_checker_counts_single_errors():
    start = 50
    bits = list(SENT[start:start + 16 * 17])
    for position in (3, 100, 271):
        bits[position] ^= 1
    result, _ = bench.check_at_slip(prbs.bits_to_words(bits), SENT, -start % 16, start + 24)
    assert result == prbs.CheckResult(3, 272)


def test_checker_never_locks_outside_its_span():
    # the same slip a whole PRBS period earlier fits the data but lies outside the span
    start = 50 + 127 * 16
    sent = prbs.prbs7_bits(start + 400)
    words = received(sent, start, 17)
    result, found = bench.check_at_slip(words, sent, -start % 16, start + 24)
    assert found == start and result.errors == 0
    far = bench.check_at_slip(words, sent, -start % 16, start + 24 + 64)[0]
    assert far.errors > 60


def test_checker_bad_input():
    words = received(SENT, 50, 4)
    with pytest.raises(prbs.PrbsError):
        bench.check_at_slip([], SENT, 2, 74)
    with pytest.raises(prbs.PrbsError):
        bench.check_at_slip(words, SENT, 16, 74)
    with pytest.raises(prbs.PrbsError):
        bench.check_at_slip(words, SENT, None, 74)
    with pytest.raises(prbs.PrbsError):
        bench.check_at_slip(words[:-1] + [1 << 16], SENT, 2, 74)
    with pytest.raises(prbs.PrbsError):
        bench.check_at_slip(words, SENT[:100], 2, 74)


# mismatch draw and supplies

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    spice.prepare(folder, spice.Corner("tt"))
    victim, aggressor0, aggressor2 = bench.victim_and_aggressors(64)
    deck, names = lane.write(folder, DECK, victim, aggressor0, aggressor2, lane.Codes(), lane.Timing(),
                             VDD, bench.DRIVER.read_text(), 1)
    return folder, names


def test_every_ip_instance_is_drawn(written):
    folder, names = written
    print(f"{len(names)} instances drawn")
    for instance in ("xse", "xso", "xdqs", "xdl", "xdiv", "xde", "xdo", "xser", "xmain", "xpost",
                     "xpre", "xdrv", "xodt", "xvref", "xsers", "xdrvs", "xbck", "xsp0", "xbd7", "xother1"):
        assert instance in names, instance
    # the logic's enables and the FIFO loads are bench parts
    for instance in ("xben", "xb8", "xle0", "xlck8", "xch"):
        assert instance not in names, instance
    assert names["xse"] == "slicer_xse" and names["xdl"] == "delay_line_xdl"


def test_drawn_deck_places_every_instance_on_its_copy(written):
    folder, names = written
    deck = (folder / "lane.sp").read_text()
    drawn = (folder / "lane_mismatch.spice").read_text()
    wire = (folder / "lane_wire.spice").read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", drawn, re.M | re.I))
    for instance, copy in names.items():
        assert copy in defined
        assert re.search(rf"\b{copy}\s*$", deck + wire, re.M | re.I), instance
    devices = [line for line in drawn.splitlines() if line.lower().startswith("n")]
    assert devices and all("delvtrand=" in line for line in devices)
    assert ".include lane_mismatch.spice" in deck


def test_draw_is_fixed_by_seed(written):
    folder, _ = written
    cells = (folder / "cells.spice").read_text()
    kit = (folder / "kitcells.spice").read_text()
    first = lane.draw(DECK, lane.wire_deck(), cells, kit, bench.DRIVER.read_text(), 1)[0]
    again = lane.draw(DECK, lane.wire_deck(), cells, kit, bench.DRIVER.read_text(), 1)[0]
    other = lane.draw(DECK, lane.wire_deck(), cells, kit, bench.DRIVER.read_text(), 2)[0]
    assert first == again and first != other


def buffer_loads(supply):
    """Cells fed by the nets that the kit inverters on one supply drive."""
    lines = [line.split() for line in re.sub(r"\n\+", " ", DECK).splitlines() if line.startswith("X")]
    driven = {words[4] for words in lines if words[2] == supply}
    return {words[-1] for words in lines if words[2] != supply and driven & set(words[1:-1])}


def test_clock_buffers_split_between_data_and_strobe():
    assert buffer_loads("vdd_tb") == {"ser2to1", "ser4to1"}
    assert buffer_loads("vdd_sb") == {"ser2to1", "ser4to1"}
    lines = [line.split() for line in re.sub(r"\n\+", " ", DECK).splitlines() if line.startswith("X")]
    data = {words[4] for words in lines if words[2] == "vdd_tb"}
    strobe = {words[4] for words in lines if words[2] == "vdd_sb"}
    assert not data & strobe
    for words in lines:
        if words[0] in ("Xsers", "Xmains"):
            assert not data & set(words), words[0]
        if words[0] in ("Xser", "Xmain", "Xpost"):
            assert not strobe & set(words), words[0]


def test_energy_counts_the_buffers():
    t = np.linspace(0, 1e-9, 11)
    wave = {f"i({name})": np.full_like(t, -1e-3) for name in
            ("vtx_vdd", "vtx_vddq", "vtx_buf", "vrx_vdd", "vrx_vddq", "vs_vdd", "vs_vddq", "vs_buf")}
    supplies = bench.supply_list(wave, VDD)
    shares = {supply.name: supply.share for supply in supplies}
    assert shares == {"vtx_vdd": 1, "vtx_vddq": 1, "vtx_buf": 1, "vrx_vdd": 1, "vrx_vddq": 1,
                      "vs_vdd": 16, "vs_vddq": 16, "vs_buf": 16}
    saved = re.search(r"^save .*?(?=^run)", DECK, re.M | re.S).group(0)
    for name in shares:
        assert f"i({name})" in saved
        assert re.search(rf"^{name}\s", DECK, re.M | re.I), name


# circular phase

def test_circular_phase_known_offset():
    times = 1e-9 + np.arange(40) * UI + 10e-12
    assert bench.circular_phase(times, 1e-9, UI) == pytest.approx(10e-12, abs=1e-15)
    early = 1e-9 + np.arange(40) * UI - 10e-12
    assert bench.circular_phase(early, 1e-9, UI) == pytest.approx(-10e-12, abs=1e-15)


def test_circular_phase_across_the_grid_line():
    jitter = np.array([-3e-12, 3e-12] * 20)
    times = 5e-9 + np.arange(40) * UI + jitter
    assert abs(bench.circular_phase(times, 5e-9, UI)) < 1e-15
    reversed_times = 5e-9 + np.arange(40) * UI - jitter
    assert abs(bench.circular_phase(reversed_times, 5e-9, UI)) < 1e-15


def test_circular_phase_needs_events():
    with pytest.raises(SimulationError):
        bench.circular_phase([], 0.0, UI)


# transmit pass

def test_transmit_deck_keeps_the_transmitter_and_channel():
    deck = lane.transmit_deck(DECK)
    names = {line.split()[0].lower() for line in re.sub(r"\n\+", " ", deck).splitlines()
             if line.startswith("X")}
    expected = {"xbck", "xbckb", "xbp0", "xbp90", "xbp180", "xbp270", *{f"xbd{k}" for k in range(8)},
                "xser", "xmain", "xpost", "xpre", "xdrv", "xpad_tx", "xpad_agg0", "xpad_agg2", "xch",
                "xpad_far0", "xpad_far2", "xpad_rx", "xodt"}
    assert names == expected
    assert deck.startswith("lane transmit pass")
    assert "save time v(pad_tx)" in deck and deck.rstrip().endswith(".end")
    for node in ("dqs_tx", "dqsb_tx", "dqs_rx", "dqsb_rx"):
        assert re.search(rf"^R\S+ {node} vddq_s 60$", deck, re.M), node


def test_transmit_deck_refuses_a_lane_deck_without_its_sections():
    with pytest.raises(lane.DeckError):
        lane.transmit_deck(DECK.replace("* DQ transmitter\n", "* transmitter\n"))


def test_transmit_pass_draws_the_lane_values(written):
    folder, _ = written
    cells = (folder / "cells.spice").read_text()
    kit = (folder / "kitcells.spice").read_text()
    driver = bench.DRIVER.read_text()
    full = lane.draw(DECK, lane.wire_deck(), cells, kit, driver, 1)[0]
    cut = lane.draw(lane.transmit_deck(DECK), lane.wire_deck(), cells, kit, driver, 1)[0]

    def body(text, name):
        return re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S).group(0)

    for copy in ("driver_leg_pd_driver_xdrv_xpd0", "ser4to1_xmain", "predriver_xpre", "invx4_asap7_75t_r_xbck"):
        assert body(full, copy) == body(cut, copy), copy


# model against the lane

@pytest.mark.parametrize("model, lane_value, expected", [(120.0, 150.0, 20.0), (180.0, 150.0, 20.0),
                                                         (0.72, 0.80, 10.0), (0.80, 0.72, 100 * 0.08 / 0.72)])
def test_model_error_both_ways(model, lane_value, expected):
    assert bench.model_error_pct(model, lane_value, "x") == pytest.approx(expected, rel=1e-9)


def test_model_error_needs_an_open_lane_eye():
    for model, lane_value in ((100.0, 0.0), (100.0, -5.0), (np.nan, 150.0), (100.0, np.inf)):
        with pytest.raises(SimulationError):
            bench.model_error_pct(model, lane_value, "x")


def test_span_holds_two_places_for_each_slip():
    places = bench.span(100)
    assert places[-1] == 85 and len(places) == 32
    assert sorted({n % 16 for n in places}) == list(range(16))
    assert all(sum(n % 16 == slip for n in places) == 2 for slip in range(16))
    with pytest.raises(prbs.PrbsError):
        bench.found_slip(received(SENT, 50, 4), SENT[:80], 74)


def test_pwl_twin_writes_the_same_corners_as_pwl_sources():
    from fundq import converge
    victim, aggressor0, aggressor2 = bench.victim_and_aggressors(64)
    deck = lane.stimulus(victim, aggressor0, aggressor2, VDD, lane.Timing(t_stop=3e-9))
    twin = converge.pwl_twin(deck)
    print("the convergence study's PWL twin of the lane stimulus")
    assert not [line for line in twin.splitlines() if line.startswith(("B", "+"))]
    line = next(line for line in twin.splitlines() if line.startswith("Vagg0 "))
    values = [float(v) for v in line.split("PWL(")[1].rstrip(")").split()]
    t, v = stimulus.points_of(deck, "Bagg0")
    assert np.allclose(values[0::2], t, rtol=0, atol=1e-18) and np.allclose(values[1::2], v)
