# OpenROAD flow notes

The logic is built hierarchically, as a multi-bit PHY's logic is: the bit slice `dq_bit` is hardened once through the stock OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow`) on asap7, and the control `fundq_logic` is then built around 16 instances of it (`g_bit[0].u_bit` to `g_bit[15].u_bit`), in one row in the order of the pads. `make flow` (or `python3 -m fundq.flow`) runs the whole build in a build folder of its own (`build/flow`, or `$SIGNOFF_DIR/flow` under signoff), which it empties first, and never writes into `$FLOW_HOME`. `make flow-image` draws the routed top into `doc/logic_layout.png` with `flow/layout_image.py`.

| file | contents |
|---|---|
| `flow/config.mk` | the top's configuration (BLOCKS = dq_bit) |
| `flow/constraint.sdc`, `flow/io.tcl`, `flow/macro_placement.tcl` | the top's constraints, pin edges and row of bits |
| `flow/dq_bit/config.mk` | the bit's configuration, read by the flow's own block rule |
| `flow/dq_bit/constraint.sdc`, `flow/dq_bit/io.tcl` | the bit's constraints and pin edges |
| `flow/corner_sta.tcl` | the bench's timing step, one level at one corner |

## How the bench runs

1. `make build_macros` with the top's configuration: the flow's own block rule takes `dq_bit` from synthesis to its routed, extracted layout and a first pair of models.
2. The abstract step (`do-generate_abstract`) is run again with the bit's configuration, once with `CORNERS=slow` and once with `CORNERS=fast`, so each model is written in a session of its own. The flow's two-corner session writes the fast model with the slow corner's clock-to-output delays, so its own pair is overwritten.
3. The bench compares the two models' clock-to-output tables and fails unless every fast delay is at most 0.8 of the slow one (asap7's fast cells are about twice as fast). It then copies the slow model to `dq_bit_typ.lib`, which the top's synthesis reads. With CORNERS set the flow writes no typical model itself, so the top would fail in synthesis without the copy.
4. `make finish` with the top's configuration. The platform adds the blocks' models to no corner list, so the top's configuration appends them: `SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(ADDITIONAL_SLOW_LIBS)`, the same for fast.
5. `flow/corner_sta.tcl` is run through the flow's `make run` at each level and each corner. It reads that level's `6_final.odb` and `6_final.spef` with that corner's Liberty alone (the bit's model of that corner included at the top) and the level's own SDC, with clocks propagated, and writes `fundq_sta_CORNER.rpt` beside the flow's reports.

The stock flow's own reports (`6_finish.rpt`, `report_worst_slack`) give only the worst slack over both corners, which is why step 5 exists.

## Figures

The bench prints one `name = number` line for each figure.

| figure | read from |
|---|---|
| route_violations | `detailedroute__route__drc_errors` in each level's `logs/asap7/NICKNAME/base/5_2_route.json`, the two summed |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | `worst slack max` and `worst slack min` in each level's `fundq_sta_CORNER.rpt`, scaled by the report's own `time unit` line, the worse of the two levels |
| bit_cells, top_cells | the asap7 cells under the design's `cells` total in each level's `synth_stat.txt` (the top's 16 dq_bit are not counted) |
| bit_instances, top_instances | the `instances` line of each level's corner reports (every instance of the routed database but fill cells) |
| peak_memory_gb | the largest resident set of any of the flow's tools (the bench's `ru_maxrss` and the flow's `Peak memory` lines) |
| cpu_s, wall_s | the bench's own CPU time and its tools', and its wall time |

The nicknames are `fundq_logic_dq_bit` and `fundq_logic`. A report must name its design, its corner, its time unit and its instance count once each, and end with `end of report`. The two corners of a level must count the same instances. At the top, each report must count 16 dq_bit and name, for the bits' inputs and outputs at max and at min, at least one pin that a path reaches (a finite slack on the pin), or the bench fails: without the models in the corner lists every path across a dq_bit pin goes unchecked while the slack rows pass. The top's synthesis must hold exactly 16 dq_bit beside its asap7 cells.

A missing report, a line that does not parse, a report without one of its lines, a model check that fails, a flow that fails, a time-out (45 minutes for the whole run) and a SIGTERM all fail the bench with exit status 1, and it then prints no figure but `cpu_s` and `wall_s`. `tests/test_flow.py` holds the parsers' cases (`tests/cases/flow/`).

The bench also logs on stderr, for each level and corner, the worst path at max and at min that `report_checks` lists in the report: its slack, endpoint, startpoint and path group. These lines are for people and fail nothing, but a run of a planted fault is recorded with them.

## The bit's own bench

`make flow-bit` (or `python3 -m fundq.flow --bit`) builds and times dq_bit alone, as the whole flow builds it, in `build/flow_bit` (or `$SIGNOFF_DIR/flow_bit`), which it empties first. It is the bench that the planted faults of the flow rerun, because it takes about 6 to 7 minutes against the whole flow's 13 to 15.

1. The flow's make with `DESIGN_CONFIG=flow/dq_bit/config.mk` and the target `generate_abstract`, which is what the block rule of `make build_macros` runs. It takes the bit from synthesis to its routed, extracted layout.
2. The bit's two models, each in an abstract session of its own, with the same model check as the whole flow.
3. `flow/corner_sta.tcl` on the bit at the slow and the fast corner.

It prints the bit's own figures, read as in the table above from the bit's folders alone: `route_violations`, `setup_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_slow_ns`, `hold_slack_fast_ns`, `cells`, `instances`, `peak_memory_gb`, `cpu_s` and `wall_s`. It fails as the whole flow's bench does, with a bound of 20 minutes. In `signoff/fundq.toml` it is the bench `flow_bit`, with the rows `flow_bit_violations` (at most 0) and `flow_bit_setup_slow`, `flow_bit_setup_fast`, `flow_bit_hold_slow` and `flow_bit_hold_fast` (at least 0 ns), each at tt only, since the bench times the kit's slow and fast Liberty itself. The whole flow's rows stay on the bench `flow`.

## Floorplan

| level | die, um | placement |
|---|---|---|
| dq_bit | 12.96 x 72, core inset 1.08 | pads' side (rx_word_i, ck8_i, delay_code_o, trim_o, div_en_o, rx_valid_o) on the bottom edge, the control's side on the top edge, routed on M2 to M5 |
| fundq_logic | 226.8 x 97.74, core inset 2.52 and 2.43 | the 16 bits in one row, bit 0 on the left, at a pitch of 13.824 um from x = 3.456 um, y = 4.608 um; the bits' analog ports on the bottom edge under them; the control above the row; M6 and M7 over the bits |

Both die sizes are fixed, so that the top can be planned before the bit is built. The bit's core holds its 2,500 cells (run 15) at 49 % utilization. Every bit's origin is on a grid of 0.576 um, the least common multiple of the track pitches of M3 to M7, so that its pins fall on the top's tracks. The top's inset of about 2.5 um gives room for the BLOCKS grid's ring, which did not fit the default margin (PDN-0351).

## Clocks and constraints

Both SDC files are in ps and fF, with 20 ps of setup and 10 ps of hold uncertainty on every clock, `set_timing_derate -early 0.95` and `-late 1.05`, inputs driven by BUFx4_ASAP7_75t_R and 4 fF on every output.

| level | clock or port | constraint |
|---|---|---|
| top | `clk_i` | 750 MHz word clock, period 1333.333 ps |
| top | `clk_fast_i` | 1.5 GHz, period 666.667 ps, from the same source, rising with `clk_i` on every second edge. No exception, so the serializers' `clk_i` to `clk_fast_i` paths are timed as synchronous. All 17 ser16to8 are in the control, so this crossing never enters a bit. |
| top | `ck8_i[b]`, b = 0 to 15 | 750 MHz, one clock `ck8_b` for each bit's div8, which reaches only its bit; no path runs from `ck8_b` to `clk_i` at this level |
| top | `clk_i` to `ck8_b` | the bits' reset (`u_rst_sync`) into each bit's ck8 reset synchroniser, which the bit's model times against its `ck8_i`: `set_max_delay -ignore_clock_latency` of one word period, `set_false_path -hold` |
| top | `rst_ni`, `zq_cmp_i` | asynchronous, each taken through a synchroniser: input delay 0 on `clk_i`, `set_max_delay -ignore_clock_latency` of half a word period, `set_false_path -hold` |
| top | `reg_we_i`, `reg_addr_i`, `reg_wdata_i` | input delay 400 ps max, 133.3 ps min on `clk_i` (30 % and 10 % of the period) |
| top | `rx_word_i` bits 16 b to 16 b + 15 | input delay 400 ps max, 133.3 ps min on `ck8_b` |
| top | `tx_byte_o`, `dqs_byte_o` | output delay 200 ps max (30 %), 0 min, on `clk_fast_i` |
| top | every other output | output delay 400 ps max (30 %), 0 min, on `clk_i` |
| bit | `clk_i` | 750 MHz, period 1333.333 ps, the same net as the top's `clk_i` |
| bit | `ck8_i` | 750 MHz, period 1333.333 ps, asynchronous to `clk_i` |
| bit | `ck8_i` to `clk_i` | the strobe FIFO's Gray write pointer into its sync_2ff, and the word memory read two synchroniser flops after the write: `set_max_delay -ignore_clock_latency` of one word period, `set_false_path -hold` |
| bit | `clk_i` to `ck8_i` | div_en into the write side's reset synchroniser: the same bound, no hold check |
| bit | `rst_ni` | asynchronous reset, released through a synchroniser in each domain: input delay 0 on `clk_i`, `set_max_delay -ignore_clock_latency` of half a word period, `set_false_path -hold` |
| bit | `rx_word_i` | input delay 400 ps max, 133.3 ps min on `ck8_i` |
| bit | every other input | input delay 400 ps max, 133.3 ps min on `clk_i` (the control's logic and the top's wire) |
| bit | every output | output delay 400 ps max, 0 min, on `clk_i` |

The bit's model holds only setup, hold and clock-to-output arcs and the clock pins' insertion delays, because every signal between the control and a bit is registered at the bit's edge. The paths between the control and the bits are timed at the top, with the models of the corner in use.

## Settings

Settings of both levels unless the level is named.

| variable | value | why |
|---|---|---|
| BLOCKS (top) | dq_bit | the flow's own hierarchical build, with the bit's configuration in `flow/dq_bit/config.mk` |
| DESIGN_NICKNAME | fundq_logic (top), fundq_logic_dq_bit (bit) | the flow names the block's folders after the top's nickname before it sets its default, and passes no nickname to a block's own configuration |
| SYNTH_HDL_FRONTEND | slang | Yosys's built-in read_slang, the package first, then the other `rtl/*.sv`; at the top the flow black-boxes dq_bit from its model |
| CORNER | WC | synthesis maps to the slow Liberty (the platform's default is the fast one) |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES), with $(ADDITIONAL_SLOW_LIBS) and $(ADDITIONAL_FAST_LIBS) at the top | timing repair, hold included, sees both corners, and at the top the bits' arcs too |
| PDN_TCL | BLOCK_grid_strategy.tcl (bit), BLOCKS_grid_strategy.tcl (top) | the platform's grids for a block (M5 pins) and for a top with blocks (M6 onto the blocks' M5) |
| MAX_ROUTING_LAYER | M5 (bit), M7 (top) | the bit routes under the top's grid, and the top routes over the bits on M6 and M7 |
| MACRO_PLACEMENT_TCL (top) | `flow/macro_placement.tcl` | the row of bits in the order of the pads, fixed before the control is placed |
| MACRO_PLACE_HALO, MACRO_ROWS_HALO_X, MACRO_ROWS_HALO_Y (top) | 1 1, 1, 2 | rows end 1 um beside a bit and 2 um above and below it |
| IO_CONSTRAINTS | `flow/dq_bit/io.tcl`, `flow/io.tcl` | the analog side faces the pads at both levels |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 50, 15 (ps) | timing is repaired once, at the clock tree with placement parasitics, at both corners, with margins for routing's parasitics, which cost up to 50 ps on the bit's longest path |
| DONT_BUFFER_PORTS (top) | 1 | 640 of the ports run straight from a pad to a bit's flop, and their buffers crowded the gaps between the bits |
| ABC_CLOCK_PERIOD_IN_PS | 1333 | the flow reads the period out of the SDC with sed, which misses a period set through a Tcl variable |
| PLACE_DENSITY | 0.60 | |
| NUM_CORES | 8 (`--threads`) | every thread of an 8-core machine |
| REMOVE_ABC_BUFFERS, GPL_TIMING_DRIVEN, SKIP_INCREMENTAL_REPAIR, SKIP_LAST_GASP, SKIP_REPORT_METRICS | 1, 0, 1, 1, 1 | run time: the floorplan only drops synthesis's buffers, placement is not timing-driven, nothing is repaired after global routing, and the stages' own metric reports are skipped |
| DETAILED_ROUTE_ARGS | the stock arguments (`-droute_end_iter 64 -verbose 1 -drc_report_iter_step 5`) and `-no_pin_access` | no cell changes after global routing, so the detailed router takes the pin access that global routing found instead of finding it again |

The bench sets `TMPDIR=/tmp` for Yosys, whose abc is known to hang without it when TERM is unset. It drops the caller's MAKEFLAGS, so a `make flow CORNER=ss` cannot reach the flow's own CORNER, and a SIGTERM (signoff's time-out) ends the flow's tools with it.

`make lvs` is left out: as installed it fails on asap7, which has neither a CDL_FILE nor a KLAYOUT_LVS_FILE.

## Results

The flat flow (runs 1 to 6, 40,511 cells and 47,086 instances at the last) took 70 to 83 minutes and 17,000 to 22,000 CPU s on 8 threads, 50 to 58 minutes of it detailed routing, and up to 15 GB. The hierarchical runs below are numbered on from those. Every run was made in a scratch copy of the tree, run 7 on a stand-in of the bit (the committed logic of that time, with the g_bit loop's strobe FIFO, PRBS7 checker and ck8 reset synchroniser wrapped into a dq_bit with registered inputs and outputs), runs 8 to 14 on the logic of 6e2406d (16 dq_bit and the control), run 15 on that of aaaee64, and runs 16 and 17 in clones of c3735f3, side by side on the same 8 cores. Runs 22 to 28 are the bit's bench alone (`python3 -m fundq.flow --bit --threads 8`), made one after the other in clones: run 22 of 0948477, alone on the machine, runs 23 to 25 of 0a14cb4 (the command broadcast registered in the control, the adjuster's arithmetic pipelined in the bit) and runs 26 to 28 of 391bf00 (deskew's waits ending on a registered zero flag, the bit's data registers without reset), each beside a whole flow run on the same 8 cores. Times are the bench's own (`wall_s`, `cpu_s`), or the flow's logs where a run was stopped.

| run | settings | bit | top | figures |
|---|---|---|---|---|
| 7, stand-in | 5 threads, bit 16.2 x 54 um | 1,217 cells, 173 s | 22,339 cells; stopped at macro placement, then after the clock tree | the flow's two-corner fast model at 0.99 of the slow clock-to-output (243.7 against 246.2 ps at 1.44 fF), the one-corner sessions' at 0.54 |
| 8 | 5 threads, bit 21.6 x 43.2 um, top 367.92 x 69.93 um, ports buffered | 2,456 cells, 239 s, 0 violations | 6,270 cells; stopped in detailed placement (DPL-0036) | none |
| 9 | run 8's, the row 30 cell rows up (top 78.03 um tall), bits off the track grid | as run 8 | first routing pass 6,929 violations (2,646 of them M6 eolKeepOut), 7.4 GB at 5 threads; stopped in the second pass | none |
| 10 | run 9's, bits on the 0.576 um grid | as run 8 | first pass 2,781 violations, none on M6; stopped in the second pass | none |
| 11, `python3 -m fundq.flow --threads 5` | bit 16.2 x 57.6 um, top 282.24 x 81.27 um, ports unbuffered, setup margin 20 ps | 3,366 instances, 255 s, 615 CPU s, 2.4 GB | 8,263 instances, 922 s, 3,361 CPU s (detailed routing 704 s and 2,958 CPU s), 5.8 GB | 1,243 s, 4,052 CPU s; 0 route violations; setup -0.084 ns slow (top), +0.255 ns fast; hold +0.023 ns slow, +0.013 ns fast |
| 12, `python3 -m fundq.flow --threads 8` | Settings above: bit 12.96 x 72 um, top 226.8 x 97.74 um, setup margin 50 ps | 2,456 cells, 3,464 instances, 190 s, 526 CPU s, 3.0 GB | 6,270 cells, 8,080 instances, 568 s, 3,231 CPU s (detailed routing 412 s and 2,867 CPU s), 6.3 GB | 815 s, 3,823 CPU s, 6.30 GB; 0 route violations; setup -0.061 ns slow, +0.270 ns fast; hold +0.026 ns slow, +0.017 ns fast |
| 13, fault, `python3 -m fundq.flow --threads 8` in a patched copy | run 12's with `tests/faults/flow_no_fast_hold.patch` | 3,464 instances, 200 s, 766 CPU s, 2.9 GB | 7,990 instances, 473 s, 2,834 CPU s, 6.1 GB | 728 s, 3,664 CPU s, 6.10 GB; 0 route violations; setup -0.051 ns slow, +0.284 ns fast; hold +0.025 ns slow, -0.000383 ns fast |
| 14, `python3 -m fundq.flow --threads 8` | run 12's, with the top's exception from `clk_i` to `ck8_b` | 2,456 cells, 3,464 instances, 210 s, 586 CPU s, 3.0 GB | 6,270 cells, 8,071 instances, 511 s, 2,857 CPU s (detailed routing 351 s and 2,475 CPU s), 6.4 GB | 783 s, 3,515 CPU s, 6.38 GB; 0 route violations; setup -0.037 ns slow, +0.267 ns fast; hold +0.026 ns slow, +0.016 ns fast |
| 15, `python3 -m fundq.flow --threads 8` | run 14's, on the logic of aaaee64 (the bit's deskew centre registered, the serializers' fast resets released along a chain, the bits' checked-word counts) | 2,500 cells, 3,504 instances, 247 s, 807 CPU s, 6.2 GB | 6,340 cells, 8,198 instances, 578 s, 3,269 CPU s (detailed routing 391 s and 2,802 CPU s), 6.5 GB | 893 s, 4,155 CPU s, 6.54 GB; 0 route violations; setup -0.052 ns slow, +0.267 ns fast; hold +0.023 ns slow, +0.011 ns fast |
| 16, `python3 -m fundq.flow --threads 8` in a clone of c3735f3, beside run 17 | the committed files, on the logic with the read selects decoded a cycle ahead, the receive start's sum registered, deskew's settle counted down and the Vref code from the registered codes | 2,500 cells, 3,504 instances, 2.8 GB | 5,964 cells, 7,784 instances, 6.4 GB | 1,678 s, 6,189 CPU s (two flows on 8 cores), 6.39 GB; 0 route violations; setup +0.060 ns slow in the bit, -0.168 ns slow at the top, +0.251 ns fast; hold +0.023 ns slow, +0.016 ns fast |
| 17, fault, in a patched clone of c3735f3, beside run 16 | run 16's with `tests/faults/flow_no_fast_hold.patch` | 2,500 cells, 3,502 instances, 2.8 GB | 5,964 cells, 7,764 instances, 6.3 GB | 1,562 s, 5,957 CPU s, 6.34 GB; 0 route violations; setup -0.169 ns slow, +0.265 ns fast; hold +0.022 ns slow, -0.0016 ns fast |
| 18, in a clone of 90f5f67, beside run 19 | the committed files, on the logic with the FIFO's skip at wake (a 16-word strobe history) | 2,574 cells, 3,614 instances, 4.3 GB | 5,872 cells, 7,683 instances, 6.4 GB | 0 route violations; setup +0.058 ns slow in the bit, -0.108 ns slow at the top, +0.271 ns fast; hold +0.027 ns slow, +0.017 ns fast |
| 19, fault, in a patched clone of 90f5f67, beside run 18 | run 18's with `tests/faults/flow_no_fast_hold.patch` | 2,574 cells, 3,612 instances, 2.9 GB | 5,872 cells, 7,646 instances, 6.5 GB | 0 route violations; setup -0.127 ns slow, +0.271 ns fast; hold +0.024 ns slow, +0.004 ns fast |
| 20, fault, in a patched clone of 2b1b80b, beside run 21 | the committed files (the strobe history cut to eight words) with `tests/faults/flow_no_fast_hold.patch` | 2,561 cells, 3,578 instances, 4.4 GB | 5,872 cells, 7,637 instances, 6.4 GB | 0 route violations; setup -0.089 ns slow, +0.277 ns fast; hold +0.020 ns slow in the bit, +0.008 ns fast at the top |
| 21, fault, in a patched clone of 2b1b80b, beside run 20 | the committed files with `tests/faults/flow_no_cts_repair.patch` | 2,561 cells, 3,522 instances, 3.0 GB | 5,872 cells, 7,425 instances, 6.4 GB | 0 route violations; setup -0.074 ns slow in the bit, -0.107 ns at the top, +0.254 ns fast; hold -0.158 ns slow, -0.050 ns fast (top) |
| 22, bit alone in a clone of 0948477 | the committed files, on the logic with the odd-edge adjuster | 2,954 cells, 4,089 instances, 353 s, 1,017 CPU s, 3.15 GB (detailed routing 149 s) | not built | 0 route violations; setup -0.068 ns slow, +0.367 ns fast; hold +0.029 ns slow, +0.016 ns fast |
| 23, fault, bit alone in a patched clone of 0a14cb4 | the committed files with `tests/faults/flow_no_fast_hold.patch` | 3,036 cells, 4,151 instances, 415 s, 1,561 CPU s, 9.69 GB (detailed routing 238 s) | not built | 0 route violations; setup +0.060 ns slow, +0.348 ns fast; hold +0.025 ns slow, +0.0126 ns fast |
| 24, fault, bit alone in a patched clone of 0a14cb4 | the committed files with `tests/faults/flow_no_cts_repair.patch` | 3,036 cells, 4,085 instances, 420 s, 1,290 CPU s, 4.92 GB | not built | 0 route violations; setup -0.0187 ns slow, +0.408 ns fast; hold +0.004 ns slow, +0.011 ns fast |
| 25, bit alone in a clone of 0a14cb4 | the committed files | 3,036 cells, 4,160 instances, 379 s, 1,007 CPU s, 4.65 GB | not built | 0 route violations; setup +0.070 ns slow, +0.393 ns fast; hold +0.024 ns slow, +0.017 ns fast |
| 26, fault, bit alone in a patched clone of 391bf00 | the committed files with `tests/faults/flow_no_cts_repair.patch` | 2,938 cells, 3,880 instances, 370 s, 1,308 CPU s, 6.45 GB | not built | 0 route violations; setup -0.0064 ns slow, +0.412 ns fast; hold +0.007 ns slow, +0.013 ns fast |
| 27, bit alone in a clone of 391bf00 | the committed files | 2,938 cells, 3,947 instances, 306 s, 870 CPU s, 3.08 GB | not built | 0 route violations; setup +0.061 ns slow, +0.411 ns fast; hold +0.025 ns slow, +0.015 ns fast |
| 28, fault, bit alone in a patched clone of 391bf00 | the committed files with `tests/faults/flow_no_fast_hold.patch` | 2,938 cells, 3,941 instances, 324 s, 951 CPU s, 3.99 GB | not built | 0 route violations; setup +0.061 ns slow, +0.394 ns fast; hold +0.023 ns slow, +0.0124 ns fast |
| 29, `python3 -m fundq.flow --threads 8` in a clone of 0db9dd4, beside runs 23 to 25 | the committed files, the command broadcast registered in the control and the adjuster's arithmetic pipelined in the bit | 3,036 cells, 4,160 instances, 4.6 GB | 6,205 cells, 8,286 instances, 6.5 GB | 1,393 s, 5,556 CPU s; 0 route violations; setup +0.070 ns slow in the bit, -0.0725 ns at the top, +0.274 ns fast; hold +0.024 ns slow, +0.012 ns fast (top) |
| 30, `python3 -m fundq.flow --threads 8` in a clone of 391bf00, beside runs 26 to 28 | the committed files, deskew's waits on a registered zero flag and the bit's data registers without reset | 2,938 cells, 3,947 instances, 3.1 GB | 6,238 cells, 8,265 instances, 6.4 GB | 1,210 s, 5,211 CPU s; 0 route violations; setup +0.061 ns slow in the bit, +0.0112 ns at the top, +0.269 ns fast (top); hold +0.025 ns slow (bit), +0.0097 ns fast (top) |

Run 15 is the last run of the bench alone on the machine. It meets the budgets of wall time (893 s against 900, with nothing to spare), memory (6.5 GB against 8) and cells (2,500 and 6,340 against 2,500 and 7,000), but not of CPU (4,155 s against 4,000). Run 14, on the logic before, took 783 s and 3,515 CPU s. Detailed routing of the top is over two thirds of the CPU: its first pass leaves about 3,000 violations, mostly on M2 to M4 in the control, and the passes after it cost as much again or more.

Up to run 29 its slack at the slow corner failed at the top, on paths of the logic that the repair at the clock tree could not mend, and which of them failed moved from run to run by a few tens of picoseconds. Run 30 meets every row at both levels, its worst slow setup +11.2 ps on the bits' reset from `u_rst_sync.stage_q[1]` to `g_bit[15].u_bit`, timed against one word period without clock latency (Clocks and constraints).

| run | endpoint | slack, slow | path |
|---|---|---|---|
| 29 | `bit_cmd_q[14]`, `bit_cmd_q[15]` (the command flop), `u_deskew.fail_o`, `u_deskew.done_o` | -72.5 ps, -63.0 ps, -52.2 ps, -37.7 ps | from `u_deskew.wait_q[1]` through a ripple of 16 half adders and inverters (about 700 ps), the decrement's borrow that synthesis took for the compare of the count with zero, then deskew's next state, all inside the control; the broadcast across the row met. Fixed in the logic (logic notes): every wait of deskew ends on a registered flag of a zero count |
| 16 | `g_bit[14].u_bit`, `g_bit[15].u_bit`, `g_bit[13].u_bit` (command inputs) | -167.6 ps, -167.0 ps, -165.3 ps | from `u_deskew.wait_q[1]` through deskew's next state and the next drive of the slice to the bits' command inputs across the row, on nets up to 449 ps of slew against 320; the paths of runs 14 and 15 below met |
| 15 | `u_regs.vref_code_o[2]`, `[3]`, `[1]` | -52.2 ps, -51.1 ps, -50.1 ps | from `u_zq_cal.swap_o` through a ripple of half adders and a net buffered as a chain of 5 buffers into the register's next value (1.23 ns of path) |
| 14 | `u_regs.reg_rdata_o[4]`, `u_regs.reg_rdata_o[5]` | -37.0 ps, -29.1 ps | from `u_regs.read_addr2_q[0]`, the read mux's bit select, which fans out across the whole row of bits; the repair buffers it as a chain of 15 buffers (over 500 ps) |
| 14 | `g_bit[14].u_bit/cmd_i[12]` | -20.2 ps | from `u_regs.settle_wait_o[1]` through the compare of `wait_q` with `STROBE_START_WORDS + DIV_RESTART_CYCLES + settle_wait` (a ripple of half adders) into the next value of div_en, sent to all 16 bits in the same cycle |
| 12 | `g_tx[13].u_ser.high_q[2]` and the other serializers' flops | -60.5 ps | recovery at `clk_fast_i` from `u_rst_fast_sync.stage_q[1]`: one synchroniser releases every ser16to8 across the die, and the repair buffers that net as a chain of 12 buffers (481 ps of slew at `load_slew1085/A` against 320); +77.3 ps in run 14 |
| 12 | `g_bit[14].u_bit/cmd_i[12]`, `g_bit[15].u_bit/cmd_i[12]` | -27.0 ps, -26.4 ps | as run 14's, from `u_regs.settle_wait_o[2]` |

The report of run 14 also lists a few nets over the 320 ps slew limit (at most 375 ps), on the same buffer chains.

In run 11 the bit failed too, by 26 ps at `at_centre_o` from `run_len_q[6]` (an adder chain and a compare of 1.3 ns); the setup margin of 50 ps at the repair met it in runs 12 and 14 (+17 ps), and with the centre registered the bit has +61 ps in run 15. `doc/logic_layout.png` shows run 15's top.

The bit's bench logs the worst path of each side of each report. In the table, a flop's name is the one that Yosys gives it, and the path group is `clk_i` unless named.

| run | setup, slow | hold, slow | setup, fast | hold, fast |
|---|---|---|---|---|
| 22 | -68.2 ps at `centre_q[6]$_DFF_PN0_` from `best_len_q[7]$_DFF_PN0_` | +29.2 ps at `cmd_q[14]$_DFF_PN1_` from `cmd_i[14]` | +367.1 ps at `u_rst_ck8_sync.stage_q[0]$_DFF_PN0_` from `rst_ni` (path delay) | +16.0 ps at `u_fifo.g_sync[1].u_sync.stage_q[1]$_DFF_PN0_` from the stage before |
| 23 | +60.3 ps at `u_offset.bal_q[10]$_DFFE_PN0P_` from `u_fifo.rdata_o[0]$_DFFE_PN0P_` | +25.2 ps at `wdata_q[0]$_DFF_PN0_` from `wdata_i[0]` | +348.4 ps at `u_fifo.state_q[0]$_DFF_PN1_` from `rst_ni` (path delay) | +12.6 ps at `u_fifo.g_sync[1].u_sync.stage_q[1]$_DFF_PN0_` from the stage before |
| 24 | -18.7 ps at `u_offset.bal_q[21]$_DFFE_PN0P_` from `u_fifo.rdata_o[3]$_DFFE_PN0P_` | +3.9 ps at `deskew_words_q[4]$_DFF_PN0_` from `deskew_words_i[4]` | +407.6 ps at `u_fifo.state_q[0]$_DFF_PN1_` from `rst_ni` (path delay) | +11.2 ps at `u_fifo.g_sync[2].u_sync.stage_q[1]$_DFF_PN0_` from the stage before |
| 25 | +69.8 ps at `u_offset.bal_q[10]$_DFFE_PN0P_` from `u_fifo.rdata_o[0]$_DFFE_PN0P_` | +23.9 ps at `offset_words_q[6]$_DFF_PN0_` from `offset_words_i[6]` | +393.4 ps at `u_fifo.state_q[0]$_DFF_PN1_` from `rst_ni` (path delay) | +16.8 ps at `strobed_q[4]$_DFF_PN0_` from `strobed_q[3]$_DFF_PN0_` |
| 26 | -6.4 ps at `u_offset.bal_q[21]$_DFFE_PN0P_` from `u_fifo.rdata_o[1]$_DFFE_PN0P_` | +7.4 ps at `cmd_q[11]$_DFF_PN0_` from `cmd_i[11]` | +411.9 ps at `u_rst_ck8_sync.stage_q[0]$_DFF_PN0_` from `rst_ni` (path delay) | +13.4 ps at `sent_q[10]$_DFF_PN0_` from `sent_q[9]$_DFF_PN0_` |
| 27 | +61.2 ps at `u_offset.bal_q[10]$_DFFE_PN0P_` from `u_fifo.rdata_o[0]$_DFFE_PN0P_` | +24.7 ps at `tx_state_q[4]$_DFF_P_` from `tx_state_i[4]` | +411.4 ps at `u_fifo.state_q[0]$_DFF_PN1_` from `rst_ni` (path delay) | +15.4 ps at `u_fifo.g_sync[2].u_sync.stage_q[1]$_DFF_PN0_` from the stage before |
| 28 | +61.1 ps at `u_offset.bal_q[10]$_DFFE_PN0P_` from `u_fifo.rdata_o[0]$_DFFE_PN0P_` | +22.9 ps at `tx_state_q[5]$_DFF_P_` from `tx_state_i[5]` | +394.3 ps at `u_fifo.state_q[0]$_DFF_PN1_` from `rst_ni` (path delay) | +12.4 ps at `sent_q[10]$_DFF_PN0_` from `sent_q[9]$_DFF_PN0_` |

Run 22 misses setup at the slow corner in the bit, on the deskew centre's path from the best run length through a ripple of half adders (1,469.6 ps of arrival against 1,401.4 ps required). The logic of 8791a7f puts a register after each stage of the centre's arithmetic, and from run 25 on every row of the bit's bench is met. The bit alone took 306 to 420 s and 870 to 1,561 CPU s, of which the flow's make of the bit was 293 to 407 s. The model sessions and the timing steps take about 3 s each. The 9.69 GB of run 23 is the detailed router's, on the same 8 threads as in the other runs. The whole flow was run on 0db9dd4 (run 29, the bit as in 0a14cb4) and on 391bf00 (run 30).

In the clean-clone CI of e6558f4 (the logic of 391bf00), the flow bench printed run 30's figures to the digit in 1,790 s and 5,622 CPU s beside the other benches, and the bit's bench run 27's in 483 s and 1,083 CPU s. The faults phase reran the bit's bench under each layout fault and printed runs 26 and 28's figures: flow_no_cts_repair was caught at `setup_slack_slow_ns = -0.006409` (548 s, 1,409 CPU s) and flow_no_fast_hold missed at `hold_slack_fast_ns = 0.012431` (424 s, 1,024 CPU s).

`signoff sim signoff/fundq.toml flow_bit --corner tt`, run once in a clone of 9c5340f (the logic of 391bf00) with no other flow seen on the machine, printed the figures of run 27 to the last digit in 233 s and 680 CPU s (3.1 GB) and met the five rows of the bit. The faults were not run through signoff, and neither was the whole configuration.

## The planted fault

`tests/faults/flow_no_fast_hold.patch` sets `CORNERS = slow` in both configurations: every OpenROAD step of either level then loads the slow Liberty alone, and the repair at the clock tree never sees the fast corner. The bench still writes the bit's model at both corners, each in a session of its own, and its own timing step still reads the fast Liberty at each level, so the patched flow runs to its figures instead of failing for want of a fast model.

The patched flow was run once on the logic of 6e2406d, with run 12's files (run 13). It printed `hold_slack_fast_ns = -0.000383`, against +0.017 ns without the fault (run 12). The worst endpoint in the top's fast report is `u_ser_dqs.word_q[12]$_DFF_PN0_`, from `drive_q[8]$_DFF_PN0_` through one inverter, both on `clk_i`: the two flops hang on different leaves of the flops' own tree, which the clock tree builder keeps apart from the bits' clock pins (`clkbuf_leaf_12_clk_i_regs` and `clkbuf_leaf_15_clk_i_regs`), and 43.9 ps of data path do not cover the capture clock's 35 ps of lateness with 10 ps of hold uncertainty and 15.4 ps of hold time, less 16.3 ps of reconvergence credit. With both corners the top's repair inserted 271 hold buffers (run 12), with the slow corner alone 208. The bit's figures did not move (fast hold +0.019 ns against +0.020 ns): its 55 hold buffers are needed at the slow corner too.

The patched flow was run again on the logic of c3735f3 (run 17, beside run 16). It printed `hold_slack_fast_ns = -0.0016`, against +0.0155 ns without the fault (run 16), at the removal check of `g_tx[14].u_ser.toggle_seen_q$_DFF_PN0_` from `rst_fast_chain_q[14]$_DFF_PN0_` on `clk_fast_i`, so the fault's `[[fault]]` entry in `signoff/fundq.toml` fails `spec:flow_hold_fast`. The bit's fast hold stayed at +18 ps.

Both catches are a picosecond or two: a change of placement or routing can turn them positive, so the patched flow has to be run again whenever the logic or the flow changes.

That happened with the FIFO's skip at wake. On the logic of 90f5f67 and of 2b1b80b the patched flow gave +0.004 and +0.008 ns of fast hold at the top (runs 19 and 20): the repair at the slow corner, with its 15 ps hold margin, leaves no fast-corner hold failure on these netlists for the fast corner's own repair to mend. The fault stays in `signoff/fundq.toml` and is listed as a miss in `signoff/pending`.

The second planted fault, `tests/faults/flow_no_cts_repair.patch`, sets `SKIP_CTS_REPAIR_TIMING = 1` at both levels, as a run cut short to save flow time would. The repair at the clock tree is then skipped at either level, and with the incremental repair after global routing already off nothing repairs hold. Run 21 printed `hold_slack_fast_ns = -0.050` and -0.158 ns at the slow corner at the top, a catch of tens of picoseconds rather than one or two.

Both faults now point at the bit's own bench, whose rerun costs about 6 minutes instead of the whole flow's 13 or more. Each patch changes both configurations, and the bit's bench reads only `flow/dq_bit/config.mk`. Each was run with `python3 -m fundq.flow --bit --threads 8` in a patched clone, one run after the other, against the bench without a fault on the same commit (runs 23 to 28 in Results). Neither was run through `signoff` itself.

| fault | commit | figure, patched | figure, unpatched | worst endpoint, patched | verdict |
|---|---|---|---|---|---|
| `flow_no_cts_repair` | 0a14cb4 | `setup_slack_slow_ns = -0.018747` (run 24) | +0.069764 (run 25) | `u_offset.bal_q[21]$_DFFE_PN0P_` from `u_fifo.rdata_o[3]$_DFFE_PN0P_` on `clk_i` | caught |
| `flow_no_cts_repair` | 391bf00 | `setup_slack_slow_ns = -0.006409` (run 26) | +0.061225 (run 27) | `u_offset.bal_q[21]$_DFFE_PN0P_` from `u_fifo.rdata_o[1]$_DFFE_PN0P_` on `clk_i` | caught |
| `flow_no_fast_hold` | 0a14cb4 | `hold_slack_fast_ns = 0.012601` (run 23) | +0.016788 (run 25) | `u_fifo.g_sync[1].u_sync.stage_q[1]$_DFF_PN0_` from the stage before, on `clk_i` | missed |
| `flow_no_fast_hold` | 391bf00 | `hold_slack_fast_ns = 0.012431` (run 28) | +0.015424 (run 27) | `sent_q[10]$_DFF_PN0_` from `sent_q[9]$_DFF_PN0_` on `clk_i` | missed |

Without the repair at the clock tree the bit's hold is still met (+3.9 and +7.4 ps at the slow corner, on the command and configuration inputs), but its longest paths, from the strobe FIFO's read data into the offset balance, are not resized or buffered for setup and lose the 50 ps margin that the repair works to. The `[[fault]]` entry of `flow_no_cts_repair` therefore fails `spec:flow_bit_setup_slow`. The catch is 6 to 19 ps, so you must rerun the patched bench whenever the logic or the flow changes.

With the fast corner left out, the bit's repair at the slow corner inserted 67 and 59 hold buffers against 73 and 62 with both corners, and its 15 ps margin leaves the fast corner's hold 12 ps positive. In the whole flow's fault runs 13 and 17 the bit's fast hold was positive too (+19 and +18 ps). The entry of `flow_no_fast_hold` fails `spec:flow_bit_hold_fast`, the row it aims at, and stays in `signoff/fundq.toml` as a listed miss in `signoff/pending`.

## Failures met

### A localparam of the bit taken for a parameter at the top

Met in the first whole-flow run of 8791a7f: the top stopped in Yosys's canonicalize step with `Module dq_bit referenced in module fundq_logic in cell g_bit[15].u_bit does not have a parameter named WALK_HOLD`. Cause: read_slang elaborates the top with dq_bit's RTL and names the bit's module-level localparam on each instance, while the bit stands as a black box at the top, which has no such parameter. Fix (0db9dd4): the constant is in `fundq_pkg`, and dq_bit declares no localparam of its own (those inside its submodules are not seen at the top).

### The block's folders named after an empty nickname

Met in run 7: `No rule to make target '.../results/asap7/_dq_bit/base/dq_bit.lef'`. Cause: the flow builds the block's paths from the top's DESIGN_NICKNAME when it reads the configuration, before it gives the nickname its default. Fix: the top's configuration sets DESIGN_NICKNAME = fundq_logic.

### The bits' names escaped in the database

Met in run 7: the macro placement found no instance named `g_bit[0].u_bit`, because the database keeps the generate block's brackets escaped (`g_bit\[0\].u_bit`). Fix: `flow/macro_placement.tcl` accepts both spellings.

### The fast model with slow delays

Met in run 7, as the architecture expects: the flow's own two-corner abstract session wrote a fast model whose clock-to-output was 0.99 of the slow one's, against 0.51 to 0.54 from a session of one corner. Fix: the bench writes each corner's model in a session of its own and fails when a fast delay is above 0.8 of the slow one.

### Port buffers between the bits

Met in run 8: detailed placement failed (DPL-0036) on the input and output buffers of the 640 analog ports, which the flow had placed in the 1 um gaps between the bits. Fix: the row of bits stands above the core's bottom edge, and the top's ports are left unbuffered (DONT_BUFFER_PORTS), since half of them run straight from a pad to a bit's flop.

### Bits off the routing tracks

Met in run 9: the first routing pass left 6,929 violations, 2,646 of them end-of-line keep-outs on M6 around the bits, and the second pass took over 5 minutes. Cause: the bits' origins sat off the top's track grid, so their pins and tracks missed the top's. Fix: every origin on a grid of 0.576 um, the least common multiple of the pitches of M3 to M7; run 10's first pass left 2,781, none on M6.

### Detailed routing of the top

Met in run 11: the top's detailed routing took 2,958 of the bench's 4,052 CPU s, for 81 mm of wire, mostly on M2 and M4 across a die 282 um wide. Narrower, taller bits (12.96 um instead of 16.2) shortened the row by a fifth; run 12's routing took 2,867 CPU s, so the gain came mostly from the 8 threads' shorter wall time, and the CPU budget is met with little to spare.

### Setup lost in routing

Met in run 11: -26 ps in the bit at `at_centre_o`, which the repair at the clock tree had brought to its 20 ps margin on placement parasitics (+20.6 ps in run 8), and -84 ps at the top at the serializers' reset recovery. Routing's parasitics cost the bit's path about 47 ps. The margin is now 50 ps at both levels, which met the bit's path in run 12; the top's two failing paths are the logic's (see Results).

### The bits' reset timed as a synchronous crossing

Met in the reports of run 12: at the top, 16 paths run from `u_rst_sync` (on `clk_i`) to `g_bit[b].u_bit/rst_ni`, which the bit's model times against its `ck8_i`, and they were timed as synchronous, with a hold check. Fix: the top's SDC bounds them by one word period without clock latency and drops their hold check, as the bit's own SDC does inside. Run 14 is the first with it.

### The error counter's path

Met in run 1 at floorplan (-4.34 ns with the nets still unbuffered) and after placement (-4.59 ns). Cause: the RTL summed 32 counts in a chain within one cycle, 80 full adders in series (5.87 ns at the slow corner after placement). Fixed in the logic, not by a constraint: the counts are summed as a tree over three registers (logic notes).

### The stock flow spent its time on that path

Run 1 took 33 minutes to reach global routing: the floorplan's repair_timing ran 98 s, 1,200 iterations on the error counter, and resized 38 gates without moving the worst slack (-4.34 ns), timing-driven global placement took 6.5 minutes, and the repair at the clock tree 7.7 minutes. Fix: REMOVE_ABC_BUFFERS, GPL_TIMING_DRIVEN = 0, SKIP_CTS_REPAIR_TIMING, SKIP_LAST_GASP and SKIP_REPORT_METRICS, so timing is repaired once, after global routing. The same stages then took 8.5 minutes. The repair after global routing still took 14 minutes and ended with the error counter as its worst endpoint, and it left other paths at the slow corner that timing-driven placement had kept within -0.12 ns at up to -0.44 ns. Once the logic's long paths were gone (logic notes), run 5 moved the one repair to the clock tree (61 s), which lets the detailed router keep global routing's pin access (next).

### Pin access twice

Global routing's pin_access took 9.5 to 11.8 minutes (37 to 41 CPU minutes with 4 threads) for 54,504 instances, and the detailed router did the same analysis again (5 to 9 minutes). Fix (run 5): nothing is repaired after global routing (SKIP_INCREMENTAL_REPAIR), so every cell stands where pin access found it, and the detailed router takes that access (`-no_pin_access` in DETAILED_ROUTE_ARGS); it began routing 23 s after loading. Global routing's own pin access stays, 5 to 9 minutes.

### The bench's time-out in the middle of detailed routing

Run 2 would have met the bench's own bound of 80 minutes in detailed routing, which was then raised to 130 minutes. The hierarchical bench's bound is 45 minutes.

### A flow left running after its bench was ended

Ending the bench's Python process left make and OpenROAD running, because the bench starts the flow in a session of its own so that its time-out can end the whole flow. Fix: the bench turns SIGTERM into a failure that ends the flow's process group first (checked with a stand-in Makefile: its sleep ended with the bench, which printed no figure and exited 1).

### Detailed routing stopped beside a CI run

In run 2 the detailed router was ended (SIGTERM) at 14:00:45, 37 minutes into its first pass, with 12.8 GB in use and growing, to keep the memory of a CI run on the same machine. Run 5 showed where the router's time goes: see Results.

### Setup at the register read after routing

Met in run 5: -64 ps at the slow corner at three bits of `reg_rdata_o`'s register, from `reg_addr_i` through the read mux's decode, where the repair at the clock tree had left +4.6 ps on placement parasitics. Cause: the input's 400 ps of delay, its wire across the die and the decode in one cycle. Fix: the logic registers the read address (logic notes).

### Setup at the wake's waits after routing

Met in run 6: -28 ps at the slow corner at the wake's state, from its wait count through the count's adder and a 16-bit compare with FLUSH_WORDS or SETTLE_WAIT; the repair at the clock tree had left -50.7 ps there on placement parasitics. Fix: the logic counts each wait down from its register (logic notes). The flow has not been run on it.

### The layout picture a flat tint

`flow/layout_image.py` drew every level of the final GDS with the platform's layer properties, and the cells and the fill covered the die in one flat tint (881 kB). Fix: it takes the top cell's own shapes on M3 to M7, the routes and the power grid, without the cells and the vias, and draws them in five solid colours in a small palette (42 kB for runs 5 and 6). For the hierarchical top it draws them with matplotlib on axes in um, with the 16 bits outlined and numbered and an edge of each wire's own colour, because wires a few tens of nm wide vanished at 0.3 um a pixel (29 kB for run 14).

### Warnings on the fast Liberty

In the flow's two-corner sessions, OpenSTA warns (STA-1111) that the fast SIMPLE library's XOR2, XNOR2 and HAxp5 timing groups are not found in the slow one. The bench's figures come from one-corner sessions, which do not pair the two libraries. Both of the bit's models name their library dq_bit, so the top's two-corner sessions also warn STA-1140 (library dq_bit already exists) when they read the second one.

### make lvs

The asap7 platform of this installation sets neither CDL_FILE nor KLAYOUT_LVS_FILE, so the flow's `make lvs` stops at once. It is left out of the bench.
