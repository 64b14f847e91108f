"""Block sweeps and the transistor lane"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from fundq import cases, energy, eye, lane, prbs, raw, spice
from fundq.spice import ROOT, SimulationError, log

CASES = ROOT / "tests" / "cases"
LEAD_IN_WORDS = 1
LANE_BITS = 272
VREF_CODE = 32
DELAY_STRIDE = 16
LEAD_IN_NS = 3.5
TIMING_NS = 5.0
TIMING_WINDOW_NS = (2.0, 4.8)
WORD_SAMPLE = 50e-12


def repeat(bits, count):
    return [bits[k % len(bits)] for k in range(count)]


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# lane


def victim_and_aggressors(count):
    victim = cases.read_case(CASES / "prbs7_victim.txt")
    aggressor42 = cases.read_case(CASES / "prbs7_aggressor42.txt")
    aggressor85 = cases.read_case(CASES / "prbs7_aggressor85.txt")
    return repeat(victim, count), repeat(aggressor42, count), repeat(aggressor85, count)


def simulate_lane(corner, folder, codes, timing, bits, behavioural=()):
    """Write and run benches/lane.sp once; return its waveforms."""
    folder = Path(folder)
    spice.prepare(folder, corner, behavioural)
    victim, aggressor0, aggressor2 = victim_and_aggressors(bits)
    lane.write(folder, victim, aggressor0, aggressor2, codes, timing, corner.vdd)
    log(f"lane: {bits} bits, {timing.t_stop * 1e9:.1f} ns at {corner.name}, codes {vars(codes)}")
    spice.run(ROOT / "benches" / "lane.sp", folder, timeout=7200, expect=["lane_done"])
    return raw.read_raw(folder / "lane.raw"), victim


def origin(timing):
    """Launch time of bit 0 at the serializer, from the bit order."""
    return timing.t_clock + lane.bitorder.LATENCY_UI * lane.UI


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


def transmit_phase(wave, timing, vdd):
    """Phase of the transmit pad's crossings against the bit grid."""
    t = wave["time"]
    level = (vdd + vdd * 0.4) / 2
    edges = np.concatenate([raw.crossings(t, wave["v(pad_tx)"], level, rising=True, hysteresis=0.05),
                            raw.crossings(t, wave["v(pad_tx)"], level, rising=False, hysteresis=0.05)])
    if len(edges) < 8:
        raise SimulationError("the transmit pad barely switches")
    return circular_phase(edges, origin(timing), lane.UI)


def slicer_eye(wave, victim, timing, window):
    t = wave["time"]
    v = wave["v(pad_rx)"] - wave["v(vref)"]
    return eye.measure_eye(t, v, victim, window, range(0, 8), ui=lane.UI, origin=origin(timing))


def strobe_shift(wave, measured, timing, vdd, window):
    """Delay to add so that clk_e rises at the centre of the eye, modulo one UI."""
    centre = origin(timing) + measured.delay_ps * 1e-12
    t = wave["time"]
    rises = raw.crossings(t, wave["v(clk_e)"], vdd / 2, rising=True, hysteresis=0.1 * vdd)
    rises = rises[(rises > window[0]) & (rises < window[1])]
    if len(rises) < 4:
        raise SimulationError("the slicer clock does not toggle")
    return float(np.mod(-circular_phase(rises, centre, lane.UI), lane.UI))


def lane_figures(wave, victim, codes, timing, vdd, window):
    """Errors, bits, eye and energy of one lane run."""
    t = wave["time"]
    figures = {}

    # words from the two demultiplexers
    even = [wave[f"v(e{k})"] for k in range(8)]
    odd = [wave[f"v(o{k})"] for k in range(8)]
    words = prbs.sample_words(t, wave["v(ck8)"], even, odd, vdd, delay=WORD_SAMPLE, start=window[0])
    words = words[LEAD_IN_WORDS:]
    if len(words) < 2:
        raise SimulationError(f"only {len(words)} words after the lead-in")
    result = prbs.check_words(words)
    figures["errors"] = result.errors
    figures["bits"] = result.bits
    figures["words"] = len(words)

    # eye at the slicer input
    measured = slicer_eye(wave, victim, timing, window)
    figures["eye_height_mv"] = measured.height_mv
    figures["eye_width_ui"] = measured.width_ui

    # energy over whole UIs of the window
    span = np.floor((window[1] - window[0]) / lane.UI) * lane.UI
    t0, t1 = window[0], window[0] + span
    supplies = [energy.Supply("vtx_vdd", vdd, wave["i(vtx_vdd)"]),
                energy.Supply("vtx_vddq", vdd, wave["i(vtx_vddq)"]),
                energy.Supply("vrx_vdd", vdd, wave["i(vrx_vdd)"]),
                energy.Supply("vrx_vddq", vdd, wave["i(vrx_vddq)"]),
                energy.Supply("vs_vdd", vdd, wave["i(vs_vdd)"], share=16),
                energy.Supply("vs_vddq", vdd, wave["i(vs_vddq)"], share=16)]
    figures["energy_pj_per_bit"] = energy.total_pj_per_bit(t, supplies, t0, t1, round(span / lane.UI))
    for supply in supplies:
        share = energy.energy_pj_per_bit(t, supply.v, supply.i, t0, t1, round(span / lane.UI), supply.name)
        log(f"lane: {supply.name} {share / supply.share:.3f} pJ/bit")
    return figures, measured


def run_lane(corner, folder, codes, delay_table, bits, behavioural=()):
    """Timing pass at delay code 0, then the counted run at the chosen code."""
    folder = Path(folder)
    vdd = corner.vdd

    # timing pass
    timing = lane.Timing(t_stop=TIMING_NS * 1e-9)
    probe = lane.Codes(**{**vars(codes), "delay": 0})
    wave, victim = simulate_lane(corner, folder / "timing", probe, timing, lane_bits(timing), behavioural)
    window = (TIMING_WINDOW_NS[0] * 1e-9, TIMING_WINDOW_NS[1] * 1e-9)
    measured = slicer_eye(wave, victim, timing, window)
    shift = strobe_shift(wave, measured, timing, vdd, window)
    codes.delay = delay_code_for(shift, delay_table)
    agg_phase = transmit_phase(wave, timing, vdd)
    log(f"lane: timing pass eye {measured.height_mv:.1f} mV, {measured.width_ui:.2f} UI; "
        f"strobe needs {shift * 1e12:.1f} ps more, delay code {codes.delay}; "
        f"transmit pad phase {agg_phase * 1e12:.1f} ps")

    # counted run
    timing = lane.Timing(t_stop=(LEAD_IN_NS * 1e-9 + (bits + 16) * lane.UI), agg_phase=agg_phase)
    wave, victim = simulate_lane(corner, folder / "counted", codes, timing, lane_bits(timing), behavioural)
    window = (LEAD_IN_NS * 1e-9, timing.t_stop - 0.2e-9)
    figures, measured = lane_figures(wave, victim, codes, timing, vdd, window)
    figures["delay_code"] = codes.delay
    return figures


def lane_bits(timing):
    """Whole bytes of stimulus that cover the run."""
    count = int(np.ceil((timing.t_stop - timing.t_clock) / lane.UI / 8.0)) * 8 + 16
    return count


# block sweeps

DELAY_ROW = re.compile(r"^code\s+(\d+)\s+rise\s+(\S+)")


def sweep_delay(corner, folder, behavioural=(), stride=1):
    """Delay line code sweep: its figures and the delay of every code swept.

    A stride above 1 sweeps every stride-th code and code 127, which gives the
    range and the table that picks the lane's code but no step figures.
    """
    folder = Path(folder)
    spice.prepare(folder, corner, behavioural)
    text = (ROOT / "benches" / "delay_line.sp").read_text()
    if "set stride = 1\n" not in text:
        raise SimulationError("benches/delay_line.sp has no 'set stride = 1' line")
    deck = folder / "delay_line.sp"
    deck.write_text(text.replace("set stride = 1\n", f"set stride = {stride}\n"))
    figures = spice.run(deck, folder, timeout=7200, expect=["delay_range_ps"])
    table = {}
    for line in (folder / "delay_line.log").read_text().splitlines():
        match = DELAY_ROW.match(line.strip())
        if match:
            table[int(match.group(1))] = float(match.group(2))
    swept = sorted(set(list(range(0, 128, stride)) + [127]))
    if sorted(table) != swept:
        raise SimulationError(f"delay line sweep gave {len(table)} of {len(swept)} codes")
    kept = {"delay_range_ps": figures["delay_range_ps"]}
    if stride == 1:
        kept["delay_step_max_ps"] = figures["delay_step_max_ps"]
        kept["delay_step_min_ps"] = figures["delay_step_min_ps"]
    log(f"blocks: delay line {figures['delay_range_ps']:.1f} ps from code 0 to 127, "
        f"{len(table)} codes swept")
    return kept, table


def delay_code_for(shift, table):
    """The code whose extra delay over code 0 is nearest the shift, between swept codes by interpolation."""
    swept = sorted(table)
    delays = np.interp(range(128), swept, [table[code] for code in swept])
    extra = (delays - table[0]) * 1e-12
    return int(np.argmin(abs(extra - shift)))


def blocks(corner, folder, behavioural=()):
    """Channel figures and the short block sweeps that set the lane's codes."""
    from fundq import budget, channel, driver
    folder = Path(folder)
    figures = {}
    codes = lane.Codes()

    # channel, its pulse check and the tap estimate
    log("blocks: channel")
    network, deck_figures = channel.simulate(folder / "channel", corner)
    found = channel.figures_from_network(network)
    channel.cross_check(found, deck_figures)
    figures["channel_loss_6ghz_db"] = found["channel_loss_6ghz_db"]
    figures["channel_xtalk_6ghz_db"] = found["channel_xtalk_6ghz_db"]
    difference, peak, unit_source, step = budget.pulse_check(network, folder / "channel", corner)
    if not difference <= budget.PULSE_TOLERANCE * peak:
        raise SimulationError(f"ladder pulse and FFT pulse differ by {difference * 1e3:.2f} mV")
    chosen = budget.best_tap(budget.eye_estimates(network, unit_source, step))
    codes.tap = chosen["legs"]
    figures["tap_legs"] = codes.tap
    log(f"blocks: tap {codes.tap} of {budget.LEGS} legs, model estimate of the ss eye "
        f"{chosen['height'] * 1e3:.0f} mV, {chosen['width'] / lane.UI:.2f} UI")

    # driver legs at 240 ohm
    log("blocks: driver leg code search")
    legs = driver.search(corner.name, folder / "driver")
    codes.pd = legs["pd"]["code"]
    codes.pu = legs["pu"]["code"]
    for leg in ("pd", "pu"):
        figures[f"leg_{leg}_code"] = legs[leg]["code"]
        figures[f"leg_{leg}_min_ohm"] = legs[leg]["min_ohm"]
        figures[f"leg_{leg}_max_ohm"] = legs[leg]["max_ohm"]

    # delay line
    log("blocks: delay line sweep")
    delay_figures, table = sweep_delay(corner, folder / "delay_line", behavioural, stride=DELAY_STRIDE)
    figures.update(delay_figures)

    # reference at the centre of the POD swing
    codes.vref = VREF_CODE
    figures["vref_code"] = codes.vref
    return figures, codes, table


def main():
    parser = argparse.ArgumentParser(description="block sweeps and the transistor lane")
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--bits", type=int, default=LANE_BITS)
    parser.add_argument("--behavioural", default="", help="comma-separated cells, outside signoff only")
    args = parser.parse_args()

    corner = spice.Corner(args.corner)
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir
                  or ROOT / "build" / "runs" / f"{args.bench}.{corner.name}")
    log(f"{args.bench}: corner {corner.name}, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
        f"params {corner.params}, in {folder}")
    if behavioural:
        log(f"{args.bench}: behavioural {', '.join(behavioural)}")

    try:
        figures, codes, table = blocks(corner, folder, behavioural)
        if args.bench == "lane":
            figures = run_lane(corner, folder, codes, table, args.bits, behavioural)
    except (SimulationError, raw.RawError, eye.EyeError, energy.EnergyError, prbs.PrbsError) as error:
        log(f"{args.bench}: failed: {error}")
        return 1

    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
