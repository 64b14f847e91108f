# fundq-slice

fundq-slice is the DQ slice of a 12 Gb/s-per-pin point-to-point memory interface in pseudo-open-drain (POD) signalling, on the ASAP7 predictive FinFET kit at 0.7 V. One slice carries 16 DQ bits and a forwarded differential DQS strobe over 35 mm of package and board trace. The transmitter pulls the pad down through 40 Ω and the far end terminates to VDDQ through 60 Ω, so a bit swings from 700 mV to 280 mV around a reference of 490 mV.

The driver is the heart of the design. Every pull-down and pull-up leg carries a diode-connected device across its triode device, behind the leg's own data switch, so the leg's impedance stays flat over 0.2 to 0.8 VDDQ while a disabled leg draws nothing. The same legs, four pull-ups at a time, are the on-die termination at the receiving end.

The slice trains itself. The logic (`rtl/`) calibrates the driver and termination against the bench's 240 Ω reference, trims every slicer's offset, and centres each bit's strobe delay on its eye, all on a real-number model of the slice (`model/`) whose parameters come from transistor simulations of the lane's own block instances at the corner. The transistor lane then runs at the codes that the logic found, with one fixed-seed mismatch draw on every device.

## Block diagram

```
 16:8 bytes (1.5 GHz) -> ser2to1 -> ser4to1 main --> predriver -> driver (6 of 7 legs, 40 ohm) -> pad
                                 \-> ser4to1 post --/  (0 to 2 legs take the inverse of the previous bit)
 pad -> channel (35 mm, dq0 dq1 dq2 coupled, DQS pair) -> pad -> driver as ODT (4 pull-up legs, 60 ohm)
 pad -> slicer (rising strobe)  -> demux8 --\
     -> slicer (falling strobe) -> demux8 ---> 16 bits at 750 MHz on ck8
 vref_dac -> slicer references
 DQS pads -> dqs_rx -> strobe wire (16 taps) -> delay_line (this bit) -> slicer clocks, demux8, div8 -> ck8
```

| block | file | what it does |
|---|---|---|
| ser2to1 | `circuits/ser2to1.sp` | bytes at 1.5 GHz to 4-bit words at 3 GHz |
| ser4to1 | `circuits/ser4to1.sp` | 4:1 on four 3 GHz phases, q0 and q1 retimed on ph270, q2 and q3 on ph90 |
| predriver | `circuits/predriver.sp` | per-leg gates, each leg on the main bit or the inverse of the post bit |
| driver_leg_pd, driver_leg_pu | `circuits/driver_leg_pd.sp`, `circuits/driver_leg_pu.sp` | one 240 Ω linearised leg with a 6-bit finger trim |
| driver | `circuits/driver.sp` | 7 + 7 legs (parent level) |
| pad | `circuits/pad.sp` | 200 fF of pad and ESD capacitance |
| vref_dac | `circuits/vref_dac.sp` | 6-bit ladder, 0.50 to 0.90 VDDQ |
| slicer | `circuits/slicer.sp` | StrongARM with SR latch, signed trim, cal switch |
| dqs_rx | `circuits/dqs_rx.sp` | DQS pair to a CMOS strobe |
| delay_line | `circuits/delay_line.sp` | 7-bit strobe delay, 4 thermometer MSBs and 3 binary LSBs |
| div8 | `circuits/div8.sp` | word clock ck8, restarted from a synchronised enable |
| demux8 | `circuits/demux8.sp` | 1:8, shifts on one strobe edge and loads on the other |
| channel | `channel/channel.sp` | RLGC ladder with skin and dielectric branches, the project's board model |

The bit order that every block follows is in `doc/bit_order.rst`, and the review of the plan in `doc/design_review.rst`.

## Results

Every figure below comes from ngspice on the kit's models (schematic, with estimated wire loads), unless it says model. The lane figures come from one run each, so they prove no low error rate.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| channel loss at 6 GHz | 6.63 dB | 6.63 dB | 6.63 dB | `make blocks`, ladder .ac |
| weaker neighbour's far-end crosstalk at 6 GHz | -24.05 dB | -24.05 dB | -24.05 dB | `make blocks`, ladder .ac |
| post-cursor tap chosen | 1 of 6 legs | | | `make budget`, model estimate at ss (146 mV, 0.72 UI) |
| leg codes pull-down / pull-up | 24 / 18 | 50 / 45 | 8 / 6 | `make blocks`, leg search at 0.5 VDDQ |
| leg impedance over 0.2 to 0.8 VDDQ, pull-down | 220 to 249 Ω | 223 to 263 Ω | 223 to 245 Ω | `make blocks`, at the codes above |
| leg impedance over 0.2 to 0.8 VDDQ, pull-up | 224 to 256 Ω | 225 to 262 Ω | 230 to 244 Ω | `make blocks`, at the codes above |
| strobe delay range, code 0 to 127 | 251 ps | 399 ps | 158 ps | `make blocks`, every 16th code |
| strobe delay steps | 1.44 to 2.18 ps | | | `make delay-sweep` at tt, 110 of 127 steps |
| serializer errors, main and post, 64 bits | 0, 0 | 0, 0 | 0, 0 | `benches/ser.sp` |
| serializer jitter p-p | 2.6 ps | 8.2 ps | 2.8 ps | `benches/ser.sp` |
| dqs_rx duty-cycle distortion | 0.18 ps | 0.58 ps | 0.38 ps | `benches/dqs_rx.sp` |
| PRBS7 errors / bits compared | 0 / 265 | 0 / 265 | 0 / 265 | lane bench under `signoff run` on a clean clone, 344 bits sent, 17 words checked |
| eye at the slicer input, height | 177 mV | 159 mV | 190 mV | same run, 288 UI after a 3.5 ns lead-in |
| eye at the slicer input, width | 0.80 UI | 0.79 UI | 0.80 UI | same run |
| energy per bit, with termination and 1/16 of the strobe path | 0.364 pJ | 0.324 pJ | 0.417 pJ | same run |
| strobe delay code chosen by the timing pass | 6 | 3 | 46 | same run, 5 ns timing pass at code 0 |

The energy at tt splits into 0.035 pJ for the serializers and pre-driver, 0.065 pJ for the driver, 0.204 pJ for the termination, 0.021 pJ for the receiver's slicers, delay line, div8 and demux8, and 0.039 pJ for one sixteenth of the strobe path. The lane runs with the tap of 1 leg, the leg codes of the leg search and the reference code 32, which is the ladder's tap nearest 0.7 VDDQ by design (the DAC bench puts 0.7 VDDQ between codes 31 and 32). The slicer trims stay at 0, because the lane has no mismatch draw yet. The aggressors run one bit away from their intended offsets (see `doc/notes/lane.md`).

![eye at ss](doc/eye_ss.png)

The eyes at tt and ss (`doc/eye_tt.png`, `doc/eye_ss.png`) are v(pad) - v(vref) of the counted runs above, folded on the eye centre by `python3 -m fundq.plots RUN --out FILE`, which writes them.

Before the whole lane ran on transistors, the same bench ran at tt with the behavioural twins of vref_dac and dqs_rx and every other block as transistors (`fundq.bench.run_lane` outside signoff): 0 errors in 281 bits compared, 177 mV and 0.80 UI at the slicer input, 0.365 pJ/bit.


## What you need

- `signoff`, the project's sign-off command, installed on the machine. `signoff run signoff/fundq.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (models, OSDI BSIM-CMG and the standard-cell netlists).
- Python 3.11 with the packages in `requirements.txt` (numpy, scikit-rf, matplotlib, pytest), which `make` installs.

## Use

| command | what it does |
|---|---|
| `make lane CORNER=tt` | the block sweeps, then the transistor lane: prints errors, bits compared, the eye at the slicer input and the energy per bit |
| `make blocks CORNER=tt` | the block sweeps alone: channel loss and crosstalk, the tap, the driver codes, the delay line |
| `make test` | the tests of the measurements, the channel script and the bit order (CI runs this) |
| `make budget CORNER=ss` | the channel's pulse check and the eye estimates with each tap (model); it writes the plot `doc/channel_loss.png` |
| `make delay-sweep CORNER=ss` | the full 128-code delay-line sweep, about 40 minutes of CPU at tt |
| `signoff sim signoff/fundq.toml lane --corner tt` | one bench at one corner under signoff |

`make lane` and `make test` do all the set-up on a fresh machine. A lane run takes about an hour of CPU at one corner, because every BSIM-CMG device costs about 12 µs an iteration and the lane holds about 3000 of them.

Runs write into `build/`, which is not committed.
