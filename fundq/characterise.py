"""Model parameters from block characterisation"""

import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fundq import spice
from fundq.stimulus import source as stimulus_source

# Entries of the parameter file: name, number of indices (None for a pulse
# table of any length), and whether the table must rise strictly with index.
ENTRIES = [
    ("vdd_v", 1, False),
    ("ui_ps", 1, False),
    ("leg_pd_g_s", 64, True),
    ("leg_pu_g_s", 64, True),
    ("leg_pd_flat_pct", 1, False),
    ("leg_pu_flat_pct", 1, False),
    ("zq_ref_ohm", 1, False),
    ("zq_offset_v", 1, False),
    ("slicer_offset_v", 2, False),
    ("slicer_sample_ps", 2, False),
    ("trim_v", 127, True),
    ("vref_v", 64, True),
    ("strobe_even_ps", 128, True),
    ("strobe_odd_ps", 128, True),
    ("dqs_settle_ns", 1, False),
    ("delay_min_pulse_ps", 1, False),
    ("div8_restart_cycles", 1, False),
    ("div8_ck8_ps", 1, False),
    ("demux8_margin_ps", 1, False),
    ("ser_jitter_pp_ps", 1, False),
    ("ser_odd_ps", 2, False),
    ("dca_even_ps", 1, False),
    ("dca_odd_ps", 16, True),
    ("pulse_step_ps", 1, False),
    ("pulse_v", None, False),
    ("xtalk_near_v", None, False),
    ("xtalk_far_v", None, False),
    ("high_v", 1, False),
]
NAMES = [name for name, _, _ in ENTRIES]
PULSES = ("pulse_v", "xtalk_near_v", "xtalk_far_v")
UI_PS = 1e12 / 12e9

# The ZQ reference is the testbench's external precision resistor, not a passive
# of the IP, so it stays 240 ohm at every corner and does not follow rscale.
ZQ_REF_OHM = 240.0


class CharacterisationError(spice.SimulationError):
    pass


def as_list(name, value):
    if isinstance(value, (list, tuple)):
        values = list(value)
    elif hasattr(value, "tolist"):
        values = list(value.tolist()) if getattr(value, "ndim", 0) else [float(value)]
    else:
        values = [value]
    try:
        values = [float(v) for v in values]
    except (TypeError, ValueError):
        raise CharacterisationError(f"{name}: values are not numbers")
    return values


def check(values):
    """Every entry present, of its length, finite, and rising where it must rise."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise CharacterisationError(f"no value for {', '.join(missing)}")
    unknown = [name for name in values if name not in NAMES]
    if unknown:
        raise CharacterisationError(f"unknown entries {', '.join(unknown)}")
    tables = {}
    for name, count, rising in ENTRIES:
        table = as_list(name, values[name])
        if count is not None and len(table) != count:
            raise CharacterisationError(f"{name}: {len(table)} values where {count} are needed")
        if not table:
            raise CharacterisationError(f"{name}: empty table")
        bad = [k for k, v in enumerate(table) if not math.isfinite(v)]
        if bad:
            raise CharacterisationError(f"{name}: value at index {bad[0]} is not finite")
        if rising:
            falls = [k for k in range(1, len(table)) if not table[k] > table[k - 1]]
            if falls:
                k = falls[0]
                raise CharacterisationError(
                    f"{name}: not monotonic, index {k} gives {table[k]:.6g} after {table[k - 1]:.6g}")
        tables[name] = table
    lengths = {len(tables[name]) for name in PULSES}
    if len(lengths) != 1:
        raise CharacterisationError("the pulse and crosstalk tables differ in length")
    if not tables["pulse_step_ps"][0] > 0:
        raise CharacterisationError("pulse_step_ps must be positive")
    return tables


# files whose content decides a parameter file: the circuits, the characterisation
# decks, and the scripts that write and run them
INPUTS = ("circuits/*.sp", "channel/channel.sp", "benches/char_*.sp", "fundq/characterise.py",
          "fundq/stimulus.py", "fundq/mismatch.py", "fundq/lane.py", "fundq/spice.py",
          "signoff/fundq.toml", "signoff/fundq.limits.toml")
INPUTS_LINE = re.compile(r"^# inputs sha256 ([0-9a-f]{64}) over (\d+) files, tree (clean|dirty)$", re.M)


def input_files(root=None):
    root = Path(root or spice.ROOT)
    files = sorted({path for pattern in INPUTS for path in root.glob(pattern) if path.is_file()})
    if not files:
        raise CharacterisationError(f"no input of the characterisation under {root}")
    return files


def inputs_hash(root=None):
    """sha256 over the relative path and content of every input, and how many there are."""
    root = Path(root or spice.ROOT)
    digest = hashlib.sha256()
    files = input_files(root)
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest(), len(files)


def tree_clean(root=None):
    """True when no input differs from the commit and none is untracked."""
    root = Path(root or spice.ROOT)
    names = [str(path.relative_to(root)) for path in input_files(root)]
    try:
        done = subprocess.run(["git", "status", "--porcelain", "--", *names], cwd=root,
                              capture_output=True, text=True, timeout=20)
    except (OSError, subprocess.TimeoutExpired):
        return False
    return done.returncode == 0 and not done.stdout.strip()


def check_inputs(path, root=None):
    """Refuse a parameter file whose inputs are not the files in the tree now."""
    text = Path(path).read_text()
    found = INPUTS_LINE.search(text)
    if not found:
        raise CharacterisationError(f"{path} records no hash of its inputs; rewrite it with make params")
    now, count = inputs_hash(root)
    if found.group(1) != now:
        raise CharacterisationError(f"{path} was made from other inputs than the tree holds "
                                    f"({found.group(2)} files then, {count} now); rewrite it with make params")
    return found.group(3) == "clean"


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                              capture_output=True, text=True, timeout=20)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "unknown"


def render(values, corner_name, notes=()):
    tables = check(values)
    digest, count = inputs_hash()
    lines = [f"# generated by fundq/characterise.py at corner {corner_name}, commit {commit()}; "
             "do not edit",
             f"# inputs sha256 {digest} over {count} files, tree {'clean' if tree_clean() else 'dirty'}",
             "# name index value"]
    lines += [f"# {note}" for note in notes]
    for name, _, _ in ENTRIES:
        offset = 63 if name == "trim_v" else 0
        for index, value in enumerate(tables[name]):
            lines.append(f"{name} {index} {value:.9g}")
        if offset:
            lines.append(f"# trim_v index is the signed trim code plus {offset}")
    return "\n".join(lines) + "\n"


def write(path, values, corner_name, notes=()):
    """Check the values and write the parameter file; nothing is written on a failed check."""
    text = render(values, corner_name, notes)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def read(path):
    """The entries of a parameter file as lists indexed from 0."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no parameter file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != 3:
            raise CharacterisationError(f"{path}:{number}: expected 'name index value'")
        name, index, value = fields
        try:
            index, value = int(index), float(value)
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: unparsed index or value")
        found.setdefault(name, {})
        if index in found[name]:
            raise CharacterisationError(f"{path}:{number}: {name} {index} given twice")
        found[name][index] = value
    values = {}
    for name, entries in found.items():
        if sorted(entries) != list(range(len(entries))):
            raise CharacterisationError(f"{path}: {name} has gaps in its indices")
        values[name] = [entries[k] for k in range(len(entries))]
    check(values)
    return values


# lane instances with their mismatch draw

INSTANCES = [("xse", "slicer"), ("xso", "slicer"), ("xzq", "slicer"), ("xdqs", "dqs_rx"), ("xtree", "dqs_tree"),
             ("xdl", "delay_line"), ("xdiv", "div8"), ("xde", "demux8"), ("xdo", "demux8")]


def seed():
    return int(os.environ.get("SIGNOFF_SEED") or 1)


def prepare(folder, corner, draw=None):
    """A run folder with the corner's header, cells and the lane's mismatch draw (or that of seed `draw`)."""
    from fundq import lane, mismatch
    folder = spice.prepare(folder, corner)
    cells = (folder / "cells.spice").read_text()
    text, _ = mismatch.draw(cells, INSTANCES, draw or seed())
    (folder / "mismatch.spice").write_text(text)
    return folder


def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pwl_levels(name, node, changes, high, edge=20e-12):
    """A breakless source stepping to each (time, level) in changes, with linear edges."""
    points = [(0.0, changes[0][1] * high)]
    level = changes[0][1]
    for t, new in changes[1:]:
        if new != level:
            points.append((t - edge / 2, level * high))
            points.append((t + edge / 2, new * high))
            level = new
    return stimulus_source(name, node, points)


# strobe path

STROBE_T = 2 / 12e9
STROBE_EDGE = 20e-12
BURST_CYCLES = 3
EN_AT = 0.5e-9
TOGGLE_END = 1.3e-9
SETTLE_PS = 2.0
# dqs_rx counts as settled only once its duty-cycle error is below this, three times its own budget
USABLE_DCD_PS = 10.0
# DQS launch to its crossing at the far-end pads; bursts are launched this much
# ahead of their slot so that the line's flight time costs no transistor time.
FLIGHT = 245e-12
SLOT_LEAD = 60e-12
SLOT_TAIL = 40e-12
# Slots are sized from an upper estimate of the path delay at each code, grown by
# a fifth for each added unit of wirescale; a slot whose edges run past its end
# fails the run rather than being measured.
SLOT_DELAY = {"tt": (300e-12, 2.3e-12), "ss": (480e-12, 4.0e-12), "ff": (245e-12, 1.8e-12)}
REPLAY_TOLERANCE = 0.5e-3
# The largest time step, shared by the path and the line runs so that the line's
# increments and the path's code-0 delay come from the same step. It is the lane's
# converged step, because at 2 ps the line alone sits 1.5 to 2.5 ps off a 1 ps run
# (lane notes). At ff the solver gave up on the line's code nodes at 2 ps.
STROBE_TMAX = {"tt": 1.25e-12, "ss": 1.25e-12, "ff": 1.25e-12}
# The path runs at code 0, and the line alone gives every code's increment on it.
# Code 127 through the path checks the sum.
STROBE_CODES = [0, 127]


def strobe_slots(corner_name, codes, wirescale=1.0):
    base, step = SLOT_DELAY.get(corner_name, SLOT_DELAY["ss"])
    grow = 1 + 0.2 * max(wirescale - 1, 0)
    base, step = base * grow, step * grow
    t = TOGGLE_END + FLIGHT + base + step * (codes[0] if codes else 0) + SLOT_TAIL
    slots = []
    for code in codes:
        length = SLOT_LEAD + BURST_CYCLES * STROBE_T + base + step * code + SLOT_TAIL
        slots.append((code, t, t + length))
        t += length
    return slots


def strobe_stimulus(corner, codes):
    """DQS toggling through the enable, then one burst a delay code, and the codes."""
    vdd = corner.vdd
    slots = strobe_slots(corner.name, codes, corner.params.get("wirescale", 1.0))
    half = STROBE_T / 2
    changes = [(0.0, 0)]
    t = 100e-12
    while t + STROBE_T <= TOGGLE_END:
        changes += [(t, 1), (t + half, 0)]
        t += STROBE_T
    for code, start, _ in slots:
        t = start + SLOT_LEAD - FLIGHT
        for cycle in range(BURST_CYCLES):
            changes += [(t, 1), (t + half, 0)]
            t += STROBE_T
    stop = slots[-1][2]
    dqs = ["* DQS stimulus, written by fundq/characterise.py for each run",
           pwl_levels("Bdqs", "dqs_src", changes, vdd, STROBE_EDGE),
           pwl_levels("Bdqsb", "dqsb_src", [(t, 1 - level) for t, level in changes], vdd, STROBE_EDGE),
           f".tran 0.5p {stop * 1e9:.4f}n"]
    path = ["* enable and delay codes, written by fundq/characterise.py for each run",
            pwl_levels("Ben", "en_src", [(0.0, 1), (EN_AT, 0)], vdd)]
    for bit in range(7):
        steps = [(0.0, 0)] + [(start, bits_of(code, 7)[bit]) for code, start, _ in slots]
        path.append(pwl_levels(f"Bcd{bit}", f"cd{bit}", steps, vdd))
    # Start from zero, because the operating point of the delay line needs gmin stepping.
    path.append(f".tran {STROBE_TMAX[corner.process] * 1e12:g}p {stop * 1e9:.4f}n uic")
    return "\n".join(dqs) + "\n", "\n".join(path) + "\n", slots


def strobe_tables(measured):
    """Every code's even and odd delay, linear between the measured codes."""
    codes = sorted(measured)
    if not codes or codes[0] != 0 or codes[-1] != 127:
        raise CharacterisationError("the strobe path must be measured at codes 0 and 127")
    every = np.arange(128)
    even = np.interp(every, codes, [measured[c][0] for c in codes])
    odd = np.interp(every, codes, [measured[c][1] for c in codes])
    return even.tolist(), odd.tolist()


def simplify(t, v, tolerance):
    """Corner points of a piecewise-linear fit of v(t) within tolerance volts."""
    keep = [0]
    anchor = 0
    k = 2
    while k < len(t):
        span = slice(anchor + 1, k)
        line = v[anchor] + (v[k] - v[anchor]) * (t[span] - t[anchor]) / (t[k] - t[anchor])
        if np.max(np.abs(line - v[span])) > tolerance:
            keep.append(k - 1)
            anchor = k - 1
        k += 1
    keep.append(len(t) - 1)
    return np.array(keep)


def replay_source(name, node, t, v):
    return stimulus_source(name, node, list(zip(t, v)))


def paired_delays(reference, edges, window, lag=0.0):
    """Delay of each edge in window from the latest reference crossing at least lag before it."""
    out = []
    for t in edges:
        if window[0] <= t < window[1]:
            before = reference[reference < t - lag]
            if len(before):
                out.append((t, t - before[-1]))
    return out


def measure_strobe(corner, folder, codes=STROBE_CODES):
    """Strobe tables of every code, dqs_rx settle and duty-cycle error.

    The path (ladder DQS, dqs_rx, wire, line) runs at the given codes, and the
    line alone, driven by the wire end's recorded edge, gives every code's
    increment over code 0.
    """
    from fundq import channel, lane
    folder = prepare(folder, corner)
    dqs, path, slots = strobe_stimulus(corner, codes)
    (folder / "dqs_stimulus.spice").write_text(dqs)
    spice.log(f"characterise: DQS through the ladder, {slots[-1][2] * 1e9:.1f} ns at {corner.name}")
    spice.run(spice.ROOT / "benches" / "char_dqs.sp", folder, timeout=3600, expect=["dqs_done"])
    time, far = channel.read_table(folder / "dqs_far.txt", ["v(dqs_rx)", "v(dqsb_rx)"])
    replay = []
    for node in ("dqs", "dqsb"):
        v = far[f"v({node}_rx)"]
        keep = simplify(time, v, REPLAY_TOLERANCE)
        replay.append(replay_source(f"B{node}_far", f"{node}_far", time[keep], v[keep]))
    spice.log(f"characterise: far-end DQS replayed with {len(keep)} points a line")
    (folder / "strobe_stimulus.spice").write_text(path + "\n".join(replay) + "\n")
    (folder / "strobe_wire.spice").write_text(lane.wire_deck(tree_cell="dqs_tree_xtree"))

    # path at its codes
    spice.log(f"characterise: strobe path, codes {', '.join(str(c) for c in codes)} at {corner.name}")
    spice.run(spice.ROOT / "benches" / "char_strobe.sp", folder, timeout=3600, expect=["strobe_done"])
    table, figures = strobe_figures(folder / "strobe.raw", corner.vdd, slots)
    figures["strobe_step_ps"] = STROBE_TMAX[corner.process] * 1e12
    if table is None:
        return None, figures

    # line alone at the codes that give every increment
    cycle = recorded_cycle(folder / "strobe.raw", corner.vdd, TOGGLE_END + FLIGHT)
    stimulus, line_slots_run = line_stimulus(corner, LINE_CODES, cycle)
    (folder / "line_stimulus.spice").write_text(stimulus)
    spice.log(f"characterise: delay line alone, codes {', '.join(str(c) for c in LINE_CODES)}, "
              f"{line_slots_run[-1][2] * 1e9:.1f} ns at {corner.name}")
    spice.run(spice.ROOT / "benches" / "char_line.sp", folder, timeout=3600, expect=["line_done"])
    line = line_figures(folder / "line.raw", corner.vdd, line_slots_run)
    every, error = add_increments(line)
    figures["strobe_add_error_ps"] = error
    if not error <= ADD_LIMIT_PS:
        raise CharacterisationError(f"the line's increments do not add: {error:.2f} ps off at a checked code")

    # line alone against the line in the path at the path's first code
    base = codes[0]
    figures["strobe_replay_error_ps"] = max(abs(table[base][0] - figures["dqs_path_rise_ps"] - line[base][0]),
                                            abs(table[base][1] - figures["dqs_path_fall_ps"] - line[base][1]))
    summed = every_code(table, every, base)
    misses = [abs(summed[c][k] - table[c][k]) for c in codes[1:] for k in (0, 1)]
    if not misses:
        raise CharacterisationError("the strobe path needs a second code to check the summed tables")
    figures["strobe_path_check_ps"] = max(misses)
    if not figures["strobe_path_check_ps"] <= PATH_LIMIT_PS:
        raise CharacterisationError(f"the summed strobe tables miss the path by {figures['strobe_path_check_ps']:.2f} ps "
                                    f"at code {', '.join(str(c) for c in codes[1:])}")
    return summed, figures


def every_code(path, line, base):
    """Every code's path delay: the path at code base plus the line's increment from there."""
    return {code: tuple(path[base][k] + line[code][k] - line[base][k] for k in (0, 1)) for code in range(128)}


def burst_delay(reference, edges, slot):
    """Last reference edge of a burst to the last edge that it caused; 0 if the burst lost more than its first pulse."""
    _, start, end = slot
    ours, theirs = reference[(reference >= start) & (reference < end)], edges[(edges >= start) & (edges < end)]
    if len(ours) != BURST_CYCLES or not BURST_CYCLES - 1 <= len(theirs) <= BURST_CYCLES:
        return 0.0
    return float(theirs[-1] - ours[-1])


def strobe_figures(path, vdd, slots):
    """Strobe tables, settle and duty-cycle error from the strobe path's waveforms."""
    from fundq import raw
    wave = raw.read_raw(path, names=("v(dqs_rx)", "v(dqsb_rx)", "v(w16)", "v(clk_e)", "v(clk_o)", "v(en_s)"))
    t = wave["time"].real
    differential = wave["v(dqs_rx)"].real - wave["v(dqsb_rx)"].real
    pad_rise = raw.crossings(t, differential, 0.0, rising=True, hysteresis=0.02)
    pad_fall = raw.crossings(t, differential, 0.0, rising=False, hysteresis=0.02)
    edges = {}
    for name in ("w16", "clk_e", "clk_o"):
        v = wave[f"v({name})"].real
        edges[name] = (raw.crossings(t, v, vdd / 2, rising=True, hysteresis=0.1 * vdd),
                       raw.crossings(t, v, vdd / 2, rising=False, hysteresis=0.1 * vdd))
    # Skip the power-up of the run, which starts from zero.
    en = raw.crossings(t, wave["v(en_s)"].real, vdd / 2, rising=True)
    en = en[en > EN_AT / 2]
    if len(en) != 1:
        raise spice.SimulationError(f"strobe path: the enable rose {len(en)} times")
    figures = {}

    # settle and duty-cycle error at the wire end while DQS toggles
    # The tree can hold the wire end more than a strobe period behind the pad, so each
    # edge is paired with the pad edge that the first burst's edge count points to.
    lag = max(burst_delay(pad_rise, edges["w16"][0], slots[0]) - STROBE_T / 2, 0.0)
    window = (en[0], TOGGLE_END + FLIGHT + 100e-12)
    rises = paired_delays(pad_rise, edges["w16"][0], window, lag)
    falls = paired_delays(pad_fall, edges["w16"][1], window, lag)
    expected = int((TOGGLE_END + FLIGHT - EN_AT) / STROBE_T) - 2
    if len(rises) < expected or len(falls) < expected:
        spice.log(f"characterise: the strobe gave {len(rises)} rising and {len(falls)} falling edges "
                  f"after its enable where {expected} were due; dqs_rx never settles in this run")
        # A strobe that never settles has no duty cycle to give.
        figures["dqs_settle_ns"] = 1e6
        figures["strobe_toggles"] = 0
        return None, figures
    final_rise = sum(d for _, d in rises[-4:]) / 4
    final_fall = sum(d for _, d in falls[-4:]) / 4
    settled = None
    merged = sorted([(t0, d - final_rise) for t0, d in rises] + [(t0, d - final_fall) for t0, d in falls])
    for k in range(len(merged)):
        if all(abs(error) <= SETTLE_PS * 1e-12 for _, error in merged[k:]):
            settled = merged[k][0]
            break
    figures["dqs_settle_ns"] = (settled - en[0]) * 1e9 if settled is not None else 1e6
    figures["dqs_dcd_ps"] = (final_fall - final_rise) * 1e12

    # A strobe whose pulses come out far too narrow or too wide gives steady delays but
    # no usable clock, so its settle never comes and the bursts below are not timed.
    if abs(figures["dqs_dcd_ps"]) > USABLE_DCD_PS:
        spice.log(f"characterise: the strobe's duty-cycle error is {figures['dqs_dcd_ps']:.1f} ps against "
                  f"{USABLE_DCD_PS:g} ps; dqs_rx never settles in this run")
        figures["dqs_settle_ns"] = 1e6
        figures["strobe_toggles"] = 0
        return None, figures
    figures["strobe_toggles"] = 1
    figures["dqs_path_rise_ps"] = final_rise * 1e12
    figures["dqs_path_fall_ps"] = final_fall * 1e12

    # code 0 through the whole path while DQS toggles, to check the sum below
    steady = {}
    end_a = slots[0][1]
    for name, ref in (("clk_e", pad_rise), ("clk_o", pad_fall)):
        clocks = edges[name][0][edges[name][0] < end_a]
        steady[name] = clocks[-1] - ref[ref < TOGGLE_END + FLIGHT + 50e-12][-1] if len(clocks) else None

    # one burst a code: pad to wire end from the steady toggling, wire end to the clocks from the burst
    table = {}
    swallowed = []
    for code, start, end in slots:
        inside = lambda times: times[(times >= start) & (times < end)]
        r, f = inside(pad_rise), inside(pad_fall)
        if not (len(r) == len(f) == BURST_CYCLES) or not start + 20e-12 < r[0] < start + 150e-12:
            raise spice.SimulationError(f"strobe path: code {code} burst gave {len(r)} rising and "
                                        f"{len(f)} falling crossings at the pad, not {BURST_CYCLES} in place")
        # The first pulse after the park arrives narrow, and the tree at ss with doubled wires
        # or a long line may swallow it, so only the last cycle of the burst is timed, and it
        # must have come through whole.
        counts = {name: (len(inside(edges[name][0])), len(inside(edges[name][1])))
                  for name in ("w16", "clk_e", "clk_o")}
        if any(not BURST_CYCLES - 1 <= count <= BURST_CYCLES for name in counts for count in counts[name]):
            raise spice.SimulationError(f"strobe path: code {code} gave rising and falling edge counts {counts} "
                                        f"for {BURST_CYCLES} strobe cycles")
        if any(count != (BURST_CYCLES, BURST_CYCLES) for count in counts.values()):
            swallowed.append(code)
        last_pulse = inside(edges["w16"][1])[-1] - inside(edges["w16"][0])[-1]
        if not last_pulse > 0.8 * STROBE_T / 2:
            raise spice.SimulationError(f"strobe path: code {code} last strobe pulse is {last_pulse * 1e12:.1f} ps wide")
        last = max(inside(edges[name][k])[-1] for name in ("clk_e", "clk_o") for k in (0, 1))
        if last > end - 10e-12:
            raise spice.SimulationError(f"strobe path: code {code} edges run to the end of the slot")
        wire_rise, wire_fall = inside(edges["w16"][0])[-1], inside(edges["w16"][1])[-1]
        even = final_rise + inside(edges["clk_e"][0])[-1] - wire_rise
        odd = final_fall + inside(edges["clk_o"][0])[-1] - wire_fall
        table[code] = (even * 1e12, odd * 1e12)
        spice.log(f"characterise: strobe code {code}: even {table[code][0]:.2f} ps, odd {table[code][1]:.2f} ps")
    figures["strobe_first_pulse_lost_codes"] = len(swallowed)
    if swallowed:
        spice.log(f"characterise: the first pulse of the burst did not reach the wire end or the slicer clocks at codes "
                  f"{', '.join(str(c) for c in swallowed)}")
    if 0 in table and steady["clk_e"] is not None and steady["clk_o"] is not None:
        figures["strobe_sum_error_ps"] = max(abs(table[0][0] - steady["clk_e"] * 1e12),
                                             abs(table[0][1] - steady["clk_o"] * 1e12))
    return table, figures


# delay line alone

# Every binary code at thermometer level 0, levels 7, 14 and 15, and 127, at which
# the two parts must add up to within ADD_LIMIT_PS. Level 14 is needed because the
# last segment, next to the output stage, steps about 1 ps further than the others.
LINE_CODES = (0, 1, 2, 3, 4, 5, 6, 7, 56, 112, 120, 127)
LINE_WARM = 100e-12
LINE_LEAD = 60e-12
LINE_BEFORE = 40e-12
LINE_TAIL = 40e-12
ADD_LIMIT_PS = 1.0
# The model's strobe path must hold within 5 ps of the transistors.
PATH_LIMIT_PS = 5.0
# Upper estimates of the line's own delay, code 0 and a step, grown by a fifth for
# each added unit of wirescale. A slot whose edges run past its end fails the run.
LINE_DELAY = {"tt": (235e-12, 2.15e-12), "ss": (330e-12, 2.8e-12), "ff": (185e-12, 1.75e-12)}


def recorded_cycle(path, vdd, before):
    """One steady period of the wire end, from LINE_BEFORE ahead of a rising edge, as PWL corners."""
    from fundq import raw
    wave = raw.read_raw(path, names=("v(w16)",))
    t, v = wave["time"].real, wave["v(w16)"].real
    rises = raw.crossings(t, v, vdd / 2, rising=True, hysteresis=0.1 * vdd)
    rises = rises[(rises > EN_AT) & (rises + STROBE_T < before)]
    if len(rises) < 2:
        raise spice.SimulationError(f"the wire end rose {len(rises)} times while DQS toggled, not 2 or more")
    start = rises[-2] - LINE_BEFORE
    pick = (t > start) & (t < start + STROBE_T)
    times = np.concatenate([[start], t[pick], [start + STROBE_T]])
    levels = np.interp(times, t, v)
    keep = simplify(times, levels, REPLAY_TOLERANCE)
    return times[keep] - start, levels[keep]


def line_slots(corner_name, codes, wirescale=1.0):
    """(code, start, end) of a warm-up slot at code 0 and then one slot a code."""
    base, step = LINE_DELAY.get(corner_name, LINE_DELAY["ss"])
    grow = 1 + 0.2 * max(wirescale - 1, 0)
    base, step = base * grow, step * grow
    slots = []
    t = LINE_WARM
    for code in [0] + list(codes):
        length = LINE_LEAD + LINE_BEFORE + STROBE_T / 2 + base + step * code + LINE_TAIL
        slots.append((code, t, t + length))
        t += length
    return slots


def line_stimulus(corner, codes, cycle):
    """The recorded wire-end cycle once a slot, and the codes stepped at each slot's start."""
    from fundq import lane
    vdd = corner.vdd
    slots = line_slots(corner.name, codes, corner.params.get("wirescale", 1.0))
    offsets, levels = cycle
    times, values = [0.0], [levels[0]]
    for _, start, _ in slots:
        times += [start + LINE_LEAD + offset for offset in offsets]
        values += list(levels)
    lines = ["* wire end and delay codes, written by fundq/characterise.py for each run",
             f".param wire_segment_ohm={lane.TAP_OHM:g}",
             replay_source("Bw16", "w16_src", times, values)]
    for bit in range(7):
        steps = [(0.0, 0)] + [(start, bits_of(code, 7)[bit]) for code, start, _ in slots]
        lines.append(pwl_levels(f"Bcd{bit}", f"cd{bit}_src", steps, vdd))
    # Start from zero, because the operating point of the delay line needs gmin stepping.
    lines.append(f".tran {STROBE_TMAX[corner.process] * 1e12:g}p {slots[-1][2] * 1e9:.4f}n uic")
    return "\n".join(lines) + "\n", slots


def line_figures(path, vdd, slots):
    """Rise (wire end to out) and fall (wire end to outb) delay of the line at each code, in ps."""
    from fundq import raw
    wave = raw.read_raw(path, names=("v(w16)", "v(clk_e)", "v(clk_o)"))
    t = wave["time"].real
    edges = {name: [raw.crossings(t, wave[f"v({name})"].real, vdd / 2, rising=rising, hysteresis=0.1 * vdd)
                    for rising in (True, False)] for name in ("w16", "clk_e", "clk_o")}
    delays = {}
    for code, start, end in slots[1:]:
        inside = {name: [e[(e >= start) & (e < end)] for e in pair] for name, pair in edges.items()}
        counts = {name: tuple(len(e) for e in pair) for name, pair in inside.items()}
        if any(count != (1, 1) for count in counts.values()):
            raise spice.SimulationError(f"delay line: code {code} gave rising and falling edge counts {counts} "
                                        "for one strobe pulse")
        (wire_rise,), (wire_fall,) = inside["w16"]
        even = inside["clk_e"][0][0] - wire_rise
        odd = inside["clk_o"][0][0] - wire_fall
        last = max(e[0] for name in ("clk_e", "clk_o") for e in inside[name])
        if not (even > 0 and odd > 0) or last > end - 10e-12:
            raise spice.SimulationError(f"delay line: code {code} edges fall outside the slot")
        delays[code] = (even * 1e12, odd * 1e12)
    return delays


def add_increments(line):
    """Every code's line delay from its thermometer level and its binary part, and the worst miss.

    The thermometer levels are linear between the measured ones. The binary
    part of every level is taken from level 0, because the binary loads sit on
    their own pair of the chain. Every other measured code is compared with
    that sum.
    """
    levels = sorted(code // 8 for code in line if code % 8 == 0)
    if not levels or levels[0] != 0 or levels[-1] != 15 or any(code not in line for code in range(1, 8)):
        raise CharacterisationError("the line needs codes 0 to 7 and 120 to give every code")
    table = {code: () for code in range(128)}
    for side in (0, 1):
        thermometer = np.interp(np.arange(16), levels, [line[8 * m][side] for m in levels])
        for code in range(128):
            binary = line[code & 7][side] - line[0][side]
            table[code] += (float(thermometer[code >> 3] + binary),)
    checked = [code for code in line if code >= 8 and code % 8]
    if not checked:
        raise CharacterisationError("no measured code checks the sum of the line's two parts")
    error = max(abs(table[code][side] - line[code][side]) for code in checked for side in (0, 1))
    return table, error


# narrowest pulse through the line

# A wide reference pulse gives the line's delay, and then high pulses and low pulses
# of each width follow, one to a slot. The transient starts from the zero state,
# so the reference comes after a warm-up. The widths run past the strobe's half
# period (83.3 ps), because a mismatch draw can need more than the 56 ps that the
# lane's own draw reads at ss. A second run steps by 1 ps below the first width
# that passed, because the model's assertion holds the strobe to this figure.
LINE_PULSE_WIDTHS = tuple(width * 1e-12 for width in range(24, 105, 8))
LINE_PULSE_FINE_STEP = 1e-12
LINE_PULSE_WARM = 800e-12
LINE_PULSE_REFERENCE = 160e-12
LINE_PULSE_SLOT = 300e-12


def line_pulse_estimate(corner):
    """Upper estimate of the line's delay at code 127."""
    base, step = LINE_DELAY.get(corner.name, LINE_DELAY["ss"])
    grow = 1 + 0.2 * max(corner.params.get("wirescale", 1.0) - 1, 0)
    return (base + 127 * step) * grow


def line_pulse_stimulus(corner, widths=LINE_PULSE_WIDTHS):
    """The line's input; returns the deck's lines and each test pulse's (width, high, start)."""
    vdd = corner.vdd
    estimate = line_pulse_estimate(corner)
    changes = [(0.0, 0), (LINE_PULSE_WARM, 1), (LINE_PULSE_WARM + LINE_PULSE_REFERENCE, 0)]
    pulses = []
    t = LINE_PULSE_WARM + LINE_PULSE_REFERENCE + LINE_PULSE_SLOT
    for high in (True, False):
        if not high:
            changes.append((t, 1))
            t += LINE_PULSE_SLOT
        for width in widths:
            pulses.append((width, high, t))
            changes += [(t, int(high)), (t + width, int(not high))]
            t += LINE_PULSE_SLOT
    stop = t + estimate
    lines = ["* pulses, written by fundq/characterise.py for each run",
             pwl_levels("Bin", "in_src", changes, vdd, STROBE_EDGE),
             f".tran {STROBE_TMAX[corner.process] * 1e12:g}p {stop * 1e9:.4f}n uic"]
    return "\n".join(lines) + "\n", pulses, estimate


def line_pulse_figures(path, vdd, pulses, estimate):
    """Narrowest width from which every wider pulse of both kinds reaches both outputs whole, in ps."""
    from fundq import raw
    wave = raw.read_raw(path, names=("v(in)", "v(out)", "v(outb)"))
    t = wave["time"].real
    edges = {name: [raw.crossings(t, wave[f"v({name})"].real, vdd / 2, rising=rising, hysteresis=0.1 * vdd)
                    for rising in (True, False)] for name in ("in", "out", "outb")}

    # line delay from the reference pulse
    rises = edges["out"][0]
    rises = rises[(rises > LINE_PULSE_WARM + estimate / 2) & (rises < LINE_PULSE_WARM + estimate)]
    if len(rises) != 1:
        raise spice.SimulationError(f"delay line: the reference pulse gave {len(rises)} rising edges at out "
                                    f"between {estimate / 2 * 1e12:.0f} and {estimate * 1e12:.0f} ps, not 1")
    delay = rises[0] - LINE_PULSE_WARM

    carried = {}
    for width, high, start in pulses:
        low, top = start + delay - 100e-12, start + delay + LINE_PULSE_SLOT - 100e-12
        counts = [len(e[(e >= low) & (e < top)]) for name in ("out", "outb") for e in edges[name]]
        carried[(width, high)] = counts == [1, 1, 1, 1]
    widths = sorted({width for width, _, _ in pulses})
    passing = [w for w in widths if all(carried[(v, high)] for v in widths if v >= w for high in (True, False))]
    if not passing:
        raise spice.SimulationError(f"delay line: no pulse of up to {widths[-1] * 1e12:g} ps "
                                    "reached both outputs at code 127")
    return {"delay_min_pulse_ps": min(passing) * 1e12, "line_pulse_delay_ps": delay * 1e12}


def measure_line_pulse(corner, folder):
    """Narrowest high and low pulse that the lane's line carries at code 127."""
    folder = prepare(folder, corner)
    spice.log(f"characterise: narrowest pulse through the delay line at {corner.name}")
    stimulus, pulses, estimate = line_pulse_stimulus(corner)
    (folder / "line_pulse_stimulus.spice").write_text(stimulus)
    spice.run(spice.ROOT / "benches" / "char_line_pulse.sp", folder, expect=["line_pulse_done"])
    coarse = line_pulse_figures(folder / "line_pulse.raw", corner.vdd, pulses, estimate)

    # the same deck again, in 1 ps steps below the narrowest coarse width that passed
    widths = fine_widths(coarse["delay_min_pulse_ps"] * 1e-12)
    if not widths:
        return coarse
    fine = prepare(folder / "fine", corner)
    stimulus, pulses, estimate = line_pulse_stimulus(corner, widths)
    (fine / "line_pulse_stimulus.spice").write_text(stimulus)
    spice.run(spice.ROOT / "benches" / "char_line_pulse.sp", fine, expect=["line_pulse_done"])
    try:
        found = line_pulse_figures(fine / "line_pulse.raw", corner.vdd, pulses, estimate)
    except spice.SimulationError as error:
        if "no pulse" not in str(error):
            raise
        return coarse
    return {**coarse, "delay_min_pulse_ps": found["delay_min_pulse_ps"]}


def fine_widths(coarse):
    """Widths in LINE_PULSE_FINE_STEP below a coarse width that passed, down to the coarse width before it."""
    index = LINE_PULSE_WIDTHS.index(min(LINE_PULSE_WIDTHS, key=lambda width: abs(width - coarse)))
    if index == 0:
        return ()
    below = LINE_PULSE_WIDTHS[index - 1]
    count = int(round((LINE_PULSE_WIDTHS[index] - below) / LINE_PULSE_FINE_STEP))
    return tuple(below + k * LINE_PULSE_FINE_STEP for k in range(1, count))


# slicer and ZQ comparator trip points

# Trim codes measured on xse; the table is linear in the magnitude between them.
# With the lane's mismatch draw (seed 1) calibration settles between 4 and 16 at every
# corner and only passes through the larger codes, where the trim is far from the
# offset, so 32 is not measured. A draw with a larger offset needs it back.
TRIM_MAGNITUDES = (0, 4, 16, 63)
SEARCH_PERIOD = 166.667e-12
SEARCH_FIRST = 100e-12
SEARCH_START_V = 0.128
SEARCH_STEPS = 9
SEARCH_TMAX = 2e-12


def trim_bits(signed):
    """trim0..trim6 of a signed trim value: magnitude in bits 0 to 5, sign in bit 6."""
    magnitude = abs(signed)
    if magnitude > 63:
        raise CharacterisationError(f"trim {signed} is out of range")
    return bits_of(magnitude, 6) + [1 if signed < 0 else 0]


def slicer_searches():
    """(name, instance, signed trim, reference) of every search in the deck."""
    searches = [("se", "xse", 0, "data"), ("so", "xso", 0, "data"), ("zq", "xzq", 0, "zq")]
    for magnitude in TRIM_MAGNITUDES[1:]:
        searches.append((f"p{magnitude}", "xse", magnitude, "data"))
        searches.append((f"m{magnitude}", "xse", -magnitude, "data"))
    return searches


def slicer_deck(searches):
    period, first = SEARCH_PERIOD, SEARCH_FIRST
    lines = ["* searches, written by fundq/characterise.py for each run"]
    points = [(0.0, SEARCH_START_V)]
    for k in range(SEARCH_STEPS):
        t = first + (2 + k) * period
        points += [(t - 1e-12, SEARCH_START_V / 2 ** k), (t + 1e-12, SEARCH_START_V / 2 ** (k + 1))]
    lines.append(stimulus_source("Bstep", "step", points))
    for index, (name, instance, signed, reference) in enumerate(searches):
        clock = f"ck{index // 2}"
        if index % 2 == 0:
            lines.append(f"Xck{index // 2} 0 vddb ckm{(index // 2) % 3} {clock} INVx2_ASAP7_75t_R")
        ties = " ".join("hi" if bit else "lo" for bit in trim_bits(signed))
        lines += [f"Xsearch_{name} q_{name} src_{name} ref_{reference} vdds window_a window_b step search",
                  f"Rin_{name} src_{name} inp_{name} 30",
                  f"Xpad_{name} inp_{name} pad" if reference == "data" else
                  f"Cw_inp_{name} inp_{name} 0 '0.15f*wirescale*cscale'",
                  f"Rref_{name} ref_{reference} inm_{name} '4k*rscale'",
                  f"Cref_{name} inm_{name} 0 '1p*cscale'",
                  f".ic v(inm_{name})='{'0.7' if reference == 'data' else '0.5'}*vdd'",
                  f"Xs_{name} inp_{name} inm_{name} {clock} {ties} lo q_{name} qb_{name} vdds 0 slicer_{instance}",
                  f"Xload_{name} 0 vddb q_{name} ql_{name} INVx2_ASAP7_75t_R"]
    saved = " ".join(f"v(src_{name})" for name, *_ in searches)
    lines.append(f".save {saved} v(ref_data) v(ref_zq)")
    stop = first + (SEARCH_STEPS + 2) * period
    lines.append(f".tran {SEARCH_TMAX * 1e12:g}p {stop * 1e9:.4f}n 0 {SEARCH_TMAX * 1e12:g}p uic")
    return "\n".join(lines) + "\n", first + (SEARCH_STEPS + 1.5) * period + 70e-12


def measure_slicers(corner, folder, draw=None):
    """Trip points at trim 0 of xse, xso and xzq, and of xse at the trim codes of the table."""
    folder = prepare(folder, corner, draw)
    searches = slicer_searches()
    deck, at = slicer_deck(searches)
    (folder / "slicer_searches.spice").write_text(deck)
    spice.log(f"characterise: {len(searches)} slicer searches at {corner.name}")
    spice.run(spice.ROOT / "benches" / "char_slicer.sp", folder, timeout=3600, expect=["slicer_done"])
    return slicer_trips(folder / "char_slicer.raw", searches, at)


def slicer_trips(path, searches, at):
    """Input differential that each search settled on, at time at."""
    from fundq import raw
    names = [f"v(src_{name})" for name, *_ in searches] + ["v(ref_data)", "v(ref_zq)"]
    wave = raw.read_raw(path, names=names)
    t = wave["time"].real
    trip = {}
    for name, _, _, reference in searches:
        value = raw.interpolate(t, wave[f"v(src_{name})"].real, at) - raw.interpolate(t, wave[f"v(ref_{reference})"].real, at)
        trip[name] = float(value)
        if not abs(value) < 0.9 * 2 * SEARCH_START_V:
            raise spice.SimulationError(f"slicer search {name} ran to the end of its range ({value * 1e3:.1f} mV)")
    return trip




def trim_table(trip):
    """trim_v by signed code, linear in the magnitude between the measured codes of each sign.

    The shift is measured at the single-bit codes and at 63 because the trim
    compresses at large codes, so the bits do not add.
    """
    table = []
    for signed in range(-63, 64):
        sign = "m" if signed < 0 else "p"
        shifts = [0.0] + [trip[f"{sign}{m}"] - trip["se"] for m in TRIM_MAGNITUDES[1:]]
        table.append(float(np.interp(abs(signed), TRIM_MAGNITUDES, shifts)))
    table[63] = 0.0
    return table


# clock-to-sample delay of the lane's slicers

# Each search moves one data edge against the slicer's clock edge, a cycle at a
# time, by a step that halves every cycle: later when the slicer saw the new
# level, earlier when it saw the old one. The edge steps between the slicer's
# trip point at trim 0 plus and minus the overdrive, so it ends where the
# decision flips. Times are from the rising edge of the bench clock source.
SAMPLE_PERIOD = 166.667e-12
SAMPLE_FIRST = 150e-12
SAMPLE_LEAD = 30e-12
SAMPLE_START = 32e-12
SAMPLE_FIRST_STEP = 16e-12
SAMPLE_STEPS = 8
SAMPLE_RETURN = 100e-12
SAMPLE_WINDOW_A = 105e-12
SAMPLE_WINDOW_B = 122e-12
SAMPLE_EDGE = 20e-12
SAMPLE_OVERDRIVE_V = 0.020
SAMPLE_TMAX = 0.5e-12
SAMPLE_LOADS = {"xse": 2, "xso": 1}


def sample_searches():
    """(name, instance, data edge polarity) of every search in the deck."""
    return [("er", "xse", 1), ("ef", "xse", -1), ("or", "xso", 1), ("of", "xso", -1)]


def sample_deck(searches, trip):
    """Clock drivers, data sources and slicers of the sampling searches, and the final cycle's clock edge."""
    period = SAMPLE_PERIOD
    lines = ["* sampling searches, written by fundq/characterise.py for each run"]

    # bench clock at 6 GHz, and the search windows from the second cycle on
    lines += [f"Bck ckraw 0 V='vdd*(1 - trapezoid(cycle_phase(time, {SAMPLE_FIRST:.6e}, {period:.6e}), "
              f"12p, 12p, {period / 2 - 12e-12:.6e}))'",
              "Xckroot 0 vddb ckraw ckn INVx4_ASAP7_75t_R"]
    for window, at in (("window_a", SAMPLE_WINDOW_A), ("window_b", SAMPLE_WINDOW_B)):
        lines.append(f"B{window} {window} 0 V='trapezoid(cycle_phase(time, {SAMPLE_FIRST + period + at:.6e}, "
                     f"{period:.6e}), 2p, 2p, 12p)'")

    # step of each cycle's move, in V where 1 mV stands for 1 ps
    points = [(0.0, SAMPLE_FIRST_STEP * 1e9)]
    for k in range(1, SAMPLE_STEPS):
        t = SAMPLE_FIRST + k * period + SAMPLE_WINDOW_B + 20e-12
        points += [(t - 1e-12, SAMPLE_FIRST_STEP / 2 ** (k - 1) * 1e9), (t + 1e-12, SAMPLE_FIRST_STEP / 2 ** k * 1e9)]
    lines.append(stimulus_source("Bstep", "step", points))
    for name, instance, polarity in searches:
        offset = trip["se" if instance == "xse" else "so"]
        delay = f"({SAMPLE_START:.6e} + v(held_{name})*1e-9)"
        phase = f"cycle_phase(time, {SAMPLE_FIRST - SAMPLE_LEAD:.6e}, {period:.6e})"
        rise = f"{SAMPLE_LEAD:.6e} + {delay} - {SAMPLE_EDGE / 2:.6e}"
        width = f"{SAMPLE_RETURN:.6e} - {delay} - {SAMPLE_EDGE / 2:.6e}"
        shape = f"(2*trapezoid({phase} - ({rise}), {SAMPLE_EDGE:.6e}, {SAMPLE_EDGE:.6e}, {width}) - 1)"
        lines += [f"* search {name}: {instance}, {'rising' if polarity > 0 else 'falling'} data edge",
                  f"Xckd_{name} 0 vddb ckn ckd_{name} INVx4_ASAP7_75t_R",
                  f"Nckn_{name} ck_{name} ckd_{name} 0 0 nmos_rvt l=20n nfin=8",
                  f"Nckp_{name} ck_{name} ckd_{name} vdds vdds pmos_rvt l=20n nfin=13",
                  f"Cw_ck_{name} ck_{name} 0 '0.15f*wirescale*cscale'"]
        for load in range(SAMPLE_LOADS[instance]):
            lines += [f"Nld{load}n_{name} ld{load}_{name} ck_{name} 0 0 nmos_rvt l=20n nfin=2",
                      f"Nld{load}p_{name} ld{load}_{name} ck_{name} vdds vdds pmos_rvt l=20n nfin=2"]
        sign = "+" if polarity > 0 else "-"
        lines += [f"Vpol_{name} pol_{name} 0 {polarity}",
                  f"Xsearch_{name} q_{name} held_{name} vdds window_a window_b step pol_{name} edge_search",
                  f"Bsrc_{name} src_{name} 0 V='v(ref_data) + {offset:.6e} {sign} {SAMPLE_OVERDRIVE_V:g}*{shape}'",
                  f"Rin_{name} src_{name} inp_{name} 30",
                  f"Xpad_{name} inp_{name} pad",
                  f"Rref_{name} ref_data inm_{name} '4k*rscale'",
                  f"Cref_{name} inm_{name} 0 '1p*cscale'",
                  f".ic v(inm_{name})='0.7*vdd'",
                  f"Xs_{name} inp_{name} inm_{name} ck_{name} lo lo lo lo lo lo lo lo q_{name} qb_{name} vdds 0 "
                  f"slicer_{instance}",
                  f"Xload_{name} 0 vddb q_{name} ql_{name} INVx2_ASAP7_75t_R"]
    saved = " ".join(f"v(inp_{name}) v(inm_{name}) v(ck_{name}) v(held_{name})" for name, *_ in searches)
    lines.append(f".save {saved}")
    last = SAMPLE_FIRST + (SAMPLE_STEPS + 1) * period
    stop = last + period
    lines.append(f".tran {SAMPLE_TMAX * 1e12:g}p {stop * 1e9:.4f}n 0 {SAMPLE_TMAX * 1e12:g}p uic")
    return "\n".join(lines) + "\n", last


def measure_sampling(corner, folder, trip, draw=None):
    """Clock-to-sample delay of xse and xso, each the mean over a rising and a falling data edge, in ps."""
    return run_sampling(corner, prepare(folder, corner, draw), trip)


def run_sampling(corner, folder, trip):
    """The sampling searches in a prepared folder, whose mismatch.spice holds slicer_xse and slicer_xso."""
    searches = sample_searches()
    deck, last = sample_deck(searches, trip)
    (folder / "sample_searches.spice").write_text(deck)
    spice.log(f"characterise: {len(searches)} sampling searches at {corner.name}")
    spice.run(spice.ROOT / "benches" / "char_sample.sp", folder, timeout=3600, expect=["sample_done"])
    from fundq import raw
    names = [f"v({node}_{name})" for name, *_ in searches for node in ("inp", "inm", "ck", "held")]
    wave = raw.read_raw(folder / "char_sample.raw", names=names)
    found = {}
    for name, instance, polarity in searches:
        offset = trip["se" if instance == "xse" else "so"]
        found[name] = sample_delay(wave["time"].real, (wave[f"v(inp_{name})"] - wave[f"v(inm_{name})"]).real,
                                   wave[f"v(ck_{name})"].real, wave[f"v(held_{name})"].real, offset, polarity,
                                   corner.vdd, last, name)
        spice.log(f"characterise: search {name} settled {found[name]:.2f} ps after the clock edge")
    return {"even": (found["er"] + found["ef"]) / 2, "odd": (found["or"] + found["of"]) / 2,
            "even_split": found["er"] - found["ef"], "odd_split": found["or"] - found["of"]}


def sample_delay(t, v, clock, held, trip, polarity, vdd, last, name="search"):
    """Data edge of the final cycle at the slicer's trip point less the clock pin's rising edge, in ps.

    `last` is the final cycle's rising edge of the bench clock source. The
    search must end inside its range, which the held edge shift shows.
    """
    t = np.asarray(t, dtype=float)
    reach = 2 * SAMPLE_FIRST_STEP - SAMPLE_FIRST_STEP / 2 ** (SAMPLE_STEPS - 2)
    shift = float(np.interp(last, t, held)) * 1e-9
    if not abs(shift) < reach:
        raise spice.SimulationError(f"sampling search {name} ran to the end of its range "
                                    f"({shift * 1e12:+.1f} ps from its start)")
    from fundq import raw
    clocks = raw.crossings(t, clock, vdd / 2, rising=True, hysteresis=0.1 * vdd)
    clocks = clocks[(clocks > last - SAMPLE_LEAD) & (clocks < last + SAMPLE_PERIOD / 2)]
    edges = raw.crossings(t, np.asarray(v) - trip, 0.0, rising=polarity > 0, hysteresis=SAMPLE_OVERDRIVE_V / 2)
    edges = edges[(edges > last - SAMPLE_LEAD) & (edges < last + SAMPLE_RETURN)]
    if len(clocks) != 1 or len(edges) != 1:
        raise spice.SimulationError(f"sampling search {name}: {len(clocks)} clock edges and {len(edges)} data "
                                    "edges in its final cycle, one of each is needed")
    return float((edges[0] - clocks[0]) * 1e12)


# channel pulse responses

PULSE_STEP = 2e-12
PULSE_LAUNCH = 100e-12
PULSE_SPAN = 4e-9
PULSE_EDGE = 20e-12


def pulse_stimulus(corner):
    """One low bit on the driven line, high before and after it."""
    ui = 1 / 12e9
    stop = PULSE_LAUNCH + PULSE_SPAN
    lines = ["* pulse stimulus, written by fundq/characterise.py for each run",
             pwl_levels("Bbit", "bit", [(0.0, 1), (PULSE_LAUNCH, 0), (PULSE_LAUNCH + ui, 1)], corner.vdd, PULSE_EDGE),
             f".tran {PULSE_STEP * 1e12 / 2:g}p {stop * 1e9:.4f}n"]
    return "\n".join(lines) + "\n"


def measure_pulses(corner, folder):
    """Victim, near and far aggressor responses at the receive pad to one low bit."""
    from fundq import channel
    folder = spice.prepare(folder, corner)
    (folder / "pulse_stimulus.spice").write_text(pulse_stimulus(corner))
    spice.log(f"characterise: channel pulse responses at {corner.name}")
    spice.run(spice.ROOT / "benches" / "char_pulse.sp", folder, expect=["pulse_done"])
    time, data = channel.read_table(folder / "pulse.txt", ["v(rx_main)", "v(rx_near)", "v(rx_far)"])
    samples = PULSE_LAUNCH + np.arange(0, PULSE_SPAN - PULSE_STEP / 2, PULSE_STEP)
    if samples[-1] > time[-1]:
        raise spice.SimulationError("pulse run ends before its last sample")
    before = time < PULSE_LAUNCH - PULSE_EDGE
    values = {}
    for name, key in (("pulse_v", "v(rx_main)"), ("xtalk_near_v", "v(rx_near)"), ("xtalk_far_v", "v(rx_far)")):
        rest = float(np.mean(data[key][before]))
        values[name] = (np.interp(samples, time, data[key]) - rest).tolist()
        if name == "pulse_v":
            values["high_v"] = rest
    values["pulse_step_ps"] = PULSE_STEP * 1e12
    if not min(values["pulse_v"]) < -0.05:
        raise spice.SimulationError("the victim's pulse barely reaches the receive pad")
    return values


# impedance at the trained codes

def measure_impedance(corner, folder, code_pd, code_pu):
    """Pull-down and termination impedance over 0.2 to 0.8 VDDQ at the given codes."""
    from fundq import impedance
    folder = spice.prepare(folder, corner)
    lines = ["* leg codes, written by fundq/characterise.py for each run; pull-up bits are active low"]
    for k, bit in enumerate(bits_of(code_pd, 6)):
        lines.append(f"Vcpd{k} cpd{k} 0 {corner.vdd * bit:g}")
    for k, bit in enumerate(bits_of(code_pu, 6)):
        lines.append(f"Vcpu{k} cpu{k} 0 {corner.vdd * (1 - bit):g}")
    (folder / "z_codes.spice").write_text("\n".join(lines) + "\n")
    spice.log(f"characterise: impedance at pull-down code {code_pd}, pull-up code {code_pu}")
    spice.run(spice.ROOT / "benches" / "char_z.sp", folder, expect=["z_done"])
    return impedance.figures(folder / "z.txt", corner.vdd)


# div8 and demux8

RX_T = 2 / 12e9
RX_FIRST = 100e-12
RX_EN = 150e-12
# Enough for two ck8 rising edges after the restart and one whole word pair between them
RX_CYCLES = 13
RX_SLICER_PS = 40e-12
RX_EDGE = 12e-12
RX_TMAX = 2e-12
RX_MARGIN_SPAN = 48e-12
# Bisection down to 2 ps, five runs after the nominal one
RX_MARGIN_STEP = 2e-12


def rxdig_stimulus(corner, high=RX_T / 2, cycles=RX_CYCLES):
    """Strobe with the given high time, slicer data and enable, each source inverted for its kit inverter."""
    from fundq import prbs
    vdd = corner.vdd
    half = high
    out = [(0.0, 0)]
    for k in range(cycles):
        out += [(RX_FIRST + k * RX_T, 1), (RX_FIRST + k * RX_T + half, 0)]
    bits = prbs.prbs7_bits(2 * cycles)
    even, odd = bits[0::2], bits[1::2]
    # Keep the even data inside a shortened high time, so that only the word load can part the words.
    even_at = min(RX_SLICER_PS, half / 2)
    even_changes = [(0.0, even[0])] + [(RX_FIRST + k * RX_T + even_at, even[k]) for k in range(cycles)]
    odd_changes = [(0.0, odd[0])] + [(RX_FIRST + k * RX_T + half + RX_SLICER_PS, odd[k]) for k in range(cycles)]
    invert = lambda changes: [(t, 1 - level) for t, level in changes]
    lines = ["* strobe, data and enable, written by fundq/characterise.py for each run",
             pwl_levels("Bout", "out_src", invert(out), vdd, RX_EDGE),
             pwl_levels("Boutb", "outb_src", out, vdd, RX_EDGE),
             pwl_levels("Beven", "even_src", invert(even_changes), vdd, RX_EDGE),
             pwl_levels("Bodd", "odd_src", invert(odd_changes), vdd, RX_EDGE),
             pwl_levels("Ben", "en_src", [(0.0, 1), (RX_EN, 0)], vdd, RX_EDGE)]
    stop = RX_FIRST + cycles * RX_T
    lines.append(f".tran {RX_TMAX * 1e12:g}p {stop * 1e9:.4f}n 0 {RX_TMAX * 1e12:g}p uic")
    return "\n".join(lines) + "\n", even, odd


def find_words(words, stream):
    """Offset in stream at which the words are consecutive 8-bit chunks, q0 first, or None."""
    for start in range(len(stream) - 8 * len(words) + 1):
        if all(words[k] == stream[start + 8 * k:start + 8 * k + 8] for k in range(len(words))):
            return start
    return None


def run_rxdig(corner, folder, high=RX_T / 2, cycles=RX_CYCLES):
    """One transient of the div8 and demux8 testbench; returns the waves and the two data streams."""
    from fundq import raw
    folder = prepare(folder, corner)
    stimulus, even, odd = rxdig_stimulus(corner, high, cycles)
    (folder / "rxdig_stimulus.spice").write_text(stimulus)
    spice.run(spice.ROOT / "benches" / "char_rxdig.sp", folder, expect=["rxdig_done"])
    names = ["v(out)", "v(outb)", "v(en8)", "v(ck8)", "v(ck8e)"] + [f"v({side}{k})" for side in "eo" for k in range(8)]
    return raw.read_raw(folder / "rxdig.raw", names=names), even, odd


def measure_rxdig(corner, folder):
    """div8 restart and clock delay, and the demux8 timing margins."""
    from fundq import raw
    folder = Path(folder)
    spice.log(f"characterise: div8 and demux8 at {corner.name}")
    wave, even, odd = run_rxdig(corner, folder)
    figures = rxdig_figures(wave, corner.vdd, even, odd)

    # Stop the search runs within a strobe cycle after the second ck8 rising edge, where
    # the first whole word pair is taken, because the high time does not move ck8.
    t = wave["time"].real
    ck8 = raw.crossings(t, wave["v(ck8)"].real, corner.vdd / 2, rising=True, hysteresis=0.1 * corner.vdd)
    ck8 = ck8[ck8 > RX_EN]
    cycles = min(RX_CYCLES, int((ck8[1] - RX_FIRST) / RX_T) + 1)

    # Shortest strobe high time that keeps the words together. The even demux8 retimes
    # its ck8 sample from the rising edge onto its falling edge, and the odd one
    # loads its word on the falling edge, so both part below it.
    def aligned(high):
        spice.log(f"characterise: demux8 with a strobe high time of {high * 1e12:.2f} ps, {cycles} cycles")
        run_wave, run_even, run_odd = run_rxdig(corner, folder / "duty", high, cycles)
        return pair_offset(run_wave, corner.vdd, run_even, run_odd) == 0

    margin, found = sampling_margin(aligned, RX_T / 2, RX_MARGIN_SPAN, RX_MARGIN_STEP,
                                    nominal_aligned=figures["demux8_pair_offset_bits"] == 0)
    figures["demux8_ck8_sampling_margin_ps"] = margin * 1e12
    figures["demux8_ck8_margin_found"] = float(found)
    figures["demux8_margin_ps"] = margin * 1e12
    figures["demux8_search_cycles"] = cycles
    return figures


def sampling_margin(aligned, nominal, span, step, nominal_aligned=None):
    """How far the strobe's falling edge can move early from nominal before the even and odd words part.

    aligned(high) runs the testbench with that strobe high time; nominal_aligned,
    when given, is its answer at the nominal high time from a run already made.
    The result is negative when the words are already apart at the nominal high
    time. When they never part within span, span is returned with found False.
    The search ends when the boundary is bracketed within step.
    """
    # Skip the far end of the span, because every run costs about a CPU minute at ss.
    # A search that never moves off the end reports the span, not found.
    if nominal_aligned is None:
        nominal_aligned = aligned(nominal)
    if nominal_aligned:
        inside, outside = nominal, nominal - span
    else:
        inside, outside = nominal + span, nominal
    far = outside if inside == nominal else inside
    while abs(inside - outside) > step * (1 + 1e-6):
        middle = (inside + outside) / 2
        if aligned(middle):
            inside = middle
        else:
            outside = middle
    found = min(abs(inside - far), abs(outside - far)) > 0
    return nominal - (inside + outside) / 2, found


def pair_offset(wave, vdd, even, odd):
    """Bits by which the even words lead the odd ones in their streams, or None when a side is not its stream."""
    from fundq import raw
    t = wave["time"].real
    ck8 = raw.crossings(t, wave["v(ck8)"].real, vdd / 2, rising=True, hysteresis=0.1 * vdd)
    ck8 = ck8[ck8 > RX_EN]
    words = {"e": [], "o": []}
    for c in ck8[1:]:
        for side in words:
            words[side].append([int(raw.interpolate(t, wave[f"v({side}{k})"].real, c - 5e-12) > vdd / 2)
                                for k in range(8)])
    if not words["e"]:
        return None
    even_at, odd_at = find_words(words["e"], even), find_words(words["o"], odd)
    if even_at is None or odd_at is None:
        return None
    return even_at - odd_at


def rxdig_figures(wave, vdd, even, odd):
    from fundq import raw
    t = wave["time"].real
    edge = lambda name, rising: raw.crossings(t, wave[f"v({name})"].real, vdd / 2, rising=rising, hysteresis=0.1 * vdd)
    out_rise = edge("out", True)
    outb_fall = edge("outb", False)
    ck8_rise, ck8_fall = edge("ck8", True), edge("ck8", False)

    # Skip the power-up of the run, which starts from zero.
    en = edge("en8", True)
    en = en[en > RX_EN / 2]
    if len(en) == 1:
        ck8_rise, ck8_fall = ck8_rise[ck8_rise > en[0]], ck8_fall[ck8_fall > en[0]]
    if len(en) != 1 or len(ck8_rise) < 2 or not len(ck8_fall):
        raise spice.SimulationError(f"div8 gave {len(ck8_rise)} ck8 rising edges after its enable, not 2 or more")
    periods = np.diff(ck8_rise)
    if not np.all(np.abs(periods - 8 * RX_T) < 2e-12):
        raise spice.SimulationError(f"div8's ck8 periods are {', '.join(f'{p * 1e12:.1f}' for p in periods)} ps, "
                                    "not eight strobe periods")
    figures = {}

    # restart and clock delay
    figures["div8_restart_cycles"] = int(np.count_nonzero((out_rise > en[0]) & (out_rise < ck8_rise[0])))
    rising = [c - out_rise[out_rise < c][-1] for c in ck8_rise]
    falling = [c - out_rise[out_rise < c][-1] for c in ck8_fall]
    if not max(rising) - min(rising) < 2e-12 or not max(falling) - min(falling) < 2e-12 or not max(rising) < RX_T / 2:
        raise spice.SimulationError("div8's clock delay is not one stable value under half a strobe period")
    figures["div8_ck8_ps"] = float(np.mean(rising)) * 1e12
    figures["div8_ck8_fall_ps"] = float(np.mean(falling)) * 1e12

    # div8's early ck8 against the edge on which both demux8 sample it
    early_rise, early_fall = edge("ck8e", True), edge("ck8e", False)
    early_rise, early_fall = early_rise[early_rise > en[0]], early_fall[early_fall > en[0]]
    if not len(early_rise) or not len(early_fall):
        raise spice.SimulationError("div8's early ck8 did not rise and fall after its enable")
    if not all(np.any(np.abs(ck8_fall - RX_T - e) < RX_T / 2) for e in early_fall):
        raise spice.SimulationError("div8's early ck8 does not lead ck8 by one strobe cycle")
    figures["div8_ck8e_ps"] = float(np.mean([c - out_rise[out_rise < c][-1] for c in early_rise])) * 1e12
    figures["div8_ck8e_fall_ps"] = float(np.mean([c - out_rise[out_rise < c][-1] for c in early_fall])) * 1e12
    changes = np.concatenate([early_rise, early_fall])
    figures["demux8_ck8_margin_ps"] = min(float(np.min(np.abs(outb_fall - c))) for c in changes) * 1e12

    # words at the FIFO's ck8 rising edges, and how close a word change comes to them
    words = {"e": [], "o": []}
    word_margin = 1.0
    for c in ck8_rise[1:]:
        for side in ("e", "o"):
            bits = []
            for k in range(8):
                v = wave[f"v({side}{k})"].real
                bits.append(int(raw.interpolate(t, v, c - 5e-12) > vdd / 2))
                moves = np.concatenate([raw.crossings(t, v, vdd / 2, rising=r, hysteresis=0.1 * vdd) for r in (True, False)])
                if len(moves):
                    word_margin = min(word_margin, float(np.min(np.abs(moves - c))))
            words[side].append(bits)
    figures["demux8_word_margin_ps"] = word_margin * 1e12
    for side, stream in (("e", even), ("o", odd)):
        if not words[side] or find_words(words[side], stream) is None:
            raise spice.SimulationError(f"demux8 {side}: words {words[side]} are not consecutive bytes of its stream")
    figures["demux8_edge_margin_ps"] = min(figures["demux8_ck8_margin_ps"], figures["demux8_word_margin_ps"])
    figures["demux8_pair_offset_bits"] = pair_offset(wave, vdd, even, odd)
    return figures


# serializer jitter

SER_UI = 1 / 12e9
SER_T0 = 100e-12
SER_LAUNCH = 30e-12
SER_EDGE = 15e-12
SER_LEAD_BYTES = 1
SER_BYTES = 3
# A stretch of PRBS7 with isolated bits and a run of seven, 14 edges in 24 bits
SER_OFFSET = 110
SER_TMAX = 2e-12
# the strobe pattern, high in the even UIs
SER_STROBE = [1, 0] * 4
# the DQ serializers and the DQS transmitter under their lane names, so that they take the lane's draw
SER_INSTANCES = [("xser", "ser2to1"), ("xmain", "ser4to1"), ("xpost", "ser4to1"),
                 ("xsers", "ser2to1"), ("xmains", "ser4to1"), ("xpres", "predriver"), ("xdrvs", "driver"),
                 ("xpresb", "predriver"), ("xdrvsb", "driver")]
# pull-down and pull-up codes of the DQS drivers, the first lane's codes of each process
SER_DRIVER_CODES = {"tt": (24, 18), "ss": (50, 45), "ff": (8, 6)}
DRIVER_CIRCUIT = spice.ROOT / "circuits" / "driver.sp"


def ser_stimulus(corner):
    from fundq import bitorder, prbs
    vdd = corner.vdd
    bits = [0] * (8 * SER_LEAD_BYTES) + prbs.prbs7_bits(8 * SER_BYTES, offset=SER_OFFSET) + [0] * 16
    data = bitorder.bytes_for_stream(bits)
    count = len(data)
    invert = lambda changes: [(t, 1 - level) for t, level in changes]
    clock = lambda first, period, cycles: [(0.0, 0)] + [c for k in range(cycles) for c in
                                                        ((first + k * period, 1), (first + k * period + period / 2, 0))]
    lines = ["* clocks and bytes, written by fundq/characterise.py for each run"]
    ck = clock(SER_T0, 8 * SER_UI, count + 1)
    lines.append(pwl_levels("Bck", "ck_s", invert(ck), vdd, SER_EDGE))
    lines.append(pwl_levels("Bckb", "ckb_s", ck, vdd, SER_EDGE))
    for k, name in enumerate(["ph0", "ph90"]):
        phase = clock(SER_T0 + k * SER_UI, 4 * SER_UI, 2 * count + 2)
        lines.append(pwl_levels(f"B{name}", f"{name}_s", invert(phase), vdd, SER_EDGE))
        lines.append(pwl_levels(f"B{['ph180', 'ph270'][k]}", f"{['ph180', 'ph270'][k]}_s", phase, vdd, SER_EDGE))
    for bit in range(8):
        levels = [(0.0, data[0] >> bit & 1)] + [(SER_T0 + n * 8 * SER_UI + SER_LAUNCH + SER_EDGE / 2, data[n] >> bit & 1)
                                                for n in range(count)]
        lines.append(pwl_levels(f"Bd{bit}", f"d{bit}_s", invert(levels), vdd, SER_EDGE))

    # the DQS serializer's byte and the drivers' codes are tied as in the lane
    strobe = bitorder.bytes_for_stream(SER_STROBE * 4)[1]
    for bit in range(8):
        lines.append(f"Vs{bit} s{bit} 0 {vdd if strobe >> bit & 1 else 0}")
    pd, pu = SER_DRIVER_CODES[corner.process]
    for bit in range(6):
        lines.append(f"Vcpd{bit} cpd{bit} 0 {vdd if pd >> bit & 1 else 0}")
        lines.append(f"Vcpu{bit} cpu{bit} 0 {0 if pu >> bit & 1 else vdd}")
    stop = SER_T0 + (count * 8 + 4) * SER_UI
    lines.append(f".tran {SER_TMAX * 1e12:g}p {stop * 1e9:.4f}n 0 {SER_TMAX * 1e12:g}p uic")
    return "\n".join(lines) + "\n", bits


def grid_offsets(times, ui):
    """Crossing times against the UI grid that fits them best, in [-ui/2, ui/2)."""
    angle = 2 * np.pi * np.asarray(times) / ui
    centre = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * ui
    return (np.asarray(times) - centre + ui / 2) % ui - ui / 2, centre


def stream_timing(t, v, vdd, expected, first, start):
    """Jitter and odd-UI shift of one serializer stream, with every bit checked.

    The odd shift is the mean grid offset of the edges that start an odd bit of
    the byte less that of the edges that start an even bit, so a positive figure
    means the odd UIs leave late. Bit 0 of `expected` is launched at about
    `first`, and the bit latency that fits the stream best (within two UIs) counts.
    """
    from fundq import raw
    edges = np.concatenate([raw.crossings(t, v, vdd / 2, rising=r, hysteresis=0.1 * vdd) for r in (True, False)])
    edges = np.sort(edges[edges > start])
    if len(edges) < 8:
        raise spice.SimulationError(f"{len(edges)} edges in the stream, 8 or more are needed")
    offsets, centre = grid_offsets(edges, SER_UI)

    # every bit at mid-UI against the stream, at the latency that fits
    sample = centre + SER_UI / 2 + np.round((first - centre) / SER_UI) * SER_UI
    best = None
    for slip in range(-2, 3):
        at = sample + (np.arange(len(expected)) + slip) * SER_UI
        got = (raw.interpolate(t, v, at) > vdd / 2).astype(int).tolist()
        errors = sum(a != b for a, b in zip(got, expected))
        if best is None or errors < best[0]:
            best = (errors, slip)
    errors, slip = best
    if errors:
        raise spice.SimulationError(f"{errors} bit errors in {len(expected)} bits")

    # split the edges by the parity of the bit that each one starts
    index = np.rint((edges - sample) / SER_UI + 0.5).astype(int) - slip
    odd = index % 2 == 1
    if np.count_nonzero(odd) < 3 or np.count_nonzero(~odd) < 3:
        raise spice.SimulationError("fewer than three edges start an even or an odd bit")
    return {"jitter_pp_ps": float(offsets.max() - offsets.min()) * 1e12,
            "odd_ps": float(offsets[odd].mean() - offsets[~odd].mean()) * 1e12}


def measure_ser(corner, folder):
    """Jitter and odd-UI shift of the DQ and DQS serializers on the lane's draw."""
    from fundq import bitorder, mismatch, raw
    folder = spice.prepare(folder, corner)
    library = (folder / "cells.spice").read_text() + "\n" + DRIVER_CIRCUIT.read_text()
    text, _ = mismatch.draw(library, SER_INSTANCES, seed())
    (folder / "mismatch.spice").write_text(text)
    stimulus, bits = ser_stimulus(corner)
    (folder / "ser_stimulus.spice").write_text(stimulus)
    spice.log(f"characterise: serializers, {8 * SER_BYTES} bits at {corner.name}")
    spice.run(spice.ROOT / "benches" / "char_ser.sp", folder, expect=["ser_done"])
    names = ["dout", "dpost", "dout_load0", "dqs_tx", "dqsb_tx"]
    wave = raw.read_raw(folder / "ser.raw", names=[f"v({name})" for name in names])
    t = wave["time"].real
    # the DQS pair's difference, centred on the threshold that stream_timing uses
    streams = {name: wave[f"v({name})"].real for name in names[:3]}
    streams["dqs_pair"] = wave["v(dqs_tx)"].real - wave["v(dqsb_tx)"].real + corner.vdd / 2
    start = SER_T0 + (bitorder.LATENCY_UI + 8 * SER_LEAD_BYTES - 2) * SER_UI
    expected = bits[8 * SER_LEAD_BYTES:8 * (SER_LEAD_BYTES + SER_BYTES)]
    strobe = SER_STROBE * SER_BYTES
    invert = lambda stream: [1 - bit for bit in stream]

    # Jitter is read on the serializer's output, the DQ odd shift behind a load inverter
    # and the DQS one at the pair's crossing at the pads. At ss the serializer's output
    # can stall near mid-swing when the windows hand over, so a crossing at VDD/2 there
    # moves with a threshold that the pre-driver does not share.
    figures = {}
    for name, shift, sent in (("dout", 0, expected), ("dpost", 1, expected),
                              ("dout_load0", 0, invert(expected)), ("dqs_pair", 0, strobe)):
        first = SER_T0 + (bitorder.LATENCY_UI + 8 * SER_LEAD_BYTES + shift) * SER_UI
        try:
            found = stream_timing(t, streams[name], corner.vdd, sent, first, start)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{name}: {error}")
        figures[f"{name}_jitter_pp_ps"] = found["jitter_pp_ps"]
        figures[f"{name}_odd_ps"] = found["odd_ps"]
    figures["ser_jitter_pp_ps"] = figures["dout_jitter_pp_ps"]
    figures["ser_odd_dq_ps"] = figures["dout_load0_odd_ps"]
    figures["ser_odd_dqs_ps"] = figures["dqs_pair_odd_ps"]
    return figures


# duty-cycle adjuster

DCA_CODES = 16
DCA_MID = 8
DCA_T = 2 / 12e9
DCA_EDGE = 20e-12
# A code gets three strobe cycles and only its last one is measured, so the code's
# change and the edge it disturbs have settled by then.
DCA_CYCLES = 3
DCA_LEAD = 0.4e-9
DCA_TMAX = 1e-12
DCA_CIRCUIT = spice.ROOT / "circuits" / "dca.sp"


def dca_slots():
    """(code, start, end) of every slot, the code stepped at its start."""
    length = DCA_CYCLES * DCA_T
    return [(code, DCA_LEAD + code * length, DCA_LEAD + (code + 1) * length) for code in range(DCA_CODES)]


def dca_stimulus(corner):
    """Complementary strobe into both inputs, the code stepped once a slot."""
    vdd = corner.vdd
    slots = dca_slots()
    stop = slots[-1][2]
    cycles = int(np.ceil(stop / DCA_T)) + 1
    rise = [(k * DCA_T + DCA_T / 4, 1) for k in range(cycles)]
    fall = [(k * DCA_T + 3 * DCA_T / 4, 0) for k in range(cycles)]
    even = [(0.0, 0)] + sorted(rise + fall)
    invert = lambda changes: [(t, 1 - level) for t, level in changes]
    lines = ["* strobe and adjuster codes, written by fundq/characterise.py for each run",
             pwl_levels("Bine", "ine_src", invert(even), vdd, DCA_EDGE),
             pwl_levels("Bino", "ino_src", even, vdd, DCA_EDGE)]
    for bit in range(4):
        steps = [(0.0, bits_of(slots[0][0], 4)[bit])] + [(start, bits_of(code, 4)[bit]) for code, start, _ in slots]
        lines.append(pwl_levels(f"Bdc{bit}", f"dc{bit}_src", steps, vdd))
    lines.append(f".tran {DCA_TMAX * 1e12:g}p {(stop + DCA_T) * 1e9:.4f}n uic")
    return "\n".join(lines) + "\n", slots


def dca_figures(t, waves, vdd, slots):
    """Rising and falling delay of each output in the last cycle of every slot, in ps.

    `waves` holds ine, ino, clk_e and clk_o. The even delay is ine to clk_e and
    the odd one ino to clk_o; a slot whose last cycle does not hold exactly one
    edge of each kind on every node fails.
    """
    from fundq import raw
    for name in ("ine", "ino", "clk_e", "clk_o"):
        if name not in waves:
            raise spice.SimulationError(f"adjuster: no {name} in the run")
    edges = {name: [raw.crossings(t, waves[name], vdd / 2, rising=rising, hysteresis=0.1 * vdd)
                    for rising in (True, False)] for name in ("ine", "ino", "clk_e", "clk_o")}
    found = {}
    for code, start, end in slots:
        begin = end - DCA_T
        delays = {}
        for pin, out in (("ine", "clk_e"), ("ino", "clk_o")):
            for k, edge in enumerate(("rise", "fall")):
                sent = edges[pin][k][(edges[pin][k] >= begin) & (edges[pin][k] < end)]
                if len(sent) != 1:
                    raise spice.SimulationError(f"adjuster: code {code} has {len(sent)} {edge} edges on {pin} "
                                                "in its last cycle")
                late = edges[out][k][(edges[out][k] > sent[0]) & (edges[out][k] < sent[0] + DCA_T / 2)]
                if len(late) != 1:
                    raise spice.SimulationError(f"adjuster: code {code} lost the {edge} edge from {pin} to {out}")
                delays[f"{out}_{edge}"] = float(late[0] - sent[0]) * 1e12
        found[code] = delays
    if sorted(found) != list(range(DCA_CODES)):
        raise spice.SimulationError("adjuster: the run does not hold every code once")
    return found


def dca_tables(found):
    """Entries and figures from the delays of every code.

    dca_even_ps is the mean rising delay of clk_e over all codes, and
    dca_odd_ps[code] the rising delay of clk_o, each slicer's sampling edge.
    """
    even = [found[code]["clk_e_rise"] for code in range(DCA_CODES)]
    odd = [found[code]["clk_o_rise"] for code in range(DCA_CODES)]
    steps = np.diff(odd)
    fall_shift = [found[code]["clk_o_fall"] - found[code]["clk_e_fall"] for code in range(DCA_CODES)]
    mean_even = float(np.mean(even))
    figures = {"dca_step_min_ps": float(steps.min()), "dca_step_max_ps": float(steps.max()),
               "dca_shift_low_ps": odd[0] - mean_even, "dca_shift_high_ps": odd[-1] - mean_even,
               "dca_mid_skew_ps": odd[DCA_MID] - mean_even, "dca_even_spread_ps": float(np.ptp(even)),
               "dca_mid_fall_skew_ps": fall_shift[DCA_MID]}
    return {"dca_even_ps": mean_even, "dca_odd_ps": odd}, figures


def measure_dca(corner, folder):
    """The adjuster's delays at every code on the lane's draw of xdca."""
    from fundq import mismatch, raw
    folder = spice.prepare(folder, corner)
    # The adjuster is no signoff cell yet, so its subcircuit comes from its own file.
    library = (folder / "cells.spice").read_text() + "\n" + DCA_CIRCUIT.read_text()
    text, _ = mismatch.draw(library, [("xdca", "dca")], seed())
    (folder / "mismatch.spice").write_text(text)
    stimulus, slots = dca_stimulus(corner)
    (folder / "dca_stimulus.spice").write_text(stimulus)
    spice.log(f"characterise: duty-cycle adjuster, {DCA_CODES} codes at {corner.name}")
    spice.run(spice.ROOT / "benches" / "char_dca.sp", folder, expect=["dca_done"])
    wave = raw.read_raw(folder / "dca.raw", names=["v(ine)", "v(ino)", "v(clk_e)", "v(clk_o)"])
    waves = {name: wave[f"v({name})"].real for name in ("ine", "ino", "clk_e", "clk_o")}
    return dca_tables(dca_figures(wave["time"].real, waves, corner.vdd, slots))


# driver legs and reference DAC

def measure_legs(corner, folder):
    """Leg conductance at 0.5 VDDQ for every code, and flatness at the code nearest 240 ohm.

    The code is the one nearest the ZQ reference, which is where calibration
    lands at every corner.
    """
    folder = spice.prepare(folder, corner)
    spice.log(f"characterise: leg sweeps at {corner.name}")
    spice.run(spice.ROOT / "benches" / "char_leg.sp", folder, expect=["leg_done"])
    rows = read_rows(folder / "leg.txt", 14)
    code, fraction = np.rint(rows[:, 1]).astype(int), rows[:, 3]
    pad_pd, i_pd, pad_pu, i_pu, vddq = rows[:, 5], rows[:, 7], rows[:, 9], rows[:, 11], rows[:, 13]
    resistance = {"pd": pad_pd / i_pd, "pu": (vddq - pad_pu) / -i_pu}
    values, figures = {}, {}
    for leg in ("pd", "pu"):
        at_half = {}
        for c in range(64):
            pick = (code == c) & (np.abs(fraction - 0.5) < 1e-6)
            if np.count_nonzero(pick) != 1:
                raise spice.SimulationError(f"leg sweep has no single 0.5 VDDQ point at code {c}")
            at_half[c] = float(resistance[leg][pick][0])
        values[f"leg_{leg}_g_s"] = [1 / at_half[c] for c in range(64)]
        nearest = min(range(64), key=lambda c: abs(at_half[c] - ZQ_REF_OHM))
        curve = resistance[leg][code == nearest]
        if len(curve) != 61:
            raise spice.SimulationError(f"leg sweep has {len(curve)} points at code {nearest}, not 61")
        values[f"leg_{leg}_flat_pct"] = float(np.max(np.abs(curve / at_half[nearest] - 1)) * 100)
        figures[f"leg_{leg}_code_240"] = nearest
    return values, figures


def read_rows(path, columns):
    """Numbers of a wrdata table without a header, every row of the same width."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no simulator output")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != columns:
            raise spice.SimulationError(f"{path}:{number}: {len(fields)} fields, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise spice.SimulationError(f"{path}:{number}: unparsed number")
    if not rows:
        raise spice.SimulationError(f"{path}: empty table")
    return np.array(rows)


def measure_vref(corner, folder):
    """Reference DAC output at every code, swept in Gray order."""
    from fundq import channel
    folder = spice.prepare(folder, corner)
    spice.log(f"characterise: reference DAC at {corner.name}")
    spice.run(spice.ROOT / "benches" / "char_vref.sp", folder, expect=["vref_done"])
    swept, data = channel.read_table(folder / "vref.txt", ["v(code)", "v(vref)"])
    whole = np.abs(swept - np.rint(swept)) < 1e-6
    codes = np.rint(data["v(code)"][whole]).astype(int)
    if sorted(codes.tolist()) != list(range(64)) or not np.allclose(data["v(code)"][whole], codes, atol=1e-3):
        raise spice.SimulationError("the DAC sweep does not hold every code once at whole steps")
    levels = dict(zip(codes.tolist(), data["v(vref)"][whole].tolist()))
    return [levels[code] for code in range(64)]


# the whole characterisation

def measure_slicer_timing(corner, folder):
    """Trip points of the slicer searches, then the sampling searches about those trip points."""
    trip = measure_slicers(corner, folder / "slicer")
    return trip, measure_sampling(corner, folder / "sample", trip)


def run_jobs(jobs, workers=2):
    """Run (name, function) jobs two at a time; the first failure is raised after all end."""
    from concurrent.futures import ThreadPoolExecutor
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(function) for name, function in jobs}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise spice.SimulationError("; ".join(failures))
    return results


def measure(corner, folder):
    """Every entry of the parameter file at one corner, with notes and figures."""
    folder = Path(folder)
    jobs = [("strobe", lambda: measure_strobe(corner, folder / "strobe")),
            ("slicers", lambda: measure_slicer_timing(corner, folder)),
            ("rxdig", lambda: measure_rxdig(corner, folder / "rxdig")),
            ("ser", lambda: measure_ser(corner, folder / "ser")),
            ("dca", lambda: measure_dca(corner, folder / "dca")),
            ("pulses", lambda: measure_pulses(corner, folder / "pulse")),
            ("legs", lambda: measure_legs(corner, folder / "leg")),
            ("vref", lambda: measure_vref(corner, folder / "vref")),
            ("line_pulse", lambda: measure_line_pulse(corner, folder / "line_pulse"))]
    results = run_jobs(jobs)
    values = {"vdd_v": corner.vdd, "ui_ps": UI_PS, "zq_ref_ohm": ZQ_REF_OHM}
    figures = {}
    notes = [f"mismatch draw seed {seed()}, instances {', '.join(name for name, _ in INSTANCES)}"]

    legs, leg_figures = results["legs"]
    values.update(legs)
    figures.update(leg_figures)
    values["vref_v"] = results["vref"]

    trip, sampling = results["slicers"]
    values["zq_offset_v"] = trip["zq"]
    values["slicer_offset_v"] = [trip["se"], trip["so"]]
    values["slicer_sample_ps"] = [sampling["even"], sampling["odd"]]
    figures.update({f"slicer_sample_{key}_ps": value for key, value in sampling.items()})
    notes.append(f"slicer_sample_ps is the data edge at the pad, where the decision of xse and of xso flips, after "
                 f"the rising edge at its clock pin, mean of a rising and a falling edge of the data stepping "
                 f"{SAMPLE_OVERDRIVE_V * 1e3:g} mV either side of its trip point at trim 0")
    values["trim_v"] = trim_table(trip)
    notes.append("trim_v is measured on xse at magnitudes " + ", ".join(str(m) for m in TRIM_MAGNITUDES[1:])
                 + " of each sign and is linear in the magnitude between them")

    table, strobe_figures_found = results["strobe"]
    figures.update(strobe_figures_found)
    values["dqs_settle_ns"] = strobe_figures_found["dqs_settle_ns"]
    if table is None:
        values["strobe_even_ps"] = [1e6 + code for code in range(128)]
        values["strobe_odd_ps"] = [1e6 + code for code in range(128)]
        notes.append("the strobe never toggled after dqs_rx was enabled, so the strobe tables hold 1e6 ps plus the code")
    else:
        values["strobe_even_ps"], values["strobe_odd_ps"] = strobe_tables(table)
        notes.append(f"strobe tables: path at code {STROBE_CODES[0]} plus the line's increments, measured alone at codes "
                     f"{', '.join(str(c) for c in LINE_CODES)} with a {strobe_figures_found['strobe_step_ps']:g} ps "
                     "largest step; thermometer levels linear between the measured ones, binary part from level 0")
        figures["strobe_range_ps"] = table[127][0] - table[0][0]
    notes.append("the strobe's duty-cycle error at the end of the strobe wire is in the strobe tables, "
                 "which hold both edges, and is no entry of its own")

    values["delay_min_pulse_ps"] = results["line_pulse"]["delay_min_pulse_ps"]
    figures.update(results["line_pulse"])
    notes.append(f"delay_min_pulse_ps is the narrowest of {', '.join(f'{w * 1e12:g}' for w in LINE_PULSE_WIDTHS)} ps, "
                 f"then of {LINE_PULSE_FINE_STEP * 1e12:g} ps steps below the first of those that passed, "
                 "from which every wider high and low pulse reaches both outputs at code 127")

    values.update({key: results["rxdig"][key] for key in ("div8_restart_cycles", "div8_ck8_ps", "demux8_margin_ps")})
    figures.update(results["rxdig"])
    values["ser_jitter_pp_ps"] = results["ser"]["ser_jitter_pp_ps"]
    values["ser_odd_ps"] = [results["ser"]["ser_odd_dq_ps"], results["ser"]["ser_odd_dqs_ps"]]
    notes.append(f"ser_odd_ps is how much later the odd UIs of the byte leave than the even ones, DQ behind a "
                 f"pre-driver's load inverter and DQS at the pair's crossing at the pads, from {8 * SER_BYTES} bits of "
                 f"PRBS7 and of the strobe pattern on the lane's draw of "
                 f"{', '.join(name for name, _ in SER_INSTANCES)}; ser_jitter_pp_ps still holds that shift")
    figures.update(results["ser"])
    dca, dca_figures_found = results["dca"]
    values.update(dca)
    figures.update(dca_figures_found)
    notes.append(f"dca_even_ps is the rising delay of the adjuster's even side, mean over its codes, and dca_odd_ps "
                 f"that of its odd side at each code, code {DCA_MID} the matched one, on the lane's draw of xdca")
    values.update(results["pulses"])
    notes.append("pulse tables start at the launch of the bit (mid-edge of a 20 ps edge behind 40 ohm at the transmit pad)")
    return values, notes, figures


def main():
    parser = argparse.ArgumentParser(description="characterise the blocks at one corner and write the model's parameters")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", required=True)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    corner = spice.Corner(args.corner)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "blocks" / f"char.{corner.name}")
    try:
        values, notes, figures = measure(corner, folder)
        write(args.out, values, corner.name, notes)
    except (spice.SimulationError, CharacterisationError) as error:
        spice.log(f"characterise: failed: {error}")
        return 1
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    spice.log(f"characterise: wrote {args.out}")
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
