"""Crossed corners"""

import argparse
import datetime
import hashlib
import importlib
import json
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from fundq import spice
from fundq.spice import ROOT, SimulationError, log

LOCKED = ("tt", "ss", "ff")

# process, vdd, temp, rscale, cscale
CROSSED = {
    "ss_cold_high": ("ss", 0.735, 0, 1.2, 1.2),
    "ff_hot_low": ("ff", 0.665, 100, 0.8, 0.8),
    "ss_passives_low": ("ss", 0.665, 100, 0.8, 0.8),
    "ff_passives_high": ("ff", 0.735, 0, 1.2, 1.2),
}

BENCHES = ("channel", "pad", "driver", "ser", "vref_dac", "dqs_rx", "rxdig", "slicer", "delay")

# The slicer and the delay line are under redesign, so they run after every other bench.
LAST = ("slicer", "delay")

INPUTS = {
    "channel": ("benches/channel_ac.sp", "channel/channel.sp", "fundq/channel.py"),
    "pad": ("benches/pad.sp", "circuits/pad.sp"),
    "driver": ("benches/leg.sp", "benches/driver_z.sp", "circuits/driver_leg_pd.sp", "circuits/driver_leg_pu.sp",
               "circuits/driver.sp", "circuits/predriver.sp", "fundq/driver.py"),
    "ser": ("benches/ser.sp", "circuits/ser2to1.sp", "circuits/ser4to1.sp"),
    "vref_dac": ("benches/vref_dac.sp", "circuits/vref_dac.sp", "circuits/slicer.sp"),
    "dqs_rx": ("benches/dqs_rx.sp", "circuits/dqs_rx.sp"),
    "rxdig": ("benches/rxdig.sp", "circuits/div8.sp", "circuits/demux8.sp"),
    "slicer": ("benches/slicer.sp", "circuits/slicer.sp"),
    "delay": ("benches/delay.sp", "circuits/delay_line.sp", "fundq/delay.py"),
}

DOC = ROOT / "doc" / "crossed_corners.md"
WORK = ROOT / "build" / "crossed"


@dataclass
class Row:
    block: str
    figure: str
    bench: str
    key: str
    unit: str = ""
    low: float = None
    high: float = None
    source: str = ""


ROWS = [
    Row("channel", "insertion loss at 6 GHz", "channel", "channel_loss_6ghz_db", "dB", 6, None, "specification"),
    Row("channel", "weaker neighbour's coupling at 6 GHz", "channel", "channel_xtalk_6ghz_db", "dB", -25, None,
        "specification"),
    Row("pad", "capacitance against 200 fF x cscale", "pad", "pad_error_pct", "%", -2, 2, "architecture"),
    Row("driver legs", "pull-down code at 240 ohm", "driver", "leg_pd_code", "", 1, 62, "architecture"),
    Row("driver legs", "pull-up code at 240 ohm", "driver", "leg_pu_code", "", 1, 62, "architecture"),
    Row("driver legs", "pull-down leg flatness, 0.2 to 0.8 VDDQ", "driver", "leg_pd_flat_pct", "%", None, 12,
        "architecture"),
    Row("driver legs", "pull-up leg flatness, 0.2 to 0.8 VDDQ", "driver", "leg_pu_flat_pct", "%", None, 12,
        "architecture"),
    Row("driver", "pull-down, lowest over 0.2 to 0.8 VDDQ", "driver", "pulldown_min_ohm", "ohm", 34, None,
        "specification"),
    Row("driver", "pull-down, highest over 0.2 to 0.8 VDDQ", "driver", "pulldown_max_ohm", "ohm", None, 46,
        "specification"),
    Row("driver", "termination, lowest over 0.2 to 0.8 VDDQ", "driver", "odt_min_ohm", "ohm", 51, None,
        "specification"),
    Row("driver", "termination, highest over 0.2 to 0.8 VDDQ", "driver", "odt_max_ohm", "ohm", None, 69,
        "specification"),
    Row("predriver", "gate edges missing", "driver", "gate_slew_failed", "", None, 0, "bench check"),
    Row("predriver", "gate slew spread", "driver", "gate_slew_spread_ps", "ps", None, 3, "architecture"),
    Row("ser2to1, ser4to1", "main stream errors in 64 bits", "ser", "ser_errors", "", None, 0, "bench check"),
    Row("ser2to1, ser4to1", "post stream errors in 64 bits", "ser", "post_errors", "", None, 0, "bench check"),
    Row("ser2to1, ser4to1", "edges missing", "ser", "ser_missing_edges", "", None, 0, "bench check"),
    Row("ser4to1", "data jitter p-p", "ser", "ser_jitter_pp_ps", "ps", None, 4, "architecture"),
    Row("ser4to1", "duty-cycle distortion", "ser", "ser_dcd_ps", "ps", None, 4, "architecture"),
    Row("ser4to1", "post stream skew from one UI", "ser", "post_skew_ps", "ps"),
    Row("vref_dac", "monotonic over 64 codes", "vref_dac", "monotonic", "", 1, None, "architecture"),
    Row("vref_dac", "lowest tap", "vref_dac", "vref_min_vddq", "VDDQ"),
    Row("vref_dac", "highest tap", "vref_dac", "vref_max_vddq", "VDDQ"),
    Row("vref_dac", "code nearest 0.7 VDDQ", "vref_dac", "code_at_0p7_vddq", "", 1, 62, "architecture"),
    Row("vref_dac", "largest step", "vref_dac", "largest_step_mv", "mV"),
    Row("vref_dac", "kickback ripple of two slicers", "vref_dac", "kickback_ripple_mv", "mV"),
    Row("dqs_rx", "duty-cycle distortion, 0.35 to 0.60 V", "dqs_rx", "dqsrx_dcd_ps", "ps", None, 3, "architecture"),
    Row("dqs_rx", "duty-cycle distortion, 0.40 to 0.55 V", "dqs_rx", "dqsrx_small_dcd_ps", "ps", None, 3,
        "architecture"),
    Row("dqs_rx", "settle after en, 0.35 to 0.60 V", "dqs_rx", "dqsrx_settle_ns", "ns", None, 10, "architecture"),
    Row("dqs_rx", "settle after en, 0.40 to 0.55 V", "dqs_rx", "dqsrx_small_settle_ns", "ns", None, 10,
        "architecture"),
    Row("dqs_rx", "delay to the far end of the strobe wire", "dqs_rx", "dqsrx_delay_ps", "ps"),
    Row("div8, demux8", "words checked", "rxdig", "rxdig_words_checked", "", 4, None, "bench check"),
    Row("div8, demux8", "first word found in the sent stream", "rxdig", "rxdig_first_bit", "", 0, None,
        "bench check"),
    Row("div8, demux8", "words in error", "rxdig", "rxdig_word_errors", "", None, 0, "bench check"),
    Row("div8, demux8", "bits changing within 300 ps of ck8", "rxdig", "rxdig_unstable_bits", "", None, 0,
        "bench check"),
    Row("slicer", "decision errors", "slicer", "decision_errors", "", None, 0, "bench check"),
    Row("slicer", "calibration follows the trim", "slicer", "cal_right", "", 1, None, "bench check"),
    Row("slicer", "trim monotonic", "slicer", "trim_monotonic", "", 1, None, "architecture"),
    Row("slicer", "trim span, positive", "slicer", "trim_pos_mv", "mV", 40, None, "specification"),
    Row("slicer", "trim span, negative", "slicer", "trim_neg_mv", "mV", 40, None, "specification"),
    Row("slicer", "clock to output", "slicer", "ck_to_q_ps", "ps"),
    Row("delay_line", "largest step", "delay", "delay_step_max_ps", "ps", None, 5, "specification"),
    Row("delay_line", "smallest step (monotonic)", "delay", "delay_step_min_ps", "ps", 0, None, "specification"),
    Row("delay_line", "range, code 0 to 127", "delay", "delay_range_ps", "ps", 100, None, "specification"),
    Row("delay_line", "duty-cycle error", "delay", "dcd_max_ps", "ps", None, 3, "architecture"),
]


# Causes found by simulation for the misses seen so far, printed beside a miss of that figure.
CAUSES = {
    "gate_slew_spread_ps": "the gp falling edge is slow at 100 C and 0.665 V, where the pad already moves while gp "
                           "falls and the PMOS switch's Miller charge holds gp, and a faster gp path turns the pull-up "
                           "on before the pull-down is off",
    "leg_pu_flat_pct": "with 0.8x resistors the series resistor's share of the leg shrinks and the triode "
                       "device's rise over the swing shows",
    "trim_neg_mv": "the trim capacitors are a smaller share of the integration node with 1.2x wire capacitors, "
                   "and the bench's trip search resolves 2 mV",
}


# corners


def corner_names():
    return list(CROSSED) + list(LOCKED)


def make(name):
    """The corner of that name, crossed or locked, built outside signoff."""
    if name in CROSSED:
        return spice.make_corner(name, *CROSSED[name])
    table = spice.corners()
    if name not in table:
        raise SystemExit(f"unknown corner {name!r}; known: {', '.join(corner_names())}")
    entry = table[name]
    params = entry.get("params", {})
    return spice.make_corner(name, entry["process"], entry["vdd"], entry["temp"],
                             params.get("rscale", 1.0), params.get("cscale", 1.0))


def describe(corner):
    return (f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
            f"rscale {corner.params['rscale']:g}, cscale {corner.params['cscale']:g}")


# judging


def judge(value, low=None, high=None):
    """'pass', 'miss' or '' (no limit); a missing or non-finite value is a miss."""
    if low is None and high is None:
        return "" if value is not None else "miss"
    if value is None or value != value or value in (float("inf"), float("-inf")):
        return "miss"
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return "pass"


def limit_text(row):
    if row.low is None and row.high is None:
        return ""
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.low is not None:
        return f">= {row.low:g}{unit}"
    return f"<= {row.high:g}{unit}"


def flatness_pct(low, high, middle):
    """Largest deviation over the swing from the value at 0.5 VDDQ, in percent."""
    if not middle > 0:
        raise SimulationError(f"leg impedance at 0.5 VDDQ is {middle}")
    return max(abs(high - middle), abs(middle - low)) / middle * 100


# benches


def run_channel(corner, folder):
    from fundq import channel
    return channel.channel_figures(folder, corner)


def run_pad(corner, folder):
    spice.prepare(folder, corner)
    figures = spice.run(ROOT / "benches" / "pad.sp", folder, expect=["pad_ff"])
    nominal = 200 * corner.params["cscale"]
    figures["pad_error_pct"] = (figures["pad_ff"] / nominal - 1) * 100
    return figures


def search_legs(folder):
    """Bisect both legs to 240 ohm at 0.5 VDDQ, as the leg search of the blocks bench does."""
    from fundq import driver
    low = {leg: 0 for leg in driver.LEGS}
    high = {leg: 63 for leg in driver.LEGS}
    for step in range(7):
        if all(low[leg] == high[leg] for leg in driver.LEGS):
            break
        codes = {leg: (low[leg] + high[leg]) // 2 for leg in driver.LEGS}
        figures = driver.leg_figures(folder, codes)
        for leg in driver.LEGS:
            if figures[f"leg_{leg}_mid_ohm"] > driver.TARGET:
                low[leg] = codes[leg] + 1
            else:
                high[leg] = codes[leg]

    # compare the last code above the target with the first one below
    upper = driver.leg_figures(folder, {leg: low[leg] for leg in driver.LEGS})
    lower = driver.leg_figures(folder, {leg: max(low[leg] - 1, 0) for leg in driver.LEGS})
    result = {}
    for leg in driver.LEGS:
        candidates = [(upper, low[leg]), (lower, max(low[leg] - 1, 0))]
        figures, code = min(candidates, key=lambda item: abs(item[0][f"leg_{leg}_mid_ohm"] - driver.TARGET))
        result[f"leg_{leg}_code"] = code
        for kind in ("min", "max", "mid"):
            result[f"leg_{leg}_{kind}_ohm"] = figures[f"leg_{leg}_{kind}_ohm"]
        result[f"leg_{leg}_flat_pct"] = flatness_pct(figures[f"leg_{leg}_min_ohm"],
                                                     figures[f"leg_{leg}_max_ohm"],
                                                     figures[f"leg_{leg}_mid_ohm"])
    return result


CODE_LINE = re.compile(r"^\.param code_pd=\S+ code_pu=\S+$", re.M)


def run_driver(corner, folder):
    spice.prepare(folder, corner)
    figures = search_legs(folder)
    log(f"{corner.name}: leg codes pd {figures['leg_pd_code']}, pu {figures['leg_pu_code']}")

    # driver at the codes found at this corner
    text = (ROOT / "benches" / "driver_z.sp").read_text()
    if not CODE_LINE.search(text):
        raise SimulationError("driver_z.sp has no '.param code_pd=... code_pu=...' line")
    deck = folder / "driver_z.sp"
    deck.write_text(CODE_LINE.sub(f".param code_pd={figures['leg_pd_code']} code_pu={figures['leg_pu_code']}",
                                  text))
    figures.update(spice.run(deck, folder, expect=[
        "pulldown_min_ohm", "pulldown_max_ohm", "odt_min_ohm", "odt_max_ohm",
        "gate_slew_spread_ps", "gate_slew_failed"]))
    return figures


def run_deck(name, expect):
    def bench(corner, folder):
        spice.prepare(folder, corner)
        return spice.run(ROOT / "benches" / f"{name}.sp", folder, expect=expect)
    return bench


def run_vref_dac(corner, folder):
    figures = run_deck("vref_dac", ["vref_min_mv", "vref_max_mv", "monotonic", "code_at_0p7_vddq",
                                    "largest_step_mv", "kickback_ripple_mv"])(corner, folder)
    figures["vref_min_vddq"] = figures["vref_min_mv"] / (corner.vdd * 1e3)
    figures["vref_max_vddq"] = figures["vref_max_mv"] / (corner.vdd * 1e3)
    return figures


def run_delay(corner, folder):
    """The delay bench's probe and full sweep, as its own command runs them."""
    try:
        from fundq import delay
    except ImportError as error:
        raise SimulationError(f"the delay bench is not in the working tree ({error})")

    # reload so that the run uses the file whose checksum was taken at its start
    delay = importlib.reload(delay)
    last = delay.CODES - 1
    ends = delay.simulate(corner, folder / "probe", [0, last], lambda code: delay.PROBE_WINDOW)
    first, final = (max(ends[code].values()) for code in (0, last))
    log(f"{corner.name}: delay probe {first * 1e12:.1f} ps at code 0, {final * 1e12:.1f} ps at code {last}")
    table = delay.simulate(corner, folder / "sweep", list(range(delay.CODES)),
                           lambda code: first + (final - first) * code / last)
    return delay.figures(table)


RUNNERS = {
    "channel": run_channel,
    "pad": run_pad,
    "driver": run_driver,
    "ser": run_deck("ser", ["ser_errors", "post_errors", "ser_missing_edges", "ser_jitter_pp_ps",
                            "ser_dcd_ps", "post_skew_ps"]),
    "vref_dac": run_vref_dac,
    "dqs_rx": run_deck("dqs_rx", ["dqsrx_dcd_ps", "dqsrx_small_dcd_ps", "dqsrx_settle_ns",
                                  "dqsrx_small_settle_ns", "dqsrx_delay_ps"]),
    "rxdig": run_deck("rxdig", ["rxdig_word_errors", "rxdig_words_checked", "rxdig_unstable_bits",
                                "rxdig_first_bit"]),
    "slicer": run_deck("slicer", ["decision_errors", "cal_right", "trim_monotonic", "trim_pos_mv", "trim_neg_mv",
                                  "ck_to_q_ps"]),
    "delay": run_delay,
}


@dataclass
class Result:
    bench: str
    corner: str
    figures: dict
    cpu_s: float
    error: str = ""
    versions: dict = None
    command: str = ""
    when: str = ""
    commit: str = ""

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        try:
            return cls(**json.loads(Path(path).read_text()))
        except (OSError, ValueError, TypeError) as error:
            raise SimulationError(f"{path}: unreadable result ({error})")


def checksums(bench):
    found = {}
    for name in INPUTS.get(bench, ()):
        path = ROOT / name
        found[name] = hashlib.sha256(path.read_bytes()).hexdigest()[:12] if path.is_file() else "absent"
    return found


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_job(bench, corner_name, work, command="", when="", commit=""):
    """One bench at one corner, in a worker of its own so that its CPU time is its own."""
    corner = make(corner_name)
    folder = Path(work) / corner_name / bench
    folder.mkdir(parents=True, exist_ok=True)
    versions = checksums(bench)
    log(f"crossed: {bench} at {corner_name} ({describe(corner)}) starts in {folder}")
    start = cpu_seconds()
    try:
        figures = RUNNERS[bench](corner, folder)
        error = ""
    except Exception as failure:
        figures, error = {}, f"{type(failure).__name__}: {failure}"
    spent = cpu_seconds() - start
    state = f"failed: {error}" if error else "done"
    log(f"crossed: {bench} at {corner_name} {state} after {spent:.0f} CPU s")
    result = Result(bench, corner_name, figures, spent, error, versions, command, when, commit)
    result.save(folder / "result.json")
    return result


# report


def cell(row, result):
    if result is None:
        return "not run"
    if result.error:
        return "miss (did not run)"
    value = result.figures.get(row.key)
    verdict = judge(value, row.low, row.high)
    if value is None:
        return "miss (no figure)"
    text = f"{value:.4g}"
    return f"{text} {verdict}" if verdict else text


def misses(rows, results, corners):
    found = []
    for corner in corners:
        for bench in dict.fromkeys(row.bench for row in rows):
            result = results.get((bench, corner))
            if result is None:
                continue
            if result.error:
                found.append(f"{bench} at {corner} did not run: {first_line(result.error)}")
                continue
            for row in rows:
                if row.bench != bench:
                    continue
                value = result.figures.get(row.key)
                if judge(value, row.low, row.high) == "miss":
                    shown = "no figure" if value is None else f"{value:.4g} {row.unit}".strip()
                    cause = f" ({CAUSES[row.key]})" if row.key in CAUSES else ""
                    found.append(f"{row.block}, {row.figure}, at {corner}: {shown} against {limit_text(row)}{cause}")
    return found


def first_line(text):
    line = text.strip().splitlines()[0] if text.strip() else "unknown error"
    return line.replace(str(ROOT) + "/", "")


def render(results, rows, corners, commit, when):
    lines = [f"Generated by fundq/crossed.py on {when} from commit {commit}. Do not edit by hand.", ""]
    lines += ["# Crossed corners", ""]
    lines += ["Every block's shortest testbench was run at four corners that cross the locked ones and, "
              "for comparison, at the three locked corners. Every figure is schematic (ngspice on the kit's "
              "models with estimated wire loads), one run a bench and corner, outside signoff. "
              "The commands that made them are listed under Runs.", ""]

    lines += ["| corner | process, supply, temperature, passives |", "|---|---|"]
    for name in corners:
        lines.append(f"| {name} | {describe(make(name))} |")
    lines.append("")

    lines += ["## Figures", ""]
    lines += ["A cell holds the figure and its verdict against the limit. A bench that did not run is a miss.", ""]
    lines.append("| block | figure | limit | source | " + " | ".join(corners) + " |")
    lines.append("|---|---|---|---|" + "---|" * len(corners))
    for row in rows:
        cells = [cell(row, results.get((row.bench, corner))) for corner in corners]
        unit = f" ({row.unit})" if row.unit and not limit_text(row) else ""
        lines.append(f"| {row.block} | {row.figure}{unit} | {limit_text(row)} | {row.source} | "
                     + " | ".join(cells) + " |")
    lines.append("")

    lines += ["## CPU time", ""]
    benches = list(dict.fromkeys(row.bench for row in rows))
    lines.append("| bench | " + " | ".join(corners) + " |")
    lines.append("|---|" + "---|" * len(corners))
    for bench in benches:
        values = []
        for corner in corners:
            result = results.get((bench, corner))
            values.append("not run" if result is None else f"{result.cpu_s:.0f} s")
        lines.append(f"| {bench} | " + " | ".join(values) + " |")
    lines.append("")

    lines += ["## Runs", ""]
    lines += ["Each bench and corner ran once. The SHA-256 prefixes are those of the files that the run read, "
              "taken when it started, so that the slicer and delay-line versions under redesign can be told apart.",
              ""]
    lines += ["| bench | corners | command | date | commit | files (SHA-256 prefix) |", "|---|---|---|---|---|---|"]
    groups = {}
    for corner in corners:
        for bench in benches:
            result = results.get((bench, corner))
            if result is None:
                continue
            files = ", ".join(f"{name} {digest}" for name, digest in sorted((result.versions or {}).items()))
            key = (bench, result.command, result.when, result.commit, files)
            groups.setdefault(key, []).append(corner)
    for (bench, command, when_run, commit_run, files), names in groups.items():
        lines.append(f"| {bench} | {', '.join(names)} | `{command}` | {when_run} | {commit_run} | {files} |")
    lines.append("")

    lines += ["## Misses", ""]
    found = misses(rows, results, corners)
    if found:
        lines += ["Each miss is listed with the cause that simulation found where one was found. The crossed-corner "
                  "notes give the trials behind each cause and the proposed fixes.", ""]
        lines += [f"- {item}" for item in found]
    else:
        lines.append("No bench missed a limit.")
    lines.append("")
    return "\n".join(lines)


def commit_id():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"git rev-parse failed: {done.stderr.strip()}")
    return done.stdout.strip()


def jobs_in_order(benches, corners):
    """Crossed corners ahead of locked ones, and the blocks under redesign after all others."""
    crossed = [c for c in corners if c in CROSSED]
    locked = [c for c in corners if c not in CROSSED]
    early = [b for b in benches if b not in LAST]
    late = [b for b in LAST if b in benches]
    order = []
    for group in (early, *[[b] for b in late]):
        for corner_group in (crossed, locked):
            for corner in corner_group:
                for bench in group:
                    order.append((bench, corner))
    return order


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossed and the locked corners")
    parser.add_argument("--blocks", nargs="+", choices=BENCHES, default=list(BENCHES))
    parser.add_argument("--corners", nargs="+", choices=corner_names(), default=corner_names())
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--out", default=str(DOC))
    parser.add_argument("--merge", action="store_true",
                        help="also table the earlier results in the work folder for benches and corners not run now")
    parser.add_argument("--render", action="store_true",
                        help="run nothing and table every result in the work folder")
    args = parser.parse_args()

    commit = commit_id()
    when = datetime.date.today().isoformat()
    command = "python3 -m fundq.crossed" + "".join(
        f" --{name} {' '.join(value)}" for name, value in (("blocks", args.blocks), ("corners", args.corners))
        if list(value) != list(BENCHES if name == "blocks" else corner_names()))
    if not args.render and (not args.blocks or not args.corners):
        raise SystemExit("no blocks or no corners to run")
    order = [] if args.render else jobs_in_order(args.blocks, args.corners)
    if args.render:
        args.merge = True
        args.blocks, args.corners = [], []
    log(f"crossed: {len(order)} runs on {args.jobs} workers at commit {commit}")

    results = {}
    started = time.time()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_job, bench, corner, args.work, command, when, commit) for bench, corner in order]
        for future in futures:
            result = future.result()
            results[(result.bench, result.corner)] = result
            log(f"crossed: {len(results)} of {len(order)} runs finished, {time.time() - started:.0f} s")

    # earlier runs of the other benches and corners
    benches, corners = list(args.blocks), list(args.corners)
    if args.merge:
        for path in sorted(Path(args.work).glob("*/*/result.json")):
            result = Result.load(path)
            if (result.bench, result.corner) in results:
                continue
            results[(result.bench, result.corner)] = result
            if result.bench not in benches:
                benches.append(result.bench)
            if result.corner not in corners:
                corners.append(result.corner)
            log(f"crossed: kept {result.bench} at {result.corner} from {result.when}, commit {result.commit}")
        benches = [b for b in BENCHES if b in benches]
        corners = [c for c in corner_names() if c in corners]

    if not results:
        raise SystemExit(f"no results in {args.work}")
    rows = [row for row in ROWS if row.bench in benches]
    text = render(results, rows, corners, commit, when)
    Path(args.out).write_text(text)
    found = misses(rows, results, corners)
    log(f"crossed: wrote {args.out}, {len(found)} misses")
    for item in found:
        print(item)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
