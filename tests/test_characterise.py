"""Model parameter file and the characterisation's measurements"""

import re

import numpy as np
import pytest

from conftest import run_ngspice
from fundq import characterise, lane, spice, stimulus


def complete():
    """A full set of entries with simple, valid values."""
    values = {}
    for name, count, rising in characterise.ENTRIES:
        length = count if count is not None else 50
        values[name] = [1.0 + 0.01 * k for k in range(length)] if length > 1 else [1.0]
    values["trim_v"] = [0.001 * (k - 63) for k in range(127)]
    values["ui_ps"] = [83.333]
    return values


def test_writer_emits_every_name(tmp_path):
    print("write a complete set and read it back")
    path = characterise.write(tmp_path / "tt.txt", complete(), "tt")
    text = path.read_text()
    first = text.splitlines()[0]
    assert first.startswith("#") and "fundq/characterise.py" in first and "tt" in first and "generated" in first
    names = {line.split()[0] for line in text.splitlines() if line and not line.startswith("#")}
    assert names == set(characterise.NAMES)
    back = characterise.read(path)
    assert back["trim_v"][63] == 0.0
    assert back["leg_pd_g_s"] == pytest.approx(complete()["leg_pd_g_s"])
    assert len(back["strobe_even_ps"]) == 128


@pytest.mark.parametrize("name", ["leg_pd_g_s", "leg_pu_g_s", "trim_v", "vref_v", "strobe_even_ps", "strobe_odd_ps"])
def test_writer_refuses_non_monotonic(tmp_path, name):
    values = complete()
    table = list(values[name])
    table[10], table[11] = table[11], table[10]
    values[name] = table
    with pytest.raises(characterise.CharacterisationError, match="monotonic"):
        characterise.write(tmp_path / "tt.txt", values, "tt")
    assert not (tmp_path / "tt.txt").exists()


def test_writer_refuses_flat_step(tmp_path):
    values = complete()
    values["vref_v"][5] = values["vref_v"][4]
    with pytest.raises(characterise.CharacterisationError):
        characterise.write(tmp_path / "tt.txt", values, "tt")


@pytest.mark.parametrize("name", ["zq_offset_v", "strobe_odd_ps", "xtalk_far_v", "dqs_settle_ns"])
def test_missing_measure_fails(tmp_path, name):
    values = complete()
    del values[name]
    with pytest.raises(characterise.CharacterisationError, match=name):
        characterise.write(tmp_path / "tt.txt", values, "tt")


def test_short_table_and_nan_fail(tmp_path):
    values = complete()
    values["vref_v"] = values["vref_v"][:63]
    with pytest.raises(characterise.CharacterisationError):
        characterise.write(tmp_path / "tt.txt", values, "tt")
    values = complete()
    values["high_v"] = [float("nan")]
    with pytest.raises(characterise.CharacterisationError):
        characterise.write(tmp_path / "tt.txt", values, "tt")
    values = complete()
    values["xtalk_near_v"] = values["xtalk_near_v"][:-1]
    with pytest.raises(characterise.CharacterisationError):
        characterise.write(tmp_path / "tt.txt", values, "tt")


def test_read_refuses_garbled_file(tmp_path):
    path = characterise.write(tmp_path / "tt.txt", complete(), "tt")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read(tmp_path / "bad.txt")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read(tmp_path / "none.txt")


def test_trim_table_from_measured_codes():
    print("trim table between measured magnitudes, each sign apart")
    trip = {"se": 0.002}
    for m in characterise.TRIM_MAGNITUDES[1:]:
        trip[f"p{m}"] = 0.002 + 0.001 * m
        trip[f"m{m}"] = 0.002 - 0.0005 * m
    table = characterise.trim_table(trip)
    assert len(table) == 127
    assert table[63] == 0.0
    assert table[63 + 5] == pytest.approx(0.005)
    assert table[63 - 5] == pytest.approx(-0.0025)
    assert table[126] == pytest.approx(0.063)
    assert table[0] == pytest.approx(-0.0315)
    assert table[63 + 48] == pytest.approx(0.048)


def test_trim_table_follows_compression():
    trip = {"se": 0.0}
    for m in characterise.TRIM_MAGNITUDES[1:]:
        trip[f"p{m}"] = 0.1 * (1 - np.exp(-m / 30))
        trip[f"m{m}"] = -0.1 * (1 - np.exp(-m / 30))
    table = characterise.trim_table(trip)
    assert table[63 + 16] == pytest.approx(trip["p16"])
    assert table[63 - 16] == pytest.approx(trip["m16"])
    assert all(b > a for a, b in zip(table, table[1:]))


def test_trim_bits_sign_and_magnitude():
    assert characterise.trim_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert characterise.trim_bits(-5) == [1, 0, 1, 0, 0, 0, 1]
    assert characterise.trim_bits(-63) == [1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(characterise.CharacterisationError):
        characterise.trim_bits(64)


def test_grid_offsets_known_jitter():
    ui = 1 / 12e9
    offsets = np.array([1e-12, -2e-12, 0.5e-12, 1.5e-12, -1e-12])
    times = 3e-9 + 7e-12 + np.arange(5) * 3 * ui + offsets
    found, centre = characterise.grid_offsets(times, ui)
    assert found.max() - found.min() == pytest.approx(3.5e-12, abs=1e-15)


def test_find_words():
    stream = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1, 1]
    assert characterise.find_words([stream[3:11], stream[11:19]], stream) == 3
    assert characterise.find_words([stream[3:11], stream[12:20]], stream) is None


def test_simplify_keeps_corners():
    t = np.linspace(0, 1e-9, 1001)
    v = np.interp(t, [0, 0.3e-9, 0.5e-9, 1e-9], [0.0, 0.0, 0.7, 0.7])
    keep = characterise.simplify(t, v, 1e-4)
    assert np.max(np.abs(np.interp(t, t[keep], v[keep]) - v)) <= 1e-4
    assert len(keep) <= 6


def strobe_wave(vdd, slots, delays, wire=(40e-12, 42e-12), never=False, lost=0):
    """Waveforms of the strobe deck for known delays: pad to wire end, then wire end to each clock."""
    dt = 0.5e-12
    stop = slots[-1][2]
    t = np.arange(0, stop, dt)
    half = characterise.STROBE_T / 2
    rises = []
    tt = 100e-12 + characterise.FLIGHT
    while tt + characterise.STROBE_T <= characterise.TOGGLE_END + characterise.FLIGHT:
        rises.append(tt)
        tt += characterise.STROBE_T
    for code, start, _ in slots:
        rises += [start + characterise.SLOT_LEAD + k * characterise.STROBE_T for k in range(characterise.BURST_CYCLES)]
    rises = np.array(rises)
    falls = rises + half
    # the first `lost` pulses of every burst never reach the wire end
    first = [start + characterise.SLOT_LEAD for _, start, _ in slots]
    kept = np.array([not any(f <= r < f + (lost - 0.5) * characterise.STROBE_T for f in first) for r in rises])

    def square(rising, falling):
        v = np.zeros(len(t))
        for r, f in zip(rising, falling):
            v[(t >= r) & (t < f)] = vdd
        return v

    pad = square(rises, falls) / vdd * 0.4 - 0.2
    rises, falls = rises[kept], falls[kept]
    wire_v = square(rises + wire[0], falls + wire[1])
    code_at = np.zeros(len(t))
    for code, start, end in slots:
        code_at[t >= start] = code
    def shifted(edges, kind):
        out = []
        for e in edges:
            code = code_at[min(int(e / dt), len(t) - 1)]
            out.append(e + delays(code, kind))
        return np.array(out)
    even_r = shifted(rises + wire[0], "even")
    odd_r = shifted(falls + wire[1], "odd")
    clk_e = square(even_r, shifted(falls + wire[1], "even"))
    clk_o = vdd - square(shifted(rises + wire[0], "odd"), odd_r)
    en = np.where(t > characterise.EN_AT + 20e-12, vdd, 0.0)
    if never:
        wire_v[:] = 0.0
        clk_e[:] = 0.0
        clk_o[:] = 0.0
    return {"time": t, "v(dqs_rx)": vdd / 2 + pad / 2, "v(dqsb_rx)": vdd / 2 - pad / 2, "v(w16)": wire_v,
            "v(clk_e)": clk_e, "v(clk_o)": clk_o, "v(en_s)": en}


def write_raw(path, wave):
    names = list(wave)
    points = len(wave["time"])
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for p in range(points):
        lines.append(f" {p}\t{wave[names[0]][p]:.12e}")
        lines += [f"\t{wave[name][p]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("swap", [False, True])
def test_strobe_tables_known_delays(tmp_path, swap):
    print("strobe tables from waveforms with known delays" + (", odd slower" if swap else ", even slower"))
    vdd = 0.7
    codes = [0, 64, 127]
    slots = characterise.strobe_slots("tt", codes)
    slow, fast = (2e-12, 1e-12)
    def delays(code, kind):
        step = slow if (kind == "even") != swap else fast
        return 160e-12 + step * code
    write_raw(tmp_path / "strobe.raw", strobe_wave(vdd, slots, delays))
    table, figures = characterise.strobe_figures(tmp_path / "strobe.raw", vdd, slots)
    for code in codes:
        even = 40e-12 + delays(code, "even")
        odd = 42e-12 + delays(code, "odd")
        assert table[code][0] == pytest.approx(even * 1e12, abs=0.3)
        assert table[code][1] == pytest.approx(odd * 1e12, abs=0.3)
    assert figures["dqs_dcd_ps"] == pytest.approx(2.0, abs=0.3)
    assert figures["dqs_settle_ns"] < 0.2


def test_strobe_tables_when_the_wire_end_lags_more_than_a_period(tmp_path):
    print("the tree holds the wire end 190 ps behind the pad, past one strobe period")
    vdd = 0.7
    codes = [0, 127]
    slots = characterise.strobe_slots("tt", codes)
    delays = lambda code, kind: 100e-12 + 2e-12 * code
    write_raw(tmp_path / "strobe.raw", strobe_wave(vdd, slots, delays, wire=(190e-12, 192e-12)))
    table, figures = characterise.strobe_figures(tmp_path / "strobe.raw", vdd, slots)
    assert figures["dqs_path_rise_ps"] == pytest.approx(190.0, abs=0.3)
    assert figures["dqs_path_fall_ps"] == pytest.approx(192.0, abs=0.3)
    for code in codes:
        assert table[code][0] == pytest.approx(190.0 + 100.0 + 2.0 * code, abs=0.3)
        assert table[code][1] == pytest.approx(192.0 + 100.0 + 2.0 * code, abs=0.3)


def test_strobe_burst_may_lose_only_its_first_pulse(tmp_path):
    vdd = 0.7
    codes = [0, 127]
    slots = characterise.strobe_slots("tt", codes)
    delays = lambda code, kind: 100e-12 + 2e-12 * code
    print("first pulse of every burst lost at the wire end: timed on the last cycle and counted")
    write_raw(tmp_path / "one.raw", strobe_wave(vdd, slots, delays, wire=(190e-12, 192e-12), lost=1))
    table, figures = characterise.strobe_figures(tmp_path / "one.raw", vdd, slots)
    assert figures["strobe_first_pulse_lost_codes"] == 2
    assert table[127][0] == pytest.approx(190.0 + 100.0 + 254.0, abs=0.3)
    print("two pulses lost: the burst is not timed")
    write_raw(tmp_path / "two.raw", strobe_wave(vdd, slots, delays, wire=(190e-12, 192e-12), lost=2))
    with pytest.raises(spice.SimulationError):
        characterise.strobe_figures(tmp_path / "two.raw", vdd, slots)


def test_strobe_that_never_toggles_is_a_figure(tmp_path):
    vdd = 0.7
    slots = characterise.strobe_slots("tt", [0, 127])
    write_raw(tmp_path / "strobe.raw", strobe_wave(vdd, slots, lambda code, kind: 160e-12, never=True))
    table, figures = characterise.strobe_figures(tmp_path / "strobe.raw", vdd, slots)
    assert table is None
    assert figures["dqs_settle_ns"] == 1e6
    print("a strobe that never toggles gives no duty-cycle error, never 0 ps")
    assert "dqs_dcd_ps" not in figures


@pytest.mark.parametrize("fall_shift, usable", [(-30e-12, False), (12e-12, False), (-8e-12, True), (8e-12, True)])
def test_strobe_with_a_distorted_duty_cycle(tmp_path, fall_shift, usable):
    print(f"strobe whose wire-end falls move {fall_shift * 1e12:+.0f} ps against its rises")
    vdd = 0.7
    slots = characterise.strobe_slots("tt", [0, 127])
    wave = strobe_wave(vdd, slots, lambda code, kind: 160e-12, wire=(40e-12, 40e-12 + fall_shift))
    write_raw(tmp_path / "strobe.raw", wave)
    table, figures = characterise.strobe_figures(tmp_path / "strobe.raw", vdd, slots)
    assert figures["dqs_dcd_ps"] == pytest.approx(fall_shift * 1e12, abs=0.3)
    if usable:
        assert figures["dqs_settle_ns"] < 0.2
        assert table is not None
    else:
        assert figures["dqs_settle_ns"] == 1e6
        assert table is None


def test_strobe_missing_raw_fails(tmp_path):
    from fundq import raw
    with pytest.raises(raw.RawError):
        characterise.strobe_figures(tmp_path / "none.raw", 0.7, characterise.strobe_slots("tt", [0]))


def test_strobe_table_interpolation():
    measured = {0: (200.0, 201.0), 16: (232.0, 233.5), 127: (450.0, 452.0)}
    even, odd = characterise.strobe_tables(measured)
    assert len(even) == 128 and len(odd) == 128
    assert even[8] == pytest.approx(216.0)
    assert odd[16] == pytest.approx(233.5)
    assert even[127] == pytest.approx(450.0)


def rxdig_wave(vdd, even, odd, ck8_delay=(56e-12, 48e-12), restart=3, ratio=8):
    """div8 and demux8 waveforms with a known restart, clock delay and word timing."""
    dt = 0.5e-12
    T = characterise.RX_T
    t = np.arange(0, characterise.RX_FIRST + characterise.RX_CYCLES * T, dt)
    rises = characterise.RX_FIRST + np.arange(characterise.RX_CYCLES) * T
    out = np.zeros(len(t))
    for r in rises:
        out[(t >= r) & (t < r + T / 2)] = vdd
    en_at = characterise.RX_EN + 5e-12
    en = np.where(t >= en_at, vdd, 0.0)
    after = rises[rises > en_at]
    first = after[restart - 1]
    ck8 = np.zeros(len(t))
    start = first + ck8_delay[0]
    while start < t[-1]:
        ck8[(t >= start) & (t < start - ck8_delay[0] + 4 * T + ck8_delay[1])] = vdd
        start += ratio * T
    # div8's early copy leads by one strobe cycle and is high while the counter is cleared
    ck8e = np.interp(t + T, t, ck8, right=ck8[-1])
    ck8e[t < first + ck8_delay[0] - T] = vdd
    wave = {"time": t, "v(out)": out, "v(outb)": vdd - out, "v(en8)": en, "v(ck8)": ck8, "v(ck8e)": ck8e}
    loads = first + 5 * T + np.arange(0, 40) * 8 * T
    for side, stream, shift in (("e", even, 0.0), ("o", odd, T / 2)):
        for k in range(8):
            v = np.zeros(len(t))
            for n, load in enumerate(loads):
                index = 4 + 8 * n + k
                if index < len(stream) and stream[index]:
                    v[(t >= load + shift + 20e-12) & (t < load + shift + 20e-12 + 8 * T)] = vdd
            wave[f"v({side}{k})"] = v
    return wave


def test_rxdig_known_timing():
    print("div8 restart, clock delay and demux8 margins from known waveforms")
    vdd = 0.7
    even = [int(x) for x in "1011001110001011010011100101101001"]
    odd = [int(x) for x in "0110100111010001101100101110100101"]
    figures = characterise.rxdig_figures(rxdig_wave(vdd, even, odd), vdd, even, odd)
    assert figures["div8_restart_cycles"] == 3
    assert figures["div8_ck8_ps"] == pytest.approx(56.0, abs=0.5)
    assert figures["div8_ck8_fall_ps"] == pytest.approx(48.0, abs=0.5)
    assert figures["div8_ck8e_ps"] == pytest.approx(56.0, abs=0.5)
    assert figures["div8_ck8e_fall_ps"] == pytest.approx(48.0, abs=0.5)
    # both demux8 sample ck8 as outb falls, which is when out rises, so the fall is nearest
    assert figures["demux8_ck8_margin_ps"] == pytest.approx(48.0, abs=0.6)
    assert figures["demux8_edge_margin_ps"] == pytest.approx(48.0, abs=0.6)
    assert figures["demux8_pair_offset_bits"] == 0


def test_rxdig_ck8_margin_follows_the_clock():
    print("demux8 ck8 margin moves with a later ck8")
    vdd = 0.7
    even = [int(x) for x in "1011001110001011010011100101101001"]
    odd = [int(x) for x in "0110100111010001101100101110100101"]
    late = characterise.rxdig_figures(rxdig_wave(vdd, even, odd, ck8_delay=(80e-12, 72e-12)), vdd, even, odd)
    assert late["demux8_ck8_margin_ps"] == pytest.approx(72.0, abs=0.6)


def test_rxdig_early_ck8_missing_or_late_fails():
    print("div8's early ck8 must be in the run and lead ck8 by one strobe cycle")
    vdd = 0.7
    even = [int(x) for x in "1011001110001011010011100101101001"]
    odd = [int(x) for x in "0110100111010001101100101110100101"]
    from fundq import spice
    wave = rxdig_wave(vdd, even, odd)
    missing = dict(wave)
    del missing["v(ck8e)"]
    with pytest.raises(KeyError):
        characterise.rxdig_figures(missing, vdd, even, odd)
    late = dict(wave)
    late["v(ck8e)"] = wave["v(ck8)"]
    with pytest.raises(spice.SimulationError):
        characterise.rxdig_figures(late, vdd, even, odd)


def search_margin(boundary, nominal, span, step):
    """Margin that the search finds where the words hold above `boundary`, and the runs it took."""
    runs = []

    def aligned(high):
        runs.append(high)
        return high > boundary

    margin, found = characterise.sampling_margin(aligned, nominal, span, step)
    assert found
    return margin, len(runs)


def test_demux8_sampling_margin_search():
    print("demux8 sampling margin from a known boundary, on both sides of nominal")
    nominal, span, step = 83.333e-12, 48e-12, 3e-12
    for boundary in (60e-12, 90e-12):
        margin, runs = search_margin(boundary, nominal, span, step)
        assert margin == pytest.approx(nominal - boundary, abs=step)
        assert runs <= 6


def test_demux8_sampling_margin_with_the_project_step():
    print("demux8 sampling margin to within 1 ps with the characterisation's own span and step")
    nominal, span, step = characterise.RX_T / 2, characterise.RX_MARGIN_SPAN, characterise.RX_MARGIN_STEP
    assert step <= 2e-12
    found_margins = []
    for boundary in (55.0e-12, 57.0e-12, 70.9e-12):
        margin, runs = search_margin(boundary, nominal, span, step)
        assert margin == pytest.approx(nominal - boundary, abs=1e-12)
        assert runs <= 6
        found_margins.append(margin)
    # boundaries 2 ps apart give margins 2 ps apart
    assert found_margins[0] - found_margins[1] == pytest.approx(2e-12, abs=1e-12)


def test_rxdig_stimulus_keeps_even_data_inside_a_short_high_time():
    print("even slicer data changes inside the strobe's high time at every searched width")
    import re

    class Corner:
        vdd = 0.7

    for high in (characterise.RX_T / 2, 40e-12, characterise.RX_T / 2 - characterise.RX_MARGIN_SPAN):
        text, even, _ = characterise.rxdig_stimulus(Corner, high)
        block = re.search(r"^Beven even_src 0 V=pwl\(time,(.*?)\)$", text, re.M | re.S)
        assert block, "no even data source in the stimulus"
        body = re.sub(r"^\+", " ", block.group(1), flags=re.M)
        numbers = [float(v) for v in body.replace(",", " ").split()]
        points = list(zip(numbers[0::2], numbers[1::2]))
        # mid-points of the data edges, against the strobe's rising edge of their cycle
        mids = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] != b[1]]
        assert len(mids) >= 3, "too few even data edges in the stimulus"
        for t in mids:
            after_rise = (t - characterise.RX_FIRST) % characterise.RX_T
            assert after_rise == pytest.approx(min(characterise.RX_SLICER_PS, high / 2), abs=0.2e-12)
            assert after_rise < high


def test_demux8_sampling_margin_beyond_span_is_not_found():
    print("demux8 sampling margin beyond the span is reported as the span, not found")
    nominal, span, step = 83.333e-12, 48e-12, 3e-12
    margin, found = characterise.sampling_margin(lambda high: True, nominal, span, step)
    assert not found
    assert margin == pytest.approx(span, abs=step)
    margin, found = characterise.sampling_margin(lambda high: False, nominal, span, step)
    assert not found
    assert margin == pytest.approx(-span, abs=step)


def test_rxdig_restart_count_follows_the_circuit():
    vdd = 0.7
    even = [int(x) for x in "1011001110001011010011100101101001"]
    odd = [int(x) for x in "0110100111010001101100101110100101"]
    figures = characterise.rxdig_figures(rxdig_wave(vdd, even, odd, restart=2), vdd, even, odd)
    assert figures["div8_restart_cycles"] == 2


def test_rxdig_wrong_words_fail():
    vdd = 0.7
    even = [int(x) for x in "1011001110001011010011100101101001"]
    odd = [int(x) for x in "0110100111010001101100101110100101"]
    wave = rxdig_wave(vdd, even, odd)
    wave["v(e3)"] = vdd - wave["v(e3)"]
    with pytest.raises(characterise.spice.SimulationError):
        characterise.rxdig_figures(wave, vdd, even, odd)


def test_calibrated_passives_do_not_scale():
    print("ZQ reference and the pulse testbench's driver and termination stay fixed over rscale")
    assert characterise.ZQ_REF_OHM == 240.0
    deck = (spice.ROOT / "benches" / "char_pulse.sp").read_text()
    elements = [line.split() for line in deck.splitlines() if line[:4] in ("Rtx0", "Rtx1", "Rtx2", "Rtxs", "Rodt")]
    assert len(elements) == 10
    for fields in elements:
        assert "rscale" not in fields[3], fields
        assert float(fields[3]) == (40.0 if fields[0].startswith("Rtx") else 60.0)


def line_delays(code):
    """A line whose thermometer segments and binary codes each add a known, unequal delay, bits not additive."""
    segment = [0.0] + [2.0 + 0.1 * m for m in range(1, 16)]
    bits = (0.3, 0.55, 1.2)
    binary = sum(b for k, b in enumerate(bits) if code >> k & 1) + (0.4 if code & 7 == 7 else 0.0)
    rise = 200.0 + sum(segment[:(code >> 3) + 1]) + binary
    return rise, rise - 1.5 + 0.03 * code


def test_line_increments_add_to_every_code():
    print("every code of a line from its levels and bits, thermometer steps unequal")
    line = {code: line_delays(code) for code in characterise.LINE_CODES}
    table, error = characterise.add_increments(line)
    assert error == pytest.approx(0.0, abs=1e-9)
    for code in (0, 3, 7, 56, 63, 120, 127):
        assert table[code][0] == pytest.approx(line_delays(code)[0], abs=1e-9)
    assert table[31][0] - table[24][0] == pytest.approx(0.3 + 0.55 + 1.2 + 0.4, abs=1e-9)
    # thermometer levels 1 to 6 are interpolated between 0 and 7
    assert table[8 * 5][0] == pytest.approx(line_delays(0)[0] + 5 * (line_delays(56)[0] - line_delays(0)[0]) / 7)
    # odd side kept apart from even
    assert table[127][1] == pytest.approx(line_delays(127)[1], abs=1e-9)
    assert table[127][1] != pytest.approx(table[127][0], abs=0.5)


@pytest.mark.parametrize("side", [0, 1])
def test_line_increments_that_do_not_add_are_reported(side):
    print(f"a checked code 3 ps off on side {side} is reported as the error")
    line = {code: line_delays(code) for code in characterise.LINE_CODES}
    moved = list(line[127])
    moved[side] += 3.0
    line[127] = tuple(moved)
    table, error = characterise.add_increments(line)
    assert error == pytest.approx(3.0, abs=1e-9)
    assert error > characterise.ADD_LIMIT_PS


def test_line_increments_need_the_bits():
    line = {code: line_delays(code) for code in characterise.LINE_CODES if code != 4}
    with pytest.raises(characterise.CharacterisationError):
        characterise.add_increments(line)


def test_every_code_adds_the_line_to_the_path():
    path = {0: (256.0, 255.0)}
    line = {code: (200.0 + 2 * code, 199.0 + 2.1 * code) for code in range(128)}
    table = characterise.every_code(path, line, 0)
    assert table[0] == pytest.approx((256.0, 255.0))
    assert table[100] == pytest.approx((456.0, 465.0))


def line_wave(vdd, slots, delays, drop=None):
    """Waveforms of the line deck: one pulse a slot at the wire end, out and outb after known delays."""
    dt = 0.5e-12
    t = np.arange(0, slots[-1][2], dt)
    half = characterise.STROBE_T / 2
    rises = np.array([start + characterise.LINE_LEAD + characterise.LINE_BEFORE for _, start, _ in slots])
    falls = rises + half
    codes = [code for code, _, _ in slots]

    def square(rising, falling):
        v = np.zeros(len(t))
        for r, f in zip(rising, falling):
            v[(t >= r) & (t < f)] = vdd
        return v

    out_r = np.array([r + delays(c)[0] * 1e-12 for r, c in zip(rises, codes)])
    outb_r = np.array([f + delays(c)[1] * 1e-12 for f, c in zip(falls, codes)])
    out_f = np.array([f + delays(c)[1] * 1e-12 for f, c in zip(falls, codes)])
    outb_f = np.array([r + delays(c)[0] * 1e-12 for r, c in zip(rises, codes)])
    clk_o = vdd - square(outb_f, outb_r)
    clk_o[t < outb_f[0]] = 0.0
    wave = {"time": t, "v(w16)": square(rises, falls), "v(clk_e)": square(out_r, out_f), "v(clk_o)": clk_o}
    if drop is not None:
        code, start, end = slots[drop]
        wave["v(clk_e)"][(t >= start) & (t < end)] = 0.0
    return wave


@pytest.mark.parametrize("swap", [False, True])
def test_line_delays_known(tmp_path, swap):
    print("line delays from waveforms with known delays" + (", outb slower" if swap else ", out slower"))
    vdd = 0.7
    codes = [0, 1, 127]
    slots = characterise.line_slots("tt", codes)
    def delays(code):
        slow, fast = 230.0 + 2.0 * code, 228.0 + 1.9 * code
        return (fast, slow) if swap else (slow, fast)
    write_raw(tmp_path / "line.raw", line_wave(vdd, slots, delays))
    found = characterise.line_figures(tmp_path / "line.raw", vdd, slots)
    assert sorted(found) == codes
    for code in codes:
        assert found[code][0] == pytest.approx(delays(code)[0], abs=0.6)
        assert found[code][1] == pytest.approx(delays(code)[1], abs=0.6)


def test_line_lost_pulse_fails(tmp_path):
    vdd = 0.7
    slots = characterise.line_slots("tt", [0, 64])
    write_raw(tmp_path / "line.raw", line_wave(vdd, slots, lambda code: (230.0, 229.0), drop=2))
    with pytest.raises(spice.SimulationError):
        characterise.line_figures(tmp_path / "line.raw", vdd, slots)


def test_line_missing_raw_fails(tmp_path):
    from fundq import raw
    with pytest.raises(raw.RawError):
        characterise.line_figures(tmp_path / "none.raw", 0.7, characterise.line_slots("tt", [0]))


def test_recorded_cycle_starts_ahead_of_a_rise(tmp_path):
    print("the replayed cycle is one strobe period from LINE_BEFORE ahead of a steady rising edge")
    vdd = 0.7
    dt = 0.5e-12
    t = np.arange(0, 2e-9, dt)
    period = characterise.STROBE_T
    first = 0.61e-9
    phase = (t - first) % period
    v = np.where((t >= first) & (phase < period / 2), vdd, 0.0)
    write_raw(tmp_path / "strobe.raw", {"time": t, "v(w16)": v})
    offsets, levels = characterise.recorded_cycle(tmp_path / "strobe.raw", vdd, 1.6e-9)
    assert offsets[0] == 0.0 and offsets[-1] == pytest.approx(period)
    rise = offsets[np.argmax(levels > vdd / 2)]
    assert rise == pytest.approx(characterise.LINE_BEFORE, abs=1e-12)
    fall = offsets[len(levels) - 1 - np.argmax(levels[::-1] > vdd / 2)]
    assert fall == pytest.approx(characterise.LINE_BEFORE + period / 2, abs=1e-12)


def test_recorded_cycle_needs_toggling(tmp_path):
    vdd = 0.7
    t = np.arange(0, 2e-9, 0.5e-12)
    write_raw(tmp_path / "strobe.raw", {"time": t, "v(w16)": np.zeros(len(t))})
    with pytest.raises(spice.SimulationError):
        characterise.recorded_cycle(tmp_path / "strobe.raw", vdd, 1.6e-9)


def test_line_stimulus_steps_codes_at_slot_starts():
    corner = spice.make_corner("tt", "tt", 0.7, 25, 1.0, 1.0)
    cycle = (np.array([0.0, 40e-12, 50e-12, 120e-12, characterise.STROBE_T]), np.array([0.0, 0.0, 0.7, 0.7, 0.0]))
    text, slots = characterise.line_stimulus(corner, [5, 127], cycle)
    assert [code for code, _, _ in slots] == [0, 5, 127]
    times, levels = stimulus.points_of(text, "Bw16")
    assert all(b > a for a, b in zip(times, times[1:]))
    # one point at zero, the cycle in every slot and the flat tail
    assert len(times) == 1 + 5 * len(slots) + 1
    assert times[1] == pytest.approx(slots[0][1] + characterise.LINE_LEAD, abs=1e-15)
    times, levels = stimulus.points_of(text, "Bcd0")
    assert levels[0] == 0.0 and 0.7 in levels
    assert f"wire_segment_ohm={lane.TAP_OHM:g}" in text and lane.TAP_OHM == 89.0


def test_rxdig_divider_ratio_is_checked():
    print("a divider that counts seven strobe cycles fails")
    vdd = 0.7
    even = [int(x) for x in "1011001110001011010011100101101001"]
    odd = [int(x) for x in "0110100111010001101100101110100101"]
    with pytest.raises(characterise.spice.SimulationError):
        characterise.rxdig_figures(rxdig_wave(vdd, even, odd, ratio=7), vdd, even, odd)


def test_line_slots_grow_with_wirescale():
    single = characterise.line_slots("ss", [0, 127])
    double = characterise.line_slots("ss", [0, 127], wirescale=2.0)
    assert [code for code, _, _ in single] == [0, 0, 127]
    lengths = lambda slots: [end - start for _, start, end in slots]
    assert all(b > a for a, b in zip(lengths(single), lengths(double)))
    assert lengths(single)[2] - lengths(single)[1] == pytest.approx(127 * characterise.LINE_DELAY["ss"][1])


# breakless stimulus

TT = spice.make_corner("tt", "tt", 0.7, 25, 1.0, 1.0)
CYCLE = (np.array([0.0, 40e-12, 50e-12, 120e-12, characterise.STROBE_T]), np.array([0.0, 0.0, 0.7, 0.7, 0.0]))


def written_stimulus():
    """Every stimulus text that the characterisation writes, by file name."""
    dqs, path, _ = characterise.strobe_stimulus(TT, characterise.STROBE_CODES)
    t = np.linspace(0, 1e-9, 11)
    replay = characterise.replay_source("Bdqs_far", "dqs_far", t, 0.35 + 0.1 * np.sin(t * 6e9))
    return {"dqs_stimulus.spice": dqs,
            "strobe_stimulus.spice": path + replay + "\n",
            "line_stimulus.spice": characterise.line_stimulus(TT, characterise.LINE_CODES, CYCLE)[0],
            "rxdig_stimulus.spice": characterise.rxdig_stimulus(TT)[0],
            "ser_stimulus.spice": characterise.ser_stimulus(TT)[0],
            "pulse_stimulus.spice": characterise.pulse_stimulus(TT),
            "slicer_searches.spice": characterise.slicer_deck(characterise.slicer_searches())[0]}


def stop_time(text):
    return float(re.search(r"^\.tran\s+\S+\s+(\S+)n", text, re.M).group(1)) * 1e-9


@pytest.mark.parametrize("name", sorted(written_stimulus()))
def test_written_stimulus_sets_no_breakpoints(name):
    print(f"{name}: no PWL or PULSE source, every B-source flat past the stop")
    text = written_stimulus()[name]
    assert stimulus.corner_sources(text) == []
    sources = [line.split()[0] for line in text.splitlines() if line[:1] in "Bb"]
    assert sources
    stop = stop_time(text)
    for source in sources:
        t, v = stimulus.points_of(text, source)
        assert t[0] == 0.0 and t[-1] > stop + 100e-9 and v[-1] == v[-2], source


@pytest.mark.parametrize("deck", sorted(path.name for path in (spice.ROOT / "benches").glob("char_*.sp")))
def test_characterisation_decks_set_no_breakpoints(deck):
    print(f"{deck}: no PWL or PULSE source")
    assert stimulus.corner_sources((spice.ROOT / "benches" / deck).read_text()) == []


def test_levels_change_at_the_middle_of_each_edge():
    print("a change of level is an edge centred on its time")
    text = characterise.pwl_levels("Bx", "x", [(0.0, 1), (100e-12, 0), (100e-12 + 1 / 12e9, 1)], 0.7, 20e-12)
    t, v = stimulus.points_of(text, "Bx")
    assert list(v) == [0.7, 0.7, 0.0, 0.0, 0.7, 0.7]
    assert np.allclose(t[1:5], [90e-12, 110e-12, 90e-12 + 1 / 12e9, 110e-12 + 1 / 12e9], rtol=0, atol=1e-15)


def test_rxdig_strobe_edges_on_the_strobe_period():
    print("rxdig: out falls (its source rises) once a strobe period")
    text, _, _ = characterise.rxdig_stimulus(TT)
    t, v = stimulus.points_of(text, "Bout")
    starts = t[:-1][(v[:-1] == 0.7) & (v[1:] == 0.0)]
    expected = characterise.RX_FIRST + np.arange(characterise.RX_CYCLES) * characterise.RX_T - characterise.RX_EDGE / 2
    assert np.allclose(starts, expected, rtol=0, atol=1e-15)


def test_slicer_clock_and_windows_trace_their_pulse_sources(tmp_path):
    print("char_slicer.sp: clock, windows and supply ramps against the PULSE and PWL sources they replace")
    deck = (spice.ROOT / "benches" / "char_slicer.sp").read_text()
    kept = [line for line in deck.splitlines()
            if line.startswith((".param", ".func", "Bck ", "Bwindow_a ", "Bwindow_b ", "Bbench ", "Bslice "))]
    assert len([line for line in kept if line[:1] == "B"]) == 5
    test = ["clock and windows against PULSE", ".param vdd=0.7"] + kept + [
        "Vck_ref ck_ref 0 pulse('vdd' 0 'first_edge' 12p 12p '0.5*period-12p' 'period')",
        "Vwa_ref wa_ref 0 pulse(0 1 'first_edge+1.5*period+50p' 2p 2p 12p 'period')",
        "Vwb_ref wb_ref 0 pulse(0 1 'first_edge+2*period+50p' 2p 2p 12p 'period')",
        "Vramp_ref ramp_ref 0 pwl(0 0 50p 'vdd')",
        ".control",
        "tran 0.5p 2n 0 0.5p",
        "set wr_singlescale",
        "wrdata shapes.txt v(ckraw) v(ck_ref) v(window_a) v(wa_ref) v(window_b) v(wb_ref) "
        "v(vddb) v(vdds) v(ramp_ref)",
        ".endc", ".end"]
    run_ngspice(tmp_path, "shapes.sp", "\n".join(test) + "\n")
    table = np.loadtxt(tmp_path / "shapes.txt")
    assert len(table) > 1000
    pairs = {"clock": (1, 2), "window a": (3, 4), "window b": (5, 6), "bench supply": (7, 9), "slicer supply": (8, 9)}
    for label, (new, old) in pairs.items():
        error = np.max(np.abs(table[:, new] - table[:, old]))
        print(f"  {label}: largest difference {error:.2e} V")
        assert error < 1e-9, label
    assert np.ptp(table[:, 2]) == pytest.approx(0.7) and np.ptp(table[:, 4]) == pytest.approx(1.0)


def line_pulse_wave(corner, delay, carried, widths=characterise.LINE_PULSE_WIDTHS):
    """The pulse deck's waves for a line of known delay that carries the (width, high) pulses given."""
    stimulus, pulses, estimate = characterise.line_pulse_stimulus(corner, widths)
    vdd = corner.vdd
    dt = 0.5e-12
    stop = pulses[-1][2] + characterise.LINE_PULSE_SLOT + estimate
    t = np.arange(0, stop, dt)
    level = np.zeros(len(t))
    warm = characterise.LINE_PULSE_WARM
    level[(t >= warm) & (t < warm + characterise.LINE_PULSE_REFERENCE)] = 1
    low_start = min(start for _, high, start in pulses if not high) - characterise.LINE_PULSE_SLOT
    level[t >= low_start] = 1
    out = np.roll(level, int(round(delay / dt)))
    out[: int(round(delay / dt))] = 0
    for width, high, start in pulses:
        inside = (t >= start) & (t < start + width)
        level[inside] = 1 if high else 0
        if carried(width, high):
            out[(t >= start + delay) & (t < start + width + delay)] = 1 if high else 0
    return {"time": t, "v(in)": level * vdd, "v(out)": out * vdd, "v(outb)": (1 - out) * vdd}, pulses, estimate


@pytest.mark.parametrize("narrowest, carried", [
    (40.0, lambda width, high: width >= 39e-12),
    (48.0, lambda width, high: width >= 47e-12 if high else width >= 39e-12),
    (48.0, lambda width, high: width >= 39e-12 if high else width >= 47e-12),
    (56.0, lambda width, high: width >= 39e-12 and not (width == 48e-12 and not high)),
    (24.0, lambda width, high: True),
    (64.0, lambda width, high: width >= 63e-12),
    (96.0, lambda width, high: width >= 95e-12 if high else width >= 39e-12),
])
def test_line_pulse_known_narrowest(tmp_path, narrowest, carried):
    from fundq import spice
    corner = spice.make_corner("tt", "tt", 0.7, 25, 1, 1)
    print(f"line pulse: a line that carries from {narrowest:g} ps")
    wave, pulses, estimate = line_pulse_wave(corner, 430e-12, carried)
    write_raw(tmp_path / "line_pulse.raw", wave)
    figures = characterise.line_pulse_figures(tmp_path / "line_pulse.raw", 0.7, pulses, estimate)
    assert figures["delay_min_pulse_ps"] == narrowest
    assert figures["line_pulse_delay_ps"] == pytest.approx(430, abs=1)


def test_line_that_carries_no_pulse_fails(tmp_path):
    from fundq import spice
    corner = spice.make_corner("tt", "tt", 0.7, 25, 1, 1)
    wave, pulses, estimate = line_pulse_wave(corner, 430e-12, lambda width, high: False)
    write_raw(tmp_path / "line_pulse.raw", wave)
    with pytest.raises(spice.SimulationError, match="no pulse"):
        characterise.line_pulse_figures(tmp_path / "line_pulse.raw", 0.7, pulses, estimate)


def test_line_pulse_without_its_reference_fails(tmp_path):
    from fundq import spice
    corner = spice.make_corner("tt", "tt", 0.7, 25, 1, 1)
    wave, pulses, estimate = line_pulse_wave(corner, 1.5 * estimate_of(corner), lambda width, high: True)
    write_raw(tmp_path / "line_pulse.raw", wave)
    with pytest.raises(spice.SimulationError, match="reference pulse"):
        characterise.line_pulse_figures(tmp_path / "line_pulse.raw", 0.7, pulses, estimate)


def estimate_of(corner):
    return characterise.line_pulse_estimate(corner)


def test_line_pulse_missing_raw_fails(tmp_path):
    from fundq import raw
    with pytest.raises(raw.RawError):
        characterise.line_pulse_figures(tmp_path / "none.raw", 0.7, [(24e-12, True, 1e-9)], 500e-12)


@pytest.mark.parametrize("coarse, expected", [(64e-12, range(57, 64)), (32e-12, range(25, 32)), (24e-12, ())])
def test_line_pulse_fine_widths(coarse, expected):
    print(f"line pulse: fine widths below {coarse * 1e12:g} ps")
    widths = characterise.fine_widths(coarse)
    assert [round(w * 1e12, 6) for w in widths] == list(expected)


def test_line_pulse_fine_run_gives_the_width(tmp_path):
    from fundq import spice
    corner = spice.make_corner("tt", "tt", 0.7, 25, 1, 1)
    widths = characterise.fine_widths(64e-12)
    print("line pulse: a fine run over 57 to 63 ps of a line that carries from 60 ps")
    stimulus, pulses, estimate = characterise.line_pulse_stimulus(corner, widths)
    assert sorted({width for width, _, _ in pulses}) == list(widths)
    wave, pulses, estimate = line_pulse_wave(corner, 430e-12, lambda width, high: width >= 59.5e-12, widths)
    write_raw(tmp_path / "line_pulse.raw", wave)
    figures = characterise.line_pulse_figures(tmp_path / "line_pulse.raw", 0.7, pulses, estimate)
    assert figures["delay_min_pulse_ps"] == pytest.approx(60.0)

