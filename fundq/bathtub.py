"""Bathtub of the model's statistical eye"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from fundq import characterise, plotfile, stateye

# plot floor
FLOOR = 1e-20


def parse_codes(name, given, count):
    """One code a parameter file, or one code for every file."""
    if len(given) == 1:
        return given * count
    if len(given) != count:
        raise SystemExit(f"--{name} takes one value or one a parameter file ({count})")
    return given


def bathtub(values, code_pd, code_pu, vref_code, tap, delay_code):
    """Sampling phases in UI from the centre of the main lobe, error rates and the width at 1e-12.

    The phases are those of stateye.margin, a UI of PHASE_STEP_PS steps centred
    on the main lobe of the pulse table.
    """
    if not 0 <= vref_code < len(values.get("vref_v", [])):
        raise stateye.StatEyeError(f"no Vref code {vref_code} in the parameters")
    scale = stateye.swing_scale(values, code_pd, code_pu)
    threshold = values["vref_v"][vref_code]
    dj_ps = stateye.deterministic_jitter_ps(values, delay_code)
    width, rates = stateye.margin(values, threshold, tap, scale, dj_ps=dj_ps)
    ui_ps = values["ui_ps"][0]
    count = int(round(ui_ps / stateye.PHASE_STEP_PS))
    if len(rates) != count:
        raise stateye.StatEyeError(f"{len(rates)} error rates where {count} phases were expected")
    phases_ui = (np.arange(count) * (ui_ps / count) - ui_ps / 2) / ui_ps
    return {"phase_ui": phases_ui, "rates": np.asarray(rates), "width_ui": width,
            "scale": scale, "threshold_v": threshold, "codes": f"{code_pd}/{code_pu}/{vref_code}", "dj_ps": dj_ps}


def corner_of(path):
    return Path(path).stem


def save_plot(curves, tap, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for name, curve in curves.items():
        log_rate = np.log10(np.maximum(curve["rates"], FLOOR))
        axis.plot(curve["phase_ui"], log_rate, linewidth=1.2,
                  label=f"{name}, pd/pu/Vref {curve['codes']}, DJ {curve['dj_ps']:.1f} ps: "
                        f"{curve['width_ui']:.3f} UI at 1e-12")
    axis.axhline(math.log10(stateye.BER), color="grey", linewidth=0.8, linestyle="--")
    axis.text(0.5, math.log10(stateye.BER) + 0.3, "1e-12", ha="right", va="bottom", fontsize=7, color="grey")
    axis.set_xlim(-0.5, 0.5)
    axis.set_ylim(math.log10(FLOOR), 0)
    axis.set_xlabel("sampling phase from the main lobe's centre (UI)")
    axis.set_ylabel("log10(BER)")
    axis.set_title(f"Model estimate: {stateye.RJ_PS:g} ps rms RJ, {stateye.NOISE_V * 1e3:g} mV rms noise,\n"
                   "ISI and crosstalk from the pulse tables, independent random bits,\n"
                   f"trained Vref as threshold, {tap} of {stateye.LEGS} legs on the tap, dual-Dirac DJ of the\n"
                   "serializer's jitter and the strobe path's duty-cycle error at the delay code",
                   fontsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper center")
    axis.text(0.5, 0.02, f"rates under {FLOOR:.0e} drawn at {FLOOR:.0e}", transform=axis.transAxes,
              ha="center", va="bottom", fontsize=6, color="grey")
    plotfile.save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="bathtub of the model's statistical eye")
    parser.add_argument("params", nargs="+", help="model parameter files, one curve each")
    parser.add_argument("--code-pd", type=int, nargs="+", required=True)
    parser.add_argument("--code-pu", type=int, nargs="+", required=True)
    parser.add_argument("--vref-code", type=int, nargs="+", required=True)
    parser.add_argument("--delay-code", type=int, nargs="+", required=True)
    parser.add_argument("--tap", type=int, default=1)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    count = len(args.params)
    codes = zip(args.params, parse_codes("code-pd", args.code_pd, count),
                parse_codes("code-pu", args.code_pu, count), parse_codes("vref-code", args.vref_code, count),
                parse_codes("delay-code", args.delay_code, count))

    curves = {}
    try:
        for path, code_pd, code_pu, vref_code, delay_code in codes:
            name = corner_of(path)
            print(f"bathtub: {path}, pull-down {code_pd}, pull-up {code_pu}, Vref {vref_code}, tap {args.tap}",
                  file=sys.stderr, flush=True)
            values = characterise.read(path)
            curve = bathtub(values, code_pd, code_pu, vref_code, args.tap, delay_code)
            curves[name] = curve
            print(f"{name}_margin_1e12_ui = {curve['width_ui']:.4g}")
            print(f"{name}_threshold_v = {curve['threshold_v']:.4g}")
            print(f"{name}_swing_scale = {curve['scale']:.4g}")
            print(f"{name}_dj_ps = {curve['dj_ps']:.4g}")
    except (characterise.CharacterisationError, stateye.StatEyeError, IndexError) as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 1

    save_plot(curves, args.tap, args.out)
    print(f"bathtub: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
