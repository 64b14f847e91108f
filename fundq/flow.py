"""OpenROAD flow of the logic on asap7

Takes fundq_logic (rtl/fundq_pkg.sv, then the other rtl/*.sv) through the stock
OpenROAD-flow-scripts in $FLOW_HOME with flow/config.mk and flow/constraint.sdc,
in a build folder of its own, and prints the figures of the routed layout as the
flow's own reports give them:

  route_violations      detailed routing's last count (logs/.../5_2_route.json,
                        detailedroute__route__drc_errors)
  setup_slack_*_ns      worst setup and hold slack at one corner, from the flow's
  hold_slack_*_ns       reporting step flow/corner_sta.tcl (reports/.../fundq_sta_*.rpt),
                        which reads the final database with that corner's Liberty alone

It also prints cpu_s (its own CPU and its tools') and wall_s. A missing report, an
unparsed line, a flow that fails, a time-out or a SIGTERM is a failure (exit status 1)
that prints no figure but those two, and a time-out or a SIGTERM ends the flow's tools.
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
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
CORNER_STA = FLOW_DIR / "corner_sta.tcl"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
DESIGN = "fundq_logic"
PLATFORM = "asap7"
CORNERS = ("slow", "fast")
THREADS = 8
TIMEOUT_S = 130 * 60

# Variables of the caller's make that would reach the flow's make through the environment.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL", "MAKEFILES", "GNUMAKEFLAGS")

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CORNER_LINE = re.compile(r"^corner (\S+)\s*$")
TIME_UNIT = re.compile(r"^time unit (\S+)\s*$")
END_LINE = "end of report"
DRC_KEY = "detailedroute__route__drc_errors"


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


def parse_corner_report(text, corner, source="report"):
    """(setup, hold) worst slack in ns from one fundq_sta_CORNER.rpt.

    The report must name its corner and its time unit once each, hold
    'worst slack max' and 'worst slack min' lines (a line that starts so but does
    not parse fails), and end with 'end of report'. Where a side is given more
    than once, the worst counts.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != END_LINE:
        raise FlowError(f"{source}: ends before '{END_LINE}'")
    named = [m.group(1) for m in map(CORNER_LINE.match, lines) if m]
    if named != [corner]:
        raise FlowError(f"{source}: names corner {named or 'none'}, not {corner!r}")
    units = [m.group(1) for m in map(TIME_UNIT.match, lines) if m]
    if len(units) != 1:
        raise FlowError(f"{source}: {len(units)} 'time unit' lines, not one")
    unit_s = number(units[0], f"{source}: time unit")
    if not 1e-15 <= unit_s <= 1e-6:
        raise FlowError(f"{source}: time unit {units[0]} s is out of range")
    found = {"max": [], "min": []}
    for line in lines:
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"{source}: cannot read {line!r}")
        found[match.group(1)].append(number(match.group(2), f"{source}: worst slack {match.group(1)}"))
    for side in ("max", "min"):
        if not found[side]:
            raise FlowError(f"{source}: no 'worst slack {side}' line")
    to_ns = unit_s / 1e-9
    return min(found["max"]) * to_ns, min(found["min"]) * to_ns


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


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work):
    """The five figures, read from the flow's reports under work (a WORK_HOME)."""
    base = Path(work)
    logs = base / "logs" / PLATFORM / DESIGN / "base"
    reports = base / "reports" / PLATFORM / DESIGN / "base"
    out = {"route_violations": parse_route_metrics(read_file(logs / "5_2_route.json"),
                                                   str(logs / "5_2_route.json"))}
    for corner in CORNERS:
        path = reports / f"fundq_sta_{corner}.rpt"
        setup, hold = parse_corner_report(read_file(path), corner, str(path))
        out[f"setup_slack_{corner}_ns"] = setup
        out[f"hold_slack_{corner}_ns"] = hold
    return out


def cell_count(work):
    """Instances of the final layout (report_cell_usage in the finish log) and, where the
    stage reports ran, report_design_area's area and utilization."""
    text = read_file(Path(work) / "logs" / PLATFORM / DESIGN / "base" / "6_report.log")
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.", text, re.M)
    counted = re.findall(r"^\s*Total\s+(\d+)\s+\S+\s*$", text, re.M)
    return (int(counted[-1]) if counted else None), (found[-1] if found else None)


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
    env["DESIGN_CONFIG"] = str(CONFIG)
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


def make(env, work, targets, log_path, deadline, extra=(), more_env=None):
    """Run the flow's make for targets in work, its output to log_path; fail on any error."""
    if more_env:
        env = {**env, **more_env}
    if not shutil.which("make"):
        raise FlowError("make is not on PATH")
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={env['NUM_CORES']}",
               *extra, *targets]
    left = deadline - time.monotonic()
    if left <= 0:
        raise FlowError(f"no time left for make {' '.join(targets)}")
    log(f"flow: make {' '.join(targets)} (log {log_path})")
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


def run(work, threads, timeout_s):
    work = Path(work).resolve()
    for needed in (CONFIG, CORNER_STA, FLOW_DIR / "constraint.sdc"):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")
    # a fresh run: no report of an earlier one can be read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = environment(work, threads)
    deadline = time.monotonic() + timeout_s

    make(env, work, ["finish"], work / "flow.log", deadline)
    for corner in CORNERS:
        make(env, work, ["run"], work / f"sta_{corner}.log", deadline,
             extra=[f"RUN_SCRIPT={CORNER_STA}", f"RUN_LOG_NAME_STEM=fundq_sta_{corner}"],
             more_env={"FUNDQ_STA_CORNER": corner})
    return figures(work), cell_count(work)


def default_folder():
    signoff = os.environ.get("SIGNOFF_DIR")
    return str(Path(signoff) / "flow") if signoff else str(ROOT / "build" / "flow")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=default_folder(),
                        help="the flow's WORK_HOME, emptied first (default build/flow, or $SIGNOFF_DIR/flow)")
    parser.add_argument("--threads", type=int, default=THREADS, help="NUM_CORES of the flow")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="bound on the whole run, in s")
    args = parser.parse_args(argv)

    # A time-out of the caller (signoff) ends the flow's tools too, not only this process.
    previous = signal.signal(signal.SIGTERM, terminate)
    start_wall = time.monotonic()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = None
    try:
        result = run(args.folder, args.threads, args.timeout)
    except (FlowError, subprocess.SubprocessError, OSError) as error:
        log(f"flow: FAILED: {error}")
        return 1
    finally:
        signal.signal(signal.SIGTERM, previous)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        cpu = (used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
               + own.ru_utime + own.ru_stime)
        print(f"cpu_s = {cpu:.2f}", flush=True)
        print(f"wall_s = {time.monotonic() - start_wall:.2f}", flush=True)
    values, (cells, area) = result
    if cells is not None:
        log(f"flow: {cells} instances in the final report")
    if area is not None:
        log(f"flow: design area {area[0]} um^2, {area[1]} % utilization")
    print(f"route_violations = {values['route_violations']}", flush=True)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {values[f'setup_slack_{corner}_ns']:.6f}", flush=True)
    for corner in CORNERS:
        print(f"hold_slack_{corner}_ns = {values[f'hold_slack_{corner}_ns']:.6f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
