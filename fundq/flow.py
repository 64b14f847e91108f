"""OpenROAD flow of the logic on asap7, built hierarchically

Hardens dq_bit, writes its timing model at each corner, builds fundq_logic around 16
of it, times both routed levels at each corner and prints the figures (see the
OpenROAD flow notes).
"""

import argparse
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
TOP_CONFIG = FLOW_DIR / "config.mk"
BIT_CONFIG = FLOW_DIR / "dq_bit" / "config.mk"
CORNER_STA = FLOW_DIR / "corner_sta.tcl"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
PLATFORM = "asap7"
TOP = "fundq_logic"
BIT = "dq_bit"
BIT_COUNT = 16
CORNERS = ("slow", "fast")
THREADS = 8
TIMEOUT_S = 45 * 60
BIT_TIMEOUT_S = 20 * 60

# The asap7 cells' delays at the fast corner are about half those at the slow one. A
# fast model whose clock-to-output is above 0.8 of the slow one's carries slow delays.
MODEL_RATIO = 0.8

Level = namedtuple("Level", "name design nickname config")
LEVELS = (Level("bit", BIT, f"{TOP}_{BIT}", BIT_CONFIG), Level("top", TOP, TOP, TOP_CONFIG))
BIT_LEVEL, TOP_LEVEL = LEVELS

# Variables of the caller's make that would reach the flow's make through the environment.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL", "MAKEFILES", "GNUMAKEFLAGS")

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
DESIGN_LINE = re.compile(r"^design (\S+)\s*$")
CORNER_LINE = re.compile(r"^corner (\S+)\s*$")
TIME_UNIT = re.compile(r"^time unit (\S+)\s*$")
INSTANCES = re.compile(r"^instances (\d+)\s*$")
BLOCK_COUNT = re.compile(r"^block (\S+) (\d+)\s*$")
BLOCK_PINS = re.compile(r"^block (\S+) (inputs|outputs) timed (max|min) (\d+) of (\d+) worst (\S+)\s*$")
END_LINE = "end of report"
PATH_SLACK = re.compile(r"^(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
DRC_KEY = "detailedroute__route__drc_errors"
AREA = r"\d+(\.\d*)?([eE][-+]?\d+)?"
PEAK_MEMORY = re.compile(r"Peak memory: (\d+)KB")

CornerReport = namedtuple("CornerReport", "setup_ns hold_ns instances blocks paths")
TimingPath = namedtuple("TimingPath", "slack_ns startpoint endpoint group")
SLACKS = tuple(f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner in CORNERS)


class FlowError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def number(text, what):
    """A finite float, or a FlowError naming what was read."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def only(lines, pattern, source, what):
    """The groups of the one line that matches pattern."""
    found = [m.groups() for m in map(pattern.match, lines) if m]
    if len(found) != 1:
        raise FlowError(f"{source}: {len(found)} '{what}' lines, not one")
    return found[0]


def parse_corner_report(text, corner, design, source="report"):
    """A CornerReport (slacks in ns) from one fundq_sta_CORNER.rpt of design.

    The report must name its design, its corner, its time unit and its instance count
    once each, hold 'worst slack max' and 'worst slack min' lines (a line that starts
    so but does not parse fails), and end with 'end of report'. Where a side is given
    more than once, the worst counts. Block lines are read into blocks, by master:
    the instance count and, for each of inputs and outputs at max and min, the pins
    timed and the pins counted. The worst of report_checks' paths at max and at min
    are read into paths, for the log only.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != END_LINE:
        raise FlowError(f"{source}: ends before '{END_LINE}'")
    named = [m.group(1) for m in map(DESIGN_LINE.match, lines) if m]
    if named != [design]:
        raise FlowError(f"{source}: names design {named or 'none'}, not {design!r}")
    named = [m.group(1) for m in map(CORNER_LINE.match, lines) if m]
    if named != [corner]:
        raise FlowError(f"{source}: names corner {named or 'none'}, not {corner!r}")
    (unit,) = only(lines, TIME_UNIT, source, "time unit")
    unit_s = number(unit, f"{source}: time unit")
    if not 1e-15 <= unit_s <= 1e-6:
        raise FlowError(f"{source}: time unit {unit} s is out of range")
    (instances,) = only(lines, INSTANCES, source, "instances")

    found = {"max": [], "min": []}
    blocks = {}
    for line in lines:
        if line.startswith("worst slack"):
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"{source}: cannot read {line!r}")
            found[match.group(1)].append(number(match.group(2), f"{source}: worst slack {match.group(1)}"))
        elif line.startswith("block "):
            match = BLOCK_COUNT.match(line)
            if match:
                entry = blocks.setdefault(match.group(1), {"count": None, "pins": {}})
                if entry["count"] is not None:
                    raise FlowError(f"{source}: block {match.group(1)} counted twice")
                entry["count"] = int(match.group(2))
                continue
            match = BLOCK_PINS.match(line)
            if not match:
                raise FlowError(f"{source}: cannot read {line!r}")
            master, direction, side, timed, pins, worst = match.groups()
            if master not in blocks:
                raise FlowError(f"{source}: pins of block {master} before its count")
            if int(timed) > int(pins):
                raise FlowError(f"{source}: {line!r} times more pins than it counts")
            if worst != "none":
                number(worst, f"{source}: block {master} worst slack")
            elif int(timed):
                raise FlowError(f"{source}: {line!r} times pins without a slack")
            blocks[master]["pins"][(direction, side)] = (int(timed), int(pins))
    for side in ("max", "min"):
        if not found[side]:
            raise FlowError(f"{source}: no 'worst slack {side}' line")
    to_ns = unit_s / 1e-9
    return CornerReport(min(found["max"]) * to_ns, min(found["min"]) * to_ns, int(instances), blocks,
                        worst_paths(lines, to_ns))


def worst_paths(lines, to_ns):
    """{'max' or 'min': TimingPath} of the worst path of each side in report_checks' output."""
    worst = {}
    path = {}
    for line in lines:
        words = line.split()
        if line.startswith("Startpoint:"):
            path = {"startpoint": words[1] if len(words) > 1 else ""}
        elif line.startswith("Endpoint:") and path:
            path["endpoint"] = words[1] if len(words) > 1 else ""
        elif line.startswith("Path Group:") and path:
            path["group"] = line.split(":", 1)[1].strip()
        elif line.startswith("Path Type:") and path:
            path["side"] = line.split(":", 1)[1].strip()
        elif PATH_SLACK.match(line) and path.get("side") in ("max", "min") and "endpoint" in path:
            slack = float(PATH_SLACK.match(line).group(1)) * to_ns
            side = path["side"]
            if side not in worst or slack < worst[side].slack_ns:
                worst[side] = TimingPath(slack, path["startpoint"], path["endpoint"], path.get("group", ""))
            path = {}
    return worst


def check_block_paths(report, master, count, source="report"):
    """Fail unless the report holds count instances of master and paths that end at
    their inputs and start at their outputs, at max and at min."""
    entry = report.blocks.get(master)
    if entry is None or entry["count"] != count:
        held = entry["count"] if entry else 0
        raise FlowError(f"{source}: {held} instances of {master}, not {count}")
    for direction in ("inputs", "outputs"):
        for side in ("max", "min"):
            timed, pins = entry["pins"].get((direction, side), (0, 0))
            if timed == 0:
                raise FlowError(f"{source}: no path through a {master} pin "
                                f"({direction} at {side}: {timed} of {pins} timed)")


def parse_route_metrics(text, source="metrics"):
    """Routing violations from the detailed router's metrics JSON."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not JSON ({error})") from None
    if not isinstance(data, dict) or DRC_KEY not in data:
        raise FlowError(f"{source}: no {DRC_KEY}")
    value = data[DRC_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{source}: {DRC_KEY} = {value!r} is not a count")
    return value


def parse_synth_stat(text, design, source="synth_stat.txt"):
    """(asap7 cells, {other cell: count}) of design from Yosys's statistics.

    The cell lines under the design's 'cells' total must add up to it.
    """
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.strip() == f"=== {design} ==="]
    if len(heads) != 1:
        raise FlowError(f"{source}: {len(heads)} sections for {design}, not one")
    total = None
    kinds = {}
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if line.strip().startswith("==="):
            break
        if total is None:
            if len(words) in (2, 3) and words[-1] == "cells":
                total = int(number(words[0], f"{source}: cells"))
            continue
        if len(words) == 3 and re.fullmatch(r"\d+", words[0]) and re.fullmatch(AREA, words[1]):
            kinds[words[2]] = kinds.get(words[2], 0) + int(words[0])
        elif len(words) == 2 and re.fullmatch(r"\d+", words[0]) and re.fullmatch(r"\S+", words[1]):
            kinds[words[1]] = kinds.get(words[1], 0) + int(words[0])
        else:
            break
    if total is None:
        raise FlowError(f"{source}: no cell count for {design}")
    if sum(kinds.values()) != total:
        raise FlowError(f"{source}: {design}'s cell lines add up to {sum(kinds.values())}, not {total}")
    asap7 = sum(n for kind, n in kinds.items() if "_ASAP7_" in kind)
    others = {kind: n for kind, n in kinds.items() if "_ASAP7_" not in kind}
    return asap7, others


def braced(text, opening, source):
    """The text between the brace at opening and its match."""
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise FlowError(f"{source}: a group opened at character {opening} is never closed")


def groups(text, keyword, source):
    """(argument, body) of every group keyword(argument) { body } in text, nested ones included."""
    found = []
    for match in re.finditer(r"\b" + keyword + r"\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{", text):
        found.append((match.group(1), braced(text, match.end() - 1, source)))
    return found


def clock_to_output(text, source="model"):
    """{(pin, related clock, timing type, table): [delays]} of a timing model's
    clock-to-output arcs (rising_edge or falling_edge timing groups of output pins)."""
    found = {}
    for name, body in groups(text, "pin", source):
        if not re.search(r"^\s*direction\s*:\s*\"?output\"?\s*;", body, re.M):
            continue
        for _, timing in groups(body, "timing", source):
            kind = re.search(r"timing_type\s*:\s*\"?(\w+)\"?\s*;", timing)
            if not kind or kind.group(1) not in ("rising_edge", "falling_edge"):
                continue
            clock = re.search(r"related_pin\s*:\s*\"?([^\";]+)\"?\s*;", timing)
            for table in ("cell_rise", "cell_fall"):
                for _, values in groups(timing, table, source):
                    listed = re.search(r"values\s*\((.*?)\)\s*;", values, re.S)
                    if not listed:
                        raise FlowError(f"{source}: pin {name}'s {table} has no values")
                    delays = [number(v, f"{source}: pin {name} {table}")
                              for v in re.findall(r"[^\s\",\\]+", listed.group(1))]
                    if not delays:
                        raise FlowError(f"{source}: pin {name}'s {table} has no values")
                    key = (name, clock.group(1).strip() if clock else "", kind.group(1), table)
                    if key in found:
                        raise FlowError(f"{source}: pin {name} has two {table} tables for {key[1]}")
                    found[key] = delays
    return found


def check_models(slow_text, fast_text, slow_source="slow model", fast_source="fast model"):
    """Fail unless both models hold the same clock-to-output arcs and every delay of the
    fast model is at most MODEL_RATIO of the slow one's. Returns the tables compared
    and the largest ratio of fast to slow."""
    slow = clock_to_output(slow_text, slow_source)
    fast = clock_to_output(fast_text, fast_source)
    if not slow:
        raise FlowError(f"{slow_source}: no clock-to-output arc")
    if set(slow) != set(fast):
        differ = sorted(set(slow) ^ set(fast))[:3]
        raise FlowError(f"{slow_source} and {fast_source} hold different clock-to-output arcs, e.g. {differ}")
    ratio = 0.0
    for key in sorted(slow):
        if len(slow[key]) != len(fast[key]):
            raise FlowError(f"{key[0]}: {len(slow[key])} slow and {len(fast[key])} fast delays")
        for slow_delay, fast_delay in zip(slow[key], fast[key]):
            if slow_delay <= 0:
                raise FlowError(f"{slow_source}: clock-to-output of {key[0]} ({key[3]}) is {slow_delay}")
            ratio = max(ratio, fast_delay / slow_delay)
            if fast_delay > MODEL_RATIO * slow_delay:
                raise FlowError(f"{fast_source}: clock-to-output of {key[0]} ({key[3]}) is {fast_delay}, "
                                f"not below the slow model's {slow_delay} (at most {MODEL_RATIO} of it)")
    return len(slow), ratio


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def folders(work, level):
    base = Path(work)
    tail = Path(PLATFORM) / level.nickname / "base"
    return base / "logs" / tail, base / "reports" / tail, base / "results" / tail


def model_path(work, corner):
    return folders(work, BIT_LEVEL)[2] / f"{BIT}_{corner}.lib"


def level_figures(work, level):
    """route_violations, slacks, cells and instances of one level's finished run."""
    logs, reports, _ = folders(work, level)
    route = logs / "5_2_route.json"
    out = {"route_violations": parse_route_metrics(read_file(route), str(route))}
    stat = reports / "synth_stat.txt"
    out["cells"], out["other_cells"] = parse_synth_stat(read_file(stat), level.design, str(stat))
    counts = set()
    out["paths"] = {}
    for corner in CORNERS:
        path = reports / f"fundq_sta_{corner}.rpt"
        report = parse_corner_report(read_file(path), corner, level.design, str(path))
        if level is TOP_LEVEL:
            check_block_paths(report, BIT, BIT_COUNT, str(path))
        out[f"setup_slack_{corner}_ns"] = report.setup_ns
        out[f"hold_slack_{corner}_ns"] = report.hold_ns
        out["paths"][corner] = report.paths
        counts.add(report.instances)
    if len(counts) != 1:
        raise FlowError(f"{level.name}: the corners' reports count {sorted(counts)} instances")
    out["instances"] = counts.pop()
    if level is TOP_LEVEL and out["other_cells"] != {BIT: BIT_COUNT}:
        raise FlowError(f"{stat}: cells other than asap7's are {out['other_cells']}, not {BIT_COUNT} {BIT}")
    return out


def figures(work):
    """The bench's figures from both levels' reports under work (a WORK_HOME)."""
    levels = {level.name: level_figures(work, level) for level in LEVELS}
    out = {"route_violations": sum(found["route_violations"] for found in levels.values())}
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            key = f"{kind}_slack_{corner}_ns"
            out[key] = min(found[key] for found in levels.values())
    for name, found in levels.items():
        out[f"{name}_cells"] = found["cells"]
        out[f"{name}_instances"] = found["instances"]
    return out, levels


def bit_figures(work):
    """The bit's bench figures from its own reports under work."""
    found = level_figures(work, BIT_LEVEL)
    out = {"route_violations": found["route_violations"]}
    out.update((key, found[key]) for key in SLACKS)
    out["cells"] = found["cells"]
    out["instances"] = found["instances"]
    return out, {"bit": found}


def peak_memory_kb(work, level):
    """The largest 'Peak memory' of a level's logs, in kB."""
    logs = folders(work, level)[0]
    peaks = [int(m) for path in sorted(logs.glob("*.log"))
             for m in PEAK_MEMORY.findall(path.read_text(errors="replace"))]
    if not peaks:
        raise FlowError(f"no 'Peak memory' in {logs}")
    return max(peaks)


def environment(work, threads):
    env = {key: value for key, value in os.environ.items() if key not in MAKE_VARIABLES}
    flow_home = env.get("FLOW_HOME") or DEFAULT_FLOW_HOME
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts at {flow_home} (FLOW_HOME)")
    env["FLOW_HOME"] = flow_home
    # Yosys's abc hangs without a usable TMPDIR when TERM is unset.
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = str(threads)
    env["WORK_HOME"] = str(work)
    env.pop("DESIGN_CONFIG", None)
    return env


def stop(process):
    """End the flow's make and every tool under it (its own process group)."""
    try:
        os.killpg(process.pid, signal.SIGTERM)
        try:
            process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
    except ProcessLookupError:
        pass


def terminate(signum, frame):
    raise FlowError(f"terminated by signal {signum}")


def make(env, work, config, targets, log_path, deadline, extra=(), more_env=None):
    """Run the flow's make for targets in work, its output to log_path; fail on any error."""
    if more_env:
        env = {**env, **more_env}
    if not shutil.which("make"):
        raise FlowError("make is not on PATH")
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"NUM_CORES={env['NUM_CORES']}",
               *extra, *targets]
    left = deadline - time.monotonic()
    if left <= 0:
        raise FlowError(f"no time left for make {' '.join(targets)}")
    log(f"flow: make {' '.join([*extra, *targets])} with {config.relative_to(ROOT)} (log {log_path})")
    start = time.monotonic()
    with open(log_path, "w") as out:
        process = subprocess.Popen(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            status = process.wait(timeout=left)
        except subprocess.TimeoutExpired:
            stop(process)
            raise FlowError(f"make {' '.join(targets)} did not finish in time (see {log_path})") from None
        except BaseException:
            # terminated (see terminate) or interrupted: the flow's tools end with the bench
            stop(process)
            raise
    if status != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"make {' '.join(targets)} failed (status {status}):\n" + "\n".join(tail))
    log(f"flow: make {' '.join(targets)} took {time.monotonic() - start:.1f} s")


def write_models(env, work, deadline):
    """The bit's timing model at each corner, each in an abstract session of its own,
    checked, and the slow one copied to the typical model that the top's synthesis reads."""
    logs = folders(work, BIT_LEVEL)[0]
    for corner in CORNERS:
        path = model_path(work, corner)
        path.unlink(missing_ok=True)
        make(env, work, BIT_CONFIG, ["do-generate_abstract"], work / f"bit_model_{corner}.log", deadline,
             extra=[f"CORNERS={corner}"])
        if not path.is_file():
            raise FlowError(f"the abstract step at {corner} wrote no {path}")
        shutil.copy(logs / "generate_abstract.log", logs / f"generate_abstract_{corner}.log")
    slow, fast = model_path(work, "slow"), model_path(work, "fast")
    arcs, ratio = check_models(read_file(slow), read_file(fast), str(slow), str(fast))
    log(f"flow: {arcs} clock-to-output tables, fast below slow (at most {ratio:.3f} of it)")
    shutil.copy(slow, model_path(work, "typ"))


def start(work, threads, timeout_s):
    """The emptied work folder, the flow's environment and the run's deadline."""
    work = Path(work).resolve()
    for needed in (TOP_CONFIG, BIT_CONFIG, CORNER_STA):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")
    # a fresh run: no report of an earlier one can be read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return work, environment(work, threads), time.monotonic() + timeout_s


def time_level(env, work, level, deadline):
    """flow/corner_sta.tcl on one level's routed layout at each corner."""
    for corner in CORNERS:
        make(env, work, level.config, ["run"], work / f"{level.name}_sta_{corner}.log", deadline,
             extra=[f"RUN_SCRIPT={CORNER_STA}", f"RUN_LOG_NAME_STEM=fundq_sta_{corner}"],
             more_env={"FUNDQ_STA_CORNER": corner})


def run(work, threads, timeout_s):
    work, env, deadline = start(work, threads, timeout_s)

    # Build the bit through the flow's own block rule, then its models, then the top.
    make(env, work, TOP_CONFIG, ["build_macros"], work / "bit_flow.log", deadline)
    write_models(env, work, deadline)
    make(env, work, TOP_CONFIG, ["finish"], work / "top_flow.log", deadline)

    # time each level at each corner
    for level in LEVELS:
        time_level(env, work, level, deadline)

    values, levels = figures(work)
    memory = {level.name: peak_memory_kb(work, level) for level in LEVELS}
    return values, levels, memory


def run_bit(work, threads, timeout_s):
    work, env, deadline = start(work, threads, timeout_s)

    # Build the bit as the block rule does (generate_abstract with the bit's configuration).
    make(env, work, BIT_CONFIG, ["generate_abstract"], work / "bit_flow.log", deadline)
    write_models(env, work, deadline)
    time_level(env, work, BIT_LEVEL, deadline)

    values, levels = bit_figures(work)
    return values, levels, {"bit": peak_memory_kb(work, BIT_LEVEL)}


def default_folder(name):
    signoff = os.environ.get("SIGNOFF_DIR")
    return str(Path(signoff) / name) if signoff else str(ROOT / "build" / name)


def log_level(name, found, memory_kb):
    log(f"flow: {name}: {found['route_violations']} route violations, "
        f"setup {found['setup_slack_slow_ns']:.3f} / {found['setup_slack_fast_ns']:.3f} ns, "
        f"hold {found['hold_slack_slow_ns']:.3f} / {found['hold_slack_fast_ns']:.3f} ns (slow / fast), "
        f"{found['cells']} cells, {found['instances']} instances, peak {memory_kb / 1e6:.2f} GB")
    for corner in CORNERS:
        for side, kind in (("max", "setup"), ("min", "hold")):
            path = found["paths"][corner].get(side)
            if path is None:
                log(f"flow: {name} {corner} {kind}: no path in the report")
            else:
                log(f"flow: {name} {corner} {kind}: worst {path.slack_ns:.4f} ns at {path.endpoint} "
                    f"from {path.startpoint} ({path.group})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bit", action="store_true",
                        help="build and time dq_bit alone, as the hierarchical flow builds it")
    parser.add_argument("--folder", default=None,
                        help="the flow's WORK_HOME, emptied first (default build/flow or build/flow_bit, "
                             "or the same under $SIGNOFF_DIR)")
    parser.add_argument("--threads", type=int, default=THREADS, help="NUM_CORES of the flow")
    parser.add_argument("--timeout", type=float, default=None,
                        help=f"bound on the whole run, in s (default {TIMEOUT_S}, or {BIT_TIMEOUT_S} with --bit)")
    args = parser.parse_args(argv)
    folder = args.folder or default_folder("flow_bit" if args.bit else "flow")
    timeout_s = args.timeout or (BIT_TIMEOUT_S if args.bit else TIMEOUT_S)

    # A time-out of the caller (signoff) ends the flow's tools too, not only this process.
    previous = signal.signal(signal.SIGTERM, terminate)
    start_wall = time.monotonic()
    start_usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = None
    try:
        result = (run_bit if args.bit else run)(folder, args.threads, timeout_s)
    except (FlowError, subprocess.SubprocessError, OSError) as error:
        log(f"flow: FAILED: {error}")
        return 1
    finally:
        signal.signal(signal.SIGTERM, previous)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        cpu = (used.ru_utime + used.ru_stime - start_usage.ru_utime - start_usage.ru_stime
               + own.ru_utime + own.ru_stime)
        print(f"cpu_s = {cpu:.2f}", flush=True)
        print(f"wall_s = {time.monotonic() - start_wall:.2f}", flush=True)
    values, levels, memory = result
    for name, found in levels.items():
        log_level(name, found, memory[name])

    # ru_maxrss is in kB on Linux
    peak_kb = max(resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss, *memory.values())
    for name, value in values.items():
        print(f"{name} = {value:.6f}" if name in SLACKS else f"{name} = {value}", flush=True)
    print(f"peak_memory_gb = {peak_kb / 1e6:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
