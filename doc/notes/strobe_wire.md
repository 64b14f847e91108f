# Strobe tree

dqs_rx sits in the middle of the slice's row of pads, between the DQS and DQSB sites, and its strobe reaches the 16 delay lines through a balanced tree of repeaters (circuits/dqs_tree.sp). Every bit sees the same four SLVT inverters and the same length of trunk and branch, so the bits differ only by their place on a short fishbone. Four inversions keep the strobe in phase with dqs, and because every edge passes two PMOS pull-ups and two NMOS pull-downs, the P to N ratio of a stage cancels against the next and the tree adds almost no duty-cycle error.

## Floorplan estimate

The row holds 18 I/O sites at a 60 µm pitch (DQ0 to DQ7, DQS, DQSB, DQ8 to DQ15), 1.08 mm in all. The tree is routed on M6. The asap7 platform of OpenROAD-flow-scripts gives M6 11.9 Ω/µm and 0.176 fF/µm at its 32 nm minimum width, which is 0.38 Ω a square. The kit gives no area capacitance, so a wider wire is estimated to add 0.3 fF/µm² of plate capacitance to the half-filled layers above and below.

| wire | width (µm) | R (Ω/µm) | C (fF/µm) | length from the root (µm) | sections |
|---|---|---|---|---|---|
| trunk, two halves | 0.5 | 0.76 | 0.317 | 300 | 75 µm |
| branch, four | 0.25 | 1.52 | 0.241 | 120 | 60 µm |
| fishbone, four | 0.128 | 2.97 | 0.205 | 30 (inner bit) or 90 (outer bit) | 30 µm |

The tree holds 1,800 µm of wire and 453 fF at wirescale 1. Every wire capacitor is scaled with wirescale and cscale, and every resistor with rscale. A single spine driven from the middle was ruled out by the estimate. Each half of it is 510 µm, whose distributed RC alone is about 50 ps at ss with doubled wires even at 1 µm width, and the one driver would have to swing about 1.1 pF.

## Repeaters

| stage | place | fins N/P | drives |
|---|---|---|---|
| root | beside dqs_rx | 192/240 | both trunk halves to 150 µm |
| trunk repeater, two | 150 µm from the root | 128/160 | the trunk's outer 150 µm |
| byte repeater, two | middle of each byte | 160/200 | two branches and two group repeaters |
| group repeater, four | middle of each group of four bits | 96/120 | a fishbone and four delay lines |

The sizes were set at ss with doubled wires, where an SLVT fin gives 35 µA (N) and 29 µA (P) and the tree's wire is 2.4 times its typical capacitance. The root is no larger because a larger root only slows dqs_rx, whose own driver is unchanged.

In the lane and in the characterisation, the lane's bit is bit 0, an outer bit, and the other fifteen bits are their delay lines' input inverters. The tree is drawn with the lane's mismatch seed under the instance name xtree, so the model and the lane carry the same offsets.

## Results

All figures are from the schematic. The tree alone comes from the dqs_rx bench at commit 177b973, without mismatch (`python3 -m fundq.spice benches/dqs_rx.sp --corner CORNER`, with FUNDQ_WIRESCALE=2 for doubled wires), driven by 0.35 to 0.60 V at 6 GHz with 20 ps edges. Its duty-cycle error is high time minus low time at the far bit less the same at the receiver's output, and its skew is the arrival at bit 0 (furthest) less that at bit 1 (nearest).

| figure | tt | ss | ff | tt, wirescale 2 | ss, wirescale 2 | ff, wirescale 2 |
|---|---|---|---|---|---|---|
| tree delay (ps) | 42.9 | 62.4 | 30.4 | 69.1 | 100.9 | 46.8 |
| tree's duty-cycle error (ps) | 0.47 | 0.34 | 0.62 | 0.12 | 0.84 | 0.29 |
| skew, bit 0 against bit 1, rising (ps) | 1.70 | 2.43 | 1.09 | 3.40 | 4.85 | 2.17 |
| receiver and tree power (µW) | 2351 | 2376 | 2456 | 3836 | 3874 | 3798 |
| parked power (µW) | 1.65 | 12.5 | 0.89 | 1.68 | 12.5 | 0.91 |

Before the tree, the same bench gave 117 µW at tt and 0.08 µW parked. One sixteenth of 2.35 mW is 12 fJ a bit at 12 Gb/s. The falling skew is within 0.07 ps of the rising one.

The strobe path from the channel's DQS far end comes from the characterisation (`fundq.characterise.measure_strobe`), seed 1, with the lane's mismatch draw. The rows at wirescale 1 are those of the committed parameter files, made at b991b8e from a clean tree. The rows at wirescale 2 were run at 177b973, whose characterisation inputs are the same. The figures before the tree were run at 03f8396.

| figure | tt | ss | ff | ss, wirescale 2 |
|---|---|---|---|---|
| pad to wire end, rising, before (ps) | 43.3 | 61.3 | 33.1 | 72.6 |
| pad to wire end, rising, after (ps) | 86.3 | 120.9 | 65.5 | 171.3 |
| duty-cycle error at the wire end, fall less rise, before (ps) | -0.92 | -1.10 | -1.02 | -1.20 |
| duty-cycle error at the wire end, fall less rise, after (ps) | -1.33 | -1.72 | -1.02 | -2.59 |
| dqs_rx settle, after (ns) | 0.159 | 0.194 | 0.061 | 0.243 |
| even clock at code 0, before (ps) | 254.6 | 351.5 | 197.8 | 406.0 |
| even clock at code 0, after (ps) | 296.9 | 409.5 | 229.8 | 508.2 |

At tt and ff with doubled wires, the path at code 0 is 357.7 ps and 265.6 ps, with duty-cycle errors of -2.03 ps and -1.53 ps. Before the tree, doubled wires left the strobe wire at 1x, so the ss column's earlier figure is not a doubled wire.

The insertion delay at the trained code is read from the committed tables at the code that training on the model (seed 3, as the blocks bench trains) gives bit 0. Before the tree, it was about 290 ps (tt), 541 ps (ss) and 291 ps (ff).

| corner | trained code, bit 0 | even clock (ps) |
|---|---|---|
| tt | 81 | 453.4 |
| ss | 51 | 537.0 |
| ff | 37 | 287.3 |

At tt the tree moves code 0 past the earliest eye centre that training found before, so deskew picks the centre one strobe period later, and 163 ps more of the delay line's drifting delay stands in the path. At ss and ff the trained delay hardly moves, because the codes fell by about the tree's delay.

The lane at ss (`signoff sim signoff/fundq.toml lane --corner ss`, seed 1, wirescale 1) was run on the tree at 177b973 and, for comparison, on 03f8396 before it.

| figure | before (03f8396) | after (177b973) |
|---|---|---|
| errors in 256 bits | 0 | 0 |
| eye height (mV) | 162.6 | 162.6 |
| eye width (UI) | 0.798 | 0.798 |
| trained delay code, lane bit | 40 | 51 |
| receiver mask, even slicer (UI) | 0.360 | 0.379 |
| receiver mask, odd slicer (UI) | 0.442 | 0.492 |
| energy at ss (pJ/bit) | 0.340 | 0.354 |

The mask row (0.5 UI at ss) is missed before and after. The eye at 100 mV is 0.495 UI wide at its best phase in both runs, so no sampling instant can meet it.

The blocks bench at ss (`signoff sim signoff/fundq.toml blocks --corner ss`, commit 8db11d6, seed 1, wirescale 1) met every row, with 0 failed training checks, a cold training of 11.5 µs, a wake of 24 ns and a dqs_rx settle of 0.194 ns. The logic bench on the new typical parameters gave 0 failures in 83 checks.

Not run with the tree: the lane and the blocks bench at tt and ff, the doubled-wire study, the strobe path over the offset bench's seeds, and the delay bench.

## Design notes

These are the failures met on the way, with cause and fix.

- A first tree with a 48/60-fin root swung its trunk only from 0.16 to 0.48 V at ss with doubled wires. The trunk's capacitance at that corner is 2.4 times its typical value, against 35 µA an SLVT fin. The fix was the four levels above, with 96 to 240 fins a stage.
- The strobe path at ss with doubled wires lost the first pulse of each burst at the wire end, and at code 127 the second one too, so the characterisation stopped. After a park, the channel delivers a first DQS pulse of 61.5 ps, dqs_rx narrows it to 43.8 ps, and the tree, whose inner nodes did not reach the rails, dropped it and narrowed the next one from 70.7 to 50.1 ps. The trunk was widened to 0.5 µm and the repeaters enlarged, after which the second pulse passes at code 127. The characterisation now accepts a lost first pulse at the wire end, as it already did at the slicer clocks, counts it in strobe_first_pulse_lost_codes, and still times only the last, whole cycle.
- At ss with doubled wires the wire end lags the pad by 171 ps, more than a strobe period, so pairing each wire-end edge with the latest pad edge before it would have read 4.6 ps. Each edge is now paired with a pad edge at least the burst's own delay, less half a period, before it.
- The dqs_rx bench's operating point failed at ff with the tree powered, after gmin and source stepping. The tree's supply is now held off for the operating point and stepped on with the transient.
- The dqs_rx bench's power-up check read 0.69 V at the tree's far end. With the supply stepped on from zero, the root couples the step onto the receiver's output for some 30 ps, and the far end stays high for some 60 ps until the low level has passed the four inverters. The check now reads the receiver's output from 50 ps.
