import math

import numpy as np
import pytest

from fundq import budget, channel, spice

PORTS = channel.PORTS


def write_table(path, frequency, voltages, complex_values=True):
    """Write port voltages as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [channel.vector_name(driven, port) for driven in PORTS for port in PORTS]
    width = 2 if complex_values else 1
    header = ["frequency"] + [name for name in names for _ in range(width)]
    lines = [" ".join(header)]
    for row, hz in enumerate(frequency):
        fields = [f"{hz:.8e}"]
        for name in names:
            value = voltages.get(name, np.zeros(len(frequency), dtype=complex))[row]
            fields.append(f"{value.real:.8e}")
            if complex_values:
                fields.append(f"{value.imag:.8e}")
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def synthetic(victim, from_dq0, from_dq2, frequency):
    """Port voltages of a matched channel whose S-parameters are given."""
    voltages = {}
    for driven in PORTS:
        voltages[channel.vector_name(driven, driven)] = np.full(len(frequency), 0.5 + 0j)
    voltages[channel.vector_name("dq1_n", "dq1_f")] = victim / 2
    voltages[channel.vector_name("dq0_n", "dq1_f")] = from_dq0 / 2
    voltages[channel.vector_name("dq2_n", "dq1_f")] = from_dq2 / 2
    return voltages


FREQUENCY = np.arange(1, 1501) * 20e6


def delay(seconds):
    return np.exp(-2j * np.pi * FREQUENCY * seconds)


# --- S-parameters from the port voltages ---

def test_matched_delay_line_known_loss(tmp_path):
    print("lossless matched line with 6 dB of attenuation and unequal neighbours")
    write_table(tmp_path / "ac.txt", FREQUENCY,
                synthetic(0.5 * delay(230e-12), 0.063 * delay(230e-12), 0.04 * delay(230e-12), FREQUENCY))
    network = channel.network_from_table(tmp_path / "ac.txt")
    figures = channel.figures_from_network(network)
    assert figures["channel_loss_6ghz_db"] == pytest.approx(-20 * math.log10(0.5), abs=1e-4)
    assert figures["channel_xtalk_6ghz_db"] == pytest.approx(20 * math.log10(0.04), abs=1e-4)
    assert figures["channel_xtalk_dq0_6ghz_db"] == pytest.approx(20 * math.log10(0.063), abs=1e-4)
    np.testing.assert_allclose(network.s[:, 1, 1], 0, atol=1e-8)


def test_weaker_neighbour_in_both_orders(tmp_path):
    print("weaker neighbour picked with dq0 and dq2 swapped")
    for weak, strong in ((0.02, 0.07), (0.07, 0.02)):
        write_table(tmp_path / "ac.txt", FREQUENCY,
                    synthetic(0.45 + 0 * FREQUENCY, weak + 0 * FREQUENCY, strong + 0 * FREQUENCY, FREQUENCY))
        figures = channel.figures_from_network(channel.network_from_table(tmp_path / "ac.txt"))
        assert figures["channel_xtalk_6ghz_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-4)


def test_loss_between_sweep_points(tmp_path):
    print("6 GHz between two sweep points")
    frequency = np.array([1e9, 5e9, 7e9, 10e9])
    gain = np.array([0.8, 0.6, 0.4, 0.3])
    write_table(tmp_path / "ac.txt", frequency, synthetic(gain, gain / 10, gain / 10, frequency))
    figures = channel.figures_from_network(channel.network_from_table(tmp_path / "ac.txt"))
    assert figures["channel_loss_6ghz_db"] == pytest.approx(-20 * math.log10(0.5), abs=1e-6)


def test_resistive_channel_through_ngspice(tmp_path):
    print("resistive stand-in channel through the real .ac deck and ngspice")
    (tmp_path / "channel").mkdir()
    (tmp_path / "channel" / "channel.sp").write_text(
        "* resistive channel\n"
        ".subckt channel dq0_n dq1_n dq2_n dqs_n dqsb_n dq0_f dq1_f dq2_f dqs_f dqsb_f\n"
        "R0 dq0_n dq0_f 50\nR1 dq1_n dq1_f 50\nR2 dq2_n dq2_f 50\n"
        "R3 dqs_n dqs_f 50\nR4 dqsb_n dqsb_f 50\n"
        "Rx0 dq0_n dq1_f 1000\nRx2 dq2_n dq1_f 2000\n"
        ".ends channel\n")
    figures = channel.channel_figures(tmp_path, "tt")

    # nodal solution with 50 ohm at every port
    resistors = [(0, 5, 50), (1, 6, 50), (2, 7, 50), (3, 8, 50), (4, 9, 50), (0, 6, 1000), (2, 6, 2000)]
    conductance = np.eye(10) / 50
    for a, b, ohms in resistors:
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms
    expected = {}
    for source in (0, 1, 2):
        current = np.zeros(10)
        current[source] = 1 / 50
        expected[source] = 2 * np.linalg.solve(conductance, current)[6]
    assert figures["channel_loss_6ghz_db"] == pytest.approx(-20 * math.log10(expected[1]), abs=1e-3)
    assert figures["channel_xtalk_dq0_6ghz_db"] == pytest.approx(20 * math.log10(expected[0]), abs=1e-3)
    assert figures["channel_xtalk_dq2_6ghz_db"] == pytest.approx(20 * math.log10(expected[2]), abs=1e-3)
    assert figures["channel_xtalk_6ghz_db"] == figures["channel_xtalk_dq2_6ghz_db"]
    assert 3.0 < figures["channel_loss_6ghz_db"] < 4.0


# --- missing or garbled simulator output ---

def test_missing_output_fails(tmp_path):
    with pytest.raises(channel.ChannelDataError, match="no simulator output"):
        channel.network_from_table(tmp_path / "absent.txt")


def test_empty_output_fails(tmp_path):
    (tmp_path / "ac.txt").write_text("")
    with pytest.raises(channel.ChannelDataError, match="too short"):
        channel.network_from_table(tmp_path / "ac.txt")


def test_truncated_row_fails(tmp_path):
    write_table(tmp_path / "ac.txt", FREQUENCY[:5], synthetic(0.5 + 0 * FREQUENCY[:5], 0.05 + 0 * FREQUENCY[:5],
                                                                0.05 + 0 * FREQUENCY[:5], FREQUENCY[:5]))
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    lines[3] = lines[3][:len(lines[3]) // 2]
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(channel.ChannelDataError, match="fields"):
        channel.network_from_table(tmp_path / "ac.txt")


def test_unparsed_number_fails(tmp_path):
    write_table(tmp_path / "ac.txt", FREQUENCY[:5], synthetic(0.5 + 0 * FREQUENCY[:5], 0.05 + 0 * FREQUENCY[:5],
                                                                0.05 + 0 * FREQUENCY[:5], FREQUENCY[:5]))
    text = (tmp_path / "ac.txt").read_text().splitlines()
    fields = text[2].split()
    fields[7] = "nan(ind)"
    text[2] = " ".join(fields)
    (tmp_path / "ac.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(channel.ChannelDataError):
        channel.network_from_table(tmp_path / "ac.txt")


def test_missing_vector_fails(tmp_path):
    write_table(tmp_path / "ac.txt", FREQUENCY[:5], synthetic(0.5 + 0 * FREQUENCY[:5], 0.05 + 0 * FREQUENCY[:5],
                                                                0.05 + 0 * FREQUENCY[:5], FREQUENCY[:5]))
    text = (tmp_path / "ac.txt").read_text().replace("v(dq2_n_at_dq1_f)", "v(dq2_n_at_dq9_f)")
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(channel.ChannelDataError, match="missing vectors"):
        channel.network_from_table(tmp_path / "ac.txt")


def test_real_table_is_not_an_ac_result(tmp_path):
    write_table(tmp_path / "ac.txt", FREQUENCY[:5], synthetic(0.5 + 0 * FREQUENCY[:5], 0.05 + 0 * FREQUENCY[:5],
                                                                0.05 + 0 * FREQUENCY[:5], FREQUENCY[:5]),
                complex_values=False)
    with pytest.raises(channel.ChannelDataError, match="not an .ac result"):
        channel.network_from_table(tmp_path / "ac.txt")


def test_figure_frequency_outside_sweep_fails(tmp_path):
    frequency = np.array([1e9, 2e9, 3e9])
    write_table(tmp_path / "ac.txt", frequency, synthetic(0.5 + 0 * frequency, 0.05 + 0 * frequency,
                                                          0.05 + 0 * frequency, frequency))
    with pytest.raises(channel.ChannelDataError, match="outside the sweep"):
        channel.figures_from_network(channel.network_from_table(tmp_path / "ac.txt"))


def test_cross_check_catches_disagreement():
    figures = {"channel_loss_6ghz_db": 6.6, "channel_xtalk_dq0_6ghz_db": -24.0,
               "channel_xtalk_dq2_6ghz_db": -24.0}
    channel.cross_check(figures, {"ac_victim_6ghz_db": -6.6, "ac_dq0_6ghz_db": -24.0, "ac_dq2_6ghz_db": -24.0})
    with pytest.raises(channel.ChannelDataError, match="disagrees"):
        channel.cross_check(figures, {"ac_victim_6ghz_db": 6.6, "ac_dq0_6ghz_db": -24.0,
                                      "ac_dq2_6ghz_db": -24.0})
    with pytest.raises(channel.ChannelDataError, match="disagrees"):
        channel.cross_check(figures, {"ac_victim_6ghz_db": -6.6, "ac_dq0_6ghz_db": 1e99,
                                      "ac_dq2_6ghz_db": -24.0})


# --- budget arithmetic ---

def thru_admittance(frequency):
    """Admittance of a zero-length thru, taken from its S-matrix with 50 ohm ports."""
    s = np.tile(np.array([[0.0, 1.0], [1.0, 0.0]]), (len(frequency), 1, 1)) * (1 - 1e-9)
    identity = np.eye(2)
    return np.array([(identity - m) @ np.linalg.inv(identity + m) / 50 for m in s])


def test_terminated_transfer_divider_and_pad():
    print("40 ohm source, 60 ohm load, one pad across a thru")
    frequency = np.array([1e9, 6e9])
    resistance = np.array([40.0, 60.0])
    plain = budget.terminated_transfer(frequency, thru_admittance(frequency), 0, resistance, np.zeros(2))
    np.testing.assert_allclose(plain[:, 1], 0.6, rtol=1e-6)
    padded = budget.terminated_transfer(frequency, thru_admittance(frequency), 0, resistance,
                                        np.array([200e-15, 0.0]))
    expected = 0.6 / (1 + 2j * np.pi * frequency * 200e-15 * 24)
    np.testing.assert_allclose(padded[:, 1], expected, rtol=1e-6)


def smooth_pulse(samples, start, width, edge):
    time = np.arange(samples) * 1.0
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return 0.5 - 0.5 * np.cos(np.pi * rise) - (0.5 - 0.5 * np.cos(np.pi * fall))


def test_filter_waveform_gain_and_delay():
    print("FFT filter: flat gain and a 25 ps delay")
    step = 1e-12
    frequency = np.arange(1, 10001) * 20e6
    waveform = smooth_pulse(3000, 100, 83, 30)
    flat = budget.filter_waveform(waveform, step, frequency, np.full(len(frequency), 0.6 + 0j))
    np.testing.assert_allclose(flat[:3000], 0.6 * waveform, atol=2e-3)
    delayed = budget.filter_waveform(waveform, step, frequency, np.exp(-2j * np.pi * frequency * 25e-12))
    np.testing.assert_allclose(delayed[25:3000], waveform[:2975], atol=2e-3)
    assert abs(np.argmax(delayed) - np.argmax(waveform) - 25) <= 1


def test_filter_waveform_rejects_uneven_sweep():
    frequency = np.array([20e6, 40e6, 70e6])
    with pytest.raises(budget.BudgetError):
        budget.filter_waveform(np.zeros(100), 1e-12, frequency, np.ones(3, dtype=complex))


def linear_response(step, phase, values, length=4000):
    """A response that holds values for 10 ps around phase + k UI, k from -PRE_CURSORS."""
    centres = phase + (np.arange(len(values)) - budget.PRE_CURSORS) * budget.UI
    anchors = np.ravel(np.column_stack([centres - 5e-12, centres + 5e-12]))
    return np.interp(np.arange(length) * step, anchors, np.repeat(values, 2), left=0.0, right=0.0)


def test_peak_distortion_known_eye():
    print("peak distortion with known cursors")
    step = 1e-12
    phase = 500e-12
    main = linear_response(step, phase, [0, 0, 0.05, 0.5, 0.2, -0.1, 0])
    aggressor = linear_response(step, phase, [0, 0, 0, -0.02, 0.03, 0, 0])
    top, bottom = budget.peak_distortion(main, [aggressor], step, np.array([phase]))
    assert top[0] - bottom[0] == pytest.approx(0.5 - 0.35 - 0.05, abs=1e-9)
    assert top[0] == pytest.approx(0.5 - 0.1 - 0.02, abs=1e-9)
    assert bottom[0] == pytest.approx(0.05 + 0.2 + 0.03, abs=1e-9)
    cursor, isi, crosstalk = budget.eye_terms(main, [aggressor], step, phase)
    assert (cursor, isi, crosstalk) == pytest.approx((0.5, 0.35, 0.05), abs=1e-9)


def test_tap_response_weights_and_sign():
    print("post-cursor tap of 1 and 2 legs")
    step = 1e-12
    phase = 500e-12
    unit = linear_response(step, phase, [0, 0, 0, 1.0, 0, 0, 0])
    for legs in (1, 2):
        shaped = budget.tap_response(unit, step, legs, 0.6)
        values = budget.cursors(shaped, step, phase)[budget.PRE_CURSORS:budget.PRE_CURSORS + 3]
        np.testing.assert_allclose(values, [0.6 * (6 - legs) / 6, -0.6 * legs / 6, 0], atol=2e-3)


def test_eye_width_known_run():
    step = 1e-12
    top = np.array([0.0, 0.2, 0.3, 0.3, 0.3, 0.2, 0.0, 0.3])
    bottom = np.array([0.1, 0.0, 0.0, 0.0, 0.0, 0.1, 0.2, 0.0])
    width, level = budget.eye_width(top, bottom, step)
    assert width == pytest.approx(4e-12)
    assert 0.0 < level < 0.2


def test_best_tap_in_both_orders():
    results = [{"legs": 0, "height": 0.10}, {"legs": 1, "height": 0.15}, {"legs": 2, "height": 0.12}]
    assert budget.best_tap(results)["legs"] == 1
    assert budget.best_tap(list(reversed(results)))["legs"] == 1
    tie = [{"legs": 2, "height": 0.15}, {"legs": 1, "height": 0.15}]
    assert budget.best_tap(tie)["legs"] == 1
    assert budget.best_tap(list(reversed(tie)))["legs"] == 1


def test_pulse_table_missing_fails(tmp_path):
    with pytest.raises(channel.ChannelDataError, match="no simulator output"):
        channel.read_table(tmp_path / budget.PULSE_DATA, ["v(source)"])


def test_ngspice_failure_is_reported(tmp_path):
    print("a deck that ngspice rejects must raise")
    spice.prepare(tmp_path, spice.Corner("tt"))
    (tmp_path / "channel").mkdir()
    (tmp_path / "channel" / "channel.sp").write_text("* broken channel\n.subckt channel a b\n.ends channel\n")
    with pytest.raises(spice.SimulationError):
        channel.simulate(tmp_path, "tt")
