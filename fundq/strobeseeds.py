"""Strobe path over the offset bench's seeds"""

import argparse
import datetime
import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fundq import characterise, delay, mismatch, offset, raw, spice
from fundq.spice import ROOT, SimulationError, log
from fundq.zqseeds import commit

KINDS = ("delay", "strobe")

# The line is drawn as the lane's own instance, so that each seed gives the delay
# bench the same offsets as the characterisation and the lane on that seed.
LINE_INSTANCE = ("xdl", "delay_line")

# Rise and fall of the line within 3 ps (architecture, delay_line), and 3 ps for the
# DQS path's duty-cycle error with mismatch (architecture, timing budget at the slicer).
LINE_DCD_PS = 3.0
PATH_DCD_PS = 3.0

# files that decide a run's figures, beyond those of the characterisation
RUN_INPUTS = ("benches/delay.sp", "fundq/delay.py", "fundq/raw.py", "fundq/strobeseeds.py")

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
COMMIT_LINE = re.compile(r"^# commit (.+)$")
INPUTS_LINE = re.compile(r"^# inputs ([0-9a-f]{12}) (clean|dirty)$")
FAILED_LINE = re.compile(r"^strobeseeds: failed: (.+)$", re.M)
TRACEBACK_LINE = re.compile(r"^(\w+(?:Error|Exception|Exit)\b.*)$", re.M)

REQUIRED = {
    "delay": ("seed", "wirescale", "delay_step_max_ps", "delay_step_max_code", "delay_step_min_ps",
              "delay_step_min_code", "delay_step_min_edge", "delay_steps_negative", "delay_range_ps",
              "dcd_max_ps", "dcd_max_code", "cpu_s", "exit_status"),
    "strobe": ("seed", "wirescale", "strobe_dcd_code0_ps", "strobe_dcd_code127_ps", "dqs_dcd_ps",
               "strobe_path_check_ps", "cpu_s", "exit_status"),
}


class RunError(ValueError):
    pass


# inputs of a run

def input_files():
    patterns = characterise.INPUTS + RUN_INPUTS
    return sorted({path for pattern in patterns for path in ROOT.glob(pattern) if path.is_file()})


def inputs_stamp():
    """Short sha256 of every input and whether git holds each of them unchanged."""
    digest = hashlib.sha256()
    files = input_files()
    for path in files:
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    names = [str(path.relative_to(ROOT)) for path in files]
    done = subprocess.run(["git", "status", "--porcelain", "--", *names], cwd=ROOT,
                          capture_output=True, text=True)
    clean = done.returncode == 0 and not done.stdout.strip()
    return digest.hexdigest()[:12], "clean" if clean else "dirty"


# delay bench on one draw

def drawn_deck(line_name):
    """The delay bench's deck with the drawn copy of the line in place of the circuit."""
    text = (ROOT / "benches" / "delay.sp").read_text()
    lines = text.splitlines()
    lines[0] = "strobe delay line on one mismatch draw: every code in one transient"
    text = "\n".join(lines) + "\n"
    text, lines_found = re.subn(r"^(Xline\s.*\s)delay_line[ \t]*$", rf"\g<1>{line_name}", text, flags=re.M | re.I)
    text, includes = re.subn(r"^(\.include kitcells\.spice)$", r"\1\n.include mismatch.spice", text, flags=re.M)
    if lines_found != 1 or includes != 1:
        raise SimulationError("benches/delay.sp no longer has one Xline of delay_line and one kit cell include")
    return text


def simulate_drawn(corner, folder, seed, codes, delay_of, max_step=delay.MAX_STEP):
    """delay.simulate with the line carrying the draw of `seed`."""
    folder = Path(folder)
    spice.prepare(folder, corner)
    text, names = mismatch.draw((folder / "cells.spice").read_text(), [LINE_INSTANCE], seed)
    (folder / "mismatch.spice").write_text(text)
    deck = folder / "delay.sp"
    deck.write_text(drawn_deck(names[LINE_INSTANCE[0]]))
    plan = delay.schedule(codes, delay_of, delay.CYCLES)
    (folder / "delay_stimulus.spice").write_text(delay.stimulus(plan, corner.vdd, delay.CYCLES, max_step))
    log(f"strobeseeds: delay, seed {seed}, {len(codes)} codes, {plan.stop * 1e9:.1f} ns at {corner.name}, "
        f"step limit {max_step * 1e12:.2g} ps, in {folder}")
    spice.run(deck, folder, timeout=3 * 3600, expect=["delay_done"])
    vectors = raw.read_raw(folder / "delay.raw", names=("time", "v(in)", "v(out)", "v(outb)"))
    return delay.measure(vectors["time"], vectors["v(in)"], vectors["v(out)"], vectors["v(outb)"],
                         plan, corner.vdd, delay.CYCLES)


def step_extremes(table):
    """Largest and smallest step between neighbouring codes over the three edges, with where each is.

    A step is named by its lower code. Returns a dict of figures in ps, with the
    smallest step's edge as an index into delay.EDGES and the count of steps back.
    """
    codes = sorted(table)
    if codes != list(range(delay.CODES)):
        raise delay.DelayError("steps need every code")
    steps = np.array([np.diff([table[code][label] for code in codes]) for label in delay.EDGES]) * 1e12
    high = np.unravel_index(np.argmax(steps), steps.shape)
    low = np.unravel_index(np.argmin(steps), steps.shape)
    return {"delay_step_max_ps": float(steps[high]), "delay_step_max_code": int(high[1]),
            "delay_step_min_ps": float(steps[low]), "delay_step_min_code": int(low[1]),
            "delay_step_min_edge": int(low[0]), "delay_steps_negative": int(np.sum(steps < 0))}


def worst_duty_code(table):
    """The code of the worst duty-cycle error, judged as delay.figures judges it."""
    codes = sorted(table)
    errors = [max(abs(table[c]["out_fall"] - table[c]["out_rise"]), abs(table[c]["outb_rise"] - table[c]["out_rise"]))
              for c in codes]
    return codes[int(np.argmax(errors))]


def run_delay(corner, folder, seed):
    """Every code of the line on one draw; returns the figures."""
    # size the windows from the end codes, as the delay bench does
    ends = simulate_drawn(corner, folder / "probe", seed, [0, delay.CODES - 1], lambda code: delay.PROBE_WINDOW)
    first, last = (max(ends[c].values()) for c in (0, delay.CODES - 1))
    log(f"strobeseeds: delay probe {first * 1e12:.1f} ps at code 0, {last * 1e12:.1f} ps at code {delay.CODES - 1}")
    bound = lambda code: first + (last - first) * code / (delay.CODES - 1)
    table = simulate_drawn(corner, folder / "sweep", seed, list(range(delay.CODES)), bound,
                           max_step=delay.step_limit(first))
    delay.write_table(folder / "delay_table.txt", table)

    # check the located steps against the delay bench's own figures
    found = delay.figures(table)
    extremes = step_extremes(table)
    for name in ("delay_step_max_ps", "delay_step_min_ps"):
        if not math.isclose(found[name], extremes[name], abs_tol=1e-9):
            raise delay.DelayError(f"{name}: {found[name]} from the delay bench, {extremes[name]} here")
    found.update(extremes)
    found["dcd_max_code"] = worst_duty_code(table)
    found["missing_pulses"] = 0
    return found


# strobe characterisation on one draw

def run_strobe(corner, folder, seed):
    """The characterisation's strobe path on one draw; returns the figures.

    The seed goes to the characterisation through SIGNOFF_SEED, as the blocks
    bench takes it, so this process must hold no other draw.
    """
    os.environ["SIGNOFF_SEED"] = str(seed)
    if characterise.seed() != seed:
        raise SimulationError(f"the characterisation reads seed {characterise.seed()}, not {seed}")
    tables, found = characterise.measure_strobe(corner, folder)
    if tables is None:
        raise SimulationError("dqs_rx never settled, so the strobe path has no duty-cycle error")

    # read both slicer clocks at codes 0 and 127 again from the path run
    slots = characterise.strobe_slots(corner.name, characterise.STROBE_CODES, corner.params.get("wirescale", 1.0))
    path, _ = characterise.strobe_figures(folder / "strobe.raw", corner.vdd, slots)
    for code in characterise.STROBE_CODES:
        even, odd = path[code]
        found[f"strobe_even_code{code}_ps"] = even
        found[f"strobe_odd_code{code}_ps"] = odd
        found[f"strobe_dcd_code{code}_ps"] = odd - even
    found["table_dcd_code127_ps"] = tables[127][1] - tables[127][0]
    return found


def run(kind, corner_name, seed, folder):
    """One run: figures on stdout as `name = number`, progress and failures on stderr."""
    corner = spice.Corner(corner_name)
    if corner.under_signoff:
        raise SystemExit("strobeseeds: runs outside signoff only")
    folder = Path(folder)
    print(f"# commit {commit()}", flush=True)
    print("# inputs {} {}".format(*inputs_stamp()), flush=True)
    print(f"seed = {seed}", flush=True)
    print(f"wirescale = {corner.params['wirescale']:g}", flush=True)
    log(f"strobeseeds: {kind}, seed {seed}, corner {corner.name}, params {corner.params}, in {folder}")
    try:
        found = (run_delay if kind == "delay" else run_strobe)(corner, folder, seed)
    except (SimulationError, raw.RawError, delay.DelayError, characterise.CharacterisationError) as error:
        log(f"strobeseeds: failed: {error}")
        if isinstance(error, delay.LostPulse):
            print(f"missing_pulses = {len(error.codes)}", flush=True)
        print(f"cpu_s = {delay.cpu_seconds():.1f}", flush=True)
        return 1
    found["cpu_s"] = delay.cpu_seconds()
    for name, value in found.items():
        print(f"{name} = {float(value):.6g}", flush=True)
    return 0


# reading the runs

@dataclass
class Run:
    kind: str
    seed: int
    figures: dict = field(default_factory=dict)
    commit: str = ""
    inputs: str = ""
    error: str = ""

    @property
    def failed(self):
        return bool(self.error)


def parse_run(text):
    """Figures, commit and inputs of a run file; any other line is an error."""
    figures, stamp = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if match := COMMIT_LINE.match(line):
            stamp["commit"] = match.group(1)
        elif match := INPUTS_LINE.match(line):
            stamp["inputs"] = f"{match.group(1)} {match.group(2)}"
        elif match := FIGURE.match(line):
            name, value = match.groups()
            if name in figures:
                raise RunError(f"line {number}: {name} printed twice")
            try:
                figures[name] = float(value)
            except ValueError:
                raise RunError(f"line {number}: {name} = {value!r} is not a number") from None
        else:
            raise RunError(f"line {number} is no figure: {line[:60]!r}")
    return figures, stamp


def run_path(folder, kind, seed):
    return Path(folder) / f"{kind}_seed{seed}.txt"


def read_run(folder, kind, seed):
    """One run's file, judged complete; a missing or unreadable file raises RunError."""
    path = run_path(folder, kind, seed)
    if not path.is_file():
        raise RunError(f"no run file {path.name}")
    figures, stamp = parse_run(path.read_text())
    result = Run(kind, seed, figures, stamp.get("commit", ""), stamp.get("inputs", ""))
    status = figures.get("exit_status")
    if status is None:
        result.error = "the run ended without an exit status"
    elif status != 0:
        logfile = path.with_suffix(".log")
        text = logfile.read_text(errors="replace") if logfile.is_file() else ""
        failed = FAILED_LINE.findall(text) or TRACEBACK_LINE.findall(text)
        result.error = failed[-1] if failed else f"exit status {status:g}"
    elif "seed" not in figures:
        result.error = "the run printed no seed"
    elif figures["seed"] != seed:
        result.error = f"the run is of seed {figures['seed']:g}, not {seed}"
    else:
        missing = [name for name in REQUIRED[kind] if name not in figures]
        bad = [name for name in REQUIRED[kind] if name in figures and not math.isfinite(figures[name])]
        if missing:
            result.error = f"the run printed no {', '.join(missing)}"
        elif bad:
            result.error = f"{', '.join(bad)} is not a finite number"
    return result


def gather(folder, seeds):
    """Both runs of every seed; a run that cannot be read is a failed run."""
    results = []
    for seed in seeds:
        pair = {}
        for kind in KINDS:
            try:
                pair[kind] = read_run(folder, kind, seed)
            except (RunError, OSError) as error:
                pair[kind] = Run(kind, seed, error=str(error))
        results.append(Seed(seed, pair["delay"], pair["strobe"]))
    return results


# judging a draw

def delay_limits(path=spice.LIMITS):
    """The locked rows on the delay bench's figures: figure to (row, min, max)."""
    with open(path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    rows = {}
    for spec in specs:
        bench, _, figure = spec["figure"].partition(".")
        if bench == "delay":
            rows[figure] = (spec["name"], spec.get("min"), spec.get("max"))
    if not rows:
        raise RunError(f"{path} holds no row on the delay bench")
    return rows


@dataclass
class Seed:
    seed: int
    delay: Run
    strobe: Run

    @property
    def failed(self):
        return self.delay.failed or self.strobe.failed

    def misses(self, rows):
        """Every limit that a measured figure of this draw breaks."""
        found = []
        if not self.delay.failed:
            for figure, (name, low, high) in rows.items():
                value = self.delay.figures.get(figure)
                if value is None:
                    found.append(f"{name}: no {figure}")
                elif low is not None and value < low:
                    found.append(f"{name} ({value:.2f} ps against {low:g})")
                elif high is not None and value > high:
                    found.append(f"{name} ({value:.2f} ps against {high:g})")
            if self.delay.figures["dcd_max_ps"] > LINE_DCD_PS:
                found.append(f"line duty-cycle error ({self.delay.figures['dcd_max_ps']:.2f} ps)")
        if not self.strobe.failed:
            for code in (0, 127):
                value = self.strobe.figures[f"strobe_dcd_code{code}_ps"]
                if abs(value) > PATH_DCD_PS:
                    found.append(f"path duty-cycle error at code {code} ({value:+.2f} ps)")
        return found


# worst of each figure: (title, kind, figure, direction, format)
WORST = (("largest step", "delay", "delay_step_max_ps", "high", "{:.2f} ps"),
         ("smallest step", "delay", "delay_step_min_ps", "low", "{:.2f} ps"),
         ("range, code 0 to 127", "delay", "delay_range_ps", "low", "{:.1f} ps"),
         ("line duty-cycle error, worst code", "delay", "dcd_max_ps", "high", "{:.2f} ps"),
         ("path duty-cycle error, code 0", "strobe", "strobe_dcd_code0_ps", "magnitude", "{:+.2f} ps"),
         ("path duty-cycle error, code 127", "strobe", "strobe_dcd_code127_ps", "magnitude", "{:+.2f} ps"))
TITLES = {figure: title for title, _, figure, _, _ in WORST}


def worst(results, kind, figure, direction):
    """(value, seed) of the worst measured draw, the first seed on a tie; None when none was measured."""
    score = {"high": lambda v: v, "low": lambda v: -v, "magnitude": abs}[direction]
    best = None
    for result in results:
        run_of = getattr(result, kind)
        if run_of.failed:
            continue
        value = run_of.figures[figure]
        if best is None or score(value) > score(best[0]):
            best = (value, result.seed)
    return best


def worst_step_back(results):
    """(value, seed) of the most negative step over the draws, None when every measured draw is monotonic."""
    found = worst(results, "delay", "delay_step_min_ps", "low")
    return found if found is not None and found[0] < 0 else None


# the table

def edge_name(index):
    return delay.EDGES[int(index)].replace("_", " ").replace("rise", "rising").replace("fall", "falling")


def delay_cells(run_of):
    if run_of.failed:
        return [""] * 5
    figures = run_of.figures
    high, low = int(figures["delay_step_max_code"]), int(figures["delay_step_min_code"])
    back = ("none" if figures["delay_steps_negative"] == 0 else
            f"{figures['delay_steps_negative']:.0f}, worst {figures['delay_step_min_ps']:.2f} ps")
    return [f"{figures['delay_step_max_ps']:.2f} ps ({high} to {high + 1})",
            f"{figures['delay_step_min_ps']:.2f} ps ({low} to {low + 1}, {edge_name(figures['delay_step_min_edge'])})",
            back,
            f"{figures['delay_range_ps']:.1f} ps",
            f"{figures['dcd_max_ps']:.2f} ps (code {figures['dcd_max_code']:.0f})"]


def strobe_cells(run_of):
    if run_of.failed:
        return ["", ""]
    return [f"{run_of.figures[f'strobe_dcd_code{code}_ps']:+.2f} ps" for code in (0, 127)]


def verdict(result, rows):
    failures = [f"{r.kind} run: {r.error}" for r in (result.delay, result.strobe) if r.failed]
    misses = result.misses(rows)
    if failures:
        return "FAILED: " + "; ".join(failures + misses)
    return "MISS: " + "; ".join(misses) if misses else "pass"


def seed_list(seeds):
    return f"Seed {seeds[0]}" if len(seeds) == 1 else f"Seeds {', '.join(map(str, seeds[:-1]))} and {seeds[-1]}"


def stamps(results):
    """The commits and input stamps of every run that recorded them."""
    runs = [r for result in results for r in (result.delay, result.strobe)]
    return sorted({r.commit for r in runs if r.commit}), sorted({r.inputs for r in runs if r.inputs})


def document(corner_name, wirescale, results, rows, today=None):
    today = today or datetime.date.today().isoformat()
    commits, inputs = stamps(results)
    made = (f"at commit {commits[0]}" if len(commits) == 1 else
            f"at commits {', '.join(commits)}" if commits else "at no recorded commit")
    dirty = any(stamp.endswith("dirty") for stamp in inputs)
    seeds = [r.seed for r in results]
    lines = [f"# The strobe path at {corner_name} over {len(results)} mismatch draws", "",
             f"Generated by `fundq/strobeseeds.py` (`make strobe-seeds SEEDS_CORNER={corner_name}`) on {today} "
             f"from runs {made}; do not edit.", "",
             "Each row is one of the offset bench's seeds, a threshold draw of 10 mV sigma on every device, "
             f"with wire loads at {wirescale:g}x. Two runs are made on each draw, both schematic.", "",
             "- The delay bench (every one of the 128 codes in one transient) runs on the line with the draw "
             "of the lane's delay-line instance. A step is named by its lower code, and the steps of out "
             "rising, out falling and outb rising are judged alike. The line's duty-cycle error is the delay "
             "bench's figure at its worst code.",
             "- The strobe path's characterisation replays the channel's far-end DQS into dqs_rx, the strobe "
             "wire and the line, with the draw on dqs_rx and the line, and gives the strobe tables of the "
             "model. The path's duty-cycle error at a code is the odd slicer clock's delay less the even one's, "
             "each from its DQS crossing at the far-end pads, measured through the path at codes 0 and 127.",
             "", "A draw passes when it meets every limit below. A run that crashed or printed no figure is a "
             "failed draw, and its reason is given. You can read each run's figures and log under "
             f"`build/strobe_seeds/` after a `make strobe-seeds`.", "",
             "| figure | limit | from |", "|---|---|---|"]
    for figure, (name, low, high) in rows.items():
        bound = f"{low:g} ps or more" if low is not None else f"{high:g} ps or less"
        lines.append(f"| {TITLES.get(figure, figure)} | {bound} | locked row {name} |")
    lines += [f"| {TITLES['dcd_max_ps']} | {LINE_DCD_PS:g} ps or less | architecture, delay_line |",
              f"| path duty-cycle error, codes 0 and 127 | {PATH_DCD_PS:g} ps or less either way "
              "| architecture, timing budget at the slicer |", ""]

    lines += ["## Draws", "",
              "| seed | largest step | smallest step | steps back | range | line duty-cycle error "
              "| path, code 0 | path, code 127 | result |",
              "|---" * 9 + "|"]
    for result in results:
        cells = delay_cells(result.delay) + strobe_cells(result.strobe)
        lines.append(f"| {result.seed} | {' | '.join(cells)} | {verdict(result, rows)} |")

    lines += ["", "## Worst of the draws", "", "| figure | worst | seed |", "|---|---|---|"]
    for title, kind, figure, direction, form in WORST:
        found = worst(results, kind, figure, direction)
        shown = form.format(found[0]) if found else "no draw measured"
        lines.append(f"| {title} | {shown} | {found[1] if found else ''} |")
    back = worst_step_back(results)
    lines.append(f"| most negative step | {f'{back[0]:.2f} ps' if back else 'none, every measured draw is monotonic'} "
                 f"| {back[1] if back else ''} |")

    failed = [r.seed for r in results if r.failed]
    missed = [r.seed for r in results if r.misses(rows)]
    passed = sum(not r.failed and not r.misses(rows) for r in results)
    checks = [r.strobe.figures["strobe_path_check_ps"] for r in results if not r.strobe.failed]
    cpu_s = sum(r.figures.get("cpu_s", 0.0) for result in results for r in (result.delay, result.strobe))
    summary = [f"{passed} of {len(results)} draws pass."]
    if missed:
        summary.append(f"{seed_list(missed)} {'misses' if len(missed) == 1 else 'miss'} a limit, as listed above.")
    if failed:
        summary.append(f"{seed_list(failed)} failed and {'has' if len(failed) == 1 else 'have'} no complete "
                       "figures, so the worst figures above are over the measured draws only.")
    if checks:
        summary.append(f"The model's strobe tables held within {max(checks):.2f} ps of the path at code 127 "
                       "on every measured draw.")
    summary.append(f"The runs took {cpu_s:.0f} CPU s.")
    if dirty:
        summary.append(f"Some inputs of the runs differed from the commit (inputs {', '.join(inputs)}).")
    lines += ["", " ".join(summary), "",
              f"To rerun a draw, delete its file under `build/strobe_seeds/` and run the make target again. "
              f"Seeds {seeds[0]} to {seeds[-1]} are those of the offset bench."]
    return "\n".join(lines) + "\n"


def table(corner_name, wirescale, folder, out):
    seeds = list(offset.SEEDS)
    results = gather(folder, seeds)
    for result in results:
        for run_of in (result.delay, result.strobe):
            if not run_of.failed and run_of.figures["wirescale"] != wirescale:
                run_of.error = f"wire loads at {run_of.figures['wirescale']:g}x, not {wirescale:g}x"
    rows = delay_limits()
    Path(out).write_text(document(corner_name, wirescale, results, rows))
    log(f"strobeseeds: wrote {out}")

    for _, kind, figure, direction, _ in WORST:
        found = worst(results, kind, figure, direction)
        if found:
            print(f"{figure}_worst = {found[0]:.4g}", flush=True)
    failed = sum(r.failed for r in results)
    missed = sum(bool(r.misses(rows)) for r in results)
    print(f"draws = {len(results)}", flush=True)
    print(f"failed = {failed}", flush=True)
    print(f"misses = {missed}", flush=True)
    return 1 if failed or missed else 0


def main():
    parser = argparse.ArgumentParser(description="the delay bench and the strobe path over the offset bench's seeds")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="one run on one draw")
    one.add_argument("kind", choices=KINDS)
    one.add_argument("--seed", type=int, required=True)
    one.add_argument("--corner", required=True)
    one.add_argument("--dir", type=Path, required=True)
    gathered = commands.add_parser("table", help="the table of every draw's runs")
    gathered.add_argument("--corner", required=True)
    gathered.add_argument("--wirescale", type=float, default=1.0)
    gathered.add_argument("--runs", type=Path, required=True)
    gathered.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    if args.corner not in spice.corners():
        raise SystemExit(f"strobeseeds: no corner {args.corner!r}")
    if args.command == "run":
        return run(args.kind, args.corner, args.seed, args.dir)
    return table(args.corner, args.wirescale, args.runs, args.out)


if __name__ == "__main__":
    sys.exit(main())
