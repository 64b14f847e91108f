# DQS receiver

dqs_rx turns the forwarded POD strobe pair into the CMOS strobe that runs across the slice to the 16 delay lines. It is built from 26 BSIM-CMG devices in circuits/dqs_rx.sp.

## Design

Two NMOS differential pairs with PMOS current-mirror loads share one tail device, which is gated by en. Amplifier a has its output (outa) on the dqsb side, so outa follows dqs, and amplifier b has the inputs swapped, so outb follows dqsb. The input common mode of about 0.47 V suits an NMOS pair, and the 0.25 V differential steers the tail fully, so both outputs swing nearly rail to rail.

Each output is restored by a two-fin inverter (na, nb). A weak cross-coupled inverter pair between na and nb averages the two paths. The rising edge of a mirror-loaded output is slower than its falling edge, and the two amplifiers make that error in opposite phases, so the pair cancels most of it. The strobe is taken from nb through a pre-driver and an SLVT driver (24 NMOS and 31 PMOS fins). The driver is made fast because the PMOS to NMOS strength ratio moves with temperature, and the resulting skew scales with the driver delay. The PMOS width was trimmed for the smallest duty-cycle distortion over tt, ss and ff.

While en is low, the tail is off, two PMOS devices hold outa and outb at vdd, and a PMOS header cuts the pull-ups of the cross-coupled pair. na and nb then sit low, and strobe is held low. No path from vdd to vss remains, so only leakage flows.

The block needs no operating point. From all nodes at 0 V with the supply stepped on, strobe rises by about 0.1 V for a few picoseconds and returns low. The first strobe edge after en is already within 2 ps of its final timing.

| port | direction | description |
|---|---|---|
| dqs, dqsb | input | POD strobe pair, 0.35 to 0.60 V at 6 GHz |
| en | input | CMOS enable, high to receive |
| strobe | output | CMOS strobe in phase with dqs, low while disabled |
| vdd, vss | supply | strobe path supply |

## Testbench

benches/dqs_rx.sp drives two copies of the receiver, each from a pair of antiphase 6 GHz sources with 20 ps edges through 25 ohm. The first pair swings from 0.35 to 0.60 V and the second from 0.40 to 0.55 V. Each strobe drives the strobe tree (Strobe tree note) with a one-fin inverter at every bit. The trees have supplies of their own, which are held off for the operating point and stepped on with the transient. The deck starts from rest with uic, raises en at 0.1 ns and drops it at 3.0 ns, and the inputs stop toggling at 3.17 ns so that the parked current is measured with static inputs. Before the transient, an operating point and a 1 GHz AC analysis give the input capacitance with en high.

Run it with:

```
python3 -m fundq.spice benches/dqs_rx.sp --corner tt --dir build/runs/dqsrx-tt
```

Every timing figure is taken at bit 0 of the tree at vdd/2. The bench stops with an error if an edge is missing, if the strobe does not settle within 16 cycles, or if the strobe rises above a quarter of vdd before en.

| figure | meaning |
|---|---|
| dqsrx_dcd_ps | magnitude of high time minus low time, averaged over four periods from 1.9 ns |
| dqsrx_delay_ps | input differential crossing to the strobe crossing, through the receiver's output |
| dqsrx_settle_ns | en crossing to the first rising edge that stays within 2 ps of its final phase |
| dqsrx_power_uw | receiver and tree supply power over the same four periods |
| dqsrx_small_* | the same four figures with the 0.40 to 0.55 V input |
| dqsrx_park_v, dqsrx_park_uw | strobe level and supply power with en low and static inputs |
| dqsrx_powerup_v | highest level of the receiver's output from 50 ps after power-up to en |
| dqsrx_cin_high_ff, dqsrx_cin_low_ff | input capacitance of dqs at 0.60 V and of dqsb at 0.40 V |
| tree_delay_ps | receiver's output to bit 0, rising |
| tree_dcd_ps, tree_small_dcd_ps | high time minus low time at bit 0 less the same at the receiver's output |
| tree_skew_rise_ps, tree_skew_fall_ps | arrival at bit 0 (furthest) less that at bit 1 (nearest) |

The results below were run with the earlier load, a 16-section ladder of 100 ohm and 20 fF in all. The Strobe tree note gives the bench's figures with the tree.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| DCD, 0.35 to 0.60 V (ps) | 0.18 | 0.58 | 0.38 |
| DCD, 0.40 to 0.55 V (ps) | 0.19 | 0.51 | 0.32 |
| delay (ps) | 39.1 | 54.7 | 30.2 |
| delay, 0.40 to 0.55 V (ps) | 42.0 | 58.8 | 32.5 |
| settle (ns) | 0.099 | 0.113 | 0.091 |
| power (µW) | 117 | 112 | 126 |
| parked power (µW) | 0.08 | 0.43 | 0.05 |
| strobe at power-up (V) | 0.087 | 0.072 | 0.115 |
| input capacitance, high (fF) | 0.23 | 0.20 | 0.28 |
| input capacitance, low (fF) | 0.15 | 0.14 | 0.16 |

The high time is slightly shorter than the low time at every corner. The input capacitance excludes the pad and the wire on dqs and dqsb.

Mismatch has not been simulated. The input pair sees about 25 mV/ps of differential slope with 20 ps edges, so a 10 mV offset moves each crossing by roughly 0.4 ps in opposite directions and the slower edges of the real channel will move them further. Unequal common modes on dqs and dqsb, as seen in the lane, have not been run on their own either.

The behavioural twin in circuits/behavioural/dqs_rx.sp gives 14 ps of delay at tt against 39 ps for the transistor block, and it draws no supply current.

## Design notes

These are the failures met while the block was brought up, with cause and fix.

- With a single eight-fin RVT inverter driving the wire, the strobe did not reach full swing within a half period, and the duty-cycle distortion was about 20 ps at tt. A pre-driver was added and the driver was widened.
- With an LVT driver of 14 and 16 fins, the distortion was 0.6 ps at tt but 4.6 ps at ss. The PMOS loses more strength than the NMOS when hot, and the skew grows with the driver delay. The driver was changed to SLVT with 24 and 31 fins, which brought every corner under 0.6 ps.
- The first parking scheme pulled outa low and outb high. With en low, a current of 13 µA still flowed from the mirror through one input device, the tail node and the other input device into the pull-down. Both outputs are now parked high, which leaves the tail with no path to vss, and a header cuts the cross-coupled pull-ups, which would otherwise fight the restoring inverters.
- The first bench printed its figures after the AC analysis, when the transient vectors were no longer in the current plot. The AC analysis now runs first. The measurement window was also moved from 2.2 ns to 1.9 ns, because with the slower behavioural twin the last edge of the window fell after en was dropped.
