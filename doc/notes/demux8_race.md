# demux8's word load against ck8

div8 launches ck8 on the rising edge of the delayed strobe (`out`, clk_e in the lane). Each demux8 watches ck8 to decide when to load its word, and loads on the edge of its own clock opposite its shift edge. The even demux8 shifts on `out` falling and loads on `out` rising, and the odd one shifts on `outb` falling and loads on `outb` rising.

## Failure: the even demux8 sampled ck8 half a period after its launch

As drawn, each demux8 sampled ck8 on its own falling edge. The odd one sampled it a whole strobe period after div8 launched it, but the even one sampled it on the next `out` falling edge, so ck8 had to arrive within the strobe's high time. With every wire doubled at ss, ck8 came 59.4 ps after `out` rose (48.5 ps at 1x), against a high time of about 71 ps that the model's delay line gives at the trained code. The characterisation's search of the shortest high time ran in 12 ps steps and wrote a margin of 18 ps, so the model placed its copy of ck8 5.6 ps before the falling clock, and training on the model fired `demux8.ck8_clear` 128 times.

Searched again in 2 ps steps, the drawn demux8 keeps its words together down to a high time of 64.6 ps at ss with doubled wires (margin 18.75 ps) and 48.1 ps at 1x (35.25 ps). Probing the runs showed that at 2x the first thing to fail below that edge is the odd word itself, whose shift register has only the high time to settle before its load. The even word still held at 62 ps, so the two limits lay within a few picoseconds of each other.

## Fix

Both demux8 now sample ck8 with a flop p0 on the strobe's rising edge, through a new port `cks` that is wired to `outb` in both instances. ck8 then has a whole strobe period of setup and div8's own delay as hold. p0 is retimed into p1 on the instance's own falling edge, which for the even instance is a half-cycle path inside demux8 that no longer depends on div8 or the lane's wires. The load comes one strobe cycle later than before, so the shift register has a ninth stage r8 for the newest bit and the word is taken from r0 to r7. The word handed to the FIFO at each ck8 edge is the same as before, so the bit order, the latency and the logic are unchanged.

The first two versions of this fix failed:

| version | change | result |
|---|---|---|
| 1 | p0 into p1 through two stacked inverters for hold, p1's master NMOS on `ck` alone | at ss 2x p0's copy reached p1 101 ps after `out` rose, past the falling edge at 83 ps, so the words were one bit apart at the nominal high time |
| 2 | version 1 without the stacked inverters, with p0, p1, p2 and the shift register's slaves at two fins, `ckc` at four fins, the load gate at two and its clock driver at four | at ss 2x the words held down to a high time of 56 ps, but at ff 1x they parted at the nominal one, because the master NMOS on `ck` opened two stages before the slave shut and p1 followed p0 26 ps after `outb` rose in the odd instance |
| 3 (drawn) | version 2 with p1's master NMOS as a stack of `ck` and `ckc`, the `ckc` device next to the master node | see below |

With the `ckc` device next to p0 instead, the stack's middle node had to discharge after `ckc` rose, which cost about 7 ps of high time at ss 2x.

In the odd instance p0 and p1 take the same edge. Only a falling p0 moves the load, and it passes p1's master through the NMOS stack, which shuts on `ck` itself before p0 moves. At ff 1x the words stayed together with the odd instance's `ck` made 20 ps later than its `cks` at the pins. With `cks` of both instances made later instead, the words held up to 20 ps and parted at 25 ps, so p0 needs ck8 no closer than about 7 ps after `cks` falls. The model asserts 10 ps.

## Results

Every figure is from the characterisation's div8 and demux8 testbench (`benches/char_rxdig.sp`, schematic, the lane's mismatch draw of seed 1), run through `fundq.characterise.measure_rxdig` outside signoff at commit 7feebf6 for the new demux8 and on the demux8 of 03f8396 with that commit's characterisation for the old one. The margin is how far the strobe's high time can shrink below half a period before the even and odd words part, searched down to 2 ps.

| corner, wires | div8's ck8 after `out` rises, old / new | demux8 margin, old | demux8 margin, new |
|---|---|---|---|
| ss, 1x | 48.5 / 48.8 ps | 35.25 ps | 38.25 ps |
| ss, 2x | 59.4 / 59.5 ps | 18.75 ps | 24.75 ps |

The blocks bench at ss on the draw of seed 1 (`signoff sim signoff/fundq.toml blocks --corner ss`, and with `--at wirescale=2`, at commit f088f31) characterised the same margins, 38.25 ps at 1x and 24.75 ps at 2x, and its training and wake on the model failed none of their ten checks at either wire load, with no assertion fired. At tt and ff the words never parted within the search's 48 ps span, so the parameter files of f088f31 hold 47.25 ps there, which is a lower bound.

At ss with doubled wires the model's strobe high time of about 71 ps (the failing run's copy of ck8 at 65.3 ps stood 5.6 ps before its falling clock) now stands about 12 ps above the 58.6 ps at which the even word would load late, where the old circuit left about 6 ps. At the nominal high time the new demux8 kept its words together at tt and ff with doubled wires as well.

The search's even slicer data moves with the shortened high time, to at most half of it after the rising edge. With the data at a fixed 40 ps, a high time near 40 ps would put the data change on the even shift edge itself and part the words for a reason that has nothing to do with demux8's load.
