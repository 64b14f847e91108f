"""Time-step convergence of the lane"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fundq import bench, lane, raw, spice, stimulus
from fundq.spice import ROOT, SimulationError, log

EDGE_LIMIT = 1e-12
WAVE_LIMIT = 2e-3
GRID = 0.1e-12
WINDOW = (2.5e-9, 4.5e-9)

# reference first; each entry is (label, step, reltol, trtol)
SOLVERS = [("1ps", 1e-12, 1e-3, 7.0),
           ("2ps", 2e-12, 1e-3, 7.0),
           ("2ps_reltol2e-3", 2e-12, 2e-3, 7.0),
           ("2ps_trtol1", 2e-12, 1e-3, 1.0),
           ("1.5ps_reltol2e-3", 1.5e-12, 2e-3, 7.0),
           ("1.4ps_reltol2e-3", 1.4e-12, 2e-3, 7.0),
           ("1.25ps_reltol2e-3", 1.25e-12, 2e-3, 7.0),
           ("1.25ps_reltol2e-3_pwl", 1.25e-12, 2e-3, 7.0)]

# runs whose stimulus is written back as PWL sources, which set breakpoints, to check the breakless one
PWL_TWINS = ("1.25ps_reltol2e-3_pwl",)

STATISTICS = re.compile(r"^(Accepted timepoints|Rejected timepoints|Transient iterations)\s*=\s*(\S+)", re.M)


def parse_codes(text):
    """Codes from 'name=value' words, such as 'pd=23 pu=18 delay=18'."""
    values = {}
    for word in text.split():
        key, _, value = word.partition("=")
        if key not in lane.Codes.__dataclass_fields__ or not value:
            raise SystemExit(f"unknown code {word!r}")
        values[key] = int(value)
    return lane.Codes(**values)


def trained_or_given(corner, text, folder):
    """The codes given, or those that training on the model finds at the corner."""
    if text:
        return parse_codes(text)
    log(f"converge: training at {corner.name} for the codes")
    _, codes, _ = bench.trained_codes(corner, Path(folder) / "blocks")
    return codes


def edges(t, v, vdd, window):
    """Rising and falling mid-swing crossings of a strobe inside the window."""
    found = {}
    for rising in (True, False):
        crossing = raw.crossings(t, v, vdd / 2, rising=rising, hysteresis=0.1 * vdd)
        found[rising] = crossing[(crossing > window[0]) & (crossing < window[1])]
    return found


def edge_error(reference, candidate):
    """Largest distance between matching edges; every reference edge needs a partner within 10 ps."""
    worst = 0.0
    for rising in (True, False):
        ref, cand = reference[rising], candidate[rising]
        if not len(ref):
            raise SimulationError("the reference run has no strobe edge in the window")
        for t in ref:
            distance = np.min(np.abs(cand - t)) if len(cand) else np.inf
            if distance > 10e-12:
                raise SimulationError(f"no edge within 10 ps of the reference edge at {t * 1e9:.4f} ns")
            worst = max(worst, distance)
    return worst


def statistics(log_path):
    text = Path(log_path).read_text(errors="replace")
    found = {name: float(value) for name, value in STATISTICS.findall(text)}
    if "Accepted timepoints" not in found:
        raise SimulationError(f"{log_path}: no run statistics")
    return found


def pwl_twin(text):
    """The stimulus with every breakless source written as a PWL voltage source, as the lane had it."""
    twins = []
    for line in text.split("\n"):
        if line.startswith("+"):
            continue
        if line.startswith("B") and "V=pwl(time," in line:
            name, node, ground = line.split()[:3]
            times, values = stimulus.points_of(text, name)
            body = " ".join(f"{t:.6e} {v:.5g}" for t, v in zip(times, values))
            twins.append(f"V{name[1:]} {node} {ground} PWL({body})")
        else:
            twins.append(line)
    return "\n".join(twins)


def run_one(corner, folder, codes, solver, t_stop, pwl=False):
    timing = lane.Timing(t_stop=t_stop)
    usage = {}
    wave, _ = bench.simulate_lane(corner, folder, codes, timing, bench.lane_bits(timing), solver=solver,
                                  usage=usage, rewrite=pwl_twin if pwl else None)
    stats = statistics(Path(folder) / "lane.log")
    stats["cpu_s"] = usage["cpu_s"]
    (Path(folder) / "cpu_s.txt").write_text(f"{usage['cpu_s']:.1f}\n")
    return wave, stats


def earlier(folder):
    """Waveforms and statistics of a run already made, its CPU from the lane's log line."""
    stats = statistics(folder / "lane.log")
    cpu = (folder / "cpu_s.txt")
    if not cpu.is_file():
        raise SimulationError(f"{folder}: no cpu_s.txt from its run")
    stats["cpu_s"] = float(cpu.read_text())
    return raw.read_raw(folder / "lane.raw"), stats


def compare(runs, vdd, window):
    """Edge and waveform distance of every run from the first."""
    grid = np.arange(window[0], window[1], GRID)
    reference = None
    rows = []
    for label, (wave, stats) in runs.items():
        t = wave["time"]
        strobe = {name: edges(t, wave[name], vdd, window) for name in ("v(clk_e)", "v(clk_o)")}
        slicer = np.interp(grid, t, wave["v(pad_rx)"] - wave["v(vref)"])
        if reference is None:
            reference = (strobe, slicer)
            edge, volts = 0.0, 0.0
        else:
            edge = max(edge_error(reference[0][name], strobe[name]) for name in strobe)
            volts = float(np.max(np.abs(slicer - reference[1])))
        count = sum(len(e[True]) + len(e[False]) for e in strobe.values())
        rows.append((label, edge, volts, count, stats))
    return rows


def main():
    parser = argparse.ArgumentParser(description="the lane at several time steps over a short window")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", default=None,
                        help="codes as 'pd=23 pu=18 vref=32 ...'; without it the run trains on the model first")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--only", default="", help="comma-separated labels of SOLVERS")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--reuse", action="store_true", help="read runs already in the folder instead of rerunning")
    args = parser.parse_args()

    corner = spice.Corner(args.corner)
    if corner.under_signoff:
        raise SystemExit("the convergence run is a study outside signoff")
    folder = Path(args.dir or ROOT / "build" / "runs" / f"converge.{corner.name}")
    codes = trained_or_given(corner, args.codes, folder)
    chosen = [s for s in SOLVERS if not args.only or s[0] in args.only.split(",")]
    if chosen[0][0] != SOLVERS[0][0]:
        chosen = [SOLVERS[0]] + chosen
    reuse = {label for label, *_ in chosen if args.reuse and (folder / label / "lane.raw").is_file()}
    t_stop = WINDOW[1] + 0.05e-9
    log(f"converge: {len(chosen)} runs at {corner.name} to {t_stop * 1e9:.2f} ns, window "
        f"{WINDOW[0] * 1e9:.1f} to {WINDOW[1] * 1e9:.1f} ns, codes {vars(codes)}")

    def job(entry):
        label, step, reltol, trtol = entry
        if label in reuse:
            log(f"converge: {label} read from its earlier run")
            return earlier(folder / label)
        solver = lane.Solver(step=step, reltol=reltol, trtol=trtol)
        return run_one(corner, folder / label, codes, solver, t_stop, pwl=label in PWL_TWINS)

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(chosen)))) as pool:
        results = dict(zip([s[0] for s in chosen], pool.map(job, chosen)))

    print(f"{'run':<20} {'edges':>6} {'edge ps':>8} {'slicer mV':>10} {'points/ns':>10} {'CPU s':>8}")
    span = t_stop * 1e9
    for label, edge, volts, count, stats in compare(results, corner.vdd, WINDOW):
        ok = edge <= EDGE_LIMIT and volts <= WAVE_LIMIT
        print(f"{label:<20} {count:>6} {edge * 1e12:>8.3f} {volts * 1e3:>10.3f} "
              f"{stats['Accepted timepoints'] / span:>10.0f} {stats['cpu_s']:>8.0f}"
              f"  {'within' if ok else 'outside'} 1 ps / 2 mV", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
