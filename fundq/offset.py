"""Slicer offset, trim search and trim DAC"""

import argparse
import ctypes
import ctypes.util
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from fundq import mismatch, spice
from fundq.spice import ROOT, SimulationError, log

DECK = ROOT / "benches" / "offset.sp"
SEEDS = tuple(range(1, 17))
SIGMA_V = 0.010
DRAWN_AS = "xse"
MAGNITUDE_BITS = 6
TRIM_MAX = (1 << MAGNITUDE_BITS) - 1

# decision timing, matching the deck's clock
PERIOD = 166.667e-12
FIRST_EDGE = 100e-12
READ_AFTER_EDGE = 100e-12
LATE_READ = 45e-12
# 2 ps gave the same trip points as 1 ps at tt for a third less CPU
MAX_STEP = 2e-12
RAIL_FRACTION = 0.15

# input searches, (range, steps) of each
RAW_SEARCH = (0.128, 9)
RESIDUAL_SEARCH = (0.032, 9)
STEP_SEARCH = (0.064, 12)
CARRY_SEARCH = (0.160, 9)
SPAN_SEARCH = (0.192, 9)
SWEEP_SEARCH = (0.320, 12)

# offset_cal in the testbench: no noise in a transient, so one decision a step after one settling decision
CAL_SETTLE = 1
CAL_DECISIONS = 1

# codes of the slicers without mismatch in each phase of the run, and their searches
TRIM_PHASES = (
    ({"xn0": 31, "xn1": -31, "xn2": 32}, CARRY_SEARCH),
    ({"xn0": 0, "xn1": 1, "xn2": -1}, STEP_SEARCH),
    ({"xn0": TRIM_MAX, "xn1": -TRIM_MAX, "xn2": -32}, SPAN_SEARCH),
)


class MeasurementError(ValueError):
    pass


# trim codes


def trim_bits(code):
    """Trim pins trim0..trim6 of a code given as (sign, magnitude) or a signed integer."""
    sign, magnitude = code if isinstance(code, tuple) else (int(code < 0), abs(int(code)))
    if sign not in (0, 1) or not 0 <= magnitude <= TRIM_MAX:
        raise MeasurementError(f"trim code {code!r} out of range")
    return [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS)] + [sign]


def signed(code):
    sign, magnitude = code
    return -magnitude if sign else magnitude


# offset_cal search


def offset_cal_search():
    """The offset_cal trim search, one step a yield.

    Each yield hands out the trim to apply as (sign, magnitude) and takes back the
    ones rate read at it with cal closed. A ones rate above one half means the trip
    point is below zero. The first reading, at trim 0, picks the sign that raises
    the trip point when the slicer reads ones. The magnitude is then built from its
    MSB down, keeping a bit while the reading stays on the side of the first one.
    Returns (sign, magnitude), which leaves up to one trim step.
    """
    rate = yield (0, 0)
    sign = 0 if rate > 0.5 else 1
    magnitude = 0
    for bit in range(MAGNITUDE_BITS - 1, -1, -1):
        trial = magnitude | (1 << bit)
        rate = yield (sign, trial)
        if (rate > 0.5) if sign == 0 else (rate <= 0.5):
            magnitude = trial
    return sign, magnitude


def offset_cal(ones_rate):
    """Run offset_cal_search against a function from (sign, magnitude) to the ones rate."""
    search = offset_cal_search()
    code = next(search)
    try:
        while True:
            rate = ones_rate(code)
            if not 0.0 <= rate <= 1.0:
                raise MeasurementError(f"ones rate {rate!r} at trim {code} is not a rate")
            code = search.send(rate)
    except StopIteration as done:
        return done.value


# input search


class InputSearch:
    """Bisection of the trip point, the input difference at which q turns to one.

    q = 1 at a level above the trip point. The first `settle` decisions are
    ignored. The result is the middle of the last bracket. A search whose
    decisions never changed ends at an edge of its range and raises, because
    the trip point may lie beyond it.
    """

    def __init__(self, low, high, steps=10, settle=1):
        if not high > low or steps < 1:
            raise MeasurementError(f"bad search range {low} to {high} in {steps} steps")
        self.low, self.high = float(low), float(high)
        self.steps, self.settle = steps, settle
        self.seen = set()

    @property
    def done(self):
        return self.steps == 0

    @property
    def level(self):
        return 0.5 * (self.low + self.high)

    def record(self, q):
        if q not in (0, 1):
            raise MeasurementError(f"decision {q!r} is neither 0 nor 1")
        if self.done:
            return
        if self.settle:
            self.settle -= 1
            return
        self.seen.add(q)
        if q:
            self.high = self.level
        else:
            self.low = self.level
        self.steps -= 1

    def result(self):
        if not self.done:
            raise MeasurementError(f"search stopped with {self.steps} steps to go")
        if len(self.seen) < 2:
            side = "below" if 1 in self.seen else "above"
            raise MeasurementError(f"the trip point lies at or {side} the end of the search range")
        return self.level


def find_trip(decide, low, high, steps=10):
    """Trip point of a comparator given as a function from the input level to q."""
    search = InputSearch(low, high, steps, settle=0)
    while not search.done:
        search.record(decide(search.level))
    return search.result()


# figures


def decision(voltage, vdd):
    """q read from its voltage; a level between the rails is no decision."""
    if voltage > (1 - RAIL_FRACTION) * vdd:
        return 1
    if voltage < RAIL_FRACTION * vdd:
        return 0
    raise MeasurementError(f"q at {voltage:.3f} V with VDD {vdd:.3f} V is no decision")


def worst(values):
    """(name, value) of the largest magnitude in a dict of name to value."""
    if not values:
        raise MeasurementError("no values to pick the worst from")
    name = max(values, key=lambda key: (abs(values[key]), key))
    return name, values[name]


def trim_span(trips):
    """Span of the trim for either sign from the trip points at codes 0, +max and -max; the smaller."""
    for code in (0, TRIM_MAX, -TRIM_MAX):
        if code not in trips:
            raise MeasurementError(f"no trip point at trim {code:+d}")
    positive = trips[TRIM_MAX] - trips[0]
    negative = trips[0] - trips[-TRIM_MAX]
    return min(positive, negative), positive, negative


def trim_step_max(trips):
    """Largest change of the trip point between neighbouring signed codes that were both measured."""
    steps = [abs(trips[code + 1] - trips[code]) for code in sorted(trips) if code + 1 in trips]
    if not steps:
        raise MeasurementError("no two neighbouring trim codes measured")
    return max(steps)


# ngspice session in the shared library


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                        ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Library:
    """libngspice, loaded and started once a process; its output goes to the session in use."""

    def __init__(self):
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise SimulationError("libngspice is not installed")
        self.lib = ctypes.CDLL(name)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.session = None
        self.callbacks = (SEND_CHAR(self._char), SEND_STAT(lambda *args: 0), EXIT(self._exit),
                          BG_RUNNING(lambda *args: 0))
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None,
                              None, self.callbacks[3], None)

    def _char(self, text, ident, user):
        if self.session:
            self.session.lines.append(re.sub(r"^(stdout|stderr) ", "", text.decode(errors="replace")))
        return 0

    def _exit(self, status, unload, quit, ident, user):
        if self.session:
            self.session.exited = status
        return 0


LIBRARY = None


class Session:
    """One transient in libngspice that stops after every decision, so sources can be altered."""

    def __init__(self, folder, deck_name):
        global LIBRARY
        self.folder = Path(folder).resolve()
        self.lines = []
        self.exited = None
        self.logfile = self.folder / (Path(deck_name).stem + ".log")
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            # The library reads .spiceinit (threads, OSDI model) from the folder when it starts.
            if LIBRARY is None:
                LIBRARY = Library()
            self.lib = LIBRARY.lib
            LIBRARY.session = self
            self.command("destroy all")
            self.command("remcirc")
            self.command("set num_threads=1")
            self.command(f"source {deck_name}")
        finally:
            os.chdir(here)
        self.check()

    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0:
            self.write_log()
            raise SimulationError(f"ngspice refused {text!r}; see {self.logfile}")

    def write_log(self):
        self.logfile.write_text("\n".join(self.lines) + "\n")

    def check(self):
        text = "\n".join(self.lines)
        bad = spice.ERRORS.search(text)
        if bad or self.exited is not None:
            self.write_log()
            where = bad.group(0) if bad else f"exit {self.exited}"
            raise SimulationError(f"ngspice failed ({where}); see {self.logfile}")

    def last(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1 or not info.contents.real:
            self.write_log()
            raise SimulationError(f"no vector {name} in the run; see {self.logfile}")
        return info.contents.real[info.contents.length - 1]

    def run_to(self, time, start=None):
        """Run the transient up to `time`; `start` gives the final time on the first call."""
        self.command("delete all")
        self.command(f"stop when time > {time:.6e}")
        if start is not None:
            self.command(f"tran {MAX_STEP:.3g} {start:.6e} 0 {MAX_STEP:.3g} uic")
        else:
            self.command("resume")
        self.check()
        reached = self.last("time")
        if abs(reached - time) > 2 * MAX_STEP:
            self.write_log()
            raise SimulationError(f"the transient stopped at {reached:.4e} s, not {time:.4e} s")


# testbench


@dataclass
class Seat:
    name: str
    cell: str
    cal: str
    trim: tuple = (0, 0)
    level: float = 0.0


def seats_text(seats, vdd):
    lines = []
    for seat in seats:
        name = seat.name
        lines.append(f"* {name}, {seat.cell}")
        lines.append(f"Vin_{name} src_{name} 0 dc {0.7 * vdd + seat.level:.6e}")
        for bit, value in enumerate(trim_bits(seat.trim)):
            lines.append(f"Vt{bit}_{name} tin{bit}_{name} 0 dc {vdd * value:.4g}")
        tins = " ".join(f"tin{bit}_{name}" for bit in range(MAGNITUDE_BITS + 1))
        pins = " ".join(f"t{bit}_{name}" for bit in range(MAGNITUDE_BITS + 1))
        lines.append(f"Xf_{name} ckraw ck_{name} src_{name} inp_{name} ref inm_{name} {tins} {pins} "
                     f"q_{name} qb_{name} vddb seat")
        lines.append(f"X{name} inp_{name} inm_{name} ck_{name} {pins} {seat.cal} "
                     f"q_{name} qb_{name} vdds 0 {seat.cell}")
        lines.append(f".ic v(inm_{name})='vref'")
        lines.append("")
    lines.append(".save time " + " ".join(f"v(q_{seat.name}) v(inm_{seat.name})" for seat in seats))
    return "\n".join(lines) + "\n"


def seed_draws(cells_text, seeds=SEEDS):
    """One mismatch copy of the slicer for each seed, drawn as the lane's even slicer."""
    parts = []
    for seed in seeds:
        text, names = mismatch.draw(cells_text, [(DRAWN_AS, "slicer")], seed, SIGMA_V)
        drawn = names[DRAWN_AS]
        text = re.sub(rf"^(\.subckt\s+){drawn}\b", rf"\1slicer_seed{seed}", text, flags=re.M | re.I)
        parts.append(text)
    return "\n".join(parts)


class Bench:
    def __init__(self, corner, folder, seeds=SEEDS, codes=None):
        self.corner = corner
        self.folder = spice.prepare(folder, corner)
        self.vdd = corner.vdd
        cells = (self.folder / "cells.spice").read_text()
        (self.folder / "draws.spice").write_text(seed_draws(cells, seeds))
        codes = TRIM_PHASES[0][0] if codes is None else codes
        nominal = [Seat(name, "slicer", "lo", trim=(int(code < 0), abs(code))) for name, code in codes.items()]
        seeded = [Seat(f"s{seed}", f"slicer_seed{seed}", "cal") for seed in seeds]
        self.seats = {seat.name: seat for seat in seeded + nominal}
        self.seeded = [seat.name for seat in seeded]
        self.nominal = [seat.name for seat in nominal]
        (self.folder / "seats.spice").write_text(seats_text(self.seats.values(), self.vdd))
        (self.folder / DECK.name).write_text(DECK.read_text())
        self.session = None
        self.count = 0
        self.total = 0
        self.late = 0
        self.reference = {name: 0.7 * self.vdd for name in self.seats}

    def start(self, decisions):
        self.total = decisions
        self.session = Session(self.folder, DECK.name)

    def set_level(self, name, level):
        """Input source at the slicer's reference pin plus `level`.

        Kickback charges the reference capacitor, which keeps it for nanoseconds, so the
        source follows the reference pin as read at the last stop, not the DAC's level.
        """
        seat = self.seats[name]
        if self.session:
            self.session.command(f"alter vin_{name} dc = {self.reference[name] + level:.6e}")
        seat.level = level

    def set_trim(self, name, code):
        seat = self.seats[name]
        if isinstance(code, int):
            code = (int(code < 0), abs(code))
        for bit, (old, new) in enumerate(zip(trim_bits(seat.trim), trim_bits(code))):
            if old != new:
                self.session.command(f"alter vt{bit}_{name} dc = {self.vdd * new:.4g}")
        seat.trim = code

    def set_cal(self, closed):
        self.session.command(f"alter vcal dc = {self.vdd if closed else 0:.4g}")

    def decide(self, read=True):
        """Run to the read point of the next decision; q of every slicer.

        A slicer still resolving a tiny input at the read point gets a later look,
        and one still between the rails then is read against VDD/2 and counted late.
        """
        time = FIRST_EDGE + self.count * PERIOD + READ_AFTER_EDGE
        end = FIRST_EDGE + (self.total - 1) * PERIOD + READ_AFTER_EDGE + LATE_READ + 5 * MAX_STEP
        self.session.run_to(time, start=end if self.count == 0 else None)
        self.count += 1
        self.reference = {name: self.session.last(f"inm_{name}") for name in self.seats}
        if not read:
            return {}
        volts = {name: self.session.last(f"q_{name}") for name in self.seats}
        pending = [name for name, volt in volts.items() if RAIL_FRACTION * self.vdd < volt < (1 - RAIL_FRACTION) * self.vdd]
        if pending:
            self.session.run_to(time + LATE_READ)
            volts.update({name: self.session.last(f"q_{name}") for name in pending})
        q = {}
        for name, volt in volts.items():
            try:
                q[name] = decision(volt, self.vdd)
            except MeasurementError:
                if not 0 < volt < self.vdd:
                    raise
                q[name] = int(volt > 0.5 * self.vdd)
                self.late += 1
                log(f"offset: {name} still at {volt:.3f} V {LATE_READ * 1e12:.0f} ps after its read point")
        bits = "".join(str(q[name]) for name in self.seats)
        log(f"offset: decision {self.count} of {self.total}, q {bits}, {cpu_seconds():.0f} CPU s")
        return q


def measure(corner, folder, seeds=SEEDS):
    """Figures of the offset bench at one corner."""
    bench = Bench(corner, folder, seeds)
    try:
        with spice.core_slot():
            return run_searches(bench)
    finally:
        if bench.session:
            bench.session.write_log()


def search(range_and_steps, settle):
    span, steps = range_and_steps
    return InputSearch(-span, span, steps, settle)


def run_searches(bench):
    """Offset, offset_cal and residual of every seed, and the trip points of the trim codes."""
    cal_steps = MAGNITUDE_BITS + 1
    cal_length = cal_steps * (CAL_SETTLE + CAL_DECISIONS)
    lengths = [1 + max(RAW_SEARCH[1], TRIM_PHASES[0][1][1]), cal_length,
               1 + max(RESIDUAL_SEARCH[1], TRIM_PHASES[2][1][1])]
    if TRIM_PHASES[1][1][1] + 1 > cal_length:
        raise MeasurementError("the calibration phase is too short for the trim searches beside it")
    trips = {}

    def run(searches, count, counted=None):
        """Decisions for the searches; the ones of the slicers in `counted` after settling."""
        ones = dict.fromkeys(counted or (), 0)
        for index in range(count):
            for name, each in searches.items():
                bench.set_level(name, each.level)
            log("offset: levels (mV) " + " ".join(f"{name}:{each.level * 1e3:+.3f}" for name, each in searches.items()))
            q = bench.decide()
            for name, each in searches.items():
                each.record(q[name])
            if index >= CAL_SETTLE:
                for name in ones:
                    ones[name] += q[name]
        return ones

    def nominal(phase, settle):
        codes, range_and_steps = TRIM_PHASES[phase]
        for name, code in codes.items():
            bench.set_trim(name, code)
        return {name: search(range_and_steps, settle) for name in codes}

    def keep(phase, searches):
        for name, code in TRIM_PHASES[phase][0].items():
            trips[code] = searches[name].result()

    # raw offset at trim 0, beside the first trim codes
    searches = {name: search(RAW_SEARCH, 0) for name in bench.seeded}
    searches.update({name: search(TRIM_PHASES[0][1], 0) for name in bench.nominal})
    for name, each in searches.items():
        bench.set_level(name, each.level)
    bench.start(sum(lengths))
    log(f"offset: {len(bench.seats)} slicers, {sum(lengths)} decisions at {bench.corner.name}")
    bench.decide(read=False)
    run(searches, lengths[0] - 1)
    raw = {name: searches[name].result() for name in bench.seeded}
    keep(0, searches)
    log("offset: offsets at trim 0 (mV) " + " ".join(f"{raw[name] * 1e3:+.2f}" for name in bench.seeded))

    # offset_cal with cal closed, beside the next trim codes
    bench.set_cal(True)
    searches = nominal(1, 1)
    cal = {name: offset_cal_search() for name in bench.seeded}
    codes = {name: next(each) for name, each in cal.items()}
    found = {}
    for _ in range(cal_steps):
        for name, code in codes.items():
            bench.set_trim(name, code)
        ones = run(searches, CAL_SETTLE + CAL_DECISIONS, bench.seeded)
        for name, each in cal.items():
            try:
                codes[name] = each.send(ones[name] / CAL_DECISIONS)
            except StopIteration as done:
                found[name] = done.value
    if len(found) != len(bench.seeded):
        raise MeasurementError("offset_cal did not finish for every seed")
    keep(1, searches)
    log("offset: trims " + " ".join(f"{signed(found[name]):+d}" for name in bench.seeded))

    # residual at the trims found, beside the last trim codes
    bench.set_cal(False)
    for name in bench.seeded:
        bench.set_trim(name, found[name])
    searches = {name: search(RESIDUAL_SEARCH, 1) for name in bench.seeded}
    searches.update(nominal(2, 1))
    run(searches, lengths[2])
    residual = {name: searches[name].result() for name in bench.seeded}
    keep(2, searches)

    for name in bench.seeded:
        log(f"offset: {name} offset {raw[name] * 1e3:+.2f} mV, trim {signed(found[name]):+d}, "
            f"residual {residual[name] * 1e3:+.2f} mV")
    log("offset: trip points without mismatch (mV) "
        + " ".join(f"{code:+d}:{trips[code] * 1e3:.2f}" for code in sorted(trips)))
    span, positive, negative = trim_span(trips)
    worst_seed, worst_residual = worst(residual)
    log(f"offset: worst residual on {worst_seed}")
    return {
        "residual_mv": abs(worst_residual) * 1e3,
        "offset_max_mv": abs(worst(raw)[1]) * 1e3,
        "trim_span_mv": span * 1e3,
        "trim_span_pos_mv": positive * 1e3,
        "trim_span_neg_mv": negative * 1e3,
        "trim_step_max_mv": trim_step_max(trips) * 1e3,
        "trip_zero_mv": trips[0] * 1e3,
        "late_decisions": bench.late,
    }


def sweep(corner, folder, codes=range(-TRIM_MAX, TRIM_MAX + 1), width=16):
    """Trip points of the slicer without mismatch at every code, `width` slicers at a time."""
    codes = list(codes)
    groups = [codes[index:index + width] for index in range(0, len(codes), width)]
    slots = [f"xn{index}" for index in range(min(width, len(codes)))]
    bench = Bench(corner, folder, seeds=(), codes=dict(zip(slots, groups[0])))
    span, steps = SWEEP_SEARCH
    trips = {}
    try:
        bench.start(1 + len(groups) * (1 + steps))
        log(f"sweep: {len(codes)} codes on {len(slots)} slicers at {corner.name}")
        bench.decide(read=False)
        for number, group in enumerate(groups):
            searches = {}
            for name, code in zip(slots, group):
                bench.set_trim(name, code)
                searches[name] = InputSearch(-span, span, steps, settle=0 if number == 0 else 1)
            for _ in range(steps + (0 if number == 0 else 1)):
                for name, each in searches.items():
                    bench.set_level(name, each.level)
                q = bench.decide()
                for name, each in searches.items():
                    each.record(q[name])
            for name, code in zip(slots, group):
                trips[code] = searches[name].result()
                log(f"sweep: trim {code:+d} trips at {trips[code] * 1e3:+.2f} mV")
    finally:
        if bench.session:
            bench.session.write_log()
    return trips


def sweep_figures(trips):
    """Trip point of every code, the largest step, where it is, the smallest signed step and the span."""
    steps = {code: trips[code + 1] - trips[code] for code in trips if code + 1 in trips}
    if not steps:
        raise MeasurementError("no two neighbouring trim codes measured")
    figures = {f"trip_{'m' if code < 0 else 'p'}{abs(code)}_mv": trips[code] * 1e3 for code in sorted(trips)}
    largest = max(sorted(steps), key=lambda code: abs(steps[code]))
    figures["trim_step_max_mv"] = abs(steps[largest]) * 1e3
    figures["trim_step_max_at"] = largest
    figures["trim_step_min_mv"] = min(steps.values()) * 1e3
    if all(code in trips for code in (0, TRIM_MAX, -TRIM_MAX)):
        figures["trim_span_mv"] = trim_span(trips)[0] * 1e3
    return figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="slicer offset over fixed mismatch seeds")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--sweep", action="store_true", help="trip point at every trim code, no mismatch")
    parser.add_argument("--codes", default="", help="comma-separated codes for the sweep")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, for a quick look")
    args = parser.parse_args()
    seeds = SEEDS[:args.seeds]
    corner = spice.Corner(args.corner)
    print(f"wirescale = {corner.params['wirescale']:g}", flush=True)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"offset.{corner.name}")
    if args.sweep:
        folder = Path(args.dir or ROOT / "build" / "runs" / f"trim_sweep.{corner.name}")
        codes = [int(code) for code in args.codes.split(",")] if args.codes else range(-TRIM_MAX, TRIM_MAX + 1)
        try:
            figures = sweep_figures(sweep(corner, folder, codes))
        except (SimulationError, MeasurementError) as error:
            log(f"sweep: {error}")
            return 1
    else:
        log(f"offset: seeds {seeds[0]} to {seeds[-1]}, delvtrand sigma {SIGMA_V * 1e3:g} mV, corner {corner.name}")
        try:
            figures = measure(corner, folder, seeds)
        except (SimulationError, MeasurementError) as error:
            log(f"offset: {error}")
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
