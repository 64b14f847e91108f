Real-number model
=================

The model is the 16-bit slice written in real-number SystemVerilog, one module a block, in ``model/``. It runs in Verilator around the logic (``rtl/``), so that the logic's training, idle and wake sequences close their loops on a model of the transmitter, the channel and the receiver. Every block reads its figures from the corner's parameter file, ``model/params/CORNER.txt``, which the characterisation writes from transistor runs at that corner. Figures that come from the model are model figures, not schematic ones.

The model does not integrate waveforms. At every slicer clock edge it computes the pad voltage from the pulse tables and the bits already launched, which keeps a 10 µs training run to a few CPU seconds.

Blocks
------

.. list-table::
   :header-rows: 1

   * - model
     - circuit
     - equation or rule
   * - ``driver_leg_model``
     - driver_leg_pd, driver_leg_pu
     - leg conductance g = G(code) from ``leg_pd_g_s`` or ``leg_pu_g_s``
   * - ``ser_model``
     - ser2to1, ser4to1
     - bit i of the byte on a ``clk_fast`` rising edge is launched 10 + i UI later, with a uniform jitter of ``ser_jitter_pp_ps`` peak to peak
   * - ``channel_model``
     - driver, channel, pads, termination
     - v(t) = high_v + s × Σ w_n p(t − t_n) + the same sums of both neighbours with ``xtalk_near_v`` and ``xtalk_far_v``
   * - ``zq_model``
     - ZQ replica legs and comparator
     - phase 0: v = VDDQ g_pu / (g_pu + 1/R_ref), phase 1: v = VDDQ g_pu,cal / (g_pu,cal + g_pd), compared with VDDQ/2
   * - ``vref_dac_model``
     - vref_dac
     - vref = ``vref_v``\ [code]
   * - ``slicer_model``
     - slicer
     - q = (inp − inm + noise > trip), trip = ``slicer_offset_v`` + ``trim_v``\ [t + 63]
   * - ``dqs_rx_model``
     - dqs_rx and the strobe gate
     - the strobe follows the DQS crossings once ``dqs_settle_ns`` has passed after enable, and the gate passes it to div8 and demux8; the bench can add one whole extra strobe cycle on the parked strobe, 100 ps after the gate opens
   * - ``delay_line_model``
     - delay_line
     - a rising edge is delayed by ``strobe_even_ps``\ [code], a falling edge by ``strobe_odd_ps``\ [code]
   * - ``div8_model``
     - div8
     - the first ck8 edge comes ``div8_restart_cycles`` strobe rises after the enable is seen high, then every eighth rise, ``div8_ck8_ps`` after the strobe, and an early copy for demux8 leads it by one rise with the same delay
   * - ``demux8_model``
     - demux8
     - samples div8's early ck8 on the falling edge of ``cks`` (the strobe's rising edge), retimes it onto the falling edge of its own clock one UI less ``demux8_margin_ps`` after the strobe, shifts on that edge, and loads the word on the next rising edge once the retimed ck8 has been seen to fall
   * - ``fundq_slice_model``
     - the slice
     - 16 DQ bits and the strobe path, with the ports of ``fundq_logic`` turned around

In the channel equation, t_n is the launch of UI n at the transmit pad and w_n the share of the six driving legs that pull down in UI n. With m legs on the post-cursor tap, w_n = ((6 − m) d_n + m h_(n−1)) / 6, where d_n is 1 for a low bit and h_(n−1) is 1 when the bit before was high. The pulse tables are taken to be characterised at the leg codes nearest ``zq_ref_ohm``, so at other codes the sums are scaled by the POD divider, s = S(code_pd, code_pu) / S(nominal), where S = VDDQ × 6 g_pd / (6 g_pd + 4 g_pu). With the termination off, g_pu is taken as zero. Bit b takes its near neighbour's crosstalk from bit b − 1 and its far neighbour's from bit b + 1, and the outer bits have one neighbour.

The DQS pair sees the same pulse without crosstalk. Its rising crossing after the launch of a high bit is found once from the pulse table with the toggling 1010 pattern, and every strobe edge is placed at that offset after its launch. The first edge after a park is placed the same way, although the real channel would move it by a few picoseconds. The strobe's duty-cycle error has no entry of its own, because the two strobe tables already run from the pad crossings through dqs_rx. The blocks bench prints it as ``dqs_dcd_ps`` when the strobe has settled, and prints none when it has not.

div8 gives demux8 an early copy of ck8, one strobe cycle ahead, from its counter. Both demux8 sample it on the strobe's rising edge, a whole strobe period after div8 launched it, and retime that sample onto their own falling edge, so the words load on the same edges as before. The retiming, not ``div8_ck8_ps``, therefore decides which strobe edge sees a ck8 change. The characterisation shortens the strobe's high time in the div8 and demux8 testbench, in a bisection down to 2 ps, until the words part, and writes the distance of that edge from half a strobe period as ``demux8_margin_ps``. The model's demux8 passes its ck8 sample to the falling clock at that edge, so the even and odd words part in the model when the strobe's falling edge comes earlier than in the circuit. A negative margin parts them at every code, which is the ck8 race of the bit-order table.

The comparator's swap exchanges its inputs, so its output is inverted while ``zq_swap`` is high and its offset acts on the other side. With ``cal`` high every slicer and the ZQ comparator see a zero input. Every slicer adds 1 mV rms of Gaussian noise to its input, seeded from the run's seed and the slicer's place, so that offset calibration sees a ones rate between 0 and 1 near the trip point.

Assertions
----------

Each block model asserts what its transistors must hold. A violated assertion prints its name, the model time and what was seen, for its first three occurrences, and the run goes on, so that training still ends with its figures. Every case of the logic bench and every training run ends with the check ``model_assertions``, which fails when any assertion fired, so a violation fails the logic bench and the blocks bench's ``training_checks`` row.

.. list-table::
   :header-rows: 1

   * - assertion
     - holds when
     - from
   * - ``delay_line.min_pulse``
     - every output pulse of the line, high and low, on both outputs, is at least ``delay_min_pulse_ps`` wide
     - the narrowest of 24, 32, 40, 48 and 56 ps from which every wider pulse reaches both outputs of the lane's line at code 127 (``benches/char_line_pulse.sp``)
   * - ``dqs_rx.settled_before_use``
     - the gate opens with a div8 enabled only once ``dqs_settle_ns`` has passed since the receiver's enable
     - the strobe path's characterisation
   * - ``div8.restart_seen``
     - the enable was low over at least one rising strobe edge before it rises, because div8 takes its enable through two flops on its own strobe
     - the circuit
   * - ``demux8.ck8_clear``
     - div8's early ck8 changes at least 10 ps away from the falling ``cks`` on which demux8 samples it (with ``cks`` made late at ff, p0 still took the old value when ck8 moved 0.9 ps after it)
     - the div8 and demux8 testbench
   * - ``demux8.retime_clear``
     - the retimed ck8 sample reaches the falling clock at least 1 ps away from it, half the 2 ps step of the search that finds ``demux8_margin_ps``
     - the div8 and demux8 characterisation
   * - ``slicer.clock_phase``
     - each phase of the slicer's clock is at least 0.75 UI, because the trip tables were measured with phases of one UI
     - the slicer characterisation
   * - ``ser.phase_order``
     - every byte is launched 8 UI after the one before, within 1 ps, because the 2:1 and 4:1 stages take their phases from the 1.5 GHz clock and the channel counts UIs on an unbroken grid
     - the circuit
   * - ``driver_leg.pu_pd_overlap``
     - no leg has its pull-up and its pull-down switched on at once
     - the circuit
   * - ``driver_leg.code_range``
     - the leg's code is 0 to 63
     - the leg tables
   * - ``vref_dac.settled_before_use``
     - no slicer clock edge with ``cal`` low comes before vref has settled to half an LSB, with the ladder's output followed as one pole of 310 ns, so that a step of n codes takes 310 ns × ln(2n)
     - transients of the vref_dac circuit alone at ss, 215 to 1364 ns for steps of 1 to 63 codes down to code 0, the slowest pole taken at every corner (model notes)
   * - ``zq.cmp_settled``
     - inside a search, the replica moves no sooner than 0.5 ns plus two word cycles after the last change of the comparator's inputs
     - a transient of the pull-up leg on the pad against 240 Ω (within 1 mV 161 ps after a code step at ss, model notes), and the comparator's next decision at 6 GHz with its 55 ps from clock to output at ss
   * - ``zq.code_range``
     - the replica's code is 0 to 63
     - the leg tables
   * - ``slice.code_range``
     - the tap is 0 to 2, every leg and Vref code 0 to 63, every delay code 0 to 127 and every trim −63 to +63
     - the tables and the driver's settings

The slice turns on the transmitter's pull-downs with ``dq_drive_en``, the far end's pull-ups with ``dq_odt_en``, and the ZQ replica's pull-up in phase 0 and its pull-down in phase 1. The model's transmitter pulls down only, as the channel equation above does, so none of these legs can overlap as the slice drives them. The assertion guards the wiring of any new leg.

Every slicer decides on one edge of its bit's strobe, the even slicer on the rising and the odd slicer on the falling edge, so the reference DAC's model counts every edge of every bit's slicer clock as a use of vref. With ``cal`` high both slicer inputs are tied to vref, and such edges do not count.

The model cannot see which reading of the ZQ comparator the logic uses. The logic reads the comparator through a two-flop synchroniser on the word clock and moves the replica only after a reading, so the reading behind a move was taken at least two word cycles (2.67 ns) before it. The comparator's inputs are the replica's code, phase and swap, its trim, ``cal`` and the calibrated pull-up. The logic parks the replica at code 0, so a move from code 0 starts a search and is not judged. A move less than two word cycles after the last change cannot rest on a reading of that step, and is the search's time-out, so it is not judged either.

The slice's ports are as wide as their tables, so only the tap, whose field also holds 3, can leave its range there. The leg and ZQ models take their codes as integers and check them, so that a testbench that drives a block alone is checked too.

``tb/model/block_assertions_tb.sv`` drives the block models directly, with a slice of two bits for the slice's own assertion. Its clean case runs the strobe path from DQS to ck8, twelve bytes through the serializer and a ZQ search in steps of 4 ns, and fires none. Each other case breaks one rule and fires that assertion alone (``tests/test_model_assertions.py``).

.. list-table::
   :header-rows: 1

   * - case
     - what it does
     - fires
   * - ``narrow_pulse``
     - a 10 ps pulse into the delay line
     - ``delay_line.min_pulse``
   * - ``early_use``
     - gate and div8 take the strobe 100 ps after the receiver's enable
     - ``dqs_rx.settled_before_use``
   * - ``restart_unseen``
     - div8's enable low and high again with the strobe stopped
     - ``div8.restart_seen``
   * - ``ck8_at_edge``
     - ck8 moves 2 ps after demux8 samples it
     - ``demux8.ck8_clear``
   * - ``short_high``
     - demux8's clock high for 24 ps, half a picosecond past the retiming at a 60 ps margin
     - ``demux8.retime_clear``
   * - ``short_phase``
     - a 30 ps decision phase at the slicer
     - ``slicer.clock_phase``
   * - ``late_byte``
     - one edge of the 1.5 GHz clock a UI late
     - ``ser.phase_order``
   * - ``leg_overlap``
     - a leg's pull-down switched on while its pull-up is on
     - ``driver_leg.pu_pd_overlap``
   * - ``leg_code``
     - a leg at code 64
     - ``driver_leg.code_range``
   * - ``vref_unsettled``
     - a slicer decision 1 ns after the Vref code moved
     - ``vref_dac.settled_before_use``
   * - ``zq_early_read``
     - a replica move 3 ns after the one before, which puts the reading 0.33 ns after it
     - ``zq.cmp_settled``
   * - ``zq_trim_in_search``
     - the comparator's trim written inside a search, and the replica moved 3 ns later
     - ``zq.cmp_settled``
   * - ``zq_code``
     - the replica at code 64
     - ``zq.code_range``
   * - ``bad_tap``
     - the slice's tap at 3
     - ``slice.code_range``

The assertions found two faults of the training, both mended in the logic. div8's first enable came 1.3 ns before the first strobe edge reached it, so the transistor div8 would have kept the count it powered up with. Its enable now stays low for four words more (``STROBE_START_WORDS``), the strobe's 3.7 ns from its start to div8 at tt and a word to spare. Deskew jumped every code from 127 to its centre under the running strobe, which cut one pulse of both clocks to −125 ps at tt. It now walks each code to its centre one code a word, which adds at most 127 words (0.17 µs) to training.

Parameters
----------

The file holds one entry a line as ``name index value``, and lines that start with ``#`` are comments. The names, their indices and units are those of the characterisation's file. You can check a file on its own with ``fundq.model.check_params(path, folder)``. The reader (``fundq_params.sv``) stops the run with an error in any of these cases:

- a line that is not a name, an integer index and a number;
- an unknown name, an index out of range, or an entry given twice;
- a name or a table entry that is missing, or pulse tables of different lengths;
- a leg, trim or reference table that is not monotonic rising;
- a trim table that is not 0 at code 0, a UI other than 83.333 ps, or a non-positive supply, reference resistor, pulse step, high level, narrowest line pulse or strobe delay.

The strobe tables are not required to be monotonic, because the delay bench judges that row and the model must show a faulty line as it is.

Logic bench
-----------

``python3 -m fundq.model logic`` builds the bench in ``tb/logic/`` with Verilator and runs every case on ``model/params/tt.txt``. Give ``--params FILE`` to run on another file. With ``--all-corners`` the phase sweep also runs on ``ss.txt`` and ``ff.txt`` where they are committed, which adds about 40 CPU seconds a corner, beyond the bench's budget. The bench prints each check as it runs on stderr, then the case list with every miss by name, and ``failures``, ``checks``, ``open_reference_flagged`` and ``cpu_s``. It exits non-zero when the build or a run fails. A run that reaches twice the longest register time-out in model time (120 µs at the defaults) stops itself and counts a failure.

.. list-table::
   :header-rows: 1

   * - case
     - what it does
     - passes when
   * - cold
     - trains from reset at the default registers, runs PRBS7 traffic, goes idle, makes the strobe path 10 ps faster, wakes, then idles and wakes once more with one extra strobe cycle through the gate
     - training ends without a flag, every bit got words during offset calibration, the ZQ pull-up code is within one code of the one nearest 240 Ω and the pull-down within one of the one nearest the calibrated pull-up, every trim leaves at most one trim step of offset plus the 1 mV of slicer noise, every slicer samples within 0.1 UI of its eye centre, 256 words of traffic and 64 words after the wake are error-free, every bit delivered the UI sent before idle_req, and the extra edge sets extra_edge
   * - open_reference
     - trains with the ZQ reference disconnected
     - cal_fail and timeout are both set, at the ZQ time-out and well before the training time-out
   * - saturated
     - trains with the pull-up table scaled so that code 63 is 20 % weaker than 240 Ω
     - zq_sat is set before any time-out
   * - phase_CORNER_k
     - trains with every strobe delay shifted by k/8 UI, k = 0 to 7, with DESKEW_WORDS at 8
     - training ends without a flag and every slicer samples within 0.1 UI of its eye centre

The eye centre is found by the model on the bit's own PRBS7 traffic and its neighbours', without jitter or noise, at the slicer's threshold (vref plus its trimmed trip point). Every bit whose pulse has begun by the sampling phase counts, the later bits as well as the earlier ones, as in the pad voltage that the slicers sample. The centre of the widest open run of 2 ps sampling phases is taken, and the distance is folded into one UI. ``open_reference_flagged`` is 1 only when both flags are set and the run ended by the ZQ time-out.

Results
-------

These are model figures from one run of ``python3 -m fundq.model logic --all-corners`` (seed 3, tap 1) on commit 947eab7, with ``model/params/tt.txt``, ``ss.txt`` and ``ff.txt`` as committed in 0c24047; the cold-training figures are those of the typical file, and the codes those of ``python3 -m fundq.model train --seed 3`` on the same commit. The run assumes 1 mV rms of slicer noise and the serializer jitter of the file (2.8 ps peak to peak at tt, uniform), and no other random jitter.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - checks, failures
     - 160, 0 (64 of them on the typical file, which the logic bench runs alone), no assertion fired
   * - open_reference_flagged
     - 1
   * - cold training of 16 bits
     - 11.52 µs, with ZQ calibrated twice
   * - wake to the first error-free word
     - 22.7 ns, read from STATUS every cycle (the registered read data adds a word)
   * - ZQ codes, pull-up and pull-down
     - 22 and 24
   * - reference code
     - 32
   * - slicer trims, even and odd
     - −8 and −9
   * - delay code
     - 19 on 12 bits, 20 on 1 and 105 on 3 (one UI later: deskew takes the widest run, logic notes)
   * - worst sampling point from the eye centre, cold training
     - 1.8 ps (0.022 UI)
   * - worst sampling point over the code-0 phase sweep
     - 3.1 ps at tt, 5.3 ps at ss, 3.0 ps at ff (0.064 UI at most)
   * - CPU time, including the Verilator build
     - 104.6 s for the three files as the run prints it, on a machine shared with a CI run; the typical file alone takes about 115 s in the logic bench

Training and replay
-------------------

``python3 -m fundq.model train --seed 3`` (or ``make train SEED=3``) trains once, wakes once and prints every code with the training and wake times in model time. From Python, ``fundq.model.train(params, folder, seed)`` returns the same figures as a dict, with the flags set and ``bound`` = 1 when the run ended at its bound.

``fundq.model.replay(params, folder, victim, near, far, phase_ps, code_pd, code_pu, tap)`` returns the model's receive-pad voltage every 1 ps for the lane's exact bits, with bit n launched at phase_ps + n UI. It uses the same channel module as the bench, without jitter, so that you can measure its eye with ``fundq.eye`` beside the transistor lane's. The model's eye is an estimate that assumes no random jitter and no noise.

``fundq.model.eye(params, folder, threshold_v, code_pd, code_pu, tap)`` returns the centre and width in picoseconds of the eye that the logic bench judges against, on the replay's victim at one threshold, or None when the eye is closed.

The tests in ``tests/test_model.py`` run the reader on broken files, and check the pulse sum, the POD divider and the post-cursor tap against hand-computed voltages on the box-shaped tables of ``tests/cases/model_params_simple.txt``. They check the eye's centre and width on a pulse with a shelf ahead of its main cursor (``model_params_precursor.txt``), where a sum without the later bits is 20 ps off, and on two tables whose notch splits the eye into a wide and a narrow run in either order.
