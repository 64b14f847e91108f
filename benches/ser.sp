serializers, main and post
.include header.spice
.include cells.spice
.include kitcells.spice

.param ui = '1/12e9'
.param t0 = 100p
.param edge = 15p
.param launch = 30p

* supplies, the serializers on their own source
Vbench vbench 0 'vdd'
Vser vser 0 'vdd'

* clocks: ck rises with ph0 at t0
* Every source is the complement of its net, since an INVx2 drives each net.
Vck ck_s 0 PULSE('vdd' 0 't0-edge/2' 'edge' 'edge' '4*ui-edge' '8*ui')
Vckb ckb_s 0 PULSE(0 'vdd' 't0-edge/2' 'edge' 'edge' '4*ui-edge' '8*ui')
Vph0 ph0_s 0 PULSE('vdd' 0 't0+0*ui-edge/2' 'edge' 'edge' '2*ui-edge' '4*ui')
Vph90 ph90_s 0 PULSE('vdd' 0 't0+1*ui-edge/2' 'edge' 'edge' '2*ui-edge' '4*ui')
Vph180 ph180_s 0 PULSE(0 'vdd' 't0+0*ui-edge/2' 'edge' 'edge' '2*ui-edge' '4*ui')
Vph270 ph270_s 0 PULSE(0 'vdd' 't0+1*ui-edge/2' 'edge' 'edge' '2*ui-edge' '4*ui')
Xdrive_ck 0 vbench ck_s ck INVx2_ASAP7_75t_R
Xdrive_ckb 0 vbench ckb_s ckb INVx2_ASAP7_75t_R
Xdrive_ph0 0 vbench ph0_s ph0 INVx2_ASAP7_75t_R
Xdrive_ph90 0 vbench ph90_s ph90 INVx2_ASAP7_75t_R
Xdrive_ph180 0 vbench ph180_s ph180 INVx2_ASAP7_75t_R
Xdrive_ph270 0 vbench ph270_s ph270 INVx2_ASAP7_75t_R

* bytes: 2 zero bytes, 64 bits of PRBS7 from the all-ones seed, then zeros
* Byte n is launched 30 ps after the ck rising edge at t0 + 8n UI.
Vd0 d0_s 0 PWL(0 'vdd'
+ 't0+16*ui+launch' '1*vdd' 't0+16*ui+launch+edge' '0*vdd'
+ 't0+24*ui+launch' '0*vdd' 't0+24*ui+launch+edge' '1*vdd'
+ 't0+48*ui+launch' '1*vdd' 't0+48*ui+launch+edge' '0*vdd'
+ 't0+56*ui+launch' '0*vdd' 't0+56*ui+launch+edge' '1*vdd'
+ 't0+64*ui+launch' '1*vdd' 't0+64*ui+launch+edge' '0*vdd'
+ 't0+80*ui+launch' '0*vdd' 't0+80*ui+launch+edge' '1*vdd')
Vd1 d1_s 0 PWL(0 'vdd'
+ 't0+16*ui+launch' '1*vdd' 't0+16*ui+launch+edge' '0*vdd'
+ 't0+24*ui+launch' '0*vdd' 't0+24*ui+launch+edge' '1*vdd'
+ 't0+40*ui+launch' '1*vdd' 't0+40*ui+launch+edge' '0*vdd'
+ 't0+80*ui+launch' '0*vdd' 't0+80*ui+launch+edge' '1*vdd')
Vd2 d2_s 0 PWL(0 'vdd'
+ 't0+16*ui+launch' '1*vdd' 't0+16*ui+launch+edge' '0*vdd'
+ 't0+24*ui+launch' '0*vdd' 't0+24*ui+launch+edge' '1*vdd'
+ 't0+48*ui+launch' '1*vdd' 't0+48*ui+launch+edge' '0*vdd'
+ 't0+56*ui+launch' '0*vdd' 't0+56*ui+launch+edge' '1*vdd'
+ 't0+72*ui+launch' '1*vdd' 't0+72*ui+launch+edge' '0*vdd'
+ 't0+80*ui+launch' '0*vdd' 't0+80*ui+launch+edge' '1*vdd')
Vd3 d3_s 0 PWL(0 'vdd'
+ 't0+16*ui+launch' '1*vdd' 't0+16*ui+launch+edge' '0*vdd'
+ 't0+24*ui+launch' '0*vdd' 't0+24*ui+launch+edge' '1*vdd'
+ 't0+32*ui+launch' '1*vdd' 't0+32*ui+launch+edge' '0*vdd'
+ 't0+48*ui+launch' '0*vdd' 't0+48*ui+launch+edge' '1*vdd'
+ 't0+56*ui+launch' '1*vdd' 't0+56*ui+launch+edge' '0*vdd'
+ 't0+80*ui+launch' '0*vdd' 't0+80*ui+launch+edge' '1*vdd')
Vd4 d4_s 0 PWL(0 'vdd'
+ 't0+16*ui+launch' '1*vdd' 't0+16*ui+launch+edge' '0*vdd'
+ 't0+24*ui+launch' '0*vdd' 't0+24*ui+launch+edge' '1*vdd'
+ 't0+32*ui+launch' '1*vdd' 't0+32*ui+launch+edge' '0*vdd'
+ 't0+40*ui+launch' '0*vdd' 't0+40*ui+launch+edge' '1*vdd'
+ 't0+56*ui+launch' '1*vdd' 't0+56*ui+launch+edge' '0*vdd'
+ 't0+64*ui+launch' '0*vdd' 't0+64*ui+launch+edge' '1*vdd'
+ 't0+72*ui+launch' '1*vdd' 't0+72*ui+launch+edge' '0*vdd'
+ 't0+80*ui+launch' '0*vdd' 't0+80*ui+launch+edge' '1*vdd')
Vd5 d5_s 0 PWL(0 'vdd'
+ 't0+16*ui+launch' '1*vdd' 't0+16*ui+launch+edge' '0*vdd'
+ 't0+32*ui+launch' '0*vdd' 't0+32*ui+launch+edge' '1*vdd'
+ 't0+48*ui+launch' '1*vdd' 't0+48*ui+launch+edge' '0*vdd'
+ 't0+56*ui+launch' '0*vdd' 't0+56*ui+launch+edge' '1*vdd'
+ 't0+64*ui+launch' '1*vdd' 't0+64*ui+launch+edge' '0*vdd'
+ 't0+72*ui+launch' '0*vdd' 't0+72*ui+launch+edge' '1*vdd')
Vd6 d6_s 0 PWL(0 'vdd'
+ 't0+16*ui+launch' '1*vdd' 't0+16*ui+launch+edge' '0*vdd'
+ 't0+24*ui+launch' '0*vdd' 't0+24*ui+launch+edge' '1*vdd'
+ 't0+72*ui+launch' '1*vdd' 't0+72*ui+launch+edge' '0*vdd'
+ 't0+80*ui+launch' '0*vdd' 't0+80*ui+launch+edge' '1*vdd')
Vd7 d7_s 0 PWL(0 'vdd'
+ 't0+40*ui+launch' '1*vdd' 't0+40*ui+launch+edge' '0*vdd'
+ 't0+48*ui+launch' '0*vdd' 't0+48*ui+launch+edge' '1*vdd'
+ 't0+56*ui+launch' '1*vdd' 't0+56*ui+launch+edge' '0*vdd'
+ 't0+64*ui+launch' '0*vdd' 't0+64*ui+launch+edge' '1*vdd')
Xdrive_d0 0 vbench d0_s d0 INVx2_ASAP7_75t_R
Xdrive_d1 0 vbench d1_s d1 INVx2_ASAP7_75t_R
Xdrive_d2 0 vbench d2_s d2 INVx2_ASAP7_75t_R
Xdrive_d3 0 vbench d3_s d3 INVx2_ASAP7_75t_R
Xdrive_d4 0 vbench d4_s d4 INVx2_ASAP7_75t_R
Xdrive_d5 0 vbench d5_s d5 INVx2_ASAP7_75t_R
Xdrive_d6 0 vbench d6_s d6 INVx2_ASAP7_75t_R
Xdrive_d7 0 vbench d7_s d7 INVx2_ASAP7_75t_R

* serializers
Xser2 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb q0 q1 q2 q3 vser 0 ser2to1
Xmain q0 q1 q2 q3 ph0 ph90 ph180 ph270 dout q1r vser 0 ser4to1
Xpost q3 q0 q1r q2 ph0 ph90 ph180 ph270 dpost q1r_post vser 0 ser4to1

* load each output like the pre-driver input
Xload_dout0 0 vbench dout dout_load0 INVx2_ASAP7_75t_R
Xload_dout1 0 vbench dout dout_load1 INVx2_ASAP7_75t_R
Xload_dout2 0 vbench dout dout_load2 INVx2_ASAP7_75t_R
Xload_dpost0 0 vbench dpost dpost_load0 INVx2_ASAP7_75t_R
Xload_dpost1 0 vbench dpost dpost_load1 INVx2_ASAP7_75t_R
Xload_dpost2 0 vbench dpost dpost_load2 INVx2_ASAP7_75t_R

.control
set tstep = 1e-12
set ui = 8.333333333e-11
set nbits = 64
* the pattern starts with byte 2, launched at t0 + 16 UI
set tlaunch = 1.4333333333e-9
let tstop = $tlaunch + ($nbits + 13)*$ui
tran $tstep $&tstop 0 $tstep


* the first bit of the stream is a one after zeros, so its rising edge anchors the grid
let th = 0.5*mean(v(vser))
let ui = $ui
let nbits = $nbits
let tlaunch = $tlaunch
let tsearch = tlaunch + 5*ui
meas tran tfirst when v(dout)=$&th rise=1 td=$&tsearch
if tfirst lt tlaunch + 9*ui
  echo "Error: first bit at $&tfirst s, before its slot"
end
if tfirst gt tlaunch + 12*ui
  echo "Error: first bit at $&tfirst s, after its slot"
end

* energy of ser2to1 and both ser4to1 over the pattern
let tend = tlaunch + nbits*ui
meas tran charge integ i(vser) from=$&tlaunch to=$&tend
let energy = -charge*mean(v(vser))/nbits*1e12

* sample both outputs at mid-UI
set energy = "$&energy"
set first = "$&tfirst"
set threshold = "$&th"
linearize v(dout) v(dpost)
let main = v(dout)
let post = v(dpost)
let tfirst = $first
let th = $threshold
let ui = $ui
let tstep = $tstep
let nbits = $nbits
let tlaunch = $tlaunch
* expected stream
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let errors = 0
let post_errors = 0
let k = 0
while k lt nbits + 1
  let index = floor((tfirst + (k + 0.5)*ui)/tstep + 0.5)
  if k lt nbits
    let bit = main[index] gt th
    if abs(bit - pattern[k]) gt 0.5
      let errors = errors + 1
    end
  end
  let expected = 0
  if k gt 0
    let expected = pattern[k - 1]
  end
  let bit = post[index] gt th
  if abs(bit - expected) gt 0.5
    let post_errors = post_errors + 1
  end
  let k = k + 1
end

* time every crossing against the grid from the first edge
let rise_sum = 0
let rise_count = 0
let fall_sum = 0
let fall_count = 0
let late = -1
let early = 1
let post_sum = 0
let post_count = 0
let post_late = -1
let post_early = 1
let missing = 0
let span = floor(ui/tstep + 0.5)
let k = 1
while k lt nbits
  if abs(pattern[k] - pattern[k - 1]) gt 0.5
    let rising = pattern[k]
    let tb = tfirst + k*ui
    let first = floor((tb - ui/2)/tstep + 0.5)
    let window = main[first, first + span]
    let before = mean(window lt th)*length(window)
    if rising lt 0.5
      let before = mean(window gt th)*length(window)
    end
    if before lt 1 or before gt span
      let missing = missing + 1
    else
      let at = first + before - 1
      let crossing = (at + (th - main[at])/(main[at + 1] - main[at]))*tstep
      let offset = crossing - tb
      if rising gt 0.5
        let rise_sum = rise_sum + offset
        let rise_count = rise_count + 1
      else
        let fall_sum = fall_sum + offset
        let fall_count = fall_count + 1
      end
      if offset gt late
        let late = offset
      end
      if offset lt early
        let early = offset
      end
    end
    let tb = tb + ui
    let first = floor((tb - ui/2)/tstep + 0.5)
    let window = post[first, first + span]
    let before = mean(window lt th)*length(window)
    if rising lt 0.5
      let before = mean(window gt th)*length(window)
    end
    if before lt 1 or before gt span
      let missing = missing + 1
    else
      let at = first + before - 1
      let crossing = (at + (th - post[at])/(post[at + 1] - post[at]))*tstep
      let offset = crossing - tb
      let post_sum = post_sum + offset
      let post_count = post_count + 1
      if offset gt post_late
        let post_late = offset
      end
      if offset lt post_early
        let post_early = offset
      end
    end
  end
  let k = k + 1
end
if rise_count lt 1 or fall_count lt 1 or post_count lt 1
  echo "Error: no edges were timed"
end

* figures
let dcd = abs(rise_sum/rise_count - fall_sum/fall_count)*1e12
let jitter = (late - early)*1e12
let post_jitter = (post_late - post_early)*1e12
let post_skew = (post_sum/post_count - (rise_sum + fall_sum)/(rise_count + fall_count))*1e12
let latency = (tfirst - tlaunch)/ui
let edges = rise_count + fall_count
echo "fig ser_bits = $&nbits"
echo "fig ser_errors = $&errors"
echo "fig post_errors = $&post_errors"
echo "fig ser_edges = $&edges"
echo "fig ser_missing_edges = $&missing"
echo "fig ser_dcd_ps = $&dcd"
echo "fig ser_jitter_pp_ps = $&jitter"
echo "fig post_jitter_pp_ps = $&post_jitter"
echo "fig post_skew_ps = $&post_skew"
echo "fig ser_latency_ui = $&latency"
echo "fig ser_energy_pj_per_bit = $energy"
.endc
.end
