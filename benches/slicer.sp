slicer testbench
.include header.spice
.include cells.spice
.include kitcells.spice

.param period=166.667p first_edge=100p vref='0.7*vdd'
.csparam vdd_c='vdd' period_c='period' first_edge_c='first_edge'

* supplies, ramped from zero
* Many BSIM-CMG latches make the operating point fail, so the run starts at zero with uic and the references set by .ic.
Vbench vddb 0 pwl(0 0 50p 'vdd')
Vslice vdds 0 pwl(0 0 50p 'vdd')
Venergy vdde 0 pwl(0 0 50p 'vdd')
Xhi 0 vddb hi TIEHIx1_ASAP7_75t_R
Xlo 0 vddb lo TIELOx1_ASAP7_75t_R

* clock at 6 GHz through kit inverters
* Kit inverters stand in for buffers throughout, because BUFx2 slows the solver about tenfold here.
Vck ckraw 0 pulse(0 'vdd' 'first_edge' 12p 12p '0.5*period-12p' 'period')
Xckroot 0 vddb ckraw ckn INVx4_ASAP7_75t_R
Xck_mid 0 vddb ckn ck_mid INVx2_ASAP7_75t_R
Xck_low 0 vddb ckn ck_low INVx2_ASAP7_75t_R
Xck_search 0 vddb ckn ck_search INVx2_ASAP7_75t_R
Xck_search2 0 vddb ckn ck_search2 INVx2_ASAP7_75t_R

* alternating data at the reference and at the low end of the common-mode range
* The buffer drives 10 kOhm against 400 Ohm to a level source, about 20 mV of swing.
Vdata draw 0 pulse(0 'vdd' 'first_edge+1.5*period' 12p 12p 'period-12p' '2*period')
Xdata_a 0 vddb draw datan INVx1_ASAP7_75t_R
Xdata_b 0 vddb datan dbuf INVx2_ASAP7_75t_R
Vlev_mid lev_mid 0 dc '(vref-vdd*400/10400/2)*10400/10000'
Vlev_low lev_low 0 dc '(0.40-vdd*400/10400/2)*10400/10000'
Rlev_mid lev_mid inp_mid 400
Rlev_low lev_low inp_low 400
Rdat_mid dbuf inp_mid 10k
Rdat_low dbuf inp_low 10k

* references, each a DAC tap behind its decoupling capacitor
Vref_mid ref_mid 0 dc 'vref'
Vref_low ref_low 0 dc 0.40
Rref_mid ref_mid inm_mid '4k*rscale'
Rref_low ref_low inm_low '4k*rscale'
Cref_mid inm_mid 0 '1p*cscale'
Cref_low inm_low 0 '1p*cscale'
Rref_zero ref_mid inm_zero '4k*rscale'
Rref_p32 ref_mid inm_p32 '4k*rscale'
Rref_m32 ref_mid inm_m32 '4k*rscale'
Rref_p63 ref_mid inm_p63 '4k*rscale'
Rref_m63 ref_mid inm_m63 '4k*rscale'
Cref_zero inm_zero 0 '1p*cscale'
Cref_p32 inm_p32 0 '1p*cscale'
Cref_m32 inm_m32 0 '1p*cscale'
Cref_p63 inm_p63 0 '1p*cscale'
Cref_m63 inm_m63 0 '1p*cscale'
.ic v(inm_mid)='vref' v(inm_low)=0.40
.ic v(inm_zero)='vref' v(inm_p32)='vref' v(inm_m32)='vref' v(inm_p63)='vref' v(inm_m63)='vref'

* slicers under timing and energy test
Xs_mid inp_mid inm_mid ck_mid lo lo lo lo lo lo lo lo q_mid qb_mid vdde 0 slicer
Xs_low inp_low inm_low ck_low lo lo lo lo lo lo lo lo q_low qb_low vdds 0 slicer

* trip point search, one slicer for each trim code
* The first decision after power-up is not used. After seven steps the codes +32 and -32 enter calibration
* while their pads are pushed 100 mV against the trim, so decision 8 must follow the trim alone.
Vcal calraw 0 pulse(0 'vdd' 'first_edge+7.5*period+80p' 12p 12p 1n 2n)
Xcal_a 0 vddb calraw caln INVx1_ASAP7_75t_R
Xcal_b 0 vddb caln cal INVx1_ASAP7_75t_R
Vpush push 0 pwl(0 0 'first_edge+7.5*period+80p' 0 'first_edge+7.5*period+90p' 100m)
Vpushn pushn 0 pwl(0 0 'first_edge+7.5*period+80p' 0 'first_edge+7.5*period+90p' -100m)
* Window a, 50 ps after each falling clock edge, moves the pad by a step against the last decision.
* The step halves every cycle. Window b, half a period later, copies the moved value into the held one.
Vwindow_a window_a 0 pulse(0 1 'first_edge+1.5*period+50p' 2p 2p 12p 'period')
Vwindow_b window_b 0 pulse(0 1 'first_edge+2*period+50p' 2p 2p 12p 'period')
Vstep step 0 pwl(0 128m
+ 'first_edge+2*period-1p' 128m 'first_edge+2*period+1p' 64m
+ 'first_edge+3*period-1p' 64m 'first_edge+3*period+1p' 32m
+ 'first_edge+4*period-1p' 32m 'first_edge+4*period+1p' 16m
+ 'first_edge+5*period-1p' 16m 'first_edge+5*period+1p' 8m
+ 'first_edge+6*period-1p' 8m 'first_edge+6*period+1p' 4m
+ 'first_edge+7*period-1p' 4m 'first_edge+7*period+1p' 2m
+ 'first_edge+8*period-1p' 2m 'first_edge+8*period+1p' 0)
.subckt search q src ref vdd window_a window_b step push
Bmove 0 move I = 'v(window_a)*(v(held) - v(step)*tanh((v(q) - 0.5*v(vdd))/20m) - v(move))*1m'
Cmove move 0 1f
Rmove move 0 1g
Bhold 0 held I = 'v(window_b)*(v(move) - v(held))*1m'
Chold held 0 1f
Rhold held 0 1g
Bsrc src 0 V = 'v(ref) + v(move) + v(push)'
.ends search
Xsearch_zero q_zero src_zero ref_mid vdds window_a window_b step 0 search
Xsearch_p32 q_p32 src_p32 ref_mid vdds window_a window_b step push search
Xsearch_m32 q_m32 src_m32 ref_mid vdds window_a window_b step pushn search
Xsearch_p63 q_p63 src_p63 ref_mid vdds window_a window_b step 0 search
Xsearch_m63 q_m63 src_m63 ref_mid vdds window_a window_b step 0 search
Rpad_zero src_zero inp_zero 30
Rpad_p32 src_p32 inp_p32 30
Rpad_m32 src_m32 inp_m32 30
Rpad_p63 src_p63 inp_p63 30
Rpad_m63 src_m63 inp_m63 30
Xpad_zero inp_zero pad
Xpad_p32 inp_p32 pad
Xpad_m32 inp_m32 pad
Xpad_p63 inp_p63 pad
Xpad_m63 inp_m63 pad
Xs_zero inp_zero inm_zero ck_search lo lo lo lo lo lo lo lo q_zero qb_zero vdds 0 slicer
Xs_p32 inp_p32 inm_p32 ck_search lo lo lo lo lo hi lo cal q_p32 qb_p32 vdds 0 slicer
Xs_m32 inp_m32 inm_m32 ck_search lo lo lo lo lo hi hi cal q_m32 qb_m32 vdds 0 slicer
Xs_p63 inp_p63 inm_p63 ck_search2 hi hi hi hi hi hi lo lo q_p63 qb_p63 vdds 0 slicer
Xs_m63 inp_m63 inm_m63 ck_search2 hi hi hi hi hi hi hi lo q_m63 qb_m63 vdds 0 slicer

* next stage, one demultiplexer input on q
Xload_mid 0 vddb q_mid ql_mid INVx2_ASAP7_75t_R
Xload_low 0 vddb q_low ql_low INVx2_ASAP7_75t_R
Xload_zero 0 vddb q_zero ql_zero INVx2_ASAP7_75t_R
Xload_p32 0 vddb q_p32 ql_p32 INVx2_ASAP7_75t_R
Xload_m32 0 vddb q_m32 ql_m32 INVx2_ASAP7_75t_R
Xload_p63 0 vddb q_p63 ql_p63 INVx2_ASAP7_75t_R
Xload_m63 0 vddb q_m63 ql_m63 INVx2_ASAP7_75t_R
Xloadb_mid 0 vddb qb_mid qbl_mid INVx1_ASAP7_75t_R

.control
set noaskquit

* run nine decisions
tran 1p 1.62n 0 1p uic
let vh = vdd_c/2
let per = period_c
let t_first = first_edge_c

* check decisions 3 to 8 at both common modes
let errors = 0
let k = 3
let expect = 0
while k < 9
  let kk = k + 1
  let tk = -1
  meas tran tk when v(ck_mid)=$&vh rise=$&kk
  let ts = tk + per - 10e-12
  foreach name mid low
    let qk = -1
    meas tran qk find v(q_$name) at=$&ts
    if abs(qk - expect*vdd_c) gt vh
      let errors = errors + 1
    end
  end
  let expect = 1 - expect
  let k = k + 1
end
echo "fig decision_errors = $&errors"
let right = errors eq 0
echo "fig decided_right = $&right"

* calibration, decision 8 follows the trim alone
let calerrors = 0
let k = 8
while k < 9
  let kk = k + 1
  meas tran tk when v(ck_mid)=$&vh rise=$&kk
  let ts = tk + per - 10e-12
  let qa = -1
  let qb = -1
  meas tran qa find v(q_p32) at=$&ts
  meas tran qb find v(q_m32) at=$&ts
  if (qa gt vh) or (qb lt vh) or (qa lt -0.1)
    let calerrors = calerrors + 1
  end
  let k = k + 1
end
let cal_right = calerrors eq 0
echo "fig cal_right = $&cal_right"

* input amplitude at the reference, decisions 7 and 8
let t8 = -1
meas tran t8 when v(ck_mid)=$&vh rise=9
let ts = t8 + per - 10e-12
let tprev = ts - per
let vin_hi = -1
let vin_lo = -1
let ref_hi = -1
let ref_lo = -1
meas tran vin_hi find v(inp_mid) at=$&tprev
meas tran ref_hi find v(inm_mid) at=$&tprev
meas tran vin_lo find v(inp_mid) at=$&ts
meas tran ref_lo find v(inm_mid) at=$&ts
let input_mv = ((vin_hi - ref_hi) - (vin_lo - ref_lo))/2*1e3
echo "fig input_mv = $&input_mv"

* clock to output, falling after decision 7 and rising after decision 8
let t7 = -1
meas tran t7 when v(ck_mid)=$&vh rise=8
foreach name mid low
  let tfall = -1
  let trise = -1
  meas tran tfall trig v(ck_$name) val=$&vh rise=8 targ v(q_$name) val=$&vh fall=1 td=$&t7
  meas tran trise trig v(ck_$name) val=$&vh rise=9 targ v(q_$name) val=$&vh rise=1 td=$&t8
  let tcq_$name = (trise*(trise gt tfall) + tfall*(tfall ge trise))*1e12
  let tfall_$name = tfall*1e12
  let trise_$name = trise*1e12
end
if (tfall_mid le 0) or (trise_mid le 0) or (tfall_low le 0) or (trise_low le 0)
  echo "Error: an output edge is missing"
end
echo "fig ck_to_q_ps = $&tcq_mid"
echo "fig ck_to_q_rise_ps = $&trise_mid"
echo "fig ck_to_q_fall_ps = $&tfall_mid"
echo "fig ck_to_q_cm040_ps = $&tcq_low"

* energy of decisions 3 to 8 from the slicer supply
let t3 = -1
meas tran t3 when v(ck_mid)=$&vh rise=4
let charge = 1
meas tran charge integ i(venergy) from=$&t3 to=$&ts
let energy_fj = -charge*vdd_c/6*1e15
echo "fig energy_fj = $&energy_fj"

* trip point of each trim code after seven search steps
let tend = t_first + 7.5*per + 70e-12
foreach name zero p32 m32 p63 m63
  let vsrc = -1
  let vref_now = -1
  meas tran vsrc find v(src_$name) at=$&tend
  meas tran vref_now find v(ref_mid) at=$&tend
  let trip_$name = (vsrc - vref_now)*1e3
end
echo "fig trip_zero_mv = $&trip_zero"
echo "fig trip_p32_mv = $&trip_p32"
echo "fig trip_m32_mv = $&trip_m32"
echo "fig trip_p63_mv = $&trip_p63"
echo "fig trip_m63_mv = $&trip_m63"
let trim_pos_mv = trip_p63 - trip_zero
let trim_neg_mv = trip_zero - trip_m63
echo "fig trim_pos_mv = $&trim_pos_mv"
echo "fig trim_neg_mv = $&trim_neg_mv"
let order = (trip_m63 lt trip_m32) and (trip_m32 lt trip_zero) and (trip_zero lt trip_p32) and (trip_p32 lt trip_p63)
echo "fig trim_monotonic = $&order"
* input capacitance in precharge, from the current of a 20 mV ramp on a circuit of its own
* The clock is held low, and the run starts at zero because this circuit has no operating point at ff either.
let vref_c = 0.7*vdd_c
let vref_up = vref_c + 20e-3
circbyline slicer input capacitance
circbyline .include header.spice
circbyline .include cells.spice
circbyline .include kitcells.spice
circbyline Vdd vdd 0 pwl(0 0 50p $&vdd_c)
circbyline Vpad pad 0 pwl(0 $&vref_c 300p $&vref_c 400p $&vref_up)
circbyline Vcal padc 0 pwl(0 $&vref_c 500p $&vref_c 600p $&vref_up)
circbyline Vref ref 0 pwl(0 $&vref_c 700p $&vref_c 800p $&vref_up)
circbyline Xlo 0 vdd lo TIELOx1_ASAP7_75t_R
circbyline Xhi 0 vdd hi TIEHIx1_ASAP7_75t_R
circbyline Xnormal pad ref lo lo lo lo lo lo lo lo lo q1 qb1 vdd 0 slicer
circbyline Xcal padc ref lo lo lo lo lo lo lo lo hi q2 qb2 vdd 0 slicer
circbyline .end
tran 1p 0.82n 0 1p uic
let ipad = 1
let ical = 1
let iref = 1
meas tran ipad avg i(vpad) from=320p to=390p
meas tran ical avg i(vcal) from=520p to=590p
meas tran iref avg i(vref) from=720p to=790p
let slope = 20e-3/100e-12
let cin_pad = -ipad/slope*1e15
let cin_pad_cal = -ical/slope*1e15
let cin_ref_two = -iref/slope*1e15
echo "fig cin_pad_ff = $&cin_pad"
echo "fig cin_pad_cal_ff = $&cin_pad_cal"
echo "fig cin_ref_two_slicers_ff = $&cin_ref_two"
.endc
.end
