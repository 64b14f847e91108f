# Slicer and reference DAC notes

## Design

The slicer is a StrongARM latch with NMOS input devices (nmos_slvt, 4 fins), chosen so that it still decides at a common mode of 0.40 V at the slow corner. The bench checks 0.40 V and 0.7 VDD at every corner. A common mode of 0.65 V was checked only on an earlier revision of the output stage (30 ps at tt, 42 ps at ss). It evaluates while ck is high and precharges while ck is low. Two inverters buffer the latch outputs, and a latch with a weak keeper holds q and qb for the whole period. The pad reaches the input device through a transmission gate that opens when cal is high, while a second gate ties that input to inm. The reference side carries copies of both gates, so the two inputs see the same load and kickback.

| port | direction | function |
|---|---|---|
| inp, inm | in | pad and reference |
| ck | in | evaluates while high |
| trim0 ... trim5 | in | trim magnitude, trim0 the LSB |
| trim6 | in | trim sign, high lowers the trip point |
| cal | in | high opens the pad switch and ties the positive input to inm |
| q, qb | out | decision, held for a whole period |
| vdd, vss | supply | |

The offset trim is sign-magnitude. The trip point is the input difference inp - inm at which q turns high. With trim6 low the magnitude loads the positive integration node and raises the trip point, and with trim6 high it loads the negative node and lowers it, so a signed code t moves the trip point by +T(|t|) or -T(|t|) with T(0) = 0. Each magnitude bit switches a binary-weighted nmos_lvt capacitor (1 to 32 fins) whose source and drain sit on a control net driven by its own inverter. The capacitor's gate sees its full channel when the control net is low and only its overlap when it is high. The trim compresses at large codes and saturates at ss, so the last few codes add almost nothing there.

The LSB is one fin, half the LSB of the first lane's 5-bit trim. A noiseless search that stops on one side of the flip leaves up to one step, and the first lane's step of 8.6 mV at ff was over the 8 mV offset row. The largest step must stay at or under 4.5 mV at ff while the span at ss stays at 40 mV or more for each sign.

The reference DAC is a ladder of 63 resistors of 100 Ω between 0.50 and 0.90 VDDQ, with 1575 Ω above and 7875 Ω below, so it draws 44 µA at 0.7 V. A six-level tree of pmos_slvt switches selects the tap (code0 picks between neighbouring taps), and 2 pF decouples vref against kickback. No current flows through the tree, so its resistance only sets the settling time.

## Offset testbench

You run the offset bench at one corner with `python3 -m fundq.offset --corner ss` (under signoff the corner comes from the environment). It places 16 slicers with mismatch and 3 without in one deck (benches/offset.sp). Seeds 1 to 16 draw delvtrand on every device with a sigma of 10 mV through the project's mismatch draw, under the instance name of the lane's even slicer, so seed 1 is the lane's own even slicer. Each slicer has its own pair of clock inverters, its input comes through 50 Ω onto the pad capacitance and its reference through 4 kΩ onto 1 pF, each trim pin comes from its source through 1 kΩ, and q and qb each drive a kit inverter.

The whole bench is one transient in the ngspice shared library. The run stops 100 ps after each rising clock edge, reads q and the reference pin of every slicer, and alters the input and trim sources before the next decision, so the searches run in Python while the clock keeps running at 6 GHz. Each input source is set to the reference pin's voltage plus the search level, so every level is a difference at the slicer's own pins even while kickback charge sits on the reference capacitor. A slicer still between the rails at the read point is read again 45 ps later, and one still undecided then is counted in late_decisions and read against VDD/2. The run takes 34 decisions:

1. One decision after power-up, not used.
2. Nine decisions of bisection on the input at trim 0 (±128 mV), which give each seed's offset.
3. offset_cal with cal high, one settling and one counted decision for each of its seven steps. The search is the one that the RTL offset_cal implements (first the sign at trim 0, then the magnitude from its MSB down, keeping a bit while the slicer reads the same way).
4. One settling decision after cal goes low, then nine decisions of bisection (±32 mV) at the trim found, which give the residual.

The three slicers without mismatch are searched at the same time: codes +31, -31 and +32 during step 2 (±160 mV), codes 0, +1 and -1 during step 3 (±64 mV in twelve decisions), and codes +63, -63 and -32 during step 4 (±192 mV). They give the span and the steps where the largest step can occur, which is the LSB next to code 0 and the MSB carry. The residual includes the difference between the trip point with cal high, where the search runs, and with the pad connected, where the residual is measured.

| figure | definition |
|---|---|
| residual_mv | largest magnitude of the residual offset over the 16 seeds |
| offset_max_mv | largest magnitude of the offset at trim 0 |
| trim_span_mv | smaller of trip(+63) - trip(0) and trip(0) - trip(-63), without mismatch |
| trim_step_max_mv | largest trip point change between neighbouring measured codes |
| late_decisions | decisions still between the rails 145 ps after the clock edge |
| cpu_s | CPU seconds of the run |

`python3 -m fundq.offset --sweep --corner ff` measures the trip point at all 127 codes without mismatch, 16 slicers at a time, and prints the largest step over every neighbouring pair. It takes about 20 CPU minutes, so it runs outside CI. `--codes` limits it to a list of codes and `--seeds N` limits the offset bench to the first N seeds for a quick look.

## Results

Schematic figures. The offset rows come from `python3 -m fundq.offset --corner CORNER` (seeds 1 to 16, sigma 10 mV), the slicer rows from `python3 -m fundq.spice benches/slicer.sp --corner CORNER`, and the DAC rows from benches/vref_dac.sp, which was not rerun for the 7-bit trim. The slicer bench finds its trip points in seven steps of a behavioural search, so they carry up to 2 mV of quantisation, and its spans are coarser than the offset bench's.

| figure | tt | ss | ff |
|---|---|---|---|
| residual offset after offset_cal, worst of 16 seeds, mV | 5.19 | 5.31 | 5.31 |
| offset at trim 0, worst of 16 seeds, mV | 25.3 | 22.8 | 25.8 |
| trim span, trim6 low, mV | 104.0 | 64.7 | 156.1 |
| trim span, trim6 high, mV | 79.7 | 53.0 | 104.1 |
| largest step at 0, ±1, ±31 and ±32, mV | 2.84 | 5.34 | 4.28 |
| trip point at code 0 without mismatch, mV | -0.17 | -1.33 | +0.27 |
| offset bench CPU, s | 481 | 496 | 497 |
| ck to q, ±10 mV at 0.7 VDD, ps | 40.9 | 55.1 | 31.5 |
| ck to q, ±10 mV at 0.40 V, ps | 48.3 | 61.3 | 39.1 |
| energy per decision, fJ | 3.46 | 3.02 | 4.04 |
| trim span in the slicer bench, trim6 low and high, mV | 95.9, 72.0 | 47.9, 40.0 | 151.8, 103.9 |
| pad input capacitance in precharge, fF | 0.33 | 0.34 | 0.33 |
| pad input capacitance with cal high, fF | 0.02 | 0.02 | 0.02 |
| vref at code 0 and 63, mV | 350.0, 630.0 | 332.5, 598.3 | 367.5, 661.5 |
| largest and smallest DAC step, mV | 4.44, 4.44 | 4.24, 4.11 | 4.67, 4.67 |
| code nearest 0.7 VDDQ | 31 | 31 | 31 |
| ladder current, µA | 44.4 | 35.2 | 58.3 |
| vref ripple from two slicers in antiphase, mV | 0.05 | 0.04 | 0.09 |

Against the first lane's 5-bit slicer, the clock-to-output delay grew by 2.9 to 3.3 ps at every corner (52.2 to 55.1 ps at ss) and the energy by 10 to 15 %. The tied drains put the overlap of all 126 capacitor fins on the integration nodes in every code. The input capacitance did not change.

The all-code sweep at ff (`python3 -m fundq.offset --sweep --corner ff`, 1261 CPU s) gave a largest step of 4.22 mV, at 0 to +1 and again at +45 to +46 and +53 to +54, no step below zero and a span of 105.6 mV. Near -63 some neighbouring codes give the same trip point. No all-code sweep was run at tt or ss.

## Design failures and fixes

A MOS trim capacitor with its drain tied to its source made the operating point fail with a singular matrix in the OSDI model. The drain was left open. Now that every deck runs from zero with uic, both terminals sit on the control net without trouble (see the MSB failure below).

A bench with ten slicers had no operating point, even with gmin and source stepping. The benches now start from zero with uic, ramp the supplies over 50 ps, set the reference nodes with .ic and ignore the first decision.

A NAND set-reset latch on the StrongARM outputs repeated its previous decision with ±10 mV at the input. The stacked NMOS on the output that had last fallen kept an inverted channel, so the two latch outputs carried different loads. Inverters on both outputs now isolate the latch.

The positive input carried two switches (pad and cal) and the negative one only one, which gave a systematic offset through unequal kickback. A reference-side copy of the open cal switch fixed it.

At ss the positive trim codes moved the trip point the wrong way. The NAND stack that held each capacitor channel at ground was a single fin, so the channel followed the integration node by up to 0.3 V. Each control net now has a driver scaled with its capacitor.

A NAND control gate pulled its net high through one PMOS for one sign and two for the other, so at code 0 the two sides were held unequally and the offset reached -15 mV. One inverter of the same size now drives each control net after a NOR decode, which left -2 mV.

With capacitor weights of 1 to 16 fins the negative trim span at ss was 40 mV, which is the limit of the specification. The weights were doubled, which costs about 7 ps of clock-to-output delay at ss.

The 5-bit trim of the first lane (2 to 32 fins of nmos_slvt) stepped by about 8.6 mV at ff, more than the 8 mV offset row once a search leaves a whole step. A half-size bit of one fin was added below the others. The next three entries are the attempts that followed, each measured with `--sweep` at ff on the codes named.

With the half-size bit and open drains, the MSB carried more than the five bits below it. The step from -31 to -32 was 4.5 mV against 1.6 to 2.5 mV around it, +15 to +16 was 7.8 mV and +0 to +1 was 5.2 mV. An open drain puts its overlap capacitance in series with the 0.15 fF drain wire, so a large capacitor loses a larger share of its off-state load than a small one and switches more capacitance per fin. Each drain was tied to its control net, which made the weights binary and cut the trim's gain by about a quarter.

With tied drains the LSB at ff was 4.37 mV in a sweep deck whose slicers shared a clock root, and 4.53 mV (-1 to 0) in the offset bench, where every slicer has its own clock inverters.

An nmos_lvt capacitor for the LSB alone brought its steps to 4.06 to 4.22 mV, but the carry from +7 to +8 grew to 4.53 mV because the LSB no longer matched half of bit 1. All six capacitors were made nmos_lvt, which keeps the weights binary. The sweep at ff then gave 4.22 mV at most (0 to +1) with 3.75 mV at the carries, and a sweep at ss gave a span of 51.7 mV.

The trim's gain depends on the slicer's clock edge. With tied slvt capacitors, a sweep deck whose slicers each had one kit inverter behind a shared INVx4 gave a span of 42.2 mV at ss, and the offset bench, where each slicer has two kit inverters of its own from the clock source, gave 53.1 mV. Every slicer in the offset bench now has its own pair of clock inverters, so that no trip point depends on how many slicers the bench holds.

Near the trip point a slicer can still be resolving 100 ps after the clock edge, and the first offset run stopped on a q of 0.53 V. The bench now looks again 45 ps later and counts what is still undecided.

The kit BUFx2 made ngspice take about 13 iterations a time point in the slicer bench, against 3 without it. The benches use INVx1 and INVx2 pairs instead.

With every wire capacitor doubled (wirescale 2), the offset bench at ss failed both offset rows in schematic simulation (`FUNDQ_WIRESCALE=2 python3 -m fundq.offset --corner ss`, seeds 1 to 16). The residual was 8.31 mV, the span 32.2 mV for trim6 high and 54.8 mV for trim6 low, and the largest step 6.84 mV (0 to +1). The trip points without mismatch were -34.88, -31.88, -26.56, -4.17, -2.67, +4.17, +26.56, +26.56 and +52.13 mV at codes -63, -32, -31, -1, 0, +1, +31, +32 and +63.

The failure comes from the precharge rather than from the trim network. One fin does not restore dp and dm in half a period at ss, and the more charge a node holds, the lower it starts the next evaluation, which works against its trim load. A single slicer at ss and wirescale 2, clocked through two kit inverters with ideal sources on its inputs and trim pins and run for six decisions at a constant input (schematic), ended its precharge with dp and dm at 0.607 and 0.588 V at code 0 (VDD 0.665 V), with dm at 0.490 V at code -63 and dp at 0.488 V at code +63. At wirescale 1, dm ended at 0.508 V at code -63. The shortfall also depends on the previous decision, so the same slicer alternated its decisions at a constant input near the trip point: at code 0 with +2 mV and with -2 mV, and at code +31 with +25 to +35 mV (steady from +45 mV). At wirescale 1 it alternated at code +31 with +40 mV. A bisection on a slicer in this state ends on the history of its decisions rather than on a trip point.

Two changes to the trim network alone were swept in schematic simulation at ss with wirescale 2 (`FUNDQ_WIRESCALE=2 python3 -m fundq.offset --sweep --corner ss --codes=-63,-32,-31,-1,0,1,31,32,63`). Neither was kept, and the trim network is unchanged.

| sweep at ss, wirescale 2, trip point in mV | -63 | -32 | -31 | -1 | 0 | +1 | +31 | +32 | +63 |
|---|---|---|---|---|---|---|---|---|---|
| trim network as built | -45.39 | -26.64 | -26.64 | -3.36 | -2.73 | -1.64 | +26.64 | +26.64 | +51.64 |
| nmos_rvt capacitors, same fins | -43.36 | -26.64 | -26.64 | -3.36 | -2.73 | -1.64 | +26.64 | +26.64 | +46.64 |
| nmos_rvt capacitors and control drivers at twice the fins | -6.64 | -20.86 | -20.86 | -13.36 | -13.36 | -13.36 | +20.86 | +20.86 | +6.64 |

The equal trip points at ±31 and ±32 in the first two rows most likely come from the alternation, not from the trim. With twice the fins the decisions alternated at most codes and the sweep found no trip points at all. The same variant at ff and wirescale 1 gave a span of 55.0 mV and a step of 5.0 mV from -1 to 0, with -63, -32 and -31 all at -53.36 mV. More trim capacitance adds charge that the precharge device must restore, so no sizing of the trim network was found that meets both rows.

Precharge devices of two fins on dp and dm removed the alternation in the single-slicer runs (code 0 decided right at ±2 mV, code +31 at +30 and +60 mV). The offset bench with that change and the trim network as built gave the schematic figures below (`python3 -m fundq.offset --corner CORNER` with FUNDQ_WIRESCALE set, seeds 1 to 16). The change is not in the slicer, because it adds two fins of gate load on ck and slows the decision, which the lane must be checked against. The slicer bench at ss with wirescale 2 (`FUNDQ_WIRESCALE=2 python3 -m fundq.spice benches/slicer.sp --corner ss`, schematic) gave the comparison below. Note that the precharge as built also fails the bench's calibration check there.

| slicer bench at ss, wirescale 2 | precharge as built | precharge of two fins |
|---|---|---|
| ck to q, ±10 mV at 0.7 VDD, ps | 65.1 | 68.1 |
| ck to q, ±10 mV at 0.40 V, ps | 72.2 | 75.6 |
| energy per decision, fJ | 3.55 | 3.66 |
| trim span, trim6 low and high, mV | 47.9, 36.0 | 87.9, 68.0 |
| cal_right | 0 | 1 |

| precharge of two fins on dp and dm | tt, wirescale 2 | ss, wirescale 1 | ss, wirescale 2 | ff, wirescale 1 |
|---|---|---|---|---|
| residual, worst of 16 seeds, mV | 2.69 | 2.69 | 1.56 | 5.44 |
| trim span, trim6 high, mV | 89.0 | 79.1 | 70.9 | 116.8 |
| trim span, trim6 low, mV | 121.7 | 102.4 | 88.1 | 179.5 |
| largest step at 0, ±1, ±31 and ±32, mV | 2.69 | 2.50 | 1.94 | 4.16 |
| trip point at code 0 without mismatch, mV | +0.17 | -0.02 | +0.05 | +0.17 |
| offset bench CPU, s | 521 | 522 | 471 | 470 |

No decision was late in these runs. With this change the offset bench was not run at tt with wirescale 1 or at ff with wirescale 2.

## Caveats

No decision of any offset run stayed between the rails 145 ps after its clock edge (late_decisions = 0 at every corner).

The trim's gain depends on the slicer's clock edge (see the failures above), so a characterisation of the trim must clock the slicer as the lane does.

The residual contains the difference between the trip point with cal high, where offset_cal searches, and with the pad connected. At ss several seeds end at 5.2 to 5.3 mV, more than one step there, and at ff seed 12 keeps trim 0 with 5.3 mV left. That difference was not measured on its own.

At ss, trip points close to code 0 and at the MSB carry differ between decks by up to 7 mV. The step from 0 to +1 is 1.3 mV in a 12-slicer sweep deck and 5.3 mV in the offset bench, and -31 reads 1.6 mV below -32 in the offset bench. A single slicer at ss with alternating inputs of ±1 mV around its trip point at codes 0 and -32 decided right every time, so a dead zone does not explain it. A constant input near the trip point makes the decisions alternate, because the precharge of dp and dm is incomplete (see the failure at wirescale 2 above), and that is the likely cause.

The input capacitance is measured with the clock low, and the evaluation phase adds Miller charge that this figure leaves out.

Every bench runs the transient from zero (uic) with .ic on the references, because larger decks with these latches have no operating point. A lane that includes the slicers will need the same treatment.

The behavioural twin still has the first lane's 5-bit trim and ports.

The two-fin precharge is now drawn in circuits/slicer.sp, with the trim network unchanged. It adds 2 fins of gate load to each slicer's clock input (12 to 14 fins on the delay line's output) and about 3 ps of decision time at ss. The lane and the delay bench carry that load, and their figures after the change are in the results of the README and in the table of doubled wire loads.
