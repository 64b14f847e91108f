# demux8's word load against ck8

div8 launches ck8 on the rising edge of the delayed strobe (`out`, clk_e in the lane). Each demux8 watches a word clock to decide when to load its word, and loads on the edge of its own clock opposite its shift edge. The even demux8 shifts on `out` falling and loads on `out` rising, and the odd one shifts on `outb` falling and loads on `outb` rising.

## Failure: the even demux8 sampled ck8 half a period after its launch

As drawn, each demux8 sampled ck8 on its own falling edge. The odd one sampled it a whole strobe period after div8 launched it, but the even one sampled it on the next `out` falling edge, so ck8 had to arrive within the strobe's high time. With every wire doubled at ss, ck8 came 59.4 ps after `out` rose (48.5 ps at 1x), against a high time of about 71 ps that the model's delay line gives at the trained code. The characterisation's search of the shortest high time ran in 12 ps steps and wrote a margin of 18 ps, so the model placed its copy of ck8 5.6 ps before the falling clock, and training on the model fired `demux8.ck8_clear` 128 times.

Searched again in 2 ps steps, the drawn demux8 keeps its words together down to a high time of 64.6 ps at ss with doubled wires (margin 18.75 ps) and 48.1 ps at 1x (35.25 ps). At 2x the first thing to fail below that edge was the odd word itself, whose shift register has only the high time to settle before its load, while the even word still held at 62 ps. The two limits lay within a few picoseconds of each other.

## Fix

div8 now gives demux8 an early copy of the word clock (`ck8e`), taken from the slave node of its last counter stage, which holds the value that j0 takes on the next rising edge. ck8e therefore leads ck8 by one strobe cycle, and it stays high while the counter is cleared. Each demux8 samples it with a flop p0 on the strobe's rising edge, through a new port `cks` that is wired to `outb` in both instances, so the word clock has a whole strobe period of setup and div8's delay as hold. p0 is retimed into p1 on the instance's own falling edge. Because ck8e is a cycle early and the retiming costs a cycle, p1 sees each change on the same edge as before, and the words load on the same edges, with the same bits, as in the drawn demux8. The FIFO keeps ck8.

For the even instance the retiming is a half-cycle path inside demux8, which no longer depends on div8 or the lane's wires. The control flops, the shift register's slaves, the local clock and the load gate were made larger so that it fits a short high time at ss with doubled wires.

Three earlier versions failed:

| version | change | result |
|---|---|---|
| 1 | p0 sampling ck8 itself, a ninth shift stage to keep the word, p0 into p1 through two stacked inverters for hold, p1's master NMOS on `ck` alone | at ss 2x p0's copy reached p1 101 ps after `out` rose, past the falling edge at 83 ps, so the words were one bit apart at the nominal high time |
| 2 | version 1 without the stacked inverters, with the larger devices of the drawn version | at ss 2x the words held down to a high time of 56 ps, but at ff 1x they parted at the nominal one, because the master NMOS on `ck` opened two stages before the slave shut and p1 followed p0 26 ps after `outb` rose in the odd instance |
| 3 | version 2 with p1's master NMOS as a stack of `ck` and `ckc` | the words held at every corner, but loaded one strobe cycle later than before, and the div8 and demux8 bench of the crossed-corner study found 38 bits at ss and 26 at ff changing within 300 ps of a ck8 rising edge |
| 4 (drawn) | version 3 with div8's early ck8 instead of the ninth stage | see below |

In version 3, the `ckc` device sat next to the master node. With it next to p0 instead, the stack's middle node had to discharge after `ckc` rose, which cost about 7 ps of high time at ss 2x.

In the odd instance p0 and p1 take the same edge. Only a falling p0 moves the load, and it passes p1's master through the NMOS stack, which shuts on `ck` itself before p0 moves. At ff 1x the words stayed together with the odd instance's `ck` made 20 ps later than its `cks` at the pins. With `cks` of both instances made 34 ps later at ff 1x, p0 still took the old value of ck8e when ck8e moved 0.9 ps after `cks`.

## Results

The margin is how far the strobe's high time can shrink below half a period before the even and odd words part, searched down to 2 ps. Every figure is from the characterisation's div8 and demux8 testbench (`benches/char_rxdig.sp`, schematic, the lane's mismatch draw of seed 1), run through `fundq.characterise.measure_rxdig` outside signoff: the old demux8 is that of 03f8396 with the characterisation of this change, and the new div8 and demux8 are those of 17c2136.

| corner, wires | div8's ck8 after `out` rises | div8's early ck8 | demux8 margin, old | demux8 margin, new |
|---|---|---|---|---|
| ss, 1x | 48.6 ps | 65.7 ps | 35.25 ps | 38.25 ps |
| ss, 2x | 59.2 ps | 85.2 ps | 18.75 ps | 26.25 ps |

The blocks bench at ss on the draw of seed 1 (`signoff sim signoff/fundq.toml blocks --corner ss`, and with `--at wirescale=2`, at commit 80e93de) characterised the same margins, 38.25 ps at 1x and 26.25 ps at 2x, and its training and wake on the model failed none of their ten checks at either wire load. At tt and ff the words never parted within the search's 48 ps span, so the parameter files of 402e691 hold 47.25 ps there, which is a lower bound. The logic bench (`signoff sim signoff/fundq.toml logic --corner tt`, 402e691, model) passed its 83 checks. The lane bench, the transistor deck of the whole lane, was not run on this change.

On the held-out draw of seed 3 with doubled wires at ss (`python3 -m fundq.bench blocks --corner ss` with SIGNOFF_SEED=3 and FUNDQ_WIRESCALE=2, outside signoff, at 402e691), demux8's margin was 24.75 ps with ck8 55.8 ps after the strobe, and training and wake failed none of their ten checks.

The blocks bench over the offset bench's first six draws at ss with doubled wires (`python3 -m fundq.blockseeds --corner ss --wirescale 2 --seeds 6`, 402e691) gave demux8 margins of 26, 23 and 25 ps on seeds 1 to 3 and fired no demux8 assertion. Seeds 1 and 3 passed. Seed 2 failed one training check on the strobe path (`delay_line.min_pulse` and `slicer.clock_phase`, as at 1x), and on seeds 4, 5 and 6 the characterisation stopped on the strobe table before demux8 was measured (`strobe_odd_ps` not monotonic at code 120), as seed 4 already did before div8's early word clock was added.

At ss with doubled wires the model's strobe high time of about 71 ps (the failing run's copy of ck8 at 65.3 ps stood 5.6 ps before its falling clock) now stands about 14 ps above the 57.1 ps at which the even word would load late, where the old circuit left about 6 ps. The early ck8 comes up to 26 ps after ck8 and still lies more than 80 ps before the next sampling edge. The model gives it ck8's delay. At the nominal high time the new demux8 kept its words together at tt, ss and ff. The crossed-corner study's div8 and demux8 bench (`benches/rxdig.sp`) found no bit changing within 300 ps of ck8 at tt, ss and ff.

The search's even slicer data moves with the shortened high time, to at most half of it after the rising edge. With the data at a fixed 40 ps, a high time near 40 ps would put the data change on the even shift edge itself and part the words for a reason that has nothing to do with demux8's load.

The odd-edge adjuster (odd-edge notes) now sits between the line and these clocks. div8 and the even demux8 take its even output and `cks` its odd output, so `cks` moves against div8's clock with the adjuster's code, by -18.9 to +14.2 ps at ss. The characterisation's testbench has no adjuster, so the margins above hold at code 8 only.
