# Lane bench

The lane bench (`benches/lane.sp`, driven by `fundq/bench.py` and `fundq/lane.py`) puts one DQ bit and the whole strobe path into one ngspice transient: the transmitter from the bytes of the 16:8 stage to the pad, the channel with two aggressors, the receiver with its termination, reference, two slicers, dqs_rx, the strobe wire, this bit's delay line, div8 and both demux8. Every block is a transistor netlist. You run it with `make lane CORNER=ss`, or with `signoff sim signoff/fundq.toml lane --corner ss`.

## How a run goes

1. Codes. `fundq.blocks.blocks` trains the 16-bit model at the corner, and the lane takes the pull-down and pull-up codes, the Vref code, the even and odd slicer trims, the delay code, the slip and the tap from it. The bench fails when training is not available. Outside signoff, `python3 -m fundq.bench lane --stand-in` runs at the first lane's codes instead (leg codes from the leg search, Vref code 32, the delay code of the old timing pass, zero trims, and the slip found in the run). Such a run only exercises the deck. It prints `codes_trained = 0`, and none of its figures is the trained lane's.
2. Mismatch. One draw of 10 mV sigma (`delvtrand`) is placed on every device of the slice in the deck, including the kit inverters that stand for the slice's clock and byte buffers and the inputs of the other fifteen delay lines on the strobe wire. The seed is `SIGNOFF_SEED`, or 1 outside signoff. The draw of a device depends only on the seed and its instance path, and the instances carry the names that the characterisation uses (`xse`, `xso`, `xdqs`, `xdl`, `xdiv`, `xde`, `xdo`), so the model is trained on the same offsets that the lane carries.
3. Transmit pass. The DQ transmitter, its clock and byte buffers, the channel, the DQ termination and the aggressor sources run alone for 3.4 ns. Two delays are measured: from a bit's launch at the serializer to its edge at the transmit pad (the fraction of a UI from the pad crossings, the whole UIs from the pad's eye against the bits sent), and from an aggressor source's edge to its own pad crossing.
4. Counted run. The aggressor sources are placed by those delays, so that aggressor bit n crosses its pad with victim bit n. The near aggressor (dq0) then carries the victim's PRBS7 advanced by 42 bits and the far one (dq2) by 85 bits at the pads. The run is 3.5 ns of lead-in and 288 UI.
5. Model replay. `fundq.model.replay` drives the model's channel with the same victim and aggressor bits, the first bit at the transmit pad at the time the transmit pass found, and the lane measures the model's receive-pad voltage with the same window, latencies and bit grid as its own eye. The replay uses the parameter file that training wrote at the corner (`params.txt` in the blocks folder of the run). A stand-in run uses the committed file of the corner if there is one, and otherwise leaves the two error figures out, so their rows fail.

| figure | meaning |
|---|---|
| errors, bits | PRBS7 errors and bits compared at the trained slip, 16 bits a word |
| slip_trained_bits, slip_found_bits | slip from training, and the slip at which the words fit the bits sent best |
| eye_height_mv, eye_width_ui | eye of v(pad_rx) - v(vref), width at zero height |
| eye_width_100mv_ui | width over which the eye stays open by at least 100 mV |
| aggressor_near_offset_bits, aggressor_far_offset_bits | offset of each aggressor's stream against the victim's, read at the pads (42 and 85) |
| energy_pj_per_bit | every supply of the slice, the strobe side divided by 16 |
| transmit_delay_ps | serializer launch to transmit pad, from the transmit pass |
| model_eye_height_mv, model_eye_width_ui | the model's eye for the same bits |
| model_height_error_pct, model_width_error_pct | distance of the model's eye from the lane's, in percent of the lane's |
| codes_trained | 1 when the codes come from training |
| cpu_s | CPU seconds of the bench and its ngspice runs |

## Stimulus and timing

The bytes are launched 30 ps after each rising edge of the 1.5 GHz clock, like the flip-flops of the 16:8 stage. div8's enable (`div_en`) rises once, on the receive side's word clock, at the edge that starts word 2. The model's logic launches div_en on its word-clock edge, and the model's first bit reaches the transmit pad 10 UI after that edge; here the bits reach the pad the measured serializer-to-pad delay later than that, so the receive side's word clock stands that delay after the transmit clock (2.867 ns plus 89.6 ps at tt). The lane thereby restarts div8 at the phase of the training's last restart (see "Word latency one strobe cycle off at ss"). The strobe is toggling cleanly at the delay line's output from about 1.6 ns at tt, so word 1 would be too early.

The slip is the logic's (the BIT_b register): the latency in bits from the words sent to the words received, modulo one word. Received word bit 0 is therefore sent bit 16k - slip for some k.

## Checker

The checker compares every bit of every word at the trained slip and never reseeds. Received word 0 may start at any of the 32 sent bits that end 15 bits before the last bit that could reach it in time, and the trained slip leaves two of them. Of those two, the one that fits word 0 best is taken once, and every later word is compared there. A slip one bit off or swapped even and odd slicers therefore show as errors in about half of the bits, never as a new lock. The slip at which the words fit best over all 32 places is printed beside it.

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
| `python3 -m fundq.bench lane --corner tt`, trained codes (pd 23, pu 18, Vref 32, trims -8 and -8, delay 18, slip 15, tap 1), 344 bits sent, 17 words | tt | 0 errors in 272 bits compared, slip trained 15 and found 15, eye 174.3 mV, 0.807 UI, 0.549 UI at 100 mV, aggressors at 42 and 85 bits and 0.1 ps from the victim, 0.376 pJ/bit (0.99 fJ of it the DQ clock and byte buffers, 0.05 fJ the strobe's share of its own), model eye 180.8 mV and 0.826 UI (3.7 % and 2.3 % from the lane) | 4679 s (counted run 4045 s, transmit pass 83 s) |
| the same at ss | ss | did not run: the characterisation of the strobe path failed at delay code 96 (edge counts at the delay-line output), so there were no trained codes | 503 s |
| transmit pass alone (`fundq.bench.simulate_lane` with `transmit=True`, stand-in codes, 3.4 ns) | tt | serializer to pad 89.7 ps (1.08 UI), aggressor source to pad 4.85 ps | 85 s |
| the same | ss | serializer to pad 113.4 ps (1.36 UI), aggressor source to pad 5.60 ps | 81 s |
| whole lane, 3.4 ns, aggressors quiet, stand-in codes with trims +5 and -9 | tt | deck with seven-bit trims and the mismatch draw runs, serializer to pad 89.7 ps (the transmit pass alone agrees within 0.01 ps) | 445 s |
| `python3 -m fundq.bench lane --stand-in --bits 64 --corner tt` (10.2 ns, 3 words, 48 bits compared) | tt | 0 errors in 48 bits, slip found 14, eye 194.6 mV, 0.81 UI, 0.57 UI at 100 mV, aggressors at 42 and 85 bits and 4.9 ps behind the victim (before the aggressor's own delay was taken out), 0.361 pJ/bit of which 1.0 fJ is the DQ clock and byte buffers | 1320 s |

A run of a few hundred bits proves no low error rate. The short stand-in run's eye covers 80 UI only. The slip in the table is in the logic's form (the run printed 2 in the form used before).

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
