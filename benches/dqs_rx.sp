dqs receiver testbench
.include header.spice
.include cells.spice
.include kitcells.spice

.param period='1/6g' edge=20p
.param higha=0.60 lowa=0.35 highb=0.55 lowb=0.40
.param ton=0.1n toff=3.0n

* supplies stepped on at zero, each receiver on its own source
Vrxa vrxa 0 'vdd'
Vrxb vrxb 0 'vdd'
* The trees' supplies are off for the operating point, which fails at ff with them on.
Vtreea vtreea 0 dc 0 pwl(0 0 1p 'vdd')
Vtreeb vtreeb 0 dc 0 pwl(0 0 1p 'vdd')
Vload vload 0 'vdd'
Vss vss 0 0

* strobe pairs after the channel, full swing and reduced swing
Vdqsa srcdqsa 0 dc 'higha' ac 1 pulse('lowa' 'higha' 0 'edge' 'edge' 'period/2-edge' 'period' 19)
Vdqsba srcdqsba 0 dc 'lowa' pulse('higha' 'lowa' 0 'edge' 'edge' 'period/2-edge' 'period' 19)
Vdqsb srcdqsb 0 dc 'highb' pulse('lowb' 'highb' 0 'edge' 'edge' 'period/2-edge' 'period' 19)
Vdqsbb srcdqsbb 0 dc 'lowb' ac 1 pulse('highb' 'lowb' 0 'edge' 'edge' 'period/2-edge' 'period' 19)
Rdqsa srcdqsa dqsa '25*rscale'
Rdqsba srcdqsba dqsba '25*rscale'
Rdqsb srcdqsb dqsb '25*rscale'
Rdqsbb srcdqsbb dqsbb '25*rscale'

* enable through a kit inverter from a complemented source
Venb enb 0 dc 0 pwl(0 'vdd' 'ton' 'vdd' 'ton+20p' 0 'toff' 0 'toff+20p' 'vdd')
Xen vss vload enb en INVx2_ASAP7_75t_R

* receivers under test
Xrxa dqsa dqsba en stra vrxa vss dqs_rx
Xrxb dqsb dqsbb en strb vrxb vss dqs_rx

* one delay-line input at a bit of the tree
.subckt tap in vdd vss
Ninn stage in vss vss nmos_rvt l=20n nfin=1
Ninp stage in vdd vdd pmos_rvt l=20n nfin=1
Cstage stage vss '0.75f*cscale'
.ends tap

* strobe trees, far end at an outer bit
Xtreea stra fara a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 vtreea vss dqs_tree
Xtreeb strb farb b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 vtreeb vss dqs_tree
Xta0 fara vload vss tap
Xtb0 farb vload vss tap
Xta1 a1 vload vss tap
Xta2 a2 vload vss tap
Xta3 a3 vload vss tap
Xta4 a4 vload vss tap
Xta5 a5 vload vss tap
Xta6 a6 vload vss tap
Xta7 a7 vload vss tap
Xta8 a8 vload vss tap
Xta9 a9 vload vss tap
Xta10 a10 vload vss tap
Xta11 a11 vload vss tap
Xta12 a12 vload vss tap
Xta13 a13 vload vss tap
Xta14 a14 vload vss tap
Xta15 a15 vload vss tap
Xtb1 b1 vload vss tap
Xtb2 b2 vload vss tap
Xtb3 b3 vload vss tap
Xtb4 b4 vload vss tap
Xtb5 b5 vload vss tap
Xtb6 b6 vload vss tap
Xtb7 b7 vload vss tap
Xtb8 b8 vload vss tap
Xtb9 b9 vload vss tap
Xtb10 b10 vload vss tap
Xtb11 b11 vload vss tap
Xtb12 b12 vload vss tap
Xtb13 b13 vload vss tap
Xtb14 b14 vload vss tap
Xtb15 b15 vload vss tap

.control
set noaskquit

* input capacitance with dqs high and dqsb low, enabled
echo "input capacitance at 1 GHz"
op
ac lin 1 1g 1g
let omega = 2*pi*1e9
let cin_dqs = real(imag(-i(vdqsa)/v(dqsa))/omega)*1e15
let cin_dqsb = real(imag(-i(vdqsbb)/v(dqsbb))/omega)*1e15
set cin_high = "$&cin_dqs"
set cin_low = "$&cin_dqsb"

* power-up from rest, enable at 0.1 ns, disable at 3 ns
echo "transient from rest"
tran 1p 3.4n uic
let half = v(vload)[0]/2
let period = 1/6e9
let window = 1.9e-9
let cases = 2
let dcd = vector(2)
let delay = vector(2)
let settle = vector(2)
let power = vector(2)
let park_v = vector(2)
let park_uw = vector(2)
let early = vector(2)
let tree_dcd = vector(2)
let tree_delay = vector(2)

let case = 0
while case < cases
  if case = 0
    let far = v(fara)
    let near = v(stra)
    let diffin = v(dqsa) - v(dqsba)
    let supply = i(vrxa) + i(vtreea)
    echo "case a: 0.35 to 0.60 V"
  else
    let far = v(farb)
    let near = v(strb)
    let diffin = v(dqsb) - v(dqsbb)
    let supply = i(vrxb) + i(vtreeb)
    echo "case b: 0.40 to 0.55 V"
  end

  * average high and low time over four periods before the disable
  let high = 0
  let low = 0
  let k = 1
  let t_rise = -1
  meas tran t_rise when far=$&half rise=1 td=$&window
  let t_first = t_rise
  while k <= 4
    let t_fall = -1
    let t_next = -1
    meas tran t_fall when far=$&half fall=1 td=$&t_rise
    meas tran t_next when far=$&half rise=1 td=$&t_fall
    if t_fall < 0 or t_next < 0
      echo "error: strobe edge $&k missing"
      quit 1
    end
    let high = high + t_fall - t_rise
    let low = low + t_next - t_fall
    let t_rise = t_next
    let k = k + 1
  end
  let skew = (high - low)/4*1e12
  echo "high minus low time $&skew ps"
  let dcd[case] = abs(skew)

  * the same at the receiver's output, so that the tree's own share is known
  let high = 0
  let low = 0
  let k = 1
  let t_rise = -1
  meas tran t_rise when near=$&half rise=1 td=$&window
  while k <= 4
    let t_fall = -1
    let t_next = -1
    meas tran t_fall when near=$&half fall=1 td=$&t_rise
    meas tran t_next when near=$&half rise=1 td=$&t_fall
    if t_fall < 0 or t_next < 0
      echo "error: receiver edge $&k missing"
      quit 1
    end
    let high = high + t_fall - t_rise
    let low = low + t_next - t_fall
    let t_rise = t_next
    let k = k + 1
  end
  let tree_dcd[case] = skew - (high - low)/4*1e12

  * delay from the input crossing to the far end, through the receiver's output
  * Each half is under a period at every corner, while the whole can exceed one.
  let t_in = -1
  let t_mid = -1
  let t_out = -1
  meas tran t_in when diffin=0 rise=1 td=$&window
  meas tran t_mid when near=$&half rise=1 td=$&t_in
  meas tran t_out when far=$&half rise=1 td=$&t_mid
  if t_in < 0 or t_mid < 0 or t_out < 0
    echo "error: no strobe edge after the input crossing"
    quit 1
  end
  let final = t_out - t_in
  let delay[case] = final*1e12
  let tree_delay[case] = (t_out - t_mid)*1e12

  * settle at the first rising edge that stays within 2 ps of its final phase
  let t_en = -1
  meas tran t_en when v(en)=$&half rise=1 td=50p
  let first_ok = -1
  let n = 1
  while n <= 16
    let t_edge = -1
    meas tran t_edge when far=$&half rise=$&n td=$&t_en
    if t_edge < 0
      echo "error: strobe rising edge $&n after the enable missing"
      quit 1
    end
    let phase = t_edge - t_out
    let phase = phase - period*floor(phase/period + 0.5)
    if abs(phase) > 2e-12
      let first_ok = -1
    else
      if first_ok < 0
        let first_ok = t_edge
      end
    end
    let n = n + 1
  end
  if first_ok < 0
    echo "error: strobe not settled within 16 cycles"
    quit 1
  end
  let settle[case] = (first_ok - t_en)*1e9

  * supply over the same four periods
  let t_end = t_first + 4*period
  meas tran supply_avg avg supply from=$&t_first to=$&t_end
  let power[case] = -supply_avg*v(vload)[0]*1e6

  * strobe held low through power-up until the enable
  * The level is read at the receiver from 50 ps. The supply step couples through the
  * tree's root onto the receiver's output for some 30 ps, and the tree's far end stays
  * high for some 60 ps until the low level has passed its four inverters.
  meas tran early_max max near from=50p to=$&t_en
  let early[case] = early_max
  if early_max > 0.25*v(vload)[0]
    echo "error: strobe rose to $&early_max V before the enable"
    quit 1
  end

  * parked state after the disable, inputs static by then
  meas tran park_max max far from=3.25e-9 to=3.4e-9
  meas tran park_avg avg supply from=3.25e-9 to=3.4e-9
  let park_v[case] = park_max
  let park_uw[case] = -park_avg*v(vload)[0]*1e6
  let case = case + 1
end

* skew between the nearest bit of the tree (bit 1) and the furthest (bit 0), case a
let skews = vector(2)
let n = 0
while n < 2
  let t_src = -1
  let t_near = -1
  let t_far = -1
  if n = 0
    meas tran t_src when v(stra)=$&half rise=1 td=$&window
    meas tran t_near when v(a1)=$&half rise=1 td=$&t_src
    meas tran t_far when v(fara)=$&half rise=1 td=$&t_src
  else
    meas tran t_src when v(stra)=$&half fall=1 td=$&window
    meas tran t_near when v(a1)=$&half fall=1 td=$&t_src
    meas tran t_far when v(fara)=$&half fall=1 td=$&t_src
  end
  if t_src < 0 or t_near < 0 or t_far < 0
    echo "error: no tree edge for the skew"
    quit 1
  end
  let skews[n] = (t_far - t_near)*1e12
  let n = n + 1
end
let skew_rise = skews[0]
let skew_fall = skews[1]

* figures of both cases
let dcd_a = dcd[0]
let dcd_b = dcd[1]
let delay_a = delay[0]
let delay_b = delay[1]
let settle_a = settle[0]
let settle_b = settle[1]
let power_a = power[0]
let power_b = power[1]
let park_va = park_v[0]
let park_uwa = park_uw[0]
let early_a = early[0]
echo "fig dqsrx_dcd_ps = $&dcd_a"
echo "fig dqsrx_delay_ps = $&delay_a"
echo "fig dqsrx_settle_ns = $&settle_a"
echo "fig dqsrx_power_uw = $&power_a"
echo "fig dqsrx_small_dcd_ps = $&dcd_b"
echo "fig dqsrx_small_delay_ps = $&delay_b"
echo "fig dqsrx_small_settle_ns = $&settle_b"
echo "fig dqsrx_small_power_uw = $&power_b"
echo "fig dqsrx_park_v = $&park_va"
echo "fig dqsrx_park_uw = $&park_uwa"
echo "fig dqsrx_powerup_v = $&early_a"
echo "fig dqsrx_cin_high_ff = $cin_high"
echo "fig dqsrx_cin_low_ff = $cin_low"
let tree_dcd_a = tree_dcd[0]
let tree_dcd_b = tree_dcd[1]
let tree_delay_a = tree_delay[0]
echo "fig tree_delay_ps = $&tree_delay_a"
echo "fig tree_dcd_ps = $&tree_dcd_a"
echo "fig tree_small_dcd_ps = $&tree_dcd_b"
echo "fig tree_skew_rise_ps = $&skew_rise"
echo "fig tree_skew_fall_ps = $&skew_fall"
.endc
.end
