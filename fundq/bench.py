"""Blocks and transistor lane benches"""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fundq import cases, characterise, energy, eye, lane, mismatch, prbs, raw, spice
from fundq.bitorder import LATENCY_UI
from fundq.spice import ROOT, SimulationError, log

CASES = ROOT / "tests" / "cases"
DRIVER = ROOT / "circuits" / "driver.sp"
# The adjuster is no signoff cell yet; the lane includes it and draws it from its own file.
DCA = ROOT / "circuits" / "dca.sp"
PARAMS = ROOT / "model" / "params"
LEAD_IN_WORDS = 2
LEAD_IN_NS = 3.4
CHANNEL_MEMORY_UI = 24
RESTART_NS = 0.7
SEGMENTS = 2
SEGMENT_WORDS = 8
TX_PASS_NS = 3.4
TX_WINDOW_UI = (7, 0.1e-9)
WORD_SAMPLE = 50e-12
EYE_LEVEL_V = 0.100
STREAMS = ("prbs7_victim.txt",) + tuple(name for name, _, _ in cases.AGGRESSORS)
LOCK_SPAN_BITS = 32
SKEW_LIMIT = 0.1 * lane.UI
CODE_KEYS = ("pu", "pd", "vref", "trim_even", "trim_odd", "delay", "slip", "tap", "dca")

# Codes of the first lane (leg search, reference code 32, timing pass, no trims).
# They only exercise the deck outside signoff and are no trained result.
STAND_IN = {
    "tt": lane.Codes(pd=24, pu=18, vref=32, delay=6, tap=1),
    "ss": lane.Codes(pd=50, pu=45, vref=32, delay=3, tap=1),
    "ff": lane.Codes(pd=8, pu=6, vref=32, delay=46, tap=1),
}


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def mismatch_seed():
    return int(os.environ.get("SIGNOFF_SEED") or 1)


# codes


def trained_codes(corner, folder):
    """Figures and codes of training on the model at this corner (fundq.blocks)."""
    try:
        from fundq import blocks
    except ImportError as error:
        raise SimulationError(f"no trained codes, because fundq.blocks cannot be imported ({error})")
    figures, found = blocks.blocks(corner, Path(folder))
    missing = [key for key in CODE_KEYS if key not in found]
    if missing:
        raise SimulationError(f"training returned no {', '.join(missing)}")
    codes = lane.Codes(**{key: int(found[key]) for key in CODE_KEYS})
    if not 0 <= codes.slip < prbs.WORD_BITS:
        raise SimulationError(f"trained slip {codes.slip} is outside 0 to 15")
    # training writes the parameter file that it used into its folder
    params = Path(found["params"]) if found.get("params") else Path(folder) / "params.txt"
    if not params.is_file():
        raise SimulationError(f"training left no parameter file at {params}")
    return figures, codes, params


def stand_in_codes(corner):
    if corner.under_signoff:
        raise SimulationError("stand-in codes are for runs outside signoff")
    if corner.name not in STAND_IN:
        raise SimulationError(f"no stand-in codes for corner {corner.name}")
    return lane.Codes(**vars(STAND_IN[corner.name]))


# lane runs


def victim_and_aggressors(count, offset=0):
    """The victim's, the near and the far aggressor's bits, every stream from bit `offset` of its own sequence.

    Each case file holds whole periods of its sequence, so a stream wraps onto itself.
    """
    streams = [cases.read_case(CASES / name) for name in STREAMS]
    return tuple([stream[(offset + k) % len(stream)] for k in range(count)] for stream in streams)


@dataclass
class Segment:
    """One part of the counted run: every stream starts `offset` bits on, a whole number of words."""
    index: int
    offset: int


def segment_plan(count=SEGMENTS, words=SEGMENT_WORDS):
    """Segments whose counted words follow one another in every stream."""
    if count < 1 or words < 1:
        raise SimulationError(f"{count} segments of {words} words")
    return [Segment(k, k * words * prbs.WORD_BITS) for k in range(count)]


def segment_stop(timing, words=SEGMENT_WORDS):
    """End of a segment: div8's restart, the lead-in words and the counted words, each read WORD_SAMPLE after ck8.

    The first ck8 edge after div_en comes within RESTART_NS of it (0.38 ns at tt
    and 0.49 ns at ss). It is taken two strobe cycles after div_en by div8's own
    synchroniser, so the delay code hardly moves it.
    """
    return timing.t_en8 + RESTART_NS * 1e-9 + (LEAD_IN_WORDS + words - 1) * prbs.WORD_BITS * lane.UI \
        + WORD_SAMPLE + 50e-12


def eye_window(timing, words=SEGMENT_WORDS):
    """Whole UIs of one segment folded into the eye: the counted words' length after the channel's lead-in."""
    first = int(np.ceil((LEAD_IN_NS * 1e-9 - origin(timing)) / lane.UI))
    start = origin(timing) + first * lane.UI
    return start, start + words * prbs.WORD_BITS * lane.UI


def lane_threads():
    """ngspice runs a lane corner may hold at once: its share of the cores among three corners."""
    return max(1, min(SEGMENTS, (os.cpu_count() or 1) // 3))


def simulate_lane(corner, folder, codes, timing, bits, behavioural=(), transmit=False, solver=None, offset=0,
                  usage=None, rewrite=None):
    """Write and run one copy of benches/lane.sp, or its transmit pass; return the waveforms and victim bits.

    Every stream starts `offset` bits into its own sequence. With a dict as
    `usage`, the run's CPU seconds go into usage["cpu_s"]. `rewrite`, a study's
    function of the stimulus text, rewrites this run's stimulus file before it runs.
    """
    folder = Path(folder)
    spice.prepare(folder, corner, behavioural)
    victim, aggressor0, aggressor2 = victim_and_aggressors(bits, offset)
    text = (ROOT / "benches" / "lane.sp").read_text()
    if transmit:
        text = lane.transmit_deck(text)
    deck, names = lane.write(folder, text, victim, aggressor0,
                             aggressor2, codes, timing, corner.vdd, DRIVER.read_text() + "\n" + DCA.read_text(),
                             mismatch_seed(), solver)
    log(f"lane: {folder.name}: {bits} bits from bit {offset}, {timing.t_stop * 1e9:.2f} ns at {corner.name}, "
        f"codes {vars(codes)}, mismatch seed {mismatch_seed()} on {len(names)} instances")
    if rewrite is not None:
        stimulus = folder / "lane_stimulus.spice"
        stimulus.write_text(rewrite(stimulus.read_text()))
    (folder / "stream_offset.txt").write_text(f"{offset}\n")
    usage = {} if usage is None else usage
    spice.run(deck, folder, timeout=7200, expect=["lane_done"], usage=usage)
    log(f"lane: {folder.name} took {usage['cpu_s']:.0f} CPU s")
    return raw.read_raw(folder / "lane.raw"), victim


def origin(timing):
    """Launch time of bit 0 at the serializer, from the bit order."""
    return timing.t_clock + LATENCY_UI * lane.UI


def lane_bits(timing):
    """Whole bytes of stimulus that cover the run."""
    return int(np.ceil((timing.t_stop - timing.t_clock) / lane.UI / 8.0)) * 8 + 16


def circular_phase(times, reference, ui):
    """Mean phase of event times against a grid of period ui, in [-ui/2, ui/2).

    The mean is taken on the circle, so events on both sides of a grid line
    average to the line and not to half a period away.
    """
    times = np.asarray(times, dtype=float)
    if not len(times):
        raise SimulationError("no events to take a phase from")
    angle = 2 * np.pi * (times - reference) / ui
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float(mean / (2 * np.pi) * ui)


def pad_edges(t, v, vdd):
    """Crossings of a POD pad through the middle of its swing."""
    level = (vdd + vdd * 0.4) / 2
    return np.sort(np.concatenate([raw.crossings(t, v, level, rising=True, hysteresis=0.05),
                                   raw.crossings(t, v, level, rising=False, hysteresis=0.05)]))


def transmit_delay(t, v_pad, victim, timing, vdd):
    """Delay from a bit's launch at the serializer to its edge at the transmit pad.

    The fraction of a UI comes from the pad crossings and the whole UIs from the
    eye of the pad voltage against the bits sent.
    """
    edges = pad_edges(t, v_pad, vdd)
    if len(edges) < 4:
        raise SimulationError(f"the transmit pad crosses {len(edges)} times")
    phase = circular_phase(edges, origin(timing), lane.UI)
    start = origin(timing) + TX_WINDOW_UI[0] * lane.UI
    window = (start, t[-1] - TX_WINDOW_UI[1])
    measured = eye.measure_eye(t, np.asarray(v_pad) - 0.7 * vdd, victim, window, range(0, 4),
                               ui=lane.UI, origin=origin(timing))
    if measured.height_mv <= 0:
        raise SimulationError("the transmit pad shows no open eye")
    whole = round((measured.delay_ps * 1e-12 - lane.UI / 2 - phase) / lane.UI)
    return whole * lane.UI + phase


def aggressor_lag(t, waves, timing, vdd):
    """Delay from the aggressor sources' edges to their pad crossings."""
    edges = np.concatenate([pad_edges(t, v, vdd) for v in waves])
    edges = edges[edges > origin(timing)]
    if len(edges) < 4:
        raise SimulationError(f"the aggressor pads cross {len(edges)} times")
    return circular_phase(edges, origin(timing) + timing.tx_delay - timing.agg_lag, lane.UI)


def aggressor_alignment(t, v_victim, v_aggressor, sent, timing, vdd, window):
    """UIs in which an aggressor's pad differs from its own bits, UIs read, and its edges' skew.

    Bit n of every stream reaches its transmit pad in the victim's UI n,
    which starts at origin + tx_delay + n UI. The aggressor's pad is read in
    the middle of each such UI inside the window and compared with its own
    bit n. The skew is the phase of its pad edges less that of the victim's.
    """
    delay = timing.tx_delay
    first = int(np.ceil((window[0] - origin(timing) - delay) / lane.UI))
    last = int(np.floor((window[1] - origin(timing) - delay) / lane.UI)) - 1
    if last - first < 48:
        raise SimulationError("too few bits in the window to check an aggressor")
    if last >= len(sent) or first < 0:
        raise SimulationError(f"the window needs the aggressor's bits {first} to {last}, and {len(sent)} were sent")
    index = np.arange(first, last + 1)
    read = np.interp(origin(timing) + delay + (index + 0.5) * lane.UI, t, v_aggressor) > 0.7 * vdd
    expected = np.asarray(sent)[index] == 1
    if read.all() or not read.any():
        raise SimulationError("the aggressor pad does not switch in the window")
    mismatches = int(np.sum(read != expected))
    phases = []
    for v in (v_aggressor, v_victim):
        edges = pad_edges(t, v, vdd)
        edges = edges[(edges > window[0]) & (edges < window[1])]
        phases.append(circular_phase(edges, origin(timing) + delay, lane.UI))
    skew = (phases[0] - phases[1] + lane.UI / 2) % lane.UI - lane.UI / 2
    return mismatches, len(index), skew


def span(last_bit):
    """First bits that received word 0 can start at: LOCK_SPAN_BITS places ending at last_bit - 15."""
    end = last_bit - prbs.WORD_BITS + 1
    return [n for n in range(end - LOCK_SPAN_BITS + 1, end + 1) if n >= 0]


def check_at_slip(words, sent, slip, last_bit):
    """Errors and bits compared at a fixed slip, the checker locked once on whole words.

    The slip is the logic's: the latency in bits modulo one word. Received word
    j holds sent bits n0 + 16 j to n0 + 16 j + 15, with n0 + slip a multiple of
    16 and n0 among the places of span(last_bit), where last_bit is the last bit
    sent in time to reach the first word. Of those places, the one that fits the
    first word best is taken, and every bit of every word is then compared
    there. A wrong slip or swapped bits therefore show as errors, never as a new
    lock.
    """
    received = prbs.words_to_bits(words)
    if not received:
        raise prbs.PrbsError("no words to check")
    if not isinstance(slip, (int, np.integer)) or not 0 <= slip < prbs.WORD_BITS:
        raise prbs.PrbsError(f"slip {slip!r} is outside 0 to 15")
    sent = np.asarray(sent)
    received = np.asarray(received)
    places = [n for n in span(last_bit) if (n + slip) % prbs.WORD_BITS == 0]
    if not places:
        raise prbs.PrbsError(f"no place for slip {slip} before bit {last_bit}")
    if places[-1] + len(received) > len(sent):
        raise prbs.PrbsError(f"{len(sent)} bits sent, {places[-1] + len(received)} needed")
    first = received[:prbs.WORD_BITS]
    start = min(places, key=lambda n: int(np.sum(first != sent[n:n + prbs.WORD_BITS])))
    errors = int(np.sum(received != sent[start:start + len(received)]))
    return prbs.CheckResult(errors, len(received)), start


def found_slip(words, sent, last_bit):
    """The slip at which the received words fit the bits sent best, and its errors."""
    received = np.asarray(prbs.words_to_bits(words))
    sent = np.asarray(sent)
    places = span(last_bit)
    if places and places[-1] + len(received) > len(sent):
        raise prbs.PrbsError(f"{len(sent)} bits sent, {places[-1] + len(received)} needed")
    best = None
    for n in places:
        errors = int(np.sum(received != sent[n:n + len(received)]))
        if best is None or errors < best[1]:
            best = (-n % prbs.WORD_BITS, errors)
    if best is None:
        raise prbs.PrbsError(f"no place for the first word before bit {last_bit}")
    return best


def received_words(wave, vdd, start):
    """Words after the lead-in, with the ck8 edge of the first one."""
    t = wave["time"]
    even = [wave[f"v(e{k})"] for k in range(8)]
    odd = [wave[f"v(o{k})"] for k in range(8)]
    words = prbs.sample_words(t, wave["v(ck8)"], even, odd, vdd, delay=WORD_SAMPLE, start=start)
    edges = raw.crossings(t, wave["v(ck8)"], vdd / 2, rising=True, hysteresis=0.1 * vdd)
    edges = edges[edges >= start]
    if len(words) <= LEAD_IN_WORDS:
        raise SimulationError(f"only {len(words)} words after {start * 1e9:.2f} ns")
    return words[LEAD_IN_WORDS:], edges[LEAD_IN_WORDS]


def supply_list(wave, vdd):
    """Every supply of the slice in the lane, the strobe side shared by 16 bits."""
    shared = {"vs_vdd", "vs_vddq", "vs_buf"}
    return [energy.Supply(name, vdd, wave[f"i({name})"], share=16 if name in shared else 1)
            for name in ("vtx_vdd", "vtx_vddq", "vtx_buf", "vrx_vdd", "vrx_vddq",
                         "vs_vdd", "vs_vddq", "vs_buf")]


@dataclass
class SegmentResult:
    """What one segment of the counted run gives, before the segments are joined."""
    segment: Segment
    errors: int
    bits: int
    start: int
    slip_found: int
    trace: eye.Trace
    energy_pj: float
    energy_bits: int
    skews: dict
    supplies_pj: dict
    edges: dict = None


def clock_edges(t, clock, vdd):
    """Rising edges of a slicer's clock pin through vdd/2, the instants at which it starts to decide."""
    return raw.crossings(t, clock, vdd / 2, rising=True, hysteresis=0.1 * vdd)


def segment_figures(wave, victim, codes, timing, vdd, segment):
    """Words at the trained slip, eye trace, slicer clock edges, aggressor alignment and energy of one segment."""
    t = wave["time"]
    name = f"segment {segment.index}"

    # the segment's own words at the trained slip, from div8's restart on
    words, first_edge = received_words(wave, vdd, timing.t_en8)
    if len(words) < SEGMENT_WORDS:
        raise SimulationError(f"{name}: {len(words)} words after its lead-in, {SEGMENT_WORDS} needed")
    words = words[:SEGMENT_WORDS]
    last_bit = int(np.floor((first_edge - origin(timing)) / lane.UI))
    slip, slip_errors = found_slip(words, victim, last_bit)
    trained = codes.slip if codes.slip is not None else slip
    result, start = check_at_slip(words, victim, trained, last_bit)
    log(f"lane: {name}: {len(words)} words from sent bit {segment.offset + start}, {result.errors} errors "
        f"at slip {trained}; found slip {slip} with {slip_errors} errors")
    if start < CHANNEL_MEMORY_UI:
        raise SimulationError(f"{name}: the first counted bit is bit {start} of the segment, so its ISI "
                              f"holds less than {CHANNEL_MEMORY_UI} UI of the sequence")

    # each aggressor against its own bits and the victim's edges at the transmit pads
    window = eye_window(timing)
    _, near, far = victim_and_aggressors(len(victim), segment.offset)
    skews = {}
    for side, node, sent in (("near", "v(pad_agg0)", near), ("far", "v(pad_agg2)", far)):
        mismatches, read, skew = aggressor_alignment(t, wave["v(pad_tx)"], wave[node], sent, timing, vdd, window)
        log(f"lane: {name}: {side} aggressor {mismatches} of {read} bits off its own sequence, "
            f"edges {skew * 1e12:+.1f} ps from the victim's")
        if mismatches:
            raise SimulationError(f"{name}: the {side} aggressor's pad differs from its own bits in {mismatches} "
                                  f"of {read} UIs, so it is not aligned bit for bit with the victim")
        if abs(skew) > SKEW_LIMIT:
            raise SimulationError(f"{name}: aggressor {node} is {skew * 1e12:.1f} ps off the victim's edges")
        skews[side] = skew

    # energy over the eye's whole UIs
    bits = round((window[1] - window[0]) / lane.UI)
    supplies = supply_list(wave, vdd)
    energy_pj = bits * energy.total_pj_per_bit(t, supplies, window[0], window[1], bits)
    shares = {supply.name: energy.delivered_energy_pj(t, supply.v, supply.i, window[0], window[1], supply.name)
              / supply.share for supply in supplies}
    trace = eye.Trace(t, wave["v(pad_rx)"] - wave["v(vref)"], np.asarray(victim), window)
    edges = {"even": clock_edges(t, wave["v(clk_e)"], vdd), "odd": clock_edges(t, wave["v(clk_o)"], vdd)}
    return SegmentResult(segment, result.errors, result.bits, start, slip, trace, energy_pj, bits, skews, shares,
                         edges)


def join_segments(results):
    """Figures of the whole counted run from its segments.

    Every segment has the same timing and its streams advanced by whole words,
    so each must find its first word at the same place in its own streams;
    one that does not started out of step, and the run fails. Each segment
    has checked its aggressors against their own bits already.
    """
    if not results:
        raise SimulationError("no segment to join")
    starts = {r.segment.index: r.start for r in results}
    if len(set(starts.values())) != 1:
        raise SimulationError(f"segments start out of step: first word at sent bits {starts}")
    offsets = [r.segment.offset for r in results]
    if any(b.segment.offset - a.segment.offset != a.bits for a, b in zip(results, results[1:])):
        raise SimulationError(f"segments do not follow one another: stream offsets {offsets}")
    figures = {"errors": sum(r.errors for r in results),
               "bits": sum(r.bits for r in results),
               "words": sum(r.bits for r in results) // prbs.WORD_BITS,
               "segments": len(results),
               "slip_found_bits": results[0].slip_found,
               "aggressor_near_skew_ps": max((r.skews["near"] for r in results), key=abs) * 1e12,
               "aggressor_far_skew_ps": max((r.skews["far"] for r in results), key=abs) * 1e12,
               "energy_pj_per_bit": sum(r.energy_pj for r in results) / sum(r.energy_bits for r in results)}
    energy_bits = sum(r.energy_bits for r in results)
    for name in results[0].supplies_pj:
        log(f"lane: {name} {sum(r.supplies_pj[name] for r in results) / energy_bits * 1e3:.2f} fJ/bit")
    slips = {r.slip_found for r in results}
    if len(slips) != 1:
        log(f"lane: the segments fit best at different slips: {sorted(slips)}")
    return figures


def lane_eye(results, timing):
    return eye.measure_eyes([r.trace for r in results], range(0, 8), ui=lane.UI, origin=origin(timing))


def sample_delays(params):
    """Clock-to-sample delay of the even and the odd slicer in seconds, from the run's parameter file."""
    if params is None:
        raise SimulationError("no parameter file, so no clock-to-sample delay for the receiver mask")
    delays = characterise.read(params)["slicer_sample_ps"]
    return delays[0] * 1e-12, delays[1] * 1e-12


def slicer_masks(runs, timing, slip, delays, level=EYE_LEVEL_V):
    """Each slicer's mask at its own sampling instants: its clock pin's rising edges plus its clock-to-sample delay.

    `runs` holds each segment's eye trace and its slicers' clock edges. The
    even slicer decides the sent bits n with n + slip even and the odd slicer
    the others, as the checker reads the words. Without a slip, each slicer
    takes the bits that give it the taller eye.
    """
    if slip is not None and (not isinstance(slip, (int, np.integer)) or not 0 <= slip < prbs.WORD_BITS):
        raise SimulationError(f"slip {slip!r} is outside 0 to 15")
    masks = {}
    for side, delay, parity in (("even", delays[0], 0), ("odd", delays[1], 1)):
        traces = []
        for index, (trace, edges) in enumerate(runs):
            if not edges or side not in edges:
                raise SimulationError(f"segment {index} holds no clock edges of the {side} slicer")
            traces.append(eye.SlicerTrace(trace.t, trace.v, trace.bits, trace.window, edges[side]))
        parity = None if slip is None else (slip + parity) % 2
        masks[side] = eye.slicer_mask(traces, delay, level, parity, range(0, 8), ui=lane.UI, origin=origin(timing))
    return masks


def mask_figures(masks):
    figures = {}
    for side in ("even", "odd"):
        figures[f"mask_width_{side}_ui"] = masks[side].width_ui
        figures[f"mask_height_{side}_mv"] = masks[side].height_mv
    figures["mask_width_ui"], figures["mask_height_mv"] = eye.worse_slicer(masks["even"], masks["odd"])
    return figures


def model_error_pct(model, lane_value, name):
    """Distance of a model figure from the lane's, in percent of the lane's."""
    if not (np.isfinite(model) and np.isfinite(lane_value)):
        raise SimulationError(f"{name}: model {model!r} or lane {lane_value!r} is not a number")
    if not lane_value > 0:
        raise SimulationError(f"{name}: the lane's eye is closed ({lane_value:.4g}), so no model error")
    return abs(model - lane_value) / lane_value * 100


def model_figures(params, folder, codes, timing, bits, plan, measured):
    """The model's eye for the lane's own bits, segment by segment, measured as the lane's."""
    from fundq import model
    launch = origin(timing) + timing.tx_delay
    log(f"lane: model replay of {len(plan)} segments of {bits} bits from {params}, "
        f"first bit at the transmit pad at {launch * 1e12:.1f} ps")
    traces = []
    for segment in plan:
        victim, aggressor0, aggressor2 = victim_and_aggressors(bits, segment.offset)
        t, v = model.replay(params, folder, victim, aggressor0, aggressor2, launch * 1e12,
                            codes.pd, codes.pu, codes.tap)
        traces.append(eye.Trace(t, v, np.asarray(victim), eye_window(timing)))
    replayed = eye.measure_eyes(traces, range(0, 8), ui=lane.UI, origin=origin(timing))
    log(f"lane: model eye {replayed.height_mv:.1f} mV, {replayed.width_ui:.3f} UI against "
        f"{measured.height_mv:.1f} mV, {measured.width_ui:.3f} UI")
    return {"model_eye_height_mv": replayed.height_mv,
            "model_eye_width_ui": replayed.width_ui,
            "model_height_error_pct": model_error_pct(replayed.height_mv, measured.height_mv, "height"),
            "model_width_error_pct": model_error_pct(replayed.width_ui, measured.width_ui, "width")}


def run_lane(corner, folder, codes, behavioural=(), params=None, figures=None, plan=None, solver=None):
    """Transmit pass for the aggressor placement, the counted segments at the given codes, and the model replay.

    Figures go into `figures` as they are found, so that a later failure leaves them for the log.
    """
    folder = Path(folder)
    vdd = corner.vdd
    figures = {} if figures is None else figures
    plan = plan or segment_plan()

    # transmit pass
    timing = lane.Timing(t_stop=TX_PASS_NS * 1e-9)
    wave, victim = simulate_lane(corner, folder / "transmit", codes, timing, lane_bits(timing), behavioural,
                                 transmit=True, solver=solver)
    t = wave["time"]
    tx_delay = transmit_delay(t, wave["v(pad_tx)"], victim, timing, vdd)
    agg_lag = aggressor_lag(t, [wave["v(pad_agg0)"], wave["v(pad_agg2)"]], timing, vdd)
    log(f"lane: serializer to transmit pad {tx_delay * 1e12:.1f} ps ({tx_delay / lane.UI:.2f} UI), "
        f"aggressor source to pad {agg_lag * 1e12:.1f} ps")
    figures["transmit_delay_ps"] = tx_delay * 1e12

    # counted segments, side by side
    timing = lane.Timing(tx_delay=tx_delay, agg_lag=agg_lag)
    timing.t_stop = segment_stop(timing)
    bits = lane_bits(timing)
    threads = lane_threads()
    log(f"lane: {len(plan)} segments of {timing.t_stop * 1e9:.2f} ns, {SEGMENT_WORDS} counted words each, "
        f"{threads} at a time")

    def one(segment):
        wave, victim = simulate_lane(corner, folder / f"segment{segment.index}", codes, timing, bits,
                                     behavioural, solver=solver, offset=segment.offset)
        return segment_figures(wave, victim, codes, timing, vdd, segment)

    with ThreadPoolExecutor(max_workers=threads) as pool:
        results = list(pool.map(one, plan))
    figures.update(join_segments(results))
    measured = lane_eye(results, timing)
    figures["eye_height_mv"] = measured.height_mv
    figures["eye_width_ui"] = measured.width_ui
    figures["eye_width_100mv_ui"] = eye.width_at(measured, EYE_LEVEL_V)
    log(f"lane: eye {measured.height_mv:.1f} mV at {measured.delay_ps:.1f} ps from the launch of its bit, "
        f"{figures['bits']} bits in {len(plan)} segments")

    # receiver mask at each slicer's own sampling instants
    delays = sample_delays(params)
    figures["slicer_sample_even_ps"], figures["slicer_sample_odd_ps"] = delays[0] * 1e12, delays[1] * 1e12
    slip = codes.slip if codes.slip is not None else results[0].slip_found
    masks = slicer_masks([(r.trace, r.edges) for r in results], timing, slip, delays)
    figures.update(mask_figures(masks))
    for side in ("even", "odd"):
        mask = masks[side]
        log(f"lane: {side} slicer at {delays[side == 'odd'] * 1e12:.2f} ps after its clock edges, "
            f"{mask.instants} instants: {mask.height_mv:.1f} mV high there, {EYE_LEVEL_V * 1e3:.0f} mV box "
            f"{mask.width_ui:.3f} UI wide centred at {mask.centre_mv:+.1f} mV")

    # model replay of the same bits
    if params is None:
        log("lane: no parameter file from training, so the model comparison is left out")
    else:
        figures.update(model_figures(params, folder / "model", codes, timing, bits, plan, measured))
    return figures


def code_figures(codes):
    figures = {"code_pd": codes.pd, "code_pu": codes.pu, "vref_code": codes.vref,
               "trim_even": codes.trim_even, "trim_odd": codes.trim_odd,
               "delay_code": codes.delay, "tap_legs": codes.tap}
    if codes.slip is not None:
        figures["slip_trained_bits"] = codes.slip
    return figures


def main():
    parser = argparse.ArgumentParser(description="blocks and transistor lane benches")
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--behavioural", default="", help="comma-separated cells, outside signoff only")
    parser.add_argument("--stand-in", action="store_true",
                        help="run the lane at the first lane's codes instead of trained ones, outside signoff only")
    args = parser.parse_args()

    corner = spice.Corner(args.corner)
    emit("wirescale", corner.params["wirescale"])
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir
                  or ROOT / "build" / "runs" / f"{args.bench}.{corner.name}")
    log(f"{args.bench}: corner {corner.name}, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
        f"params {corner.params}, in {folder}")
    if behavioural:
        log(f"{args.bench}: behavioural {', '.join(behavioural)}")

    # figures found before a failure are still printed, and the bench still fails
    figures = {}
    status = 0
    try:
        if args.bench == "lane" and args.stand_in:
            codes = stand_in_codes(corner)
            log("lane: STAND-IN codes of the first lane, not trained; no figure of this run is the trained lane's")
            params = PARAMS / f"{corner.name}.txt"
            params = params if params.is_file() else None
            figures["codes_trained"] = 0
        else:
            found, codes, params = trained_codes(corner, folder / "blocks")
            if args.bench == "blocks":
                figures.update(found)
            else:
                figures["codes_trained"] = 1
        if args.bench == "lane":
            figures.update(code_figures(codes))
            run_lane(corner, folder, codes, behavioural, params, figures)
    except (SimulationError, raw.RawError, eye.EyeError, energy.EnergyError, prbs.PrbsError,
            lane.DeckError, mismatch.MismatchError) as error:
        log(f"{args.bench}: failed: {error}")
        status = 1

    for name, value in figures.items():
        emit(name, value)
    emit("cpu_s", cpu_seconds())
    return status


if __name__ == "__main__":
    sys.exit(main())
