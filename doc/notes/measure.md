# Measurement notes

The lane's measurement code is in fundq/raw.py, prbs.py, eye.py and energy.py. These notes record the problems found while it was tested and two hazards that it is built against.

## Stuck-low outputs and the self-seeding checker

The PRBS7 checker takes its state from the first seven bits it receives. A receiver whose outputs stay low hands it seven zeros, and the all-zero state predicts zeros forever, so a dead link would report no errors. Seven zeros never occur in PRBS7, so the checker counts every compared bit as an error when it locks on the zero state. A stuck-high output needs no special case, because the all-ones state predicts the real sequence and about half the bits fail.

## A weak bit gave more eye than its own level

A known-answer case lowered one 1 to 40 mV inside a run of ones and raised one 0 to -70 mV, and expected a 110 mV eye. The measured eye was 121 mV. On the way down from its neighbour's 100 mV, the weak 1 is still above 40 mV early in its UI, and the strong 0 is still below -70 mV on its way up, so the eye really is wider there. The case now uses an isolated 1 and an isolated 0, whose edges never pass beyond their own levels. You should expect the same effect in the lane: the best sampling phase need not sit in the middle of the flattest bits.

## ngspice's time vector does not start at zero

With `uic`, ngspice writes its first point at 5 fs, not at 0. The eye and energy functions refuse a window that reaches outside the waveform, so a window that starts at 0 fails. Start the window after the lead-in, where it belongs anyway.

## The polynomial names the taps

x^7 + x^6 + 1 is read here as feedback from the bits sent 6 and 7 UIs earlier, b[n] = b[n-6] xor b[n-7], which is how test equipment reads it. Read as a characteristic polynomial it would give b[n] = b[n-1] xor b[n-7], the same sequence reversed in time. A checker built on one never locks to words from the other, so the logic's generator must use the same taps. From the all-ones seed the sequence starts 1111111 0000001 0000011.

## A pad current the wrong way crashed the impedance bench

With a pull-down leg's diode wired ahead of its switch (the planted fault of the leg), the disabled legs sink current while the termination is measured, and above about 0.5 VDDQ the pad sank more than the pull-ups sourced. `termination_ohm` refused any point of the wrong sign, so the blocks bench stopped with an error instead of failing the termination row. A point where the pad conducts the wrong way now reads open (1e6 ohm), so the row fails on its figure (odt_high read 1e6 ohm at tt, ss and ff, schematic). A sweep in which no point conducts the right way still raises, because that means a sense source of the wrong sign. `tests/test_impedance.py` holds both cases.

## A distorted strobe counted as settled

With the parking devices of dqs_rx on the wrong polarity of its enable (the planted fault of dqs_rx), the strobe still toggled, but its pulses came out about 47 ps short (duty-cycle error -47.4 ps at tt, schematic), so its delays were steady and the characterisation reported it settled. It then stopped on the bursts after the park, which lost pulses. dqs_rx now counts as settled only once its duty-cycle error is under 10 ps, three times its own 3 ps budget, so the characterisation reports a settle of 1e6 ns and the model's wake row fails. `tests/test_characterise.py` covers both signs of the error on either side of the limit.

## A wake that ended on an old time-out flag

The logic bench waited for wake_done or the time-out flag of STATUS. After a failed cold training the flag was already set, so the wait ended at once and the bench reported a wake of 1.3 ns (model). The wait now ignores a flag that was set before wake_req and ends after 750 words at the latest, and an unfinished wake reports that bound (1000 ns), which fails the wake row.
