"""Strobe delay line bench: every code in one transient, delays per edge"""

import argparse
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fundq import raw, spice
from fundq.spice import ROOT, SimulationError, log
from fundq.stimulus import source as stimulus_source

PERIOD = 1e-9 / 6.0
EDGE = 12e-12
CYCLES = 2
LEAD_IN = 400e-12
SETTLE = 10e-12
MARGIN = 20e-12
WINDOW_SLACK = 1.03
PROBE_WINDOW = 1.2e-9
STEP = 1e-12
MAX_STEP = 3e-12
MIN_STEP = 1.5e-12
STEPS_PER_LINE = 100
CODES = 128
EDGES = ("out_rise", "out_fall", "outb_rise")


class DelayError(ValueError):
    pass


class LostPulse(DelayError):
    """A window whose output edges do not match the burst sent into the line."""

    def __init__(self, codes):
        self.codes = sorted(set(codes))
        super().__init__(f"pulses lost or added at {len(self.codes)} codes: {self.codes[:12]}")


@dataclass
class Window:
    code: int
    start: float
    burst: float
    end: float
    warmup: bool = False


@dataclass
class Schedule:
    windows: list = field(default_factory=list)

    @property
    def stop(self):
        return self.windows[-1].end


def schedule(codes, delay_of, cycles=CYCLES):
    """One window a code: code change, settle, burst, then room for the burst to leave the line.

    A first window at the first code warms the line up after power-up and is not measured.
    measure() refuses an output edge that comes after the next code is applied, so no
    edge is inside the line when its code changes. The slack covers the source inverters.
    """
    windows = []
    t = LEAD_IN
    for index, code in enumerate([codes[0]] + list(codes)):
        burst = t + SETTLE
        last_edge = burst + (cycles - 0.5) * PERIOD + EDGE
        end = last_edge + WINDOW_SLACK * delay_of(code) + MARGIN
        windows.append(Window(code, t, burst, end, warmup=index == 0))
        t = end
    return Schedule(windows)


def stimulus(plan, vdd, cycles=CYCLES, max_step=MAX_STEP):
    """Breakless sources for the strobe and the code bits, and the transient card.

    The strobe source feeds two kit inverters and each code bit source a resistor,
    so neither is inverted.
    """
    lines = ["* delay bench stimulus, written by fundq/delay.py for each run"]

    # strobe bursts, low between them
    points = [(0.0, 0.0)]
    for window in plan.windows:
        for cycle in range(cycles):
            rise = window.burst + cycle * PERIOD
            fall = rise + PERIOD / 2
            points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    lines.append(stimulus_source("Bsrc", "src", points))

    # code bits, changed at the start of each window
    for bit in range(7):
        level = lambda code: vdd * ((code >> bit) & 1)
        points = [(0.0, level(plan.windows[0].code))]
        for before, window in zip(plan.windows, plan.windows[1:]):
            if level(before.code) != level(window.code):
                points += [(window.start, level(before.code)), (window.start + EDGE, level(window.code))]
        lines.append(stimulus_source(f"Bc{bit}", f"c{bit}src", points))

    lines.append(f".tran {STEP * 1e12:g}p {(plan.stop + STEP) * 1e9:.4f}n 0 {max_step * 1e12:.3g}p uic")
    return "\n".join(lines) + "\n"


def measure(t, v_in, v_out, v_outb, plan, vdd, cycles=CYCLES):
    """Delay of each edge at each code, in seconds, from the last cycle of its burst.

    Returns {code: {"out_rise": s, "out_fall": s, "outb_rise": s}}. Every window
    must hold exactly `cycles` rising and falling edges on in, out and outb, each
    output edge after its input edge, or DelayError names the codes that lost or
    gained a pulse.
    """
    t = np.asarray(t, dtype=float)
    if len(t) < 2 or not all(len(v) == len(t) for v in (v_in, v_out, v_outb)):
        raise DelayError("waveforms are empty or of unequal length")
    if not plan.windows or plan.stop > t[-1]:
        raise DelayError(f"the waveform ends at {t[-1] * 1e9:.3f} ns, before the last window")
    level = vdd / 2
    hysteresis = 0.1 * vdd

    # crossings of every node in both directions
    edges = {}
    for name, v in (("in", v_in), ("out", v_out), ("outb", v_outb)):
        for rising in (True, False):
            edges[name, rising] = raw.crossings(t, v, level, rising=rising, hysteresis=hysteresis)

    # pair each output edge with its input edge inside the window
    pairs = {"out_rise": ("out", True, True), "out_fall": ("out", False, False),
             "outb_rise": ("outb", True, False), "outb_fall": ("outb", False, True)}
    table, lost = {}, []
    for window in plan.windows:
        if window.warmup:
            continue
        row = {}
        for label, (node, rising, input_rising) in pairs.items():
            inside = lambda x: x[(x >= window.start) & (x < window.end)]
            source = inside(edges["in", input_rising])
            result = inside(edges[node, rising])
            if len(source) != cycles:
                raise DelayError(f"code {window.code}: {len(source)} input edges in the window, "
                                 f"{cycles} sent")
            if len(result) != cycles or np.any(result <= source):
                lost.append(window.code)
                break
            row[label] = result[-1] - source[-1]
        else:
            table[window.code] = {label: row[label] for label in EDGES}
    if lost:
        raise LostPulse(lost)
    return table


def figures(table):
    """Step, range and duty-cycle figures in ps; steps only over all 128 codes.

    Each edge is judged on its own. The duty-cycle error is the worse of the
    change in out's high time (out falling delay less out rising delay) and the
    shift of outb's rising edge from half a period after out's rising edge.
    """
    codes = sorted(table)
    if not codes:
        raise DelayError("no code measured")
    delays = {label: np.array([table[code][label] for code in codes]) * 1e12 for label in EDGES}
    found = {}
    duty = np.maximum(abs(delays["out_fall"] - delays["out_rise"]),
                      abs(delays["outb_rise"] - delays["out_rise"]))
    found["dcd_max_ps"] = float(duty.max())
    found["delay_code0_ps"] = float(delays["out_rise"][0])
    if codes == list(range(CODES)):
        steps = np.concatenate([np.diff(delays[label]) for label in EDGES])
        found["delay_step_max_ps"] = float(steps.max())
        found["delay_step_min_ps"] = float(steps.min())
        found["delay_range_ps"] = float(min(delays[label][-1] - delays[label][0] for label in EDGES))
    return found


def write_table(path, table):
    """Delay of each edge at each code in ps, one line a code."""
    lines = ["code " + " ".join(f"{label}_ps" for label in EDGES)]
    for code in sorted(table):
        lines.append(f"{code} " + " ".join(f"{table[code][label] * 1e12:.4f}" for label in EDGES))
    Path(path).write_text("\n".join(lines) + "\n")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step_limit(code0_delay):
    """Time step limit in proportion to the line delay, so that every corner gets the same resolution."""
    return float(np.clip(code0_delay / STEPS_PER_LINE, MIN_STEP, MAX_STEP))


def simulate(corner, folder, codes, delay_of, cycles=CYCLES, max_step=MAX_STEP):
    """One transient over the codes given; returns the per-code delays."""
    folder = Path(folder)
    spice.prepare(folder, corner)
    plan = schedule(codes, delay_of, cycles)
    (folder / "delay_stimulus.spice").write_text(stimulus(plan, corner.vdd, cycles, max_step))
    log(f"delay: {len(codes)} codes, {plan.stop * 1e9:.1f} ns at {corner.name}, "
        f"step limit {max_step * 1e12:.2g} ps, in {folder}")
    spice.run(ROOT / "benches" / "delay.sp", folder, timeout=3 * 3600, expect=["delay_done"])
    vectors = raw.read_raw(folder / "delay.raw", names=("time", "v(in)", "v(out)", "v(outb)"))
    return measure(vectors["time"], vectors["v(in)"], vectors["v(out)"], vectors["v(outb)"],
                   plan, corner.vdd, cycles)


def main():
    parser = argparse.ArgumentParser(description="strobe delay line, every code in one transient")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--codes", default=None, help="comma-separated codes for a short run")
    args = parser.parse_args()

    corner = spice.Corner(args.corner)
    print(f"wirescale = {corner.params['wirescale']:g}", flush=True)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "runs" / f"delay.{corner.name}")
    codes = [int(c) for c in args.codes.split(",")] if args.codes else list(range(CODES))
    log(f"delay: corner {corner.name}, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
        f"params {corner.params}")

    try:
        # size the windows from the end codes, each in a long window of its own
        ends = simulate(corner, folder / "probe", [0, CODES - 1], lambda code: PROBE_WINDOW)
        first, last = (max(ends[c].values()) for c in (0, CODES - 1))
        log(f"delay: probe {first * 1e12:.1f} ps at code 0, {last * 1e12:.1f} ps at code {CODES - 1}")
        bound = lambda code: first + (last - first) * code / (CODES - 1)

        table = simulate(corner, folder / "sweep", codes, bound, max_step=step_limit(first))
        for code in sorted(table):
            row = table[code]
            log(f"code {code:3d} " + " ".join(f"{label} {row[label] * 1e12:8.2f}" for label in EDGES))
        write_table(folder / "delay_table.txt", table)
        found = figures(table)
    except (SimulationError, raw.RawError, DelayError) as error:
        log(f"delay: failed: {error}")
        if isinstance(error, LostPulse):
            print(f"missing_pulses = {len(error.codes)}", flush=True)
        print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
        return 1

    found["missing_pulses"] = 0
    found["cpu_s"] = cpu_seconds()
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
