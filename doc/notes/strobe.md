# Strobe receive path

The forwarded DQS pair enters dqs_rx, which drives one strobe wire across the slice. Each bit has its own delay_line on that wire. The line's out clocks the even slicer, the even demux8 and div8, and its outb clocks the odd slicer and the odd demux8. div8 makes the 750 MHz word clock ck8 from out, and both demux8 instances of the bit hand their words to the FIFO on ck8.

## Clock edges

Every edge below is an edge of the bit's own delay-line output. T is one strobe period (166.7 ps).

| block | edge | action |
|---|---|---|
| even slicer | out rising | evaluates the even bit |
| odd slicer | outb rising (out falling) | evaluates the odd bit |
| div8 | out rising | synchroniser and Johnson counter advance, ck8 follows after the flop and buffer delay |
| even demux8 | out falling | shifts d in, samples ck8 |
| even demux8 | out rising | loads the word, once in eight cycles |
| odd demux8 | outb falling (out rising) | shifts d in, samples ck8 |
| odd demux8 | outb rising (out falling) | loads the word, once in eight cycles |
| FIFO | ck8 rising | takes both words |

Each demux8 samples ck8 on its shift edge into two flops and loads its word register on the next rising edge of its own ck after it has seen ck8 fall. The load enable comes from flops only, so it is stable for a whole half cycle on either side of the load edge, and the word register never samples ck8 itself. The even demux8 samples ck8 half a period after div8 changes it. The odd demux8 samples ck8 on the out rising edge that launches it, so its hold margin is the clock-to-ck8 delay of div8 (about five gate delays) less the out-to-outb skew of the delay line (2 ps or less).

With ck8 rising after out edge 0, the even word loads on out edge 5 and the odd word half a period later. The FIFO must take the words on the ck8 rising edge, about 2.4 T after the odd load and 5 T before the next one.

## Word order

q0 is the earliest bit of each word. The 16-bit word in time order is even q0, odd q0, even q1, odd q1 and so on, so the even bit of each pair is the earlier one. A restart of div8 moves the word boundary by whole strobe cycles, which the trained bit slip takes up.

## div8

The enable is synchronised on out rising by two flops. While the synchronised enable is low, the four-flop Johnson counter is cleared and ck8 stays low. The first ck8 rising edge comes on the third out rising edge after the enable is seen. Every flop is static, so the count is held while the strobe is parked.

## Delay line

The code is binary at the port. code6 to code3 are decoded to 15 thermometer segments by transmission-gate multiplexers, and code2 to code0 stay binary. The line is a chain of 34 inverters. Each pair of inverters carries one segment, and the first pair carries the three binary loads, with the same load on both inverters of a pair, so the two strobe edges see the same delay. Every load is a capacitor behind a transmission gate, sized in whole units (one fin of switch and one unit of capacitance, including its wire), so a segment is exactly eight units and the code is monotonic by construction. Each idle load node is grounded by its own pull-down to avoid a floating node at the operating point.

out and outb come from a phase splitter, in which an always-on transmission gate stands in for the splitter inverter in the outb path.

## Design notes

These are the failures met while the blocks were brought up, with cause and fix.

- The operating point of the delay line did not converge. The load capacitors sat behind switches that were off, so their nodes floated at DC. A pull-down on every load node, gated by the complement of the code, fixed it.
- The operating point still needed tens of seconds, or failed, with the thermometer decoder built as complex CMOS gates. The internal nodes of their series stacks float when both neighbouring devices are off. The decoder was rebuilt from transmission-gate multiplexers, in which one path is always on, so no node floats.
- With NMOS-only load switches the two strobe edges drifted apart by about 0.6 ps a code once segments were on (20 ps at code 32, tt). An NMOS switch passes a rising edge only up to a threshold below VDD, so the load is seen unequally by rising and falling transitions, and the slew difference accumulates along the chain. Transmission-gate switches fixed most of it.
- The first sizing gave 4 ps a step at tt, which would have exceeded 5 ps at ss. The unit capacitance was reduced to 0.12 fF and the chain inverters were widened to six fins, which gives about 2 ps a step at tt.
- In the first full sweep at tt, the operating point failed to converge at 11 of the 128 codes (105, 107, 112, 115, 117, 120 and 123 to 127), and ngspice aborted those runs. The bench now starts every run from zero volts (uic) and holds the input pulse until the power-up ripple has left the line. Codes 105 and 127 were checked this way and agree with their neighbours, but the whole sweep has not been rerun in this form.
- The behavioural flops of div8 and demux8 (B-source sample-and-hold latches) were too stiff. The first version stalled at femtosecond time steps, and with softer edges and leak resistors it still stopped at 1.02 ns with a time step too small. The behavioural div8 and demux8 are not usable yet.
- A full 128-code sweep runs one transient for each code and takes far longer than a minute of CPU, because every BSIM-CMG evaluation costs about 8 µs and each run needs an operating point. You should run it as a long bench, not as a short CI check.

## Results

Delay line at tt, from the sweep with an operating point for each code (117 of the 128 codes ran, 110 adjacent pairs). Code 127 comes from the zero-volt start.

| figure | tt |
|---|---|
| delay at code 0 | 164 ps |
| largest step | 2.18 ps |
| smallest step | 1.44 ps |
| range, code 0 to 127 | 251 ps |
| out to outb skew | 1.25 ps |
| difference of rising and falling delay | 3.4 ps |

At ss and ff only codes 0, 8 and 64 were run in this bench. The mean step from code 0 to 64 is 3.1 ps at ss and 1.23 ps at ff. The rising and falling delays differ by 8.6 ps at code 64 at ss, and the skew at ss is 1.9 ps. The blocks bench sweeps every 16th code and code 127 at every corner, and measured a range of 251 ps at tt, 399 ps at ss and 158 ps at ff (`signoff sim signoff/fundq.toml blocks`), short of the 170 ps aim at ff.

dqs_rx is described in its own note. benches/rxdig.sp has not passed with either version of div8 and demux8. The transistor div8 and demux8 were first shown to work in the lane's timing pass at tt, where ck8 toggled and both words changed about 0.9 ns after each rising ck8 edge.
