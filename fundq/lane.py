"""Lane deck: stimulus, codes, strobe wire and mismatch for benches/lane.sp"""

from dataclasses import dataclass
from pathlib import Path
from typing import Optional

from fundq import bitorder, mismatch
from fundq.stimulus import clock as square
from fundq.stimulus import source as stimulus_source
from fundq.stimulus import steps

UI = 1e-9 / 12.0
WORD_UI = 16
EDGE = 20e-12
LAUNCH = 30e-12
STEP = 1.25e-12
RELTOL = 2e-3
TRTOL = 7.0
TREE = Path(__file__).resolve().parent.parent / "circuits" / "dqs_tree.sp"
TREE_BITS = 16
# fishbone section between the lane's bit and its neighbour, circuits/dqs_tree.sp
TAP_OHM = 89.0
OTHER_LOAD = 0.5e-15
TRIM_LIMIT = 63

# What the transmit pass keeps of each section of benches/lane.sp: all of it, none
# of it, or the named instances. Other comment lines leave the choice as it is.
TRANSMIT_SECTIONS = {
    "* supplies, one source per share of the energy": True,
    "* transmit clock and byte buffers, kit inverters fed by inverted sources": True,
    "* strobe clock buffers, on the strobe side so that a sixteenth of them counts": False,
    "* DQ transmitter": True,
    "* DQS transmitter, pattern 1010": False,
    "* aggressors, bench sources swinging like a 40 ohm driver": True,
    "* channel": True,
    "* aggressor terminations": True,
    "* DQ receiver: termination, reference, two slicers": ("xpad_rx", "xodt"),
    "* strobe: termination, receiver, wire across the slice": False,
    "* this bit: delay line, divider, demultiplexers": False,
    "* FIFO inputs as loads": False,
}

# supplies of the kit inverters that stand for the slice's own clock and byte buffers
BUFFER_SUPPLIES = ("vdd_tb", "vdd_sb")


class DeckError(ValueError):
    pass


@dataclass
class Codes:
    pd: int = 32
    pu: int = 32
    vref: int = 32
    trim_even: int = 0
    trim_odd: int = 0
    delay: int = 0
    tap: int = 0
    slip: Optional[int] = None
    dca: int = 8


@dataclass
class Timing:
    t_clock: float = 200e-12
    t_en_strobe: float = 50e-12
    en8_word: int = 2
    t_stop: float = 30e-9
    # one UI to the pad is a first guess, good enough for the transmit pass,
    # which holds no divider and so never sees t_en8
    tx_delay: float = UI
    agg_lag: float = 0.0

    @property
    def t_en8(self):
        """div_en at the phase where the model's logic launches it.

        The model's word clock edge stands LATENCY_UI before its first bit at the
        transmit pad, and its logic launches div_en on that edge. Here the bits
        reach the pad tx_delay later than that, so the receive side's word clock,
        and div_en with it, stands tx_delay after the serializer's.
        """
        return self.t_clock + self.en8_word * WORD_UI * UI + self.tx_delay


def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


def trim_bits(trim):
    """trim0..trim6 of a signed trim: magnitude in bits 0 to 5, sign in bit 6."""
    if not isinstance(trim, int) or not -TRIM_LIMIT <= trim <= TRIM_LIMIT:
        raise DeckError(f"trim {trim!r} is outside -{TRIM_LIMIT} to {TRIM_LIMIT}")
    return bits_of(abs(trim), 6) + [int(trim < 0)]


def pwl(name, node, levels, t_first, period, high, edge=EDGE, invert=True):
    """A breakless source holding levels[k] from t_first + k*period, with linear edges.

    Sources are inverted by default because a kit inverter drives each of them.
    """
    return stimulus_source(name, node, steps(levels, t_first, period, high, edge, invert))


def clock(name, node, t_rise, period, high, t_stop, invert=True):
    return stimulus_source(name, node, square(t_rise, period, high, EDGE, t_stop, invert))


@dataclass
class Solver:
    """Time step and tolerances of the lane's transient, set by the convergence run (lane notes)."""
    step: float = STEP
    reltol: float = RELTOL
    trtol: float = TRTOL

    def cards(self, t_stop):
        return [f".options reltol={self.reltol:g} trtol={self.trtol:g} klu",
                f".tran {self.step * 1e12:g}p {t_stop * 1e9:.4f}n 0 {self.step * 1e12:g}p uic"]


def stimulus(victim, aggressor0, aggressor2, vdd, timing, solver=None):
    """Breakless sources for the bytes, the clocks, the aggressors and the enables."""
    solver = solver or Solver()
    lines = ["* lane stimulus, written by fundq/lane.py for each run"]
    t0 = timing.t_clock
    t_stop = timing.t_stop
    lines += [clock("Bck", "ck_src", t0, 8 * UI, vdd, t_stop),
              clock("Bckb", "ckb_src", t0, 8 * UI, vdd, t_stop, invert=False)]
    for k, name in enumerate(["ph0", "ph90", "ph180", "ph270"]):
        lines.append(clock(f"B{name}", f"{name}_src", t0 + k * UI, 4 * UI, vdd, t_stop))

    # launch each byte like a flip-flop of the 16:8 stage, just after its ck edge
    data = bitorder.bytes_for_stream(victim)
    t_byte = t0 + LAUNCH + EDGE / 2
    for bit in range(8):
        levels = [(byte >> bit) & 1 for byte in data]
        lines.append(pwl(f"Bd{bit}", f"d{bit}_src", levels, t_byte, 8 * UI, vdd))

    # Aggressor bit n reaches its pad with victim bit n, so the streams keep their
    # case-file offsets at the pads.
    t_agg = t0 + bitorder.LATENCY_UI * UI + timing.tx_delay - timing.agg_lag
    lines.append(pwl("Bagg0", "agg0_src", aggressor0, t_agg, UI, vdd, invert=False))
    lines.append(pwl("Bagg2", "agg2_src", aggressor2, t_agg, UI, vdd, invert=False))

    lines.append(pwl("Ben", "en_src", [0, 1], 0.0, timing.t_en_strobe, vdd))
    lines.append(pwl("Ben8", "en8_src", [0, 1], 0.0, timing.t_en8, vdd))
    # start from rest, since the whole lane has no operating point worth waiting for
    lines += solver.cards(t_stop)
    return "\n".join(lines) + "\n"


def codes_deck(codes, vdd):
    """Static register bits as sources; pull-up codes are active low at the legs."""
    lines = ["* lane codes, written by fundq/lane.py for each run"]

    def tie(node, level):
        lines.append(f"Vc_{node} {node} 0 {vdd if level else 0}")

    for k, b in enumerate(bits_of(codes.pd, 6)):
        tie(f"cpd{k}", b)
    for k, b in enumerate(bits_of(codes.pu, 6)):
        tie(f"cpu{k}", 1 - b)
        tie(f"ru{k}", 1 - b)
    for k, b in enumerate(bits_of(codes.vref, 6)):
        tie(f"cv{k}", b)

    # the reference starts where the ladder puts it, as if the DAC had been on for long
    lines.append(f".ic v(vref)={vdd * (0.5 + 0.4 * codes.vref / 63):.4f}")
    for k, b in enumerate(trim_bits(codes.trim_even)):
        tie(f"te{k}", b)
    for k, b in enumerate(trim_bits(codes.trim_odd)):
        tie(f"to{k}", b)
    for k, b in enumerate(bits_of(codes.delay, 7)):
        tie(f"cd{k}", b)
    if not 0 <= codes.dca < 16:
        raise DeckError(f"adjuster code {codes.dca} is outside 0 to 15")
    for k, b in enumerate(bits_of(codes.dca, 4)):
        tie(f"dc{k}", b)
    for leg in range(7):
        tie(f"post{leg}", leg < codes.tap)

    strobe = [1 - (k % 2) for k in range(8 * 4)]
    byte = bitorder.bytes_for_stream(strobe)[1]
    for k in range(8):
        tie(f"s{k}", (byte >> k) & 1)
    return "\n".join(lines) + "\n"


def wire_deck(tree_cell="dqs_tree"):
    """Strobe tree from dqs_rx to the slice's 16 delay-line inputs.

    The tree is a cell, or a drawn copy of it (tree_cell). The lane's bit is
    bit 0, an outer bit of the row, at node w16. Each of the other bits is its delay line's one-fin
    input inverter with the first stage's gate as its load, so the tree sees
    the same load as with whole delay lines at a fraction of the simulation time.
    """
    taps = ["w16"] + [f"w{k}" for k in range(1, TREE_BITS)]
    lines = ["* strobe tree, written by fundq/lane.py",
             ".subckt strobe_tap in vdd",
             "Ntapn out in 0 0 nmos_rvt l=20n nfin=1",
             "Ntapp out in vdd vdd pmos_rvt l=20n nfin=1",
             f"Cload out 0 '{OTHER_LOAD:g}*cscale'",
             "Cwire out 0 '0.15f*wirescale*cscale'",
             ".ends",
             f"Xtree strobe {' '.join(taps)} vdd_s 0 {tree_cell}"]
    for k in range(1, TREE_BITS):
        lines.append(f"Xother{k} w{k} vdd_o strobe_tap")
    return "\n".join(lines) + "\n"


def instances(deck_text, ip_cells, kit_cells):
    """(instance, cell) of every IP instance and slice buffer in a deck.

    An instance of an IP cell counts, and so does a kit cell whose VDD port
    (the second) is one of BUFFER_SUPPLIES. Instance names are lower case, as
    the characterisation names them.
    """
    ip_cells = {cell.lower() for cell in ip_cells}
    kit_cells = {cell.lower() for cell in kit_cells}
    found = []
    for line in mismatch.logical_lines(deck_text):
        tokens = line.split("$")[0].split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        cell = tokens[-1].lower()
        if cell in ip_cells or (cell in kit_cells and tokens[2] in BUFFER_SUPPLIES):
            found.append((tokens[0].lower(), tokens[-1]))
    return found


def use_copies(deck_text, names):
    """The deck with each instance in `names` placed on its own copy of its cell.

    The cell is the last word of an instance's logical line, which can sit on a
    '+' continuation line.
    """
    lines = deck_text.splitlines()
    last_line = {}
    owner = None
    for index, line in enumerate(lines):
        if line.startswith("+"):
            if owner is not None:
                last_line[owner] = index
            continue
        words = line.split()
        owner = words[0].lower() if words and words[0].lower() in names else None
        if owner is not None:
            last_line[owner] = index
    missing = sorted(set(names) - set(last_line))
    if missing:
        raise DeckError(f"drawn instances not in the deck: {', '.join(missing)}")
    for instance, index in last_line.items():
        head, mark, comment = lines[index].partition("$")
        words = head.split()
        words[-1] = names[instance]
        lines[index] = " ".join(words) + (" $" + comment if mark else "")
    return "\n".join(lines) + "\n"


def draw(deck_text, wire_text, cells_text, kit_text, driver_text, seed):
    """Mismatch draw for every IP instance and slice buffer of the lane.

    Returns the drawn cells and the deck and wire texts that place each
    instance on its copy.
    """
    library = "\n".join([cells_text, driver_text, kit_text, wire_text])
    table = mismatch.subckts(library)
    kit_cells = set(mismatch.subckts(kit_text))
    ip_cells = set(table) - kit_cells
    chosen = instances(deck_text, ip_cells, kit_cells) + instances(wire_text, ip_cells, kit_cells)
    text, names = mismatch.draw(library, chosen, seed)
    in_deck = {instance for instance, _ in instances(deck_text, ip_cells, kit_cells)}
    deck = use_copies(deck_text, {k: v for k, v in names.items() if k in in_deck})
    wire = use_copies(wire_text, {k: v for k, v in names.items() if k not in in_deck})
    return text, deck, wire, names


def transmit_deck(lane_text):
    """The lane deck cut to the DQ transmitter and the channel, for the transmit pass.

    Every kept instance has its lane name, so it gets the lane's mismatch draw.
    The strobe lines end in bench terminations.
    """
    body = lane_text.split("\n.control")[0]
    kept = []
    rule = True
    seen = set()
    for line in mismatch.logical_lines(body):
        if line in TRANSMIT_SECTIONS:
            rule = TRANSMIT_SECTIONS[line]
            seen.add(line)
        name = line.split()[0].lower() if line.strip() else ""
        if rule is True or (rule and name in rule):
            kept.append(line)
    missing = set(TRANSMIT_SECTIONS) - seen
    if missing:
        raise DeckError(f"benches/lane.sp has no section {sorted(missing)[0]!r}")
    if not kept or not kept[0].startswith("lane"):
        raise DeckError("benches/lane.sp does not begin with its title line")
    kept[0] = "lane transmit pass: DQ transmitter and channel"
    kept += ["",
             "* strobe lines, bench terminations",
             "Rdqs_tx dqs_tx vddq_s 60",
             "Rdqsb_tx dqsb_tx vddq_s 60",
             "Rdqs_rx dqs_rx vddq_s 60",
             "Rdqsb_rx dqsb_rx vddq_s 60",
             "",
             ".control",
             "save time v(pad_tx) v(pad_rx) v(dmain) v(pad_agg0) v(pad_agg2)",
             "run",
             "write lane.raw",
             "rusage all",
             'echo "fig lane_done = 1"',
             ".endc",
             ".end"]
    return "\n".join(kept) + "\n"


def write(folder, deck_text, victim, aggressor0, aggressor2, codes, timing, vdd, driver_text, seed,
          solver=None):
    """Stimulus, codes, drawn cells, wire and the run's copy of the lane deck."""
    folder = Path(folder)
    (folder / "lane_stimulus.spice").write_text(stimulus(victim, aggressor0, aggressor2, vdd, timing, solver))
    (folder / "lane_codes.spice").write_text(codes_deck(codes, vdd))
    cells = (folder / "cells.spice").read_text()
    kit = (folder / "kitcells.spice").read_text()
    drawn, deck, wire, names = draw(deck_text, wire_deck(), cells, kit, driver_text, seed)
    (folder / "lane_mismatch.spice").write_text(drawn)
    (folder / "lane_wire.spice").write_text(wire)
    (folder / "lane.sp").write_text(deck)
    return folder / "lane.sp", names
