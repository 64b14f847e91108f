# div8 with doubled wire loads

div8 divides the delayed strobe by eight with a Johnson counter and hands ck8 to both demux8. Each demux8 samples ck8 on its own falling strobe edge, the even one on `out` falling and the odd one on `outb` falling, so every edge of ck8 must land between the two, within half a strobe period (83.3 ps) after the rising edge of `out`. The characterisation checks this on the lane's own instances (the ck8 delay and the distance of each ck8 edge from both sampling edges).

## Failure: ck8 too late at ss with doubled wires

With wirescale = 2 the blocks bench failed at ss in the characterisation: "div8's clock delay is not one stable value under half a strobe period". The rxdig testbench gave ck8 103 ps after `out` rose, so the even and odd words came apart by one strobe cycle (pair offset 1). At ss with single wires the same edge came at 80 ps, only 3 ps inside the window.

Probing the inner nodes at ss with doubled wires showed where the time went: ckb and ckc each drove the clock gates of all six flops from two fins (a fan-out of about twelve), and the ck8 driver hung off j0, a one-fin inverter that also drives the counter's logic and keeper. The rising and falling edges of ck8 also came apart once the output stage was changed, because the slave of j0 opened its PMOS one stage late.

## Fix

| attempt | change | ck8 rise / fall at ss 2x | pair offset at ss 2x | worst edge margin over the six runs |
|---|---|---|---|---|
| as drawn | | 103.0 / not read ps | 1 | fails at ss 2x |
| A | ckc at 4 fins, new ckd stage at 4 fins, flops on ckc and ckd, output 2 and 8 fins | 92.0 / not read ps | 1 | fails at ss 2x |
| B | A, and ck8 tapped from the slave node j0_s through its own three inverters | 74.0 / 89.3 ps | 1 | fails at ss 2x |
| C | B, tap inverter 2 by 2 fins, second stage 4 fins, j0's slave switch 3 fins | 73.2 / 77.8 ps | 0 | 4.9 ps (ss 2x) |
| D (drawn) | C, j0's master inverter 3 fins, slave PMOS on ckb | 59.4 / 56.3 ps | 0 | 23.4 ps (ss 2x) |

Each run is the characterisation's rxdig testbench (benches/char_rxdig.sp, 20 strobe cycles of PRBS7, the lane's mismatch draw) run outside signoff through fundq.characterise.run_rxdig, schematic. Version D at every corner (ck8 rise / fall delay and the smaller distance of a ck8 edge from either sampling edge):

| corner | wirescale 1 | wirescale 2 |
|---|---|---|
| tt | 35.1 / 32.5 ps, margin 33.5 ps | 41.1 / 38.5 ps, margin 39.5 ps |
| ss | 48.5 / 45.8 ps, margin 34.3 ps | 59.4 / 56.3 ps, margin 23.4 ps |
| ff | 26.9 / 24.7 ps, margin 25.6 ps | 30.3 / 28.2 ps, margin 29.0 ps |

The ck8 edges now sit near the middle of the window at every corner, so the margin at ff (the edge close to the odd sampling edge) and at ss with doubled wires (the edge close to the even one) are about equal. The div8 input stays at two fins, so the delay line sees the same load. circuits/behavioural/div8.sp, the twin used outside signoff, was not changed.
