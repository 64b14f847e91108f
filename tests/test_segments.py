"""Counted run in segments against one run over the same bits"""

import numpy as np
import pytest

from fundq import bench, cases, eye, lane, prbs, raw, spice, stimulus
from fundq.spice import ROOT, SimulationError

UI = lane.UI
VDD = 0.7
T_FIRST = 100e-12
WORDS = 2
TAIL = 0.4e-9
DECK = ROOT / "tests" / "cases" / "segment_channel.sp"
VOLT_LIMIT = 0.5e-3


def channel_run(folder, stop, offset, skew=(0, 0, 0)):
    """The channel case with every stream from `offset`, each shifted by its own extra `skew` bits."""
    corner = spice.Corner("tt")
    spice.prepare(folder, corner)
    count = int(np.ceil(stop / UI)) + 8
    streams = [bench.victim_and_aggressors(count, offset + extra)[k] for k, extra in enumerate(skew)]
    lines = ["* segment case stimulus"]
    for name, node, bits in (("Btx", "tx_src", streams[0]), ("Bagg0", "agg0_src", streams[1]),
                             ("Bagg2", "agg2_src", streams[2])):
        lines.append(stimulus.source(name, node, stimulus.steps(bits, T_FIRST, UI, VDD, lane.EDGE)))
    lines.append(f".tran 1p {stop * 1e9:.4f}n 0 1p")
    (folder / "segment_stimulus.spice").write_text("\n".join(lines) + "\n")
    spice.run(DECK, folder, expect=["segment_done"])
    wave = raw.read_raw(folder / "segment.raw", ["time", "v(pad_rx)"])
    return wave["time"], wave["v(pad_rx)"], streams[0]


def counted(t, v, t_shift=0.0):
    """Receive-pad voltage at the middle of every counted UI of a segment, on the segment's own time."""
    start = bench.LEAD_IN_NS * 1e-9
    centres = start + (np.arange(WORDS * prbs.WORD_BITS) + 0.5) * UI
    return np.interp(centres + t_shift, t, v)


def segments_against_one_run(tmp_path, skew=(0, 0, 0)):
    """Largest voltage difference and count of differing decisions, segments against one run."""
    plan = bench.segment_plan(count=2, words=WORDS)
    segment_stop = bench.LEAD_IN_NS * 1e-9 + WORDS * prbs.WORD_BITS * UI + TAIL
    whole_stop = segment_stop + plan[-1].offset * UI
    print(f"one run of {whole_stop * 1e9:.2f} ns against {len(plan)} segments of {segment_stop * 1e9:.2f} ns")
    t, v, _ = channel_run(tmp_path / "one", whole_stop, 0)
    worst, flips = 0.0, 0
    for segment in plan:
        extra = skew if segment.index == 1 else (0, 0, 0)
        ts, vs, _ = channel_run(tmp_path / f"segment{segment.index}", segment_stop, segment.offset, extra)
        mine = counted(ts, vs)
        theirs = counted(t, v, segment.offset * UI)
        worst = max(worst, float(np.max(np.abs(mine - theirs))))
        flips += int(np.sum((mine > 0.7 * VDD) != (theirs > 0.7 * VDD)))
        print(f"segment {segment.index}: stream offset {segment.offset} bits, largest difference "
              f"{np.max(np.abs(mine - theirs)) * 1e3:.3f} mV")
    return worst, flips


def test_two_segments_give_one_run(tmp_path):
    worst, flips = segments_against_one_run(tmp_path)
    assert flips == 0
    assert worst < VOLT_LIMIT


@pytest.mark.parametrize("skew", [(0, 1, 0), (0, 0, 3), (16, 0, 0)])
def test_a_segment_out_of_step_is_seen(tmp_path, skew):
    print(f"segment 1 with its streams shifted by {skew} bits")
    worst, flips = segments_against_one_run(tmp_path, skew)
    assert worst > VOLT_LIMIT
    if skew[0]:
        assert flips > 0


# segment plan and the joining of segments

def test_plan_follows_word_by_word():
    plan = bench.segment_plan(count=3, words=5)
    assert [s.offset for s in plan] == [0, 80, 160]
    with pytest.raises(SimulationError):
        bench.segment_plan(count=0)


def test_streams_advance_together():
    files = [cases.read_case(bench.CASES / name) for name in bench.STREAMS]
    assert [len(stream) for stream in files] == [508, 511, 2047]
    for offset in (0, 16, 112, 500, 2040):
        print(f"every stream from bit {offset} of its own sequence")
        for stream, bits in zip(files, bench.victim_and_aggressors(200, offset)):
            assert bits == [stream[(offset + k) % len(stream)] for k in range(200)]


def result(index, offset, start=35, near=1e-12, far=-2e-12, errors=0):
    t = np.arange(0, 3e-9, 1e-12)
    trace = eye.Trace(t, np.zeros_like(t), np.zeros(10, dtype=int), (0.0, 1e-9))
    return bench.SegmentResult(bench.Segment(index, offset), errors, 128, start, 15, trace, 12.8, 128,
                               {"near": near, "far": far}, {"vtx_vdd": 1.0})


def test_join_adds_errors_bits_and_energy():
    joined = bench.join_segments([result(0, 0), result(1, 128, errors=3, near=-3e-12)])
    assert joined["errors"] == 3 and joined["bits"] == 256 and joined["words"] == 16
    assert joined["energy_pj_per_bit"] == pytest.approx(0.1)
    # the skew of each aggressor furthest from the victim's edges, with its sign
    assert joined["aggressor_near_skew_ps"] == pytest.approx(-3.0)
    assert joined["aggressor_far_skew_ps"] == pytest.approx(-2.0)


@pytest.mark.parametrize("second", [dict(start=36), dict(start=34)])
def test_join_refuses_a_segment_out_of_step(second):
    print(f"second segment with {second}")
    with pytest.raises(SimulationError):
        bench.join_segments([result(0, 0), result(1, 128, **second)])


def test_join_refuses_segments_that_leave_a_gap():
    with pytest.raises(SimulationError):
        bench.join_segments([result(0, 0), result(1, 144)])
    with pytest.raises(SimulationError):
        bench.join_segments([])


def eye_case(glitch_at=None):
    bits = np.array(prbs.prbs7_bits(400))
    t = np.arange(0, 400 * UI, 0.25e-12)
    n = np.clip((t / UI).astype(int), 0, 399)
    v = np.where(bits[n] == 1, 0.1, -0.1) + 0.02 * np.sin(2 * np.pi * t / UI)
    if glitch_at is not None:
        v = v - 0.03 * ((n == glitch_at) & (bits[n] == 1))
    return bits, t, v


def halves(bits, t, v):
    """The case as two runs: bits 0 on, and bits 180 on with its own time."""
    shift = 180
    late = t >= shift * UI
    return [eye.Trace(t, v, bits, (20 * UI, 200 * UI)),
            eye.Trace(t[late] - shift * UI, v[late], bits[shift:], (20 * UI, 200 * UI))]


def test_union_eye_is_the_eye_of_all_segments():
    bits, t, v = eye_case()
    whole = eye.measure_eye(t, v, bits, (20 * UI, 380 * UI), range(0, 2), ui=UI)
    union = eye.measure_eyes(halves(bits, t, v), range(0, 2), ui=UI)
    print(f"whole {whole.height_mv:.2f} mV, union {union.height_mv:.2f} mV")
    assert union.height_mv == pytest.approx(whole.height_mv, abs=0.01)
    assert union.width_ui == pytest.approx(whole.width_ui, abs=0.01)


@pytest.mark.parametrize("glitch_at", [100, 300])
def test_union_eye_takes_the_worse_segment(glitch_at):
    """A closed-in UI in either segment closes the union by the same amount."""
    bits, t, v = eye_case()
    clean = eye.measure_eyes(halves(bits, t, v), range(0, 2), ui=UI).height_mv
    index = glitch_at if bits[glitch_at] == 1 else glitch_at + int(np.argmax(bits[glitch_at:] == 1))
    bits, t, v = eye_case(index)
    hit = eye.measure_eyes(halves(bits, t, v), range(0, 2), ui=UI).height_mv
    print(f"one-bit glitch at bit {index}: {clean:.2f} mV to {hit:.2f} mV")
    assert hit == pytest.approx(clean - 30, abs=3)
