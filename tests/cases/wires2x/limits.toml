# wires2x test limits: two corners, a min row, a max row, a limit of 0, a stretch row, a model row
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100

[[spec]]
name = "trim_span"
figure = "offset.trim_span_mv"
min = 40
unit = "mV"
about = "offset trim DAC span, the smaller of the two signs (transistors)"

[[spec]]
name = "slicer_offset"
figure = "offset.residual_mv"
max = 8
unit = "mV"
about = "slicer offset after trim, worst seed (transistors, mismatch)"

[[spec]]
name = "delay_monotonic"
figure = "delay.delay_step_min_ps"
min = 0
unit = "ps"
about = "smallest strobe delay step, monotonic (transistors)"

[[spec]]
name = "eye_height_ss"
figure = "lane.eye_height_mv"
min = 100
unit = "mV"
corners = ["ss"]
reason = "the specification sets the eye at the slow corner"
about = "eye height at slicer input, slow corner (transistors)"

[[spec]]
name = "wake"
figure = "blocks.wake_ns"
max = 40
unit = "ns"
about = "wake from idle to first error-free word (model)"

[[spec]]
name = "margin_1e12"
figure = "blocks.margin_1e12_ui"
min = 0.25
unit = "UI"
stretch = true
about = "estimated timing margin at 1e-12 (model)"

[[spec]]
name = "reset_unknown"
figure = "reset.unknown_outputs"
max = 0
unit = "outputs"
corners = ["tt"]
reason = "the reset test is zero-delay RTL simulation in Icarus"
about = "outputs unknown after reset"
