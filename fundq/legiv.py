"""Driver leg I-V with and without its diode"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from fundq import channel, plotfile, spice
from fundq.driver import CODE_LINE, LEG_BENCH

DATA = "leg_iv.txt"
STEP = 0.01
WINDOW = (0.2, 0.8)
LEGS = {"pd": "pull-down", "pu": "pull-up"}
COLUMNS = ("vpad", "i_pd", "i_pu", "i_pdn", "i_pun")

# The deck's own impedance at mid-rail must match the parsed table within this.
CROSS_CHECK_OHM = 0.01

CONTROL = """.control
set wr_singlescale
set wr_vecnames
dc vfraction 0 1 {step}
let vpad = v(padsource)
let i_pd = i(vsense_pd)
let i_pu = -i(vsense_pu)
let i_pdn = i(vsense_pdn)
let i_pun = -i(vsense_pun)
let vq = v(vddq)
let r_pd_mid = vpad[{mid}]/i_pd[{mid}]
let r_pu_mid = (vq[{mid}]-vpad[{mid}])/i_pu[{mid}]
let r_pdn_mid = vpad[{mid}]/i_pdn[{mid}]
let r_pun_mid = (vq[{mid}]-vpad[{mid}])/i_pun[{mid}]
echo "fig leg_iv_pd_mid_ohm = $&r_pd_mid"
echo "fig leg_iv_pu_mid_ohm = $&r_pu_mid"
echo "fig leg_iv_pdn_mid_ohm = $&r_pdn_mid"
echo "fig leg_iv_pun_mid_ohm = $&r_pun_mid"
wrdata {data} vpad i_pd i_pu i_pdn i_pun
.endc
"""


class LegError(RuntimeError):
    pass


def deck_text(code_pd, code_pu):
    """The leg bench at the given codes, its control block swapped for a sweep over the whole rail."""
    text = LEG_BENCH.read_text()
    if not CODE_LINE.search(text):
        raise LegError(f"{LEG_BENCH.name} has no '.param code_pd=... code_pu=...' line")
    text = CODE_LINE.sub(f".param code_pd={code_pd} code_pu={code_pu}", text)
    blocks = re.findall(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if len(blocks) != 1:
        raise LegError(f"{LEG_BENCH.name} holds {len(blocks)} control blocks, not one")
    mid = int(round(0.5 / STEP))
    control = CONTROL.format(step=STEP, mid=mid, data=DATA).rstrip("\n")
    return "* driver leg I-V over the whole rail\n" + text.replace(blocks[0], control)


def read_iv(path, vddq):
    """Pad voltage and the four leg currents from the sweep's wrdata table.

    Currents are positive into the pull-downs and out of the pull-ups, in A.
    The sweep must run from 0 to vddq.
    """
    try:
        _, data = channel.read_table(path, COLUMNS)
    except channel.ChannelDataError as error:
        raise LegError(str(error))
    vpad = data["vpad"]
    if len(vpad) < 3:
        raise LegError(f"{path}: {len(vpad)} sweep points")
    if abs(vpad[0]) > 1e-6 * vddq or abs(vpad[-1] - vddq) > 1e-3 * vddq:
        raise LegError(f"{path}: the pad runs from {vpad[0]:g} to {vpad[-1]:g} V, not 0 to {vddq:g} V")
    return {name: np.asarray(data[name], dtype=float) for name in COLUMNS}


def impedances(iv, vddq):
    """V/I of each leg at each pad voltage, NaN where the leg holds under 1 % of VDDQ."""
    across = {"pd": iv["vpad"], "pu": vddq - iv["vpad"]}
    result = {}
    for leg in LEGS:
        for suffix in ("", "n"):
            current = iv[f"i_{leg}{suffix}"]
            voltage = across[leg]
            usable = voltage > 0.01 * vddq
            if np.any(current[usable] <= 0):
                raise LegError(f"{leg}{suffix}: current of the wrong sign or zero in the sweep")
            ohm = np.full(len(voltage), np.nan)
            ohm[usable] = voltage[usable] / current[usable]
            result[f"{leg}{suffix}"] = ohm
    return result


def window_spread(vpad, ohm, vddq, window=WINDOW):
    """Lowest and highest impedance over the window of the rail."""
    inside = (vpad >= window[0] * vddq - 1e-9) & (vpad <= window[1] * vddq + 1e-9)
    values = ohm[inside]
    if not len(values) or np.any(np.isnan(values)):
        raise LegError("no usable impedance inside the window")
    return float(values.min()), float(values.max())


def cross_check(ohm, vpad, vddq, figures):
    mid = int(np.argmin(np.abs(vpad - 0.5 * vddq)))
    for key, trace in ohm.items():
        measured = figures[f"leg_iv_{key}_mid_ohm"]
        if not abs(trace[mid] - measured) <= CROSS_CHECK_OHM:
            raise LegError(f"{key}: {trace[mid]:.3f} ohm at mid-rail in the table, "
                           f"{measured:.3f} ohm from the deck")


def save_plot(vpad, ohm, spreads, vddq, corner_name, codes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axis.axvspan(WINDOW[0], WINDOW[1], color="0.92", linewidth=0)
    colours = {"pd": "tab:blue", "pu": "tab:red"}
    for leg, name in LEGS.items():
        for suffix, style, kind in (("", "-", "diode"), ("n", "--", "no diode")):
            low, high = spreads[f"{leg}{suffix}"]
            axis.plot(vpad / vddq, ohm[f"{leg}{suffix}"], style, color=colours[leg], linewidth=1.2,
                      label=f"{name} {codes[leg]}, {kind}: {low:.0f} to {high:.0f} Ω")
    axis.set_xlim(0, 1)
    axis.set_ylim(150, 400)
    axis.set_xlabel("pad voltage / VDDQ")
    axis.set_ylabel("V/I (Ω)")
    axis.set_title(f"Leg impedance V/I at {corner_name}, VDDQ {vddq:g} V, schematic, "
                   f"{WINDOW[0]:g} to {WINDOW[1]:g} VDDQ shaded", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="upper center", ncol=2)
    plotfile.save(figure, path)


def simulate(corner, folder, code_pd, code_pu):
    folder = Path(folder)
    spice.prepare(folder, corner)
    (folder / DATA).unlink(missing_ok=True)
    deck = folder / "leg_iv.sp"
    deck.write_text(deck_text(code_pd, code_pu))
    usage = {}
    spice.log(f"legiv: sweep at {corner.name}, pull-down {code_pd}, pull-up {code_pu}, in {folder}")
    figures = spice.run(deck, folder, expect=[f"leg_iv_{key}_mid_ohm" for key in ("pd", "pu", "pdn", "pun")],
                        usage=usage)
    iv = read_iv(folder / DATA, corner.vdd)
    ohm = impedances(iv, corner.vdd)
    cross_check(ohm, iv["vpad"], corner.vdd, figures)
    return iv, ohm, usage["cpu_s"]


def main():
    parser = argparse.ArgumentParser(description="driver leg V/I over the rail with and without the diode")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code-pd", type=int, default=24)
    parser.add_argument("--code-pu", type=int, default=22)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--out", default=str(spice.ROOT / "doc" / "leg_iv.png"))
    args = parser.parse_args()
    corner = spice.Corner(args.corner)
    folder = Path(args.dir or spice.ROOT / "build" / "runs" / f"legiv.{corner.name}")

    try:
        iv, ohm, cpu = simulate(corner, folder, args.code_pd, args.code_pu)
        spreads = {key: window_spread(iv["vpad"], trace, corner.vdd) for key, trace in ohm.items()}
    except (spice.SimulationError, LegError) as error:
        print(f"legiv: {error}", file=sys.stderr)
        return 1

    for key, (low, high) in spreads.items():
        print(f"leg_{key}_window_min_ohm = {low:.4g}")
        print(f"leg_{key}_window_max_ohm = {high:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    save_plot(iv["vpad"], ohm, spreads, corner.vdd, corner.name,
              {"pd": args.code_pd, "pu": args.code_pu}, args.out)
    spice.log(f"legiv: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
