# Driver leg, driver and pre-driver

Each leg is a resistor (80 Ω for the pull-down, 95 Ω for the pull-up, times rscale) in series with a 240-fin slvt data switch, behind which the triode device and an slvt diode-connected device sit in parallel to the rail. The triode device is a base part, gated by the leg's own g, and six binary fingers under the code. The pull-down LSB is 1 fin and the pull-up LSB is 2 fins, because the PMOS spread between ss and ff needs 126 fins of range. Pull-up code inputs are active low, since the leg has no vdd for an inverter.

| leg | resistor | switch | base | fingers | diode |
|---|---|---|---|---|---|
| driver_leg_pd | 80 Ω | nmos_slvt 240 | 20 | 1 to 32 | nmos_slvt 80 |
| driver_leg_pu | 95 Ω | pmos_slvt 240 | 23 | 2 to 64 | pmos_slvt 160 |

The pre-driver selects dmain, or the inverse of dpost where post_i is set, with one AOI22 a leg. A NAND2 and an inverter make gn_i, and a NOR2 and an inverter make gp_i, so both gates see the same depth of logic.

## Codes and impedance

You can find the codes that put a leg at 240 Ω at 0.5 VDDQ with `python3 -m fundq.driver --corner tt`. It bisects the code on benches/leg.sp and prints the code, the impedance range over 0.2 to 0.8 VDDQ with and without the diode, and a saturation flag. The driver figures come from benches/driver_z.sp run at those codes. Both tables are from the runs of the 95 Ω pull-up leg (`python3 -m fundq.driver --corner C` and `python3 -m fundq.crossed --blocks driver`), schematic.

| corner | code pd | code pu | pd leg, Ω | pd leg without diode, Ω | pu leg, Ω | pu leg without diode, Ω |
|---|---|---|---|---|---|---|
| tt | 24 | 22 | 220 to 249 | 220 to 308 | 226 to 254 | 226 to 282 |
| ss | 50 | 56 | 223 to 263 | 223 to 285 | 229 to 256 | 229 to 263 |
| ff | 8 | 8 | 223 to 245 | 235 to 353 | 232 to 244 | 234 to 316 |

| corner | pull-down, 6 legs, Ω | termination, 4 legs, Ω | gate slews, ps | pre-driver delay, ps | pre-driver energy at 1010, fJ/bit |
|---|---|---|---|---|---|
| tt | 36.7 to 41.5 | 56.5 to 63.5 | 9.4 to 10.6 | 46 | 57 |
| ss | 37.4 to 43.9 | 57.3 to 64.1 | 12.9 to 15.5 | 60 | 47 |
| ff | 37.2 to 40.9 | 58.0 to 61.0 | 7.3 to 9.4 | 38 | 72 |

The energy covers the pre-driver and the leg gates with every gate toggling each bit, so a random pattern draws about half of it. dmain and dpost each present 0.23 fF at tt. An off leg adds about 3 fF to the pad, so the 14 legs add about 42 fF.

The leg's conductance ratio from code 0 to code 63 is 2.1 (pull-down) and 2.3 (pull-up) at 0.5 VDDQ and tt. It is lower than the triode spread alone would need, because the resistor and switch carry part of the voltage and spread less. At a fixed code the leg itself moves by 1.7 between ss and ff, and the calibrated codes stay at least 6 codes from either end.

## Design failures

The first leg (40 Ω resistor, 80-fin switch) rose by 29 % from 0.5 to 0.8 VDDQ whatever the diode size. The NMOS switch's source rises with the middle node, so its gate drive collapses at the top of the range. A 240-fin switch and an 80 Ω resistor fixed it.

A fixed diode over-compensates where the code is low. With a 120-fin diode and a 20 Ω resistor, the ff leg was 43 % above its mid value at 0.2 VDDQ. The diode was cut to 80 fins and the resistor raised to 80 Ω, which keeps every corner within +9.4 % and -8.6 %. The diode still carries 3 % (pull-down) and 7 % (pull-up, 5 % with the 95 Ω resistor) of the current at 0.45 VDDQ and tt, and more above.

rvt and lvt diodes barely conduct, because the middle node stays below about 0.3 V. The diodes are slvt.

With 1-fin LSBs the pull-up cannot cover ss and ff, since its triode part needs 36 fins at ff and 114 at ss. The pull-up LSB is 2 fins.

In the first driver_z bench the kit's BUFx2 source drivers left the deck without an operating point, and the failed run took 8 minutes. Pairs of INVx2 drive dmain and dpost instead.

With equal output inverters, gp edges took 18 ps against 10 ps for gn, because of the PMOS switch's gate and Miller charge. The gp inverter is 20 N and 30 P fins, and the gn inverter 16 N and 14 P, which matches all slews within 2.6 ps at tt, ss and ff.

The slew measurements first started at 600 ps, which fell inside a gate edge at ss and gave five invalid figures. They start at 640 ps, in the quiet gap of every corner.

## Pull-up leg with 0.8x resistors

With its first sizing (80 Ω, a 24-fin base and a 140-fin diode) the pull-up leg deviated by 12.7 % over 0.2 to 0.8 VDDQ at ss_passives_low (ss models, 0.665 V, 100 °C, 0.8x passives), against the 12 % that the impedance budget allows a leg. The leg's impedance rises over the whole swing there, from 221 Ω at 0.8 VDDQ to 272 Ω at 0.2 VDDQ, because the 0.8x resistor leaves the triode device a larger share of the leg and the diode cannot bend the curve back. A larger resistor share flattens the leg at every corner, but the triode device must then give more conductance, so the ss code rises towards 63, and the larger diode that ss_passives_low wants over-compensates at ff. Three sizings were run with `python3 -m fundq.crossed --blocks driver` on a copy of the tree, each at all seven corners of the crossed-corner table. Every figure is at the codes that the bench's own search finds at each corner.

| pull-up sizing | flatness, worst corner | ss code | ff code | termination at ff, Ω | termination at ss, Ω | gate slews at tt, ps |
|---|---|---|---|---|---|---|
| 80 Ω, base 24, diode 140 (before) | 12.73 % (ss_passives_low) | 45 | 6 | 57.61 to 61.05 | 56.37 to 65.36 | 9.24 to 10.39 |
| 100 Ω, base 30, diode 140 | 10.95 % (ss_passives_low) | 57 | 6 | 56.83 to 59.95 | 57.60 to 63.89 | 9.41 to 11.22 |
| 95 Ω, base 24, diode 160 | 10.76 % (ss_passives_low) | 55 | 8 | 57.48 to 60.16 | 57.42 to 64.25 | 9.38 to 10.73 |
| 95 Ω, base 23, diode 160 (adopted) | 10.71 % (ss_passives_low) | 56 | 8 | 58.02 to 60.98 | 57.28 to 64.07 | 9.38 to 10.61 |

The 100 Ω sizing lowered the termination's lowest value at ff, and its 30-fin base adds gate load that slows gp. The second sizing still lowered the lowest value at ff by 0.13 Ω, which the code rounding decides at ff, since one LSB moves the leg by about 1 % there. With a 23-fin base, ff lands on 39 triode fins instead of 40, and every termination and pull-down figure of tt, ss and ff is equal or better than before. Before the seven-corner runs, a sweep of the leg alone (benches/leg.sp through the same code search, at tt, ss, ff and ss_passives_low, most sizings also at the other crossed corners) compared about twenty sizings of the resistor (90 to 110 Ω), the base (22 to 36 fins) and the diode (120 to 180 fins). A larger diode alone (170 fins) reached 11.65 % at ss_passives_low but over-compensated at ff (6.24 %).

The adopted leg at every corner (before in parentheses):

| corner | pull-up code | leg flatness, % | termination, Ω |
|---|---|---|---|
| ss_cold_high | 36 (29) | 7.88 (9.46) | 56.65 to 64.58 (55.62 to 65.76) |
| ff_hot_low | 12 (9) | 0.91 (0.82) | 59.44 to 60.03 (59.95 to 61.03) |
| ss_passives_low | 36 (32) | 10.71 (12.73) | 55.96 to 66.67 (55.27 to 67.86) |
| ff_passives_high | 16 (12) | 4.29 (5.30) | 57.49 to 61.21 (56.67 to 60.22) |
| tt | 22 (18) | 6.28 (7.41) | 56.48 to 63.51 (55.98 to 64.04) |
| ss | 56 (45) | 6.95 (9.17) | 57.28 to 64.07 (56.37 to 65.36) |
| ff | 8 (6) | 4.46 (4.60) | 58.02 to 60.98 (57.61 to 61.05) |

Note that a flatter termination is also closer to 60 Ω at the low level of the pad, where the old leg was above it, so it pulls the low level up a little. In benches/driver_z.sp the 1010 swing at the pad fell by 1.8 mV at tt, 1.2 mV at ss and 3.5 mV at ff (450.3, 398.1 and 479.5 mV), and the slowest gate edge at tt became 0.2 ps slower. The lane was not rerun with the new leg here. The ss code of 56 leaves 7 codes to the top of the range.

## Pre-driver slews at the hot, low-supply corners

The gate slews miss their 3 ps match at ff_hot_low (4.36 ps) and ss_passives_low (5.04 ps), where gp falls in 13.2 and 16.8 ps against 8.3 ps at ff. The third attempt followed the proposal of the crossed-corner notes, a lower threshold in the gp path, and was then resized. Each variant ran on benches/driver_z.sp with a work copy of the cell list, at the leg codes of the crossed-corner table (the leg before its change), except the row marked, which is the seven-corner run of `python3 -m fundq.crossed --blocks driver` on a copy of the tree. The spread is in ps, and the swing is the 1010 swing at the pad (pad_high_v less pad_low_v) at tt, ss and ff.

| variant | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high | tt | ss | ff | swing, mV |
|---|---|---|---|---|---|---|---|---|
| as drawn | 1.59 | 4.36 | 5.04 | 2.30 | 1.14 | 2.53 | 2.50 | 452, 399, 483 |
| A: NOR series PMOS slvt | 2.35 | 2.80 | 3.90 | | | | 2.96 | |
| A, gp NMOS slvt (20 fins) | 3.02 | 3.02 | 3.57 | | | | 3.35 | |
| A, gn NMOS 14 fins | 3.35 | 2.22 | 2.27 | | | | 2.86 | |
| A, gp NMOS slvt 17, gn NMOS 15 | 2.25 | 2.47 | 3.02 | 2.55 | 1.88 | 3.01 | 2.61 | 434, 387, 464 |
| B: A, gp NMOS slvt 18, gp PMOS 32, gn NMOS 15, gn PMOS 16 (seven-corner run) | 2.66 | 2.46 | 1.75 | 2.83 | 2.00 | 1.78 | 2.44 | 431, 387, 459 |
| B, NAND PMOS and NOR NMOS slvt | | | 4.01 | | 1.92 | 2.20 | 2.44 | 459, 406, 493 |
| the same with gp NMOS slvt 20, gp PMOS 34 | | | 2.77 | 3.19 | | | 2.57 | |

The slvt NOR and gp inverter make gp fall much faster when hot (16.8 to 13.1 ps at ss_passives_low) and a little faster when cold, and variant B meets 3 ps at all seven corners. It was not adopted, because gp now falls 8 ps ahead of gn at tt (3 ps before, both timed at mid-swing with a work copy of the testbench), so the pull-up turns on while the pull-down is still on, and the 1010 swing at the pad falls by 21 mV at tt, 12 mV at ss and 24 mV at ff. Moving gn and gp off earlier (slvt NAND PMOS and NOR NMOS) restores the swing and even improves it, but then gp falls after the pad has begun to move, and the PMOS switch's Miller charge slows it at ss_passives_low to 15.3 ps (4.0 ps of spread). A stronger gp NMOS brings ss_passives_low back to 2.8 ps but pushes ff_passives_high to 3.2 ps. The gp falling edge is fast when it overlaps the pull-down and slow when it does not, and no sizing tried meets 3 ps at all seven corners without a wider overlap. The pre-driver is as before, and the miss stands.

## What was run

benches/leg.sp and fundq.driver ran at tt, ss and ff, and again for the pull-up leg of 95 Ω. The leg and pre-driver trials above ran as their sections say. benches/driver_z.sp ran at tt through the runner, and at ss and ff on copies with the codes of that corner. The behavioural twins ran in benches/driver_z.sp at tt and give 40.2 Ω and 60.5 Ω, flat by construction. No mismatch run and no run with doubled wire loads was made.
