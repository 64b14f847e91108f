# Strobe delay line

Each DQ bit has its own delay_line on the strobe wire. It moves the bit's strobe to the centre of its eye, and its out and outb outputs clock the even and the odd slicer. The ports are unchanged from the first lane.

| port | direction | use |
|---|---|---|
| in | input | strobe from the strobe wire, one-fin input stage |
| code6..code3 | input | thermometer MSBs, 15 segments of 8 units |
| code2..code0 | input | binary LSBs, loads of 4, 2 and 1 units |
| out | output | even slicer, div8 and even demux8 clock, in phase with in |
| outb | output | odd slicer and odd demux8 clock |

## Design

The line is a chain of 50 inverters. A three-stage taper (1, 2 and 6 NMOS fins) takes the strobe off the wire. Then follow 16 loaded pairs, the first carrying the binary loads and each of the others one thermometer segment, with one unloaded inverter between neighbouring pairs. Both inverters of a pair carry the same load, so each pair delays both strobe edges alike to first order. The unloaded inverter turns the edge over, so a rising input edge enters every second pair as a falling edge. The small rise and fall difference that a loaded pair leaves behind therefore changes sign from pair to pair and cancels between neighbouring segments instead of adding up along the line. The chain inverters have 6 NMOS and 10 PMOS fins, which gives rising and falling slews of about the same length and keeps that residue near 1 ps a pair.

Every load is a gate capacitance behind a transmission gate. A unit is one fin of switch and 4 fins each of NMOS and PMOS gate load, so segments 1 to 14 are exactly eight units each and are monotonic by construction. Segment 15 has 28 fins of each gate load instead of 32, because with the full 32 the step at which it comes on (code 119 to 120) was about 1.5 ps larger than the other segment steps at every corner. The NMOS and PMOS gate loads together have a capacitance that is nearly symmetric about mid-swing. The switches are slvt devices, because rvt switches are almost off at mid-swing at 0.665 V with slow thresholds. An idle load is held at ground by its own pull-down so that no node floats. The thermometer decoder is a tree of transmission-gate multiplexers, in which one path is always on.

The binary loads have 2, 5 and 13 fins of each gate load instead of 4, 8 and 16, with switches of 1, 2 and 4 fins. Two effects make them weigh more than their gate fins. Each binary load node carries a wire of its own, where a segment's eight units share one, and the LSB pair gets slower with every load that is switched on, so a load added on top of others adds more delay than it does alone. The wire part grows with wirescale while the gate part does not, which sets two limits. With doubled wire loads at ss, code 8k + 7 (three load nodes, three wires) must stay below code 8k + 8 (one segment, one wire), and code 8k + 3 (two wires) below code 8k + 4 (one wire). With single wires at ss, the step from 8k + 7 to 8k + 8 must stay under 5 ps. With these fins every step under Results lies between 0.77 and 4.41 ps, both at ss with doubled wires.

out and outb come from a phase splitter. The outb path has a transmission gate (2 fins) in place of the splitter inverter, so both outputs leave the splitter with the same delay. The output inverters (8 NMOS, 13 PMOS fins) drive the slicer clock input, the div8 and demux8 clock inverters and the clock wire.

The gate loads do not scale with cscale or wirescale. The range therefore changes less over corners than with the ideal capacitors of the first line (about 1.6 from ff to ss instead of 2.5), and doubled wire loads add only the wire of each load node. That keeps every loaded stage fast enough for 83 ps strobe pulses at ss with wire loads doubled.

## Delay bench

`python3 -m fundq.delay --corner CORNER` runs benches/delay.sp, and `FUNDQ_WIRESCALE=2` in the environment doubles every wire load. A kit inverter pair drives the strobe through 50 Ω and 5 fF of wire, and each code bit comes through 2 kΩ, about the output resistance of a small register flop. out and outb are loaded with gate loads equal to the slicer clock input (6 fins each of NMOS and PMOS lvt), the two-fin clock inverters of div8 and demux8, and 2 fF of clock wire each, scaled by wirescale.

All 128 codes run in one transient that starts from zero volts. Each code gets two cycles of the 6 GHz strobe, 10 ps after the code is applied. The next code is applied 20 ps plus 1.03 times the line's delay after the last input edge, which leaves room for the source inverters (about 26 ps at ss). A window whose last output edge comes later fails the run, so no edge is inside the line when its code changes. A first burst at code 0 warms the line up after power-up and is not measured. The windows are sized from a short run of codes 0 and 127 at the same corner, which also sets the time step limit to a hundredth of the code-0 delay (3 ps at ss, about 2.2 ps at tt and 1.7 ps at ff). The bench takes the delay of each edge (out rising, out falling, outb rising) from the last cycle of each burst. Every window must hold exactly as many edges on out and outb as the burst sent, or the run fails and prints missing_pulses. ngspice's relative tolerance is 3e-3 instead of 1e-3, which moved no edge by more than 0.01 ps on a short run at ff.

| figure | definition |
|---|---|
| delay_step_max_ps | largest step between neighbouring codes, over the three edges |
| delay_step_min_ps | smallest such step; below zero means not monotonic |
| delay_range_ps | code 127 less code 0, the smallest of the three edges |
| dcd_max_ps | worst over codes of the change in out's high time and of the offset of outb rising from half a period after out rising |
| missing_pulses | codes at which a pulse was lost or added |
| cpu_s | CPU seconds of the ngspice runs |

`python3 -m fundq.delay --codes 0,64,127` runs only the codes given. It prints dcd_max_ps but no step or range figures.

## Results

Schematic figures, from ngspice on the kit's models with estimated wire loads. Each column is one run of `python3 -m fundq.delay --corner CORNER` over all 128 codes with the line and bench of this note, the last three with wire loads doubled (`FUNDQ_WIRESCALE=2`). Two runs went side by side at `nice -n 10` on a machine that was running about fifteen other simulations, which makes CPU seconds a few percent longer than on an idle machine.

| figure | tt | ss | ff | tt, wirescale 2 | ss, wirescale 2 | ff, wirescale 2 |
|---|---|---|---|---|---|---|
| delay at code 0, ps | 217.3 | 300.6 | 168.2 | 244.9 | 347.8 | 183.9 |
| range, code 0 to 127, ps | 245.7 | 320.3 | 201.5 | 259.0 | 343.6 | 208.8 |
| largest step, ps | 3.55 | 4.17 | 3.29 | 2.60 | 4.41 | 2.83 |
| smallest step, ps | 1.33 | 1.76 | 0.95 | 1.34 | 0.77 | 1.16 |
| worst duty-cycle error, ps | 1.05 | 1.20 | 0.88 | 1.74 | 2.11 | 1.42 |
| codes with a lost pulse | 0 | 0 | 0 | 0 | 0 | 0 |
| time step limit, ps | 2.2 | 3 | 1.7 | 2.5 | 3 | 1.9 |
| CPU seconds | 643 | 675 | 848 | 703 | 714 | 688 |

Every figure meets the specification's delay rows (steps of 5 ps or less, a range of 100 ps or more, no step below zero) and the line's own targets (at least 170 ps of range at ff, under 5 ps a step at ss, at most 3 ps of duty-cycle error, every pulse passed), with single and with doubled wire loads. The mean step at tt is 1.93 ps. With single wires the largest step at each corner is one from code 8k + 7 to 8k + 8, where a segment replaces the binary loads. With doubled wires at tt and ss it is a step that adds the 2-fin load to the others (code 6 to 7 at tt, 62 to 63 at ss), and the smallest at ss is from code 119 to 120 on outb. At tt the line is at most 1.5 ps faster than the line before below code 120 and 2.9 ps faster at code 127, because of segment 15, and every code 8k up to 112 is within 0.2 ps of its old delay.

## Design failures and fixes

The first line fell short at ff (158 ps against 170 ps), its rise and fall delays drifted apart by up to 20 ps at ss, and with doubled wire loads at ss it passed no strobe pulse at high codes (no edge at out at code 127 in the burst bench). Its bench ran 128 transients of one pulse each, about 40 CPU minutes a corner. The line was redesigned as described above and the bench replaced.

With equal pairs and no unloaded inverters between them, the rise and fall difference grew by about 0.75 ps a segment at ss. With the unloaded inverters in place, each segment still moved the duty-cycle error by 3.5 ps at ss with equal NMOS and PMOS fins (5.3 ps with 5 PMOS fins, 1.5 ps with 10). Slews of unequal length are the cause, because each stage's delay depends on its input slew. The chain PMOS was widened to 10 fins.

The duty-cycle error at code 0 is set by the taper and the splitter. With equal NMOS and PMOS fins in the third taper stage and the splitter it was +2.5 ps at ss, and with 10 PMOS fins in that taper stage and the wider splitter PMOS it was -2.5 ps. The taper stage now has 8 PMOS fins, which leaves less than 0.8 ps at code 0 at every corner.

With rvt transmission gates, the first pulse of each burst shrank by about 2.5 ps a stage at ss with doubled wire loads and was gone after the fifth segment at code 127. The switches were nearly off at mid-swing, so each load capacitor charged well after its stage node, and the stage did not swing fully within 83 ps. slvt switches alone did not save the pulse, because the ideal load capacitors grow by 1.2 with cscale and by about half again with wirescale = 2 at ss. Gate loads in place of the ideal capacitors fixed it.

The first burst bench at ss found one non-monotonic step: code 63 to 64 on the falling edge went back by 0.24 ps, and every step from code 8k + 7 to 8k + 8 was under 0.6 ps. The binary loads, with the full 4 fins a unit, were worth about 8 units together, because each carries its own load-node wire. Their gate loads were trimmed to 3, 7 and 14 fins, after which the steps from code 7 to 8 and 15 to 16 were 1.8 to 2.0 ps at ss.

The first full run at ss took 972 CPU seconds with a 2 ps time step limit, over the 15 minutes allowed. A 3 ps limit at ss moved single steps by less than 0.1 ps against a 1 ps limit, but at ff it gave steps that alternated between 0.1 and 2.8 ps, and 2 ps at ff still gave a smallest step of 0.2 ps where 1.7 ps gave 1.06 ps. The limit now follows the code-0 delay of the corner, and each window ends one edge after the last input edge instead of a whole period after the burst. With a 1.5 ps limit at ff, code 0 was still off its neighbours because it came first after power-up, which the unmeasured first burst fixed. After these changes the runs took 791 CPU seconds at ss, 947 at tt and 988 at ff. The KLU solver took the same CPU time as the default solver on a short run at ff. Resistors in place of the kit inverters on the code bits and a shorter probe brought tt to 817 s, but ff stayed at 991 s. A 2 ps limit at ff took 949 s and moved the smallest step from 1.06 to 0.2 ps, so it was not kept. The CPU limit at ff was therefore still missed.

Three changes to the bench were tried after that, at ff with the time step limit of 1.7 ps unless stated, on codes 0 to 17 and in the last row on all 128 codes.

| change | CPU seconds | effect on the delays |
|---|---|---|
| none | 125 | reference |
| relative tolerance 3e-3 instead of 1e-3 | 112 | every edge within 0.01 ps |
| tolerance 3e-3, Gear integration, 2.5 ps limit | 118 | every delay 8 ps longer, steps scattered by 0.3 ps |
| tolerance 3e-3, burst 10 ps after the code instead of 30 ps, no window slack | 806 for all 128 codes | passed at ff; at ss with doubled wires 60 codes failed |

The tolerance and the shorter settling time were kept, and with them the full runs under Results took 643, 675 and 848 CPU seconds at tt, ss and ff against 817, 808 and 991 before, all under the 900 s allowed for a corner, ff by only 6 %. `signoff sim signoff/fundq.toml delay --corner ff` on a copy of the tree gave the same figures in 839 CPU seconds. signoff sim was not run at tt and ss. Without the 3 % slack each window ended 20 ps after its output edge was due from the line's own delay, but the two kit inverters of the source add about 26 ps at ss, so the last output edge of many bursts came after the next code had been applied, and the measurement refused the run as it should. The slack is back. The device count sets the rest of the CPU time, since every BSIM-CMG instance costs the same in each iteration whether it switches or not, and the varactor loads below would have cut it by a third.

The line was still not monotonic with doubled wire loads at ss. Every step from code 8k + 7 to 8k + 8 lay between -0.6 and +0.3 ps (codes 7 to 111), and the smallest step was -0.59 ps. Code 8k + 7 switches three binary load nodes and code 8k + 8 one segment node, so code 8k + 7 carries two more wires. Doubling the wires adds their delay while the gate loads stay the same, and the 3, 7 and 14 fins that had balanced the binary loads with single wires were worth too much with double ones. The steps from code 8k + 3 to 8k + 4 move the same way, by one wire. The binary gate loads were trimmed again and segment 15 with them. Each attempt below ran the bench's own code with a copy of the line in place of the circuit, all codes with the bench's windows and the short runs with fixed windows.

| binary fins, segment 15 fins | run | smallest step, ps | largest step, ps |
|---|---|---|---|
| 3, 6, 12 and 32 | codes 0 to 17 at ss | 1.06 | 3.39 |
| 3, 6, 12 and 32 | codes 0 to 17 at ss, wirescale 2 | 0.38 | 4.50 |
| 3, 6, 12 and 28 | codes 110 to 127 at ss | 0.97 | 3.60 |
| 3, 6, 12 and 28 | all 128 codes at ss, wirescale 2 | 0.26 (code 51 to 52) | 4.73 (code 62 to 63) |
| 3, 5, 13 and 28 | codes 0 to 17 at ss, wirescale 2 | 0.95 | 4.50 |
| 2, 5, 13 and 28 | codes 0 to 9 and 111 to 121 at ss | 1.76 | 4.01 |
| 2, 5, 13 and 28 | all 128 codes at every corner, wirescale 1 and 2 | see Results | see Results |

With 3, 6 and 12 fins the 8k + 7 steps came up, but the 8k + 3 steps fell to 0.26 ps with doubled wires, and each step that adds the 3-fin load on top of the others reached 4.7 ps, because the LSB pair slows with every load that it carries. With 32 fins in segment 15 the step from code 119 to 120 was 1.5 ps larger than the other segment steps at every corner, which the 3, 6 and 12 fins would have raised to about 5 ps at ss (an estimate from the short runs). The final fins (2, 5 and 13) shrink the 1-unit load, which lowers the steps that add it, and give the 4-unit load 6 fins more than the two smaller ones together, which lifts the 8k + 3 steps.

One attempt replaced every switched load by an NMOS varactor, a device with its gate on the stage node and its source and drain on the decoder output, so that no load node and no load wire remain and the line shrinks from 418 to 274 devices. In a run of 12 codes at ff (units of 8 fins) code 0 took 232 ps and code 127 318 ps, a range of 86 ps against 170 ps, because the fringe capacitance of an idle varactor stays on the stage node. The varactor carries charge only above its threshold, so each loaded stage delays its falling output more than its rising one, and the step from code 7 to 8 went back by 1.1 ps on the rising edge. The attempt was dropped.

The bench's first stop time was rounded down to a tenth of a picosecond below the end of the last window, and the measurement refused the run. The stop time is now one time step past the window.
