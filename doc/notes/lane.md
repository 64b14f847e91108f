# Lane bring-up

The lane bench (`benches/lane.sp`, driven by `fundq/bench.py`) puts one DQ bit and the whole strobe path into one ngspice transient. These are the failures met while it was closed, with cause and fix.

## Behavioural lane did not simulate

The lane was first run with every cell replaced by its behavioural twin. The twins of demux8 and div8 hold their state on capacitors charged by B-source currents, so their storage nodes have no DC path while the clock gate is off, and the operating point stopped on a singular matrix. The delay-line twin, whose stages are tanh comparators with 20 mV of transition width, drove the time step to femtoseconds, so the 12 ns timing pass reached 5 ps in five minutes. The lane was then closed one block at a time on the transistor cells, keeping behavioural twins only for vref_dac and dqs_rx until their transistor versions existed.

## No operating point

With about 3000 BSIM-CMG devices the operating point spent minutes in gmin stepping without converging. The kit's BUFx2 source drivers made it worse (the same was seen in the driver and serializer benches). Every bench source now drives its block through a kit inverter, with the source written inverted, and the transient starts from rest (`uic`). The reference is given an initial condition at the ladder's tap voltage, because its decoupling capacitor would otherwise take several nanoseconds to charge.

## Simulation time

The first full deck carried whole delay lines for the other fifteen bits on the strobe wire, about 8800 devices, and took 0.6 s of CPU a time step. Each of the other bits is now its delay line's one-fin input inverter with a small load, which is the load the wire sees. DQSB takes the inverse of the DQS stream through the post path of its own pre-driver, so the strobe needs one serializer chain instead of two. The time step is limited to 2 ps, which takes about two thirds of the CPU time of a 1 ps limit on the lane. With these changes a nanosecond of lane costs about two minutes of CPU at tt.

## Termination on the wrong legs

In the first run the receiving driver enabled pull-up legs 4 to 6 instead of 0 to 3, so the line was terminated by 80 Ω. The gp ports of legs 0 to 3 are now tied low and those of legs 4 to 6 high, in the DQ and both DQS terminations.

## Eye latency range

The eye measurement was first asked to try latencies up to 16 UI, which reach before the first bit sent for a window that starts 12 UI after it. The range is now 0 to 7 UI, which covers the pre-driver, driver, pads and the 218 ps of channel delay.

## Aggressor offsets one bit off

The aggressor sources are placed by the fractional phase of the victim's transmit pad crossings, taken in the timing pass, so they are edge-aligned with the victim. The whole-UI latency from dout to the pad (1 UI at tt, found afterwards by measuring the eye at the transmit pad of the tt timing pass) is not taken out. Each aggressor therefore reaches the far end one bit ahead of its place, and the lane runs the neighbours at offsets of 43 and 86 bits instead of 42 and 85. The fix is to delay the aggressor streams by the measured whole-UI latency. It is listed in `signoff/pending` until it is made and the lane is rerun.
