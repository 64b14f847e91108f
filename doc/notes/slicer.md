# Slicer and reference DAC notes

## Design

The slicer is a StrongARM latch with NMOS input devices (nmos_slvt, 4 fins), chosen so that it still decides at a common mode of 0.40 V at the slow corner. The bench checks 0.40 V and 0.7 VDD at every corner. A common mode of 0.65 V was checked only on an earlier revision of the output stage (30 ps at tt, 42 ps at ss). It evaluates while ck is high and precharges while ck is low. Two inverters buffer the latch outputs, and a latch with a weak keeper holds q and qb for the whole period. The pad reaches the input device through a transmission gate that opens when cal is high, while a second gate ties that input to inm. The reference side carries copies of both gates, so the two inputs see the same load and kickback.

The offset trim is sign-magnitude. trim4..trim0 give the magnitude and trim5 the sign. With trim5 low the code loads the positive integration node and raises the trip point, and with trim5 high it loads the negative node and lowers it. Each bit switches a binary-weighted MOS capacitor (2 to 32 fins) whose channel sits on a control net driven by its own inverter. The trim compresses at large codes. Up to code 16 it averages about 6 mV a code at tt (3.4 mV at ss), and codes 17 to 31 add much less. The step of a single code was not measured.

The reference DAC is a ladder of 63 resistors of 100 Ω between 0.50 and 0.90 VDDQ, with 1575 Ω above and 7875 Ω below, so it draws 44 µA at 0.7 V. A six-level tree of pmos_slvt switches selects the tap (code0 picks between neighbouring taps), and 2 pF decouples vref against kickback. No current flows through the tree, so its resistance only sets the settling time.

## Results

Figures from benches/slicer.sp and benches/vref_dac.sp. The trip points come from a successive-approximation search of seven steps, so each carries up to 2 mV of quantisation.

| figure | tt | ss | ff |
|---|---|---|---|
| ck to q, ±10 mV at 0.7 VDD, ps | 37.6 | 52.2 | 28.6 |
| ck to q, ±10 mV at 0.40 V, ps | 43.4 | 57.2 | 34.4 |
| energy per decision, fJ | 3.06 | 2.75 | 3.52 |
| trip point at code 0, mV | -2 | -2 | -2 |
| trim span, trim5 low, mV | 140 | 88 | 204 |
| trim span, trim5 high, mV | 100 | 68 | 128 |
| trip point at +16 and -16, mV | +98, -78 | +54, -54 | +138, -102 |
| vref at code 0 and 63, mV | 350.0, 630.0 | 332.5, 598.3 | 367.5, 661.5 |
| largest and smallest DAC step, mV | 4.44, 4.44 | 4.24, 4.11 | 4.67, 4.67 |
| code nearest 0.7 VDDQ | 31 | 31 | 31 |
| ladder current, µA | 44.4 | 35.2 | 58.3 |
| vref ripple from two slicers in antiphase, mV | 0.05 | 0.04 | 0.09 |
| pad input capacitance in precharge, fF | 0.33 | 0.36 | 0.33 |
| pad input capacitance with cal high, fF | 0.02 | 0.02 | 0.02 |

## Design failures and fixes

A MOS trim capacitor with its drain tied to its source made the operating point fail with a singular matrix in the OSDI model. The capacitor drain is now left open and carries only its wire load.

A bench with ten slicers had no operating point, even with gmin and source stepping. The benches now start from zero with uic, ramp the supplies over 50 ps, set the reference nodes with .ic and ignore the first decision.

A NAND set-reset latch on the StrongARM outputs repeated its previous decision with ±10 mV at the input. The stacked NMOS on the output that had last fallen kept an inverted channel, so the two latch outputs carried different loads. Inverters on both outputs now isolate the latch.

The positive input carried two switches (pad and cal) and the negative one only one, which gave a systematic offset through unequal kickback. A reference-side copy of the open cal switch fixed it.

At ss the positive trim codes moved the trip point the wrong way. The NAND stack that held each capacitor channel at ground was a single fin, so the channel followed the integration node by up to 0.3 V. Each control net now has a driver scaled with its capacitor.

A NAND control gate pulled its net high through one PMOS for one sign and two for the other, so at code 0 the two sides were held unequally and the offset reached -15 mV. One inverter of the same size now drives each control net after a NOR decode, which left -2 mV.

With capacitor weights of 1 to 16 fins the negative trim span at ss was 40 mV, which is the limit of the specification. The weights were doubled, which costs about 7 ps of clock-to-output delay at ss.

The kit BUFx2 made ngspice take about 13 iterations a time point in the slicer bench, against 3 without it. The benches use INVx1 and INVx2 pairs instead.

## Caveats

No mismatch run was made here, so the trim span above is the nominal one. The input capacitance is measured with the clock low, and the evaluation phase adds Miller charge that this figure leaves out.

Every bench runs the transient from zero (uic) with .ic on the references, because larger decks with these latches have no operating point. A lane that includes the slicers will need the same treatment.

The behavioural twins follow the tt figures: the trip point is -2 mV + 150 mV × tanh(magnitude/20) for trim5 low and -2 mV - 115 mV × tanh(magnitude/20) for trim5 high, and q follows the clock by about 35 ps. They draw no supply current, and the slicer twin keeps its pad capacitance while cal is high.
