"""Doubled wire loads"""

import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/fundq.toml"
DOC = ROOT / "doc" / "wires2x.md"
WORK = ROOT / "build" / "wires2x"
REPORT = ROOT / "build" / "signoff" / "fundq" / "report.json"

# Longest first, so that the lanes set the wall time and nothing waits behind them.
RERUN = ("lane", "blocks", "delay", "offset")

NOT_RERUN = {
    "logic": "the logic bench runs the real-number model on the committed typical parameters, which were "
             "characterised at 1x; the blocks and lane benches rerun here characterise at 2x and train the "
             "model on those parameters",
    "reset": "the reset test is zero-delay RTL simulation in Icarus, with no wire loads in it",
    "flow": "the flow places and routes the logic's standard cells and times them on the kit's Liberty, "
            "with no wire loads of the SPICE blocks in it",
}

# ngspice runs that one signoff sim of a bench starts at once. blocks begins with two.
WEIGHT = {"lane": 1, "blocks": 2, "delay": 1, "offset": 1}

HEADER = ["row", "where", "value", "unit", "netlist"]
WIRESCALE = re.compile(r"^\s*\.param\s+wirescale\s*=\s*(\S+)", re.I | re.M)
PRINTED_WIRESCALE = re.compile(r"^wirescale\s*=\s*(\S+)\s*$", re.M)
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$", re.M)


class WiresError(RuntimeError):
    pass


def log(message):
    print(f"wires2x: {message}", file=sys.stderr, flush=True)


# rows


@dataclass
class Row:
    name: str
    bench: str
    quantity: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: list = field(default_factory=list)
    about: str = ""
    stretch: bool = False

    @property
    def kind(self):
        if "model against" in self.about:
            return "model and schematic"
        return "model" if "(model)" in self.about else "schematic"

    @property
    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.low is not None:
            parts.append(f">= {self.low:g}{unit}")
        if self.high is not None:
            parts.append(f"<= {self.high:g}{unit}")
        return " and ".join(parts)


def load_rows(read):
    """Rows and corner names of the configuration; read(path) gives a file's text at the commit."""
    config = tomllib.loads(read(CONFIG))
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    specs, corners = list(config.get("spec", [])), [c["name"] for c in config.get("corner", [])]
    for path in includes:
        table = tomllib.loads(read(path))
        specs += table.get("spec", [])
        corners += [c["name"] for c in table.get("corner", [])]
    if not corners:
        raise WiresError(f"{CONFIG} and its includes name no corner")
    rows = []
    for entry in specs:
        figure = entry.get("figure", "")
        if figure.count(".") != 1:
            raise WiresError(f"row {entry.get('name')!r} has no figure of the form BENCH.NAME")
        bench, quantity = figure.split(".")
        rows.append(Row(entry["name"], bench, quantity, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        list(entry.get("corners", corners)), entry.get("about", ""), bool(entry.get("stretch"))))
    return rows, corners


def cell_schematics(read):
    return [cell["schematic"] for cell in tomllib.loads(read(CONFIG)).get("cell", [])]


# margins


def margin(row, value):
    """Distance inside the limit in the row's unit, negative when outside; the nearer bar counts."""
    sides = [value - row.low] if row.low is not None else []
    sides += [row.high - value] if row.high is not None else []
    if not sides:
        raise WiresError(f"row {row.name} has no limit")
    return min(sides)


def bar(row, value):
    """The limit that sets the margin of this value."""
    if row.low is None:
        return row.high
    if row.high is None:
        return row.low
    return row.low if value - row.low <= row.high - value else row.high


def worst(row, values):
    if not values:
        return None
    return min(values, key=lambda value: margin(row, value))


@dataclass
class Line:
    row: Row
    corner: str
    one: float = None
    two: float = None
    one_error: str = ""
    two_error: str = ""

    @property
    def complete(self):
        return self.one is not None and self.two is not None

    @property
    def margin_one(self):
        return None if self.one is None else margin(self.row, self.one)

    @property
    def margin_two(self):
        return None if self.two is None else margin(self.row, self.two)

    @property
    def move(self):
        return self.margin_two - self.margin_one if self.complete else None

    @property
    def move_pct(self):
        """Margin move in percent of the limit that sets the 2x margin; None for a limit of 0."""
        if not self.complete:
            return None
        limit = bar(self.row, self.two)
        return None if limit == 0 else 100 * self.move / abs(limit)

    @property
    def holds(self):
        return None if self.two is None else self.margin_two >= 0


# figures from signoff


def parse_values(text, source="values.csv"):
    """{(row, where): [values]} from signoff's values.csv; anything unreadable raises."""
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != HEADER:
        raise WiresError(f"{source}: the first line is not {','.join(HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(HEADER):
            raise WiresError(f"{source}:{number}: {len(line)} fields, not {len(HEADER)}")
        try:
            value = float(line[2])
        except ValueError:
            raise WiresError(f"{source}:{number}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise WiresError(f"{source}:{number}: value {line[2]!r} is not finite")
        found.setdefault((line[0], line[1]), []).append(value)
    return found


def where(corner, scale=None):
    """The point label that signoff writes for a corner, with --at wirescale=SCALE when given."""
    return corner if scale is None else f"{corner} wirescale={float(scale)}"


def pick(row, values, label):
    """The worst value of a row at one point, or None."""
    return worst(row, values.get((row.name, label), []))


def wirescales(folder):
    """Every .param wirescale value that the decks and headers under folder set."""
    found = set()
    for path in sorted(Path(folder).rglob("*")):
        if path.is_file() and path.suffix in (".sp", ".spice", ".cir"):
            found.update(float(value) for value in WIRESCALE.findall(path.read_text(errors="replace")))
    return found


def printed_wirescales(folder):
    """The wire scale that every bench run under folder printed as its figure."""
    found = set()
    logs = sorted(Path(folder).rglob("command.log"))
    for path in logs:
        values = PRINTED_WIRESCALE.findall(path.read_text(errors="replace"))
        if not values:
            raise WiresError(f"{path} prints no wirescale figure")
        try:
            found.update(float(value) for value in values)
        except ValueError:
            raise WiresError(f"{path}: wirescale = {values[0]!r} is not a number") from None
    if not logs:
        raise WiresError(f"no bench log under {folder}")
    return found


def check_wirescale(folder, scale):
    found = wirescales(folder)
    if not found:
        raise WiresError(f"no deck under {folder} sets wirescale")
    if found != {float(scale)}:
        raise WiresError(f"decks under {folder} set wirescale to {sorted(found)}, not {float(scale):g}")
    printed = printed_wirescales(folder)
    if printed != {float(scale)}:
        raise WiresError(f"benches under {folder} ran at wirescale {sorted(printed)}, not {float(scale):g}")


# the report of a signoff run


def sha256(data):
    return hashlib.sha256(data).hexdigest()


def check_report(report, head_sums, cells):
    """Refuses a report whose input checksums are not those of the tree at the commit."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise WiresError("the report lists no input checksums, so nothing ties it to a commit")
    if missing := [path for path in cells if path not in inputs]:
        raise WiresError(f"the report has no checksum of {', '.join(missing)}")
    for path, digest in sorted(inputs.items()):
        if path not in head_sums:
            raise WiresError(f"the report's input {path} is not in the commit")
        if head_sums[path] != digest:
            raise WiresError(f"the report's input {path} differs from the commit "
                             f"({digest[:12]} against {head_sums[path][:12]})")


def run_root(spec_folder):
    """The project folder that the report's runs started in, read from their command files."""
    roots = set()
    for path in Path(spec_folder).glob("*/*/command.log.cmd"):
        found = re.match(r"cd (\S+) &&", path.read_text())
        if not found:
            raise WiresError(f"{path}: no 'cd ROOT &&' at the start")
        roots.add(found.group(1))
    if len(roots) != 1:
        raise WiresError(f"the report's runs name {len(roots)} project folders ({', '.join(sorted(roots))})")
    return Path(roots.pop())


def check_root(root, commit, report_time):
    """The run's project folder must be a checkout of the commit, clean, and older than the report."""
    try:
        head = git(["rev-parse", "HEAD"], root).strip()
        changed = git(["status", "--porcelain", "--untracked-files=no"], root).strip()
        stamp = int(git(["log", "-1", "--format=%ct", "HEAD"], root).strip())
    except (WiresError, ValueError) as error:
        raise WiresError(f"the report's project folder {root} is not a git checkout: {error}") from None
    if head != commit:
        raise WiresError(f"the report was made in {root} at commit {head[:12]}, not {commit[:12]}")
    if changed:
        raise WiresError(f"{root} has changed tracked files, so its report may not be of commit {commit[:12]}")
    if report_time < stamp:
        raise WiresError(f"the report is older than commit {commit[:12]}")


def report_figures(path, commit, cells, points=(), repo=ROOT):
    """Figures at 1x from a signoff run's report, after proving that it is of the commit."""
    path = Path(path)
    if not path.is_file():
        raise WiresError(f"there is no report {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WiresError(f"{path} is not JSON: {error}") from None
    head_sums = {name: sha256(git_bytes(["show", f"{commit}:{name}"], repo)) for name in report.get("inputs") or {}
                 if git_ok(["cat-file", "-e", f"{commit}:{name}"], repo)}
    check_report(report, head_sums, cells)
    spec = path.parent / "spec"
    check_root(run_root(spec), commit, path.stat().st_mtime)
    for bench, corner in points:
        check_wirescale(spec / bench / corner, 1)
    values = spec / "values.csv"
    if not values.is_file():
        raise WiresError(f"there is no {values} beside the report")
    return report, parse_values(values.read_text(), str(values))


# git


def git_bytes(args, cwd=ROOT):
    try:
        done = subprocess.run(["git", *args], cwd=cwd, capture_output=True)
    except OSError as error:
        raise WiresError(f"git {' '.join(args)}: {error}") from None
    if done.returncode:
        raise WiresError(f"git {' '.join(args)}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def git(args, cwd=ROOT):
    return git_bytes(args, cwd).decode()


def git_ok(args, cwd=ROOT):
    return subprocess.run(["git", *args], cwd=cwd, capture_output=True).returncode == 0


def at_commit(commit):
    return lambda path: git(["show", f"{commit}:{path}"])


# runs


@dataclass
class Run:
    bench: str
    corner: str
    scale: float
    folder: Path
    command: list = field(default_factory=list)
    code: int = None
    cpu: float = 0.0
    wall: float = 0.0
    error: str = ""
    values: dict = field(default_factory=dict)
    reasons: dict = field(default_factory=dict)
    pid: int = None
    started: float = 0.0
    shown: float = 0.0

    @property
    def label(self):
        return where(self.corner, self.scale)

    @property
    def name(self):
        return f"{self.bench} {self.corner} {self.scale:g}x"

    @property
    def output(self):
        return self.folder / "build" / "signoff" / f"fundq.sim.{self.bench}" / "spec"


def plan(benches, corners, scales):
    runs = []
    for bench in RERUN:
        if bench not in benches:
            continue
        for corner in corners:
            for scale in scales:
                suffix = "" if scale == 2 else f"_{scale:g}x"
                runs.append(Run(bench, corner, float(scale), WORK / f"{bench}_{corner}{suffix}"))
    return runs


def unpack(folder, commit):
    """A fresh copy of the committed tree, so that parallel signoff runs never share a build folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.Popen(["git", "archive", commit], cwd=ROOT, stdout=subprocess.PIPE)
    untar = subprocess.run(["tar", "-x", "-C", str(folder)], stdin=archive.stdout, capture_output=True)
    archive.stdout.close()
    if archive.wait() or untar.returncode:
        raise WiresError(f"git archive {commit[:12]} into {folder} failed: {untar.stderr.decode().strip()}")


def start(run, commit):
    unpack(run.folder, commit)
    run.command = ["nice", "-n", "10", "signoff", "sim", CONFIG, run.bench, "--corner", run.corner,
                   "--at", f"wirescale={run.scale:g}"]
    environment = {key: value for key, value in os.environ.items() if key != "FUNDQ_WIRESCALE"}
    with open(run.folder / "wires2x.log", "w") as stream:
        process = subprocess.Popen(run.command, cwd=run.folder, stdout=stream, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
    run.pid, run.started = process.pid, time.monotonic()
    run.shown = run.started
    log(f"{run.name}: started in {run.folder}")


def finish(run, status, usage):
    run.code = os.waitstatus_to_exitcode(status)
    run.cpu = usage.ru_utime + usage.ru_stime
    run.wall = time.monotonic() - run.started
    text = (run.folder / "wires2x.log").read_text(errors="replace")
    run.reasons = {name: f"{status_word}: {detail}" for name, status_word, detail in ROW_LINE.findall(text)}
    try:
        if run.code not in (0, 1):
            raise WiresError(f"signoff sim exited with {run.code}; see {run.folder / 'wires2x.log'}")
        values = run.output / "values.csv"
        if not values.is_file():
            raise WiresError(f"signoff sim left no {values}")
        run.values = parse_values(values.read_text(), str(values))
        check_wirescale(run.output / run.bench, run.scale)
    except WiresError as error:
        run.error = str(error)
    verdict = f"failed ({run.error})" if run.error else f"exit {run.code}"
    log(f"{run.name}: {verdict}, {run.cpu:.0f} CPU s, {run.wall:.0f} s")


def last_line(run):
    """The newest line of the bench's own log, since signoff sim prints only when it ends."""
    logs = sorted(run.output.glob(f"{run.bench}/*/command.log")) if run.output.exists() else []
    path = logs[-1] if logs else run.folder / "wires2x.log"
    lines = path.read_text(errors="replace").strip().splitlines() if path.exists() else []
    return lines[-1][:160] if lines else "no output yet"


def fits(run, running, lanes, jobs):
    """Whether run can start beside running; blocks counts twice, but never more than the whole budget."""
    if run.bench == "lane":
        return sum(other.bench == "lane" for other in running) < lanes
    used = sum(min(WEIGHT[other.bench], jobs) for other in running if other.bench != "lane")
    return used + min(WEIGHT[run.bench], jobs) <= jobs


def execute(runs, commit, lanes, jobs, poll=5.0, every=180.0):
    """Runs every signoff sim with at most `lanes` lane runs and `jobs` ngspice runs of the others at once."""
    waiting, running = list(runs), []

    def room(run):
        return fits(run, running, lanes, jobs)

    try:
        schedule(waiting, running, room, commit, poll, every)
    finally:
        for run in running:
            log(f"{run.name}: stopped")
            os.killpg(run.pid, signal.SIGTERM)
            os.waitpid(run.pid, 0)
            run.error = run.error or "stopped before it finished"


def schedule(waiting, running, room, commit, poll, every):
    while waiting or running:
        for run in list(waiting):
            if room(run):
                waiting.remove(run)
                try:
                    start(run, commit)
                    running.append(run)
                except (WiresError, OSError) as error:
                    run.error = str(error)
                    log(f"{run.name}: not started ({error})")
        time.sleep(poll if running else 0)
        for run in list(running):
            pid, status, usage = os.wait4(run.pid, os.WNOHANG)
            if pid:
                running.remove(run)
                finish(run, status, usage)
            elif time.monotonic() - run.shown >= every:
                run.shown = time.monotonic()
                log(f"{run.name}: {run.shown - run.started:.0f} s, {last_line(run)}")
        if waiting and not running and not any(room(run) for run in waiting):
            for run in waiting:
                run.error = "no job slot can take it (--lanes or --jobs is 0)"
            waiting = []


# table


def lines_of(rows, corners, two, one, one_scale=None):
    """One line a binding row and corner; two and one map (bench, corner) to a Run or a values dict."""
    table = []
    for row in rows:
        for corner in row.corners:
            if corner not in corners:
                continue
            line = Line(row, corner)
            run = two.get((row.bench, corner))
            line.two, line.two_error = figure(row, run, where(corner, 2))
            source = one.get((row.bench, corner))
            line.one, line.one_error = figure(row, source, where(corner, one_scale))
            table.append(line)
    return table


def figure(row, source, label):
    if source is None:
        return None, "not run"
    if isinstance(source, Run):
        if source.error:
            return None, f"run failed: {source.error}"
        values, reason = source.values, source.reasons.get(row.name, "")
    else:
        values, reason = source, ""
    value = pick(row, values, label)
    if value is None:
        return None, f"no figure {row.quantity} at {label}" + (f" ({reason})" if reason else "")
    return value, ""


def number(value, signed=False):
    if value is None:
        return ""
    return f"{value:+.4g}" if signed else f"{value:.5g}"


def cells_of(line):
    unit = f" {line.row.unit}" if line.row.unit else ""
    one = number(line.one) if line.one is not None else "**failed**"
    two = number(line.two) if line.two is not None else "**failed**"
    if not line.complete:
        move, percent = "", ""
    else:
        move = number(line.move, True) + unit
        percent = "n/a (limit 0)" if line.move_pct is None else f"{line.move_pct:+.1f} %"
    holds = "**failed**" if line.holds is None else "yes" if line.holds else "**no**"
    return [line.row.name, line.row.quantity, line.corner, line.row.kind, line.row.limit_text, one, two,
            number(line.margin_one), number(line.margin_two), move, percent, holds]


def markdown(header, body):
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    rows += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in cells) + " |" for cells in body]
    return "\n".join(rows)


def run_cells(run):
    command = f"`{' '.join(run.command[3:])}`" if run.command else "not started"
    return [run.bench, run.corner, f"{run.scale:g}", command, "" if run.code is None else run.code,
            f"{run.cpu:.0f}", f"{run.wall:.0f}", f"failed: {run.error}" if run.error else "figures read"]


def document(lines, runs, not_rerun, facts):
    """The text of doc/wires2x.md."""
    header = ["row", "figure", "corner", "from", "limit", "1x", "2x", "margin 1x", "margin 2x", "move",
              "move in % of limit", "holds at 2x"]
    failures = [line for line in lines if not line.complete]
    misses = [line for line in lines if line.holds is False]
    parts = [
        f"Generated by fundq/wires2x.py on {facts['date']} from commit {facts['commit'][:12]}. Do not edit by hand.",
        "",
        "# Doubled wire loads",
        "",
        "Every net that a device of the SPICE blocks drives carries a wire capacitor of "
        "`0.15f*wirescale*cscale`. The benches that hold those blocks (lane, blocks, delay and offset) are rerun "
        "here with wirescale = 2 at every corner that a binding row names, and each figure is set beside its "
        "value at wirescale = 1 on the same commit. A margin is the distance inside the specification's limit "
        "in the row's unit, negative outside it. The move is the 2x margin less the 1x margin, and is also given "
        "in percent of the limit (none for a limit of 0). You regenerate this file with `make wires2x`.",
        "",
        "Figures marked schematic come from ngspice on the kit's models with estimated wire loads. Figures "
        "marked model come from the real-number model, parameterised by the same run's characterisation of the "
        "transistor blocks at that wire load. The model's agreement rows set the model against the schematic "
        f"lane. The 1x figures come from {facts['one_source']}.",
        "",
    ]
    if facts.get("partial"):
        parts += [f"This is a partial run: {facts['partial']}.", ""]
    if facts.get("dirty"):
        parts += [f"The working tree had changed tracked files ({facts['dirty']}). Every run used the "
                  f"committed tree, not those changes.", ""]
    parts += ["## Margins", "", markdown(header, [cells_of(line) for line in lines]), ""]
    summary = (f"{sum(line.holds is True for line in lines)} of {len(lines)} row and corner pairs hold at 2x, "
               f"{len(misses)} miss and {len(failures)} have no figure.")
    parts += [summary, ""]
    if failures:
        parts += ["## Failures", "", "A failed run or a missing figure is a failure of this table.", ""]
        parts += [f"- {line.row.name} at {line.corner}: " + "; ".join(
            f"{scale} {text}" for scale, text in (("1x", line.one_error), ("2x", line.two_error)) if text)
            for line in failures]
        parts += [""]
    parts += ["## Rows not rerun", "", markdown(["bench", "rows", "reason"], not_rerun), ""]
    parts += ["## Runs", "",
              "Every run is one `signoff sim` of the committed tree, unpacked by `git archive` into a folder of "
              "its own under build/wires2x/, started under `nice -n 10`. CPU is the user and system time of the "
              "run and every process that it started.", "",
              markdown(["bench", "corner", "wirescale", "command", "exit", "CPU s", "wall s", "result"],
                       [run_cells(run) for run in runs]), ""]
    if facts.get("report"):
        parts += [facts["report"], ""]
    parts += [f"Total CPU of the runs: {sum(run.cpu for run in runs):.0f} s. The table was written by "
              f"`{facts['invocation']}`.", ""]
    return "\n".join(parts)


def not_rerun_rows(rows, chosen):
    """[bench, rows, reason] for every bench of binding rows that this invocation did not rerun."""
    groups = {}
    for row in rows:
        if row.stretch or row.bench in chosen:
            continue
        if row.bench in NOT_RERUN:
            reason = NOT_RERUN[row.bench]
        elif row.bench in RERUN:
            reason = "left out of this invocation by --bench"
        else:
            reason = f"bench {row.bench} is not one of {', '.join(RERUN)}"
        groups.setdefault((row.bench, reason), []).append(row.name)
    return [[bench, ", ".join(names), reason] for (bench, reason), names in groups.items()]


# command line


def shown(path):
    """A path as the document names it: from the build folder of its checkout on, never the machine's."""
    parts = Path(path).parts
    if "build" in parts:
        return str(Path(*parts[parts.index("build"):]))
    return Path(path).name if Path(path).is_absolute() else str(path)


def report_text(report, path, commit):
    spec = report.get("checks", {}).get("spec", {})
    return (f"The 1x figures were read from {shown(path)} of that checkout (verdict {report.get('verdict')}, spec check "
            f"{spec.get('seconds', 0):.0f} s of wall time). Its input checksums match commit {commit[:12]}, and the "
            f"checkout that its runs started in is at that commit with no changed tracked files. The report holds "
            f"no CPU time of each run.")


# A signoff run of the whole project takes under two hours.
REPORT_POLLS = 180


def stop(number, frame):
    raise SystemExit(f"wires2x: stopped by signal {number}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fundq.wires2x")
    parser.add_argument("--bench", action="append", choices=RERUN, help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--rerun-1x", action="store_true",
                        help="rerun the same benches at wirescale 1 for the 1x column")
    parser.add_argument("--report", type=Path, default=REPORT, help="report.json of a signoff run of this commit")
    parser.add_argument("--report-later", action="store_true",
                        help="run the 2x benches first and prove and read the report after them, "
                             "waiting for a signoff run of this commit that is still going")
    parser.add_argument("--lanes", type=int, default=3, help="lane runs at once")
    parser.add_argument("--jobs", type=int, default=5, help="ngspice runs of the other benches at once")
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)
    began = time.time()
    signal.signal(signal.SIGTERM, stop)

    # Pin the commit
    commit = git(["rev-parse", "HEAD"]).strip()
    read = at_commit(commit)
    rows, corners = load_rows(read)
    dirty = git(["status", "--porcelain", "--untracked-files=no"]).splitlines()
    dirty_names = ", ".join(line[3:] for line in dirty)
    if dirty:
        log(f"warning: tracked files differ from {commit[:12]} ({dirty_names}); the runs use the commit")
    chosen_benches = args.bench or list(RERUN)
    chosen_corners = args.corner or corners
    if unknown := [name for name in chosen_corners if name not in corners]:
        raise SystemExit(f"unknown corner {', '.join(unknown)}; known: {', '.join(corners)}")
    binding = [row for row in rows if not row.stretch and row.bench in chosen_benches]
    log(f"commit {commit[:12]}, {len(binding)} binding rows of {', '.join(chosen_benches)} "
        f"at {', '.join(chosen_corners)}")

    # Prove the 1x source before any run, or after them with --report-later
    one, report = {}, None
    points = [(bench, corner) for bench in chosen_benches for corner in chosen_corners
              if any(row.bench == bench and corner in row.corners for row in binding)]

    def read_report():
        try:
            found, values = report_figures(args.report, commit, cell_schematics(read), points)
        except WiresError as error:
            log(f"refused the report: {error}")
            return None, None
        log(f"1x figures from {args.report}")
        return found, {(bench, corner): values for bench in chosen_benches for corner in chosen_corners}

    if not args.rerun_1x and not args.report_later:
        report, one = read_report()
        if report is None:
            return 2

    # Run the benches
    needed = {(row.bench, corner) for row in binding for corner in row.corners if corner in chosen_corners}
    corners_run = [corner for corner in chosen_corners if any((bench, corner) in needed for bench in RERUN)]
    runs = [run for run in plan(chosen_benches, corners_run, [2, 1] if args.rerun_1x else [2])
            if (run.bench, run.corner) in needed]
    WORK.mkdir(parents=True, exist_ok=True)
    log(f"{len(runs)} runs, at most {args.lanes} lanes and {args.jobs} other ngspice runs at once")
    execute(runs, commit, args.lanes, args.jobs)
    two = {(run.bench, run.corner): run for run in runs if run.scale == 2}
    if args.rerun_1x:
        one = {(run.bench, run.corner): run for run in runs if run.scale == 1}
    elif args.report_later:
        for poll in range(REPORT_POLLS):
            if args.report.is_file() and args.report.stat().st_mtime > began:
                break
            if poll % 10 == 0:
                log(f"waiting for {args.report} from a signoff run that ends after {time.ctime(began)}")
            time.sleep(60)
        report, one = read_report()
        if report is None:
            return 2

    # Write the table
    lines = lines_of(binding, chosen_corners, two, one, 1 if args.rerun_1x else None)
    partial = []
    if args.bench:
        partial.append(f"benches {', '.join(chosen_benches)} only")
    if args.corner:
        partial.append(f"corners {', '.join(chosen_corners)} only")
    facts = {
        "date": datetime.date.today().isoformat(),
        "commit": commit,
        "one_source": "reruns of the same benches with `--at wirescale=1` in the same invocation" if args.rerun_1x
        else f"the signoff run report {shown(args.report)} of a checkout of the commit",
        "partial": " and ".join(partial),
        "dirty": dirty_names,
        "report": report_text(report, args.report, commit) if report else "",
        "invocation": "python3 -m fundq.wires2x " + " ".join(shown(word) if os.path.isabs(word) else word
                                                             for word in (argv if argv is not None else sys.argv[1:])),
    }
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(document(lines, runs, not_rerun_rows(rows, chosen_benches), facts))
    log(f"wrote {args.out}")

    # Print figures
    failed = [line for line in lines if not line.complete] + [run for run in runs if run.error]
    for line in lines:
        state = "failed" if not line.complete else "holds" if line.holds else "misses"
        log(f"{line.row.name} at {line.corner}: 1x {number(line.one)} 2x {number(line.two)} {state}")
    print(f"rows_checked = {len(lines)}")
    print(f"rows_holding_2x = {sum(line.holds is True for line in lines)}")
    print(f"rows_missed_2x = {sum(line.holds is False for line in lines)}")
    print(f"failures = {len(failed)}")
    print(f"runs = {len(runs)}")
    print(f"cpu_s = {sum(run.cpu for run in runs):.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
