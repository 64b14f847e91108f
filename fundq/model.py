"""Real-number model of the slice: Verilator build, logic bench, training and replay"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from fundq import spice
from fundq.spice import SimulationError, log

ROOT = spice.ROOT
MODEL = ROOT / "model"
PARAMS = MODEL / "params"
BENCH = ROOT / "tb" / "logic"
RTL = ROOT / "rtl"

MODEL_FILES = ["fundq_params.sv", "transport_delay.sv", "driver_leg_model.sv", "vref_dac_model.sv",
               "zq_model.sv", "slicer_model.sv", "ser_model.sv", "channel_model.sv", "dqs_rx_model.sv",
               "delay_line_model.sv", "div8_model.sv", "demux8_model.sv", "fundq_slice_model.sv"]
REPLAY_FILES = ["fundq_params.sv", "transport_delay.sv", "driver_leg_model.sv", "channel_model.sv"]
ASSERTION_FILES = MODEL_FILES
TOPS = {"logic": ("logic_tb", "fundq_logic_tb"), "replay": ("replay_tb", "replay_tb"),
        "assertions": ("assertions_tb", "block_assertions_tb")}

# Keep loops rolled and modules apart, so that the sixteen bits share one copy of
# their code, and compile the C++ as one unit. Each cuts the build's CPU time, which
# counts in the bench's budget.
VERILATOR = ["verilator", "--cc", "--exe", "--main", "--timing", "--unroll-count", "2", "-fno-inline",
             "-Wno-fatal", "-Wno-lint", "-Wno-style"]
MAKE_OPTIONS = ["VM_PARALLEL_BUILDS=0", "OPT_FAST=-O1", "OPT_SLOW=-O0", "OPT_GLOBAL=-O0"]

# Build the runtime's coroutine scheduler at -O2 ahead of the rest. It runs on every
# delay and event of the timing model and takes half of a run's CPU at -O0, while
# -O2 costs no more to compile.
SCHEDULER = ["verilated_timing.o", "OPT_GLOBAL=-O2"]
BUILD_TIMEOUT_S = 1200

UI_PS = 1e12 / 12e9
PHASES = 8

# The phase sweep checks where deskew lands, not the error rate, so it checks 8
# words a code instead of the register default of 32 to stay within the bench's
# CPU budget. The cold case keeps every register at its default.
SWEEP_DESKEW_WORDS = 8
CORNERS = ("tt", "ss", "ff")
RUN_TIMEOUT_S = 600

CHECK = re.compile(r"^check (\S+) = (pass|FAIL) : (.*)$")
FIGURE = re.compile(r"^figure ([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
DONE = re.compile(r"^case (\S+) done checks=(\d+) failures=(\d+)$")


class ModelError(SimulationError):
    pass


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sources(top):
    """Source files of the logic bench or the replay, in compile order."""
    if top == "replay":
        files = [MODEL / name for name in REPLAY_FILES] + [BENCH / "replay_tb.sv"]
    elif top == "assertions":
        files = [MODEL / name for name in ASSERTION_FILES] + [ROOT / "tb" / "model" / "block_assertions_tb.sv"]
    elif top == "logic":
        package = RTL / "fundq_pkg.sv"
        logic = sorted(path for path in RTL.glob("*.sv") if path != package)
        files = [package] + logic + [MODEL / name for name in MODEL_FILES] + [BENCH / "fundq_logic_tb.sv"]
    else:
        raise ModelError(f"no bench {top!r}; {', '.join(TOPS)}")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ModelError(f"missing sources: {', '.join(missing)}")
    return files


def build(folder, top="logic"):
    """Build the Verilator bench from source into folder and return the binary."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(top)
    name, module = TOPS[top]
    binary = folder / "obj" / name
    binary.unlink(missing_ok=True)
    makefile = f"V{module}.mk"
    steps = [VERILATOR + ["--top-module", module, "-Mdir", "obj", "-o", name] + [str(path) for path in files],
             ["make", "-C", "obj", "-f", makefile, SCHEDULER[0]] + SCHEDULER[1:],
             ["make", "-C", "obj", "-f", makefile] + MAKE_OPTIONS]
    log(f"model: building the {top} bench in {folder}")
    with open(folder / "build.log", "w") as out:
        for command in steps:
            try:
                done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                      timeout=BUILD_TIMEOUT_S)
            except FileNotFoundError:
                raise ModelError(f"{command[0]} is not on PATH")
            except subprocess.TimeoutExpired:
                raise ModelError(f"the Verilator build timed out after {BUILD_TIMEOUT_S} s at {command[0]}")
            if done.returncode != 0:
                break
    if done.returncode != 0 or not binary.is_file():
        errors = [line for line in (folder / "build.log").read_text(errors="replace").splitlines()
                  if line.startswith("%Error")]
        raise ModelError(f"the {top} bench did not build ({'; '.join(errors[:3]) or 'exit %d' % done.returncode});"
                         f" see {folder / 'build.log'}")
    return binary


def parse_run(text, case):
    """Checks, figures and notes of one bench run; a run that did not finish is an error."""
    checks, figures, notes = [], {}, []
    finished = None
    for line in text.splitlines():
        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise ModelError(f"{case}: unparsed check line {line!r}")
            checks.append((match.group(1), match.group(2) == "pass", match.group(3)))
        elif line.startswith("figure "):
            match = FIGURE.match(line)
            try:
                figures[match.group(1)] = float(match.group(2))
            except (AttributeError, ValueError):
                raise ModelError(f"{case}: unparsed figure line {line!r}")
        elif line.startswith("note "):
            notes.append(line[5:])
        elif line.startswith("assertion "):
            notes.append(line)
        elif line.startswith("case ") and " done " in line:
            finished = DONE.match(line)
            if not finished:
                raise ModelError(f"{case}: unparsed line {line!r}")
    if finished is None:
        raise ModelError(f"{case}: the run ended without its closing line")
    if int(finished.group(2)) != len(checks) or int(finished.group(3)) != sum(not ok for _, ok, _ in checks):
        raise ModelError(f"{case}: the closing line counts {finished.group(2)} checks and {finished.group(3)}"
                         f" failures, the log holds {len(checks)} checks")
    return checks, figures, notes


def run_case(binary, params, case, folder, seed=3, options=(), label=None):
    """One run of the logic bench; returns its checks, figures and notes."""
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"no parameter file {params}")
    command = [str(binary), f"+params={params}", f"+case={case}", f"+seed={seed}"] + list(options)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{case}: the run exceeded {RUN_TIMEOUT_S} s of wall time")
    (Path(folder) / f"{label or case}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fatal = [line for line in (done.stdout + done.stderr).splitlines() if "Fatal" in line or "Error" in line]
        raise ModelError(f"{case}: the run failed ({'; '.join(fatal[:2]) or 'exit %d' % done.returncode})")
    return parse_run(done.stdout, case)


def train(params_path, folder, seed=3):
    """Cold training and one wake on the 16-bit model; figures in model time.

    Returns train_cold_us, wake_ns, code_pu, code_pd, vref_code, zq_trim and, for
    every bit b, delay_code_b, slip_b, trim_even_b, trim_odd_b and deskew_width_b,
    with the flags cal_fail, timeout, zq_sat, deskew_fail and extra_edge. A run
    that ends by its bound returns what it reached with bound = 1.
    """
    folder = Path(folder).resolve()
    binary = build(folder / "logic", "logic")
    return train_with(binary, params_path, folder / "logic", seed)


def train_with(binary, params_path, folder, seed=3):
    """Cold training and one wake on a logic bench already built, as train() gives them."""
    log(f"model: training on {params_path} with seed {seed}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    checks, figures, notes = run_case(binary, params_path, "train", folder, seed)
    for note in notes:
        log(f"model: {note}")
    figures = dict(figures)
    figures["bound"] = float(any(name.endswith(".bound") and not ok for name, ok, _ in checks))
    figures["checks"] = float(len(checks))
    figures["failed_checks"] = [f"{name}: {detail}" for name, ok, detail in checks if not ok]
    return figures


def replay(params_path, folder, victim_bits, near_bits, far_bits, phase_ps, code_pd, code_pu, tap):
    """The model's receive-pad voltage for the lane's bits, every 1 ps.

    Bit n of each list is launched at the transmit pad at phase_ps + n UI. The
    victim takes the near aggressor's crosstalk table from near_bits and the far
    one's from far_bits. Returns time in seconds and volts, from 0 to the end of
    the last bit.
    """
    bits = [np.asarray(values) for values in (victim_bits, near_bits, far_bits)]
    if len({len(values) for values in bits}) != 1:
        raise ModelError("victim and aggressor bit lists differ in length")
    if not len(bits[0]) or len(bits[0]) % 8:
        raise ModelError(f"{len(bits[0])} bits, a whole number of bytes is needed")
    if any(not np.all((values == 0) | (values == 1)) for values in bits):
        raise ModelError("bits must be 0 or 1")
    folder = Path(folder).resolve()
    binary = build(folder / "replay", "replay")
    work = folder / "replay"
    table = work / "bits.txt"
    table.write_text("".join(f"{v} {n} {f}\n" for v, n, f in zip(*(values.astype(int) for values in bits))))
    out = work / "replay_v.txt"
    out.unlink(missing_ok=True)
    command = [str(binary), f"+params={Path(params_path).resolve()}", f"+bits={table}", f"+out={out}",
               f"+phase_ps={phase_ps:.6f}", f"+code_pd={int(code_pd)}", f"+code_pu={int(code_pu)}",
               f"+tap={int(tap)}"]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    if done.returncode != 0 or not out.is_file():
        fatal = [line for line in (done.stdout + done.stderr).splitlines() if "Fatal" in line or "Error" in line]
        raise ModelError(f"replay failed ({'; '.join(fatal[:2]) or 'exit %d' % done.returncode})")
    data = np.loadtxt(out, ndmin=2)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ModelError(f"{out}: not two finite columns")
    return data[:, 0] * 1e-12, data[:, 1]


EYE = re.compile(r"^replay: eye (?:centre (\S+) ps width (\S+) ps|closed) at \S+ V$")


def eye(params_path, folder, threshold_v, code_pd, code_pu, tap):
    """Centre and width in ps of the model's PRBS7 eye on the replay's victim at one threshold.

    The centre is the middle of the widest run of open 2 ps phases, taken from the
    bit's launch, and counts every bit whose pulse has begun by then, the later ones
    too. Returns None for a closed eye.
    """
    folder = Path(folder).resolve()
    binary = build(folder / "replay", "replay")
    command = [str(binary), f"+params={Path(params_path).resolve()}", f"+eye_threshold={threshold_v:.6f}",
               f"+code_pd={int(code_pd)}", f"+code_pu={int(code_pu)}", f"+tap={int(tap)}"]
    done = subprocess.run(command, cwd=folder / "replay", capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    found = [EYE.match(line) for line in done.stdout.splitlines() if line.startswith("replay: eye")]
    if done.returncode != 0 or len(found) != 1 or found[0] is None:
        fatal = [line for line in (done.stdout + done.stderr).splitlines() if "Fatal" in line or "Error" in line]
        raise ModelError(f"eye failed ({'; '.join(fatal[:2]) or 'exit %d, no eye line' % done.returncode})")
    if found[0].group(1) is None:
        return None
    return float(found[0].group(1)), float(found[0].group(2))


def check_params(params_path, folder):
    """Run the parameter reader alone; raises with its message when a check fails."""
    folder = Path(folder).resolve()
    binary = build(folder / "replay", "replay")
    done = subprocess.run([str(binary), f"+params={Path(params_path).resolve()}", "+check_only"],
                          cwd=folder / "replay", capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        message = [line for line in (done.stdout + done.stderr).splitlines() if "fundq_params" in line]
        raise ModelError(message[0] if message else f"parameter check failed, exit {done.returncode}")
    return True


def sweep_params(given):
    """The file given and each other corner's committed file beside it.

    A phase costs 4 to 5 CPU s, so the sweep on every corner's table (about 175 CPU s
    with the build) runs by --all-corners, outside the bench's budget.
    """
    given = Path(given).resolve()
    found = [given]
    if given.parent == PARAMS.resolve():
        found += [PARAMS / f"{corner}.txt" for corner in CORNERS
                  if (PARAMS / f"{corner}.txt").is_file() and (PARAMS / f"{corner}.txt").resolve() != given]
    return found


def stale(path):
    """Fail on a parameter file made from other circuits, decks or scripts than the tree holds."""
    from fundq import characterise
    try:
        clean = characterise.check_inputs(path)
    except characterise.CharacterisationError as error:
        raise ModelError(str(error))
    log(f"model: {path} matches its inputs in the tree, made from a {'clean' if clean else 'dirty'} tree")


def wake_row_ns():
    """The specification's bound on the wake, from the limits."""
    rows = [row for row in tomllib.loads(spice.LIMITS.read_text()).get("spec", []) if row.get("name") == "wake"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ModelError(f"{spice.LIMITS} holds no single wake row with a max")
    return float(rows[0]["max"])


def logic_bench(params, folder, seed, all_corners=False):
    """Every case of the logic bench; returns the checks and the open-reference flag."""
    start = children_cpu_s()
    binary = build(folder, "logic")
    log(f"model: build took {children_cpu_s() - start:.1f} CPU s")
    runs = [("cold", params, []), ("open_reference", params, []), ("saturated", params, [])]
    # the sequencing cases check flags and counts, not the eye, so they train on the sweep's word count
    runs += [(name, params, [f"+deskew_words={SWEEP_DESKEW_WORDS}"])
             for name in ("retrain", "forced_code", "silent_bit")]
    runs.append(("wake_drift", params, [f"+deskew_words={SWEEP_DESKEW_WORDS}", f"+wake_row_ns={wake_row_ns():g}"]))
    # a 12 ps split between each bit's even and odd eyes, trained with the adjusters and with them held
    runs += [(name, params, [f"+deskew_words={SWEEP_DESKEW_WORDS}"]) for name in ("odd_split", "odd_split_hold")]
    for corner_file in sweep_params(params) if all_corners else [Path(params)]:
        for step in range(PHASES):
            phase = step * UI_PS / PHASES
            runs.append((f"phase_{Path(corner_file).stem}_{step}", corner_file,
                         [f"+phase_ps={phase:.4f}", f"+deskew_words={SWEEP_DESKEW_WORDS}"]))

    results = []
    flagged = 0.0
    for label, path, options in runs:
        case = "phase" if label.startswith("phase_") else label
        before = children_cpu_s()
        checks, figures, notes = run_case(binary, path, case, folder, seed, options, label)
        for note in notes:
            log(f"  {label}: {note}")
        misses = [name for name, ok, _ in checks if not ok]
        log(f"model: case {label} on {Path(path).name}: {len(checks) - len(misses)} of {len(checks)} checks pass"
            f" ({children_cpu_s() - before:.1f} CPU s)")
        results += [(f"{label}.{name.split('.', 1)[1]}", ok, detail) for name, ok, detail in checks]
        if label == "open_reference":
            if "open_reference_flagged" not in figures:
                raise ModelError("the open-reference case printed no open_reference_flagged")
            flagged = figures["open_reference_flagged"]
    return results, flagged


def main():
    parser = argparse.ArgumentParser(description="real-number model of the slice")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("logic", help="the logic bench around the 16-bit model")
    bench.add_argument("--params", default=str(PARAMS / "tt.txt"))
    bench.add_argument("--all-corners", action="store_true",
                       help="sweep the strobe phase on ss.txt and ff.txt as well")
    bench.add_argument("--seed", type=int, default=3)
    bench.add_argument("--dir", default=None)
    training = commands.add_parser("train", help="cold training and one wake, every code printed")
    training.add_argument("--params", default=str(PARAMS / "tt.txt"))
    training.add_argument("--seed", type=int, default=3)
    training.add_argument("--dir", default=None)
    args = parser.parse_args()

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / args.command).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = children_cpu_s()
    try:
        if not Path(args.params).is_file():
            raise ModelError(f"no parameter file {args.params}; the characterisation writes model/params/")
        if args.command == "logic":
            checked = sweep_params(args.params) if args.all_corners else [Path(args.params)]
            for path in checked:
                stale(path)
            results, flagged = logic_bench(args.params, folder, args.seed, args.all_corners)
            failures = sum(not ok for _, ok, _ in results)
            print(f"Logic bench around the 16-bit model (parameters {args.params}, seed {args.seed})")
            for name, ok, detail in results:
                print(f"  {'pass' if ok else 'MISS'}  {name}: {detail}")
            print(f"failures = {failures}")
            print(f"checks = {len(results)}")
            print(f"open_reference_flagged = {int(flagged)}")
        else:
            figures = train(args.params, folder, args.seed)
            print(f"Training on the 16-bit model (parameters {args.params}, seed {args.seed}), model time")
            for name, value in figures.items():
                if name != "failed_checks":
                    print(f"{name} = {value:g}")
            for miss in figures["failed_checks"]:
                print(f"  MISS  {miss}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_s = {children_cpu_s() - start:.1f}")
        return 1
    print(f"cpu_s = {children_cpu_s() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
