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
