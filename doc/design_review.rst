Design review
=============

The plan of the slice was given, with the specification, to reviewers who had no part in it. They worked concrete cases through it by reading and hand calculation, without simulation, and reported only faults that they could show. The plan was fixed before any design work, and a second reading of the plan added the cases R1 to R5. The table keeps each fault with its severity, the fix that the design carries, and the test or run that covers it. Where the covering part is not built yet, the row says so and the item stands in ``signoff/pending``. The second table keeps the faults that the review of the first lane (L1 to L11) and the review of the changed plan (P1 to P5) found, the third those of the review of the trained lane (T1 to T16) and of the plan changed after it (Q1 to Q5), and the fourth those of the review of the logic, the flat flow and the plan for a hierarchical flow (S1 to S6, H1 to H6, V1, V2, X1 and X2), and the fifth those of the review of the strobe path on mismatch draws, the receive centring and CI's cost (M1 to M6, C1 to C5) that are built so far, with D1 on the documents.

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
     - rows delay_step, delay_range, delay_monotonic from the bench delay (``fundq/delay.py``) at every corner, all 128 codes in one transient
   * - 3
     - Two neighbours at -25 dB take about 60 mV of a 273 mV main cursor at ss, leaving 93 mV against the 100 mV row.
     - high
     - Post-cursor tap of 0 to 2 legs fed by a second ser4to1, chosen by the budget script.
     - ``fundq/budget.py`` eye estimates at ss (146 mV with the tap); rows eye_height_ss and eye_width_ss on the lane at ss (159 mV, 0.79 UI)
   * - 4
     - Aggressors on the victim's own sequence make the bench easier (236 mV against 146 mV).
     - medium
     - Aggressors edge-aligned with the victim, PRBS7 at offsets of 42 and 85 bits, in ``tests/cases``.
     - lane bench, which reads both aggressor pads and fails unless they run at 42 and 85 bits within 0.1 UI of the victim (0.1 ps at tt); ``tests/test_prbs.py`` and ``tests/test_bench.py``
   * - 5
     - A statistical model eye and the lane eye measure different things, 38 % apart.
     - medium
     - The model replays the lane's exact bits at the lane's sampling phase.
     - rows model_eye_height and model_eye_width on the lane bench, from ``fundq.model.replay`` of the lane's own bits (3.7 % and 2.3 % at tt)
   * - 6
     - A trim of +-35 % does not cover the kit's spread of triode resistance.
     - high
     - 6-bit binary finger trim with a conductance ratio of at least 3.2, and a saturation flag apart from the time-out.
     - the codes that ZQ calibration finds on the model at each corner (bench blocks); rows pulldown_low, pulldown_high, odt_low, odt_high on the transistor legs at those codes; the logic bench's saturated case
   * - 7
     - Comparator offset and search error push the termination to 69.8 ohm at ss.
     - high
     - Chopped comparison, search rounded to half an LSB, diode-linearised leg, impedance rows with the lane's mismatch draw.
     - ``benches/leg.sp`` with and without the diode; zq_cal's chopped search (``tests/test_rtl_units.py``); impedance rows on the bench blocks with the lane's mismatch draw on the ZQ comparator
   * - 8
     - div8 started once in training but at t = 0 in the lane moves the word boundary by two bits, and a reseeding checker hides it.
     - high
     - div8 restarts from an enable synchronised to its own strobe after every code write. The checker locks once and never reseeds.
     - the logic bench (traffic at the stored latency after training); the lane compares at the trained slip and prints the trained and the found slip (15 and 15 at tt and ff, 14 and 14 at ss, in the clean-clone ``signoff run`` of 5e24d82, and the same with doubled wires in ``make wires2x`` of 5e24d82; the lane launches div_en at the model's phase against the data at the transmit pad, after the run of 93104ba had found ss one strobe cycle off, lane notes); ``tests/test_bench.py`` catches a one-bit slip and a div_en off the model's phase
   * - 9
     - A parked POD pair sits at VDDQ on both lines, so dqs_rx may toggle at wake.
     - high
     - DQS parks at a static differential, and the wake sequence gates the strobe to div8.
     - row wake on the model (bench blocks); the logic bench's extra-edge case
   * - 10
     - demux8 shifting on the edge that clocks div8 can swap bit pairs.
     - high
     - demux8 loads its word on the strobe edge opposite its shift edge. One bit-order table serves every block.
     - rows prbs_errors and prbs_bits on the lane at every corner (0 errors in 265 bits); bit order in ``doc/bit_order.rst``. ``benches/rxdig.sp`` passes at the three locked and four crossed corners (``doc/crossed_corners.md``)
   * - 11
     - Deskew finds two or three error-free runs, and a midpoint of first and last passing codes lands on a crossing.
     - high
     - Centre of the widest run that touches neither end, at least 0.5 UI wide.
     - the logic bench's code-0 phase sweep over one UI (eight phases on the typical table, all within 0.1 UI); ``make logic-sweep`` adds the ss and ff tables: 133 checks, no failure, worst slicer 6.1 ps from its centre at ss (model). An earlier 10.1 ps at ss came from the reference eye of the check, which left out the next bit's pulse (model notes)
   * - 12
     - Offset calibration that turns off the far transmitter also stops DQS.
     - high
     - Only the DQ legs and DQ termination turn off. DQS keeps toggling.
     - the logic bench's check that words arrive during offset calibration
   * - 13
     - The lane's slicers and dqs_rx carry other devices' offsets than those characterised.
     - medium
     - The script characterises the lane's own instances with the lane's mismatch draw.
     - ``fundq/mismatch.py`` draws every device by its path, so the characterisation and the lane share one draw (``tests/test_mismatch.py``); the lane at every corner
   * - 14
     - On shared supplies the whole strobe path lands on one bit, 2.27 pJ/bit.
     - high
     - The strobe path has supply sources of its own, divided by 16. dqs_rx drives 16 delay lines over an RC wire.
     - row energy_tt on the lane (0.364 pJ/bit at tt, of which 0.039 pJ is the strobe path's sixteenth); ``fundq/energy.py`` and ``tests/test_energy.py``
   * - 15
     - A ZQ time-out that never expires hangs the logic bench.
     - medium
     - The logic bench stops at twice the longest register time-out in simulated time and counts a failure.
     - the logic bench stops itself at twice the longest register time-out; a patched copy with a ZQ time-out that never expires gave open_reference_flagged = 0 and ended by the bound
   * - R1
     - Restarting div8 at wake can miss the strobe edge that training saw, after the strobe path drifts with temperature during idle, so the stored slip is two bits wrong until retraining. Fixed model delays hide it.
     - high
     - div8 is not restarted at wake. It keeps its count through idle, the gate switches only while DQS is parked, and DQS starts and stops in whole words. The slip is measured after the final code's restart.
     - the logic bench's case of a wake after the strobe path became 10 ps faster during idle (first words error-free at the stored slip)
   * - R2
     - 120 ps of range at ff cannot hold a whole eye for every starting phase, because a run touching either end of the sweep is rejected.
     - high
     - The delay line aims at one UI plus the widest run, 170 ps at ff.
     - bench delay: 203.8 ps at ff, 248.4 ps at tt, 324.0 ps at ss
   * - R3
     - An open ZQ reference saturates the search at code 0 but never times out, so a bench accepting the saturation flag passes with the time-out missed.
     - high
     - After a saturated search, the search repeats until the ZQ time-out expires, then sets both flags. The open-reference case requires both.
     - the logic bench's open-reference case (both flags, ended by the ZQ time-out); ``tests/test_rtl_units.py``
   * - R4
     - The post serializer's q2 wired to raw q1 is captured after the word change, so slot 6 repeats the wrong bit and the eye at ss loses up to 90 mV.
     - high
     - The post serializer's q2 takes the main serializer's q1 after its ph270 retiming.
     - ``benches/ser.sp`` (post_errors 0 of 65 at tt, ss and ff, across word changes); the lane with the tap
   * - R5
     - The last word before idle is stranded in demux8 when DQS parks, since the strobe edges that would load it never come.
     - medium
     - Idle entry keeps DQS toggling for whole filler words that flush the slicers, demultiplexers and FIFO, then parks it.
     - the logic bench's idle-flush case

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The lane ran at codes from bench searches (leg bisection, a fixed Vref code, a timing pass, zero trims), so it proved no training.
     - high
     - The logic trains on the model at the corner, and the lane takes its ZQ codes, Vref code, both trims, delay code and slip. The timing pass is gone.
     - bench blocks prints the codes; the lane at every corner prints them and codes_trained (clean-clone ``signoff run`` of 5e24d82)
   * - L2
     - The delay line's rise and fall delays parted by up to 20 ps at ss, and with doubled wires no 83 ps pulse passed at code 32.
     - high
     - A chain of 16 loaded inverter pairs with an unloaded inverter between pairs, so each pair's rise and fall error cancels with the next, and gate loads on slvt switches.
     - bench delay in the clean-clone ``signoff run`` of 5e24d82 (duty-cycle error, no pulse lost, at tt, ss and ff) and in ``make wires2x`` of 5e24d82 with doubled wires (``doc/wires2x.md``); the binary loads of 2, 5 and 13 fins keep the line monotonic with doubled wires (delay line notes)
   * - L3
     - Delay steps and monotonicity were outside CI (128 transients, about 40 CPU minutes a corner).
     - medium
     - One transient per corner, each code given a burst of the 6 GHz strobe, in the bench delay.
     - rows delay_step, delay_range, delay_monotonic at every corner (clean-clone ``signoff run`` of 5e24d82)
   * - L4
     - The line reached 158 ps at ff against 170 ps.
     - high
     - The new line reaches 203.8 ps at ff with steps of 3.76 ps at most at ss.
     - bench delay (clean-clone ``signoff run`` of 5e24d82); the logic bench's phase sweep
   * - L5
     - The bench inverters that stand for the slice's clock and data buffers were on a bench supply.
     - low
     - They have supplies of their own that count in energy_pj_per_bit, the strobe side's divided by 16.
     - row energy_tt on the lane (clean-clone ``signoff run`` of 5e24d82)
   * - L6
     - The eye width was read at zero height only.
     - medium
     - The lane also prints eye_width_100mv_ui.
     - lane bench (clean-clone ``signoff run`` of 5e24d82); ``tests/test_eye.py``
   * - L7
     - The aggressors ran at offsets 43 and 86.
     - medium
     - A transmit pass measures the serializer-to-pad delay and the aggressor sources are placed by it.
     - lane bench (clean-clone ``signoff run`` of 5e24d82); ``tests/test_bench.py``
   * - L8
     - div8 and demux8 had no passing bench.
     - medium
     - ``benches/rxdig.sp`` repaired (its word check was an output redirection in ngspice), and the characterisation measures their timing for the model.
     - ``make crossed`` (div8 and demux8 at seven corners on the current div8, ``doc/crossed_corners.md``); bench blocks in the clean-clone ``signoff run`` of 5e24d82
   * - L9
     - The lane had no mismatch draw.
     - high
     - One fixed-seed draw, 10 mV sigma, on every device of the IP, shared with the characterisation.
     - lane at every corner (clean-clone ``signoff run`` of 5e24d82); ``tests/test_mismatch.py``
   * - L10
     - A lane corner costs about an hour of CPU, and CI took 73 minutes.
     - medium
     - Blocks, delay and offset benches within their budgets; the timing pass gone.
     - each bench prints cpu_s; in the clean-clone ``signoff run`` of 5e24d82 the blocks bench took 601 to 632 CPU s (600, listed in ``signoff/pending``), the delay bench 701 to 868 (900), the offset bench 454 to 482 and the logic bench 104 (120); in that of 93104ba the blocks bench took 548 to 577. The run of 5e24d82 took 100 minutes for its spec check and 114 for the whole CI on a machine shared with ``make wires2x``
   * - L11
     - div8 stopped after one ck8 edge with doubled wires at ss.
     - high
     - With the current strobe path div8 ran, but its ck8 came 103 ps after the strobe edge at ss with doubled wires, past the even demux8's sampling edge, and the words parted. ck8 is now tapped from the counter's slave node through its own three inverters, and the flops take a lighter clock tree (div8 notes).
     - bench blocks at ss with doubled wires in ``make wires2x`` of 5e24d82 (``doc/wires2x.md``); the characterisation's rxdig run at tt, ss and ff with single and doubled wires (div8 notes)
   * - P1
     - A weak switch on the dqs_rx enable cannot fail the wake row.
     - medium
     - The characterisation reports a settle that never comes as a figure (1e6 ns), which the model's wake takes.
     - ``tests/test_characterise.py``; the planted fault ``tests/faults/dqs_rx_park_polarity.patch``, whose strobe toggles with a duty-cycle error of about 47 ps, which the characterisation counts as never settled, so the model's wake reads 1000 ns at every corner (``signoff run`` of 5e24d82, check faults)
   * - P2
     - A whole trim step of about 8.6 mV at ff was left by a noiseless search.
     - high
     - Sign and 6-bit magnitude, the new LSB a one-fin capacitor.
     - bench offset in the clean-clone ``signoff run`` of 5e24d82: residual 4.19 mV at tt, 2.69 mV at ss, 5.44 mV at ff, largest step 4.16 mV at ff; with doubled wires 1.56 mV and a span of 70.9 mV at ss (``doc/wires2x.md``), after the precharge fix in the slicer notes
   * - P3
     - Stepping the code between alternate edges times adjacent codes on opposite edges.
     - high
     - Each code gets a burst, and steps are judged per edge.
     - bench delay; ``tests/test_delay.py``
   * - P4
     - dqs_rx characterised on 20 ps ramps runs 7 to 10 ps faster than in the lane.
     - high
     - dqs_rx, the strobe wire and the delay line are characterised together on the channel ladder's DQS far-end waveform.
     - bench blocks; lane at every corner (trained slip equal to the found slip)
   * - P5
     - The line's duty-cycle error was outside the budget and outside the model.
     - high
     - Balanced line; the model keeps both edges of each code (the whole path at codes 0 and 127, the delay line alone at codes 0 to 7, 56, 112, 120 and 127, and every other code built from those increments, which misses the delay bench's 128 codes by 0.34 to 0.68 ps; listed in ``signoff/pending`` because no code between is measured directly), and deskew centres the joint run of both slicers.
     - bench delay; the logic bench's sampling-point check on every slicer

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The strobe is trained once, and its 290 to 541 ps of insertion delay drifts with supply and temperature (+28 ps at 0.665 V and +19 ps at 100 °C for the line alone at code 75).
     - high
     - Earliest-run deskew, strobe_osc and drift_track rescale the codes while the strobe is parked, and a drift bench trains at one end of the range and runs the lane at the other.
     - not built; ``signoff/pending`` item drift_tracking
   * - T2
     - Height at the best phase and width at zero height pass, but a 100 mV by 0.5 UI mask at the trained phase is 0.48 UI wide at ss, and the aggressors are shifts of the victim's PRBS7.
     - high
     - The lane prints the mask at each slicer's trained instant, with aggressors on other polynomials.
     - lane at ss, row mask_width_ss (``tests/test_mask.py``, ``tests/test_sampling.py``); on 42049ac the worse slicer's box is 0.360 UI, so the row stands in ``signoff/pending`` (fundq:spec:mask_width_ss, lane notes)
   * - T3
     - The strobe wire is 100 Ω and 20 fF and stays at 1x with doubled wires. At 200 fF and ss, dqs_rx never settled.
     - high
     - R and C from a floorplan estimate scaled with wirescale, and repeaters or a tree sized at ss with doubled wires.
     - ``circuits/dqs_tree.sp`` (strobe-wire notes): blocks at tt, ss and ff and the lane at tt and ss in the CI run of fc3adf4, the lane at ff on 820cafe (0 errors in 256 bits each); the doubled-wire study not rerun, item wires2x_stale
   * - T4
     - The strobe path sees one mismatch draw only, while its smallest step is 0.77 to 0.95 ps and dqs_rx's duty-cycle error is about 2.5 ps sigma by estimate.
     - medium
     - The delay bench and the strobe characterisation over 16 seeds as a make target.
     - ``make strobe-seeds SEEDS_CORNER=ss`` on 97c4bf8 (``doc/strobe_seeds_ss.md``): every draw misses the step or the duty-cycle limit, item strobe_path_seeds
   * - T5
     - The legs' trim ratio g63/g0 is 2.1 and 2.3 against 3.2, and the ss codes sit at 49 to 56 of 63.
     - medium
     - Restore the ratio or list the departure, and print each corner's distance from 0 and 63.
     - blocks prints leg_pd_ratio, leg_pu_ratio and each code's distance from 0 and 63; the ratio, 2.04 to 2.27, stands in ``signoff/pending`` as item leg_trim_ratio
   * - T6
     - The logic bench reads parameter files that nothing ties to the circuits they came from.
     - medium
     - A hash of every input in the file, checked by the logic bench and a test.
     - ``tests/test_params_inputs.py`` (a changed, added or renamed input fails; the committed files match the tree); the logic bench refuses a stale file; the files regenerated from a clean tree in 6e8e9bb
   * - T7
     - FUNDQ_WIRESCALE changes signed-off figures and is read under signoff too.
     - medium
     - Refused under signoff, and the wire scale printed as a figure.
     - ``tests/test_corner.py``; blocks, lane, delay and offset print wirescale, and ``make wires2x`` refuses a run whose benches printed another scale (``tests/test_wires2x.py``)
   * - T8
     - A failed training check passes the blocks bench.
     - high
     - Any failed check or a run ended by its bound fails the bench.
     - blocks prints ``training_checks`` and ``training_failed_checks``, and the configuration's row ``training_checks`` holds the count at 0 at every corner; tests/test_blocks.py. The bench exits 0 with the count, not non-zero, because a bench that exits non-zero under a planted fault is a crash and no catch (signoff's help on faults), and the dqs_rx fault fails training.
   * - T9
     - The block models carry no assertions.
     - medium
     - Each block model asserts what its transistors must hold.
     - five assertions in delay_line, dqs_rx, div8, demux8 and the slicer (model doc, Assertions), counted by the check ``model_assertions`` of every logic-bench case and training run; tests/test_model_assertions.py fires each alone. They found two faults of the training, both mended (logic notes).
   * - T10
     - A strobe that never settles reads as a duty-cycle error of 0 ps.
     - medium
     - No figure, or one that fails the bench.
     - ``tests/test_characterise.py`` (a strobe that never toggles gives no duty-cycle figure); the unused entry left the parameter file
   * - T11
     - Two pending rows cite attempts that the notes do not hold.
     - low
     - Record the runs or reword the rows.
     - the rows blocks_strobe_every_code and logic_phase_sweep_corners of ``signoff/pending`` say what was run, and on which line
   * - T12
     - Committed files hold machine paths, and spice.py falls back to a fixed kit path.
     - low
     - Paths relative to the project, and $PDK_ROOT required.
     - ``tests/test_corner.py`` (no PDK_ROOT fails with its reason) and ``tests/test_wires2x.py`` (the document names no machine path, the cases none); ``doc/wires2x.md`` names its report from the build folder on, as the generator now writes it
   * - T13
     - At a 2 ps step limit the lane's strobe edges move 5.7 ps between trapezoidal and Gear integration and 4.75 ps between 2 and 3 ps.
     - high
     - A convergence run on a 2 ns window at tt and ss against a 1 ps run: 2 ps missed by 2.71 ps at tt, and 1.25 ps with reltol 2e-3 holds the strobe edges within 0.51 ps and the slicer input within 0.60 mV. The lane and the strobe path's characterisation run at 1.25 ps.
     - ``python3 -m fundq.converge`` at tt and ss (lane notes, Time step)
   * - T14
     - The lane costs 13 CPU s a bit, and PWL stimulus adds 350 time points a ns.
     - medium
     - Breakless stimulus in the lane, delay, offset and characterisation benches, each checked against the old stimulus; the counted run in two segments of eight words side by side; the lead-in cut to div8's restart.
     - lane notes, Stimulus and Segments; ``tests/test_segments.py``; the clean-clone ``.ci/run`` of 008e279: 71 minutes on 8 cores and 23,444 CPU s, the lane 51 to 59 minutes a corner, both over the architecture's 50 and 30 minutes and listed in ``signoff/pending``
   * - T15
     - ZQ lands 2 to 10 codes off its target on other mismatch draws, and the impedance rows fail there.
     - high
     - Find the cause, fix it, and run the impedance over 16 seeds at every corner. The chopped ZQ search cancels the comparator's offset only to first order, so training now calibrates ZQ a second time once offset calibration has trimmed the comparator (logic notes).
     - ``make zq-seeds`` (``doc/zq_seeds.md``): 48 of 48 draws at tt, ss and ff inside 34 to 46 Ω and 51 to 69 Ω; the logic bench's ZQ checks
   * - T16
     - The even and odd slicers of a bit can sample 12.5 ps apart on another draw, and the model does not see it.
     - high
     - Serializer duty-cycle error into the model and a fine odd-edge adjustment per bit, trained by deskew.
     - ``circuits/dca.sp``, ``ser_odd_ps`` and the adjuster tables in the model, deskew's per-slicer runs (odd-edge notes); logic-bench cases odd_split and odd_split_hold; lane at ss, row mask_width_ss; the held-out draw not run, item slicer_phase_split
   * - Q1
     - Rescaling cold to hot pushes early codes below 0.
     - high
     - A code that would leave 0 to 127 moves one strobe period, slip corrected by 2.
     - not built; item drift_tracking
   * - Q2
     - The count is too coarse for the wake window, and a stopped ring is unguarded.
     - high
     - Counts only with the strobe parked over at least 256 word clocks, with range and time-out checks.
     - not built; item drift_tracking
   * - Q3
     - The tracking error had no budget.
     - medium
     - A ±8 ps tracking line in the timing budget, gated by the drift bench at 0.1 UI.
     - not built; item drift_tracking
   * - Q4
     - The mask's phase and the aggressors' independence were ill-defined.
     - medium
     - Each slicer's own bits at its own sampling instant, aggressors on other polynomials, segments that carry each stream's own state.
     - segments carry each stream's own state (``tests/test_segments.py``); the mask at each slicer's own instant and the PRBS9 and PRBS11 aggressors with their alignment check in the lane at every corner (``tests/test_mask.py``, ``tests/test_bench.py``)
   * - Q5
     - CI would not fit with the drift bench at the planned cost.
     - high
     - Convergence first, then the converged CPU per bit, then segments; no more ngspice threads than cores; a target out of reach stays pending with its figures.
     - the CI log (every bench's CPU and the sum); ``signoff/pending`` items ci_time and lane_wall, with the three attempts in the lane notes

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Enables to the analog side were decoded from state registers, so a state change that passes another state could glitch div_en or the gate while the strobe runs.
     - high
     - Every output to the analog side comes from a flop loaded with its value for the next state.
     - ``tests/test_outputs.py`` (``python3 -m fundq.outputs``): every bit of the 18 analog ports is a flop's Q in the synthesised netlist (145 of 528 were not before); logic notes, The logic as bit slices and a control
   * - S2
     - A ZQ time-out let training go on to train_done with the drivers on uncalibrated codes.
     - high
     - ZQ's done registers with its fail and time-out flags.
     - logic bench, open_reference and saturated cases, ``stopped_drivers_off`` (failed on the logic before the repair)
   * - S3
     - A wake's time-out flag survived a new training.
     - medium
     - The wake's flags clear while the wake is disabled.
     - logic bench, retrain case, ``retrain_clean`` (failed before the repair)
   * - S4
     - At a wake the FIFO's read side starts where the synchronised write pointer falls, so a few ps of drift can land it a word off.
     - high
     - Once trained, the read side is not restarted at a wake. It skips one read for every word sent with the strobe parked, at the stored latency, so it resumes exactly as many cycles after the park as the strobe was parked; the fill test stays as an underflow and overflow guard on reads.
     - logic bench, wake_drift case, ``wake_strobe_early`` and ``wake_strobe_late`` (failed before the repair)
   * - S5
     - A delay write while trained jumped the code under the running strobe.
     - medium
     - A write to BIT_b is refused while trained or during deskew.
     - logic bench, forced_code case (failed before the repair)
   * - S6
     - A bit whose strobe stops reads as a clean one.
     - high
     - Each bit counts its checked words (WORDS_b), and the traffic check requires every bit's count.
     - logic bench, silent_bit case (the old traffic check passed it) and every traffic check
   * - H1
     - The installed flow carries no two-corner block model into the top on asap7, so paths across dq_bit's pins went unchecked.
     - high
     - The top appends the bit's slow and fast models to its corner lists and gives synthesis the slow one; the bench fails when a top report has no path through a dq_bit pin.
     - flow bench (flow notes, runs 14 to 17); ``tests/test_flow.py``
   * - H2
     - The word clock to 1.5 GHz crossing would sit inside the bit, timed nowhere.
     - high
     - All 17 ser16to8 stay in the control; dq_bit has the word clock and its own ck8 only.
     - RTL (``rtl/dq_bit.sv``); flow bench
   * - H3
     - The planted flow fault would crash the bench instead of being caught.
     - medium
     - The bit's model is written at both corners whatever the repair used; the fault entry follows a patched run with a negative fast hold slack.
     - the fault's run 17 on c3735f3 (flow notes): fast hold -1.6 ps at the removal check of ``g_tx[14].u_ser.toggle_seen_q``, against +15.5 ps in run 16 without it; its ``[[fault]]`` entry fails ``spec:flow_hold_fast``
   * - H4
     - The flow and CI budgets did not close.
     - medium
     - dq_bit 2,500 cells or fewer, the control 7,000 or fewer, the flow's fault in CI's faults phase.
     - flow bench's cell counts: dq_bit 2,500 and the control 5,964 cells in run 16; its budget of 4,000 CPU s is missed (4,155 in run 15) and listed in ``signoff/pending``; the CI log
   * - H5
     - A registered boundary breaks deskew's one-cycle handshakes.
     - high
     - The control registers each command as it will stand in the next cycle, so every bit acts a fixed cycle after the control, and the bits register their flags from the state they answer, which the control reads a fixed two cycles after each command; each bit keeps its own history of the transmit flag.
     - logic bench (every case trains and checks traffic); the trained codes unchanged at tt, ss and ff (logic notes)
   * - H6
     - The flow's two-corner session writes the fast block model with slow clock-to-output delays.
     - high
     - Each corner's model is written in a session of its own; the bench and a test fail when the fast model's clock-to-output is not below the slow one's.
     - flow bench; ``tests/test_flow.py``
   * - V1
     - The statistical eye left out the serializer's jitter.
     - medium
     - The serializer's jitter and the strobe path's duty-cycle error at the lane bit's code enter as dual-Dirac deterministic jitter.
     - ``tests/test_stateye.py`` (a box eye closes by the peak-to-peak); bench blocks, margin_1e12_ui and margin_dj_ps
   * - V2
     - Five of eleven block models assert nothing.
     - low
     - Assertions in driver_leg, ser, vref_dac, zq and the slice model: no leg with pull-up and pull-down on at once, bytes launched in order, the reference settled before a slicer decides on it, the ZQ replica moved only after its comparator settled, every code inside its range.
     - the model's assertion bench, one firing case for each (tests/test_model_assertions.py); none fires in the logic bench or the training at ss and ff
   * - X1
     - The line's narrowest-pulse search stopped at 56 ps, so a draw that needs more stops the lane bench.
     - high
     - Widths of 24 to 104 ps in 8 ps steps, then 1 ps steps below the first that passed; the blocks bench prints the margin to the strobe's narrowest pulse.
     - ``make blocks-seeds`` at ss (``doc/blocks_seeds_ss_w1.md``); ``tests/test_characterise.py``
   * - X2
     - At doubled wires and ss, div8's word clock crowds demux8's load.
     - high
     - Restore demux8's load clearance at 2x.
     - demux8 samples div8's early word clock ck8e on the rising strobe (demux8 notes): blocks at ss with wirescale 2 on seed 1 (margin 26.25 ps) and the held-out seed 3 (24.75 ps), 0 of 10 training checks failed; the 16 seeds at 2x not run, item blocks_seeds_2x

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - M5
     - The layout's planted faults reran the whole flow, 6,082 and 5,756 CPU s beside the flow's own 5,696 in CI, and CI took 69 minutes on 8 cores against 50.
     - low
     - A bench of the bit's own flow (``flow_bit``: synthesis to the routed bit, its two models, timing at slow and fast) with rows that name the bit; both layout faults point at its rows.
     - ``flow_bit`` bench and its rows in ``signoff/fundq.toml``; the patched runs of each fault in the flow notes (The planted fault); the clean-clone CI of e6558f4: the two layout faults 1,409 and 1,024 CPU s (5,714 and 5,612 in that of fc3adf4), 23,769 CPU s in all against 31,542, 57.3 minutes against 50 (``signoff/pending``, ci_time)
   * - C3
     - Registering the broadcast alone cannot close the bit's own slow setup, which failed by 68 ps inside registered boundaries.
     - high
     - The command broadcast registered in the control; the adjuster's arithmetic a register a stage, with deskew holding the bits at code 127 while it settles; deskew's waits on a registered zero flag; the bit's data registers without reset (2,938 cells against 3,000).
     - flow bench on 391bf00 (flow notes): slow setup +11.2 ps at the top and +61.2 ps in the bit, 0 route violations; ``flow_bit`` bench; logic bench, reset test and ``make train`` (logic notes, The command broadcast and the adjuster's arithmetic)
   * - D1
     - Read as pull-down only, the README's driver fails 100 mV at ss; its eye figures omit the neighbours' aligned switching.
     - medium
     - README: the push-pull driver; README and datasheet: the aligned neighbours.
     - ``tests/test_datasheet.py``; the README's words untested
