"""PRBS words and checker"""

from collections import namedtuple

import numpy as np

from fundq.raw import crossings

PERIOD = 127
WORD_BITS = 16
SEED = 0x7F

# x^a + x^b + 1 as the taps (a, b) of b[n] = b[n-b] xor b[n-a]
POLYNOMIALS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 15: (15, 14)}

CheckResult = namedtuple("CheckResult", "errors bits")


class PrbsError(ValueError):
    pass


def prbs7_bits(count, seed=SEED, offset=0):
    """`count` bits of x^7 + x^6 + 1, b[n] = b[n-6] xor b[n-7], in time order.

    The seed is the first seven bits sent, bit k of the seed being b[k]. With
    `offset`, the sequence starts `offset` bits later, so offset=42 gives
    b[42], b[43], ... (the aggressor convention).
    """
    if not 0 < seed < 128:
        raise PrbsError(f"PRBS7 seed {seed!r} must be a nonzero 7-bit value")
    if count < 0 or offset < 0:
        raise PrbsError("bit count and offset must not be negative")
    bits = [(seed >> k) & 1 for k in range(7)]
    while len(bits) < offset + count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[offset:offset + count]


def lfsr_bits(count, taps, seed=None, offset=0):
    """`count` bits of b[n] = b[n-taps[1]] xor b[n-taps[0]], in time order.

    The register is taps[0] bits long and the seed is its first bits sent,
    bit k of the seed being b[k]; the default seed is all ones. With `offset`,
    the sequence starts `offset` bits later.
    """
    order, inner = taps
    if not 0 < inner < order:
        raise PrbsError(f"taps {taps!r} need 0 < {inner} < {order}")
    seed = (1 << order) - 1 if seed is None else seed
    if not 0 < seed < 1 << order:
        raise PrbsError(f"seed {seed!r} must be a nonzero {order}-bit value")
    if count < 0 or offset < 0:
        raise PrbsError("bit count and offset must not be negative")
    bits = [(seed >> k) & 1 for k in range(order)]
    while len(bits) < offset + count:
        bits.append(bits[-inner] ^ bits[-order])
    return bits[offset:offset + count]


def prbs_bits(order, count, seed=None, offset=0):
    """`count` bits of the PRBS of that order, with the taps of POLYNOMIALS."""
    if order not in POLYNOMIALS:
        raise PrbsError(f"no PRBS{order} polynomial, only {sorted(POLYNOMIALS)}")
    return lfsr_bits(count, POLYNOMIALS[order], seed, offset)


def words_to_bits(words):
    """Bits in time order, word bit 0 first."""
    bits = []
    for word in words:
        if not isinstance(word, (int, np.integer)) or not 0 <= word < 1 << WORD_BITS:
            raise PrbsError(f"word {word!r} is not a 16-bit value")
        bits += [(int(word) >> k) & 1 for k in range(WORD_BITS)]
    return bits


def bits_to_words(bits):
    """16-bit words from bits in time order, the first bit into word bit 0."""
    bits = list(bits)
    if len(bits) % WORD_BITS:
        raise PrbsError(f"{len(bits)} bits do not fill whole 16-bit words")
    if any(bit not in (0, 1) for bit in bits):
        raise PrbsError("bits must be 0 or 1")
    return [sum(bits[start + k] << k for k in range(WORD_BITS))
            for start in range(0, len(bits), WORD_BITS)]


def prbs7_words(count, seed=SEED, offset=0):
    return bits_to_words(prbs7_bits(count * WORD_BITS, seed, offset))


def check_words(words):
    """Errors and bits compared, locked once on the first word received.

    The first seven bits received seed the checker's own LFSR, and every later
    bit is predicted from that state alone and compared. The checker never
    reseeds, so a flipped bit after the seed counts exactly once. A flipped bit
    among the seven seed bits locks onto a wrong sequence and shows as errors in
    about half of every later bit, never as a clean run. Seven zeros are no
    PRBS7 state (a stuck-low output), so then every compared bit is an error.
    """
    received = words_to_bits(words)
    if not received:
        raise PrbsError("no words to check")
    seed = sum(bit << k for k, bit in enumerate(received[:7]))
    compared = len(received) - 7
    if seed == 0:
        return CheckResult(compared, compared)
    expected = prbs7_bits(len(received), seed)
    errors = sum(a != b for a, b in zip(received[7:], expected[7:]))
    return CheckResult(errors, compared)


def sample_words(t, ck8, even, odd, vdd, delay, start=None):
    """16-bit words read from the two demux8 outputs at each rising ck8 edge.

    Every q is sampled `delay` seconds after ck8 rises through vdd/2 and is
    thresholded at vdd/2. `even` and `odd` hold q0 to q7 of the demux8 on the
    rising and on the falling strobe edge. Word bit 2k is even q[k] and bit
    2k + 1 is odd q[k], so the stream e0 o0 e1 o1 ... e7 o7 fills bits 0 to 15.
    Edges before `start` and samples past the end of the waveform are left out.
    """
    t = np.asarray(t, dtype=float)
    if len(even) != 8 or len(odd) != 8:
        raise PrbsError(f"need eight q waveforms from each demux8, got {len(even)} and {len(odd)}")
    waves = [np.asarray(w, dtype=float) for pair in zip(even, odd) for w in pair]
    for wave in [np.asarray(ck8)] + waves:
        if wave.shape != t.shape:
            raise PrbsError(f"waveform of {wave.shape} points against {t.shape} time points")
        if not np.all(np.isfinite(wave)):
            raise PrbsError("waveform holds NaN or infinite values")
    if delay < 0:
        raise PrbsError("sampling delay must not be negative")

    # rising ck8 edges, ringing within 10 % of vdd ignored
    edges = crossings(t, ck8, vdd / 2, rising=True, hysteresis=0.1 * vdd)
    if not len(edges):
        raise PrbsError("ck8 has no rising edge through vdd/2")
    if start is not None:
        edges = edges[edges >= start]
    instants = edges + delay
    instants = instants[instants <= t[-1]]
    if not len(instants):
        raise PrbsError("no ck8 edge leaves room for its sampling delay")

    # threshold and pack
    levels = np.array([np.interp(instants, t, wave) > vdd / 2 for wave in waves], dtype=int)
    weights = 1 << np.arange(WORD_BITS)
    return [int(w) for w in weights @ levels]
