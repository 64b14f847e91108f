"""channel S-parameters"""

import math
import sys
from pathlib import Path

import numpy as np
import skrf

from fundq import spice

PORTS = ["dq0_n", "dq1_n", "dq2_n", "dqs_n", "dqsb_n",
         "dq0_f", "dq1_f", "dq2_f", "dqs_f", "dqsb_f"]
Z0 = 50.0
AC_DECK = spice.ROOT / "benches" / "channel_ac.sp"
AC_DATA = "channel_ac.txt"
FIGURE_HZ = 6e9

# The deck's own measures must agree with the parsed data within this.
CROSS_CHECK_DB = 0.05


class ChannelDataError(RuntimeError):
    pass


def vector_name(driven, port):
    return f"v({driven}_at_{port})"


def read_table(path, names):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns the scale column and one complex column for each name, or one real
    column for each name where the table holds real vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path}: no simulator output")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise ChannelDataError(f"{path}: {len(lines)} lines, too short to hold a sweep")
    header = lines[0].split()
    columns = header[1:]
    if not columns:
        raise ChannelDataError(f"{path}: no vector names in the header")

    # map each vector to its columns (two for a complex vector)
    where = {}
    for index, name in enumerate(columns, start=1):
        where.setdefault(name.lower(), []).append(index)
    widths = {len(where[name.lower()]) for name in names if name.lower() in where}
    missing = [name for name in names if name.lower() not in where]
    if missing:
        raise ChannelDataError(f"{path}: missing vectors {', '.join(missing[:4])}")
    if len(widths) != 1 or widths.pop() not in (1, 2):
        raise ChannelDataError(f"{path}: vectors have mixed or unknown column counts")

    # parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ChannelDataError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ChannelDataError(f"{path}:{number}: unparsed number in {line.strip()[:60]!r}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ChannelDataError(f"{path}: non-finite values in the table")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ChannelDataError(f"{path}: the scale column does not rise monotonically")

    data = {}
    for name in names:
        index = where[name.lower()]
        if len(index) == 2:
            data[name] = table[:, index[0]] + 1j * table[:, index[1]]
        else:
            data[name] = table[:, index[0]]
    return scale, data


def network_from_table(path):
    """Build the 10-port from the port voltages of the ten driven copies.

    Each copy is driven by a 1 V source behind 50 ohm at one port, so
    S_ij = 2 V_i - 1 at the driven port and 2 V_i elsewhere.
    """
    names = [vector_name(driven, port) for driven in PORTS for port in PORTS]
    frequency, data = read_table(path, names)
    if frequency[0] <= 0:
        raise ChannelDataError(f"{path}: the sweep starts at {frequency[0]} Hz")
    count = len(PORTS)
    s = np.zeros((len(frequency), count, count), dtype=complex)
    for j, driven in enumerate(PORTS):
        for i, port in enumerate(PORTS):
            column = data[vector_name(driven, port)]
            if not np.iscomplexobj(column):
                raise ChannelDataError(f"{path}: {vector_name(driven, port)} is real, not an .ac result")
            s[:, i, j] = 2 * column - (1 if i == j else 0)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)
    network.name = "channel"
    network.port_names = list(PORTS)
    return network


def s_at(network, to_port, from_port, hz=FIGURE_HZ):
    """One S-parameter at one frequency, linear in magnitude between sweep points."""
    frequency = network.f
    if not frequency[0] <= hz <= frequency[-1]:
        raise ChannelDataError(f"{hz / 1e9:g} GHz is outside the sweep "
                               f"({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
    trace = network.s[:, PORTS.index(to_port), PORTS.index(from_port)]
    magnitude = np.interp(hz, frequency, np.abs(trace))
    if magnitude <= 0:
        raise ChannelDataError(f"S({to_port},{from_port}) is zero at {hz / 1e9:g} GHz")
    return magnitude


def figures_from_network(network):
    """Loss of the victim and the weaker neighbour's far-end coupling at 6 GHz."""
    loss = -20 * math.log10(s_at(network, "dq1_f", "dq1_n"))
    coupling = {aggressor: 20 * math.log10(s_at(network, "dq1_f", f"{aggressor}_n"))
                for aggressor in ("dq0", "dq2")}
    return {"channel_loss_6ghz_db": loss,
            "channel_xtalk_6ghz_db": min(coupling.values()),
            "channel_xtalk_dq0_6ghz_db": coupling["dq0"],
            "channel_xtalk_dq2_6ghz_db": coupling["dq2"]}


def as_corner(corner):
    if isinstance(corner, spice.Corner):
        return corner
    return spice.Corner(corner)


def simulate(folder, corner):
    """Run the .ac deck in folder and return the network and the deck's own figures."""
    folder = Path(folder)
    corner = as_corner(corner)
    spice.prepare(folder, corner)
    (folder / AC_DATA).unlink(missing_ok=True)
    spice.log(f"channel: .ac run at {corner.name} in {folder}")
    deck_figures = spice.run(AC_DECK, folder, expect=(
        "ac_victim_6ghz_db", "ac_dq0_6ghz_db", "ac_dq2_6ghz_db"))
    network = network_from_table(folder / AC_DATA)
    return network, deck_figures


def cross_check(figures, deck_figures):
    """Fail when the parsed table and the deck's own measures disagree."""
    pairs = [(-figures["channel_loss_6ghz_db"], "ac_victim_6ghz_db"),
             (figures["channel_xtalk_dq0_6ghz_db"], "ac_dq0_6ghz_db"),
             (figures["channel_xtalk_dq2_6ghz_db"], "ac_dq2_6ghz_db")]
    for parsed, name in pairs:
        measured = deck_figures[name]
        if not abs(parsed - measured) <= CROSS_CHECK_DB:
            raise ChannelDataError(
                f"parsed S-parameter {parsed:.3f} dB disagrees with the deck's {name} = {measured:.3f} dB")


def channel_figures(folder, corner):
    """Simulate the channel at corner and return its figures at 6 GHz."""
    network, deck_figures = simulate(folder, corner)
    figures = figures_from_network(network)
    cross_check(figures, deck_figures)
    spice.log(f"channel: loss {figures['channel_loss_6ghz_db']:.2f} dB, "
              f"weaker neighbour {figures['channel_xtalk_6ghz_db']:.2f} dB at 6 GHz")
    return figures


def main():
    import argparse
    parser = argparse.ArgumentParser(description="channel loss and crosstalk at 6 GHz")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    corner = spice.Corner(args.corner)
    folder = Path(args.dir or spice.ROOT / "build" / "runs" / f"channel.{corner.name}")
    try:
        figures = channel_figures(folder, corner)
    except (spice.SimulationError, ChannelDataError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name in ("channel_loss_6ghz_db", "channel_xtalk_6ghz_db"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
