# Strobe receive path

The forwarded DQS pair enters dqs_rx, which drives the strobe tree across the slice (Strobe tree note). Each bit has its own delay_line at a leaf of the tree, followed by its odd-edge adjuster (odd-edge notes). The adjuster's even output (out below) clocks the even slicer, the even demux8 and div8, and its odd output (outb) clocks the odd slicer and the odd demux8. div8 makes the 750 MHz word clock ck8 from out, and both demux8 instances of the bit hand their words to the FIFO on ck8.

## Clock edges

Every edge below is an edge of the bit's own delay-line output. T is one strobe period (166.7 ps).

| block | edge | action |
|---|---|---|
| even slicer | out rising | evaluates the even bit |
| odd slicer | outb rising (out falling) | evaluates the odd bit |
| div8 | out rising | synchroniser and Johnson counter advance, ck8 follows after the flop and buffer delay |
| even demux8 | out falling | shifts d in, retimes div8's early word clock ck8e |
| even demux8 | out rising | loads the word, once in eight cycles |
| odd demux8 | outb falling (out rising) | shifts d in, retimes ck8e |
| odd demux8 | outb rising (out falling) | loads the word, once in eight cycles |
| both demux8 | outb rising | sample ck8e |
| FIFO | ck8 rising | takes both words |

Each demux8 samples div8's early word clock ck8e, which leads ck8 by one strobe cycle, on the rising edge of outb, retimes it on its own shift edge, and loads its word register on the next rising edge of its own clock. The load enable comes from flops only, and the word register never samples a word clock itself. The demux8 notes give the race that this replaced.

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

## Characterisation

The model's strobe tables (strobe_even_ps and strobe_odd_ps) hold, for every delay code, the delay from the DQS crossing at the far-end pads to the rising edge of the even slicer clock (out) and of the odd slicer clock (outb). The characterisation builds them from two transients at each corner, run on the lane's own dqs_rx and delay-line instances with the lane's mismatch draw.

| run | deck | what it contains | what it gives |
|---|---|---|---|
| path | benches/char_strobe.sp | the channel ladder's far-end DQS pair replayed into dqs_rx, the strobe tree and the delay line, one burst at code 0 and one at code 127 | dqs_rx settle, its duty-cycle error, the pad-to-wire-end delay while DQS toggles, the whole path at codes 0 and 127 |
| line | benches/char_line.sp | the delay line alone with its slicer, div8 and demux8 gate loads, driven through the tree's last fishbone section (89 Ω) by one period of the wire end, recorded in the path run while DQS toggled | the line's rise and fall delays at codes 0 to 7, 56, 112, 120 and 127, one pulse a code after an unmeasured warm-up pulse |

Every code's delay is the path delay at code 0 plus the line's increment from code 0 to that code. The increment follows the line's structure: the binary loads sit on the first loaded pair and each thermometer segment on a pair of its own. The thermometer part (code / 8) is measured at levels 0, 7, 14 and 15 and is linear between them. Level 14 is needed because the last segment, next to the output stage, adds about 1 ps more than the others. The binary part (code mod 8) is measured at level 0 and used at every level, because the binary loads do not add (code 7 adds about 0.9 ps more than codes 1, 2 and 4 together at tt). Two checks guard the sum, and the characterisation fails on either:

| figure | definition | limit |
|---|---|---|
| strobe_add_error_ps | line alone at code 127 against the sum, worse edge | 1 ps |
| strobe_path_check_ps | path at code 127 against the sum, worse edge | 5 ps, the model's allowance for the strobe path |
| strobe_replay_error_ps | line alone against the line in the path at code 0 (printed only, the sum does not depend on it) | none |

In the blocks bench runs of the CPU table below, strobe_path_check_ps was 0.55, 0.63 and 0.47 ps at tt, ss and ff, and strobe_add_error_ps 0.09, 0.10 and 0.41 ps. The finished tables must also rise with the code, as the parameter file requires, so a line that steps back fails the characterisation.

Both runs use the same time step limit (2 ps at tt and ss, 1.7 ps at ff). The path at ff ran with 1 ps before. In a trial of the path alone at ff, 1.7 ps made code 0 slower by 1.2 ps (even) and 1.5 ps (odd) than 1 ps did and cut its CPU time from 76 s to 49 s. The lane itself runs with 2 ps.

To judge the sum alone, the delay bench's every-code output (`python3 -m fundq.delay --corner CORNER`, all 128 codes, schematic, on the line with binary gate loads of 3, 7 and 14 fins) was reduced to the codes above and summed again. The table gives the largest difference from the measured delay over all 128 codes and both edges, next to the linear interpolation between codes 0, 32, 64, 96 and 127 that the tables used before.

| corner | sum, worst miss (ps) | miss at code 127 (ps) | five-code interpolation, worst miss (ps) |
|---|---|---|---|
| tt | 0.36 | 0.11 | 1.52 |
| ss | 0.40 | 0.23 | 1.94 |
| ff | 0.34 | 0.14 | 1.26 |
| ss, wirescale 2 | 0.68 | 0.20 | 3.51 |

With wire loads doubled at ss that line stepped back by up to 0.6 ps at codes 8k + 7 to 8k + 8 (delay line notes), and the sum reproduces it, so its tables are not monotonic and the characterisation fails there. The line with binary gate loads of 2, 5 and 13 fins has not been checked at ss with wire loads doubled.

### CPU time

The blocks bench must stay under 10 CPU minutes a corner, because planted faults rerun it at every corner. The table gives the CPU seconds of each ngspice run in one `python3 -m fundq.bench blocks --corner CORNER` (schematic, seed 1, single wire loads) on a machine running about ten other simulations. The rest of the total is the Verilator build and training of the model.

| run | tt | ss | ff |
|---|---|---|---|
| channel (.ac and pulse) | 22 | 18 | 23 |
| slicer trip points | 81 | 54 | 73 |
| strobe path (ladder DQS, then path at codes 0 and 127) | 73 | 48 | 64 |
| delay line alone | 95 | 66 | 76 |
| div8 and demux8 (nominal and two search runs) | 128 | 95 | 120 |
| serializers | 52 | 34 | 39 |
| pulse responses | 18 | 15 | 13 |
| reference DAC | 49 | 22 | 49 |
| legs and impedance | 2 | 1 | 1 |
| blocks bench, total | 593 | 408 | 525 |

The same code took 473 s at tt in a run half an hour earlier, on the div8 before its clock tree was lightened, so the machine's load moves these figures by about a fifth and tt has little margin left. With wire loads doubled (`FUNDQ_WIRESCALE=2`) at tt the bench passed in 580 s, and the sum missed the path at code 127 by 0.30 ps. Against the earlier 1060, 1032 and 1232 s, the characterisation no longer repeats the nominal div8 and demux8 run inside the search, runs them for 13 and 12 strobe cycles instead of 20 (one word pair is enough to place the even word against the odd one), and ends the search of the demux8 sampling edge when it is bracketed within 12 ps (two runs) instead of 1.5 ps (five runs). demux8_margin_ps therefore carries up to 6 ps of error. The model uses it only to place its demux8's ck8 sample, which stays more than 15 ps from either strobe edge at every corner. The slicer trim is no longer measured at magnitude 32, because calibration with the lane's mismatch draw settles between magnitudes 4 and 16 at every corner and only passes through the larger codes. The strobe path runs two codes instead of five, and the line alone gives the rest.

### Design notes

- The first sum used codes 1, 2 and 4 alone for the binary part. Because the binary loads do not add, it missed the delay bench's output by up to 1.9 ps with single wire loads and 2.7 ps with doubled ones, no better than the interpolation. Every binary code is now measured.
- A comparison at ss between the sum and the five-code tables showed the line 3 ps short at code 126. The line's binary gate loads had been changed between the two runs, so the runs did not compare one circuit. A 250 ps wait between a code change and its pulse, tried at the same time, changed no increment by more than 0.01 ps, so codes settle within the 100 ps that the line run allows. The path now runs code 127 as well, so that every characterisation compares the sum with the path on one circuit.
