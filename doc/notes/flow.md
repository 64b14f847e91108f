# OpenROAD flow notes

`make flow` (or `python3 -m fundq.flow`, to become the sign-off bench `flow`) takes `fundq_logic` through the stock OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow`) on asap7, in a build folder of its own (`build/flow`, or `$SIGNOFF_DIR/flow` under signoff), which it empties first. It never writes into `$FLOW_HOME`. The design configuration is `flow/config.mk`, the constraints `flow/constraint.sdc`, and the per-corner timing step `flow/corner_sta.tcl`. `make flow-image` draws the routed layout into `doc/logic_layout.png` with `flow/layout_image.py`.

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
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 20, 15 (ps) | timing is repaired once, at the clock tree with placement parasitics, at both corners, with margins for routing's parasitics |
| ABC_CLOCK_PERIOD_IN_PS | 1333 | the flow reads the period out of the SDC with sed, which misses a period set through a Tcl variable |
| CORE_UTILIZATION, PLACE_DENSITY | 45, 0.60 | |
| NUM_CORES | 8 (`--threads`) | every thread of an 8-core machine; run 2 used 4 beside other runs |
| REMOVE_ABC_BUFFERS, GPL_TIMING_DRIVEN, SKIP_INCREMENTAL_REPAIR, SKIP_LAST_GASP, SKIP_REPORT_METRICS | 1, 0, 1, 1, 1 | run time: the floorplan only drops synthesis's buffers, placement is not timing-driven, nothing is repaired after global routing, and the stages' own metric reports are skipped |
| DETAILED_ROUTE_ARGS | the stock arguments (`-droute_end_iter 64 -verbose 1 -drc_report_iter_step 5`) and `-no_pin_access` | no cell changes after global routing, so the detailed router takes the pin access that global routing found instead of finding it again (5 to 9 minutes) |

The bench sets `TMPDIR=/tmp` for Yosys, whose abc is known to hang without it when TERM is unset (not met here, since it was set from the start). It drops the caller's MAKEFLAGS, so a `make flow CORNER=ss` cannot reach the flow's own CORNER, and a SIGTERM (signoff's time-out) ends the flow's tools with it.

`make lvs` is left out: as installed it fails on asap7, which has neither a CDL_FILE nor a KLAYOUT_LVS_FILE (see Failures met).

## Results

| run | logic | settings | wall time and CPU | what it gave |
|---|---|---|---|---|
| 1, stock run | 45,103 cells, the error counter in one cycle | as in Settings, without the run-time settings | 33 min to the start of global routing (synthesis 3.5, floorplan 4.2, placement 13.3, clock tree 12.1), then 11.8 min of pin access | stopped (SIGTERM) in the timing repair after global routing |
| 2, `signoff sim signoff/fundq.toml flow`, fresh clone, empty HOME | as run 1 | run-time settings, repair after global routing, 4 threads | 34.5 min to the end of global routing (pin access 9.5, timing repair 14.0) | setup -5.36 ns (slow) and -1.85 ns (fast) after global routing, hold met; the detailed router was stopped (SIGTERM) 37 min into its first pass at 12.8 GB |
| 3, fault run (`python3 -m fundq.flow` in a patched clone) | as run 1 | run 2's with the fault | 33.1 min to the end of global routing | fast hold -5.02 ps after global routing; stopped in the detailed router's second pass, 78.6 min in |
| 4, `python3 -m fundq.flow --threads 8` in a copy of the tree | 39,897 cells: registered starts, error pipeline, trims held in the register block, 8-bit word counts (logic notes) | run 2's, 8 threads | 22 min to the end of global routing (pin access 5.6 min, repair 3 min) | the repair after global routing stopped at -48.6 ps (the wake's state); stopped (SIGTERM) 90 % into the detailed router's first pass, at 12.7 GB, to leave the memory to run 5 |
| 5, the same in another copy | 40,182 cells: run 4's, and the checkers' error flags and the wake's time-out count | Settings above: repair at the clock tree, nothing after global routing, one pin access, 8 threads | 83.4 min, 22,134 CPU s: synthesis 2.5, floorplan 0.9, placement 5.6, clock tree 1.9, global routing 9.6 (pin access 8.6, beside run 4), detailed routing 57.7 (passes of 9,828, 823, 435, 7 and 0 violations; its last 30 minutes beside a CI run, at the lowest priority), reports 2.7 | 0 route violations; setup -0.064 ns slow, +0.258 ns fast; hold +0.043 ns slow, +0.012 ns fast |
| 6, the same in another copy | 40,511 cells: run 5's, and the read address registered | as run 5 | 70.0 min, 16,833 CPU s, beside two CI runs at the lowest priority: synthesis 1.5, floorplan 0.6, placement 4.5, clock tree 1.3 (repair left -50.7 ps at the wake's wait on placement parasitics), global routing 7.1 (pin access 6.4), detailed routing 49.9 (passes of 9,404, 859, 367, 6 and 0 violations; up to 15 GB), reports 2.9 | 0 route violations; setup -0.028 ns slow (the wake's flush and settle waits: the count's adder and a 16-bit compare), +0.266 ns fast; hold +0.046 ns slow, +0.015 ns fast |

Run 5 is the first routed layout of the logic. Its three setup failures at the slow corner all run from `reg_addr_i` (400 ps of input delay) through the read mux's decode into `reg_rdata_o`'s register; the repair at the clock tree had left +4.6 ps on placement parasitics, and routing's longer input wires took the rest. The logic now registers the read address too (logic notes), and run 6 met that path. Its own three failures at the slow corner, -28 ps at worst, run from the wake's wait count through its adder and a 16-bit compare into the wake's state; the logic now counts those waits down (logic notes), and no run of the flow on that has been made. `doc/logic_layout.png` shows run 6's routes. The fast corner's hold of +12 ps is the 15 ps margin of the repair at the clock tree less what routing moved.

Detailed routing is the flow's cost: its first pass alone took 111 CPU minutes (16.9 minutes on 8 threads) for 47,086 instances, of which 4,474 are tie cells (one on the unused set input of every flip-flop with an asynchronous reset, as the flow's repair_tie_fanout places them) and 1,660 tap cells, and it used up to 15 GB. The whole flow took 22,134 CPU s in run 5 and 16,833 CPU s in run 6, about as much as every other bench of the sign-off configuration together (20,504 CPU s in the CI run of a609b41), so with the flow and its planted fault CI would need 55,000 to 65,000 CPU s, about 2 hours of 8 cores. The flow is therefore not yet a bench of the sign-off configuration, and its 15-minute budget is out of reach at this size of logic (signoff/pending).

## The planted fault

`tests/faults/flow_no_fast_hold.patch` sets `CORNERS = slow`: every OpenROAD step then loads the slow Liberty alone, and the repair at the clock tree never sees the fast corner. The bench's own timing step still reads the fast Liberty.

The patched flow (run 3) was started once in a copy of the project, before the error counter was split and while the repair still ran after global routing, and was stopped in detailed routing (see Results), so it printed no hold_slack_fast_ns: a routed figure of the fault is still to be measured. Its [[fault]] entry waits for the flow to become a bench of the sign-off configuration.

What it did reach: with both corners, the repair after global routing found 287 hold violations and inserted 83 hold buffers (run 2); with the fault, it found 249 at the slow corner alone and inserted 55 (run 3). After global routing, read by the per-corner step's commands with global-route parasitics and the fast Liberty alone, run 3's fast hold slack is -5.02 ps at three endpoints, the second flops of bit 15's Gray write-pointer synchronisers (`g_bit[15].u_fifo.g_sync[0..2].u_sync.stage_q[1]`, -5.02, -3.86 and -2.23 ps), against +15.07 ps in run 2 at the same stage. The worst is sync_2ff's direct Q to D in the `clk_i` domain: its two flops hang on different leaves of the tree, the capture clock comes 31 ps later, and the 43.5 ps of the data path do not cover that with 10 ps of hold uncertainty and 14 ps of hold time at the fast corner, less 6.4 ps of reconvergence credit (48.5 ps). A trial on run 1's placement, with the clock tree built and hold repaired at the slow corner alone, gave -4.19 ps on the same kind of endpoint (bit 4). These are a few picoseconds, so the routed figure may move; it has to be read from a finished run.

Stopping run 3 with SIGTERM also checked the bench's ending on a real flow: make and the detailed router ended with it, and it printed only `cpu_s = 4347.36` and `wall_s = 4717.61` and exited 1.

## Failures met

### The error counter's path

Met in run 1 at floorplan (-4.34 ns with the nets still unbuffered) and after placement (-4.59 ns). Cause: the RTL summed 32 counts in a chain within one cycle, 80 full adders in series (5.87 ns at the slow corner after placement). Fixed in the logic, not by a constraint: the counts are summed as a tree over three registers (logic notes).

### The stock flow spent its time on that path

Run 1 took 33 minutes to reach global routing: the floorplan's repair_timing ran 98 s, 1,200 iterations on the error counter, and resized 38 gates without moving the worst slack (-4.34 ns), timing-driven global placement took 6.5 minutes, and the repair at the clock tree 7.7 minutes. Fix: REMOVE_ABC_BUFFERS, GPL_TIMING_DRIVEN = 0, SKIP_CTS_REPAIR_TIMING, SKIP_LAST_GASP and SKIP_REPORT_METRICS, so timing is repaired once, after global routing. The same stages then took 8.5 minutes. The repair after global routing still took 14 minutes and ended with the error counter as its worst endpoint, and it left other paths at the slow corner that timing-driven placement had kept within -0.12 ns at up to -0.44 ns. Once the logic's long paths were gone (logic notes), run 5 moved the one repair to the clock tree (61 s), which lets the detailed router keep global routing's pin access (next).

### Pin access twice

Global routing's pin_access took 9.5 to 11.8 minutes (37 to 41 CPU minutes with 4 threads) for 54,504 instances, and the detailed router did the same analysis again (5 to 9 minutes). Fix (run 5): nothing is repaired after global routing (SKIP_INCREMENTAL_REPAIR), so every cell stands where pin access found it, and the detailed router takes that access (`-no_pin_access` in DETAILED_ROUTE_ARGS); it began routing 23 s after loading. Global routing's own pin access stays, 5 to 9 minutes.

### The bench's time-out in the middle of detailed routing

Run 2 would have met the bench's own bound of 80 minutes in detailed routing. The bound is now 130 minutes.

### A flow left running after its bench was ended

Ending the bench's Python process left make and OpenROAD running, because the bench starts the flow in a session of its own so that its time-out can end the whole flow. Fix: the bench turns SIGTERM into a failure that ends the flow's process group first (checked with a stand-in Makefile: its sleep ended with the bench, which printed no figure and exited 1).

### Detailed routing stopped beside a CI run

In run 2 the detailed router was ended (SIGTERM) at 14:00:45, 37 minutes into its first pass, with 12.8 GB in use and growing, to keep the memory of a CI run on the same machine. Run 5 showed where the router's time goes: see Results.

### Setup at the register read after routing

Met in run 5: -64 ps at the slow corner at three bits of `reg_rdata_o`'s register, from `reg_addr_i` through the read mux's decode, where the repair at the clock tree had left +4.6 ps on placement parasitics. Cause: the input's 400 ps of delay, its wire across the die and the decode in one cycle. Fix: the logic registers the read address (logic notes).

### Setup at the wake's waits after routing

Met in run 6: -28 ps at the slow corner at the wake's state, from its wait count through the count's adder and a 16-bit compare with FLUSH_WORDS or SETTLE_WAIT; the repair at the clock tree had left -50.7 ps there on placement parasitics. Fix: the logic counts each wait down from its register (logic notes). The flow has not been run on it.

### The layout picture a flat tint

`flow/layout_image.py` drew every level of the final GDS with the platform's layer properties, and the cells and the fill covered the die in one flat tint (881 kB). Fix: it copies the top cell's own shapes on M3 to M7, the routes and the power grid, without the cells and the vias, and draws them in five solid colours in a palette of 32 (42 kB for runs 5 and 6).

### Warnings on the fast Liberty

In the flow's two-corner sessions, OpenSTA warns (STA-1111) that the fast SIMPLE library's XOR2, XNOR2 and HAxp5 timing groups are not found in the slow one. The bench's figures come from one-corner sessions, which do not pair the two libraries.

### make lvs

The asap7 platform of this installation sets neither CDL_FILE nor KLAYOUT_LVS_FILE, so the flow's `make lvs` stops at once. It is left out of the bench.

