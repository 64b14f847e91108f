# Logic notes

The registers and sequences are described in `doc/registers.rst`. This note keeps the faults that the loopback testbench (`tb/unit/loopback_tb.sv`, the logic closed around a digital stand-in for the strobe path) and the logic bench on the model found, each with its cause and fix.

## Trims and deskew results one cycle early

offset_cal and deskew wrote their result registers one cycle early, so a trial bit of the trim and a stale latency reached the registers. The results are now written after the last trial has settled.

## Latency moved by two words after training

The strobe dropped for one word right after training, which moved the FIFO's latency by two words, so the checker at the stored latency counted errors on every word. The strobe no longer drops at the end of training.

## FIFO never left reset in four-state simulation

The write side of the strobe FIFO, in each bit's ck8 domain, never left its unknown state in Icarus. The write side is now also held in reset while div_en is low.

## Checker errors on the model with a clean stream

At one stage of bring-up the logic counted 32897 errors in 256 words of traffic while the model's own check of the same words found none. The fault was not reproduced on the logic as it was changed afterwards, and its cause was not isolated. The logic bench's traffic and wake cases have passed on every run since.

## ZQ codes off their target on other mismatch draws

On mismatch draws other than the lane's seed 1, training's own ZQ checks failed at every corner: the pull-up code landed 4 to 10 codes from the code nearest 240 Ω and the pull-down 2 to 4 codes from its target, and the transistor legs at those codes gave 33.5 Ω pull-down at tt and 46.2 Ω at ss, outside the rows. Seed 1 leaves the ZQ comparator with 2.7 mV of offset at tt. Cause: ZQ calibration runs before offset calibration, so it sees the comparator's whole offset, and the chopped pair of searches cancels an offset only to first order. The replica node moves as g / (g + g_ref) with the leg's conductance, so the straight and swapped searches land unequal distances from the target, and at ss a large offset can also push one of them into code 63. On the tt parameter file with the ZQ comparator's offset set to -30 mV and +30 mV, the model gave pull-up 25 and pull-down 29 both times, against 22 and 27 (nearest 240 Ω and nearest the calibrated pull-up). Fix: training calibrates ZQ a second time after offset calibration has trimmed the ZQ comparator, with DQS still running and the cal switches open, and the lane takes the second codes. The same two files then gave 22 and 24, the codes of seed 1, and cold training grew from 9.89 µs to 11.17 µs. A first version of the second pass left the cal switches closed, which also shorts the ZQ comparator's inputs, so every search ran to 0 or 63 and both codes came out 32.

## div8 enabled before its strobe arrived

The block models' assertions (model notes, Assertions) found that offset calibration raised every div8 enable 2.7 ns after DQS started, while the first strobe edge reached div8 only after 4.0 ns at tt: 3.7 ns from the start of DQS to the DQS pad through the serializer's pipeline, and the line at code 0. div8 takes its enable through two flops on its own strobe, so the transistor div8 would have kept whatever count it powered up with, while the model's div8 counted from 0. Fix: the enable stays low for `STROBE_START_WORDS` = 4 words more, 6 words from the start of DQS, and offset calibration starts 4 words later.

## Deskew's last code jump under the running strobe

The same assertions found that deskew set every code from 127 to its centre in one step while the strobe ran. The edges already in the line kept the old delay and the next ones took the new, so one pulse of each clock of the line came out at -125 ps at tt (-128 ps at ss, -24 ps at ff), and the slicers saw a 43 ps phase. Fix: deskew walks each code to its centre one code a word, and then restarts div8 as before. Training at tt, ss and ff then fired no assertion and kept every code (delay code of bit 0: 19, 43 and 59); cold training grew from 11.17 µs to 11.27 to 11.32 µs over the three corners.

## Extra strobe edge narrower than the line carries

The wake case's extra strobe edge was a 30 ps pulse inside a low half of the strobe. The lane's delay line at code 127 carries no pulse narrower than 48 ps at tt and 56 ps at ss (characterisation, narrowest line pulse), so that edge would not have reached div8 in transistors. The model now adds one whole strobe cycle on the parked strobe 100 ps after the gate opens, which the line carries and which still shifts the words by one strobe cycle.

## Error counter too deep for the word clock

A trial run of the logic's OpenROAD flow (flow notes) found the error counter's path at -5.36 ns of setup slack at the slow corner: the count of each word's errors was summed over the 32 slicers as a chain of 32 conditional adds and added to the 32-bit count in the same word cycle, 80 full adders in series. Fix: the 32 counts are summed as a tree and the word's total is registered, and the count takes it a word later. The logic bench (64 checks, no failure), the reset test and the unit benches pass after the change. The flow has not been rerun on it. OpenSTA on the flow's floorplan database with the slow Liberty, before any buffering or resizing, gives -0.13 ns at err_count_q, against -4.34 ns at the same stage before the change, and -1.94 ns at the new word_errors_q, the checkers' compare and popcount and the tree; the other logic's unbuffered paths stand at up to -2.68 ns there (offset_cal), and repair after global routing brought those to -0.44 ns in the trial run.

## Long paths at the slow corner after the error counter was split

The flow's trial run on the split error counter (flow notes) still left 1,064 endpoints failing setup at the slow corner in its repair after global routing, the worst at -0.98 ns, and the repair made little headway in 430 passes. OpenSTA on the placed database with the slow Liberty (ideal clocks, placement parasitics) showed four causes:

| path | cause | fix |
|---|---|---|
| ZQ's result adder to deskew's 300 flops, -0.64 ns | each sequencer's start came straight from the last one's result, and a start resets every flop of the next sequencer through a long repeater chain | the three starts are registered, so each sequencer starts a cycle after its step |
| SETTLE_WAIT plus 6 to offset calibration's 231 trim flops | the same, through TR_RX_START's compare | as above |
| train state to `trim_o`, -0.34 ns | the trims were a mux of the register block's and offset calibration's, 231 outputs with 400 ps of output delay | the register block holds the trims that the slicers see, and offset calibration loads its trials into it every cycle; each step waits a cycle more for them |
| `reg_addr_i` to `reg_rdata_o`, -0.53 ns | a read was combinational from input to output, 513 ps between 400 ps of input and output delay | the read data is registered, one cycle after the address; the routed layout of flow run 5 still left -64 ps at the slow corner from `reg_addr_i` through the read mux's decode, so the address is registered too, and the data follows it by two cycles |
| word's error total, -0.32 ns | compare, popcount and the 16-bit tree in one word cycle | three registers: each bit's count, the sums of four, the total |
| error count, -0.18 ns | the 33-bit adder's carry held all 32 flops | the count stops once its upper 23 bits are all ones, within 512 of full scale |
| deskew and offset calibration's end of count | the 16 per-bit compares against the word count, then the state and its fan-out | registered, a cycle late; a counted bit no longer counts |
| checkers to the wake's state, -0.05 ns after repair | each bit's error flag was its error count above zero, through the popcount's adders | each checker gives its flags as an OR of its mismatches |
| wake time-out, -0.2 ns before repair | the count's adder, then a 17-bit compare with WAKE_TIMEOUT | a second count runs down from WAKE_TIMEOUT, and the time-out is a compare with 1 |
| the wake's flush, park and settle waits, -28 ps in flow run 6's routed layout | the wait's count up, its adder and a 16-bit compare with FLUSH_WORDS or SETTLE_WAIT | each wait counts down from its register and ends at a compare with 1, on the same cycle as before |

OFFSET_WORDS and DESKEW_WORDS became 8-bit fields (1 to 255 words), and offset calibration counts each comparator's ones less its zeros in 11 bits instead of its ones in 19 and a compare, and deskew walks each code only down from 127. With these, the logic synthesised to 39,897 cells instead of 45,103 (flow run 4, flow notes), and the placed database of that run gave -0.22 ns worst and -5.1 ns total at the slow corner (71 endpoints) before any repair, against -0.64 ns and -167 ns. The logic bench (64 checks, no failure), the reset test, the unit benches and the loopback bench pass after the change. In the logic bench (model, typical parameters), cold training takes 11.52 µs instead of 11.32 µs, and the wake, read from STATUS each cycle, 22.7 ns instead of 21.3 ns: the registered read data adds one word (the registered address adds none while the address stays on STATUS).

## The lane's bit trained one UI later at tt

In the CI run of a609b41, the first on the logic timed for the slow corner, bit 0 (the lane's bit) trained at code 105 at tt instead of 19, with a run 35 codes wide, and bits 4 and 8 also took code 105 while the other 13 bits stayed at 19 or 20. The lane carried it (0 errors in 256 bits, the same eye and slip 15), but its strobe crosses about 86 more codes of line, and the energy at tt rose from 0.377 to 0.396 pJ a bit. Cause: deskew takes the widest interior run, and at tt two runs one UI apart are within a code of each other, so a code at a run's edge that the model's slicer noise decides differently after the sequencers' new cycle counts picks the other run. Not fixed: the architecture's rule is the earliest interior run at least 0.5 UI wide (Deskew training), which is not built yet and stays in `signoff/pending` (drift_tracking).

## The logic as bit slices and a control

The logic is built as 16 instances of `dq_bit` and the control `fundq_logic` (registers, Training), so that the flow hardens one bit and places it 16 times (flow notes). Three faults of the flat logic had to be kept out of the split.

| fault | cause | fix |
|---|---|---|
| a decode glitch on div_en, the gate or dqs_rx_en while the strobe runs | the enables to the analog side were decoded from state registers, and a state change that passes another state (the end of training, the end of every wake, DS_MEASURE to DS_MEASURE_WAIT) can drop them for a glitch; div8 samples its enable on the strobe, so one low sample clears it and moves ck8 a strobe cycle | every analog output comes from a flop loaded with its value for the next state (the drive of the slice, each bit's delay code, trims and div_en, the Vref code and the ZQ replica's code), so it changes in the cycle that it did before and never glitches; `tests/test_outputs.py` synthesises the logic and fails on any such port not driven by a flop's Q (145 of the 528 bits were not, before) |
| a sequencer reading a bit's flag before the bit has seen the command | with a register each way at the bit's edge, a plain flag answers the command of two cycles before, so deskew's check would read the last code's "all counted" and pass every code, and the latency measurement would read "not busy" before the search began | the control sends each command as it will stand in the next cycle, so the bit's input register holds the control's state of that cycle; the bit's flags are registered from the state they answer (counted only while checking, busy set by the measure command itself, at-centre from the next code), so the control reads each in the same cycle as before |
| the error mask pointing at the wrong words | the checkers moved into the bits while the transmit flag stayed in the control | each bit keeps its own history of the transmit flag, which reaches it a cycle late, and reads it one place earlier |

The deskew sweep's code is each bit's own delay register, stepped by the bit on the control's command, and deskew gained one state (DS_START) in which every bit clears its runs and takes code 0. The read port gained a register: the control reads a bit's register through the bit's input and output registers, so every read takes three cycles (registers).

In the logic bench (model, typical parameters), every code of every bit is unchanged at tt: ZQ 22/24, Vref 32, trims -8/-9, delay codes 105 and 19 with slip 15 (`make train`, seed 3, the same as before the split). Cold training takes 11.53 µs instead of 11.52 µs. The wake, read from STATUS each cycle, takes 24.0 ns instead of 22.7 ns: the bits' clean flags come a cycle later through their output registers. `make logic-sweep` gave 160 checks and no failure, the worst slicer 3.1, 6.0 and 3.0 ps from its eye centre at tt, ss and ff (5.3 ps at ss before). The blocks bench (`signoff sim signoff/fundq.toml blocks`, characterisation and training at each corner) trained every corner to the codes it gave before the split (ZQ 22/24, 56/50 and 8/7; the lane bit's delay code 105, 43 and 60 with slip 15; its trims -8/-9, -10/-12 and -6/-6), with no failed training check, cold training in 11.53, 11.49 and 11.47 µs and the wake in 24.0 ns at every corner.

## Sequencing faults of the review of the logic

Each fault below has a case of the logic bench that fails on the logic before its repair: the same case, run on a copy with the repair taken out, gave the figure in the table.

| fault | case and figure before the repair | fix |
|---|---|---|
| A ZQ time-out let training go on: zq_cal raised done in the time-out cycle while its fail flag still read 0, so training went to the next step and ended with train_done and the drivers on uncalibrated codes | open_reference and saturated, `stopped_drivers_off`: STATUS 0x21e with dq_drive_en and dq_odt_en high, 24.8 and 44.2 µs after the flags | done registers on the same edge as fail and time-out; both cases wait for busy to fall and require no train_done with the drivers off |
| A wake's time-out survived a new training, so the documented recovery never read clean | retrain (a wake with WAKE_TIMEOUT 2, then a new training), `retrain_clean`: STATUS 0x20a | the wake's done, extra-edge and time-out flags clear while the wake is disabled |
| A delay write while trained jumped the code under the running strobe | forced_code, `forced_code_refused`: bit 0 code 19, 36 written, 36 read back | a write to BIT_b is refused while the slice is trained or deskew runs (registers) |
| A bit whose strobe stopped made no comparisons, so its error count stayed 0 and the traffic check passed | silent_bit (bit 5's ck8 stopped after training), `silent_bit_caught` with the old traffic check: 0 errors, checker_locked 1 | each bit counts the words it checked while the link counts errors (WORDS_b); the traffic check requires every bit's count to grow by the words sent |

The retrain case also found that a new training jumped every code from the last training's value to 0 under the running strobe at the start of deskew, which fired delay_line.min_pulse 14 times (a pulse of -35.6 ps at code 0) and slicer.clock_phase 26 times in the model. Cause: offset calibration and the second ZQ calibration run with DQS toggling, and deskew set code 0 in one step. Fix: deskew first steps every bit's code down to 0 one code a word (DS_HOME), as it walks to the centre at its end. The first training after reset starts at code 0, so no earlier run saw it.

The logic bench then gave 77 checks and no failure (`make logic`, typical parameters), in 69 CPU s against 50 s before the new cases. With deskew's new first state and the other cycle changes, each code is checked a cycle or two later against the model's seeded slicer noise, and the lane's bit at ss trains at code 42 instead of 43 in the blocks bench (clean-clone CI run of 4c874a6); every other code of the lane's bit at tt, ss and ff is unchanged, and the sampling-point check keeps every slicer within 0.1 UI of its eye centre.

## The FIFO's start at a wake

At a wake every FIFO's read side restarted and began reading once the synchronised write pointer stood two words ahead. Where ck8 fell a few ps from the word clock's edge, the synchroniser saw the pointer a cycle earlier or later than at training, so the read began a word off the latency that the checker had stored, no clean word came and the wake timed out. The wake_drift case of the logic bench sets each bit's ck8 to its own eighth of the word period against the word clock from deskew's final restart (bit 0 4.2 ps after the word clock's edge, bit 8 3.8 ps before it, typical parameters), then wakes with every strobe 10 ps earlier and 10 ps later. On the logic before the repair both wakes failed: timed out after 82.7 ns and after the bench's bound of 1000 ns, with 536 and 537 errors in the 64 words that followed.

Fix: once trained, the read side is never restarted. Each bit keeps a history of the words sent with the strobe toggling, beside that of the PRBS words, and the FIFO skips a read for every word sent with the strobe parked, at the stored latency. The reads therefore resume exactly as many cycles after the park as the strobe was parked, wherever ck8 falls against the word clock. The flag is taken one word early, because the word read completed on the strobe word q or q + 1 back (the strobe path is the longer), and a skip one word early only reads the last word before the park after the wake, unchecked, while one a word late would read an unwritten slot. The fill test still guards every read against underflow and overflow. After the repair both wakes end in 25.3 ns with no error in 64 words at the typical, slow and fast parameters, and the unit FIFO bench parks ck8 for 12 cycles, skips 12 reads and reads on with no refill.

## Slow-corner paths of the hierarchical flow

The first hierarchical run of the flow (flow notes) left two setup failures at the slow corner. In the bit, -26 ps ran from the deskew run registers through the centre's adder and the compare with the next delay code into the at-centre flag: the centre is now registered with the run it belongs to, and the flag and the walk compare with that flop. It lags a new widest run by one cycle only in the step from the last sweep code into the walk, where the code is 127 and a centre never is, so the flag reads as before. In the control, -84 ps of recovery ran from the one reset synchroniser of the 1.5 GHz domain to the 17 serializers' fast flops across the row: the serializers now leave reset one fast cycle after another, along a chain of 17 flops behind the synchroniser. Equal synchronisers for each serializer would have been merged into one by synthesis. The logic bench (77 checks, no failure), the reset test and the unit benches pass after both changes.

Runs 14 and 15 of the flow (flow notes) left three more paths at the slow corner, each mended in the logic: the read mux's bit select fanned out from the second address register over the bits' 352 read wires (-37 ps at `reg_rdata_o`), so the slot and the kind of a bit register are now decoded a cycle ahead into registered one-hot selects; the receive path's start compared the wait with an adder of SETTLE_WAIT in front of the bits' next div_en (-20 ps), so the sum is registered, and deskew's settle counts down to zero; and the Vref code's flop took the next ZQ codes behind ZQ's result adder (-52 ps), so it now takes the registered codes, a cycle later. The run after these (run 16, c3735f3) met all three and failed instead by -168 ps on the commands from deskew's next state to the bits across the row, which stays open (`signoff/pending`, flow_setup_slow). Each change left the logic bench at 77 checks with no failure and every trained code at tt unchanged.

## The command broadcast and the adjuster's arithmetic

Flow run 16 (flow notes) failed setup at the slow corner by -168 ps at the top, on the commands from deskew's next state to the bits across the row, and a flow run of 73ae673 failed by -68 ps inside the bit. The bit's own bench named that path on the same logic (flow notes, run 22): `centre_q[6]` from `best_len_q[7]`, the centre's adder ripple behind the next run's length, with the adjuster's range flag on the centre's mux. Both are mended in the logic.

| path | fix |
|---|---|
| a sequencer's next state to the 16 bits' command inputs, with nets up to 449 ps of slew across the row | the control registers each command as it will stand in the next cycle and broadcasts it from that flop (`bit_cmd_q`), so the wire has a whole word cycle; the bits act `CMD_LAG` = 1 cycle after the control's state, and the control reads a flag about a command two cycles after it |
| the PRBS window to the bits' checkers, also across the row | taken two words ahead and registered in the control, so each bit's `tx_state_q` holds exactly the word it held before |
| the centre and the adjuster's arithmetic at the end of the sweep (the centre's adder on the next run's start and length; the run sums' difference, times 5/8 and the range compare into the centre's mux) | the centre is taken from the registered run, and the difference is registered, then the range flag, then the centre; the runs change only in DS_NEXT, and deskew holds the bits at code 127, where a centre never is, for `WALK_HOLD` = 3 words (DS_WALK_HOLD) before the walk |
| deskew's wait count to the new command flop, -73 ps in the flow run of 0db9dd4 | synthesis took the compare of the count with zero from the decrement's borrow, a ripple of 16 half adders; every wait of deskew now counts down and ends on a registered flag of a zero count, with the same cycles as before |

Every flag that the control reads is registered from the bit's own state, so a flag read a cycle later than before still answers the right command, except the latency search's busy flag. That flag is also raised by the measure command itself, and in DS_MEASURE_WAIT the control would read the bits of the cycle before the command, see them idle and end deskew with a stale latency. DS_MEASURE_WAIT therefore ignores busy for its first `CMD_LAG` cycles. With that wait taken out, `make train` (seed 3, typical parameters) ended with deskew_fail = 1 and slip 0 on every bit.

The pipeline added 24 flops to a bit that already stood at 2,954 cells, and the bit synthesised to 3,036 cells against its budget of 3,000 (the flow run of 0db9dd4). A flop with an asynchronous reset maps to the kit's set-reset cell, whose only output is inverted, so it costs a cell more than a plain flop. The bit's registers that reload every cycle from defined values (its copies of the control's settings, the PRBS window and the write data, the read data, the split, the centre and the error count) now have no reset, and the bit synthesises to 2,938 cells. The reset test reads every output with reset held and the clocks running, and again after release, and found no unknown output.

On the final logic, the logic bench gave 96 checks and no failure (`make logic`, typical parameters), the reset test 0 unknown outputs, and the unit benches and the check that every analog output comes from a flop passed; the wake still takes 24.0 ns. Cold training takes 11.71 µs instead of 11.53 µs at tt (11.70 instead of 11.51 at ss, 11.72 instead of 11.53 at ff), from the extra cycle of every handshake and the hold before the walk. `make train` (seed 3) on the tt, ss and ff parameter files committed in 13a1cee left the lane's bit (bit 0) at delay codes 21, 34 and 21 as before, with ZQ 22/24, 56/50 and 8/7 and Vref 32 unchanged. Its odd slicer's trim moved by one step at ss (-12 to -11) and ff (-6 to -7), its adjuster code by one at tt (10 to 9) and ff (10 to 9), and other bits' codes by one, or between runs one UI apart, as the widest-run rule allows (The lane's bit trained one UI later at tt). Each comparison now falls a cycle later against the model's seeded slicer noise, as after the earlier sequencing repairs.
