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

Every load is a gate capacitance behind a transmission gate. A unit is one fin of switch and 4 fins each of NMOS and PMOS gate load, so every segment is exactly eight units and the segments are monotonic by construction. The binary loads have 3, 7 and 14 fins of each gate load instead of 4, 8 and 16, because each of them carries the wire of its own load node, which a segment shares among eight units. The NMOS and PMOS gate loads together have a capacitance that is nearly symmetric about mid-swing. The switches are slvt devices, because rvt switches are almost off at mid-swing at 0.665 V with slow thresholds. An idle load is held at ground by its own pull-down so that no node floats. The thermometer decoder is a tree of transmission-gate multiplexers, in which one path is always on.

out and outb come from a phase splitter. The outb path has a transmission gate (2 fins) in place of the splitter inverter, so both outputs leave the splitter with the same delay. The output inverters (8 NMOS, 13 PMOS fins) drive the slicer clock input, the div8 and demux8 clock inverters and the clock wire.

The gate loads do not scale with cscale or wirescale. The range therefore changes less over corners than with the ideal capacitors of the first line (about 1.6 from ff to ss instead of 2.5), and doubled wire loads add only the wire of each load node. That keeps every loaded stage fast enough for 83 ps strobe pulses at ss with wire loads doubled.

## Delay bench

`python3 -m fundq.delay --corner CORNER` runs benches/delay.sp. A kit inverter pair drives the strobe through 50 Ω and 5 fF of wire, and each code bit comes through 2 kΩ, about the output resistance of a small register flop. out and outb are loaded with gate loads equal to the slicer clock input (6 fins each of NMOS and PMOS lvt), the two-fin clock inverters of div8 and demux8, and 2 fF of clock wire each, scaled by wirescale.

All 128 codes run in one transient that starts from zero volts. Each code gets two cycles of the 6 GHz strobe, and the next code is applied only after both edges of the last cycle have left the line. A first burst at code 0 warms the line up after power-up and is not measured. The windows are sized from a short run of codes 0 and 127 at the same corner, which also sets the time step limit to a hundredth of the code-0 delay (3 ps at ss, about 2.2 ps at tt and 1.7 ps at ff). The bench takes the delay of each edge (out rising, out falling, outb rising) from the last cycle of each burst. Every window must hold exactly as many edges on out and outb as the burst sent, or the run fails and prints missing_pulses.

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

Schematic figures, from ngspice on the kit's models with estimated wire loads. Each column is one run of `python3 -m fundq.delay --corner CORNER` over all 128 codes, the last with wire loads doubled (`FUNDQ_WIRESCALE=2`). CPU seconds were measured on a machine that was running about ten other simulations at the same time.

| figure | tt | ss | ff | ss, wirescale 2 |
|---|---|---|---|---|
| delay at code 0, ps | 217.3 | 300.6 | 168.2 | 347.8 |
| range, code 0 to 127, ps | 248.4 | 324.0 | 203.8 | 347.0 |
| largest step, ps | 3.55 | 3.76 | 3.28 | 4.81 |
| smallest step, ps | 1.28 | 1.41 | 1.06 | -0.59 |
| worst duty-cycle error, ps | 1.17 | 1.12 | 0.87 | 2.25 |
| codes with a lost pulse | 0 | 0 | 0 | 0 |
| time step limit, ps | 2.2 | 3 | 1.7 | 3 |
| CPU seconds | 817 | 808 | 991 | 872 |

The mean step at tt is 1.96 ps. With wire loads doubled at ss every pulse passes and the duty-cycle error stays within 3 ps, but the line is not monotonic there: each step from code 8k + 7 to 8k + 8 lies between -0.6 and +0.3 ps (codes 7 to 111), because the wire of each binary load node doubles while the gate loads do not. The locked rows are judged with single wire loads, where every step is 1.06 ps or more. Binary gate loads of 3, 6 and 12 fins gave steps of 1.06 to 3.39 ps at ss and 0.38 to 4.50 ps at ss with doubled wires in short runs over codes 0 to 17. That trim is not in the circuit yet, because the full runs at tt, ss and ff have not been repeated with it. The largest step at every corner is the one from code 119 to 120, where the last segment comes on. The bench at ff takes 991 CPU seconds, over the 15 minutes (900 s) allowed for a corner, and this is not met yet. Four attempts are recorded under the design failures below.

## Design failures and fixes

The first line fell short at ff (158 ps against 170 ps), its rise and fall delays drifted apart by up to 20 ps at ss, and with doubled wire loads at ss it passed no strobe pulse at high codes (no edge at out at code 127 in the burst bench). Its bench ran 128 transients of one pulse each, about 40 CPU minutes a corner. The line was redesigned as described above and the bench replaced.

With equal pairs and no unloaded inverters between them, the rise and fall difference grew by about 0.75 ps a segment at ss. With the unloaded inverters in place, each segment still moved the duty-cycle error by 3.5 ps at ss with equal NMOS and PMOS fins (5.3 ps with 5 PMOS fins, 1.5 ps with 10). Slews of unequal length are the cause, because each stage's delay depends on its input slew. The chain PMOS was widened to 10 fins.

The duty-cycle error at code 0 is set by the taper and the splitter. With equal NMOS and PMOS fins in the third taper stage and the splitter it was +2.5 ps at ss, and with 10 PMOS fins in that taper stage and the wider splitter PMOS it was -2.5 ps. The taper stage now has 8 PMOS fins, which leaves less than 0.8 ps at code 0 at every corner.

With rvt transmission gates, the first pulse of each burst shrank by about 2.5 ps a stage at ss with doubled wire loads and was gone after the fifth segment at code 127. The switches were nearly off at mid-swing, so each load capacitor charged well after its stage node, and the stage did not swing fully within 83 ps. slvt switches alone did not save the pulse, because the ideal load capacitors grow by 1.2 with cscale and by about half again with wirescale = 2 at ss. Gate loads in place of the ideal capacitors fixed it.

The first burst bench at ss found one non-monotonic step: code 63 to 64 on the falling edge went back by 0.24 ps, and every step from code 8k + 7 to 8k + 8 was under 0.6 ps. The binary loads, with the full 4 fins a unit, were worth about 8 units together, because each carries its own load-node wire. Their gate loads were trimmed to 3, 7 and 14 fins, after which the steps from code 7 to 8 and 15 to 16 were 1.8 to 2.0 ps at ss.

The first full run at ss took 972 CPU seconds with a 2 ps time step limit, over the 15 minutes allowed. A 3 ps limit at ss moved single steps by less than 0.1 ps against a 1 ps limit, but at ff it gave steps that alternated between 0.1 and 2.8 ps, and 2 ps at ff still gave a smallest step of 0.2 ps where 1.7 ps gave 1.06 ps. The limit now follows the code-0 delay of the corner, and each window ends one edge after the last input edge instead of a whole period after the burst. With a 1.5 ps limit at ff, code 0 was still off its neighbours because it came first after power-up, which the unmeasured first burst fixed. After these changes the runs took 791 CPU seconds at ss, 947 at tt and 988 at ff. The KLU solver took the same CPU time as the default solver on a short run at ff. Resistors in place of the kit inverters on the code bits and a shorter probe brought tt to 817 s, but ff stayed at 991 s. A 2 ps limit at ff took 949 s and moved the smallest step from 1.06 to 0.2 ps, so it was not kept. The CPU limit at ff is therefore still missed. The remaining lever is the line itself, for example one unloaded inverter for every two segments instead of every segment, which removes 8 stages but has not been tried.

The bench's first stop time was rounded down to a tenth of a picosecond below the end of the last window, and the measurement refused the run. The stop time is now one time step past the window.
