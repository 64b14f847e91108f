import numpy as np
import pytest

from fundq.cases import AGGRESSORS, FOLDER, LENGTH, read_case
from fundq.prbs import (POLYNOMIALS, PrbsError, bits_to_words, check_words, lfsr_bits, prbs7_bits, prbs7_words,
                        prbs_bits, sample_words, words_to_bits)

# first bits of x^7 + x^6 + 1 from the all-ones seed
KNOWN_START = "111111100000010000011000010100011110010001011001"


# generator

def test_known_start_from_all_ones():
    assert "".join(map(str, prbs7_bits(len(KNOWN_START)))) == KNOWN_START


def test_seed_is_first_seven_bits_lsb_first():
    assert prbs7_bits(7, seed=0b0000101) == [1, 0, 1, 0, 0, 0, 0]
    bits = prbs7_bits(200, seed=0x35)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 200))


def test_period_and_balance():
    bits = prbs7_bits(3 * 127)
    assert bits[127:254] == bits[:127] and bits[254:] == bits[:127]
    assert sum(bits[:127]) == 64
    # seven zeros never occur, so no run of 7 zeros
    assert "0000000" not in "".join(map(str, bits))


def test_offset_advances_sequence():
    victim = prbs7_bits(400)
    assert prbs7_bits(100, offset=42) == victim[42:142]
    assert prbs_bits(7, 100, offset=85) == victim[85:185]


def test_bad_seed():
    for seed in (0, 128, -1):
        with pytest.raises(PrbsError):
            prbs7_bits(10, seed=seed)


# other polynomials

# The PN9 whitening bytes of the CC1101 datasheet (Data Whitening), bits first in time at
# the LSB. Its register reads x^9 + x^5 + 1 the other way round, b[n] = b[n-4] xor b[n-9].
PN9_BYTES = [0xFF, 0xE1, 0x1D, 0x9A, 0xED, 0x85, 0x33, 0x24, 0xEA, 0x7A, 0xD2, 0x39, 0x70, 0x97, 0x57, 0x0A]


def test_lfsr_against_the_published_pn9():
    bits = lfsr_bits(8 * len(PN9_BYTES), (9, 4))
    found = [sum(bits[8 * k + j] << j for j in range(8)) for k in range(len(PN9_BYTES))]
    assert found == PN9_BYTES


def test_prbs9_is_pn9_reversed_in_time():
    # reading the polynomial the other way round reverses the sequence
    prbs9 = prbs_bits(9, 511)
    reversed_pn9 = lfsr_bits(511, (9, 4))[::-1]
    shifts = [k for k in range(511) if prbs9[k:] + prbs9[:k] == reversed_pn9]
    assert len(shifts) == 1


@pytest.mark.parametrize("order", [7, 9, 11, 15])
def test_taps_period_and_balance(order):
    taps = POLYNOMIALS[order]
    period = (1 << order) - 1
    bits = prbs_bits(order, 2 * period + order)
    print(f"PRBS{order}: taps {taps}, period {period}")
    assert all(bits[n] == bits[n - taps[1]] ^ bits[n - taps[0]] for n in range(order, len(bits)))
    assert bits[period:2 * period] == bits[:period]
    assert sum(bits[:period]) == (period + 1) // 2
    # maximal length: every nonzero state of the register occurs once a period
    if order <= 11:
        states = {tuple(bits[n:n + order]) for n in range(period)}
        assert len(states) == period and (0,) * order not in states


def test_prbs_taps_are_read_as_test_equipment_reads_them():
    # x^9 + x^5 + 1 feeds back the bits sent 5 and 9 UIs earlier, x^11 + x^9 + 1 those 9 and 11 earlier
    assert POLYNOMIALS[9] == (9, 5) and POLYNOMIALS[11] == (11, 9)
    bits = prbs_bits(11, 200)
    assert any(bits[n] != bits[n - 2] ^ bits[n - 11] for n in range(11, 200))


def test_prbs_refuses_bad_arguments():
    for call in (lambda: prbs_bits(8, 10), lambda: prbs_bits(9, 10, seed=0), lambda: prbs_bits(9, 10, seed=512),
                 lambda: lfsr_bits(10, (4, 9)), lambda: prbs_bits(9, -1)):
        with pytest.raises(PrbsError):
            call()


# words

def test_word_bit_zero_is_first_in_time():
    assert bits_to_words([1] + [0] * 15) == [0x0001]
    assert bits_to_words([0] * 15 + [1]) == [0x8000]
    assert bits_to_words([1, 1, 0, 0] + [0] * 12 + [0] * 15 + [1]) == [0x0003, 0x8000]
    assert words_to_bits([0x0002]) == [0, 1] + [0] * 14


def test_words_round_trip():
    bits = prbs7_bits(16 * 20)
    words = bits_to_words(bits)
    assert words == prbs7_words(20)
    assert words_to_bits(words) == bits


def test_word_errors():
    with pytest.raises(PrbsError):
        bits_to_words([1] * 17)
    with pytest.raises(PrbsError):
        bits_to_words([2] * 16)
    with pytest.raises(PrbsError):
        words_to_bits([0x10000])
    with pytest.raises(PrbsError):
        words_to_bits([-1])


# checker

def flip(words, bit):
    words = list(words)
    words[bit // 16] ^= 1 << (bit % 16)
    return words


def test_clean_stream():
    errors, bits = check_words(prbs7_words(32))
    assert (errors, bits) == (0, 32 * 16 - 7)


def test_any_phase_locks():
    stream = prbs7_bits(127 + 16 * 10)
    for offset in range(127):
        words = bits_to_words(stream[offset:offset + 16 * 10])
        assert check_words(words) == (0, 16 * 10 - 7), offset


def test_one_flipped_bit_is_one_error():
    # the prediction runs from the checker's own state, so one flip never spreads
    words = prbs7_words(32)
    for bit in (7, 15, 16, 200, 32 * 16 - 1):
        assert check_words(flip(words, bit)) == (1, 32 * 16 - 7), bit
    assert check_words(flip(flip(words, 100), 300)).errors == 2
    assert check_words(flip(flip(words, 100), 101)).errors == 2


def test_flip_in_seed_bits_is_a_burst():
    words = prbs7_words(32)
    for bit in range(7):
        errors, bits = check_words(flip(words, bit))
        assert errors > bits // 4, bit


def test_stuck_and_inverted_outputs_fail():
    compared = 32 * 16 - 7
    assert check_words([0] * 32) == (compared, compared)
    assert check_words([0xFFFF] * 32).errors > compared // 4
    inverted = [word ^ 0xFFFF for word in prbs7_words(32)]
    assert check_words(inverted).errors > compared // 4


def test_slip_within_word_locks():
    # a stream that starts mid-word locks as well as an aligned one
    stream = prbs7_bits(16 * 12)
    assert check_words(bits_to_words(stream[5:5 + 16 * 11])) == (0, 16 * 11 - 7)


def test_empty_stream():
    with pytest.raises(PrbsError):
        check_words([])


# case files

def test_victim_case_file_matches_generator():
    path = FOLDER / "prbs7_victim.txt"
    first = path.read_text().splitlines()[0]
    assert first.startswith("#") and "generated" in first and "fundq/cases.py" in first
    bits = read_case(path)
    assert len(bits) == LENGTH == 508
    assert bits == prbs7_bits(508)


@pytest.mark.parametrize("name, order, side", AGGRESSORS)
def test_aggressor_case_files_match_generator(name, order, side):
    path = FOLDER / name
    first = path.read_text().splitlines()[0]
    print(first)
    assert first.startswith("#") and "generated" in first and "fundq/cases.py" in first
    assert f"PRBS{order}" in first and side in first and "one period" in first
    bits = read_case(path)
    assert len(bits) == (1 << order) - 1
    assert bits == prbs_bits(order, len(bits))


def test_aggressors_are_other_polynomials_than_the_victims():
    # no shift of the victim's PRBS7 matches an aggressor over 64 bits
    victim = prbs7_bits(127 + 64)
    for name, order, _ in AGGRESSORS:
        aggressor = read_case(FOLDER / name)[:64]
        matches = [shift for shift in range(127) if victim[shift:shift + 64] == aggressor]
        print(f"{name}: PRBS{order} matches the victim at shifts {matches}")
        assert not matches


def test_garbled_case_file(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("# generated\n0\n1\n2\n")
    with pytest.raises(ValueError):
        read_case(path)
    path.write_text("0\n1\n")
    with pytest.raises(ValueError):
        read_case(path)


# word sampling

VDD = 0.7
UI = 1 / 12e9
PERIOD8 = 16 * UI


def smooth_step(t, at, rise=20e-12):
    x = np.clip((t - at) / rise, -0.5, 0.5)
    return 0.5 + 0.5 * np.sin(np.pi * x)


def demux_waves(words, glitch=False):
    """ck8 and q waveforms: word k valid from 100 ps to 500 ps after ck8 rise k,
    its complement elsewhere, so a sample off the rising edge reads wrong bits."""
    step = 0.5e-12
    t = np.arange(0, (len(words) + 1) * PERIOD8, step)
    rises = 100e-12 + np.arange(len(words)) * PERIOD8
    ck8 = np.zeros_like(t)
    for rise in rises:
        ck8 += VDD * (smooth_step(t, rise) - smooth_step(t, rise + PERIOD8 / 2))
    if glitch:
        # a dip through vdd/2 that stays inside the hysteresis band
        for rise in rises:
            ck8 -= 0.4 * (smooth_step(t, rise + 60e-12, 5e-12) - smooth_step(t, rise + 70e-12, 5e-12))
    even, odd = [], []
    ends = list(rises[1:] + 100e-12) + [t[-1] + 1]
    for bit in range(16):
        values = [(word >> bit) & 1 for word in words]
        wave = VDD * (1 - values[0]) * (1 - smooth_step(t, rises[0] + 100e-12))
        for value, rise, end in zip(values, rises, ends):
            wave += VDD * value * (smooth_step(t, rise + 100e-12) - smooth_step(t, rise + 500e-12))
            wave += VDD * (1 - value) * (smooth_step(t, rise + 500e-12) - smooth_step(t, end))
        (even if bit % 2 == 0 else odd).append(wave)
    return t, ck8, even, odd


def test_sample_words_bit_order():
    words = [0x0001, 0x0002, 0x4000, 0x8000, 0x1234, 0xBEEF]
    t, ck8, even, odd = demux_waves(words)
    assert sample_words(t, ck8, even, odd, VDD, 300e-12) == words
    # even q[k] is word bit 2k, odd q[k] is bit 2k + 1
    swapped = sample_words(t, ck8, odd, even, VDD, 300e-12)
    assert swapped[:4] == [0x0002, 0x0001, 0x8000, 0x4000]


def test_sample_words_rising_edge_only():
    words = [0x00FF, 0xF0F0, 0x5555]
    t, ck8, even, odd = demux_waves(words)
    # the falling edge plus 300 ps lands in the complement
    inverted = sample_words(t, VDD - ck8, even, odd, VDD, 300e-12)
    assert inverted != words


def test_sample_words_glitch_and_start():
    words = [0x1357, 0x2468, 0x9ABC, 0xDEF0]
    t, ck8, even, odd = demux_waves(words, glitch=True)
    assert np.min(ck8[(t > 160e-12) & (t < 170e-12)]) < VDD / 2
    assert sample_words(t, ck8, even, odd, VDD, 300e-12) == words
    assert sample_words(t, ck8, even, odd, VDD, 300e-12, start=PERIOD8) == words[1:]


def test_sample_words_errors():
    words = [0x1234, 0x5678]
    t, ck8, even, odd = demux_waves(words)
    with pytest.raises(PrbsError):
        sample_words(t, np.zeros_like(t), even, odd, VDD, 300e-12)
    with pytest.raises(PrbsError):
        sample_words(t, np.full_like(t, VDD), even, odd, VDD, 300e-12)
    with pytest.raises(PrbsError):
        sample_words(t, ck8[:-1], even, odd, VDD, 300e-12)
    with pytest.raises(PrbsError):
        sample_words(t, ck8, even[:7], odd, VDD, 300e-12)
    bad = [wave.copy() for wave in even]
    bad[3][10] = np.nan
    with pytest.raises(PrbsError):
        sample_words(t, ck8, bad, odd, VDD, 300e-12)
