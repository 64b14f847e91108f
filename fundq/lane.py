"""Lane deck: stimulus, codes and strobe wire for benches/lane.sp"""

from dataclasses import dataclass
from pathlib import Path

from fundq import bitorder

UI = 1e-9 / 12.0
EDGE = 20e-12
LAUNCH = 30e-12
STEP = 2e-12
WIRE_SEGMENTS = 16
WIRE_OHM = 100.0
WIRE_FARAD = 20e-15
OTHER_LOAD = 0.5e-15


@dataclass
class Codes:
    pd: int = 32
    pu: int = 32
    vref: int = 32
    trim: int = 0
    delay: int = 0
    tap: int = 0


@dataclass
class Timing:
    t_clock: float = 200e-12
    t_en_strobe: float = 50e-12
    t_en_div: float = 2e-9
    t_stop: float = 30e-9
    agg_phase: float = 0.0


def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pwl(name, node, levels, t_first, period, high, edge=EDGE, invert=True):
    """A PWL source holding levels[k] from t_first + k*period, with linear edges.

    Sources are inverted by default because a kit inverter drives each of them.
    """
    if invert:
        levels = [1 - level for level in levels]
    points = [(0.0, levels[0] * high)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = t_first + k * period
            points.append((t - edge / 2, levels[k - 1] * high))
            points.append((t + edge / 2, levels[k] * high))
    body = " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)
    return f"{name} {node} 0 PWL({body})"


def clock(name, node, t_rise, period, high, invert=True):
    width = period / 2 - EDGE
    low, top = (high, 0) if invert else (0, high)
    return f"{name} {node} 0 PULSE({low} {top} {t_rise * 1e12:.3f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p {width * 1e12:.3f}p {period * 1e12:.3f}p)"


def stimulus(victim, aggressor0, aggressor2, vdd, timing):
    """PWL sources for the bytes, the clocks, the aggressors and the enables."""
    lines = ["* lane stimulus, written by fundq/lane.py for each run"]
    t0 = timing.t_clock
    lines += [clock("Vck", "ck_src", t0, 8 * UI, vdd),
              clock("Vckb", "ckb_src", t0, 8 * UI, vdd, invert=False)]
    for k, name in enumerate(["ph0", "ph90", "ph180", "ph270"]):
        lines.append(clock(f"V{name}", f"{name}_src", t0 + k * UI, 4 * UI, vdd))

    # launch each byte like a flip-flop of the 16:8 stage, just after its ck edge
    data = bitorder.bytes_for_stream(victim)
    t_byte = t0 + LAUNCH + EDGE / 2
    for bit in range(8):
        levels = [(byte >> bit) & 1 for byte in data]
        lines.append(pwl(f"Vd{bit}", f"d{bit}_src", levels, t_byte, 8 * UI, vdd))

    # aggressors edge-aligned with the victim at the transmit pad
    t_agg = t0 + bitorder.LATENCY_UI * UI + timing.agg_phase
    lines.append(pwl("Vagg0", "agg0_src", aggressor0, t_agg, UI, vdd, invert=False))
    lines.append(pwl("Vagg2", "agg2_src", aggressor2, t_agg, UI, vdd, invert=False))

    lines.append(pwl("Ven", "en_src", [0, 1], 0.0, timing.t_en_strobe, vdd))
    lines.append(pwl("Ven8", "en8_src", [0, 1], 0.0, timing.t_en_div, vdd))
    # start from rest, since the whole lane has no operating point worth waiting for
    lines.append(f".tran {STEP * 1e12:g}p {timing.t_stop * 1e9:.4f}n 0 {STEP * 1e12:g}p uic")
    return "\n".join(lines) + "\n"


def codes_deck(codes, vdd):
    """Static register bits as sources; pull-up codes are active low at the legs."""
    lines = ["* lane codes, written by fundq/lane.py for each run"]

    def tie(node, level):
        lines.append(f"Vc_{node} {node} 0 {vdd if level else 0}")

    for k, b in enumerate(bits_of(codes.pd, 6)):
        tie(f"cpd{k}", b)
    for k, b in enumerate(bits_of(codes.pu, 6)):
        tie(f"cpu{k}", 1 - b)
        tie(f"ru{k}", 1 - b)
    for k, b in enumerate(bits_of(codes.vref, 6)):
        tie(f"cv{k}", b)

    # the reference starts where the ladder puts it, as if the DAC had been on for long
    lines.append(f".ic v(vref)={vdd * (0.5 + 0.4 * codes.vref / 63):.4f}")
    for k, b in enumerate(bits_of(codes.trim, 6)):
        tie(f"tr{k}", b)
    for k, b in enumerate(bits_of(codes.delay, 7)):
        tie(f"cd{k}", b)
    for leg in range(7):
        tie(f"post{leg}", leg < codes.tap)

    strobe = [1 - (k % 2) for k in range(8 * 4)]
    byte = bitorder.bytes_for_stream(strobe)[1]
    for k in range(8):
        tie(f"s{k}", (byte >> k) & 1)
    return "\n".join(lines) + "\n"


def wire_deck():
    """RC strobe wire across the slice, loaded by the other fifteen bits' delay-line inputs.

    Each of the other bits is its delay line's one-fin input inverter with the
    first stage's gate as its load, so the wire sees the same load as with
    whole delay lines at a fraction of the simulation time.
    """
    r = WIRE_OHM / WIRE_SEGMENTS
    c = WIRE_FARAD / WIRE_SEGMENTS
    lines = ["* strobe wire, written by fundq/lane.py"]
    previous = "strobe"
    for k in range(1, WIRE_SEGMENTS + 1):
        lines.append(f"Rw{k} {previous} w{k} '{r:g}*rscale'")
        lines.append(f"Cw{k} w{k} 0 '{c:g}*cscale'")
        previous = f"w{k}"
    for k in range(1, WIRE_SEGMENTS):
        lines.append(f"Nother{k}n other{k} w{k} 0 0 nmos_rvt l=20n nfin=1")
        lines.append(f"Nother{k}p other{k} w{k} vdd_o vdd_o pmos_rvt l=20n nfin=1")
        lines.append(f"Cother{k} other{k} 0 '{OTHER_LOAD:g}*cscale'")
    return "\n".join(lines) + "\n"


def write(folder, victim, aggressor0, aggressor2, codes, timing, vdd):
    folder = Path(folder)
    (folder / "lane_stimulus.spice").write_text(stimulus(victim, aggressor0, aggressor2, vdd, timing))
    (folder / "lane_codes.spice").write_text(codes_deck(codes, vdd))
    (folder / "lane_wire.spice").write_text(wire_deck())
