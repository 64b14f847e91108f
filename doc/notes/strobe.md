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

The delay line has its own note (Strobe delay line). Its out edges are in phase with the strobe at in, and outb is the complement of out. The odd demux8 hold margin above counts on an out-to-outb skew of 2 ps or less, which the delay bench checks as part of its duty-cycle figure.

## Design notes

These are the failures met while the blocks were brought up, with cause and fix.

- The operating point of the first delay line did not converge. The load capacitors sat behind switches that were off, so their nodes floated at DC. A pull-down on every load node, gated by the complement of the code, fixed it.
- The operating point still needed tens of seconds, or failed, with the thermometer decoder built as complex CMOS gates. The internal nodes of their series stacks float when both neighbouring devices are off. The decoder was rebuilt from transmission-gate multiplexers, in which one path is always on, so no node floats.
- With NMOS-only load switches the two strobe edges drifted apart by about 0.6 ps a code once segments were on (20 ps at code 32, tt). An NMOS switch passes a rising edge only up to a threshold below VDD, so the load is seen unequally by rising and falling transitions, and the slew difference accumulates along the chain. Transmission-gate switches fixed most of it.
- The behavioural flops of div8 and demux8 (B-source sample-and-hold latches) were too stiff. The first version stalled at femtosecond time steps, and with softer edges and leak resistors it still stopped at 1.02 ns with a time step too small. The behavioural div8 and demux8 are not usable yet.

## Results

dqs_rx is described in its own note. benches/rxdig.sp has not passed with either version of div8 and demux8. The transistor div8 and demux8 were first shown to work in the lane's timing pass at tt, where ck8 toggled and both words changed about 0.9 ns after each rising ck8 edge.
