"""Clock-to-sample delay of the slicers: the search deck, its reading, and an ideal sampler of known delay"""

import re
import shutil

import numpy as np
import pytest

from fundq import characterise, spice
from fundq.spice import SimulationError

PS = 1e-12
VDD = 0.7
TRIP = {"se": 0.0213, "so": -0.0042}
LAST = characterise.SAMPLE_FIRST + (characterise.SAMPLE_STEPS + 1) * characterise.SAMPLE_PERIOD


# the deck

def test_every_search_has_its_slicer_trip_and_polarity():
    deck, last = characterise.sample_deck(characterise.sample_searches(), TRIP)
    assert last == pytest.approx(LAST)
    for name, instance, polarity in characterise.sample_searches():
        source = next(line for line in deck.splitlines() if line.startswith(f"Bsrc_{name} "))
        offset = TRIP["se" if instance == "xse" else "so"]
        print(source[:90])
        assert f"{offset:.6e} {'+' if polarity > 0 else '-'} " in source
        assert f"v(held_{name})" in source
        assert re.search(rf"^Xs_{name} inp_{name} inm_{name} ck_{name} (lo ){{8}}q_{name} qb_{name} vdds 0 "
                         rf"slicer_{instance}$", deck, re.M)
        assert f"Vpol_{name} pol_{name} 0 {polarity}" in deck


def test_searches_cover_both_slicers_and_both_data_edges():
    searches = characterise.sample_searches()
    assert sorted((instance, polarity) for _, instance, polarity in searches) == [
        ("xse", -1), ("xse", 1), ("xso", -1), ("xso", 1)]


def test_even_clock_carries_the_divider_load_too():
    deck, _ = characterise.sample_deck(characterise.sample_searches(), TRIP)
    loads = {name: len(re.findall(rf"^Nld\dn_{name} ", deck, re.M)) for name, *_ in characterise.sample_searches()}
    assert loads == {"er": 2, "ef": 2, "or": 1, "of": 1}


def test_step_halves_once_a_cycle_after_the_windows():
    deck, _ = characterise.sample_deck(characterise.sample_searches(), TRIP)
    from fundq import stimulus
    t, v = stimulus.points_of(deck, "Bstep")
    steps = sorted(set(np.round(v * 1e3, 6)), reverse=True)
    assert steps == [16 / 2 ** k for k in range(characterise.SAMPLE_STEPS)]
    # each step holds through one cycle's window a and changes only after its window b
    for k in range(1, characterise.SAMPLE_STEPS + 1):
        window = characterise.SAMPLE_FIRST + k * characterise.SAMPLE_PERIOD + characterise.SAMPLE_WINDOW_A
        held = np.interp([window, window + 35 * PS], t, v) * 1e3
        assert held == pytest.approx([16 / 2 ** (k - 1)] * 2)


# reading the final cycle

def final_cycle(clock_at, data_at, polarity=1, shift=0.0, extra_edge=False):
    t = np.arange(LAST - 200 * PS, LAST + 200 * PS, 0.25 * PS)
    clock = VDD * np.clip((t - clock_at) / (15 * PS) + 0.5, 0, 1)
    data = polarity * 0.020 * np.clip((t - data_at) / (25 * PS), -0.5, 0.5) * 2 + TRIP["se"]
    if extra_edge:
        data = np.where(t > data_at + 40 * PS, TRIP["se"] - polarity * 0.020, data)
        data = np.where(t > data_at + 60 * PS, TRIP["se"] + polarity * 0.020, data)
    held = np.full_like(t, shift * 1e9)
    return t, data, clock, held


@pytest.mark.parametrize("polarity", [1, -1])
def test_known_delay_read_from_the_final_cycle(polarity):
    t, data, clock, held = final_cycle(LAST + 21 * PS, LAST + 30.5 * PS, polarity, shift=5 * PS)
    found = characterise.sample_delay(t, data, clock, held, TRIP["se"], polarity, VDD, LAST)
    print(f"polarity {polarity:+d}: {found:.3f} ps")
    assert found == pytest.approx(9.5, abs=0.05)


def test_data_edge_before_the_clock_reads_negative():
    t, data, clock, held = final_cycle(LAST + 21 * PS, LAST + 17 * PS)
    assert characterise.sample_delay(t, data, clock, held, TRIP["se"], 1, VDD, LAST) == pytest.approx(-4, abs=0.05)


def test_search_at_the_end_of_its_range_fails():
    t, data, clock, held = final_cycle(LAST + 21 * PS, LAST + 30 * PS, shift=31.9 * PS)
    with pytest.raises(SimulationError, match="end of its range"):
        characterise.sample_delay(t, data, clock, held, TRIP["se"], 1, VDD, LAST)


def test_missing_or_doubled_edges_fail():
    t, data, clock, held = final_cycle(LAST + 21 * PS, LAST + 30 * PS, extra_edge=True)
    with pytest.raises(SimulationError, match="one of each"):
        characterise.sample_delay(t, data, clock, held, TRIP["se"], 1, VDD, LAST)
    t, data, clock, held = final_cycle(LAST + 21 * PS, LAST + 30 * PS)
    with pytest.raises(SimulationError, match="one of each"):
        characterise.sample_delay(t, data, np.zeros_like(clock), held, TRIP["se"], 1, VDD, LAST)
    with pytest.raises(SimulationError, match="one of each"):
        characterise.sample_delay(t, data, clock, held, TRIP["se"], -1, VDD, LAST)


# the parameter file

def test_parameter_file_needs_both_sampling_delays(tmp_path):
    simple = spice.ROOT / "tests" / "cases" / "model_params_simple.txt"
    assert characterise.read(simple)["slicer_sample_ps"] == [9.0, 9.5]
    text = simple.read_text()
    path = tmp_path / "one.txt"
    path.write_text(text.replace("slicer_sample_ps 1 9.5\n", ""))
    with pytest.raises(characterise.CharacterisationError, match="slicer_sample_ps"):
        characterise.read(path)
    path.write_text(text.replace("slicer_sample_ps 1 9.5\n", "slicer_sample_ps 1 nine\n"))
    with pytest.raises(characterise.CharacterisationError):
        characterise.read(path)


# the whole search on an ideal sampler

# Each slicer of this case holds v(inp) - v(inm) at the instant its clock, buffered
# and delayed by an ideal line, crosses half the supply, and decides on the sign held;
# a second hold, open while the clock is high, keeps the decision to the next edge.
IDEAL_SAMPLER = """* ideal samplers, {delay_ps} ps after the clock pin
.model hold_switch sw vt=0 vh=0 ron=10 roff=1e12
.subckt ideal_sampler inp inm ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal q qb vdd vss
Ebuf ckb 0 ck 0 1
Tdelay ckb 0 ckd 0 z0=1k td={delay_ps}p
Rdelay ckd 0 1k
Btrack track 0 V='0.5*v(vdd) - v(ckd)'
Bdiff diff 0 V='v(inp) - v(inm)'
Shold diff held track 0 hold_switch
Cheld held 0 10f
Bpass pass 0 V='v(ckd) - 0.5*v(vdd)'
Slatch held latched pass 0 hold_switch
Clatched latched 0 10f
Bq q 0 V='v(vdd)*(0.5 + 0.5*tanh(v(latched)/1m))'
Bqb qb 0 V='v(vdd)*(0.5 - 0.5*tanh(v(latched)/1m))'
.ends ideal_sampler
.subckt slicer_xse inp inm ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal q qb vdd vss
Xs inp inm ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal q qb vdd vss ideal_sampler
.ends slicer_xse
.subckt slicer_xso inp inm ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal q qb vdd vss
Xs inp inm ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal q qb vdd vss ideal_sampler
.ends slicer_xso
"""


def test_search_finds_an_ideal_samplers_delay(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = spice.Corner("tt")
    folder = spice.prepare(tmp_path / "sample", corner)
    delay_ps = 9.0
    (folder / "mismatch.spice").write_text(IDEAL_SAMPLER.format(delay_ps=delay_ps))
    found = characterise.run_sampling(corner, folder, {"se": 0.0, "so": 0.0})
    print(f"ideal sampler of {delay_ps} ps: {found}")
    assert found["even"] == pytest.approx(delay_ps, abs=0.5)
    assert found["odd"] == pytest.approx(delay_ps, abs=0.5)
    assert abs(found["even_split"]) < 1.0 and abs(found["odd_split"]) < 1.0
