# Measurement notes

The lane's measurement code is in fundq/raw.py, prbs.py, eye.py and energy.py. These notes record the problems found while it was tested and the hazards that it is built against.

## Stuck-low outputs and the self-seeding checker

The PRBS7 checker takes its state from the first seven bits it receives. A receiver whose outputs stay low hands it seven zeros, and the all-zero state predicts zeros forever, so a dead link would report no errors. Seven zeros never occur in PRBS7, so the checker counts every compared bit as an error when it locks on the zero state. A stuck-high output needs no special case, because the all-ones state predicts the real sequence and about half the bits fail.

## A weak bit gave more eye than its own level

A known-answer case lowered one 1 to 40 mV inside a run of ones and raised one 0 to -70 mV, and expected a 110 mV eye. The measured eye was 121 mV. On the way down from its neighbour's 100 mV, the weak 1 is still above 40 mV early in its UI, and the strong 0 is still below -70 mV on its way up, so the eye really is wider there. The case now uses an isolated 1 and an isolated 0, whose edges never pass beyond their own levels. You should expect the same effect in the lane: the best sampling phase need not sit in the middle of the flattest bits.

## ngspice's time vector does not start at zero

With `uic`, ngspice writes its first point at 5 fs, not at 0. The eye and energy functions refuse a window that reaches outside the waveform, so a window that starts at 0 fails. Start the window after the lead-in, where it belongs anyway.

## The polynomial names the taps

x^7 + x^6 + 1 is read here as feedback from the bits sent 6 and 7 UIs earlier, b[n] = b[n-6] xor b[n-7], which is how test equipment reads it. Read as a characteristic polynomial it would give b[n] = b[n-1] xor b[n-7], the same sequence reversed in time. A checker built on one never locks to words from the other, so the logic's generator must use the same taps. From the all-ones seed the sequence starts 1111111 0000001 0000011.

The aggressors' polynomials are read the same way: PRBS9 is x^9 + x^5 + 1, b[n] = b[n-5] xor b[n-9], and PRBS11 is x^11 + x^9 + 1, b[n] = b[n-9] xor b[n-11]. The PN9 whitening sequence of radio transceivers (the CC1101 datasheet, Data Whitening) uses the same polynomial read the other way round, so its first 16 bytes come out of `lfsr_bits` with the taps (9, 4), and PRBS9 is that sequence reversed in time. `tests/test_prbs.py` holds both checks.

## An aggressor's offset cannot be searched for

The first aggressors were the victim's own PRBS7 shifted by 42 and 85 bits, and the lane found each one's place by searching the victim's sequence for the bits read at its pad. A second seed of x^7 + x^6 + 1 is only another shift, so only 127 victim and aggressor patterns ever occurred. The aggressors now run PRBS9 (near, dq0) and PRBS11 (far, dq2), each from a case file that holds one whole period, and no shift of the victim matches them. A search in the victim's sequence would find nothing, so each aggressor is checked against its own bits instead: its pad is read in the middle of each of the victim's UIs, and every read must equal its own bit n in the victim's UI n. Its pad edges must also lie within 0.1 UI of the victim's. An aggressor one bit off fails about half of its reads (`tests/test_bench.py`).

## The receiver mask is read at each slicer's own instant

The eye rows fold all bits at the eye's best phase, which no slicer uses. A slicer decides on its own clock edge, and it decides a little after that edge, so the mask is folded per slicer. The even slicer's instants are the rising edges of clk_e at its clock pin in the lane's waveform plus its clock-to-sample delay, and the odd slicer's are the rising edges of clk_o plus its own delay. Each slicer folds only the bits it decides: sent bit n goes to the even slicer when n + slip is even, as the checker reads the words. Then the height is the lowest 1 minus the highest 0 at the instants, and the width is that of the widest rectangle of 100 mV centred in time on the instants, placed where it fits in voltage and fixed across its width. This is stricter than the run of phases over which the height stays above 100 mV. The worse slicer's width and height are the row's figures.

Several mistakes would still give a plausible figure, so the known-answer cases in `tests/test_mask.py` are built to expose them. Their even and odd UIs swing differently (±120 and ±90 mV), the odd slicer sits 6 ps off its centre, the two slicers have different delays, and clk_e falls 6 ps after clk_o rises. A swapped clock, a falling edge taken for a rising one, swapped delays, a delay of twice its value or of the wrong sign, or the wrong bits for a slicer then moves the width by at least 0.05 UI or closes the eye.

## The clock-to-sample delay is measured at the pad

The characterisation (`benches/char_sample.sp`, `measure_sampling` in `fundq/characterise.py`) finds, for xse and xso with the lane's mismatch draw, the time after the rising edge at the slicer's clock pin at which a data edge at its input pad flips the decision. Each slicer's clock is driven by a copy of the delay line's output inverter and loaded like the lane's clk_e (demux8 and div8) or clk_o (demux8). The data steps 20 mV either side of the slicer's own trip point at trim 0, through 30 ohm and the pad, so the slicer's offset does not move the result. A successive approximation moves the data edge a cycle at a time by 16 ps, then 8, down to 0.125 ps. The edge is read where the pad voltage crosses the trip point, because the lane folds v(pad_rx) - v(vref), and the slicer's kickback at its clock edge is on that node in both. Rising and falling data edges are searched apart and averaged, and their difference is printed. `tests/test_sampling.py` runs the same deck on an ideal sampler 9 ps behind its clock pin and expects 9 ps back.

## A pad current the wrong way crashed the impedance bench

With a pull-down leg's diode wired ahead of its switch (the planted fault of the leg), the disabled legs sink current while the termination is measured, and above about 0.5 VDDQ the pad sank more than the pull-ups sourced. `termination_ohm` refused any point of the wrong sign, so the blocks bench stopped with an error instead of failing the termination row. A point where the pad conducts the wrong way now reads open (1e6 ohm), so the row fails on its figure (odt_high read 1e6 ohm at tt, ss and ff, schematic). A sweep in which no point conducts the right way still raises, because that means a sense source of the wrong sign. `tests/test_impedance.py` holds both cases.

## A distorted strobe counted as settled

With the parking devices of dqs_rx on the wrong polarity of its enable (the planted fault of dqs_rx), the strobe still toggled, but its pulses came out about 47 ps short (duty-cycle error -47.4 ps at tt, schematic), so its delays were steady and the characterisation reported it settled. It then stopped on the bursts after the park, which lost pulses. dqs_rx now counts as settled only once its duty-cycle error is under 10 ps, three times its own 3 ps budget, so the characterisation reports a settle of 1e6 ns and the model's wake row fails. `tests/test_characterise.py` covers both signs of the error on either side of the limit.

## A wake that ended on an old time-out flag

The logic bench waited for wake_done or the time-out flag of STATUS. After a failed cold training the flag was already set, so the wait ended at once and the bench reported a wake of 1.3 ns (model). The wait now ignores a flag that was set before wake_req and ends after 750 words at the latest, and an unfinished wake reports that bound (1000 ns), which fails the wake row.
