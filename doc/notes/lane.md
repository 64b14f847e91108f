# Lane bench

The lane bench (`benches/lane.sp`, driven by `fundq/bench.py` and `fundq/lane.py`) puts one DQ bit and the whole strobe path into one ngspice transient: the transmitter from the bytes of the 16:8 stage to the pad, the channel with two aggressors, the receiver with its termination, reference, two slicers, dqs_rx, the strobe wire, this bit's delay line, div8 and both demux8. Every block is a transistor netlist. You run it with `make lane CORNER=ss`, or with `signoff sim signoff/fundq.toml lane --corner ss`.

## How a run goes

1. Codes. `fundq.blocks.blocks` trains the 16-bit model at the corner, and the lane takes the pull-down and pull-up codes, the Vref code, the even and odd slicer trims, the delay code, the slip and the tap from it. The bench fails when training is not available. Outside signoff, `python3 -m fundq.bench lane --stand-in` runs at the first lane's codes instead (leg codes from the leg search, Vref code 32, the delay code of the old timing pass, zero trims, and the slip found in the run). Such a run only exercises the deck. It prints `codes_trained = 0`, and none of its figures is the trained lane's.
2. Mismatch. One draw of 10 mV sigma (`delvtrand`) is placed on every device of the slice in the deck, including the kit inverters that stand for the slice's clock and byte buffers and the inputs of the other fifteen delay lines on the strobe wire. The seed is `SIGNOFF_SEED`, or 1 outside signoff. The draw of a device depends only on the seed and its instance path, and the instances carry the names that the characterisation uses (`xse`, `xso`, `xdqs`, `xdl`, `xdiv`, `xde`, `xdo`), so the model is trained on the same offsets that the lane carries.
3. Transmit pass. The DQ transmitter, its clock and byte buffers, the channel, the DQ termination and the aggressor sources run alone for 3.4 ns. Two delays are measured: from a bit's launch at the serializer to its edge at the transmit pad (the fraction of a UI from the pad crossings, the whole UIs from the pad's eye against the bits sent), and from an aggressor source's edge to its own pad crossing.
4. Counted segments. The aggressor sources are placed by those delays, so that aggressor bit n crosses its pad with victim bit n. The near aggressor (dq0) carries PRBS9 and the far one (dq2) PRBS11, each from its own case file (`tests/cases/prbs9_near.txt`, `prbs11_far.txt`, written by `fundq/cases.py`), so neither is a shift of the victim's PRBS7. Each segment reads every aggressor's pad in the middle of the victim's UIs and fails unless it carries its own bit n in UI n and its edges lie within 0.1 UI of the victim's. The counted run is two segments of eight words that run side by side (see "Segments"). Each is 15.8 ns long, and together they compare 256 bits.
5. Receiver mask. Each slicer's bits are folded at its own sampling instants, the rising edges at its clock pin (clk_e for the even slicer, clk_o for the odd one) plus its clock-to-sample delay from the run's parameter file, and the width of a 100 mV box centred there is measured (measurement notes, The receiver mask is read at each slicer's own instant). A parameter file without the delay fails the bench.
6. Model replay. `fundq.model.replay` drives the model's channel with each segment's victim and aggressor bits, the first bit at the transmit pad at the time the transmit pass found, and the lane measures the model's receive-pad voltage with the same windows, latencies and bit grid as its own eye. The replay uses the parameter file that training wrote at the corner (`params.txt` in the blocks folder of the run). A stand-in run uses the committed file of the corner if there is one, and otherwise leaves the two error figures out, so their rows fail.

| figure | meaning |
|---|---|
| errors, bits | PRBS7 errors and bits compared at the trained slip, 16 bits a word, summed over the segments |
| segments, words | counted segments and words |
| slip_trained_bits, slip_found_bits | slip from training, and the slip at which the words fit the bits sent best |
| eye_height_mv, eye_width_ui | eye of v(pad_rx) - v(vref) over the union of the segments' windows, width at zero height |
| eye_width_100mv_ui | width over which the eye stays open by at least 100 mV |
| aggressor_near_skew_ps, aggressor_far_skew_ps | each aggressor's pad edges against the victim's, the segment furthest off (0.1 UI at most) |
| slicer_sample_even_ps, slicer_sample_odd_ps | clock-to-sample delay of each slicer, from the run's characterisation |
| mask_height_even_mv, mask_height_odd_mv | each slicer's eye height at its own sampling instant |
| mask_width_even_ui, mask_width_odd_ui | width of the 100 mV box centred on each slicer's instant |
| mask_width_ui, mask_height_mv | the worse slicer's figures; row mask_width_ss asks 0.5 UI at ss |
| energy_pj_per_bit | every supply of the slice, the strobe side divided by 16 |
| transmit_delay_ps | serializer launch to transmit pad, from the transmit pass |
| model_eye_height_mv, model_eye_width_ui | the model's eye for the same bits |
| model_height_error_pct, model_width_error_pct | distance of the model's eye from the lane's, in percent of the lane's |
| codes_trained | 1 when the codes come from training |
| cpu_s | CPU seconds of the bench and its ngspice runs |

## Stimulus and timing

Every bench source is a B-source `V=pwl(time, ...)`, which sets no breakpoints, written by `fundq/stimulus.py` with a flat stretch after its last corner. A PWL or PULSE source makes ngspice cut its step at every corner, and in the lane that was about 350 of 850 time points a ns.

The bytes are launched 30 ps after each rising edge of the 1.5 GHz clock, like the flip-flops of the 16:8 stage. div8's enable (`div_en`) rises once, on the receive side's word clock, at the edge that starts word 2. The model's logic launches div_en on its word-clock edge, and the model's first bit reaches the transmit pad 10 UI after that edge; here the bits reach the pad the measured serializer-to-pad delay later than that, so the receive side's word clock stands that delay after the transmit clock (2.867 ns plus 89.6 ps at tt). The lane thereby restarts div8 at the phase of the training's last restart (see "Word latency one strobe cycle off at ss"). The strobe is toggling cleanly at the delay line's output from about 1.6 ns at tt, so word 1 would be too early.

The slip is the logic's (the BIT_b register): the latency in bits from the words sent to the words received, modulo one word. Received word bit 0 is therefore sent bit 16k - slip for some k.

## Checker

The checker compares every bit of every word at the trained slip and never reseeds. Received word 0 may start at any of the 32 sent bits that end 15 bits before the last bit that could reach it in time, and the trained slip leaves two of them. Of those two, the one that fits word 0 best is taken once, and every later word is compared there. A slip one bit off or swapped even and odd slicers therefore show as errors in about half of the bits, never as a new lock. The slip at which the words fit best over all 32 places is printed beside it.

## Receiver mask

The mask row judges the eye where each slicer decides. Its sampling instant is the rising edge at its clock pin plus its clock-to-sample delay, which the characterisation measures on the lane's own slicer instances at the corner (measurement notes, The clock-to-sample delay is measured at the pad). Training on the model centres the strobe edge, not the instant, on the eye, so the instant lies the clock-to-sample delay after the centre unless the eye happens to sit later.

The lanes of the `.ci/run` of 4f8c165 (schematic, seed 1, trained codes, the former PRBS7 aggressors) were folded afresh on each slicer's own clock edges with `fundq.bench.slicer_masks`. The table gives where each slicer's eye sits after its edge: the middle of its opening at zero height, its tallest point, and the width of the 100 mV box for an instant 9.5 ps after the edge.

| corner | slicer | centre at zero height | tallest | box centred 9.5 ps after the edge |
|---|---|---|---|---|
| tt | even / odd | 2.8 / 1.9 ps | 8.5 / 6.8 ps | 0.421 / 0.399 UI |
| ss | even / odd | 8.0 / 3.4 ps | 12.5 / 6.8 ps | 0.480 / 0.383 UI |
| ff | even / odd | 2.1 / 3.1 ps | 7.5 / 8.3 ps | 0.435 / 0.444 UI |

At tt and ff both eyes are centred 2 to 3 ps after the edge, and at ss the odd slicer's eye sits 4.6 ps ahead of the even one's, about the serializer's duty-cycle error at ss. Placed at its best instant, the box is 0.545 and 0.544 UI wide at tt, 0.602 and 0.586 UI at ff, but only 0.485 (even) and 0.483 UI (odd) at ss. The ss eye therefore misses the row's 0.5 UI wherever its slicers sample, and an instant 9.5 ps after the edge costs the odd slicer another 0.1 UI.

### Attempts at the ss mask

The row mask_width_ss stays open (`signoff/pending`). Each attempt below names its run.

1. Training centres the sampling instant, not the clock edge (42049ac). The slice model decides on the pad voltage its clock-to-sample delay after each slicer's clock edge (6.6 and 7.5 ps at ss), so the model's training moves the strobe that much earlier. `signoff sim signoff/fundq.toml lane --corner ss` on 42049ac (schematic, seed 1, wirescale 1, PRBS9 and PRBS11 aggressors, 256 bits, 0 errors) gave the even slicer's box 0.360 UI at 152 mV and the odd one's 0.442 UI at 155 mV, against 0.495 UI at 100 mV for the eye at its best phase. Folding the same run's segments with every instant moved by a common shift (`fundq.bench.slicer_masks`, 2 ps steps) puts each slicer's widest box later than where it samples:

| shift of both instants | even box | odd box |
|---|---|---|
| 0 ps (as trained) | 0.360 UI | 0.442 UI |
| +2 ps | 0.408 UI | 0.474 UI |
| +4 ps | 0.456 UI | 0.463 UI |
| +6 ps | 0.500 UI | 0.415 UI |
| +8 ps | 0.480 UI | 0.367 UI |

The two slicers' best instants lie about 3.5 ps apart, close to the serializer's duty-cycle error at ss (4.6 to 4.8 ps, serializer notes), which the model does not carry, so one shared delay code cannot centre both. With both centred the odd box would still be about 0.48 UI, because the serializer's 8.5 ps of jitter at ss closes the eye's sides. Per-slicer centring and the serializer's jitter are the next two attempts.

2. The serializer's complement mux (serializer notes), the serializers' odd-UI shift and the odd-edge adjuster trained per slicer (odd-edge notes), with the strobe tree (strobe-wire notes) and the retimed demux8 (demux8 notes). `signoff sim signoff/fundq.toml lane --corner ss` on 97c4bf8 (schematic, seed 1, wirescale 1, 256 bits, 0 errors, adjuster code 9) gave the even box 0.399 UI at 152 mV and the odd one 0.432 UI at 160 mV; the eye at its best phase is 0.498 UI wide at 100 mV. The same run folded with both instants shifted:

| shift of both instants | even box | odd box |
|---|---|---|
| 0 ps (as trained) | 0.399 UI | 0.432 UI |
| +2 ps | 0.447 UI | 0.480 UI |
| +4 ps | 0.477 UI | 0.488 UI |
| +6 ps | 0.464 UI | 0.442 UI |

The two slicers' widest boxes now sit at the same shift, so the adjuster has removed their split, but both lie about 4 ps later than where training put them, and even there the box is 0.48 to 0.49 UI. At tt the same commit gave 0.416 and 0.483 UI (lane at tt, adjuster code 10). Two causes remain: a common bias of about 4 ps between the model's eye centre, on which training centres the instants, and the transistor eye's, seen in both runs; and an eye that is under 0.5 UI wide at 100 mV at ss at any instant.

## Stimulus

Every source that drives the kit's devices in the lane, delay, offset and characterisation benches is breakless: a B-source `pwl(time, ...)` from `fundq/stimulus.py`, or in the hand-written decks (`benches/offset.sp`, `benches/char_slicer.sp`) a B-source of `trapezoid(cycle_phase(time, ...))`, which takes a PULSE source's own arguments and gives exactly its waveform. DC sources that a bench alters or whose current it reads stay V sources. Each bench was checked on a short run against the old stimulus, side by side on the same machine, at seed 1 (schematic):

| bench, run | corner | compared | largest difference | CPU s old, new |
|---|---|---|---|---|
| lane, 4.55 ns at the trained codes, 1.25 ps (`fundq.converge`, run 1.25ps_reltol2e-3_pwl, the same sources written as PWL) | tt | 48 strobe edges and the slicer input over 2.5 to 4.5 ns, 24 slicer decisions | 0.12 ps, 0.11 mV, no decision differs | 714, 580 (931 and 803 time points a ns) |
| delay, codes 0, 1, 63, 64, 127 | tt | three edge delays a code, lost pulses (none in either) | 0.35 ps | 72.7, 67.9 |
| delay, the same | ss | the same | 0.13 ps | 67.8, 61.7 |
| offset, 2 seeds | tt | trims (the same), offsets, trip points | 0.63 mV | 135.0, 124.3 |
| offset, 2 seeds | ss | the same | 2.26 mV at trim +63 | 132.1, 119.0 |
| offset, 2 seeds at a 1 ps step | ss | the same | 0 (identical trip points) | 162.6, 142.7 |
| strobe path and line alone | tt | 128-code strobe tables, settle, duty-cycle error | 0.88 ps on the tables, 1.09 ps on the line alone | 192.8, 121.6 |
| line alone at a 1 ps step | tt | 12 codes, both edges | 0.21 ps | 108.6, 70.6 |
| slicer searches | tt, ss | 9 trip points | 0.5 mV | 90.8, 61.9; 88.5, 63.1 |
| div8 and demux8 | tt | restart, words, pair offset, margins | 0.14 ps | 161.6, 131.9 |
| serializers | tt, ss | bit check, jitter | 0.06 ps | 52.1, 47.1; 53.5, 46.1 |
| channel pulses | tt, ss | 3 x 2000 samples | 25 µV | 17.7, 18.3; 16.2, 16.7 |

Every run made the same decisions with either stimulus. Two figures moved by more than the convergence run's tolerance, and both come from the step rather than the stimulus. The offset at trim +63 at ss: the old 2 ps run was the one 2.26 mV off, and at a 1 ps step old and new agree exactly. The line alone at tt: the replayed strobe's many PWL corners held the old run near a 1 ps step, and at a 1 ps step old and new agree within 0.21 ps, while both 2 ps runs sit 1.5 to 2.5 ps from the 1 ps result. The strobe path's characterisation therefore runs at the lane's 1.25 ps. The leg and reference-DAC characterisations are DC sweeps and were not rerun.

## Time step

The lane runs trapezoidal integration with a step limit of 1.25 ps, reltol 2e-3 and the default trtol of 7. The step comes from a convergence run (`python3 -m fundq.converge --corner tt`, also `make converge`): the lane deck at the trained codes and the mismatch draw of seed 1, breakless stimulus, 4.55 ns from rest, with the strobe edges at both slicer clocks (48 edges) and v(pad_rx) - v(vref) compared over 2.5 to 4.5 ns against a run at 1 ps. The tolerance is 1 ps on every edge and 2 mV on the slicer input. Every figure is schematic.

| run | tt: edges, slicer input | ss: edges, slicer input | time points a ns | CPU s (tt, ss) |
|---|---|---|---|---|
| 1 ps, reltol 1e-3 (reference) | | | 1003 | 734, 693 |
| 2 ps, reltol 1e-3 | 2.71 ps, 3.07 mV | 1.45 ps, 2.72 mV | 505 to 511 | 487, 463 |
| 2 ps, reltol 2e-3 | 2.76 ps, 3.15 mV | 1.45 ps, 2.74 mV | 503 | 464, 454 |
| 2 ps, reltol 1e-3, trtol 1 | 1.88 ps, 1.97 mV | 1.17 ps, 1.95 mV | 614 to 709 | 689, 592 |
| 1.5 ps, reltol 2e-3 | 1.19 ps, 1.32 mV | 0.61 ps, 1.16 mV | 670 | 578, 551 |
| 1.4 ps, reltol 2e-3 | 0.85 ps, 1.04 mV | 0.46 ps, 0.90 mV | 717 | 533, 492 |
| 1.25 ps, reltol 2e-3 (chosen) | 0.51 ps, 0.60 mV | 0.27 ps, 0.52 mV | 803 | 580, 544 |

The error goes as the square of the step (0.90 ps/ps² at tt), so 2 ps, where the lane ran before, put the strobe 2.7 ps late at tt against the converged edge. Tightening the truncation-error tolerance (trtol 1) cost more Newton iterations than a smaller step and still missed at tt. reltol 2e-3 against 1e-3 moved nothing by more than 0.05 ps. The runs shared the machine, ten at a time, so the CPU figures carry about 10 % of load. 1.4 ps would hold at tt and ss with 0.15 ps to spare and was not taken, because ff, with faster edges, was not run. The strobe path's characterisation runs at the same 1.25 ps (`STROBE_TMAX` in `fundq/characterise.py`), because at 2 ps the delay line alone sat 1.5 to 2.5 ps off a 1 ps run.

## Segments

The counted run is split into segments that start on a word boundary and run side by side, one ngspice thread each (`fundq.bench.segment_plan`). Segment k runs the deck of a whole lane from rest with every stream (the victim's PRBS7 and each aggressor's sequence) advanced by 128k bits of its own sequence, so its lead-in bits are the bits before its own counted words and the channel holds the same history as in one long run. Each segment has the same timing: div8 restarts on div_en at word 2, the first two words after the restart are dropped, and the next eight are compared at the trained slip. The channel's pulse tail beyond 24 UI is 0.03 mV, so a compared bit needs 24 bits of the sequence before it to carry the ISI of a long run, and a segment whose first compared bit comes earlier fails. With one dropped word the first compared bit was bit 18 at ss (see "First compared bit inside the channel's memory"), so two are dropped. The eye folds the 128 UIs after 3.4 ns of every segment, and the energy is counted over the same UIs.

The segments are joined only when they are in step: each must find its first word at the same bit of its own streams, each must have found its aggressors' own bits at their pads, and each must start 128 bits after the one before. Otherwise the bench fails. `tests/test_segments.py` runs the channel with its victim and aggressors as two segments and as one run over the same bits: the receive-pad voltage at the middle of every counted UI agrees within 0.5 mV with the same decisions, and a segment whose victim or either aggressor starts out of step by 1, 3 or 16 bits is seen (4.7 mV, 5.2 mV and 325 mV against 0.03 mV in step). On transistors, `python3 -m fundq.segcheck --corner tt` (`make segcheck`) ran the lane at the trained codes as two segments of two words and as one run over the same 64 bits (schematic, 1.25 ps, seed 1, one word dropped after the restart as the lane had it then): none of the 32 decisions of either segment differs, the slicer input agrees within 0.081 mV and the strobe edges within 0.044 ps. That run took 902 CPU s for each 6.72 ns segment and 1261 CPU s for the 9.39 ns run, about 134 CPU s a simulated ns with eight runs on the eight cores.

A segment lasts until div8's restart, 0.7 ns for the first ck8 edge after div_en (0.38 ns at tt and 0.49 ns at ss), two dropped words and eight compared ones, 15.8 ns in all. Two segments of eight words cost less CPU than three or four shorter ones, because every segment pays for about 6 ns of lead-in. Each bench asks for at most two ngspice threads at a time (a third of the cores for each lane corner), and every ngspice run of the project takes one of as many lock files as there are cores (`fundq.spice.core_slot`), so the benches together never run more ngspice threads than the machine has cores.

## Cost

The architecture asks for CI within 50 minutes on 8 cores and a lane bench within 30. Three lanes were tried against that, each measured:

| attempt | lane, a corner | CI |
|---|---|---|
| breakless stimulus at the old 2 ps step, one run | 505 time points a ns against 850 with PWL, 0.6 times the CPU a ns; not taken, because the strobe edges sit 2.7 ps off a 1 ps run at tt | not run |
| 1.25 ps, reltol 2e-3, two segments of one dropped and eight compared words (14.75 ns) | segments 1850 to 2122 CPU s; failed its own check, the first compared bit inside the channel's 24 UI memory | not run |
| 1.25 ps, two segments of two dropped and eight compared words (15.8 ns), ngspice runs held to the cores | 4878 to 5249 CPU s, 51 to 59 minutes of wall time | 71 minutes, 23,444 CPU s (clean-clone `.ci/run` of 008e279); 67 minutes, 23,090 CPU s (that of 25761dc, ZQ calibrated twice) |

The converged step costs 1.6 times the CPU a simulated ns of the 2 ps step, which takes back what the breakless stimulus saved, so a lane corner costs 1.1 times the CPU of the single 27.5 ns run before it (5249 s against 4679 s at tt), while its wall time is about half. Both targets stay open in `signoff/pending` (ci_time and lane_wall).

## Energy

| supply | what it feeds | share |
|---|---|---|
| Vtx_vdd, Vtx_vddq | DQ serializers and pre-driver, driver | 1 |
| Vtx_buf | clock buffers of the DQ serializers and the byte buffers | 1 |
| Vrx_vdd, Vrx_vddq | slicers, delay line, div8, demux8, DQ termination | 1 |
| Vs_vdd, Vs_vddq | strobe serializer, pre-drivers and drivers, strobe termination, dqs_rx | 16 |
| Vs_buf | clock buffers of the strobe serializer | 16 |

The strobe serializer has clock buffers of its own, driven by the same bench sources as those of the DQ serializers. The logic's enables, the FIFO loads and the other bits' delay-line inputs are on bench supplies and are not counted.

## Results

Every figure below comes from ngspice on the kit's models (schematic, with estimated wire loads and the mismatch draw of seed 1), except the model figures, which come from the model's replay.

| run | corner | figures | CPU |
|---|---|---|---|
| bench lane in the clean-clone `.ci/run` of 008e279: trained codes, two segments of 15.8 ns at 1.25 ps, 256 bits compared, 416 sent | tt | 0 errors, slip trained and found 15, eye 175.3 mV, 0.808 UI, 0.551 UI at 100 mV, 0.377 pJ/bit, model eye 181.7 mV and 0.826 UI (3.6 % and 2.2 %) | 5249 s (segments 2287 and 2268 s, transmit pass 101 s), 55 minutes of wall time with every bench running |
| the same | ss | 0 errors, slip 15 and 15 at delay code 43, eye 158.2 mV, 0.792 UI, 0.483 UI at 100 mV, 0.339 pJ/bit, model 169.3 mV and 0.823 UI (7.0 % and 3.9 %) | 4878 s (segments 2103 and 2102 s), 51 minutes |
| the same | ff | 0 errors, slip 15 and 15 at delay code 60, eye 188.6 mV, 0.812 UI, 0.595 UI at 100 mV, 0.436 pJ/bit, model 192.6 mV and 0.829 UI (2.1 % and 2.1 %) | 5249 s (segments 2229 and 2354 s), 59 minutes |
| bench lane in the clean-clone `.ci/run` of 25761dc, as above with ZQ calibrated twice | tt, ss, ff | 0 errors in 256 bits at every corner, slips 15 and 15; eyes 175.3, 158.7 and 188.6 mV, 0.81, 0.79 and 0.81 UI; ss at ZQ codes 56 and 50, 0.341 pJ/bit, model 6.8 % and 3.8 % | 5157, 4910 and 5227 s |
| bench lane, trained codes, two segments of one dropped and eight compared words, 14.75 ns | ss | 0 errors in 256 bits at slip 14, then failed on its own check (first compared bit 18, see Failures) | 4265 s (segments 1850 and 1870 s) |
| the same | ff | 0 errors in 256 bits at slip 15 at delay code 60, then failed on the same check (first compared bit 17) | segments 2092 and 2122 s |
| `python3 -m fundq.bench lane --corner tt`, trained codes (pd 23, pu 18, Vref 32, trims -8 and -8, delay 18, slip 15, tap 1), 344 bits sent, 17 words | tt | 0 errors in 272 bits compared, slip trained 15 and found 15, eye 174.3 mV, 0.807 UI, 0.549 UI at 100 mV, aggressors at 42 and 85 bits and 0.1 ps from the victim, 0.376 pJ/bit (0.99 fJ of it the DQ clock and byte buffers, 0.05 fJ the strobe's share of its own), model eye 180.8 mV and 0.826 UI (3.7 % and 2.3 % from the lane) | 4679 s (counted run 4045 s, transmit pass 83 s) |
| the same at ss | ss | did not run: the characterisation of the strobe path failed at delay code 96 (edge counts at the delay-line output), so there were no trained codes | 503 s |
| transmit pass alone (`fundq.bench.simulate_lane` with `transmit=True`, stand-in codes, 3.4 ns) | tt | serializer to pad 89.7 ps (1.08 UI), aggressor source to pad 4.85 ps | 85 s |
| the same | ss | serializer to pad 113.4 ps (1.36 UI), aggressor source to pad 5.60 ps | 81 s |
| whole lane, 3.4 ns, aggressors quiet, stand-in codes with trims +5 and -9 | tt | deck with seven-bit trims and the mismatch draw runs, serializer to pad 89.7 ps (the transmit pass alone agrees within 0.01 ps) | 445 s |
| `python3 -m fundq.bench lane --stand-in --bits 64 --corner tt` (10.2 ns, 3 words, 48 bits compared) | tt | 0 errors in 48 bits, slip found 14, eye 194.6 mV, 0.81 UI, 0.57 UI at 100 mV, aggressors at 42 and 85 bits and 4.9 ps behind the victim (before the aggressor's own delay was taken out), 0.361 pJ/bit of which 1.0 fJ is the DQ clock and byte buffers | 1320 s |

A run of a few hundred bits proves no low error rate. The short stand-in run's eye covers 80 UI only. The slip in the table is in the logic's form (the run printed 2 in the form used before). At ss the codes moved from delay code 75 and slip 14 to code 43 and slip 15 once the strobe path was characterised at 1.25 ps instead of 2 ps.

## Failures

### Behavioural lane did not simulate

The lane was first run with every cell replaced by its behavioural twin. The twins of demux8 and div8 hold their state on capacitors charged by B-source currents, so their storage nodes have no DC path while the clock gate is off, and the operating point stopped on a singular matrix. The delay-line twin, whose stages are tanh comparators with 20 mV of transition width, drove the time step to femtoseconds. The lane was then closed one block at a time on the transistor cells.

### No operating point

With about 3000 BSIM-CMG devices the operating point spent minutes in gmin stepping without converging. The kit's BUFx2 source drivers made it worse. Every bench source now drives its block through a kit inverter, with the source written inverted, and the transient starts from rest (`uic`). The reference is given an initial condition at the ladder's tap voltage, because its decoupling capacitor would otherwise take several nanoseconds to charge.

### Simulation time

The first full deck carried whole delay lines for the other fifteen bits on the strobe wire, about 8800 devices, and took 0.6 s of CPU a time step. Each of the other bits is now its delay line's one-fin input inverter with a small load, which is the load the wire sees. DQSB takes the inverse of the DQS stream through the post path of its own pre-driver. The time step is limited to 2 ps.

### Termination on the wrong legs

In the first run the receiving driver enabled pull-up legs 4 to 6 instead of 0 to 3, so the line was terminated by 80 Ω. The gp ports of legs 0 to 3 are now tied low and those of legs 4 to 6 high, in the DQ and both DQS terminations.

### Eye latency range

The eye measurement was first asked to try latencies up to 16 UI, which reach before the first bit sent for a window that starts 12 UI after it. The range is now 0 to 7 UI.

### Aggressor offsets one bit off

The first lane placed the aggressor sources by the fractional phase of the victim's transmit pad crossings and left out the whole UI from the serializer to the pad (1 UI at tt). Each aggressor reached the far end one bit ahead of its place, so the neighbours ran at offsets of 43 and 86 bits instead of 42 and 85. The aggressors are now placed by the whole measured delay, less their own source-to-pad delay, and the counted run reads both aggressor pads against the victim's PRBS7. It fails unless the offsets are 42 and 85 and the aggressor edges lie within 0.1 UI of the victim's.

### Timing pass

The first lane chose its delay code by a 5 ns timing pass at code 0, which is no training and cost about ten CPU minutes a corner. It is gone. The lane takes the trained delay code, and the transmit pass that replaces it costs about 100 CPU seconds at tt because it holds only the transmitter and the channel.

### Word latency one strobe cycle off at ss

The clean-clone `signoff run` of 93104ba ran the lane at ss at the trained codes (delay code 75, slip 14). The eye at the slicer input was open (158.0 mV, 0.79 UI, schematic, 272 bits compared), and the checker found every bit right at slip 0, but it compares at the trained slip 14, so it counted 136 errors. `make wires2x` on the same commit gave the same at ss with doubled wires (delay code 112, trained slip 14, found slip 0, 136 errors, 155.5 mV). Slip 14 and slip 0 differ by 2 bits, one strobe cycle, so the word boundary on transistors sits one strobe cycle from the model's. At tt and ff the trained and found slips agreed, with single and with doubled wires.

The model's div8 takes its enable at the rising edge of its own delayed strobe, with no clock insertion and no set-up time, while the transistor div8 samples the enable through its two synchroniser flops, whose master closes when ckc rises, some 15 to 30 ps after the strobe edge at ss (div8 notes). In the ss run at code 75 the lane's enable rose within about 10 ps of a rising edge of clk_e (read from the run's waveforms and its enable source), where the two can disagree. The lane raises div_en at a fixed phase of the word clock, so where that edge falls against the delayed strobe depends on the delay code.

That is not the whole cause. A trial outside signoff, with the model's div8 sampling its enable 20 ps after the strobe edge, trained on the parameter file of the same run again gave code 75 and slip 14 (model). So either the model's enable and the lane's enable do not sit at the same phase of the strobe, or the restart differs elsewhere. Note that an enable edge this close to a strobe edge leaves the restart to a few picoseconds of path delay, and the model holds the strobe path only within 5 ps of the transistors, so no model can be relied on to pick the same edge there. The lane restarts div8 once at its start and takes the slip that training measured after the model's last restart, so the two restarts must fall on the same edge. Not repaired yet. A second trial, outside signoff on each corner's parameter file of the run, printed the enable edge of bit 0 at the model's last restart in training: 141.0, 58.5 and 142.4 ps after the model's div8 clock edge at tt, ss and ff (model). In the lane the enable source crosses mid-swing 95.7, 156.0 and 108.5 ps after a rising edge of clk_e at tt, ss and ff, and its inverter adds a few picoseconds, so the lane's enable sits about 30 to 60 ps earlier in the strobe cycle than the model's. That is about the serializer-to-pad latency that the lane's transmit pass measures (89.6, 113.3 and 75.7 ps) less the enable's own launch delay in the lane (about 45 to 55 ps): the model's pulse tables start at the transmit pad and hold no serializer latency, while the lane launches div_en at the word clock's phase before that latency. At ss the shift moved the lane's enable onto a strobe edge. The proposed fix is in the lane: launch div_en at the same phase against the data at the transmit pad as the model's logic does, which means about 30 to 60 ps later than now (the measured transmit delay less the enable's own launch delay), so that the lane restarts div8 at the phase of the training's last restart. Fix: `Timing.t_en8` in `fundq/lane.py` now launches div_en on the receive side's word clock, which stands the transmit pass's serializer-to-pad delay after the transmit clock, as the model's word clock stands 10 UI before its first bit at the pad. From the figures above, that moves the lane's enable source to 145.3, 62.6 and 144.2 ps after a clk_e rise at tt, ss and ff, against the model's 141.0, 58.5 and 142.4 ps; the remaining 2 to 4 ps is about the enable's own inverter, and the edge stands at least 20 ps from every strobe edge. The clean-clone `signoff run` of 5e24d82 then received every bit at the trained slip at every corner (schematic): tt 0 errors in 272 bits, slip 15 trained and found; ss 0 in 256, slip 14 and 14; ff 0 in 272, slip 15 and 15. The ss run compares one word fewer than before, because at slip 14 its last word ends after the run; 256 bits still meet the 254 of the row. `make wires2x` on the same commit gave the same with doubled wires: tt 0 in 272 (slip 14 and 14), ss 0 in 256 (14 and 14), ff 0 in 272 (15 and 15).

### First compared bit inside the channel's memory

The first segmented lane at ss (trained codes, seed 1, two segments of one dropped and eight compared words, 14.75 ns each, schematic) received every bit at the trained slip 14, 0 errors in 256 bits, but failed its own check: the first compared bit was bit 18 of each segment, so its ISI lacked the 6 earliest bits of the channel's 24 UI memory (the pulse tail beyond 18 UI sums to 0.20 mV at ss, by the characterised pulse table). The strobe settles about 1.9 ns after the clocks start at ss, so div_en cannot come a word earlier. Fix: two words are dropped after the restart, which puts the first compared bit at bit 34 and costs 1.33 ns a segment.
