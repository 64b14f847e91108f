# Channel model

The channel is 35 mm of 50 Ω package and board trace for three DQ lines and the DQS pair, modelled in channel/channel.sp as a ladder of 32 π sections. dq1 is the victim, and dq0 and dq2 are its neighbours. The DQS pair is coupled only to itself. The ladder is the project's model of the board and not IP, so its values do not follow rscale or cscale, and its loss is the same at every corner. Its reference is the global ground (node 0). The pads are not part of it, and you place a `pad` cell at each end.

| port | end | line |
|---|---|---|
| dq0_n, dq1_n, dq2_n | near (driver) | DQ neighbour, victim, neighbour |
| dqs_n, dqsb_n | near (driver) | strobe pair |
| dq0_f, dq1_f, dq2_f | far (receiver) | DQ neighbour, victim, neighbour |
| dqs_f, dqsb_f | far (receiver) | strobe pair |

Each section of each line holds a series DC resistance, the external inductance and two R‖L skin branches, then a shunt capacitance split over both ends of the section and one series R-C dielectric branch. The totals over the 35 mm are below. The skin branches add internal inductance at low frequency, so the external inductance was set for 50 Ω at 6 GHz.

| element | total | note |
|---|---|---|
| DC resistance | 2.5 Ω | |
| external inductance | 10.25 nH | coupled with k = 0.10 to each neighbour |
| skin branch 1 | 43 Ω ‖ 6.9 nH | corner 1 GHz |
| skin branch 2 | 84 Ω ‖ 1.12 nH | corner 12 GHz |
| self capacitance | 4.38 pF | 6.2 % of it to each neighbour |
| dielectric branch | 73.7 Ω in series with 0.27 pF | corner 8 GHz |

The far-end crosstalk comes from the inductive coupling (0.10) exceeding the capacitive coupling (0.062), as on a microstrip. The DQS pair uses 0.10 and 0.068.

## Running it

`python3 -m fundq.channel --corner tt` runs benches/channel_ac.sp and prints the two figures of the channel rows. The deck sweeps 20 MHz to 30 GHz in 20 MHz steps on ten copies of the ladder, each driven at one port by 1 V behind 50 Ω with 50 Ω at every other port, and writes every port voltage to channel_ac.txt. The script builds the 10-port S-matrix from them with scikit-rf (S_ij = 2 V_i, less 1 at the driven port) and fails when the parsed values differ by more than 0.05 dB from the deck's own measures at 6 GHz. The blocks bench calls `channel_figures(folder, corner)`, which returns a dict and logs to stderr. Give it a folder of its own, because it rewrites header.spice, cells.spice and kitcells.spice there.

`python3 -m fundq.budget --corner tt` runs the same .ac deck and benches/channel_pulse.sp, compares the transient pulse with the pulse computed from the S-matrix by FFT, estimates the slow-corner eye, and writes doc/channel_loss.png (`--plot ''` skips the plot). The pulse deck drives one 83.3 ps low bit (20 ps linear edges) from a 40 Ω source onto the victim, holds the other lines high through 40 Ω, terminates every far end with 60 Ω to VDDQ and puts a `pad` cell at each of the ten ports. The FFT pulse uses the same terminations on every port, so both sides of the comparison see the whole coupled network. The script fails when the largest difference exceeds 3 % of the far-end peak.

The eye estimate works on the FFT pulses at 0.665 V with 240 fF pads and ideal 40 Ω and 60 Ω terminations. It takes the victim's bit response and both neighbours' far-end crosstalk responses with the same tap, and forms the worst-case eye by peak distortion over 3 pre-cursors and 40 post-cursors at each sampling phase within one UI of the pulse peak. A tap of m legs gives the bit response (6 − m)/6 h(t) − m/6 h(t − UI). The eye width is the widest run of phases that stays open at one threshold. These are model estimates, not transistor figures.

## Results

Runs made with this ladder (32 sections):

| figure | tt | ss | ff |
|---|---|---|---|
| insertion loss at 6 GHz | 6.63 dB | 6.63 dB | 6.63 dB |
| far-end crosstalk from dq0 and from dq2 at 6 GHz | −24.05 dB | −24.05 dB | −24.05 dB |
| far-end pulse peak, pulse deck | 274.2 mV | 258.8 mV | 289.6 mV |
| largest transient against FFT difference | 0.69 mV | 0.54 mV | 0.89 mV |

Other values at 6 GHz: near-end crosstalk −28.3 dB, return loss 29.9 dB, group delay 218 ps, DQS to DQSB far-end coupling −25.7 dB, and no coupling between the DQ lines and the DQS pair.

Eye estimates at the slow corner (model, peak distortion):

| tap | main cursor | ISI | crosstalk | eye height | eye width |
|---|---|---|---|---|---|
| 0/6 | 258 mV | 131 mV | 27 mV | 100 mV | 50 ps (0.60 UI) |
| 1/6 | 214 mV | 46 mV | 23 mV | 146 mV | 60 ps (0.72 UI) |
| 2/6 | 158 mV | 41 mV | 12 mV | 105 mV | 56 ps (0.67 UI) |

The script picks 1 of 6 legs. The eye centre is at 471 mV. Crosstalk takes less height than the earlier hand budget (60 mV) because far-end crosstalk from edge-aligned neighbours has the shape of the derivative of the victim's pulse, so it crosses zero near the victim's best sampling phase. It costs more in eye width than in height.

## Accuracy and cost

Against a ladder of 96 sections, 32 sections are within 0.05 dB at 6 GHz, 0.16 dB at 9 GHz, 0.35 dB at 12 GHz and 1.6 dB at 20 GHz, with 10° of phase error at 12 GHz. The ladder alone takes 25 s of CPU for a 30 ns transient at a 1 ps step. The .ac deck takes about 12 s and the pulse deck about 3 s.

The far-end crosstalk has a null near 0.8 GHz. The internal inductance of the skin branches is not coupled, so below about 1 GHz the effective inductive coupling falls under the capacitive coupling and the crosstalk changes sign. It stays below −45 dB there.

## Design notes

- A free least-squares fit of the skin branches gave one negative branch resistance and a 0.4 GHz branch whose 8.5 nH nearly equalled the line's whole inductance, which put the line near 20 Ω and 14 dB of loss. A non-negative fit with corners at 1 and 12 GHz fixed it, with the external inductance set for 50 Ω at 6 GHz. A third branch between them came out near zero and was dropped.
- 24 sections with the dielectric branch split over both ends of each section lost 0.7 dB too much at 12 GHz. 32 sections with one dielectric branch a section are as accurate to 12 GHz for about the same transient cost.
- The pulse deck first read `vdd` inside .control, where parameters are not vectors, and ngspice stopped. It now measures the far end's rest level before the pulse.
- The first eye estimates were all negative because the source pulse was normalised with the wrong sign. A test now checks the sign and weight of the tap.
- The test of the FFT filter with a 30 ps edge missed by 23 mV, because the sweep stops at 30 GHz and the edge has energy above it. The test uses a 200 GHz grid. In the real check the channel and pads remove that energy, and the difference is under 1 mV.
