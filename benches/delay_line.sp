delay line code sweep
.include header.spice
.include cells.spice
.include kitcells.spice

.param code=0
.param settle='300p+5p*code'
.param period=166.67p

* supplies, the line on its own source
Vdd vdd 0 'vdd'
Vline vline 0 'vdd'
Vss vss 0 0

* one strobe pulse through kit inverters and a strobe wire stub
Vsrc src 0 pulse('vdd' 0 'settle' 12p 12p '0.5*period-12p' 100n)
Xsrc1 vss vdd src srcb INVx2_ASAP7_75t_R
Xsrc2 vss vdd srcb drive INVx4_ASAP7_75t_R
Rwire drive sense '50*rscale'
Cwire drive vss '5f*cscale'
Vsense sense in 0

* static code bits
Vc0 code0 0 'vdd*(code-2*floor(code/2))'
Vc1 code1 0 'vdd*(floor(code/2)-2*floor(code/4))'
Vc2 code2 0 'vdd*(floor(code/4)-2*floor(code/8))'
Vc3 code3 0 'vdd*(floor(code/8)-2*floor(code/16))'
Vc4 code4 0 'vdd*(floor(code/16)-2*floor(code/32))'
Vc5 code5 0 'vdd*(floor(code/32)-2*floor(code/64))'
Vc6 code6 0 'vdd*(floor(code/64))'

* line under test
Xline in code0 code1 code2 code3 code4 code5 code6 out outb vline vss delay_line

* next stages: two slicer clocks, and an INVx1 for each clock input of div8 and demux8
Cslice_even out vss '1f*cscale'
Cslice_odd outb vss '1f*cscale'
Xdiv_ck vss vdd out div_ckb INVx1_ASAP7_75t_R
Xeven_ck vss vdd out even_ckb INVx1_ASAP7_75t_R
Xodd_ck vss vdd outb odd_ckb INVx1_ASAP7_75t_R

.control
* start every run from zero volts, because the operating point of the
* kit's models fails to converge at some codes; the pulse waits until the
* power-up ripple has left the line
set k = 0
set stride = 1
set tstop = 1.8n
set step_max = -1
set step_min = 1
set skew_max = 0
set dcd_max = 0
while $k < 128
  alterparam code = $k
  reset
  tran 1p $tstop uic
  let settle = 300e-12 + 5e-12*$k
  let half = v(vdd)[0]/2
  meas tran rise_delay trig v(in) val=$&half td=$&settle rise=1 targ v(out) val=$&half rise=1 td=$&settle
  meas tran fall_delay trig v(in) val=$&half td=$&settle fall=1 targ v(out) val=$&half fall=1 td=$&settle
  meas tran outb_fall trig v(in) val=$&half td=$&settle rise=1 targ v(outb) val=$&half fall=1 td=$&settle
  meas tran outb_rise trig v(in) val=$&half td=$&settle fall=1 targ v(outb) val=$&half rise=1 td=$&settle
  let rise_ps = rise_delay*1e12
  let fall_ps = fall_delay*1e12
  let skew = max(abs(outb_fall-rise_delay), abs(outb_rise-fall_delay))*1e12
  let dcd = abs(rise_delay-fall_delay)*1e12
  if skew > $skew_max
    set skew_max = "$&skew"
  end
  if dcd > $dcd_max
    set dcd_max = "$&dcd"
  end

  * steps against the previous code
  if $k = 0
    set rise0 = "$&rise_ps"
    set fall0 = "$&fall_ps"
  else
    let step_low = min(rise_ps-($rise_prev), fall_ps-($fall_prev))
    let step_high = max(rise_ps-($rise_prev), fall_ps-($fall_prev))
    if step_high > $step_max
      set step_max = "$&step_high"
    end
    if step_low < $step_min
      set step_min = "$&step_low"
    end
  end
  set rise_prev = "$&rise_ps"
  set fall_prev = "$&fall_ps"
  echo "code $k rise $&rise_ps ps fall $&fall_ps ps skew $&skew ps"

  * stop each run once the falling edge is through
  let next = $k + $stride
  if $k < 127
    if next > 127
      let next = 127
    end
  end
  set k = "$&next"
  let until = (300 + 5*$k + ($rise0) + 200 + $k*6)*1e-12
  set tstop = "$&until"
end

let range = min(rise_ps-($rise0), fall_ps-($fall0))
echo "fig delay_range_ps = $&range"
echo "fig delay_step_max_ps = $step_max"
echo "fig delay_step_min_ps = $step_min"
echo "fig delay_code0_ps = $rise0"
echo "fig delay_skew_ps = $skew_max"
echo "fig delay_dcd_ps = $dcd_max"
.endc
.end
