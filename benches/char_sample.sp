characterisation: sampling instant of the lane's slicers against their clock edge
.include header.spice
.include cells.spice
.include kitcells.spice
.include mismatch.spice

* pulse shapes as functions of time, as in the trip-point searches
.func cycle_phase(t, delay, per) = {max(t - delay, 0) - per*floor(max(t - delay, 0)/per)}
.func trapezoid(p, rise, fall, width) = {max(0, min(min(p/rise, 1), (rise + width + fall - p)/fall))}

* supplies, ramped from zero
Bbench vddb 0 V='vdd*min(time/50p, 1)'
Bslice vdds 0 V='vdd*min(time/50p, 1)'
Xhi 0 vddb hi TIEHIx1_ASAP7_75t_R
Xlo 0 vddb lo TIELOx1_ASAP7_75t_R

* reference of the data slicers
Vref_data ref_data 0 '0.7*vdd'

* successive approximation of the data edge's time in the bench
* held is the edge's shift from its start, 1 mV for 1 ps. Window a moves it by the cycle's
* step, later when the slicer saw the new level and earlier when it saw the old one;
* window b, once the data is back at its old level, holds the moved value.
.subckt edge_search q held vdd window_a window_b step polarity
Bmove 0 move I = 'v(window_a)*(v(held) + v(polarity)*v(step)*tanh((v(q) - 0.5*v(vdd))/20m) - v(move))*1m'
Cmove move 0 1f
Rmove move 0 1g
Bhold 0 held I = 'v(window_b)*(v(move) - v(held))*1m'
Chold held 0 1f
Rhold held 0 1g
.ends edge_search

.include sample_searches.spice

.options reltol=1e-3
.control
run
write char_sample.raw
rusage time
echo "fig sample_done = 1"
.endc
.end
