"""Datasheet from the last signoff run"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from fundq import wires2x
from fundq.wires2x import WiresError, markdown

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "fundq.toml"
PENDING = ROOT / "signoff" / "pending"
DOC = ROOT / "doc" / "datasheet.md"
REPORT = ROOT / "build" / "signoff" / "fundq" / "report.json"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.M)

# what each bench simulates, for the column that says where a figure comes from
SOURCE = {
    "lane": "schematic: the transistor lane in ngspice, every block of the data path, mismatch draw of seed 1",
    "blocks": "schematic: ngspice on the blocks and the channel ladder",
    "delay": "schematic: the delay line in ngspice, 128 codes in one transient",
    "offset": "schematic: the slicer in ngspice over 16 mismatch seeds",
    "logic": "model: Verilator bench of the logic around the real-number model",
    "reset": "RTL: zero-delay simulation in Icarus",
    "flow": "layout: OpenROAD-flow-scripts on the kit's standard cells",
    "flow_bit": "layout: the bit's part of the same flow alone",
}

# figures that the benches print beside their rows, shown for each corner
PRINTED = [
    ("blocks", "code_pu", "ZQ pull-up code", "model"),
    ("blocks", "code_pd", "ZQ pull-down code", "model"),
    ("blocks", "vref_code", "Vref code", "model"),
    ("blocks", "delay_code", "delay code of the lane's bit", "model"),
    ("blocks", "slip_bits", "slip of the lane's bit (bits)", "model"),
    ("blocks", "trim_even", "even slicer trim of the lane's bit", "model"),
    ("blocks", "trim_odd", "odd slicer trim of the lane's bit", "model"),
    ("blocks", "training_checks", "checks of the model's training", "model"),
    ("blocks", "leg_pd_ratio", "pull-down leg trim ratio g63/g0", "schematic"),
    ("blocks", "leg_pu_ratio", "pull-up leg trim ratio g63/g0", "schematic"),
    ("blocks", "slicer_offset_even_mv", "even slicer offset before trim (mV)", "schematic"),
    ("blocks", "slicer_offset_odd_mv", "odd slicer offset before trim (mV)", "schematic"),
    ("blocks", "ser_jitter_pp_ps", "ser4to1 jitter, peak to peak (ps)", "schematic"),
    ("blocks", "dqs_settle_ns", "dqs_rx settle after enable (ns)", "schematic"),
    ("blocks", "dqs_dcd_ps", "strobe duty-cycle error at the wire end (ps)", "schematic"),
    ("blocks", "demux8_margin_ps", "demux8 ck8 sampling margin (ps)", "schematic"),
    ("blocks", "delay_min_pulse_ps", "narrowest pulse through the line at code 127 (ps)", "schematic"),
    ("lane", "eye_width_100mv_ui", "eye width at 100 mV of height (UI)", "schematic"),
    ("lane", "slip_found", "slip found in the lane (bits)", "schematic"),
    ("delay", "dcd_ps", "delay line duty-cycle error (ps)", "schematic"),
    ("blocks", "cpu_s", "CPU of the blocks bench (s)", ""),
    ("lane", "cpu_s", "CPU of the lane bench (s)", ""),
    ("delay", "cpu_s", "CPU of the delay bench (s)", ""),
    ("offset", "cpu_s", "CPU of the offset bench (s)", ""),
]

# plots beside the datasheet, each with its generator and the run it reads
PLOTS = [
    ("channel_loss.png", "channel insertion loss and far-end crosstalk of both neighbours", "fundq/budget.py",
     "the channel ladder's .ac run at tt (schematic)"),
    ("eye_tt.png", "lane eye at the slicer input, tt", "fundq/plots.py", "the lane bench of the run at tt (schematic)"),
    ("eye_ss.png", "lane eye at the slicer input, ss", "fundq/plots.py", "the lane bench of the run at ss (schematic)"),
    ("bathtub.png", "bathtub of the statistical eye, 0.8 ps rms random jitter, 2 mV rms noise and the serializer's "
                    "jitter and the strobe path's duty-cycle error as dual-Dirac deterministic jitter",
     "fundq/bathtub.py", "the blocks bench's parameters and trained codes at tt and ss (model estimate)"),
    ("training.png", "codes against time through a cold training and a wake", "fundq/trainplot.py",
     "the model with the blocks bench's parameters at tt (model)"),
    ("leg_iv.png", "driver legs with and without their diode", "fundq/legiv.py",
     "the leg bench at tt, at the codes that the blocks bench trained (schematic)"),
    ("delay_codes.png", "delay line against its code", "fundq/delayplot.py", "the delay bench of the run at tt (schematic)"),
    ("logic_layout.png", "the logic's routed top with its 16 dq_bit, M3 to M7", "flow/layout_image.py",
     "the flow bench's 6_final.gds of the same run (layout), by make flow-image"),
]


def log(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def git(args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def read_at(commit):
    return lambda path: git(["show", f"{commit}:{path}"])


def pending_reasons(text):
    """{key: reason} of the pending list."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        found[key] = reason.strip()
    return found


def printed_figures(text):
    """Every 'name = number' line of a bench's log, the last value of each name."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def bench_logs(spec):
    """{(bench, where): figures} from each run's command.log under the report's spec folder."""
    found = {}
    for path in sorted(Path(spec).glob("*/*/command.log")):
        found[(path.parent.parent.name, path.parent.name)] = printed_figures(path.read_text(errors="replace"))
    if not found:
        raise WiresError(f"no bench log under {spec}")
    return found


# figures of the blocks bench that come from the model's training
TRAINING = ("train_cold_us", "wake_ns", "training_failed_checks", "margin_1e12_ui")


def kind(row):
    if row.bench == "lane" and row.quantity.startswith("model_"):
        return "model against schematic"
    if row.bench == "blocks" and ("(model)" in row.about or row.quantity in TRAINING):
        return "model estimate" if row.stretch else "model"
    return SOURCE[row.bench].split(":")[0]


def run_text(row, where, commands, logs):
    command = commands.get(row.bench, "?")
    text = f"`{command}`, {where}"
    if row.bench == "lane":
        bits = logs.get(("lane", where), {}).get("bits")
        text += f", {bits:.0f} bits compared" if bits is not None else ", bits not printed"
    return text


def number(value):
    return f"{value:.4g}"


def row_lines(rows, values, commands, logs, pending):
    body = []
    for row in rows:
        unit = f" {row.unit}" if row.unit else ""
        for corner in row.corners:
            where = "tt" if row.bench in ("logic", "reset", "flow", "flow_bit") else corner
            value = wires2x.worst(row, values.get((row.name, corner), []))
            about = row.about + (" (stretch row, gates nothing)" if row.stretch else "")
            if value is None:
                reason = pending.get(f"fundq:spec:{row.name}", "no figure in the run")
                body.append([row.name, about, corner, "**not run**", row.limit_text, "", kind(row), reason])
                continue
            margin = wires2x.margin(row, value)
            body.append([row.name, about, corner, number(value) + unit, row.limit_text,
                         ("" if margin < 0 else "+") + number(margin) + unit, kind(row),
                         run_text(row, where, commands, logs)])
    return body


def printed_lines(logs, corners):
    body = []
    for bench, name, what, source in PRINTED:
        cells = []
        for corner in corners:
            value = logs.get((bench, corner), {}).get(name)
            cells.append("" if value is None else number(value))
        if any(cells):
            body.append([what, *cells, source or "run", f"bench {bench}"])
    return body


def plot_lines(folder):
    body = []
    for name, what, generator, source in PLOTS:
        present = (folder / name).is_file()
        body.append([f"![{what}]({name})" if present else f"{name} **missing**", what, generator, source])
    return body


def corner_lines(config_text, limits_text):
    corners = tomllib.loads(limits_text).get("corner", []) + tomllib.loads(config_text).get("corner", [])
    body = []
    for corner in corners:
        params = corner.get("params", {})
        body.append([corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')} V", f"{corner.get('temp', '')} °C",
                     f"{params.get('rscale', 1):g}", f"{params.get('cscale', 1):g}"])
    return body


def document(commit, report, rows_body, printed_body, corners_body, plots_body, corners):
    verdict = report.get("verdict", "?")
    lines = [f"Generated by fundq/datasheet.py from the signoff run of commit {commit[:12]} "
             f"(`signoff run signoff/fundq.toml`, verdict {verdict}). Do not edit by hand; "
             "you regenerate it with `make datasheet` after a signoff run.",
             "",
             "# fundq-slice datasheet",
             "",
             "fundq-slice is the DQ slice of a 12 Gb/s-per-pin POD memory interface on ASAP7 at 0.7 V: 16 DQ bits "
             "and a forwarded differential DQS over 35 mm of channel. Each bit's driver is built of linearised legs, "
             "a diode-connected device across the triode device behind the leg's own enable switch. The slice "
             "calibrates its impedance, trims its slicers and centres each bit's strobe on its own, through logic that "
             "trains on a real-number model of the slice, and the transistor lane then runs at the trained codes.",
             "",
             "Each figure below names where it comes from. Schematic figures come from ngspice on the kit's models "
             "with estimated wire loads, model figures from the real-number model with parameters characterised at "
             "that corner, and the layout figures from the logic's routed layout. A lane run of a few hundred bits "
             "proves no low error rate, and the 1e-12 margin is an estimate from the model's statistical eye.",
             "",
             "The lane bench sends PRBS7 on the victim bit, with PRBS9 and PRBS11 neighbours, their edges aligned with the "
             "victim's at the pads. Neighbours that switch mid-UI lower the eye.",
             "",
             "## Corners",
             "",
             markdown(["corner", "process", "VDD", "temperature", "R scale", "C scale"], corners_body),
             "",
             "## Specification",
             "",
             "The margin is the distance inside the limit in the row's unit, the nearer bar counting where a row has two.",
             "",
             markdown(["row", "figure", "corner", "value", "limit", "margin", "from", "run"], rows_body),
             "",
             "## Trained codes and block figures",
             "",
             "The benches print these beside the rows. No limit of the specification applies to them.",
             "",
             markdown(["figure", *corners, "from", "run"], printed_body),
             "",
             "## Plots",
             "",
             "A plot that reads the run is remade by `make datasheet` from that run's folders. The Touchstone file "
             "`channel.s10p` beside this sheet is the channel ladder's .ac run at tt, written by fundq/touchstone.py.",
             "",
             markdown(["plot", "what", "made by", "from"], plots_body),
             ""]
    return "\n".join(lines)


def only(paths, what):
    paths = sorted(paths)
    if len(paths) != 1:
        raise WiresError(f"{len(paths)} {what} in the run, not 1")
    return paths[0]


def plot_commands(spec, logs, doc):
    """The generators of the plots and the Touchstone file, on the folders and codes of the run."""
    def code(corner, name):
        value = logs.get(("blocks", corner), {}).get(name)
        if value is None:
            raise WiresError(f"the blocks bench printed no {name} at {corner}")
        return str(int(value))

    params = {corner: only((spec / "blocks" / corner).rglob("params.txt"), f"parameter files of blocks at {corner}")
              for corner in ("tt", "ss")}
    python = [sys.executable, "-m"]
    return [
        python + ["fundq.plots", str(spec / "lane" / "tt"), "--out", str(doc / "eye_tt.png"), "--corner", "tt"],
        python + ["fundq.plots", str(spec / "lane" / "ss"), "--out", str(doc / "eye_ss.png"), "--corner", "ss"],
        python + ["fundq.delayplot", str(spec / "delay" / "tt"), "--out", str(doc / "delay_codes.png")],
        python + ["fundq.bathtub", str(params["tt"]), str(params["ss"]),
                  "--code-pd", code("tt", "code_pd"), code("ss", "code_pd"),
                  "--code-pu", code("tt", "code_pu"), code("ss", "code_pu"),
                  "--vref-code", code("tt", "vref_code"), code("ss", "vref_code"),
                  "--delay-code", code("tt", "delay_code_0"), code("ss", "delay_code_0"),
                  "--tap", code("tt", "tap_legs"), "--out", str(doc / "bathtub.png")],
        python + ["fundq.trainplot", "--params", str(params["tt"]), "--out", str(doc / "training.png")],
        python + ["fundq.legiv", "--corner", "tt", "--code-pd", code("tt", "code_pd"), "--code-pu", code("tt", "code_pu"),
                  "--out", str(doc / "leg_iv.png")],
        python + ["fundq.budget", "--corner", "tt"],
        python + ["fundq.touchstone", "--corner", "tt", "--out", str(doc / "channel")],
    ]


def make_plots(commands):
    for command in commands:
        log(f"running {' '.join(command[1:])}")
        done = subprocess.run(command, cwd=ROOT)
        if done.returncode != 0:
            raise WiresError(f"{' '.join(command[2:4])} failed with exit {done.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fundq.datasheet")
    parser.add_argument("--report", type=Path, default=REPORT, help="report.json of a signoff run of this commit")
    parser.add_argument("--commit", default=None, help="the commit that the report must be of (default HEAD)")
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--no-plots", action="store_true", help="write the tables only, leaving the plots as they are")
    args = parser.parse_args(argv)
    try:
        # a short or symbolic name of the commit, made whole
        commit = git(["rev-parse", "--verify", f"{args.commit or 'HEAD'}^{{commit}}"]).strip()
        read = read_at(commit)
        rows, corners = wires2x.load_rows(read)
        config = tomllib.loads(read("signoff/fundq.toml"))
        commands = {bench["name"]: bench.get("command", bench.get("deck", "")) for bench in config.get("bench", [])}
        log(f"reading {args.report} for commit {commit[:12]}")
        report, values = wires2x.report_figures(args.report, commit, wires2x.cell_schematics(read))
        logs = bench_logs(args.report.parent / "spec")
        if not args.no_plots:
            make_plots(plot_commands(args.report.parent / "spec", logs, args.out.parent))
        pending = pending_reasons(read("signoff/pending"))
        document_text = document(commit, report, row_lines(rows, values, commands, logs, pending),
                                 printed_lines(logs, corners),
                                 corner_lines(read("signoff/fundq.toml"), read("signoff/fundq.limits.toml")),
                                 plot_lines(args.out.parent), corners)
    except (WiresError, subprocess.CalledProcessError, KeyError, tomllib.TOMLDecodeError) as error:
        log(f"failed: {error}")
        return 1
    args.out.write_text(document_text)
    log(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
