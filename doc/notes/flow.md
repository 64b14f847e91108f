# OpenROAD flow notes

`make flow` (or `python3 -m fundq.flow`, the sign-off bench `flow`) takes `fundq_logic` through the stock OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow`) on asap7, in a build folder of its own (`build/flow`, or `$SIGNOFF_DIR/flow` under signoff), which it empties first. It never writes into `$FLOW_HOME`. The design configuration is `flow/config.mk`, the constraints `flow/constraint.sdc`, and the per-corner timing step `flow/corner_sta.tcl`. `make flow-image` draws the routed layout into `doc/logic_layout.png` with `flow/layout_image.py`.

The bench prints `route_violations`, `setup_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_slow_ns` and `hold_slack_fast_ns`, with `cpu_s` and `wall_s`. Each figure is read from the flow's own files:

| figure | read from |
|---|---|
| route_violations | `detailedroute__route__drc_errors` in `logs/asap7/fundq_logic/base/5_2_route.json`, the detailed router's last count |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | `worst slack max` and `worst slack min` in `reports/asap7/fundq_logic/base/fundq_sta_CORNER.rpt`, scaled by the report's own `time unit` line |

With CORNERS set, the stock flow loads both corners in one session. Its reports (`6_finish.rpt`, `report_worst_slack`) and its metrics give only the worst slack over both corners, not one figure per corner. So `flow/corner_sta.tcl` is the flow's reporting step for the bench: run through the flow's own `make run`, once for each corner, it reads `6_final.odb` and the flow's extracted `6_final.spef` with that corner's Liberty alone and the same SDC, with clocks propagated. A missing report, a line that starts `worst slack` but does not parse, a report without its corner, its time unit or its closing line, a flow that fails, a time-out (130 minutes for the whole run) and a SIGTERM all fail the bench with exit status 1, and it then prints no figure but `cpu_s` and `wall_s`. `tests/test_flow.py` holds the parser's cases (`tests/cases/flow/`).

## Clocks and constraints

The SDC is in ps and fF.

| clock or port | constraint |
|---|---|
| `clk_i` | 750 MHz word clock, period 1333.333 ps |
| `clk_fast_i` | 1.5 GHz, period 666.667 ps, from the same source and rising with `clk_i` on every second edge: no exception, so the serializers' `clk_i` to `clk_fast_i` paths are timed as synchronous (setup to the mid-word edge, hold on the shared edge) |
| `ck8_i[b]`, b = 0 to 15 | 750 MHz, one clock `ck8_b` for each bit's div8 |
| `ck8_b` to `clk_i` | the strobe FIFO's Gray write pointer into its sync_2ff and the word memory read two synchroniser flops after the write: `set_max_delay -ignore_clock_latency` of one word period, `set_false_path -hold` |
| `clk_i` to `ck8_b` | div_en into the write side's reset synchroniser: the same bound, no hold check |
| `rst_ni`, `zq_cmp_i` | asynchronous, each taken through a synchroniser: input delay 0 on `clk_i`, `set_max_delay -ignore_clock_latency` of half a word period, no hold check |
| `reg_we_i`, `reg_addr_i`, `reg_wdata_i` | input delay 400 ps max, 133.3 ps min on `clk_i` (30 % and 10 % of the period) |
| `rx_word_i` bits 16 b to 16 b + 15 | input delay 400 ps max, 133.3 ps min on `ck8_b` (demux8 of bit b loads its word on ck8) |
| `tx_byte_o`, `dqs_byte_o` | output delay 200 ps max (30 %), 0 min, on `clk_fast_i` |
| every other output | output delay 400 ps max (30 %), 0 min, on `clk_i` |
| all clocks | uncertainty 20 ps setup, 10 ps hold |
| derate | `set_timing_derate -early 0.95`, `set_timing_derate -late 1.05` |
| ports | inputs driven by BUFx4_ASAP7_75t_R, 4 fF on every output |

## Settings

| variable | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys's built-in read_slang, the package first, then the other `rtl/*.sv` |
| CORNER | WC | synthesis maps to the slow Liberty (the platform's default is the fast one) |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | timing repair, hold included, sees both corners |
| HOLD_SLACK_MARGIN | 15 (ps) | hold repaired to 15 ps at both corners, so routing's parasitics leave it positive |
| ABC_CLOCK_PERIOD_IN_PS | 1333 | the flow reads the period out of the SDC with sed, which misses a period set through a Tcl variable |
| CORE_UTILIZATION, PLACE_DENSITY | 45, 0.60 | |
| NUM_CORES | 4 | the bench runs beside others in CI |
| REMOVE_ABC_BUFFERS, GPL_TIMING_DRIVEN, SKIP_CTS_REPAIR_TIMING, SKIP_LAST_GASP, SKIP_REPORT_METRICS | 1, 0, 1, 1, 1 | run time: timing is repaired once, after global routing, with the routes' parasitics (see Run time below) |

The bench sets `TMPDIR=/tmp` for Yosys, whose abc is known to hang without it when TERM is unset (not met here, since it was set from the start). It drops the caller's MAKEFLAGS, so a `make flow CORNER=ss` cannot reach the flow's own CORNER, and a SIGTERM (signoff's time-out) ends the flow's tools with it.

`make lvs` is left out: as installed it fails on asap7, which has neither a CDL_FILE nor a KLAYOUT_LVS_FILE (see Failures met).

## Results

Synthesis gives 45,103 cells (6,874 flip-flops, 2,048 of them the FIFOs' word memories), 6,246 um^2; the detailed router sees 52,841 instances (tap cells and the flow's buffers added). This is the 10,000-cell class that `signoff help closing` warns of, five times over.

| run | settings | wall time to the end of global routing | what ended it |
|---|---|---|---|
| 1, stock run (`build/flow_try`) | as above, without the run-time settings | 33 min to the start of global routing (synthesis 3.5 min, floorplan 4.2, placement 13.3, clock tree 12.1), then 11.8 min of pin access | stopped by hand in the timing repair after global routing |
| 2, `signoff sim signoff/fundq.toml flow` in a fresh clone, empty HOME | as above | 34.5 min (through the clock tree 8.5 min, then global routing 26.0: pin access 9.5, timing repair 14.0) | the bench's own time-out (then 80 minutes) would have come in detailed routing, so its process was ended by hand to let the flow go on; the detailed router was then ended by hand in its first pass, 37.4 min in, at 80 % of the design with 5,796 violations, because it held 12.8 GB and still grew while a CI run shared the machine |
| 3, fault run, `python3 -m fundq.flow` in a patched clone, empty HOME | run 2's settings with the fault applied | 33.1 min (through the clock tree 8.2 min, then global routing 25.0: pin access 9.6, timing repair 13.2) | stopped by hand (SIGTERM to the bench) 78.6 min in, in the detailed router's second pass: the first pass took 29 minutes and left 10,803 violations, so the run could not end within its session |

The detailed router analyses pin access again (9.4 min, 37 CPU minutes, after the same 9.5 min in global routing), and its first pass took 27 min for 80 % of the design with 4 threads on a machine loaded to 12 by other runs. So the flow cannot meet 15 minutes on this design: the two pin-access passes alone take 19 minutes.

Timing after global routing in run 2, read by the same per-corner step on `5_1_grt.odb` with global-route parasitics (not the final figures):

| corner | setup worst slack | setup violating endpoints | hold worst slack |
|---|---|---|---|
| slow | -5.358 ns | 969 | +16.2 ps |
| fast | -1.848 ns | 32 (err_count_q) | +15.1 ps |

Repair after global routing found 287 hold violations over both corners and inserted 83 hold buffers; hold then meets its 15 ps margin at both corners.

### The error counter cannot close at 750 MHz

The worst setup path ends at `err_count_q` (rtl/fundq_logic.sv, lines 574 to 597): the checkers' `$countones` of each word's mismatches, then the loop that adds `err_even[b] + err_odd[b]` of the 16 bits one after the other under `count_bit[b]`, then the 33-bit sum with `err_count_q` and its saturation, all in one `clk_i` cycle. The conditional adds stay a chain of 32 adders (Yosys cannot merge adds through the multiplexers into one tree), and the path holds 80 full adders in series: 5.87 ns at the slow corner after placement, -4.59 ns of slack, -4.56 ns after the stock flow's repair at the clock tree, -5.33 ns in run 2, and -1.85 ns at the fast corner. No flow setting closes it; the RTL must change. (The logic now sums the counts as a registered tree, logic notes; the flow has not been run on it.) The next worst endpoints at the slow corner in run 2 are offset_cal's mag_q and ones_q (-0.44 ns), wake_seq (-0.38 ns), reg_rdata_o (-0.31 ns) and deskew (-0.31 ns); at placement in run 1, with timing-driven placement and ideal clocks, these were within -0.12 ns, so the run-time settings may have cost them, and the stock flow may close them once err_count no longer holds every repair at its worst endpoint.


## The planted fault

`tests/faults/flow_no_fast_hold.patch` sets `CORNERS = slow`: every OpenROAD step then loads the slow Liberty alone, and the repair after global routing never sees the fast corner. The bench's own timing step still reads the fast Liberty.

The patched flow (run 3) was started once in a copy of the project, before the error counter was split, and was stopped in detailed routing (see Results), so it printed no hold_slack_fast_ns: a routed figure of the fault is still to be measured. Its [[fault]] entry waits for the flow to become a bench of the sign-off configuration.

What it did reach: with both corners, the repair after global routing found 287 hold violations and inserted 83 hold buffers (run 2); with the fault, it found 249 at the slow corner alone and inserted 55 (run 3). After global routing, read by the per-corner step's commands with global-route parasitics and the fast Liberty alone, run 3's fast hold slack is -5.02 ps at three endpoints, the second flops of bit 15's Gray write-pointer synchronisers (`g_bit[15].u_fifo.g_sync[0..2].u_sync.stage_q[1]`, -5.02, -3.86 and -2.23 ps), against +15.07 ps in run 2 at the same stage. The worst is sync_2ff's direct Q to D in the `clk_i` domain: its two flops hang on different leaves of the tree, the capture clock comes 31 ps later, and the 43.5 ps of the data path do not cover that with 10 ps of hold uncertainty and 14 ps of hold time at the fast corner, less 6.4 ps of reconvergence credit (48.5 ps). A trial on run 1's placement, with the clock tree built and hold repaired at the slow corner alone, gave -4.19 ps on the same kind of endpoint (bit 4). These are a few picoseconds, so the routed figure may move; it has to be read from a finished run.

Stopping run 3 with SIGTERM also checked the bench's ending on a real flow: make and the detailed router ended with it, and it printed only `cpu_s = 4347.36` and `wall_s = 4717.61` and exited 1.

## Failures met

### The error counter's path

Met in run 1 at floorplan (-4.34 ns with the nets still unbuffered) and after placement (-4.59 ns). Cause: the RTL sums 32 counts in a chain within one cycle (see Results). Not fixed: the RTL is not the flow's to change, and no constraint was relaxed for it.

### The stock flow spent its time on that path

Run 1 took 33 minutes to reach global routing: the floorplan's repair_timing ran 98 s, 1,200 iterations on the error counter, and resized 38 gates without moving the worst slack (-4.34 ns), timing-driven global placement took 6.5 minutes, and the repair at the clock tree 7.7 minutes. Fix: REMOVE_ABC_BUFFERS, GPL_TIMING_DRIVEN = 0, SKIP_CTS_REPAIR_TIMING, SKIP_LAST_GASP and SKIP_REPORT_METRICS, so timing is repaired once, after global routing. The same stages then took 8.5 minutes. The repair after global routing still took 14 minutes and ended with the error counter as its worst endpoint, and it left other paths at the slow corner that timing-driven placement had kept within -0.12 ns at up to -0.44 ns.

### Pin access twice

Global routing's pin_access took 9.5 to 11.8 minutes (37 to 41 CPU minutes with 4 threads) for 54,504 instances, and the detailed router did the same analysis again. Not fixed: both are the stock flow's.

### The bench's time-out in the middle of detailed routing

Run 2 would have met the bench's own bound of 80 minutes in detailed routing. The bound is now 130 minutes.

### A flow left running after its bench was ended

Ending the bench's Python process left make and OpenROAD running, because the bench starts the flow in a session of its own so that its time-out can end the whole flow. Fix: the bench turns SIGTERM into a failure that ends the flow's process group first (checked with a stand-in Makefile: its sleep ended with the bench, which printed no figure and exited 1).

### Detailed routing stopped by hand

In run 2 the detailed router was ended by hand at 14:00:45, 37 minutes into its first pass, with 12.8 GB in use and growing, to keep the memory of a CI run on the same machine. The flow's 15-minute budget is out of reach until the error counter's path is gone.

### Warnings on the fast Liberty

In the flow's two-corner sessions, OpenSTA warns (STA-1111) that the fast SIMPLE library's XOR2, XNOR2 and HAxp5 timing groups are not found in the slow one. The bench's figures come from one-corner sessions, which do not pair the two libraries.

### make lvs

The asap7 platform of this installation sets neither CDL_FILE nor KLAYOUT_LVS_FILE, so the flow's `make lvs` stops at once. It is left out of the bench.

