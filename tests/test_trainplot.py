"""Reader of the model's training trace"""

import pytest

from fundq import trainplot


def trace_text(extra=""):
    lines = [f"trace 0.0000 {name} 0" for name in trainplot.NAMES]
    lines += ["channel_model: nominal codes pd 20 pu 20", "trace 0.6550 code_pu 22", "trace 1.2950 code_pd 24",
              "trace 11.2480 delay_code_0 19", "trace 1.9720 trim_even_0 -8"]
    return "\n".join(lines) + "\n" + extra


def test_trace_gives_each_code_in_order():
    print("trainplot: a trace with every name")
    found = trainplot.parse_trace(trace_text())
    assert found["code_pu"] == [(0.0, 0), (0.655, 22)]
    assert found["trim_even_0"][-1] == (1.972, -8)
    assert found["delay_code_0"][-1] == (11.248, 19)


@pytest.mark.parametrize("extra, message", [
    ("trace 1.0 code_pu twenty\n", "unparsed"),
    ("trace 1.0 code_pux 3\n", "unknown"),
])
def test_garbled_trace_fails(extra, message):
    print(f"trainplot: a trace with {extra.strip()!r}")
    with pytest.raises(trainplot.TraceError, match=message):
        trainplot.parse_trace(trace_text(extra))


def test_trace_without_a_code_fails():
    print("trainplot: a trace that never names vref_code")
    text = "\n".join(line for line in trace_text().splitlines() if "vref_code" not in line)
    with pytest.raises(trainplot.TraceError, match="vref_code"):
        trainplot.parse_trace(text)
