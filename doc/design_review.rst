Design review
=============

The plan of the slice was given, with the specification, to reviewers who had no part in it. They worked concrete cases through it by reading and hand calculation, without simulation, and reported only faults that they could show. The plan was fixed before any design work, and a second reading of the plan added the cases R1 to R5. The table keeps each fault with its severity, the fix that the design carries, and the test or run that covers it. Where the covering part is not built yet, the row says so and the item stands in ``signoff/pending``.

Severity: *high* breaks a binding row or the data, *medium* costs margin or hides a fault from a check, *low* costs effort.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With one 1.5 GHz clock, all four ser2to1 outputs change at one instant, inside one of the four select windows of ser4to1, so every fourth bit is cut or late.
     - high
     - ser4to1 retimes q0 and q1 on ph270 and q2 and q3 on ph90, so each input settles a UI before its window. ck rises with ph0 in every bench.
     - ``benches/ser.sp`` (errors, jitter); lane eye width (``make lane``)
   * - 2
     - 64 codes cannot give both a step of 4 ps or less at ss and 100 ps of range at ff, because the step ratio ss to ff is about 3.
     - high
     - 7-bit code, 4 thermometer MSBs and 3 binary LSBs.
     - rows delay_step, delay_range, delay_monotonic from ``benches/delay_line.sp`` in the blocks bench at every corner
   * - 3
     - Two neighbours at -25 dB take about 60 mV of a 273 mV main cursor at ss, leaving 93 mV against the 100 mV row.
     - high
     - Post-cursor tap of 0 to 2 legs fed by a second ser4to1, chosen by the budget script.
     - ``fundq/budget.py`` eye estimates at ss (146 mV with the tap); rows eye_height_ss and eye_width_ss on the lane at ss (159 mV, 0.79 UI)
   * - 4
     - Aggressors on the victim's own sequence make the bench easier (236 mV against 146 mV).
     - medium
     - Aggressors edge-aligned with the victim, PRBS7 at offsets of 42 and 85 bits, in ``tests/cases``.
     - lane bench; ``tests/test_prbs.py`` checks the offsets. The lane still runs the aggressors one bit off these offsets (listed in ``signoff/pending``)
   * - 5
     - A statistical model eye and the lane eye measure different things, 38 % apart.
     - medium
     - The model replays the lane's exact bits at the lane's sampling phase.
     - not built yet: rows model_eye_height and model_eye_width (pending)
   * - 6
     - A trim of +-35 % does not cover the kit's spread of triode resistance.
     - high
     - 6-bit binary finger trim with a conductance ratio of at least 3.2, and a saturation flag apart from the time-out.
     - ``benches/leg.sp`` code sweep at each corner; impedance rows (pending until ZQ calibration)
   * - 7
     - Comparator offset and search error push the termination to 69.8 ohm at ss.
     - high
     - Chopped comparison, search rounded to half an LSB, diode-linearised leg, impedance rows with the lane's mismatch draw.
     - ``benches/leg.sp`` with and without the diode; ZQ calibration not built yet (pending)
   * - 8
     - div8 started once in training but at t = 0 in the lane moves the word boundary by two bits, and a reseeding checker hides it.
     - high
     - div8 restarts from an enable synchronised to its own strobe after every code write. The checker locks once and never reseeds.
     - the lane's checker (``tests/test_prbs.py``); training not built yet (pending)
   * - 9
     - A parked POD pair sits at VDDQ on both lines, so dqs_rx may toggle at wake.
     - high
     - DQS parks at a static differential, and the wake sequence gates the strobe to div8.
     - not built yet: row wake and the extra-edge case (pending)
   * - 10
     - demux8 shifting on the edge that clocks div8 can swap bit pairs.
     - high
     - demux8 loads its word on the strobe edge opposite its shift edge. One bit-order table serves every block.
     - rows prbs_errors and prbs_bits on the lane at every corner (0 errors in 265 bits); bit order in ``doc/bit_order.rst``. ``benches/rxdig.sp`` has not passed yet
   * - 11
     - Deskew finds two or three error-free runs, and a midpoint of first and last passing codes lands on a crossing.
     - high
     - Centre of the widest run that touches neither end, at least 0.5 UI wide.
     - not built yet: deskew logic (pending)
   * - 12
     - Offset calibration that turns off the far transmitter also stops DQS.
     - high
     - Only the DQ legs and DQ termination turn off. DQS keeps toggling.
     - not built yet: offset_cal (pending)
   * - 13
     - The lane's slicers and dqs_rx carry other devices' offsets than those characterised.
     - medium
     - The script characterises the lane's own instances with the lane's mismatch draw.
     - not built yet: mismatch draw in the lane (pending)
   * - 14
     - On shared supplies the whole strobe path lands on one bit, 2.27 pJ/bit.
     - high
     - The strobe path has supply sources of its own, divided by 16. dqs_rx drives 16 delay lines over an RC wire.
     - row energy_tt on the lane (0.364 pJ/bit at tt, of which 0.039 pJ is the strobe path's sixteenth); ``fundq/energy.py`` and ``tests/test_energy.py``
   * - 15
     - A ZQ time-out that never expires hangs the logic bench.
     - medium
     - The logic bench stops at twice the longest register time-out in simulated time and counts a failure.
     - not built yet: logic bench (pending)
   * - R1
     - Restarting div8 at wake can miss the strobe edge that training saw, after the strobe path drifts with temperature during idle, so the stored slip is two bits wrong until retraining. Fixed model delays hide it.
     - high
     - div8 is not restarted at wake. It keeps its count through idle, the gate switches only while DQS is parked, and DQS starts and stops in whole words. The slip is measured after the final code's restart.
     - not built yet: wake sequence and model (pending)
   * - R2
     - 120 ps of range at ff cannot hold a whole eye for every starting phase, because a run touching either end of the sweep is rejected.
     - high
     - The delay line aims at one UI plus the widest run, 170 ps at ff.
     - still open: the blocks bench measures 158 ps at ff (listed in ``signoff/pending``)
   * - R3
     - An open ZQ reference saturates the search at code 0 but never times out, so a bench accepting the saturation flag passes with the time-out missed.
     - high
     - After a saturated search, the search repeats until the ZQ time-out expires, then sets both flags. The open-reference case requires both.
     - not built yet: zq_cal and the logic bench (pending)
   * - R4
     - The post serializer's q2 wired to raw q1 is captured after the word change, so slot 6 repeats the wrong bit and the eye at ss loses up to 90 mV.
     - high
     - The post serializer's q2 takes the main serializer's q1 after its ph270 retiming.
     - ``benches/ser.sp`` (post_errors 0 of 65 at tt, ss and ff, across word changes); the lane with the tap
   * - R5
     - The last word before idle is stranded in demux8 when DQS parks, since the strobe edges that would load it never come.
     - medium
     - Idle entry keeps DQS toggling for whole filler words that flush the slicers, demultiplexers and FIFO, then parks it.
     - not built yet: wake sequence and the logic bench (pending)
