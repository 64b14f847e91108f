# Odd strobe edge: serializer split and duty-cycle adjuster

The even and the odd slicer of a bit share one delay code, so a duty-cycle error anywhere between the DQS serializer and the slicer clock pins puts the two slicers at different places in their eyes. Each bit therefore has a duty-cycle adjuster (circuits/dca.sp) between its delay line and its slicer clocks. It moves the odd clock edge against the even one in 16 monotonic steps, and deskew trains it so that each slicer sits at the centre of its own eye.

## Serializer odd-UI shift

The characterisation now runs the DQ serializers and the DQS transmitter on the lane's mismatch draw (instances xser, xmain, xpost, xsers, xmains, xpres, xdrvs, xpresb and xdrvsb, the names they have in the lane). The DQS serializer has clock buffers of its own and its byte tied to the strobe pattern, and it drives the DQS and DQSB pre-drivers and drivers into 50 Ω bench terminations at the first lane's driver codes, as in the lane. ser_odd_ps holds how much later the odd UIs of a byte leave than the even ones, DQ first and DQS second. The DQ shift is read behind a load inverter on the serializer's output, the DQS shift at the crossing of the pair at the pads.

In the model, every odd UI of a DQ lane is launched ser_odd_ps[0] late and every odd UI of the strobe ser_odd_ps[1] late. These two shifts act differently. A late odd DQ UI lengthens the even UI before it and shortens itself, so both eye centres move by half the shift and only the eye widths differ. A late odd strobe UI moves the odd slicer's clock edge alone, and this is the split that the adjuster removes.

| corner | DQ odd shift | DQS odd shift | DQ jitter p-p |
|---|---|---|---|
| tt | -0.53 ps | 0.28 ps | 3.90 ps |
| ss | -1.64 ps | 3.16 ps | 7.28 ps |
| ff | -0.04 ps | -0.42 ps | 4.43 ps |

These are schematic figures from `python3 -m fundq.characterise --corner C` at commit 0a53aba, seed 1, wirescale 1. ser_jitter_pp_ps is still read on the serializer output and still holds the shift, so the model's spread is a little pessimistic.

## Adjuster circuit

| port | direction | use |
|---|---|---|
| ine | input | delay line out |
| ino | input | delay line outb |
| code0..code3 | input | adjuster code, 0 to 15, 8 is mid-scale |
| oute | output | even slicer, div8 and even demux8 clock (clk_e) |
| outo | output | odd slicer and odd demux8 clock (clk_o) |

Each side is a chain of four inverters. The first two carry switched gate loads on their outputs, one binary-weighted load per code bit on each node, and the last two drive the clock load as the line's output stage did. The even side is the same chain with its switches tied as at code 8, so that both sides have the same devices and code 8 adds no duty-cycle error by construction. Both outputs move together through the fixed delay, and div8 and both demux8 sit behind the adjuster with the slicers, so the slicer-to-demux8 timing is unchanged. Only the odd demux8 moves against ck8, by the adjuster's shift.

The loads weigh more than their gate fins suggest. Each load node carries a wire of its own, a switch hides part of a large load, and a load added on top of others adds more delay than it does alone. The fins were set at ss in two passes. With 1, 4, 9 and 20 fins the steps alternated between 0.4 and 2.4 ps. With 1, 6, 13 and 26 fins the step from code 7 to 8 fell to -0.66 ps. The drawn loads are 1, 5, 12 and 29 fins behind switches of 1, 2, 3 and 6 fins.

The characterisation runs benches/char_dca.sp on the lane's draw of xdca. Kit inverters drive a complementary 6 GHz strobe into both inputs, the code steps once every three strobe cycles, and the last cycle of each code is measured with the lane's clock loads on both outputs. dca_even_ps is the even side's rising delay, dca_odd_ps the odd side's rising delay at each code (the parameter file refuses a table that does not rise).

| figure | tt | ss | ff |
|---|---|---|---|
| smallest step | 1.17 ps | 1.30 ps | 0.98 ps |
| largest step | 2.34 ps | 2.61 ps | 2.28 ps |
| shift at code 0 | -14.4 ps | -18.9 ps | -11.8 ps |
| shift at code 15 | +10.8 ps | +14.2 ps | +8.7 ps |
| odd less even at code 8, rising | -1.11 ps | -1.61 ps | -0.80 ps |
| odd less even at code 8, falling | +0.39 ps | +0.54 ps | +0.37 ps |

Shifts are against the even side's delay. The figures come from the same characterisation runs as the table above (schematic, commit 0a53aba, seed 1, wirescale 1), and the runs of c72873d gave the same. One delay code is 1.18 to 1.21 adjuster steps at the three corners.

The adjuster is not yet a signoff cell, so benches/lane.sp and benches/char_dca.sp include circuits/dca.sp themselves, and the characterisation and the lane draw its mismatch from that file.

## Training

During the sweep every adjuster stands at code 8. Beside the bit's PRBS7 checker, each bit checks the even bits and the odd bits of each counted word against their own past. The sequence taken every other bit is the same PRBS7 sequence, so each slicer's bits follow the recurrence alone, and the check needs no seed. This matters because the bit's checker seeds from both slicers' bits: an error of one slicer during seeding shows as errors on both, so its flags cannot tell the slicers apart. For each slicer, deskew keeps its own run of passing codes that holds the bit's widest run, as the sum of its first and last codes. The bit's code is then the even slicer's centre, and the adjuster code is 8 plus 5/8 of the odd centre less the even centre in half codes, rounded and held to 0 to 15. A split of more than a whole range beyond the adjuster's pairs runs of different UIs. The bit then keeps the centre of its own run and the adjuster stays at 8, as it does when you set CTRL odd_hold.

The addition is not small. A plain Yosys mapping of dq_bit onto the kit's slow RVT libraries (synth, dfflibmap and abc, not the flow) gives 2,225 cells for the logic before the adjuster (03f8396) and 2,627 with it, 402 more. About 60 of them are flops: the two 7-bit histories, each slicer's run start and centre sum, the adjuster code and the wider write data. The flow itself was not run.

## Model

The line model delays each rising edge again by dca_even_ps and each falling edge by dca_odd_ps at the bit's code, so the slicers, div8 and both demux8 instances take their clocks behind the adjuster as drawn, and each slicer samples its pad voltage its clock-to-sample delay after that edge. The slice model asserts the code range.

In the first version only the slicers' sampling instants were moved by the adjuster, while div8 and demux8 ran on the line's edges. The model then framed the words 24.7 ps of the adjuster's delay earlier against the data than the transistors do. In the clean-clone CI run of fc3adf4 the lane at ff trained a slip of 13 while its words fitted at 15, so the compared words failed, with 0 errors at the found slip (tt and ss trained 14 and found 14). With div8 and demux8 behind the adjuster, training on that run's ff, tt and ss parameter files gives slips 15, 14 and 14 at unchanged codes (model, outside signoff, commit 820cafe), and the lane at ff on 820cafe (`signoff sim signoff/fundq.toml lane --corner ff`, schematic, seed 1) compared 256 bits with no error at a trained and found slip of 15.

## Logic bench

Two cases move the strobe's odd UIs so that the odd slicers sample 12 ps later in their own eyes than the even ones, on top of the corner's own split. odd_split trains with the adjusters and requires every bit's two slicers within 0.05 UI (4.2 ps) of each other against their own centres. odd_split_hold trains with CTRL odd_hold set and requires them farther apart than that. Each runs with 8 words a code.

| corner | odd_split, worst apart | adjuster codes | odd_split_hold, worst apart |
|---|---|---|---|
| tt | 3.2 ps | 0 to 2 | 10.1 ps |
| ss | 3.9 ps | 3 to 6 | 9.2 ps |
| ff | 1.5 ps | 0 to 2 | 10.8 ps |

These come from the model (Verilator, seed 3) on the parameter files of commit 0a53aba, with `python3 -m fundq.model logic --params model/params/C.txt`, 96 checks at each corner. The two cases add 7.3 CPU s to the bench, which took 55.5 CPU s at tt with its build. In the cold case the trained adjuster codes are 7 to 10 at tt, 7 to 9 at ss and 8 to 11 at ff, and the worst bit's slicers sit 4.0 ps (tt), 2.6 ps (ss) and 2.6 ps (ff) apart against their own centres.

On the parameter files of 0a53aba the whole logic bench passed at tt and ff, and at ss one check failed, wake_drift.phases_spread, a check that the bench itself placed ck8 on both sides of the word clock's edge: bits 0 and 8 landed 1.4 and 9.4 ps before it, none after. No word was lost. On the parameter files of c72873d the same check failed at ff instead (8.2 and 0.2 ps, both after). The bench sets each bit's ck8 delay from the edge after deskew's final restart, so it depends on the trained codes. On the parameter files of 97c4bf8 (with the strobe tree and the retimed demux8) wake_drift and odd_split pass at tt, ss and ff (bits 0 and 8 at 4.1 and -3.9 ps at ss), and the whole logic bench passes its 96 checks on the typical file (model, run outside signoff). Why the placement missed on the earlier files was not found.

## Failure: the DQS shift read on the serializer's output

The first version read the DQS shift behind a load inverter on the serializer's output, like the DQ one. At ss it gave 17.7 ps on the lane's draw (22.7 ps with no mismatch, 5.8 ps on seed 7). In the model that made the strobe high for about 101 ps and low for about 66 ps, and every trained case at ss fired slicer.clock_phase (a phase of 62.2 ps against 0.75 UI, 62.5 ps) about 38,000 times. The cause was the point of measurement: at ss the serializer's output swings only 0.20 to 0.58 V with the strobe pattern and stalls near mid-swing while one window hands over to the next, so its crossing moves with the threshold of whatever reads it. A run of the DQS transmitter alone at ss (serializer, both pre-drivers and drivers, 50 Ω terminations, seed 1) gave 3.4 ps at the crossing of the pair at the pads. The fix reads the DQS shift there, in the characterisation's own bench, which gives 3.16 ps at ss. The serializer's slow hand-over at ss remains, and the pre-driver's threshold now decides how much of it reaches the pads.

## What was not run

No transistor lane, blocks bench or signoff row ran with the adjuster. The adjuster's delays come from its own char bench only, with the line's outputs replaced by kit inverters. The strobe tables are still measured with the slicer, div8 and demux8 gate loads on the line's outputs, where the lane now has the adjuster's input (6 and 10 fins against 20 and 16 fins).
