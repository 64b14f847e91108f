"""Offset search, trim search and trim figures"""

import re
import shutil

import numpy as np
import pytest

from conftest import run_ngspice
from fundq import mismatch, offset, stimulus
from fundq.offset import MeasurementError


def comparator(trip_zero, trim):
    """Ones rate with cal closed of a slicer whose trip point moves by trim(magnitude) with its sign."""
    def ones_rate(code):
        sign, magnitude = code
        trip = trip_zero + (-1 if sign else 1) * trim(magnitude)
        return 1.0 if trip < 0 else 0.0
    return ones_rate


def linear(step):
    return lambda magnitude: step * magnitude


def expected(trip_zero, trim):
    """What offset_cal must return, from its definition: the last code on the side of the first reading."""
    if trip_zero < 0:
        kept = [m for m in range(64) if trip_zero + trim(m) < 0]
        return 0, max(kept)
    kept = [m for m in range(64) if trip_zero - trim(m) >= 0]
    return 1, max(kept)


# offset_cal search


def test_negative_offset_is_raised_to_just_below_zero():
    print("trip -7 mV, 0.4 mV a step")
    assert offset.offset_cal(comparator(-7.0e-3, linear(0.4e-3))) == (0, 17)


def test_positive_offset_is_lowered_to_just_above_zero():
    print("trip +13.3 mV, 1 mV a step")
    assert offset.offset_cal(comparator(13.3e-3, linear(1.0e-3))) == (1, 13)


def test_a_step_twice_as_large_gives_half_the_code():
    assert offset.offset_cal(comparator(-20.1e-3, linear(1.0e-3))) == (0, 20)
    assert offset.offset_cal(comparator(-20.1e-3, linear(2.0e-3))) == (0, 10)


def test_trip_exactly_at_zero_reads_zeros():
    # q = 1 only when the trip point is below zero
    assert offset.offset_cal(comparator(0.0, linear(1.0e-3))) == (1, 0)
    assert offset.offset_cal(comparator(-3.0e-3, linear(1.0e-3))) == (0, 2)


def test_search_matches_its_definition_on_a_compressing_trim():
    rng = np.random.default_rng(11)
    trim = lambda m: 0.150 * np.tanh(m / 25.0)
    for trip_zero in rng.uniform(-0.120, 0.120, 200):
        assert offset.offset_cal(comparator(trip_zero, trim)) == expected(trip_zero, trim), trip_zero


def test_residual_is_under_one_step():
    step = 0.9e-3
    for trip_zero in np.linspace(-0.05, 0.05, 101):
        sign, magnitude = offset.offset_cal(comparator(trip_zero, linear(step)))
        residual = trip_zero + (-1 if sign else 1) * step * magnitude
        assert abs(residual) <= step, (trip_zero, sign, magnitude)


def test_comparators_that_never_flip_saturate():
    print("stuck at one and stuck at zero")
    assert offset.offset_cal(lambda code: 1.0) == (0, 63)
    assert offset.offset_cal(lambda code: 0.0) == (1, 63)


def test_trim_of_the_wrong_sign_runs_to_the_end():
    wrong = comparator(-5.0e-3, lambda m: -1.0e-3 * m)
    assert offset.offset_cal(wrong) == (0, 63)


def test_search_takes_seven_readings_in_order():
    readings = []

    def ones_rate(code):
        readings.append(code)
        return 1.0 if -10.0e-3 + (-1 if code[0] else 1) * 1.0e-3 * code[1] < 0 else 0.0

    offset.offset_cal(ones_rate)
    assert readings == [(0, 0), (0, 32), (0, 16), (0, 8), (0, 12), (0, 10), (0, 9)]


def test_rate_of_one_half_counts_as_zeros():
    assert offset.offset_cal(lambda code: 0.5) == (1, 63)


def test_ones_rate_outside_zero_to_one_fails():
    with pytest.raises(MeasurementError):
        offset.offset_cal(lambda code: 1.5)
    with pytest.raises(MeasurementError):
        offset.offset_cal(lambda code: -0.1)


# input search


def test_input_search_finds_trips_of_both_signs():
    for trip in (17.3e-3, -41.7e-3, 0.2e-3):
        found = offset.find_trip(lambda level: int(level > trip), -0.128, 0.128, steps=12)
        print(f"trip {trip * 1e3:+.2f} mV found at {found * 1e3:+.3f} mV")
        assert abs(found - trip) <= 0.256 / 2 ** 12


def test_input_search_fails_when_the_comparator_never_flips():
    with pytest.raises(MeasurementError, match="beyond|below|above"):
        offset.find_trip(lambda level: 1, -0.128, 0.128)
    with pytest.raises(MeasurementError):
        offset.find_trip(lambda level: 0, -0.128, 0.128)
    with pytest.raises(MeasurementError):
        offset.find_trip(lambda level: int(level > 0.2), -0.128, 0.128)


def test_input_search_fails_on_a_swapped_output():
    with pytest.raises(MeasurementError):
        offset.find_trip(lambda level: int(level < 10e-3), -0.128, 0.128)


def test_input_search_ignores_settling_decisions():
    search = offset.InputSearch(-0.1, 0.1, steps=3, settle=2)
    levels = []
    for q in (1, 1, 0, 1, 1):
        levels.append(search.level)
        search.record(q)
    assert levels == [0.0, 0.0, 0.0, 0.05, 0.025]
    assert search.result() == pytest.approx(0.0125)


def test_input_search_refuses_garbled_decisions_and_early_results():
    search = offset.InputSearch(-0.1, 0.1, steps=4, settle=0)
    with pytest.raises(MeasurementError):
        search.record(0.5)
    with pytest.raises(MeasurementError):
        search.record(None)
    search.record(1)
    with pytest.raises(MeasurementError, match="to go"):
        search.result()
    with pytest.raises(MeasurementError):
        offset.InputSearch(0.1, -0.1)


# decisions and figures


def test_decision_from_q_voltage():
    assert offset.decision(0.69, 0.7) == 1
    assert offset.decision(0.02, 0.7) == 0
    with pytest.raises(MeasurementError):
        offset.decision(0.35, 0.7)
    with pytest.raises(MeasurementError):
        offset.decision(float("nan"), 0.7)


def test_worst_seed_by_magnitude_in_both_orders():
    assert offset.worst({"s1": 3.0e-3, "s2": -5.0e-3}) == ("s2", -5.0e-3)
    assert offset.worst({"s2": -5.0e-3, "s1": 3.0e-3}) == ("s2", -5.0e-3)
    assert offset.worst({"s1": 5.0e-3, "s2": -3.0e-3}) == ("s1", 5.0e-3)
    assert offset.worst({"s2": -3.0e-3, "s1": 5.0e-3}) == ("s1", 5.0e-3)
    with pytest.raises(MeasurementError):
        offset.worst({})


def test_trim_span_is_the_smaller_sign():
    span, positive, negative = offset.trim_span({0: -2e-3, 63: 100e-3, -63: -70e-3})
    assert (positive, negative) == pytest.approx((102e-3, 68e-3))
    assert span == pytest.approx(68e-3)
    span, positive, negative = offset.trim_span({0: 2e-3, 63: 70e-3, -63: -100e-3})
    assert span == pytest.approx(68e-3) and positive == pytest.approx(68e-3)


def test_trim_span_of_a_reversed_trim_is_negative():
    span, _, _ = offset.trim_span({0: 0.0, 63: -50e-3, -63: 50e-3})
    assert span == pytest.approx(-50e-3)


def test_trim_span_needs_all_three_codes():
    with pytest.raises(MeasurementError, match="-63"):
        offset.trim_span({0: 0.0, 63: 0.1})


def test_largest_step_between_neighbouring_codes():
    trips = {0: 0.0, 1: 4.0e-3, -1: -4.5e-3, 31: 50e-3, 32: 53.5e-3, 63: 100e-3}
    assert offset.trim_step_max(trips) == pytest.approx(4.5e-3)
    trips = {0: 0.0, 1: 4.5e-3, -1: -4.0e-3, 31: 50e-3, 32: 53.5e-3}
    assert offset.trim_step_max(trips) == pytest.approx(4.5e-3)
    assert offset.trim_step_max({31: 50e-3, 32: 44e-3, 0: 0.0, 1: 2e-3}) == pytest.approx(6e-3)


def test_largest_step_needs_neighbours():
    with pytest.raises(MeasurementError):
        offset.trim_step_max({0: 0.0, 2: 8e-3, 63: 0.1})


def test_trim_bits_sign_magnitude():
    assert offset.trim_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert offset.trim_bits(-5) == [1, 0, 1, 0, 0, 0, 1]
    assert offset.trim_bits(63) == [1, 1, 1, 1, 1, 1, 0]
    assert offset.trim_bits((1, 0)) == [0, 0, 0, 0, 0, 0, 1]
    assert offset.trim_bits(-32) == [0, 0, 0, 0, 0, 1, 1]
    for bad in (64, -64, (2, 1), (0, 64)):
        with pytest.raises(MeasurementError):
            offset.trim_bits(bad)


# the ngspice session


RC_DECK = """rc step under alter
Vin a 0 dc 0
R1 a b 1k
C1 b 0 1p
.end
"""


@pytest.fixture(scope="module")
def rc_session(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("session")
    (folder / "rc.sp").write_text(RC_DECK)
    return offset.Session(folder, "rc.sp")


def test_session_stops_alters_and_resumes(rc_session):
    session = rc_session
    session.command("delete all")
    session.command("stop when time > 5e-9")
    session.command("tran 10p 10e-9 0 10p uic")
    assert session.last("time") == pytest.approx(5e-9, abs=20e-12)
    assert session.last("b") == pytest.approx(0.0, abs=1e-9)
    session.command("alter vin dc = 1")
    session.run_to(6e-9)
    print("one time constant after the step:", session.last("b"))
    assert session.last("b") == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_session_refuses_a_missing_vector(rc_session):
    with pytest.raises(offset.SimulationError, match="no vector"):
        rc_session.last("nowhere")


def test_session_fails_on_an_error_in_its_output(rc_session):
    rc_session.lines.append("Error: timestep too small")
    with pytest.raises(offset.SimulationError):
        rc_session.check()
    rc_session.lines.pop()


def test_sweep_figures_find_the_largest_step_and_a_reversal():
    trips = {code: 2.0e-3 * code for code in range(-63, 64)}
    trips[16] = trips[15] + 5.0e-3
    trips[17] = trips[16] + 0.5e-3
    figures = offset.sweep_figures(trips)
    print(figures["trim_step_max_mv"], figures["trim_step_max_at"], figures["trim_step_min_mv"])
    assert figures["trim_step_max_mv"] == pytest.approx(5.0)
    assert figures["trim_step_max_at"] == 15
    assert figures["trim_span_mv"] == pytest.approx(126.0)
    trips[-5] = trips[-6] - 1.0e-3
    figures = offset.sweep_figures(trips)
    assert figures["trim_step_min_mv"] == pytest.approx(-1.0)
    assert figures["trip_m5_mv"] == pytest.approx(-13.0)


def test_sweep_figures_without_the_ends_leave_out_the_span():
    figures = offset.sweep_figures({0: 0.0, 1: 4e-3})
    assert "trim_span_mv" not in figures and figures["trim_step_max_mv"] == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        offset.sweep_figures({0: 0.0, 5: 4e-3})


# testbench text

CELLS = """.subckt slicer inp inm q vdd vss
Nin_p q inp vss vss nmos_slvt l=20n nfin=4 $ input
Nin_m q inm vss vss nmos_slvt l=20n nfin=4 $ input
.ends slicer
"""


def test_each_seed_gets_its_own_copy_drawn_as_the_lanes_even_slicer():
    text = offset.seed_draws(CELLS, seeds=(1, 2))
    assert ".subckt slicer_seed1 " in text and ".subckt slicer_seed2 " in text
    values = re.findall(r"delvtrand=(\S+)", text)
    assert len(values) == 4 and len(set(values)) == 4
    lane, _ = mismatch.draw(CELLS, [("xse", "slicer")], seed=1)
    assert re.findall(r"delvtrand=(\S+)", lane) == values[:2]


def test_seat_sources_follow_the_trim_and_the_level():
    seat = offset.Seat("s3", "slicer_seed3", "cal", trim=(1, 5), level=0.010)
    text = offset.seats_text([seat], vdd=0.7)
    levels = dict(re.findall(r"^Vt(\d)_s3 tin\d_s3 0 dc (\S+)", text, re.M))
    assert levels == {"0": "0.7", "1": "0", "2": "0.7", "3": "0", "4": "0", "5": "0", "6": "0.7"}
    assert re.search(r"^Vin_s3 src_s3 0 dc 5\.0+e-01$", text, re.M)
    assert "slicer_seed3" in text and "v(q_s3)" in text


# breakless clock and supplies

def test_offset_deck_sets_no_breakpoints():
    print("offset.sp: no PWL or PULSE source")
    assert stimulus.corner_sources(offset.DECK.read_text()) == []


def test_altered_sources_stay_dc_sources():
    print("every source that the search alters by name is a DC source of the deck or the seats")
    altered = set(re.findall(r"alter (v[a-z]+)", (offset.ROOT / "fundq" / "offset.py").read_text()))
    assert altered == {"vin", "vt", "vcal"}
    seat = offset.Seat("s1", "slicer_seed1", "cal")
    text = offset.DECK.read_text() + offset.seats_text([seat], vdd=0.7)
    lines = [line.split() for line in text.splitlines()]
    for prefix in altered:
        found = [fields for fields in lines if fields and fields[0].lower().startswith(prefix)]
        assert found, prefix
        assert all(fields[3].lower() == "dc" for fields in found), prefix


def test_offset_clock_traces_its_pulse_source(tmp_path):
    print("offset.sp: clock and supply ramps against the PULSE and PWL sources they replace")
    deck = offset.DECK.read_text()
    kept = [line for line in deck.splitlines() if line.startswith((".param", ".func", "Bck ", "Bbench ", "Bslice "))]
    assert len([line for line in kept if line[:1] == "B"]) == 3
    test = ["clock against PULSE", ".param vdd=0.7"] + kept + [
        "Vck_ref ck_ref 0 pulse(0 'vdd' 'first_edge' 12p 12p '0.5*period-12p' 'period')",
        "Vramp_ref ramp_ref 0 pwl(0 0 50p 'vdd')",
        ".control",
        "tran 0.5p 2n 0 0.5p",
        "set wr_singlescale",
        "wrdata shapes.txt v(ckraw) v(ck_ref) v(vddb) v(vdds) v(ramp_ref)",
        ".endc", ".end"]
    run_ngspice(tmp_path, "shapes.sp", "\n".join(test) + "\n")
    table = np.loadtxt(tmp_path / "shapes.txt")
    assert len(table) > 1000
    for label, (new, old) in {"clock": (1, 2), "bench supply": (3, 5), "slicer supply": (4, 5)}.items():
        error = np.max(np.abs(table[:, new] - table[:, old]))
        print(f"  {label}: largest difference {error:.2e} V")
        assert error < 1e-9, label
    assert np.ptp(table[:, 2]) == pytest.approx(0.7)
