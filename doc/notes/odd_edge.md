# Odd strobe edge: serializer split and duty-cycle adjuster

The even and the odd slicer of a bit share one delay code, so a duty-cycle error anywhere between the DQS serializer and the slicer clock pins puts the two slicers at different places in their eyes. Each bit therefore has a duty-cycle adjuster (circuits/dca.sp) between its delay line and its slicer clocks. It moves the odd clock edge against the even one in 16 monotonic steps, and deskew trains it so that each slicer sits at the centre of its own eye.

## Serializer odd-UI shift

The characterisation now runs the DQ and the DQS serializers on the lane's mismatch draw (instances xser, xmain, xpost, xsers and xmains, the names they have in the lane). The DQS serializer has clock buffers of its own and its byte tied to the strobe pattern, as in the lane. ser_odd_ps holds how much later the odd UIs of a byte leave than the even ones, DQ first and DQS second. The shift is read behind a load inverter, because at ss the serializer output stalls near mid-swing while one window hands over to the next, and a crossing at VDD/2 there moves with a threshold that the pre-driver does not share.

In the model, every odd UI of a DQ lane is launched ser_odd_ps[0] late and every odd UI of the strobe ser_odd_ps[1] late. These two shifts act differently. A late odd DQ UI lengthens the even UI before it and shortens itself, so both eye centres move by half the shift and only the eye widths differ. A late odd strobe UI moves the odd slicer's clock edge alone, and this is the split that the adjuster removes.

| corner | DQ odd shift | DQS odd shift | DQ jitter p-p |
|---|---|---|---|
| tt | -0.53 ps | 2.19 ps | 3.91 ps |
| ss | -1.64 ps | 17.68 ps | 7.27 ps |
| ff | -0.04 ps | 0.12 ps | 4.43 ps |

These are schematic figures from `python3 -m fundq.characterise --corner C` at commit c72873d, seed 1, wirescale 1. ser_jitter_pp_ps is still read on the serializer output and still holds the shift, so the model's spread is a little pessimistic.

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

Shifts are against the even side's delay. The figures come from the same characterisation runs as the table above (schematic, commit c72873d, seed 1, wirescale 1). One delay code is 1.18 to 1.21 adjuster steps at the three corners.

The adjuster is not yet a signoff cell, so benches/lane.sp and benches/char_dca.sp include circuits/dca.sp themselves, and the characterisation and the lane draw its mismatch from that file.

## Training

During the sweep every adjuster stands at code 8. Beside the bit's PRBS7 checker, each bit checks the even bits and the odd bits of each counted word against their own past. The sequence taken every other bit is the same PRBS7 sequence, so each slicer's bits follow the recurrence alone, and the check needs no seed. This matters because the bit's checker seeds from both slicers' bits: an error of one slicer during seeding shows as errors on both, so its flags cannot tell the slicers apart. For each slicer, deskew keeps its own run of passing codes that holds the bit's widest run, as the sum of its first and last codes. The bit's code is then the even slicer's centre, and the adjuster code is 8 plus 5/8 of the odd centre less the even centre in half codes, rounded and held to 0 to 15. A split of more than a whole range beyond the adjuster's pairs runs of different UIs. The bit then keeps the centre of its own run and the adjuster stays at 8, as it does when you set CTRL odd_hold.

The addition is not small. A plain Yosys mapping of dq_bit onto the kit's slow RVT libraries (synth, dfflibmap and abc, not the flow) gives 2,225 cells for the logic before the adjuster (03f8396) and 2,627 with it, 402 more. About 60 of them are flops: the two 7-bit histories, each slicer's run start and centre sum, the adjuster code and the wider write data. The flow itself was not run.

## Model

The slicer samples its pad voltage at the line's edge plus dca_even_ps (even slicer) or dca_odd_ps at the bit's code (odd slicer), plus its clock-to-sample delay. The slice model asserts the code range. div8 and the demux8 instances in the model still run on the line's edges, so the odd demux8's shift against ck8 (at most the adjuster's range) is not modelled.

## Logic bench

Two cases move the strobe's odd UIs so that the odd slicers sample 12 ps later in their own eyes than the even ones, on top of the corner's own split. odd_split trains with the adjusters and requires every bit's two slicers within 0.05 UI (4.2 ps) of each other against their own centres. odd_split_hold trains with CTRL odd_hold set and requires them farther apart than that. Each runs with 8 words a code.

| corner | odd_split, worst apart | adjuster codes | odd_split_hold, worst apart |
|---|---|---|---|
| tt | 3.2 ps | 0 to 2 | 10.1 ps |
| ss | 3.9 ps | 3 to 6 | 9.2 ps |
| ff | 1.5 ps | 0 to 2 | 10.8 ps |

These come from the model (Verilator, seed 3) on the parameter files of commit c72873d, with `python3 -m fundq.model logic --params model/params/C.txt`. The two cases add 7.3 CPU s to the bench, which took 94.7 CPU s at tt with its build. The whole logic bench passes at tt (0 failures). At ff one check fails, wake_drift.phases_spread: the bench places ck8 4 ps either side of the word clock's edge for bits 0 and 8, and both landed after it (8.2 and 0.2 ps), where the logic before the adjuster leaves one on each side with the same parameter file. No word was lost; the cause is open. At ss every trained case fails its model assertions (see below), and phase_ss_1 puts one slicer 8.4 ps from its centre against 8.3 ps.

## Failure: the strobe's low phase at ss

With the DQS serializer's 17.7 ps odd shift in the model at ss, the strobe is high for about 101 ps and low for about 66 ps. At every trained case at ss, slicer.clock_phase fires (a reset phase of 62.2 ps against 0.75 UI, 62.5 ps), about 38,000 times a case. The adjuster moves both edges of the odd clock together, so it cannot lengthen a phase. The cause is in the DQS serializer at ss: without any mismatch its odd shift is 22.7 ps, and on seed 7 it is 5.8 ps (char_ser runs outside signoff at ss, wirescale 1). The serializer's windows hand over slowly enough at ss that its output stalls near mid-swing between UIs. This is open. The fix belongs in ser4to1, and a transistor lane at ss should confirm the strobe duty that the char bench shows.

## What was not run

No transistor lane, blocks bench or signoff row ran with the adjuster. The adjuster's delays come from its own char bench only, with the line's outputs replaced by kit inverters. The strobe tables are still measured with the slicer, div8 and demux8 gate loads on the line's outputs, where the lane now has the adjuster's input (6 and 10 fins against 20 and 16 fins).
