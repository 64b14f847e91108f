# Model and training notes

The model of the slice and the logic bench around it are described in `doc/model.rst`. This note keeps the failures met while training was brought up on it, each with its cause and fix.

## Training failed at ss

Cold training on `model/params/ss.txt` found no error-free run on any bit, and the model's own check of the words handed to the logic found 31344 errors in 65168 bits, while the model's eye at the pad was open (160 mV, 0.81 UI from `fundq.model.replay`). Training passed at tt.

The characterisation had written `demux8_margin_ps` as the distance between the ck8 edge and the strobe's falling edge at the pins, 2.8 ps at ss, and the model's demux8 compared ck8 with the strobe's falling edge directly. At ss ck8 rises 80 ps after the strobe while the delay line's output is high for 79 to 81 ps, so the model's even word loaded one clock late and the even and odd words parted. The transistor demux8 samples ck8 through its own clock buffer and keeps its words together down to a strobe high time of about 60 ps at ss, so the circuit had the margin that the figure denied.

The characterisation now shortens the strobe's high time in the div8 and demux8 testbench until the even word loads late, and writes that edge's distance from half a strobe period as `demux8_margin_ps` (42.75 ps at tt, 23.25 ps at ss, 45.75 ps at ff). The model gives demux8 its own copy of ck8 at that edge. Training then passed at tt, ss and ff with no PRBS errors on the model.

## Calibrated impedance 20 % off at ss and ff

The first characterisation wrote the ZQ reference as 240 Ω times rscale, and drove the pulse responses through 40 Ω and 60 Ω times rscale. The blocks bench at ss then calibrated the legs to 288 Ω and measured 44.3 to 51.6 Ω of pull-down and 67.2 to 77.7 Ω of termination. The reference is the bench's own precision resistor on the ZQ pad and not a passive of the slice, and after calibration the driver and termination sit at 40 Ω and 60 Ω at every corner. The reference is now 240 Ω at every corner, the leg flatness is taken at the code nearest 240 Ω, and the pulse bench's calibrated driver and termination are 40 Ω and 60 Ω.

## Slicer 10 ps from its eye centre at ss

`python3 -m fundq.model logic --all-corners` (seed 3, tap 1, the parameter files committed in 8644391) gave one miss in 133 checks. At ss, code-0 phase 0, bit 12's odd slicer trained at code 40 and sampled 10.1 ps before its eye centre, against the 8.3 ps (0.1 UI) of the check. At tt every training passed, but the worst slicer still sat 6.9 ps off.

Deskew was not at fault. Its error counts per code showed an error-free run on bit 12 from code 30 to 51, and the run it kept is the one the search is meant to keep. Read against the model's eye, that run reached 35 ps before the eye centre but only 17 ps after it, while the eye was 72 ps wide and the jitter of the file is uniform and symmetric.

The eye that the check compares with was wrong. `eye_profile` summed the victim's pulse and the pulses of earlier bits only. At ss the pulse starts to fall about 190 ps after launch and peaks at 288 ps, so at the late phases of the eye the next bit's pulse has already begun, and `pad_v` (which the slicers sample) includes it. The reference eye left that precursor out, so it reached about 8 ps too far on its late side, and its centre moved late by half of that.

`eye_profile` now also sums every later bit whose pulse has begun by the sampling phase. The ss eye of bit 12 is 64 ps wide with its centre 4 ps earlier, and the same run then gave 133 checks with no failure. The worst slicer sat 3.3 ps from its centre at tt, 6.1 ps at ss and 2.8 ps at ff (model figures, 176 CPU s for the whole sweep). The replay's eye tests in `tests/test_model.py` use a pulse with a shelf ahead of its main cursor, which the old sum gets 20 ps wrong.

## Logic bench over its CPU budget

The logic bench took 118 to 143 CPU s, build included, against its 120 s. A profile of one phase case showed about a third of the run in the Verilator runtime's coroutine scheduler (`verilated_timing.cpp`) and the standard containers it calls, compiled at -O0 with the rest of the runtime. That file is now compiled at -O2 in its own make step before the main build, which costs no more compile time and halves the run of each case. The generated model stays at -O1 in one unit, because -Og and -O0 compile faster but run the cases about two and nine times slower, and -O2 adds about 28 CPU s of compile for a few percent. Two runs of `python3 -m fundq.model logic` on tt.txt then took 84 and 100 CPU s, and one with the planted ZQ time-out fault 101 CPU s, with the machine's 8 cores loaded 12 to 14 deep.

## Phase sweep at ss and ff outside the logic bench

The logic bench sweeps the code-0 strobe phase on the typical delay table only, and `make logic-sweep` adds the ss and ff tables. Three ways of keeping every corner's sweep within the bench's 120 CPU s were tried or costed, each with the build included:

| attempt | CPU s | result |
|---|---|---|
| all three tables in the bench, runtime at -O0 | about 260 | over the budget |
| all three tables, coroutine scheduler at -O2 | 121 to 176 | over the budget (121 s on a lightly loaded machine) |
| typical table only, scheduler at -O2 (the bench as it stands) | 84 to 100 | within the budget, ss and ff left to `make logic-sweep` |

Each phase case costs 4 to 5 CPU s and the build about 35 s, so the 16 cases of ss and ff need about 75 s beyond a bench that already takes 84 s. The sweep stays a make target and its row in the pending list.

## Assertions of the serializer, legs, reference DAC and ZQ

The serializer, the driver legs, the reference DAC, the ZQ comparator and the slice itself now assert what their circuits must hold (model reference, Assertions). The parameter files hold no settle of the reference DAC or of the ZQ replica, so both were taken from ngspice transients of the circuit alone at the corner's supply and models, in scratch decks that are not kept in the project:

| step | corner | settled to | time |
|---|---|---|---|
| vref_dac, code 1 to 0 | ss | half an LSB | 215 ns |
| vref_dac, code 4 to 0 | ss | half an LSB | 636 ns |
| vref_dac, code 16 to 0 | ss | half an LSB | 1035 ns |
| vref_dac, code 63 to 0 | ss | half an LSB | 1364 ns |
| vref_dac, code 0 to 63 | ss | half an LSB | 782 ns |
| vref_dac, code 33 to 32 and 62 to 63 | ss | half an LSB | 141 and 106 ns |
| vref_dac, code 63 to 0 | tt, ff | half an LSB | 776 and 443 ns |
| pull-up leg, code 0 to 32, on the pad against 240 Ω | ss, tt, ff | 1 mV | 161, 127 and 93 ps |

The DAC's steps down to code 0 fit one pole of 282 to 310 ns (t / ln 2n for a step of n codes), the slowest at the bottom of the ladder, where the switch tree has the least gate drive. The model follows the ladder's output as one pole of 310 ns at every corner. A first version held every slicer decision to 1.33 µs after any change of the code. On a scratch copy of the logic bench that filled the Vref table with distinct codes, the code moved by one LSB at the end of the first ZQ calibration, 0.70 µs before the second calibration runs the slicers with the cal switches open, and that version fired 7576 times, although one LSB settles in 215 ns at ss. With the pole the same run passes with 468 ns to spare at tt. The table holds 32 in every entry after reset, so the code moves only once in the logic bench, from the flop's power-up 0 to 32 at reset, and it settles 0.71 µs before the first slicer decision with cal open. A Vref table whose entries differ by more than about 4 codes would, by the same pole, not settle at ss in the 0.70 µs that the logic leaves before the second calibration, and the assertion would fire. No run has such a table yet.

At the default registers the ZQ time-out stops the search one word cycle after a move of the replica (20.02 µs into the open_reference and saturated cases), and a reading through the synchroniser cannot have caused that move. Moves less than two word cycles after the last change are therefore not judged. In the cold, retrain, phase, open_reference and saturated cases every judged move came 53.3 ns (40 word cycles) after the change before it, against the 3.17 ns that the assertion requires.

Verilator runs an always block with an event list whose body only stores values as logic of its inputs, and the first reference DAC model recorded no code change at all that way. The models that only note the time of a change wait on it in an `initial forever` loop.

With the new assertions the logic bench on `model/params/tt.txt` gave 83 checks and no failure, and training on `ss.txt` and `ff.txt` passed all 10 of its checks each, with no assertion fired in any run.
