"""ngspice runs"""

import fcntl
import os
import re
import subprocess
import sys
import time
import tomllib
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "fundq.toml"
LIMITS = ROOT / "signoff" / "fundq.limits.toml"

FIGURE = re.compile(r"^\s*fig\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
ERRORS = re.compile(
    r"(^Error|error:|Timestep too small|simulation\(s\) aborted|"
    r"no such vector|cannot open|could not find|unknown subckt|"
    r"singular matrix|Fatal|measure .* failed)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def pdk():
    """The ASAP7 kit under $PDK_ROOT, which every simulation needs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds the asap7 kit")
    kit = Path(root) / "asap7"
    if not kit.is_dir():
        raise SimulationError(f"PDK_ROOT={root} holds no asap7 kit")
    return kit


SLOTS = ROOT / "build" / "slots"


@contextmanager
def core_slot():
    """Hold one of the machine's cores for one ngspice run.

    signoff starts every bench and corner at once, and a bench may run several
    ngspice runs side by side, so every run of the project takes one of as many
    lock files as there are cores and waits while all are held.
    """
    SLOTS.mkdir(parents=True, exist_ok=True)
    count = os.cpu_count() or 1
    while True:
        for k in range(count):
            handle = open(SLOTS / f"core{k}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield k
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(0.5)


def log(message):
    print(message, file=sys.stderr, flush=True)


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def cell_files():
    with open(CONFIG, "rb") as handle:
        return {c["name"]: ROOT / c["schematic"] for c in tomllib.load(handle).get("cell", [])}


class Corner:
    """One corner, from signoff's environment or from the locked corner table."""

    def __init__(self, name=None):
        under_signoff = "SIGNOFF_HEADER" in os.environ
        name = name or os.environ.get("SIGNOFF_CORNER", "tt")
        table = corners()
        if name not in table:
            raise SystemExit(f"unknown corner {name!r}; known: {', '.join(table)}")
        entry = table[name]
        self.name = name
        self.process = os.environ.get("SIGNOFF_PROCESS", entry["process"]) if under_signoff else entry["process"]
        self.vdd = float(os.environ["SIGNOFF_VDD"]) if under_signoff else entry["vdd"]
        self.temp = float(os.environ["SIGNOFF_TEMP"]) if under_signoff else entry["temp"]
        params = dict(entry.get("params", {}))
        params.setdefault("wirescale", 1.0)
        for key in list(params):
            env = os.environ.get(f"SIGNOFF_{key.upper()}")
            if under_signoff and env:
                params[key] = float(env)
        if os.environ.get("FUNDQ_WIRESCALE"):
            # A signed-off figure must not rest on a switch that no report records.
            if under_signoff:
                raise SystemExit("FUNDQ_WIRESCALE is refused under signoff; "
                                 "use signoff's --at wirescale=N, which its report records")
            params["wirescale"] = float(os.environ["FUNDQ_WIRESCALE"])
        if os.environ.get("SIGNOFF_WIRESCALE"):
            params["wirescale"] = float(os.environ["SIGNOFF_WIRESCALE"])
        self.params = params
        self.header = Path(os.environ["SIGNOFF_HEADER"]) if under_signoff else None
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]) if under_signoff else None
        self.under_signoff = under_signoff

    def header_text(self):
        lines = []
        if self.header:
            text = self.header.read_text()
            lines.append(text)
            defined = set(re.findall(r"^\.param\s+(\w+)", text, re.M))
        else:
            lines += [f"* {self.name}",
                      f".include {pdk()}/models/ngspice/7nm_{self.process.upper()}.pm",
                      f".temp {self.temp:g}",
                      f".param vdd={self.vdd:g}"]
            defined = {"vdd"}
        for key, value in self.params.items():
            if key not in defined:
                lines.append(f".param {key}={value:g}")
        return "\n".join(lines) + "\n"

    def cells_text(self, behavioural=()):
        if self.netlist and not behavioural:
            return self.netlist.read_text()
        if self.netlist and behavioural:
            raise SystemExit("behavioural blocks are for runs outside signoff")
        parts = ["* cells"]
        for name, path in cell_files().items():
            if name in behavioural:
                path = ROOT / "circuits" / "behavioural" / f"{name}.sp"
            parts.append(path.read_text())
        return "\n".join(parts) + "\n"


def make_corner(name, process, vdd, temp, rscale, cscale, wirescale=1.0):
    """A corner outside the locked table, for runs outside signoff."""
    if process not in ("tt", "ss", "ff"):
        raise SystemExit(f"unknown process {process!r}; the kit has tt, ss and ff")
    corner = Corner.__new__(Corner)
    corner.name = name
    corner.process = process
    corner.vdd = float(vdd)
    corner.temp = float(temp)
    corner.params = {"rscale": float(rscale), "cscale": float(cscale), "wirescale": float(wirescale)}
    corner.header = None
    corner.netlist = None
    corner.under_signoff = False
    return corner


def prepare(folder, corner, behavioural=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi {pdk()}/models/osdi/bsimcmg.osdi\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "header.spice").write_text(corner.header_text())
    (folder / "cells.spice").write_text(corner.cells_text(behavioural))
    (folder / "kitcells.spice").write_text(kit_cells(BENCH_CELLS))
    return folder


def run(deck, folder, timeout=3600, expect=(), usage=None):
    """Run one deck in a prepared folder and return its 'fig NAME = VALUE' figures.

    With a dict as `usage`, the run's own CPU seconds go into usage["cpu_s"].
    """
    folder = Path(folder)
    deck = Path(deck)
    target = folder / deck.name
    if deck.resolve() != target.resolve():
        target.write_text(deck.read_text())
    logfile = folder / (deck.stem + ".log")
    with open(logfile, "w") as out, core_slot():
        try:
            process = subprocess.Popen(["ngspice", "-b", target.name], cwd=folder, stdout=out,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed")
        returncode, cpu = wait(process, timeout)
        if returncode is None:
            raise SimulationError(f"{deck.name}: ngspice timed out after {timeout} s")
    if usage is not None:
        usage["cpu_s"] = cpu
    text = logfile.read_text(errors="replace")
    bad = ERRORS.search(text)
    if returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit {returncode}"
        raise SimulationError(f"{deck.name}: ngspice failed ({where}); see {logfile}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if line.lstrip().startswith("fig ") and not match:
            raise SimulationError(f"{deck.name}: unparsed figure line {line!r}")
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{deck.name}: unparsed figure line {line!r}")
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SimulationError(f"{deck.name}: no figure {', '.join(missing)} in {logfile}")
    return figures


def wait(process, timeout):
    """Exit code and CPU seconds of a child, or (None, CPU) after killing it at the time-out."""
    deadline = time.monotonic() + timeout
    while True:
        pid, status, rusage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, rusage.ru_utime + rusage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            _, _, rusage = os.wait4(process.pid, 0)
            process.returncode = -9
            return None, rusage.ru_utime + rusage.ru_stime
        time.sleep(0.2)


def main():
    import argparse
    parser = argparse.ArgumentParser(description="run one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--behavioural", default="", help="comma-separated blocks")
    args = parser.parse_args()
    corner = Corner(args.corner)
    folder = Path(args.dir or ROOT / "build" / "runs" / f"{Path(args.deck).stem}.{corner.name}")
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    prepare(folder, corner, behavioural)
    log(f"running {args.deck} at {corner.name} in {folder}")
    figures = run(ROOT / args.deck, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


KIT_CELLS = Path("netlist") / "asap7sc7p5t_28_R.sp"

# BUFx4 is left out because its extracted netlist has no operating point in ngspice
BENCH_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R",
               "BUFx2_ASAP7_75t_R", "BUFx3_ASAP7_75t_R", "BUFx6f_ASAP7_75t_R",
               "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"]


def kit_cells(names):
    """The kit's extracted standard cells, with device lines made OSDI instances."""
    text = (pdk() / KIT_CELLS).read_text()
    blocks = {m.group(1).lower(): m.group(0)
              for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.M | re.S)}
    wanted, order, pending = set(), [], [n.lower() for n in names]
    while pending:
        name = pending.pop()
        if name in wanted:
            continue
        if name not in blocks:
            raise SimulationError(f"the kit has no cell {name}")
        wanted.add(name)
        order.append(name)
        for call in re.finditer(r"^x\S*\s.*?(\S+)\s*$", re.sub(r"\n\+", " ", blocks[name]), re.M | re.I):
            if call.group(1).lower() in blocks:
                pending.append(call.group(1).lower())
    out = []
    for name in order:
        body = blocks[name]
        body = re.sub(r"^M(\S+)", r"NM\1", body, flags=re.M)
        body = re.sub(r"\s\$[XY]=\S+", "", body)
        body = re.sub(r"\sW=\S+", "", body)
        out.append(body)
    return "* kit cells, renamed for OSDI (M to N, no W)\n" + "\n".join(out) + "\n"


if __name__ == "__main__":
    main()
