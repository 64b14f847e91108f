# Serializers

The transmit serializer takes the bytes d[7:0] of the RTL 16:8 stage at 1.5 GHz and turns them into one 12 Gb/s stream in two transistor stages. ser2to1 turns each byte into two 4-bit words at 3 GHz on the bench clock ck (ckb its complement), and ser4to1 sends the four bits of each word in turn on the quarter-rate phases ph0, ph90, ph180 and ph270. A second ser4to1 makes the post-cursor stream, which is the main stream one UI later. The DQS transmitter uses the same two cells with the pattern 1010.

## Clocks

ck rises with ph0. Counting UI from a ph0 rising edge, ph90 rises at UI 1, ph180 at UI 2 and ph270 at UI 3, and each phase is high for two UI. ser2to1 changes its q outputs just after every ck edge, that is after UI 0 and UI 4 of each 8-UI ck cycle. Every cell buffers its own clocks with two inverters, so every clock port presents one small inverter to its driver.

## ser2to1

All eight bits are captured on the falling edge of ck, four UI after the rising edge that launches the byte, so the byte has four UI of setup and four UI of hold. d4 to d7 then pass a pass-gate latch that is open while ck is high and holds them through the following ck low phase. The output mux shows the first half while ck is high and the second half while ck is low.

| port | direction | use |
|---|---|---|
| d0 to d7 | in | byte from the 16:8 stage, launched on the ck rising edge |
| ck, ckb | in | 1.5 GHz clock and its complement |
| q0 to q3 | out | 4-bit word at 3 GHz |
| vdd, vss | supply | |

The routing from d to q is crossed so that the stream leaves in byte-bit order:

| ck phase | q0 | q1 | q2 | q3 |
|---|---|---|---|---|
| high | d2 | d3 | d0 | d1 |
| low | d6 | d7 | d4 | d5 |

The flip-flops and the latch have no keepers. Each storage node holds for half a 1.5 GHz cycle at most, so the cell needs a running ck.

## ser4to1

q0 and q1 are retimed on ph270 and q2 and q3 on ph90, so each input settles at least one UI before its window. Window j sends qj. It opens when phase j rises and closes when phase j-1 falls (ph0 for window 0 means ph0 opens it and ph270 closes it). Each window is a tri-state inverter with two clock devices and one data device in series on each side, and the four share one node (x) that an inverter buffers to dout. The node under each opening clock device is preset from the data by a minimum device, so that the charge that it shares with the mux node at the window edge does not depend on earlier bits.

A second set of four windows, fed with the inverted retimed data, drives the complement node xb, and two cross-coupled 2-fin inverters tie x and xb together. When x falls through an NMOS stack, xb rises through a PMOS stack, and the pair makes each node follow the other, so every edge of x is set by one NMOS and one PMOS three-stack. The balance of dout's rising and falling edges therefore does not move with the ratio of PMOS to NMOS drive over process and temperature. The window devices are 3 fins and lvt, and the mux phase buffers (4 fins) drive 24 fins of window clock gates. The output inverter is the same 4-fin lvt inverter as before, so the pre-driver is driven as before and its load on dout is unchanged.

| port | direction | use |
|---|---|---|
| q0 to q3 | in | word from ser2to1 (or rotated, for the post stream) |
| ph0, ph90, ph180, ph270 | in | quarter-rate phases at 3 GHz |
| dout | out | 12 Gb/s stream, loaded by the pre-driver |
| q1r | out | q1 after its ph270 retiming, for the post-cursor instance |
| vdd, vss | supply | |

## Post-cursor instance

The post ser4to1 must send the bit that the main one sent one UI earlier. You wire it as follows:

| post input | connected to |
|---|---|
| q0 | ser2to1 q3 |
| q1 | ser2to1 q0 |
| q2 | main q1r |
| q3 | ser2to1 q2 |

The plain rotation would put ser2to1 q1 on the post q2 input. That input is captured on ph90 at UI 5, after ser2to1 has moved to the next word at UI 4, so it would carry q1 of the wrong word. main q1r holds q1 from its ph270 capture at UI 3 until UI 7, across the word change.

## Bit order

fundq/bitorder.py holds the mapping. bytes_for_stream gives the bytes for a stream in time order, and latency_ui gives the latency. Bit 0 of each byte leaves first, so the serial order is the bit order of the 16-bit logic word (word bit 0 first) when the 16:8 stage sends bits 0 to 7 as the first byte. The slot counts UI from the ck rising edge that launches the byte.

| byte bit | ck phase | ser2to1 q | ser4to1 window | UI slot |
|---|---|---|---|---|
| d0 | high | q2 | 2 | 10 |
| d1 | high | q3 | 3 | 11 |
| d2 | high | q0 | 0 | 12 |
| d3 | high | q1 | 1 | 13 |
| d4 | low | q2 | 2 | 14 |
| d5 | low | q3 | 3 | 15 |
| d6 | low | q0 | 0 | 16 |
| d7 | low | q1 | 1 | 17 |

dout crosses about 0.4 to 0.7 UI after the phase edge that opens the window (see ser_latency_ui below), and the post output follows the main one by one UI.

## Testbench

benches/ser.sp drives ser2to1 and both ser4to1 instances from bench clocks and PWL bytes through kit INVx2 cells, with 15 ps source edges. Each output is loaded with three kit INVx2 inputs. The pattern is 64 bits of PRBS7 from the all-ones seed after two zero bytes. The bench samples both outputs at mid-UI, times every main and post crossing against the 83.33 ps grid that the first rising edge sets, and integrates the current of the serializers' own supply over the 64 bits. Run it with

    python3 -m fundq.spice benches/ser.sp --corner tt --dir build/runs/ser-tt

The following figures are schematic, from `python3 -m fundq.crossed --blocks ser` at commit 318922e with wirescale 1. The crossed corners are in the generated table "Crossed corners".

| figure | tt | ss | ff |
|---|---|---|---|
| ser_errors (of 64) | 0 | 0 | 0 |
| post_errors (of 65) | 0 | 0 | 0 |
| ser_dcd_ps | 0.16 | 0.66 | 0.35 |
| ser_jitter_pp_ps | 1.23 | 2.26 | 1.34 |
| post_jitter_pp_ps | 1.35 | 2.57 | 1.44 |
| post_skew_ps | 0.09 | 0.12 | 0.08 |
| ser_latency_ui | 10.52 | 10.69 | 10.42 |
| ser_energy_pj_per_bit | 0.0086 | 0.0069 | 0.0112 |

The energy covers ser2to1, both ser4to1 and their own clock buffers, but not the bench drivers. At 12 Gb/s it is an average supply current of 148 µA at tt, 125 µA at ss and 183 µA at ff, against 106, 93 and 127 µA with the single mux of commit 42049ac. The complement mux adds about 0.0024 pJ a bit at tt, which is 0.6 % of the lane's 0.396 pJ. With the behavioural twins (`--behavioural ser2to1,ser4to1`) the same bench gives no errors on either output, 0.12 ps p-p of jitter and a latency of 10.10 UI, and the twins draw no supply current.

Each input presents the following charge-based capacitance at tt (swing 0.7 V, flops open). The figures were measured on the single mux. The input devices are the same in the current cell, so they still hold, but they were not measured again.

| input | fF |
|---|---|
| ser2to1 d0 to d7 | 0.36 |
| ser2to1 ck, ckb | 0.23 |
| ser4to1 q0 to q3 | 0.38 |
| ser4to1 phases | 0.23 |

Each run took 58 to 62 CPU s in the crossed-corner run of 318922e.

The target of 4 ps p-p for DCD and data jitter is met at all seven corners. The worst corner is ss_passives_low, with 2.33 ps p-p and 0.77 ps of DCD. The model's parameter files carry ser_jitter_pp_ps from benches/char_ser.sp at the same commit (1.23 ps at tt, 2.38 ps at ss and 1.31 ps at ff).

## Design notes

The first mux had the clock devices next to the shared node and the data device at the rail, with no preset. At tt it sent every bit correctly but gave 9 ps p-p of jitter. The crossings moved with the bits two and three UI earlier, because the node between the two clock devices of an idle window held the level of the mux node from its last window and shared that charge with the mux node when the window opened. Moving the data device next to the mux node cut idle windows off but added the internal nodes of four windows to the mux node, which slowed it and still left 9 ps. A minimum device on each of those nodes, driven by the window's own data, fixed it by presetting the node to the level that the window will drive. At tt the jitter fell to 2.6 ps p-p and the DCD to 0.4 ps.

A first attempt at the ss jitter widened the window devices to 5 fins and the NMOS of the output inverter to 6 fins. At ss the jitter fell to 6.2 ps p-p with 3.7 ps of DCD, but at tt and ff the DCD rose to 4.5 ps, so the change was taken back. Stiffer mux phase buffers (6 fins) and a 7-fin output NMOS on top of that made ss worse (8.5 ps p-p, 6.2 ps of DCD).

A third attempt kept the sizes and gave the speed path of the mux slvt devices: the 24 window devices, the four mux phase buffers (m0 to m3) and the output inverter. An lvt three-stack keeps little overdrive at 0.665 V and 100 °C, and an slvt one keeps more. At ss the jitter fell from 8.2 to 4.9 ps p-p and the DCD from 4.6 to 1.8 ps, and at tt to 2.3 ps and 0.3 ps, but at ff it rose to 3.0 ps p-p with 1.1 ps of DCD. The falling edge of dout is still late at ss (by 1.8 ps against the rising edges) but early at tt and ff (0.3 and 1.1 ps), so anything that moves it earlier at ss widens the DCD at the cold corners. Window PMOS devices one fin wider than the NMOS (5 against 4 fins) gave 2.9 ps p-p with 0.3 ps of DCD at ss. One more fin on the output NMOS instead moved the falling edge at ss by 4 ps, to 2.2 ps of DCD the other way, and an slvt output PMOS with slvt PMOS windows (the NMOS devices left lvt) raised the inverter's threshold so far that the DCD at ss reached 15 ps. These trials ran on benches/ser.sp with a work copy of the cell list, with the crossings split into rising and falling means. The version with 5-fin window PMOS devices then ran at all seven corners with `python3 -m fundq.crossed --blocks ser` on a copy of the tree, at 103 to 162 CPU s a corner:

| corner | jitter p-p, ps | DCD, ps | as drawn, p-p / DCD |
|---|---|---|---|
| ss_cold_high | 3.55 | 1.65 | 3.29 / 1.13 |
| ff_hot_low | 4.09 | 1.66 | 3.29 / 0.63 |
| ss_passives_low | 2.89 | 0.20 | 8.16 / 4.76 |
| ff_passives_high | 4.44 | 2.54 | 2.87 / 1.23 |
| tt | 3.89 | 1.87 | 2.61 / 0.41 |
| ss | 2.93 | 0.34 | 8.18 / 4.63 |
| ff | 4.37 | 2.40 | 2.76 / 1.01 |

It meets 4 ps at ss and ss_passives_low but misses it at ff_hot_low, ff_passives_high and ff, and at tt the jitter rises from 2.6 to 3.9 ps, so the change was not adopted. Every run delivered all 64 bits on both outputs. The slvt stacks settle within a UI at ss, and what is left is the balance of the rising and falling edges over temperature: the wider PMOS windows that centre the edges at ss leave 1.7 to 2.5 ps of DCD at the other five corners, and at tt and ff the falling edge was already the early one in the edge-timed runs of the all-slvt version. A fix would need a rising and falling balance that does not move with temperature, for example an output stage whose threshold tracks the windows' P to N ratio.

The fourth design added the complement mux on xb and the cross-coupled pair described under ser4to1. The rising edges of dout follow the NMOS stacks and the falling edges the PMOS stacks, and no sizing of either one keeps the two balanced from 0 to 100 °C. With a second mux that drives the opposite edge on xb, and xb tied to x, each edge of x is pulled by both kinds of stack at once. The trials swapped a work copy of ser4to1 into the cell list of commit 42049ac and ran a copy of benches/ser.sp that also prints the mean and spread of the rising and of the falling crossings. Jitter p-p and DCD are in ps, and energy in pJ a bit at ss:

| version | speed path | window fins | mux phase buffer fins | cross-coupled fins | ss, p-p / DCD | other corners | energy at ss |
|---|---|---|---|---|---|---|---|
| single mux, as drawn | lvt | 4 | 4 | none | 8.18 / 4.63 | ss with wirescale 2: 9.04 / 4.35 | 0.0052 |
| single mux, third design | slvt | 4 | 4 | none | 4.91 / 1.81 | | 0.0056 |
| d1 | slvt | 4 | 8 | 2 | 2.97 / 1.06 | tt 1.56 / 0.20, ff 1.30 / 0.13, ff_passives_high 1.34 / 0.19 | 0.0089 |
| d2 | lvt | 4 | 8 | 2 | 3.08 / 1.42 | | 0.0080 |
| d3 | slvt | 3 | 6 | 2 | 2.47 / 0.38 | | 0.0079 |
| d4 | slvt | 4 | 6 | 1 | 3.43 / 1.25 | | 0.0082 |
| d5 | lvt | 3 | 6 | 2 | 2.45 / 0.70 | ff_passives_high 1.51 / 0.45 | 0.0072 |
| d6 | lvt | 4 | 6 | 3 | 2.38 / 0.92 | | 0.0079 |
| d7 | slvt | 3 | 4 | 2 | 2.35 / 0.33 | | 0.0074 |
| d8 | lvt | 3 | 4 | 2 | 2.26 / 0.66 | ff_passives_high 1.45 / 0.45, with wirescale 2: ss 2.33 / 0.36, ss_passives_low 2.25 / 0.56, ff_passives_high 1.78 / 0.82 | 0.0069 |
| d9 | lvt | 2 | 4 | 2 | 2.20 / 0.44 | tt 1.97 / 0.77, ff_passives_high 1.95 / 0.85, ss with wirescale 2: 3.10 / 0.86 | 0.0063 |

Every version delivered all 64 bits on both outputs. A weaker pair (d4) left more of the old DCD. The slvt versions (d3, d7) gave about 0.3 ps less DCD at ss than lvt ones of the same sizes, which the budget does not need. d8 was kept because it is lvt throughout like the rest of the cell and it keeps 1.7 ps of margin at ss with doubled wire loads, where d9 with 2-fin windows leaves 0.9 ps. d8 is the cell in circuits/ser4to1.sp (commit 318922e). Its figures at tt, ss and ff are given under Testbench, and those at all seven corners are in the generated table "Crossed corners".

The crossed-corner rows carry no mismatch. The bench was also run at commit 318922e with a threshold draw on every device of ser4to1, taken as fundq/mismatch.py takes it (10 mV per device, seeds 1 to 3). The main and the post instance carry the same draw. Jitter p-p and DCD are in ps:

| seed | d8 at tt | d8 at ss | single mux as drawn, at tt |
|---|---|---|---|
| 1 | 2.77 / 1.14 | 3.16 / 0.82 | 4.24 / 1.49 |
| 2 | 2.59 / 0.97 | 4.85 / 2.37 | 5.24 / 2.05 |
| 3 | 2.61 / 1.06 | 4.85 / 2.50 | 2.98 / 0.09 |

At ss two of the three draws miss 4 ps. With the draw on every device except the two of the output inverter, seed 2 at ss gives 3.05 ps p-p with 0.60 ps of DCD, and with the draw on the output inverter and the cross-coupled pair alone it gives 4.15 ps with 2.58 ps. The output inverter's threshold offset therefore sets most of the DCD, because it moves the rising and the falling crossings of x in opposite directions and x is slowest at ss. The slvt version d7 (3.40, 4.46 and 4.07 ps p-p at ss) and d6 (2.66, 4.67 and 4.72 ps) gave about the same. A 3-fin or 4-fin cross-coupled pair on d8 cut the DCD of seed 2 at ss to 1.91 and 1.48 ps but left 4.36 and 4.42 ps p-p. The draw gives every device 10 mV whatever its size, so in this model a wider output inverter cannot reduce it.

The first bench drove its nets through kit BUFx2 cells. On this machine a BUFx2 with a light load stalls ngspice's transient at the first few femtoseconds, so the bench now uses INVx2 drivers fed with complemented sources.

The first behavioural twins used conditional B-source expressions and stalled the transient at their edges. Smooth tanh levels fixed them.
