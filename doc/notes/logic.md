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
