characterisation: trip points of the lane's slicers and ZQ comparator
.include header.spice
.include cells.spice
.include kitcells.spice
.include mismatch.spice

.param period=166.667p first_edge=100p

* pulse shapes as functions of time
* The clock, the search windows and the supply ramps are B-sources of time, because ngspice
* cuts its step at every corner of a PULSE or PWL source. trapezoid() of cycle_phase() takes
* the arguments of a PULSE source and gives exactly its waveform.
.func cycle_phase(t, delay, per) = {max(t - delay, 0) - per*floor(max(t - delay, 0)/per)}
.func trapezoid(p, rise, fall, width) = {max(0, min(min(p/rise, 1), (rise + width + fall - p)/fall))}

* supplies, ramped from zero
* Many BSIM-CMG latches make the operating point fail, so the run starts at zero with uic.
Bbench vddb 0 V='vdd*min(time/50p, 1)'
Bslice vdds 0 V='vdd*min(time/50p, 1)'
Xhi 0 vddb hi TIEHIx1_ASAP7_75t_R
Xlo 0 vddb lo TIELOx1_ASAP7_75t_R

* reference levels: the data slicers at 0.7 VDDQ, the ZQ comparator at 0.5 VDDQ
Vref_data ref_data 0 '0.7*vdd'
Vref_zq ref_zq 0 '0.5*vdd'

* clock at 6 GHz through a tree of kit inverters, three inversions
Bck ckraw 0 V='vdd*(1 - trapezoid(cycle_phase(time, first_edge, period), 12p, 12p, 0.5*period-12p))'
Xckroot 0 vddb ckraw ckn INVx4_ASAP7_75t_R
Xckmid0 0 vddb ckn ckm0 INVx4_ASAP7_75t_R
Xckmid1 0 vddb ckn ckm1 INVx4_ASAP7_75t_R
Xckmid2 0 vddb ckn ckm2 INVx4_ASAP7_75t_R

* successive approximation in the bench
* Window a, 50 ps after each falling clock edge, moves the input by a step against the last
* decision, and the step halves every cycle. Window b, half a period later, holds the moved value.
Bwindow_a window_a 0 V='trapezoid(cycle_phase(time, first_edge+1.5*period+50p, period), 2p, 2p, 12p)'
Bwindow_b window_b 0 V='trapezoid(cycle_phase(time, first_edge+2*period+50p, period), 2p, 2p, 12p)'
.subckt search q src ref vdd window_a window_b step
Bmove 0 move I = 'v(window_a)*(v(held) - v(step)*tanh((v(q) - 0.5*v(vdd))/20m) - v(move))*1m'
Cmove move 0 1f
Rmove move 0 1g
Bhold 0 held I = 'v(window_b)*(v(move) - v(held))*1m'
Chold held 0 1f
Rhold held 0 1g
Bsrc src 0 V = 'v(ref) + v(move)'
.ends search

.include slicer_searches.spice

.options reltol=1e-3
.control
run
write char_slicer.raw
rusage time
echo "fig slicer_done = 1"
.endc
.end
