# Driver leg, driver and pre-driver

Each leg is an 80 Ω resistor (times rscale) in series with a 240-fin slvt data switch, behind which the triode device and an slvt diode-connected device sit in parallel to the rail. The triode device is a base part, gated by the leg's own g, and six binary fingers under the code. The pull-down LSB is 1 fin and the pull-up LSB is 2 fins, because the PMOS spread between ss and ff needs 126 fins of range. Pull-up code inputs are active low, since the leg has no vdd for an inverter.

| leg | resistor | switch | base | fingers | diode |
|---|---|---|---|---|---|
| driver_leg_pd | 80 Ω | nmos_slvt 240 | 20 | 1 to 32 | nmos_slvt 80 |
| driver_leg_pu | 80 Ω | pmos_slvt 240 | 24 | 2 to 64 | pmos_slvt 140 |

The pre-driver selects dmain, or the inverse of dpost where post_i is set, with one AOI22 a leg. A NAND2 and an inverter make gn_i, and a NOR2 and an inverter make gp_i, so both gates see the same depth of logic.

## Codes and impedance

You can find the codes that put a leg at 240 Ω at 0.5 VDDQ with `python3 -m fundq.driver --corner tt`. It bisects the code on benches/leg.sp and prints the code, the impedance range over 0.2 to 0.8 VDDQ with and without the diode, and a saturation flag. The driver figures come from benches/driver_z.sp run at those codes.

| corner | code pd | code pu | pd leg, Ω | pd leg without diode, Ω | pu leg, Ω | pu leg without diode, Ω |
|---|---|---|---|---|---|---|
| tt | 24 | 18 | 220 to 249 | 220 to 308 | 224 to 256 | 224 to 298 |
| ss | 50 | 45 | 223 to 263 | 223 to 285 | 225 to 262 | 226 to 275 |
| ff | 8 | 6 | 223 to 245 | 235 to 353 | 230 to 244 | 234 to 334 |

| corner | pull-down, 6 legs, Ω | termination, 4 legs, Ω | gate slews, ps | pre-driver delay, ps | pre-driver energy at 1010, fJ/bit |
|---|---|---|---|---|---|
| tt | 36.7 to 41.5 | 56.0 to 64.0 | 9.2 to 10.4 | 46 | 57 |
| ss | 37.4 to 43.9 | 56.4 to 65.4 | 12.9 to 15.5 | 60 | 47 |
| ff | 37.2 to 40.9 | 57.6 to 61.0 | 6.9 to 9.4 | 38 | 72 |

The energy covers the pre-driver and the leg gates with every gate toggling each bit, so a random pattern draws about half of it. dmain and dpost each present 0.23 fF at tt. An off leg adds about 3 fF to the pad, so the 14 legs add about 42 fF.

The leg's conductance ratio from code 0 to code 63 is 2.1 (pull-down) and 2.4 (pull-up) at 0.5 VDDQ. It is lower than the triode spread alone would need, because the resistor and switch carry part of the voltage and spread less. At a fixed code the leg itself moves by 1.7 between ss and ff, and the calibrated codes stay at least 6 codes from either end.

## Design failures

The first leg (40 Ω resistor, 80-fin switch) rose by 29 % from 0.5 to 0.8 VDDQ whatever the diode size. The NMOS switch's source rises with the middle node, so its gate drive collapses at the top of the range. A 240-fin switch and an 80 Ω resistor fixed it.

A fixed diode over-compensates where the code is low. With a 120-fin diode and a 20 Ω resistor, the ff leg was 43 % above its mid value at 0.2 VDDQ. The diode was cut to 80 fins and the resistor raised to 80 Ω, which keeps every corner within +9.4 % and -8.6 %. The diode still carries 3 % (pull-down) and 7 % (pull-up) of the current at 0.45 VDDQ, and more above.

rvt and lvt diodes barely conduct, because the middle node stays below about 0.3 V. The diodes are slvt.

With 1-fin LSBs the pull-up cannot cover ss and ff, since its triode part needs 36 fins at ff and 114 at ss. The pull-up LSB is 2 fins.

In the first driver_z bench the kit's BUFx2 source drivers left the deck without an operating point, and the failed run took 8 minutes. Pairs of INVx2 drive dmain and dpost instead.

With equal output inverters, gp edges took 18 ps against 10 ps for gn, because of the PMOS switch's gate and Miller charge. The gp inverter is 20 N and 30 P fins, and the gn inverter 16 N and 14 P, which matches all slews within 2.5 ps at every corner.

The slew measurements first started at 600 ps, which fell inside a gate edge at ss and gave five invalid figures. They start at 640 ps, in the quiet gap of every corner.

## What was run

benches/leg.sp and fundq.driver ran at tt, ss and ff. benches/driver_z.sp ran at tt through the runner, and at ss and ff on copies with the codes of that corner. The behavioural twins ran in benches/driver_z.sp at tt and give 40.2 Ω and 60.5 Ω, flat by construction. No mismatch run and no run with doubled wire loads was made.
