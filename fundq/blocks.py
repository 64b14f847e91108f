"""Blocks bench: channel, characterisation, training and impedance"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

from fundq import characterise, spice
from fundq.spice import ROOT, SimulationError, log

BITS = 16
TRAIN_SEED = 3


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def channel_and_tap(corner, folder):
    """Channel loss and crosstalk at 6 GHz, the pulse check, and the tap chosen by the budget."""
    from fundq import budget, channel
    log("blocks: channel")
    network, deck_figures = channel.simulate(folder, corner)
    found = channel.figures_from_network(network)
    channel.cross_check(found, deck_figures)
    difference, peak, unit_source, step = budget.pulse_check(network, folder, corner)
    if not difference <= budget.PULSE_TOLERANCE * peak:
        raise SimulationError(f"ladder pulse and FFT pulse differ by {difference * 1e3:.2f} mV")
    chosen = budget.best_tap(budget.eye_estimates(network, unit_source, step))
    log(f"blocks: tap {chosen['legs']} of {budget.LEGS} legs, model estimate of the ss eye "
        f"{chosen['height'] * 1e3:.0f} mV, {chosen['width'] / (1 / 12e9):.2f} UI")
    figures = {"channel_loss_6ghz_db": found["channel_loss_6ghz_db"],
               "channel_xtalk_6ghz_db": found["channel_xtalk_6ghz_db"],
               "tap_legs": chosen["legs"]}
    return figures, chosen["legs"]


def train(params, folder):
    """Cold training and a wake on the model with this corner's parameters."""
    try:
        from fundq import model
    except ImportError as error:
        raise SimulationError(f"training needs fundq.model.train, which cannot be imported ({error})")
    try:
        return model.train(params, folder, seed=TRAIN_SEED)
    except SimulationError:
        raise
    except Exception as error:
        raise SimulationError(f"training on the model failed: {error}")


def training_figures(result):
    """Figures and the lane's codes from one training run.

    A run that ends by its bound may lack some codes. Its figures are still
    printed, so that a wake or training row fails on its figure, and the codes
    it did not reach are left out of the lane's codes.
    """
    missing = [key for key in ("train_cold_us", "wake_ns", "code_pu", "code_pd") if key not in result]
    if missing:
        raise SimulationError(f"training returned no {', '.join(missing)}")
    figures = {key: result[key] for key in ("train_cold_us", "wake_ns", "code_pu", "code_pd")}
    lane_keys = {"vref_code": "vref_code", "trim_even_0": "trim_even", "trim_odd_0": "trim_odd",
                 "delay_code_0": "delay_code", "slip_0": "slip_bits", "dca_code_0": "dca_code"}
    for key, name in lane_keys.items():
        if key in result:
            figures[name] = result[key]
        else:
            log(f"blocks: training reached no {key}")
    for key in ("zq_trim", "bound", "cal_fail", "timeout", "zq_sat", "deskew_fail", "extra_edge"):
        if key in result:
            figures[key] = result[key]
    for bit in range(BITS):
        for key in ("delay_code", "slip", "trim_even", "trim_odd", "deskew_width", "dca_code"):
            if f"{key}_{bit}" in result:
                figures[f"{key}_{bit}"] = result[f"{key}_{bit}"]
    # every failed check counts, the run's bound included
    failed = result.get("failed_checks")
    if failed is None or "checks" not in result:
        raise SimulationError("training returned no count of its checks")
    for line in failed:
        log(f"blocks: model check failed: {line}")
    log(f"blocks: {len(failed)} of {int(result['checks'])} training checks failed"
        f"{', the run ended by its bound' if result.get('bound') else ''}")
    figures["training_checks"] = result["checks"]
    figures["training_failed_checks"] = len(failed)
    codes = {"pu": int(result["code_pu"]), "pd": int(result["code_pd"])}
    for key, name in (("vref_code", "vref"), ("trim_even_0", "trim_even"), ("trim_odd_0", "trim_odd"),
                      ("delay_code_0", "delay"), ("slip_0", "slip"), ("dca_code_0", "dca")):
        if key in result:
            codes[name] = int(result[key])
    return figures, codes


def blocks(corner, folder):
    """Every figure of the blocks bench and the codes that the lane takes.

    The codes also carry the path of the parameter file that training used.
    """
    from fundq import budget, channel, impedance, raw
    try:
        return run_blocks(corner, folder)
    except (channel.ChannelDataError, budget.BudgetError, impedance.ImpedanceError, raw.RawError) as error:
        raise SimulationError(f"{type(error).__name__}: {error}") from None


def run_blocks(corner, folder):
    folder = Path(folder)
    figures = {}

    # channel and tap
    channel_figures, tap = channel_and_tap(corner, folder / "channel")
    figures.update(channel_figures)

    # characterisation and the model's parameters for this run
    values, notes, measured = characterise.measure(corner, folder / "char")
    params = characterise.write(folder / "params.txt", values, corner.name, notes)
    log(f"blocks: wrote {params}")
    for key in ("leg_pd_flat_pct", "leg_pu_flat_pct", "zq_offset_v", "dqs_settle_ns", "delay_min_pulse_ps",
                "div8_restart_cycles", "div8_ck8_ps", "demux8_margin_ps", "ser_jitter_pp_ps"):
        figures[key] = values[key]
    figures["slicer_offset_even_mv"] = values["slicer_offset_v"][0] * 1e3
    figures["slicer_offset_odd_mv"] = values["slicer_offset_v"][1] * 1e3
    figures["trim_span_pos_mv"] = values["trim_v"][126] * 1e3
    figures["trim_span_neg_mv"] = -values["trim_v"][0] * 1e3
    for key in ("dqs_dcd_ps", "strobe_range_ps", "strobe_sum_error_ps", "strobe_add_error_ps", "strobe_replay_error_ps",
                "strobe_path_check_ps", "leg_pd_code_240", "leg_pu_code_240"):
        if key in measured:
            figures[key] = measured[key]

    # the line's narrowest carried pulse against the strobe's narrowest at the line's input
    if "dqs_dcd_ps" in measured:
        figures["strobe_min_pulse_ps"] = characterise.STROBE_T / 2 * 1e12 - abs(measured["dqs_dcd_ps"])
        figures["line_pulse_margin_ps"] = figures["strobe_min_pulse_ps"] - values["delay_min_pulse_ps"]

    # training and wake on the model
    result = train(params, folder / "model")
    found, codes = training_figures(result)
    figures.update(found)

    # trim range of the legs and the trained codes' distance from its ends
    for side in ("pd", "pu"):
        table = values[f"leg_{side}_g_s"]
        figures[f"leg_{side}_ratio"] = table[63] / table[0]
        figures[f"code_{side}_from_0"] = codes[side]
        figures[f"code_{side}_from_63"] = 63 - codes[side]
    codes["tap"] = tap
    codes["params"] = str(params)

    # stretch row: an estimate from the model's statistical eye, gating nothing
    from fundq import stateye
    if "vref" not in codes:
        raise SimulationError("training reached no Vref code, so the statistical eye has no threshold")
    if "delay" not in codes:
        raise SimulationError("training reached no delay code, so the statistical eye has no strobe duty-cycle error")
    found = stateye.lane_margin(params, codes["pd"], codes["pu"], codes["vref"], tap, codes["delay"])
    log(f"blocks: estimated margin at 1e-12 {found['margin_1e12_ui']:.3f} UI, from the model's statistical eye with "
        f"{stateye.RJ_PS} ps rms random jitter and {stateye.NOISE_V * 1e3:g} mV rms noise, ISI and both neighbours' "
        "crosstalk from the pulse tables, independent random bits, the trained Vref as the threshold, and "
        f"{found['margin_dj_ps']:.1f} ps peak to peak of deterministic jitter (dual Dirac: the serializer's "
        "jitter and the strobe path's duty-cycle error at the lane bit's code)")
    figures.update(found)

    # impedance on transistors at the codes that the logic found
    figures.update(characterise.measure_impedance(corner, folder / "z", codes["pd"], codes["pu"]))
    return figures, codes


def main():
    parser = argparse.ArgumentParser(description="channel, block characterisation, training on the model and impedance")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    corner = spice.Corner(args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "runs" / f"blocks.{corner.name}")
    log(f"blocks: corner {corner.name}, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
        f"params {corner.params}, seed {characterise.seed()}, in {folder}")
    started = time.time()
    try:
        figures, codes = blocks(corner, folder)
    except (SimulationError, characterise.CharacterisationError) as error:
        log(f"blocks: failed: {error}")
        log(f"blocks: {cpu_seconds():.0f} CPU seconds before the failure")
        return 1
    except Exception as error:
        log(f"blocks: failed: {type(error).__name__}: {error}")
        return 1
    figures["cpu_s"] = cpu_seconds()
    log(f"blocks: {figures['cpu_s']:.0f} CPU seconds, {time.time() - started:.0f} s of wall time")
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
