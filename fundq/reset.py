"""Reset test of the logic in Icarus

The testbench tb/reset/reset_tb.sv asserts reset with every clock running,
then reads every output of fundq_logic, and reg_rdata_o at each of the 256
register addresses, once in reset and once 16 word-clock cycles after the
release. unknown_outputs is the number of output bits that were x or z over
both reads. A run that cannot be built, crashes, times out or ends without
its figure is a failure (exit status 1), never a count of zero.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tb" / "reset" / "reset_tb.sv"
PACKAGE = RTL / "fundq_pkg.sv"
TIMEOUT_S = 120

FIGURE = re.compile(r"^unknown_outputs = (\d+)\s*$", re.M)
UNKNOWN = re.compile(r"^unknown (.+) (\d+)\s*$", re.M)


class ResetTestError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def sources(rtl=None):
    """The package first, then every other module (or the files given)."""
    if not PACKAGE.is_file():
        raise ResetTestError(f"missing {PACKAGE}")
    if rtl:
        modules = [Path(name).resolve() for name in rtl]
    else:
        modules = sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)
    missing = [str(path) for path in modules if not path.is_file()]
    if missing or not modules:
        raise ResetTestError(f"missing source files: {', '.join(missing) or 'rtl/*.sv'}")
    return [PACKAGE] + modules


def tool(name):
    path = shutil.which(name)
    if not path:
        raise ResetTestError(f"{name} is not on PATH")
    return path


def parse(text):
    """unknown_outputs from the testbench's log, with the signals it named."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ResetTestError("the reset testbench ended without its unknown_outputs line")
    count = int(found[0])
    listed = sum(int(bits) for _, bits in UNKNOWN.findall(text))
    if listed != count:
        raise ResetTestError(f"unknown_outputs = {count} but the listed signals add up to {listed}")
    return count, UNKNOWN.findall(text)


def run(folder, rtl=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not BENCH.is_file():
        raise ResetTestError(f"missing {BENCH}")
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    files = sources(rtl)

    # build
    log(f"reset: building {len(files)} sources with {iverilog}")
    image = folder / "reset.vvp"
    if image.exists():
        image.unlink()
    build = subprocess.run(
        [iverilog, "-g2012", "-o", str(image), "-s", "reset_tb"] + [str(f) for f in files] + [str(BENCH)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed (status {build.returncode}):\n{build.stderr[-2000:]}")

    # simulate
    log("reset: running the testbench")
    try:
        done = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                              timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise ResetTestError(f"vvp did not finish within {TIMEOUT_S} s") from error
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResetTestError(f"vvp failed (status {done.returncode}):\n{done.stderr[-2000:]}")
    count, signals = parse(done.stdout)
    for name, bits in signals:
        log(f"reset: unknown bits on {name}: {bits}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "reset"))
    parser.add_argument("--rtl", nargs="+", help="modules to test in place of rtl/*.sv (package kept)")
    args = parser.parse_args(argv)

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        count = run(args.folder, args.rtl)
    except (ResetTestError, subprocess.TimeoutExpired, OSError) as error:
        log(f"reset: FAILED: {error}")
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        cpu = (used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
               + own.ru_utime + own.ru_stime)
        print(f"cpu_s = {cpu:.2f}", flush=True)
    print(f"unknown_outputs = {count}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
