Logic registers and sequences
=============================

The logic of the slice (``rtl/``) runs on the 750 MHz word clock ``clk_i``. It is built as 16 bit slices (``dq_bit``) and one control (``fundq_logic``). A bit slice holds what exists once a DQ bit: its strobe FIFO from its own ``ck8`` into the word clock, the PRBS7 checker of its two slicers, the offset search of its two slicers, its deskew runs, and its own registers (its delay code, deskew result and trims). The control holds the register block, one PRBS7 generator shared by the 16 DQ bits (each bit reads the sequence 8 bits further on), the 16:8 serializers on ``clk_fast_i``, the sequencers for ZQ calibration, offset calibration, deskew and idle and wake, and the error count.

Every signal between the control and a bit is registered at the bit's edge, in and out. The control registers each command as it will stand in the next cycle and broadcasts it from that flop across the row, so every bit acts one cycle after the control's own state. The bit returns flags from registers loaded with their next values, and the control reads each two cycles after the command that it answers. Every output to the analog side comes from a flop, never from a decode of a state, because a decode that glitches while the strobe runs can clear div8 or the gate (``python3 -m fundq.outputs`` checks this on the synthesised netlist).

You drive the logic through a plain register port: ``reg_we_i`` writes ``reg_wdata_i`` to ``reg_addr_i`` on a rising edge of ``clk_i``, and ``reg_rdata_o`` shows the register at ``reg_addr_i`` three cycles later (the address is registered twice and the read data once, and a bit's register comes through the bit's own input and output registers). Held on one address, it shows that register's value of the cycle before each edge, or of the cycle two before for a bit's register. A write to a bit's register (BIT_b, TRIM_b) takes effect a cycle later than one to the control's.

A cold start is a write of ``train_start`` to CTRL, a wait until STATUS ``busy`` falls, a check of ``train_done``, ``cal_fail``, ``timeout`` and ``deskew_fail``, and a write of ``traffic_en``. Every wait of the sequencers has a time-out from a register, and a sequence that runs into one sets ``timeout``.

Register map
------------

Addresses are word addresses. Fields not listed read 0 and ignore writes. Cycles are cycles of ``clk_i`` (1.333 ns), the time registers hold 16 bits and the word counts 8.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 10 56

   * - address
     - name
     - bits
     - reset
     - function
   * - 0x00
     - CTRL
     - [0] [1] [2] [3] [5:4] [6]
     - 0
     - ``train_start``, ``idle_req`` and ``wake_req`` start their sequence and clear themselves (they read 0). ``traffic_en`` sends PRBS7 on every DQ bit after training and counts its errors in ERR_COUNT. ``tap`` is the post-cursor tap in legs (``tap_o``). ``odd_hold`` keeps every adjuster at mid-scale through deskew, which then centres both slicers of a bit together on one delay code.
   * - 0x01
     - STATUS (RO)
     - [9:0]
     - 0
     - [0] busy (training), [1] train_done, [2] cal_fail, [3] timeout, [4] zq_sat, [5] extra_edge, [6] idle, [7] wake_done, [8] deskew_fail, [9] checker_locked (all 16 checkers).
   * - 0x02
     - ZQ_CODES
     - [5:0] [13:8]
     - 32, 32
     - Pull-up and pull-down leg codes (``code_pu_o``, ``code_pd_o``). ZQ calibration writes them. You can write a forced code, which holds until the next training.
   * - 0x03
     - VREF_CODE (RO)
     - [5:0]
     - 32
     - The Vref code, read from the Vref table at the current ZQ codes (``vref_code_o``).
   * - 0x04
     - ZQ_STEP_WAIT
     - [15:0]
     - 38
     - Cycles between a replica code change and the comparator sample (50 ns). It must cover the replica's settling and the two-flop synchroniser on ``zq_cmp_i``.
   * - 0x05
     - ZQ_TIMEOUT
     - [15:0]
     - 15000
     - Cycles from the start of ZQ calibration to its time-out (20 µs).
   * - 0x06
     - OFFSET_WORDS
     - [7:0]
     - 64
     - Words counted per comparator and step of offset calibration (1 to 255).
   * - 0x07
     - DESKEW_WORDS
     - [7:0]
     - 32
     - Words checked per bit at each delay code (1 to 255).
   * - 0x08
     - SETTLE_WAIT
     - [15:0]
     - 4
     - Cycles after a trim write, a delay code write with its div8 restart, or ``dqs_rx`` enable at wake, before words are used.
   * - 0x09
     - WAKE_TIMEOUT
     - [15:0]
     - 60
     - Cycles from ``wake_req`` to the time-out of the wake (80 ns).
   * - 0x0A
     - TRAIN_TIMEOUT
     - [15:0]
     - 45000
     - Cycles from ``train_start`` to the time-out of the training (60 µs).
   * - 0x0B
     - ERR_COUNT (RO)
     - [31:0]
     - 0
     - PRBS7 bit errors of all 16 bits since ``traffic_en`` was last set. It stops counting at 2^32 - 512 or above, so it never wraps.
   * - 0x0C
     - TRAIN_CYCLES (RO)
     - [31:0]
     - 0
     - Cycles of the last training, counted from the cycle after the CTRL write.
   * - 0x0D
     - WAKE_CYCLES (RO)
     - [31:0]
     - 0
     - Cycles from the cycle after the ``wake_req`` write to the cycle in which the last bit delivered its first error-free word.
   * - 0x0E
     - MIN_RUN
     - [6:0]
     - 20
     - Shortest error-free run of delay codes that counts as 0.5 UI. The logic takes the width from this register only, so you write it from the delay table of the corner.
   * - 0x0F
     - FLUSH_WORDS
     - [7:0]
     - 8
     - Filler words sent with DQS running before DQS parks at idle, and words waited after that before the gate closes.
   * - 0x10 + b
     - BIT_b
     - [6:0] [12:8] [21:16] [22] [31:24]
     - 0
     - Delay code of bit b (``delay_code_o[b]``, writable for a forced code while the slice is not trained and deskew is not running; a write at other times is refused, because a jump of the code under the running strobe can cut a pulse in the line and nothing would restart div8), latency slip in bits (0 to 15), deskew run width in codes (saturates at 63), run found, and the whole latency in bits. Deskew sweeps the delay code in this register and leaves it at the bit's centre, and writes the other four when it ends. A training stopped by its time-out during deskew leaves the code where the sweep stood.
   * - 0x20 + b
     - TRIM_b
     - [6:0] [14:8] [19:16]
     - 0, 0, 8
     - Even and odd slicer trims of bit b (``trim_o[b][0]``, ``trim_o[b][1]``), sign in bit 6, writable, and the duty-cycle adjuster code of bit b (``dca_code_o[b]``). Code 8 places the odd slicer's clock edge as the even one's, and each code below or above moves it about 1.6 ps (tt) earlier or later. A write sets all three fields. The adjuster field takes a write only while deskew is not running, and deskew sets it.
   * - 0x30
     - ZQ_TRIM
     - [6:0]
     - 0
     - Trim of the ZQ comparator (``zq_trim_o``), writable.
   * - 0x31 to 0x40
     - VREF_TABLE_i
     - [5:0]
     - 32
     - The Vref table, entry i = 4 pu[5:4] + pd[5:4].
   * - 0x50 + b
     - WORDS_b (RO)
     - [15:0]
     - 0
     - Words that bit b checked while the trained link counts errors (``traffic_en`` set and the link active), since ``traffic_en`` was last set. It stops at 65535. A bit whose strobe stops checks no word, so its error count stays 0 while this count stands still; you read every bit's count with ERR_COUNT.

The Vref table
--------------

The Vref code is read from a 16-entry table indexed by the two upper bits of the pull-up code and the two upper bits of the pull-down code, so the code follows the corner that the calibrated codes show. Every entry resets to 32, the ladder tap nearest 0.7 VDDQ. You write the table from the characterisation of the corner (the DAC's output against code and the low level of the driver against the termination at each pair of code ranges). ``vref_code_o`` comes from a flop loaded from the table at the codes, so it changes a cycle after them.

Training
--------

Training runs ZQ calibration, then offset calibration, then ZQ calibration again with the ZQ comparator trimmed, then deskew. It stops at the first step that fails, and TRAIN_TIMEOUT stops it wherever it is.

ZQ calibration drives ``zq_phase_o``, ``zq_code_o`` and ``zq_swap_o`` and reads ``zq_cmp_i`` through a two-flop synchroniser. In phase 0 the pull-up replica is searched against the 240 Ω reference. A high node means that the pull-up is too strong, so the trial bit is dropped. In phase 1 the pull-down replica is searched against the pull-up replica at the calibrated pull-up code, which is written to ZQ_CODES at the end of phase 0 and so is on ``code_pu_o``. There a high node means that the pull-down is too weak, so the bit is kept. Each phase makes one 6-step binary search with the comparator straight (code a) and one with its inputs swapped (code b), reading ``zq_cmp_i`` XOR ``zq_swap_o``, and takes (a + b + 1) >> 1. A result of 0 or 63 sets ``zq_sat`` and repeats the two searches of that phase. When ZQ_TIMEOUT expires first, ``cal_fail`` and ``timeout`` are both set and training ends with the drivers off (ZQ's done registers on the same edge as the two flags, so training never reads done without them), so an open reference (code 0 in every search) ends with all three flags. The second calibration runs after offset calibration has written ZQ_TRIM, with DQS still toggling and the cal switches open. It is needed because the chopped pair cancels the comparator's offset only to first order: the node's voltage bends against the code, and an untrimmed offset of 30 mV leaves both codes three steps off (logic notes).

Offset calibration turns off the DQ legs and the DQ termination (``dq_drive_en_o`` and ``dq_odt_en_o`` low), keeps DQS toggling, enables ``dqs_rx_en_o`` and ``dqs_gate_o``, restarts every div8 and closes every cal switch (``cal_o``). Every ``div_en_o`` stays low for 6 cycles from the start of DQS, because the first strobe edge reaches div8 about 2.8 cycles after DQS starts, and div8 takes its enable on its own strobe. It then searches all 32 slicers and the ZQ comparator at once. Step 0 reads the ones rate at trim 0 and sets the sign to 0 when the rate is above one half. Steps 1 to 6 try magnitude bits 5 to 0 and keep a bit when the rate stays on the side of step 0. Each step waits SETTLE_WAIT cycles and then counts OFFSET_WORDS words of each bit (8 decisions of each slicer a word) and OFFSET_WORDS samples of ``zq_cmp_i`` (one a cycle). The trims on ``trim_o`` and ``zq_trim_o`` are always the registers': offset calibration loads its trial trims into each bit's TRIM and the control's ZQ_TRIM every cycle until the second ZQ calibration ends, so a trial reaches the slicers a cycle after it is set, and each step waits one cycle more than SETTLE_WAIT for it. SETTLE_WAIT must cover the receive path from the slicer to the checker, about four words, because words counted before that carry the previous trial trim. A comparator's count is its ones less its zeros, so the field's 255 words fit in 11 bits.

Deskew sends PRBS7 on every bit and sweeps the delay code of all bits together from 0 to 127, each bit in its own BIT_b register. At each code it holds ``div_en_o`` low for 2 cycles, raises it, holds the FIFOs in restart for SETTLE_WAIT cycles, seeds every checker from its first fresh word and checks DESKEW_WORDS words. A code passes for a bit when both the even and the odd slicer are error-free. Every adjuster stands at code 8 through the sweep. The result of a bit is the centre of its widest run of passing codes that starts after code 0 and ends before code 127 (the lower of the two middle codes when the width is even). ``deskew_fail`` is set when a bit has no such run of at least MIN_RUN codes. Before the sweep, every bit's code steps down to 0 one code a cycle, because a new training finds the strobe running at the last training's codes. Each slicer's own bits also follow the PRBS7 recurrence, so each bit checks the even and the odd bits of its words against their own past as well. This check needs no seed, so an error of one slicer never shows on the other, and it gives each slicer its own run of passing codes: the one that holds the bit's widest run. Unless ``odd_hold`` is set, the bit's result is then the centre of the even slicer's run, and its adjuster code is 8 plus 5/8 of the odd run's centre less the even run's centre in half codes, rounded and held to 0 to 15 (one delay code is 1.18 to 1.21 adjuster steps at tt, ss and ff). A split that would need more than two codes beyond that range pairs the runs of different UIs, and the bit then keeps the centre of its own run with the adjuster at 8. Deskew then walks every bit's code from 127 to its own centre one code a cycle, so that no strobe pulse in the line is cut short, restarts div8 once more, seeds the checkers, checks DESKEW_WORDS more words and measures the latency there, so the slip belongs to the final code's own restart. Errors in that check also set ``deskew_fail``.

Bit order and latency
---------------------

Bit b of the slice sends PRBS7 (x^7 + x^6 + 1, seed 0x7F) started 8 b bits into the common sequence, word bit 0 first. The checker of a bit seeds its state from bits 0 to 6 of a received word. After that its state steps one word every cycle, like the generator's, so a word that comes late is an error and never a new lock. A seed of seven zeros is no PRBS7 state (a stuck-low input), and every bit compared after it counts as an error. Once trained, the checkers are never seeded again.

The latency L is the number of bits between the generator's word and the word checked in the same cycle. It is found by stepping a copy of the checker's state one bit a cycle until it meets the generator's state, which gives L modulo 127. The logic reads L in the window 64 to 190 bits, which covers the path from the generator through the serializers, the channel, demux8 and the FIFO. The slip is L modulo 16, the bit of the transmitted word at which each received word starts, counted back from its end. A div8 restart moves it in steps of 2.

ERR_COUNT counts only words whose bits all left the transmitter as PRBS7, found by delaying the transmit flag by L. A word's errors reach it three cycles after the word is checked (a pipeline of three registers: each bit's count, the sums of four bits, and the word's total).

Idle and wake
-------------

After training the link is active: DQS toggles, every div8 runs, and DQ sends PRBS7 when ``traffic_en`` is set and filler words (all ones) when it is not. An ``idle_req`` sends FLUSH_WORDS filler words with DQS toggling, so the slicers, demux8 and the FIFOs are flushed. DQS then parks on a word boundary (``dqs_byte_o`` 0x00, DQS low and DQSB high). After FLUSH_WORDS more cycles the gate closes, ``dqs_rx_en_o`` and ``dq_drive_en_o`` fall and ``idle`` is set. The codes, the trims and the checkers' states are held, and ``div_en_o`` stays high, so every div8 keeps its count and is not restarted at wake.

A ``wake_req`` enables ``dqs_rx`` and DQ with DQS still parked. After SETTLE_WAIT cycles the gate opens on the parked strobe, DQS starts toggling on a word boundary with PRBS7 on DQ, and the FIFOs read on at the stored latency. The wake ends when every bit has delivered one word that is error-free at the stored latency (each bit's flag a cycle after its check, through the bit's output register), which sets ``wake_done`` and fixes WAKE_CYCLES. A word that is error-free only at L - 2 or L + 2 bits (one strobe cycle) shows an extra strobe edge and sets ``extra_edge``. WAKE_TIMEOUT ends a wake that has not finished, sets ``timeout`` and leaves the link running, and you then train again. A new training clears ``wake_done``, ``extra_edge`` and the wake's ``timeout``.

Port use
--------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - port
     - use
   * - ``tx_byte_o[b]``
     - On ``clk_fast_i``. Byte w[7:0] is launched on the fast edge in the middle of the word and w[15:8] on the next edge, which is shared with ``clk_i``.
   * - ``dqs_byte_o``
     - 0x55 while DQS toggles, 0x00 while it is parked.
   * - ``div_en_o[b]``
     - Low for 2 cycles at each div8 restart. It also holds the FIFO write side of bit b in reset, because ``ck8_i[b]`` does not run then.
   * - ``ck8_i[b]``, ``rx_word_i[b]``
     - The word is taken on every rising edge of ``ck8_i[b]``.
   * - ``rx_valid_o[b]``
     - High in each cycle in which the FIFO of bit b hands a word to the checker (debug).

Hazards
-------

A FIFO starts reading once it holds two words and then reads every cycle, so its latency is set when it starts. During training each start is followed by the latency measurement. Once trained the FIFO is never restarted: it skips one read for every word that was sent with DQS parked, at the stored latency, so after a wake it reads on at exactly the latency of training, wherever ``ck8`` falls against ``clk_i``. A read that finds the FIFO empty or overfull restarts it, and the wake then times out unless the strobe came back at its latency.

Verification
------------

The unit testbenches in ``tb/unit`` run in Icarus from ``tests/test_rtl_units.py``: the generator against ``fundq/prbs.py`` (64 words of bits 0 and 3), the checker with 1 even and 3 odd errors, a known latency of 37 bits, the stream 2 bits early and late and a stuck-low input, ZQ calibration with offsets of both signs in both phases and with an open reference, offset calibration on 33 comparators whose trip points take both signs and both ends of the range, and the FIFO between unrelated clocks, across a restart and across a parked ck8 with its reads skipped. ``python3 -m fundq.reset`` runs the reset test in ``tb/reset``, and ``tests/test_reset.py`` shows that it counts an unreset register. ``tb/unit/loopback_tb.sv`` closes the logic around a simple digital model of the strobe path for a whole training, traffic, idle and wake. It is a bring-up aid with a coarse model, not the logic bench.
