"""Receiver mask at each slicer's own sampling instants, on eyes of known shape"""

import re

import numpy as np
import pytest

from fundq import bench, eye, lane, prbs
from fundq.spice import SimulationError

UI = lane.UI
PS = 1e-12
VDD = 0.7
STEP = 0.25 * PS
LEVEL = 0.100
# even UIs swing +-120 mV, odd UIs +-90 mV, with linear edges of 30 ps between the levels of neighbours
SWING = (0.120, 0.090)
EDGE = 30 * PS
ARRIVAL = 3 * UI + 20 * PS
ORIGIN = 200 * PS
DELAYS = (10 * PS, 7 * PS)
DCD = 6 * PS


def expected_width(own, other, miss):
    """Box of LEVEL centred `miss` from its UI's centre, in UI.

    Next to a neighbour of the other sign the level runs linearly from +own
    to -other over EDGE, so the height at d before the boundary is
    2 own - 2 (own + other) (EDGE/2 - d) / EDGE; the box ends where that is LEVEL.
    """
    d = EDGE / 2 - (2 * own - LEVEL) * EDGE / (2 * (own + other))
    return (UI - 2 * abs(miss) - 2 * d) / UI


def slicer_input(bits, offset=0.0, origin=ORIGIN):
    """The slicer input for `bits`: UI n holds +-SWING[n % 2] from origin + ARRIVAL + n UI, edges between."""
    bits = np.asarray(bits)
    t = np.arange(0, origin + ARRIVAL + len(bits) * UI, STEP)
    levels = np.where(bits == 1, 1.0, -1.0) * np.where(np.arange(len(bits)) % 2 == 0, SWING[0], SWING[1])
    position = (t - origin - ARRIVAL) / UI
    n = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    into = (position - np.floor(position)) * UI
    here = levels[n]
    before = levels[np.clip(n - 1, 0, len(bits) - 1)]
    after = levels[np.clip(n + 1, 0, len(bits) - 1)]
    v = here.copy()
    head = into < EDGE / 2
    v[head] = before[head] + (here[head] - before[head]) * (into[head] + EDGE / 2) / EDGE
    tail = into > UI - EDGE / 2
    v[tail] = here[tail] + (after[tail] - here[tail]) * (into[tail] - UI + EDGE / 2) / EDGE
    return t, v + offset


def clock_edges(count, parity, delay, miss, origin=ORIGIN):
    """Clock edges that sample the UIs of that parity `miss` after their centres, `delay` before the instant."""
    n = np.arange(parity, count, 2)
    return origin + ARRIVAL + (n + 0.5) * UI + miss - delay


def traces(bits, edges, offset=0.0):
    t, v = slicer_input(bits, offset)
    window = (ORIGIN + 40 * UI, ORIGIN + (len(bits) - 4) * UI)
    return [eye.SlicerTrace(t, v, np.asarray(bits), window, edges)]


BITS = prbs.prbs7_bits(300)
EVEN_EDGES = clock_edges(len(BITS), 0, DELAYS[0], 0.0)
ODD_EDGES = clock_edges(len(BITS), 1, DELAYS[1], DCD)


# one slicer

def test_even_slicer_known_box():
    mask = eye.slicer_mask(traces(BITS, EVEN_EDGES), DELAYS[0], LEVEL, parity=0, ui=UI, origin=ORIGIN)
    width = expected_width(SWING[0], SWING[1], 0.0)
    print(f"even slicer: {mask.height_mv:.2f} mV, {mask.width_ui:.4f} UI against {width:.4f} UI, "
          f"latency {mask.latency}, {mask.instants} instants")
    assert mask.height_mv == pytest.approx(2 * SWING[0] * 1e3, abs=0.5)
    assert mask.width_ui == pytest.approx(width, abs=0.006)
    assert mask.centre_mv == pytest.approx(0.0, abs=0.5)


def test_odd_slicer_known_box_off_centre():
    mask = eye.slicer_mask(traces(BITS, ODD_EDGES), DELAYS[1], LEVEL, parity=1, ui=UI, origin=ORIGIN)
    width = expected_width(SWING[1], SWING[0], DCD)
    print(f"odd slicer: {mask.height_mv:.2f} mV, {mask.width_ui:.4f} UI against {width:.4f} UI")
    assert mask.height_mv == pytest.approx(2 * SWING[1] * 1e3, abs=0.5)
    assert mask.width_ui == pytest.approx(width, abs=0.006)


def test_box_floats_with_the_eye():
    # a common shift of the slicer input moves the box and leaves its size
    mask = eye.slicer_mask(traces(BITS, EVEN_EDGES, offset=0.030), DELAYS[0], LEVEL, parity=0, ui=UI,
                           origin=ORIGIN)
    assert mask.width_ui == pytest.approx(expected_width(SWING[0], SWING[1], 0.0), abs=0.006)
    assert mask.centre_mv == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("factor", [2.0, -1.0, 0.0])
def test_wrong_sampling_delay_is_seen(factor):
    # twice the delay, its sign turned or no delay at all move the instant off the centre
    mask = eye.slicer_mask(traces(BITS, EVEN_EDGES), factor * DELAYS[0], LEVEL, parity=0, ui=UI, origin=ORIGIN)
    miss = (factor - 1.0) * DELAYS[0]
    width = expected_width(SWING[0], SWING[1], miss)
    print(f"delay x {factor:g}: instant {miss / PS:+.0f} ps off centre, {mask.width_ui:.4f} UI against "
          f"{width:.4f} UI")
    assert mask.width_ui == pytest.approx(width, abs=0.006)
    assert abs(mask.width_ui - expected_width(SWING[0], SWING[1], 0.0)) > 0.1


def test_closed_box_reads_zero():
    mask = eye.slicer_mask(traces(BITS, EVEN_EDGES), DELAYS[0], 0.250, parity=0, ui=UI, origin=ORIGIN)
    assert mask.width_ui == 0.0
    assert mask.height_mv == pytest.approx(240.0, abs=0.5)


def test_parity_picks_the_slicers_own_bits():
    # the even edges asked for odd bits land a UI away from their own and read a closed eye
    mask = eye.slicer_mask(traces(BITS, EVEN_EDGES), DELAYS[0], LEVEL, parity=1, ui=UI, origin=ORIGIN)
    print(f"even edges on odd bits: {mask.height_mv:.1f} mV, {mask.width_ui:.3f} UI")
    assert mask.height_mv < 0 and mask.width_ui == 0.0


# both slicers from the lane's clock pins

def clock_wave(t, rises, fall_after):
    """A clock pin rising at each of `rises` and falling `fall_after` later, 10 ps edges."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / (10 * PS) + 0.5, 0, 1) - np.clip((t - rise - fall_after) / (10 * PS) + 0.5, 0, 1)
    return VDD * v


def lane_result(bits, swap=False):
    """A segment whose clk_e rises on the even slicer's edges and clk_o on the odd one's.

    The falling edges of clk_e lie 6 ps after clk_o's rising edges, so a fold
    on the wrong edge of either clock reads another box.
    """
    t, v = slicer_input(bits)
    window = (ORIGIN + 40 * UI, ORIGIN + (len(bits) - 4) * UI)
    even_rises = EVEN_EDGES
    odd_rises = ODD_EDGES
    clk_e = clock_wave(t, even_rises, UI + DCD - DELAYS[1] + DELAYS[0] + 6 * PS)
    clk_o = clock_wave(t, odd_rises, UI - DCD + DELAYS[1] - DELAYS[0])
    if swap:
        clk_e, clk_o = clk_o, clk_e
    edges = {"even": bench.clock_edges(t, clk_e, VDD), "odd": bench.clock_edges(t, clk_o, VDD)}
    trace = eye.Trace(t, v, np.asarray(bits), window)
    return bench.SegmentResult(bench.Segment(0, 0), 0, 128, 35, 15, trace, 12.8, 128,
                               {"near": 0.0, "far": 0.0}, {"vtx_vdd": 1.0}, edges)


TIMING = lane.Timing(t_clock=ORIGIN - bench.LATENCY_UI * UI)


def runs(*results):
    return [(result.trace, result.edges) for result in results]


def test_clock_edges_are_the_rising_ones():
    result = lane_result(BITS)
    assert np.allclose(result.edges["even"], EVEN_EDGES, atol=0.05 * PS)
    assert np.allclose(result.edges["odd"], ODD_EDGES, atol=0.05 * PS)


def test_lane_masks_known_answer():
    assert bench.origin(TIMING) == pytest.approx(ORIGIN)
    masks = bench.slicer_masks(runs(lane_result(BITS)), TIMING, 0, DELAYS)
    figures = bench.mask_figures(masks)
    print({name: round(value, 4) for name, value in figures.items()})
    even = expected_width(SWING[0], SWING[1], 0.0)
    odd = expected_width(SWING[1], SWING[0], DCD)
    assert figures["mask_width_even_ui"] == pytest.approx(even, abs=0.006)
    assert figures["mask_width_odd_ui"] == pytest.approx(odd, abs=0.006)
    assert figures["mask_height_even_mv"] == pytest.approx(240.0, abs=0.5)
    assert figures["mask_height_odd_mv"] == pytest.approx(180.0, abs=0.5)
    assert figures["mask_width_ui"] == pytest.approx(odd, abs=0.006)
    assert figures["mask_height_mv"] == pytest.approx(180.0, abs=0.5)


def test_slip_sets_which_bits_each_slicer_decides():
    # an odd slip gives the even slicer the odd bits, so these clocks read closed eyes
    masks = bench.slicer_masks(runs(lane_result(BITS)), TIMING, 15, DELAYS)
    assert masks["even"].height_mv < 0 and masks["odd"].height_mv < 0


def test_without_a_slip_each_slicer_takes_its_taller_eye():
    masks = bench.slicer_masks(runs(lane_result(BITS)), TIMING, None, DELAYS)
    assert masks["even"].width_ui == pytest.approx(expected_width(SWING[0], SWING[1], 0.0), abs=0.006)
    assert masks["odd"].width_ui == pytest.approx(expected_width(SWING[1], SWING[0], DCD), abs=0.006)


def test_swapped_clocks_are_seen():
    masks = bench.slicer_masks(runs(lane_result(BITS, swap=True)), TIMING, 0, DELAYS)
    print(f"clocks swapped: even {masks['even'].height_mv:.1f} mV, odd {masks['odd'].height_mv:.1f} mV")
    assert masks["even"].height_mv < 0 and masks["odd"].height_mv < 0


def test_swapped_delays_are_seen():
    masks = bench.slicer_masks(runs(lane_result(BITS)), TIMING, 0, DELAYS[::-1])
    assert masks["even"].width_ui == pytest.approx(expected_width(SWING[0], SWING[1], -3 * PS), abs=0.006)
    assert masks["odd"].width_ui == pytest.approx(expected_width(SWING[1], SWING[0], DCD + 3 * PS), abs=0.006)


def test_falling_edges_are_not_taken():
    # the falling edges of clk_e, 6 ps after clk_o's rising ones, would read a narrower odd box
    result = lane_result(BITS)
    t = result.trace.t
    clk_e = clock_wave(t, EVEN_EDGES, UI + DCD - DELAYS[1] + DELAYS[0] + 6 * PS)
    falling = bench.raw.crossings(t, clk_e, VDD / 2, rising=False, hysteresis=0.1 * VDD)
    wrong = eye.slicer_mask([eye.SlicerTrace(t, result.trace.v, result.trace.bits, result.trace.window, falling)],
                            DELAYS[1], LEVEL, parity=1, ui=UI, origin=ORIGIN)
    right = bench.slicer_masks(runs(result), TIMING, 0, DELAYS)["odd"]
    print(f"odd slicer on clk_o rising {right.width_ui:.4f} UI, on clk_e falling {wrong.width_ui:.4f} UI")
    assert right.width_ui - wrong.width_ui > 0.05


# the worse slicer

@pytest.mark.parametrize("even,odd,expected", [((0.45, 140.0), (0.40, 150.0), (0.40, 140.0)),
                                               ((0.38, 160.0), (0.44, 130.0), (0.38, 130.0))])
def test_worse_slicer_either_way(even, odd, expected):
    def mask(width, height):
        return eye.Mask(height, width, 0.0, 3, 100, np.zeros(3), np.zeros(3), np.zeros(3), UI)
    assert eye.worse_slicer(mask(*even), mask(*odd)) == expected
    assert eye.worse_slicer(mask(*odd), mask(*even)) == expected


def test_worse_slicer_refuses_a_missing_mask():
    good = eye.Mask(150.0, 0.4, 0.0, 3, 100, np.zeros(3), np.zeros(3), np.zeros(3), UI)
    with pytest.raises(eye.EyeError):
        eye.worse_slicer(good, None)
    with pytest.raises(eye.EyeError):
        eye.worse_slicer(eye.Mask(float("nan"), 0.4, 0.0, 3, 100, None, None, None, UI), good)


# inputs that must fail

def test_missing_or_garbled_inputs_fail():
    good = traces(BITS, EVEN_EDGES)[0]
    cases = {
        "no runs": [],
        "no edges": [eye.SlicerTrace(good.t, good.v, good.bits, good.window, np.array([]))],
        "NaN in the waveform": [eye.SlicerTrace(good.t, np.where(good.t > 10e-9, np.nan, good.v), good.bits,
                                                good.window, good.edges)],
        "NaN edge": [eye.SlicerTrace(good.t, good.v, good.bits, good.window,
                                     np.append(good.edges, np.nan))],
        "window outside": [eye.SlicerTrace(good.t, good.v, good.bits, (good.window[0], 1.0), good.edges)],
        "bits not 0 or 1": [eye.SlicerTrace(good.t, good.v, good.bits * 2, good.window, good.edges)],
        "a missing edge": [eye.SlicerTrace(good.t, good.v, good.bits, good.window,
                                           np.sort(np.append(good.edges, good.edges[60] + UI)))],
        "too few bits": [eye.SlicerTrace(good.t, good.v, good.bits[:100], good.window, good.edges)],
    }
    for name, runs in cases.items():
        print(f"refused: {name}")
        with pytest.raises(eye.EyeError):
            eye.slicer_mask(runs, DELAYS[0], LEVEL, parity=0, ui=UI, origin=ORIGIN)
    with pytest.raises(eye.EyeError):
        eye.slicer_mask([good], float("nan"), LEVEL, parity=0, ui=UI, origin=ORIGIN)
    with pytest.raises(eye.EyeError):
        eye.slicer_mask([good], DELAYS[0], LEVEL, parity=2, ui=UI, origin=ORIGIN)


def test_lane_masks_need_their_edges_and_slip():
    result = lane_result(BITS)
    result.edges = {"even": result.edges["even"]}
    with pytest.raises(SimulationError):
        bench.slicer_masks(runs(result), TIMING, 0, DELAYS)
    with pytest.raises(SimulationError):
        bench.slicer_masks(runs(lane_result(BITS)), TIMING, 16, DELAYS)


def test_sampling_delays_come_from_the_parameter_file(tmp_path):
    from fundq import characterise
    simple = bench.ROOT / "tests" / "cases" / "model_params_simple.txt"
    assert bench.sample_delays(simple) == pytest.approx((9.0 * PS, 9.5 * PS))
    stripped = tmp_path / "params.txt"
    stripped.write_text("".join(line + "\n" for line in simple.read_text().splitlines()
                                if not line.startswith("slicer_sample_ps")))
    with pytest.raises(characterise.CharacterisationError, match="slicer_sample_ps"):
        bench.sample_delays(stripped)
    with pytest.raises(SimulationError):
        bench.sample_delays(None)
    with pytest.raises(SimulationError):
        bench.sample_delays(tmp_path / "none.txt")


# the eye plot

def write_raw(path, t, vectors):
    names = ["time"] + list(vectors)
    header = ["Title: mask case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = np.column_stack([t] + [vectors[name] for name in vectors]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def lane_run(folder, params=True):
    """A lane run's folder: two segments of the known eye on the lane's timing, and its parameter file."""
    timing = lane.Timing(t_stop=16e-9)
    origin = bench.origin(timing)
    for index, offset in enumerate((0, 128)):
        segment = folder / f"segment{index}"
        segment.mkdir(parents=True)
        bits, _, _ = bench.victim_and_aggressors(bench.lane_bits(timing), offset)
        t, v = slicer_input(bits, origin=origin)
        keep = t <= timing.t_stop
        t, v = t[keep], v[keep]
        clk_e = clock_wave(t, clock_edges(len(bits), 0, DELAYS[0], 0.0, origin), UI + DCD - DELAYS[1] + DELAYS[0])
        clk_o = clock_wave(t, clock_edges(len(bits), 1, DELAYS[1], DCD, origin), UI - DCD + DELAYS[1] - DELAYS[0])
        write_raw(segment / "lane.raw", t, {"v(pad_rx)": v + 0.49, "v(vref)": np.full_like(t, 0.49),
                                            "v(clk_e)": clk_e, "v(clk_o)": clk_o})
        (segment / "lane_stimulus.spice").write_text(f".tran 1.25p {timing.t_stop * 1e9:.4f}n 0 1.25p uic\n")
        (segment / "stream_offset.txt").write_text(f"{offset}\n")
    if params:
        (folder / "blocks").mkdir()
        simple = (bench.ROOT / "tests" / "cases" / "model_params_simple.txt").read_text()
        (folder / "blocks" / "params.txt").write_text(
            simple.replace("slicer_sample_ps 0 9.0", "slicer_sample_ps 0 10.0")
            .replace("slicer_sample_ps 1 9.5", "slicer_sample_ps 1 7.0"))
    return folder


def test_eye_plot_marks_each_slicers_box(tmp_path, capsys):
    from fundq import plots
    plots.eye_plot(lane_run(tmp_path / "lane"), tmp_path / "eye.png", "tt")
    printed = capsys.readouterr().err
    print(printed)
    assert (tmp_path / "eye.png").stat().st_size > 1000
    even = re.search(r"even slicer (\S+) mV, box (\S+) UI", printed)
    odd = re.search(r"odd slicer (\S+) mV, box (\S+) UI", printed)
    assert float(even.group(2)) == pytest.approx(expected_width(SWING[0], SWING[1], 0.0), abs=0.006)
    assert float(odd.group(2)) == pytest.approx(expected_width(SWING[1], SWING[0], DCD), abs=0.006)
    assert float(odd.group(1)) == pytest.approx(180.0, abs=0.5)


def test_eye_plot_needs_the_runs_sampling_delays(tmp_path):
    from fundq import characterise, plots
    with pytest.raises(characterise.CharacterisationError, match="no parameter file"):
        plots.eye_plot(lane_run(tmp_path / "lane", params=False), tmp_path / "eye.png", "tt")
    assert not (tmp_path / "eye.png").exists()
