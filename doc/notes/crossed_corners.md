# Crossed-corner notes

The locked corners pair the slow models with a hot die, a low supply and 1.2x passives, and the fast models with a cold die, a high supply and 0.8x passives. The specification's ranges (0.7 V ±5 %, 0 to 100 °C, passives ±20 %) also allow the other pairings, so every block's shortest testbench is run at four crossed corners as well.

| corner | process | supply | temperature | rscale, cscale | what it crosses |
|---|---|---|---|---|---|
| ss_cold_high | ss | 0.735 V | 0 °C | 1.2 | slow models with the fast supply and temperature |
| ff_hot_low | ff | 0.665 V | 100 °C | 0.8 | fast models with the slow supply and temperature |
| ss_passives_low | ss | 0.665 V | 100 °C | 0.8 | passives against the slow transistors |
| ff_passives_high | ff | 0.735 V | 0 °C | 1.2 | passives against the fast transistors |

Because the kit holds Vth flat over temperature and lowers mobility when hot, the first two corners are milder than either locked end for the transistors. The last two are the harder ones for any circuit whose timing or impedance depends on the ratio of a device to a resistor or a capacitor.

## Running the table

`make crossed` (or `python3 -m fundq.crossed`) runs every bench at the four crossed corners and at tt, ss and ff, two ngspice runs at a time, and writes the generated table "Crossed corners" in doc/. It lists every miss and exits with 1 while any cell misses. You can run a part of it, or only table the saved results with `--render`:

```
python3 -m fundq.crossed --blocks ser driver --corners ss_passives_low ss
python3 -m fundq.crossed --blocks slicer delay --merge
```

With `--merge`, the table also takes the earlier results of other benches and corners from the work folder (build/crossed/CORNER/BENCH/result.json), and the Runs section lists the command, date, commit and file checksums of every result, so you can see which version of a block each figure belongs to. Runs go outside signoff. The corner of a run is built by `fundq.spice.make_corner`, so the locked corners of the table use exactly the values of the locked corner table.

| bench | block | testbench | CPU a corner |
|---|---|---|---|
| channel | channel | benches/channel_ac.sp through fundq/channel.py | about 20 s |
| pad | pad | benches/pad.sp | under 1 s |
| driver | driver legs, predriver, driver | benches/leg.sp with the leg code search, then benches/driver_z.sp at the codes found at that corner | about 50 to 60 s |
| ser | ser2to1, ser4to1 | benches/ser.sp | about 1 min |
| vref_dac | vref_dac | benches/vref_dac.sp | about 1 min |
| dqs_rx | dqs_rx | benches/dqs_rx.sp | about 15 s |
| rxdig | div8, demux8 | benches/rxdig.sp | about 4 min |
| slicer | slicer | benches/slicer.sp | about 70 to 100 s |
| delay | delay_line | benches/delay.sp, all 128 codes in one transient after a two-code probe, as fundq/delay.py runs it | about 12 to 15 min |

The channel is the project's own board model and does not scale with the IP's rscale and cscale, so its figures are the same at every corner.

The limits in the table are those of the specification where it gives one and otherwise those of the architecture. A bench check (errors, missing edges) must be zero. A figure without a limit is printed for comparison only. Note that the driver's impedance rows are measured at the bench's own leg codes, searched to 240 Ω at 0.5 VDDQ at that corner, and not at codes found by calibration in the logic.

## The div8 and demux8 testbench

benches/rxdig.sp had never passed, for two reasons found by simulation:

- Its word check was written as `let got[...] = even_now > half`. In ngspice's control language a bare `>` on a `let` line redirects the command's output to a file (named `half`), so every captured bit held a raw node voltage and no word ever matched the sent stream (rxdig_first_bit = -1 at tt, with the words at the demux8 outputs correct). Every comparison is now written with gt, lt, ge, le, eq and ne, and a missing ck8 edge or a failed sample prints an error that fails the run.
- The slicer outputs and the enable were driven by the kit's BUFx2, which stalls the solver (0.27 ns of 8 ns simulated in two minutes of CPU at tt). Each is now driven by an INVx1 and an INVx2 in series, as in the other testbenches.

The testbench clocks div8 and both demux8 from an out and outb pair of kit inverters (6 GHz, real edges), feeds PRBS7 as the two slicers would hand it over, raises the enable asynchronously, and loads ck8 with the FIFO clock inverter and every word bit with 0.5 fF. It checks four words after the first, each sampled at the ck8 rising edge and 300 ps either side. The word check itself has known-answer tests in tests/test_crossed.py on source-only waveforms (a correct stream, a flipped bit, even and odd swapped, a bit moving 100 ps after ck8, and too few ck8 edges). Note that the slicers' clock loads are not on out and outb, so the edges are a little faster than in the lane.

## Blocks that hold at every corner

The channel, pad, vref_dac, dqs_rx, div8 and demux8 meet every limit at all seven corners, and so do the driver's impedance rows at the codes searched at each corner. The delay line meets its step, range, monotonicity and duty-cycle limits at all seven corners. Its tightest figures are a largest step of 4.55 ps at ss_passives_low, a smallest step of 0.05 ps at ff (0.26 ps at ff_passives_high), so the line is monotonic there only by a small margin, and a duty-cycle error of 2.44 ps at ff_passives_high. The slicer decides every bit and follows its trim in calibration at every corner, and its trim spans pass at every crossed corner.

The slicer and the delay line were being changed while the table was made, so they ran last, and the table's Runs section gives the SHA-256 prefix of each file that they read. The delay line is judged by the delay testbench's own measurement (fundq.delay's simulate and figures), called with the corner of the table. Note that in the run of the four crossed corners and tt and ss, each worker loaded fundq/delay.py once, at its first delay run (SHA-256 be0fa9fb00cd, with benches/delay.sp d4a27ad2d69d), so the fundq/delay.py checksum that the table records for ff_passives_high, tt and ss (88af37b6ab55) is that of the file on disk when those runs started, not of the code that they ran. The first ff run paired that old module with a changed benches/delay.sp (923afdb1fc6c), which inverts the code order (374.9 ps at code 0, 172.8 ps at code 127) and gave a negative range. It was discarded and ff was run again on the current pair of files. The generator now reloads fundq.delay for every run.

## Misses and proposed fixes

### Pre-driver gate slews at the hot, low-supply corners

The pull-up legs' gate (gp) falls too slowly at 100 °C and 0.665 V, and more so with small passives. The pre-driver's slews must match within 3 ps.

| corner | gp falling | slowest other edge | spread |
|---|---|---|---|
| ss | 14.5 ps | 15.5 ps (gn rising) | 2.53 ps |
| ss_passives_low | 16.8 ps | 14.3 ps (gn rising) | 5.04 ps |
| ff_hot_low | 13.2 ps | 11.5 ps (gp rising) | 4.36 ps |

The gp falling edge is the 20-fin NMOS of each leg's gp inverter pulling the 240-fin PMOS switch gate down. Its input, pull_up, rises through two PMOS devices in series, which the hot corner slows. ss_passives_low differs from ss only in its passives and in the leg codes that they call for, yet its gp edge is 2.3 ps slower, so the leg's load on gp grows as the series resistor shrinks. The switch's Miller charge is the likely path, but the two effects were not separated by simulation. Two sizings were tried in a work copy of the cell list (circuits/predriver.sp itself unchanged), each on benches/driver_z.sp at the leg codes of that corner. The spread is in ps.

| sizing | ss_passives_low | ff_hot_low | ss_cold_high | ff_passives_high | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| as drawn (gp NMOS 20 fins, NOR PMOS 10) | 5.04 | 4.36 | 1.59 | 2.30 | 1.14 | 2.53 | 2.50 |
| gp NMOS 26 fins | 2.38 | 2.62 | 3.10 | 3.19 | 2.90 | 3.31 | 3.55 |
| gp NMOS 23 fins, NOR PMOS 14 fins | 3.10 | 3.51 | not run | not run | not run | 4.48 | not run |

A stronger gp inverter fixes the hot corners but makes gp fall the fastest edge at the cold and locked corners, so no single sizing of these devices meets 3 ps everywhere. The gp falling edge moves more with temperature than the other edges do, because its input comes through the two series PMOS devices of the NOR. The proposed fix is structural: drive gp from a NAND-type stage (series NMOS, as for gn) or give the NOR's series PMOS a lower threshold device, so that the gp and gn paths see the same kind of stack, and then resize against all seven corners.

That fix was made as the third attempt: the NOR's series PMOS and the gp inverter's NMOS became slvt devices, and the gp and gn inverters were resized. The slvt stack alone brought ff_hot_low to 2.80 ps but left ss_passives_low at 3.90 ps, so the NOR stack is only part of the cause. The best version (gp NMOS slvt 18 fins, gp PMOS 32, gn NMOS 15, gn PMOS 16) meets 3 ps at all seven corners, with 2.83 ps at ff_passives_high as its worst. It was not adopted, because gp then falls 8 ps ahead of gn at tt, so the pull-up turns on while the pull-down is still on, and the 1010 swing at the pad in benches/driver_z.sp falls by 21 mV at tt, 12 mV at ss and 24 mV at ff. Versions that turn gn and gp off earlier keep the swing but let the pad move while gp falls, and the PMOS switch's Miller charge then slows gp at ss_passives_low again (4.0 ps of spread, or 3.2 ps at ff_passives_high when gp is made stronger). The variants and their figures are in the driver notes. With the adopted pull-up leg the pre-driver as drawn gives 4.53 ps at ff_hot_low and 5.00 ps at ss_passives_low. The miss stands at those two corners, and a fix must decouple the gp edge from the pad, for example a gp stage whose drive does not depend on the overlap with gn.

### Serializer jitter and duty-cycle distortion when hot

ser4to1 missed the architecture's 4 ps p-p of data jitter and 4 ps of duty-cycle distortion at the locked ss corner (8.18 ps and 4.63 ps) and at ss_passives_low (8.16 ps and 4.76 ps), while it gave 3.29 ps and 1.13 ps at ss_cold_high, so the miss followed the hot die and the low supply. Three sizings of the single mux moved the miss between the hot and the cold corners. The fourth design adds a complement mux, cross-coupled with the first, so every edge of the mux node is pulled by one NMOS and one PMOS three-stack at once and the balance of the output's edges no longer follows the P to N ratio over temperature. `python3 -m fundq.crossed --blocks ser` on 318922e, its rows merged into the table, gives 2.33 ps p-p and 0.77 ps of DCD at ss_passives_low and 2.26 ps and 0.66 ps at ss, the worst of the seven corners, with every bit delivered (schematic, no mismatch, the table's ser rows). The serializer notes give the trials and the figures under the threshold draw.

### Pull-up leg flatness at ss_passives_low

The pull-up leg's impedance over 0.2 to 0.8 VDDQ deviated by 12.7 % from its value at 0.5 VDDQ at ss_passives_low, against the 12 % that the architecture's impedance budget allows the leg. With the 0.8x resistor the series resistor takes a smaller share of the 240 Ω, so the triode device, whose resistance rises over the swing, takes a larger one. The fix that was proposed here, a larger resistor share with a wider triode device, was made in three sizings, and the third is adopted: a 95 Ω resistor (times rscale), a 23-fin base and a 160-fin diode. The leg is then within 10.71 % at every corner, and the termination and pull-down figures of tt, ss and ff are equal or better than before (termination 56.48 to 63.51 Ω at tt, 57.28 to 64.07 Ω at ss, 58.02 to 60.98 Ω at ff). The ss code rises from 45 to 56. The driver notes give the three sizings and the leg at every corner.

### Slicer trim span at the locked ss corner

The slicer testbench gave a negative trim span of 39.98 mV at ss with the first trim, against the specification's 40 mV. The cause was the precharge of the integration nodes, which one fin did not complete in half a period at ss, so that each decision started from the last one's level (slicer notes). With two-fin precharge devices the slicer testbench gives 72.0 mV negative and 95.9 mV positive at ss, and at least 79.9 mV negative at every crossed corner (schematic, `python3 -m fundq.crossed --blocks slicer --merge` run after that change, the table's slicer rows).

## What was not run

- The offset testbench (16 mismatch seeds) and the lane were not run at the crossed corners. The lane costs about an hour of CPU a corner, and the offset testbench judges the slicer with mismatch, which this table does not add.
- The driver's impedance is not the calibrated impedance of the specification's rows, because ZQ calibration runs in the logic and the model. The table uses the leg codes that the bench's own search finds at each corner.
- Wire loads stay at their nominal value (wirescale = 1) at every corner.
- The pre-driver and serializer attempts ran in work copies of the cell list or of the tree, and none of them was run in the lane. The adopted pull-up leg was not run in the lane either.
