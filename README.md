# fundq-slice

fundq-slice is the DQ slice of a 12 Gb/s-per-pin point-to-point memory interface in pseudo-open-drain (POD) signalling, on the ASAP7 predictive FinFET kit at 0.7 V. One slice carries 16 DQ bits and a forwarded differential DQS strobe over 35 mm of package and board trace. The transmitter drives push-pull through 40 Ω (pre-driver en_pu0 to en_pu5 and en_pd0 to en_pd5 high, leg 6 off, on DQ and on both DQS drivers), and the far end terminates to VDDQ through 60 Ω, so a bit swings from 700 mV to 280 mV around a reference of 490 mV. With the transmitter's pull-up legs off, the eye at the slow corner fails the specification's 100 mV, and Vref code 32 no longer sits at the eye's middle.

The driver is the heart of the design. Every pull-down and pull-up leg carries a diode-connected device across its triode device, behind the leg's own data switch, so the leg's impedance stays flat over 0.2 to 0.8 VDDQ while a disabled leg draws nothing. The same legs, four pull-ups at a time, are the on-die termination at the receiving end.

The slice trains itself. The logic (`rtl/`) calibrates the driver and termination against the bench's 240 Ω reference, trims every slicer's offset, and centres each bit's strobe delay on its eye, all on a real-number model of the slice (`model/`) whose parameters come from transistor simulations of the lane's own block instances at the corner. The transistor lane then runs at the codes that the logic found, with one fixed-seed mismatch draw on every device.

## Block diagram

```
 16:8 bytes (1.5 GHz) -> ser2to1 -> ser4to1 main --> predriver -> driver (6 of 7 legs push-pull, 40 ohm) -> pad
                                 \-> ser4to1 post --/  (0 to 2 legs take the inverse of the previous bit)
 pad -> channel (35 mm, dq0 dq1 dq2 coupled, DQS pair) -> pad -> driver as ODT (4 pull-up legs, 60 ohm)
 pad -> slicer (rising strobe)  -> demux8 --\
     -> slicer (falling strobe) -> demux8 ---> 16 bits at 750 MHz on ck8
 vref_dac -> slicer references
 DQS pads -> dqs_rx -> dqs_tree (16 leaves) -> delay_line (this bit) -> dca -> slicer clocks, demux8, div8 -> ck8
```

| block | file | what it does |
|---|---|---|
| ser2to1 | `circuits/ser2to1.sp` | bytes at 1.5 GHz to 4-bit words at 3 GHz |
| ser4to1 | `circuits/ser4to1.sp` | 4:1 on four 3 GHz phases, q0 and q1 retimed on ph270, q2 and q3 on ph90, a cross-coupled complement mux for balanced edges |
| predriver | `circuits/predriver.sp` | per-leg gates, each leg on the main bit or the inverse of the post bit |
| driver_leg_pd, driver_leg_pu | `circuits/driver_leg_pd.sp`, `circuits/driver_leg_pu.sp` | one 240 Ω linearised leg with a 6-bit finger trim |
| driver | `circuits/driver.sp` | 7 + 7 legs (parent level) |
| pad | `circuits/pad.sp` | 200 fF of pad and ESD capacitance |
| vref_dac | `circuits/vref_dac.sp` | 6-bit ladder, 0.50 to 0.90 VDDQ |
| slicer | `circuits/slicer.sp` | StrongARM with SR latch, signed trim, cal switch |
| dqs_rx | `circuits/dqs_rx.sp` | DQS pair to a CMOS strobe |
| dqs_tree | `circuits/dqs_tree.sp` | repeater tree that carries the strobe across the row of 18 pads to the 16 bits |
| delay_line | `circuits/delay_line.sp` | 7-bit strobe delay, 4 thermometer MSBs and 3 binary LSBs |
| dca | `circuits/dca.sp` | 4-bit adjuster of the odd strobe edge against the even one, trained per bit |
| div8 | `circuits/div8.sp` | word clock ck8 and its early copy ck8e, restarted from a synchronised enable |
| demux8 | `circuits/demux8.sp` | 1:8, shifts on one strobe edge and loads on the other, ck8e sampled on the rising odd edge |
| channel | `channel/channel.sp` | RLGC ladder with skin and dielectric branches, the project's board model |

The bit order that every block follows is in `doc/bit_order.rst`, and the review of the plan in `doc/design_review.rst`.

## Results

Every figure below is schematic (ngspice on the kit's models, with estimated wire loads and, where it says so, the lane's mismatch draw of seed 1) unless it says model. A lane run of 256 compared bits proves no low error rate, and the margin at 1e-12 is an estimate from the model.

### Latest CI run

The last `.ci/run` (`signoff run signoff/fundq.toml`) ran on a clean clone of e6558f4 with an empty HOME, alone on 8 cores, and exited 0 with SIGNOFF OPEN. Every row passed but the receiver mask at ss (0.399 UI against 0.5, in `signoff/pending`), so spec passed 37 of 38 items. Four of the five planted faults were caught, and flow_no_fast_hold stays a listed miss. The flow's setup at the slow corner is met at both levels. The run took 3,440 s, or 57.3 minutes (tests 1.5, spec 40.4, faults 15.4), and 23,769 CPU s over its 25 bench runs, which it prints bench by bench at its end. That is over the architecture's 50 minutes (`signoff/pending`, ci_time).

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 256 | 0 / 256 | 0 / 256 | 0 errors, 254 bits or more | bench lane, CI of e6558f4, PRBS9 and PRBS11 neighbours, their edges aligned with the victim's at the pads |
| trained slip / found slip | 14 / 14 | 14 / 14 | 15 / 15 | equal | same runs |
| eye height / width at zero height | 181.6 mV / 0.82 UI | 164.3 mV / 0.81 UI | 194.0 mV / 0.82 UI | 100 mV and 0.5 UI at ss | same runs. Neighbours that switch mid-UI lower the eye. |
| eye width at 100 mV, best phase | 0.55 UI | 0.50 UI | 0.58 UI | (reported) | same runs |
| receiver mask, 100 mV box at the trained instant, even / odd slicer | 0.417 / 0.433 UI | 0.399 / 0.432 UI | 0.507 / 0.488 UI | 0.5 UI at ss, listed in `signoff/pending` | same runs (lane notes, Receiver mask) |
| energy per bit | 0.401 pJ | 0.361 pJ | 0.452 pJ | 1.2 pJ at tt | same runs |
| model against lane, eye height / width | 1.4 % / 0.5 % | 4.8 % / 0.6 % | 0.2 % / 0.5 % | 20 % | same runs |
| failed training checks, cold training, wake | 0 of 10, 11.71 µs, 24 ns | 0 of 10, 11.70 µs, 24 ns | 0 of 10, 11.72 µs, 24 ns | 0, 40 µs, 40 ns | bench blocks (model), CI of e6558f4 |
| lane bit's delay code / adjuster code | 21 / 9 | 34 / 9 | 21 / 9 | | bench blocks (model), CI of e6558f4 |
| serializer jitter p-p, lane's draw | 3.08 ps | 3.58 ps | 2.60 ps | 4 ps (architecture) | bench blocks, CI of e6558f4 |
| demux8 margin | 47.25 ps | 38.25 ps | 47.25 ps | | bench blocks, 2 ps search (47.25 ps is the search's bound), CI of e6558f4 |
| timing margin at 1e-12, estimate | 0.569 UI | 0.533 UI | 0.569 UI | 0.25 UI, gates nothing | bench blocks, model's statistical eye, CI of e6558f4 |
| flow: route violations, setup slow / fast, hold slow / fast | 0, +0.011 / +0.269 ns, +0.025 / +0.010 ns | | | 0, 0 ns | bench flow, CI of e6558f4 |
| flow: cells dq_bit / control, peak memory, wall time and CPU | 2,938 / 6,238, 6.5 GB, 1,790 s and 5,622 CPU s | | | 3,000 / 7,000, 8 GB, 15 minutes and 4,000 CPU s (architecture), time and CPU listed in `signoff/pending` | same run, beside the other benches |
| flow_bit: route violations, setup slow / fast, hold slow / fast | 0, +0.061 / +0.411 ns, +0.025 / +0.015 ns | | | 0, 0 ns | bench flow_bit, CI of e6558f4 (483 s, 1,083 CPU s, 3.1 GB) |
| layout faults on the bit's bench | flow_no_cts_repair caught (-0.0064 ns slow setup in the bit), flow_no_fast_hold missed (+0.0124 ns fast hold) | | | | flow notes, runs 26 and 28 on 391bf00; CI of e6558f4 (1,409 and 1,024 CPU s) |
| logic bench | 96 checks, 0 failures | | | 0 failures | bench logic (model), CI of e6558f4 |

The lane's bit trained to the same delay codes as in the CI run of fc3adf4 (and the ff lane of 820cafe), and its errors, eyes, slips and energy are the same to the digit. Its adjuster code came out one lower at tt and ff (10 to 9), because the registered broadcast moved the cycle in which training checks each code against the model's slicer noise (logic notes), and the odd slicer's box at the trained instant moved with it: 0.483 to 0.433 UI at tt and 0.530 to 0.488 UI at ff. Neither is a row, and the centring of each slicer on its box is open (`signoff/pending`, receive_centring). The CI of fc3adf4 took about 79 minutes and 31,542 CPU s, two thirds of its faults phase the two layout faults on the whole flow (5,714 and 5,612 CPU s).

`doc/datasheet.md` and its plots come from the CI run of e6558f4 (`make datasheet`). The tables below are from the clean-clone CI run of 4f8c165, before the strobe tree, the complement-mux serializer, the odd-edge adjuster and the retimed demux8, except where the run column names another.

### Release run

`signoff run signoff/fundq.toml --release`, run once on a clean clone of 4f8c165 beside other work, ended SIGNOFF FAIL (exit 1), because a release allows nothing open. It listed the same two items as the CI run: the flow's setup slack at the slow corner (-0.091 ns, spec 31 of 32) and the planted fault flow_no_fast_hold, no longer caught (faults 4 of 5). Every other row and fault passed. The slice is not signed off. The items that were not built then (the receiver mask, the strobe wire, drift tracking and the rest of `signoff/pending` at that commit) were not rows of the sign-off and were not judged. No release run was made of a later commit.

### Lane and training

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 256 | 0 / 256 | 0 / 256 | 0 errors, 254 bits or more | bench lane, two segments of 15.8 ns, 416 bits sent, mismatch draw, trained codes, 1.25 ps step, PRBS7 neighbours at offsets of 42 and 85 bits, their edges aligned with the victim's at the pads |
| eye at the slicer input, height | 175.3 mV | 158.6 mV | 188.6 mV | 100 mV at ss | same run, 256 UI folded |
| eye at the slicer input, width at zero height | 0.81 UI | 0.79 UI | 0.81 UI | 0.5 UI at ss | same run |
| eye width at 100 mV of height | 0.55 UI | 0.48 UI | 0.60 UI | (reported) | same run |
| energy per bit, with termination, the clock and data buffers and 1/16 of the strobe path | 0.396 pJ | 0.341 pJ | 0.436 pJ | 1.2 pJ at tt | same run; at tt the strobe of the lane's bit crosses the line at code 105, one UI later than at code 19 in the run of 083fd5a (0.377 pJ) |
| model against lane, eye height / width | 3.6 % / 2.2 % | 6.8 % / 3.8 % | 2.1 % / 2.1 % | 20 % | same run, the model's replay of each segment's bits |
| trained slip / found slip | 15 / 15 | 15 / 15 | 15 / 15 | equal | same run |
| cold training of 16 bits, ZQ calibrated twice | 11.53 µs | 11.50 µs | 11.48 µs | 40 µs | bench blocks (model) |
| failed checks of the model's training and wake, block-model assertions included | 0 of 10 | 0 of 10 | 0 of 10 | 0 (row `training_checks` of `signoff/fundq.toml`) | bench blocks (model) |
| wake to the first error-free word, read from STATUS each cycle | 24.0 ns | 24.0 ns | 24.0 ns | 40 ns | bench blocks (model) |
| timing margin at 1e-12, estimate (stretch row) | 0.557 UI | 0.473 UI | 0.581 UI | 0.25 UI, gates nothing | bench blocks, the model's statistical eye (`fundq/stateye.py`): 0.8 ps rms random jitter, 2 mV rms noise, deterministic jitter as a dual Dirac of 4.1, 10.7 and 3.0 ps peak to peak (the serializer's measured jitter and the strobe path's duty-cycle error at the lane bit's code), ISI and both neighbours' crosstalk from the pulse tables, independent random bits, the trained Vref as the threshold |
| ZQ codes pull-up / pull-down | 22 / 24 | 56 / 50 | 8 / 7 | | bench blocks (model) |
| legs' trim ratio g63/g0, pull-down / pull-up | 2.11 / 2.27 | 2.12 / 2.13 | 2.04 / 2.25 | 3.2 in the architecture, listed in `signoff/pending` | bench blocks (model's leg tables) |
| distance of the pull-up / pull-down code from 63 | 41 / 39 | 7 / 13 | 55 / 56 | | bench blocks (model) |
| Vref code | 32 | 32 | 32 | | bench blocks (model) |
| lane bit's trims even / odd | -8 / -9 | -10 / -12 | -6 / -6 | | bench blocks (model) |
| lane bit's delay code / slip | 105 / 15 | 42 / 15 | 60 / 15 | | bench blocks (model); at tt the widest run, one UI after the run at code 19 that most of the 16 bits take (logic notes); 43 at ss before the sequencing repairs moved the cycles in which each code is checked |
| pull-down over 0.2 to 0.8 VDDQ at the trained codes | 36.7 to 41.5 Ω | 37.4 to 43.9 Ω | 37.7 to 41.9 Ω | 34 to 46 Ω | bench blocks, transistor legs |
| pull-down over the offset bench's 16 mismatch seeds | 36.7 to 41.5 Ω | 37.4 to 44.2 Ω | 37.7 to 41.9 Ω | 34 to 46 Ω | `make zq-seeds` on 25761dc, `doc/zq_seeds.md` (comparators schematic, training model, legs schematic) |
| termination over 0.2 to 0.8 VDDQ at the trained codes | 56.4 to 63.5 Ω | 57.1 to 64.0 Ω | 58.0 to 61.0 Ω | 51 to 69 Ω | bench blocks, transistor legs |
| termination over the offset bench's 16 mismatch seeds | 56.4 to 63.5 Ω | 57.1 to 64.4 Ω | 58.0 to 61.0 Ω | 51 to 69 Ω | `make zq-seeds`, as above |
| logic bench | 83 checks, 0 failures, open reference flagged | | | 0 failures | bench logic (model, the committed typical parameters), with the sequencing cases of a timed-out ZQ, a retraining after a timed-out wake, a forced code while trained, a bit whose strobe stops, and a wake with every bit's ck8 at its own eighth of the word and the strobe moved by -10 and +10 ps (25.3 ns each) |
| code-0 strobe phase swept over one UI, trained point within 0.1 UI | 8 of 8 phases, worst 3.1 ps | 8 of 8 phases, worst 6.0 ps | 8 of 8 phases, worst 3.0 ps | 8.3 ps | `make logic-sweep` outside CI on 6e2406d (the logic as bit slices) with the parameters committed in 0c24047, 160 checks, no failure (model) |
| unknown outputs after reset | 0 | | | 0 | bench reset (Icarus) |
| analog outputs of the logic not driven by a flop | 0 of 528 bits | | | 0 | `tests/test_outputs.py` (Yosys netlist of the RTL) |

### Blocks

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| channel loss at 6 GHz | 6.63 dB | 6.63 dB | 6.63 dB | 6 dB or more | bench blocks, ladder .ac |
| weaker neighbour's far-end crosstalk at 6 GHz | -24.05 dB | -24.05 dB | -24.05 dB | -25 dB or more | bench blocks, ladder .ac |
| post-cursor tap | 1 of 6 legs | 1 | 1 | | bench blocks, model estimate at ss |
| strobe delay range, code 0 to 127 | 245.5 ps | 320.2 ps | 201.4 ps | 100 ps | bench delay, 128 codes in one transient |
| largest / smallest delay step, per edge | 3.52 / 1.32 ps | 4.23 / 1.65 ps | 3.32 / 1.01 ps | 5 ps / 0 ps | bench delay |
| duty-cycle error at the line's output, worst code | 1.00 ps | 1.17 ps | 0.89 ps | 3 ps | bench delay |
| slicer offset after trim, worst of 16 seeds | 4.19 mV | 2.69 mV | 5.44 mV | 8 mV | bench offset, delvtrand 10 mV sigma, seeds 1 to 16 |
| trim span, smaller sign | 95.0 mV | 78.4 mV | 116.1 mV | 40 mV | bench offset |
| largest trim step | 2.88 mV | 2.25 mV | 3.97 mV | 4.5 mV at ff | bench offset (codes 0, ±1, ±31, ±32) |
| lane slicers' offsets at trim 0, even / odd | 21.7 / 23.7 mV | 21.2 / 23.7 mV | 22.2 / 24.2 mV | | bench blocks, mismatch draw |
| div8 ck8 delay from the strobe edge | 35.0 ps | 48.5 ps | 27.1 ps | within 83.3 ps | bench blocks |
| demux8 margin on ck8 | 42 ps | 30 ps | 42 ps | | bench blocks, 12 ps search step |
| narrowest pulse through the lane's delay line at code 127, and its margin to the strobe's narrowest pulse | 42 ps, 40.4 ps | 55 ps, 27.2 ps | 35 ps, 47.3 ps | | bench blocks, pulses of 24 to 104 ps in 8 ps steps, then 1 ps steps below the first that passed, both kinds |
| the same over the offset bench's 16 seeds at ss | | 55 to 63 ps, margin 16.7 to 27.6 ps; 3 draws fail a training check | | | `make blocks-seeds` on 4578bfd, `doc/blocks_seeds_ss_w1.md`, listed in `signoff/pending` (strobe_pulse_on_draws) |
| serializer jitter p-p | 2.8 ps | 8.5 ps | 2.3 ps | 4 ps at ss (architecture) | bench blocks |
| CPU of the benches blocks / delay / offset / lane | 340 / 326 / 239 / 2607 s | 335 / 304 / 237 / 2528 s | 352 / 351 / 248 / 2782 s | 600 / 900 / 600 s, lane under 30 minutes of wall time | same run, every bench and corner at once on 8 cores, beside the flow; the lane at every corner over its time, listed in `signoff/pending` |

That `.ci/run` took 69 minutes on 8 cores with no other simulation beside it (tests 1.5, spec 36.7, faults 30.6) and 30,105 CPU s over its 24 bench runs (8.36 CPU hours), which it prints bench by bench at its end. The flow took 5,696 CPU s of it and the flow's two planted faults 6,082 and 5,756 CPU s, the two faults side by side in the faults phase. The run before it, of 4c874a6 with one flow fault, took 60 minutes and 25,558 CPU s. The architecture asks for 50 minutes and a lane bench under 30; both stand in `signoff/pending` with their figures, because the lane's converged time step of 1.25 ps costs 1.6 times the CPU a simulated ns of the 2 ps step (lane notes, Time step). With 2 cores the same run would take about 3.6 hours.

### The logic's layout

The logic is 16 bit slices (`rtl/dq_bit.sv`) and one control (`rtl/fundq_logic.sv`), registered at every bit's edge in and out, with every output to the analog side from a flop. The control registers each command before it crosses the row, so the bits act a cycle after the control's state. `make flow`, the sign-off's bench `flow`, runs OpenROAD-flow-scripts' own hierarchical build on asap7: dq_bit is hardened once on M2 to M5, its timing model written at the slow and the fast corner each in a session of its own, and the control is built around 16 instances of it in one row in the order of the pads, with the bit's models in both corners' Liberty lists. Each level is timed at each corner with a 5 % derate, and each figure is the worse of the two levels. `make flow-bit`, the bench `flow_bit`, runs the bit's part alone, and the layout's planted faults run on it.

| figure | CI run of e6558f4 | limit |
|---|---|---|
| route violations, both levels | 0 | 0 |
| setup slack, slow / fast | +0.011 ns (top) / +0.269 ns | 0 ns |
| hold slack, slow / fast | +0.025 ns / +0.010 ns | 0 ns |
| the bit alone (flow_bit): setup slow / fast, hold slow / fast | +0.061 / +0.411 ns, +0.025 / +0.015 ns | 0 ns |
| cells, dq_bit / control | 2,938 / 6,238 | 3,000 / 7,000 (architecture) |
| instances, dq_bit / top | 3,947 / 8,265 | |
| peak memory | 6.5 GB | 8 GB (architecture) |
| wall time and CPU | 1,790 s and 5,622 CPU s beside the other benches; 893 s and 4,155 CPU s alone (run 15 of the flow notes, aaaee64) | 15 minutes and 4,000 CPU s (architecture), listed in `signoff/pending` |

The top's worst slow setup is the bits' reset from `u_rst_sync` to `g_bit[15]`, timed against one word period, and the bit's is the offset search's balance (flow notes, run 30). `doc/logic_layout.png` shows run 30's routed top with its 16 bits (`make flow-image`). `make lvs` of the flow is left out, because it fails as installed.

### Doubled wire loads

`make wires2x` reran blocks, delay, offset and the lane at every corner with every wire capacitor doubled, and `doc/wires2x.md` sets each binding row's 2x figure beside the 1x figure of a signoff run of the same commit, 5e24d82. All 56 row and corner figures held at 2x there. That study predates the 1.25 ps lane step, the second ZQ calibration and the block models' assertions, and has not been rerun (`signoff/pending`, wires2x_stale).

![eye at ss](doc/eye_ss.png)

The eyes at tt and ss (`doc/eye_tt.png`, `doc/eye_ss.png`) are v(pad) - v(vref) of the two counted segments of the lane runs of the clean-clone CI run of e6558f4 (schematic, 256 bits in the eye), folded on the eye centre by `fundq/plots.py`, which `make datasheet` runs on the run's folders. The datasheet also shows the channel's loss, the model's bathtub, a training trace, the legs' V/I with and without their diode and the delay line's code sweep.

The eye width at 100 mV is printed beside the row's width at zero height and judges nothing. The energy splits as the lane's log prints it, one line a supply. The crossed corners are in `doc/crossed_corners.md`, and what is not met or not built stands in `signoff/pending`.

## What you need

- `signoff`, the project's sign-off command, installed on the machine. `signoff run signoff/fundq.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (models, OSDI BSIM-CMG and the standard-cell netlists).
- Verilator 5 (the model and the logic bench) and Icarus Verilog (the reset test and the unit benches of the logic).
- Python 3.11 with the packages in `requirements.txt` (numpy, scikit-rf, matplotlib, pytest), which `make` installs.
- OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME`, for `make flow` only.

## Use

| command | what it does |
|---|---|
| `make lane CORNER=ss` | the blocks bench, then the transistor lane at the trained codes: prints errors, bits compared, the eye at the slicer input, the energy per bit and the model's agreement |
| `make blocks CORNER=tt` | channel figures, characterisation of the lane's instances into the model's parameters, training and wake on the model, impedance at the trained ZQ codes |
| `make train SEED=3` | cold training and one wake on the 16-bit model with the committed typical parameters: prints every code and the training time |
| `make logic` | the logic bench around the model (`failures`, `checks`, `open_reference_flagged`) |
| `make logic-sweep` | the logic bench with the strobe-phase sweep on the ss and ff parameter files too |
| `make reset` | the Icarus reset test of the logic |
| `make delay CORNER=ss` | every delay code in one transient: steps, range and duty-cycle error |
| `make offset CORNER=ff` | the slicer over 16 mismatch seeds: residual offset after trim and the trim's span |
| `make trim-sweep CORNER=ff` | the slicer's trip point at all 127 trim codes |
| `make params CORNER=tt` | rewrites `model/params/tt.txt` from a characterisation run |
| `make wires2x` | reruns blocks, delay, offset and the lane at tt, ss and ff with doubled wire loads and writes `doc/wires2x.md` beside the 1x figures of a `signoff run` of the same commit (`WIRES2X=--rerun-1x` reruns 1x too); about five CPU hours |
| `make crossed` | every block's shortest bench at the crossed corners, rewrites `doc/crossed_corners.md` (about 3 CPU hours) |
| `make test` | the tests of the measurements, the model's reader, the logic's unit benches, the reset test and the check that every analog output of the synthesised logic comes from a flop (CI runs this) |
| `make budget CORNER=ss` | the channel's pulse check and the eye estimates with each tap (model); it writes the plot `doc/channel_loss.png` |
| `make converge CORNER=ss` | trains, then runs a short window of the lane at several time steps and tolerances against a 1 ps run (strobe edges and slicer input) |
| `make segcheck CORNER=tt` | trains, then runs the lane as two short segments and as one run over the same bits, and compares decisions, slicer input and strobe edges |
| `make blocks-seeds SEEDS_CORNER=ss WIRESCALE=1` | the blocks bench on each of the offset bench's 16 mismatch seeds; writes `doc/blocks_seeds_ss_w1.md` (about 5,000 CPU s) |
| `make strobe-seeds SEEDS_CORNER=ss` | the delay bench and the strobe path's characterisation on each of the offset bench's 16 mismatch seeds, one make target a run under `build/strobe_seeds/ss/` (`make -j3` runs three at once, `JOB="srun -n1"` puts each run behind a scheduler's prefix); writes `doc/strobe_seeds_ss.md` with each draw's steps and duty-cycle errors and the worst of each (5,678 CPU s at ss) |
| `make zq-seeds` | ZQ calibration and the impedance at the trained codes over the offset bench's 16 mismatch seeds at tt, ss and ff; writes `doc/zq_seeds.md` |
| `make flow` | the logic through OpenROAD-flow-scripts' hierarchical build on asap7: dq_bit hardened once, then the control around 16 of it, each level timed at the slow and fast corners with a 5 % derate; prints route violations, the worst setup and hold slack of either level at each corner, each level's cells and instances and the peak memory (about 15 minutes on 8 cores, under 7 GB; bench `flow` of the sign-off) |
| `make flow-bit` | dq_bit's part of the same flow alone, from synthesis to its routed layout and its two timing models, timed at the slow and fast corners; prints the bit's route violations, slacks, cells, instances and peak memory (about 5 minutes on 8 cores; bench `flow_bit` of the sign-off, on which the layout's planted faults run) |
| `make flow-image` | draws the routed top of the last `make flow`, with its 16 bits, into `doc/logic_layout.png` |
| `make datasheet` | writes `doc/datasheet.md` from the last `signoff run` of this commit and remakes its plots from that run's folders |
| `make bathtub` | the model's statistical eye at tt and ss against sampling phase, written to `doc/bathtub.png` (estimate) |
| `make training-plot` | codes against model time through a cold training and a wake, written to `doc/training.png` |
| `make leg-iv` | the driver legs' V/I over the rail with and without the diode at tt, written to `doc/leg_iv.png` |
| `make delay-plot DELAY_RUN=FOLDER` | the delay of each edge and the step against the code from a delay bench run, written to `doc/delay_codes.png` |
| `make touchstone` | the channel's 10-port Touchstone file `doc/channel.s10p` from the ladder's .ac run at tt |
| `signoff sim signoff/fundq.toml lane --corner tt` | one bench at one corner under signoff |

`make lane` and `make test` do all the set-up on a fresh machine. A lane corner takes 80 to 90 minutes of CPU: its own blocks bench, a transmit pass and two counted segments of about 2200 CPU s each, which run side by side. Every BSIM-CMG device costs about 12 µs an iteration, the lane holds 3,690 of them, and its 1.25 ps step comes from a convergence run (lane notes).

Runs write into `build/`, which is not committed.
