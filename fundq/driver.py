"""Driver leg code search"""

import argparse
import re
import sys
from pathlib import Path

from fundq import spice

TARGET = 240.0
LEG_BENCH = spice.ROOT / "benches" / "leg.sp"
CODE_LINE = re.compile(r"^\.param code_pd=\S+ code_pu=\S+$", re.M)
LEGS = ("pd", "pu")


def leg_figures(folder, codes):
    """Run the leg bench at the given codes and return its figures."""
    text = LEG_BENCH.read_text()
    if not CODE_LINE.search(text):
        raise spice.SimulationError("leg.sp has no '.param code_pd=... code_pu=...' line")
    deck = Path(folder) / "leg_search.sp"
    deck.write_text(CODE_LINE.sub(f".param code_pd={codes['pd']} code_pu={codes['pu']}", text))
    expect = [f"leg_{leg}_{kind}_ohm" for leg in LEGS for kind in ("min", "max", "mid")]
    return spice.run(deck, folder, expect=expect)


def search(corner_name, folder=None):
    """Find the code of each leg whose impedance at 0.5 VDDQ is nearest 240 ohm."""
    corner = spice.Corner(corner_name)
    folder = Path(folder or spice.ROOT / "build" / "runs" / f"driver-codes-{corner.name}")
    spice.prepare(folder, corner)

    # bisect both legs together, impedance falls as the code rises
    low = {leg: 0 for leg in LEGS}
    high = {leg: 63 for leg in LEGS}
    for step in range(7):
        if all(low[leg] == high[leg] for leg in LEGS):
            break
        codes = {leg: (low[leg] + high[leg]) // 2 for leg in LEGS}
        figures = leg_figures(folder, codes)
        for leg in LEGS:
            middle = figures[f"leg_{leg}_mid_ohm"]
            if middle > TARGET:
                low[leg] = codes[leg] + 1
            else:
                high[leg] = codes[leg]
        spice.log(f"{corner.name} step {step}: " + ", ".join(
            f"{leg} code {codes[leg]} gives {figures[f'leg_{leg}_mid_ohm']:.1f} ohm" for leg in LEGS))

    # compare the last code above the target with the first one below
    upper = leg_figures(folder, {leg: low[leg] for leg in LEGS})
    lower = leg_figures(folder, {leg: max(low[leg] - 1, 0) for leg in LEGS})
    result = {}
    for leg in LEGS:
        candidates = [(upper, low[leg]), (lower, max(low[leg] - 1, 0))]
        figures, code = min(candidates, key=lambda item: abs(item[0][f"leg_{leg}_mid_ohm"] - TARGET))
        result[leg] = {"code": code,
                       "mid_ohm": figures[f"leg_{leg}_mid_ohm"],
                       "min_ohm": figures[f"leg_{leg}_min_ohm"],
                       "max_ohm": figures[f"leg_{leg}_max_ohm"],
                       "nodiode_min_ohm": figures[f"leg_{leg}_nodiode_min_ohm"],
                       "nodiode_max_ohm": figures[f"leg_{leg}_nodiode_max_ohm"],
                       "saturated": code in (0, 63)}
    return result


def main():
    parser = argparse.ArgumentParser(description="find the leg codes that centre 240 ohm at a corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    result = search(args.corner, args.dir)
    for leg, entry in result.items():
        for key, value in entry.items():
            print(f"{leg}_{key} = {value:g}" if not isinstance(value, bool) else f"{leg}_{key} = {int(value)}")
    if any(entry["saturated"] for entry in result.values()):
        sys.exit("a code saturated at 0 or 63")


if __name__ == "__main__":
    main()
