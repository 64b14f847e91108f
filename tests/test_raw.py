
import numpy as np
import pytest
from conftest import run_ngspice

from fundq.raw import RawError, crossings, interpolate, read_raw

DECK = """* raw reader test
Vin in 0 pulse(0 0.7 100p 1p 1p 10n 20n)
R1 in a 1k
C1 a 0 100f
Vdd vdd 0 0.7
Rload vdd 0 700
.control
tran 0.5p 1n uic
write tran.raw V(A) i(vdd) v(in)
set filetype=ascii
write tran_ascii.raw V(A) i(vdd) v(in)
set filetype=binary
ac lin 5 1e9 5e9
write ac.raw v(a)
.endc
.end
"""


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    # ngspice must be there: a missing simulator fails the test
    folder = run_ngspice(tmp_path_factory.mktemp("raw"), "rc.sp", DECK)
    for name in ("tran.raw", "tran_ascii.raw", "ac.raw"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}"
    return folder


# real ngspice files

@pytest.mark.parametrize("name", ["tran.raw", "tran_ascii.raw"])
def test_transient_vectors(files, name):
    vectors = read_raw(files / name, ["time", "v(a)", "i(vdd)", "v(in)"])
    assert set(vectors) == {"time", "v(a)", "i(vdd)", "v(in)"}
    t = vectors["time"]
    assert 0 <= t[0] < 1e-13 and t[-1] == pytest.approx(1e-9)
    assert all(vector.dtype == np.float64 and vector.shape == t.shape for vector in vectors.values())

    # RC step of 100 ps from 100 ps
    for delay in (100e-12, 300e-12):
        expected = 0.7 * (1 - np.exp(-delay / 100e-12))
        assert interpolate(t, vectors["v(a)"], 100e-12 + delay) == pytest.approx(expected, abs=3e-3)

    # a source delivering 1 mA reads -1 mA
    assert np.allclose(vectors["i(vdd)"], -1e-3, rtol=1e-6)


def test_binary_and_ascii_agree(files):
    binary = read_raw(files / "tran.raw")
    ascii_ = read_raw(files / "tran_ascii.raw")
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)


def test_complex_refused(files):
    with pytest.raises(RawError, match="complex"):
        read_raw(files / "ac.raw")
    vectors = read_raw(files / "ac.raw", real=False)
    assert np.iscomplexobj(vectors["v(a)"]) and len(vectors["frequency"]) == 5


def test_two_plots(files, tmp_path):
    both = tmp_path / "both.raw"
    both.write_bytes((files / "tran.raw").read_bytes() + (files / "ac.raw").read_bytes())
    with pytest.raises(RawError, match="2 plots"):
        read_raw(both)
    vectors = read_raw(both, ["v(a)"], plot="Transient")
    assert np.allclose(vectors["v(a)"], read_raw(files / "tran.raw")["v(a)"])


# broken files

def test_missing_file_and_vector(files, tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "none.raw")
    with pytest.raises(RawError, match="v\\(b\\)"):
        read_raw(files / "tran.raw", ["v(a)", "v(b)"])
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(tmp_path / "empty.raw")
    assert issubclass(RawError, ValueError)


@pytest.mark.parametrize("cut", [1, 800, 5000])
def test_truncated_binary(files, tmp_path, cut):
    data = (files / "tran.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-cut])
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.raw")


def test_truncated_ascii(files, tmp_path):
    lines = (files / "tran_ascii.raw").read_text().splitlines(keepends=True)
    (tmp_path / "cut.raw").write_text("".join(lines[:-20]))
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


@pytest.mark.parametrize("old, new", [(b"No. Points:", b"No. Pints:"),
                                      (b"Flags: real", b"Flags: rael"),
                                      (b"\t1\tv(a)\tvoltage", b"\t7\tv(a)\tvoltage"),
                                      (b"Variables:\n", b"Variables:\n\xff\xfe\n")])
def test_garbled_header(files, tmp_path, old, new):
    data = (files / "tran.raw").read_bytes()
    assert old in data
    (tmp_path / "bad.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError):
        read_raw(tmp_path / "bad.raw")


def test_garbled_ascii_value(files, tmp_path):
    text = (files / "tran_ascii.raw").read_text()
    lines = text.splitlines(keepends=True)
    index = text.splitlines().index("Values:") + 3
    lines[index] = "\t0.1x5e-03\n"
    (tmp_path / "bad.raw").write_text("".join(lines))
    with pytest.raises(RawError, match="unparsed value"):
        read_raw(tmp_path / "bad.raw")


def test_nan_and_backward_time(files, tmp_path):
    data = bytearray((files / "tran.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    values = np.frombuffer(bytes(data[start:]), dtype="<f8").reshape(-1, 4).copy()

    nan = values.copy()
    nan[10, 1] = np.nan
    (tmp_path / "nan.raw").write_bytes(bytes(data[:start]) + nan.tobytes())
    with pytest.raises(RawError, match="NaN"):
        read_raw(tmp_path / "nan.raw")

    backward = values.copy()
    backward[[10, 11], 0] = backward[[11, 10], 0]
    (tmp_path / "back.raw").write_bytes(bytes(data[:start]) + backward.tobytes())
    with pytest.raises(RawError, match="backwards"):
        read_raw(tmp_path / "back.raw")


# helpers

def test_interpolate_range():
    t = np.array([0.0, 1.0, 2.0])
    assert interpolate(t, [0.0, 2.0, 0.0], [0.5, 1.5]) == pytest.approx([1.0, 1.0])
    with pytest.raises(ValueError):
        interpolate(t, [0.0, 2.0, 0.0], 2.5)


def test_crossings_direction_and_hysteresis():
    t = np.linspace(0, 4, 4001)
    y = 0.35 + 0.35 * np.sin(2 * np.pi * (t - 0.125))
    assert crossings(t, y, 0.35) == pytest.approx([0.125, 1.125, 2.125, 3.125], abs=1e-6)
    assert crossings(t, y, 0.35, rising=False) == pytest.approx([0.625, 1.625, 2.625, 3.625], abs=1e-6)

    # a dip of 80 mV through the level after each rise
    ringing = y - 0.08 * np.exp(-((t % 1 - 0.15) / 0.005) ** 2)
    assert len(crossings(t, ringing, 0.35)) > 4
    assert crossings(t, ringing, 0.35, hysteresis=0.07) == pytest.approx(
        [0.125, 1.125, 2.125, 3.125], abs=1e-3)
