slicer offset testbench
.include header.spice
.include cells.spice
.include kitcells.spice
.include draws.spice

.param period=166.667p first_edge=100p vref='0.7*vdd'

* pulse shape as a function of time
* The clock and the supply ramps are B-sources of time, because ngspice cuts its step at
* every corner of a PULSE or PWL source. trapezoid() of cycle_phase() takes the arguments
* of a PULSE source and gives exactly its waveform.
.func cycle_phase(t, delay, per) = {max(t - delay, 0) - per*floor(max(t - delay, 0)/per)}
.func trapezoid(p, rise, fall, width) = {max(0, min(min(p/rise, 1), (rise + width + fall - p)/fall))}

* supplies, ramped from zero
* The run starts at zero with uic because a deck of many slicers has no operating point.
Bbench vddb 0 V='vdd*min(time/50p, 1)'
Bslice vdds 0 V='vdd*min(time/50p, 1)'
Xhi 0 vddb hi TIEHIx1_ASAP7_75t_R
Xlo 0 vddb lo TIELOx1_ASAP7_75t_R

* 6 GHz clock, buffered for each slicer on its own
* The trim's gain depends on the clock edge, so no slicer shares a clock inverter with another.
Bck ckraw 0 V='vdd*trapezoid(cycle_phase(time, first_edge, period), 12p, 12p, 0.5*period-12p)'

* calibration switch control of the mismatch slicers
* The search changes the level of calsrc between decisions, and two kit inverters give it a real edge.
Vcal calsrc 0 dc 0
Xcal_a 0 vddb calsrc caln INVx1_ASAP7_75t_R
Xcal_b 0 vddb caln cal INVx2_ASAP7_75t_R

* reference, the DAC's tap level
Vref ref 0 dc 'vref'

* one slicer's surroundings
* The input source comes through 50 Ohm onto the pad capacitance, and the reference through a DAC tap
* resistance onto its decoupling capacitor. Two kit inverters give the slicer its clock. Each trim pin
* is static between decisions and comes from its source through 1 kOhm. q drives one demultiplexer
* input and qb an inverter of the same load.
.subckt seat ckraw ck src inp ref inm tin0 tin1 tin2 tin3 tin4 tin5 tin6 t0 t1 t2 t3 t4 t5 t6 q qb vdd
Xckn 0 vdd ckraw ckn INVx2_ASAP7_75t_R
Xck 0 vdd ckn ck INVx2_ASAP7_75t_R
Rin src inp '50*rscale'
Xpad inp pad
Rref ref inm '4k*rscale'
Cref inm 0 '1p*cscale'
Rt0 tin0 t0 '1k*rscale'
Rt1 tin1 t1 '1k*rscale'
Rt2 tin2 t2 '1k*rscale'
Rt3 tin3 t3 '1k*rscale'
Rt4 tin4 t4 '1k*rscale'
Rt5 tin5 t5 '1k*rscale'
Rt6 tin6 t6 '1k*rscale'
Xload 0 vdd q ql INVx2_ASAP7_75t_R
Xloadb 0 vdd qb qbl INVx2_ASAP7_75t_R
.ends seat

* mismatch slicers, one for each seed, and slicers without mismatch for the trim steps and span
.include seats.spice
