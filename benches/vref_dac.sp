vref_dac testbench
.include header.spice
.include cells.spice
.include kitcells.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.csparam vdd_c='vdd'

* supply
Vdac vddq 0 dc 'vdd'

* code from the register
Vcode0 code0 0 dc 'b0*vdd'
Vcode1 code1 0 dc 'b1*vdd'
Vcode2 code2 0 dc 'b2*vdd'
Vcode3 code3 0 dc 'b3*vdd'
Vcode4 code4 0 dc 'b4*vdd'
Vcode5 code5 0 dc 'b5*vdd'
Xdac code0 code1 code2 code3 code4 code5 vref vddq 0 vref_dac

.control
set noaskquit
let vh = vdd_c/2
let levels = vector(64)
let code = 0

* sweep the 64 codes
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let value = rest - 2*floor(rest/2)
    alterparam b$&bit = $&value
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  reset
  op
  let levels[code] = v(vref)
  let code = code + 1
end
let steps = levels[1,63] - levels[0,62]
let vref_min_mv = levels[0]*1e3
let vref_max_mv = levels[63]*1e3
let largest_step_mv = vecmax(steps)*1e3
let smallest_step_mv = vecmin(steps)*1e3
let monotonic = vecmin(steps) gt 0
let target = 0.7*vdd_c
let distance = abs(levels - target)
let nearest = 0
let code = 0
while code < 64
  if distance[code] < distance[nearest]
    let nearest = code
  end
  let code = code + 1
end
let current_ua = -i(vdac)*1e6
echo "fig vref_min_mv = $&vref_min_mv"
echo "fig vref_max_mv = $&vref_max_mv"
echo "fig largest_step_mv = $&largest_step_mv"
echo "fig smallest_step_mv = $&smallest_step_mv"
echo "fig monotonic = $&monotonic"
echo "fig code_at_0p7_vddq = $&nearest"
echo "fig ladder_current_ua = $&current_ua"

* kickback on the reference at the code nearest 0.7 VDDQ, on a circuit of its own
* Two slicers clocked in antiphase leave no operating point, so the run starts at zero with the reference set by .ic.
let vstart = levels[nearest]
let rest = nearest
let bit = 0
while bit < 6
  let codebit$&bit = (rest - 2*floor(rest/2))*vdd_c
  let rest = floor(rest/2)
  let bit = bit + 1
end
circbyline reference kickback
circbyline .include header.spice
circbyline .include cells.spice
circbyline .include kitcells.spice
circbyline .param period=166.667p first_edge=100p
circbyline Vdac vddq 0 pwl(0 0 50p $&vdd_c)
circbyline Vbench vddb 0 pwl(0 0 50p $&vdd_c)
circbyline Vslice vdds 0 pwl(0 0 50p $&vdd_c)
circbyline Vcode0 code0 0 dc $&codebit0
circbyline Vcode1 code1 0 dc $&codebit1
circbyline Vcode2 code2 0 dc $&codebit2
circbyline Vcode3 code3 0 dc $&codebit3
circbyline Vcode4 code4 0 dc $&codebit4
circbyline Vcode5 code5 0 dc $&codebit5
circbyline Xdac code0 code1 code2 code3 code4 code5 vref vddq 0 vref_dac
circbyline .ic v(vref)=$&vstart
circbyline Xtie 0 vddb lo TIELOx1_ASAP7_75t_R
circbyline Vck ckraw 0 pulse(0 $&vdd_c 100p 12p 12p 71.333p 166.667p)
circbyline Xckroot 0 vddb ckraw ckn INVx4_ASAP7_75t_R
circbyline Xck_even 0 vddb ckn ck_even INVx2_ASAP7_75t_R
circbyline Xck_mid 0 vddb ckn ck_mid INVx1_ASAP7_75t_R
circbyline Xck_odd 0 vddb ck_mid ck_odd INVx2_ASAP7_75t_R
circbyline Vdata draw 0 pulse(0 $&vdd_c 183.333p 12p 12p 321.333p 666.667p)
circbyline Xdata_a 0 vddb draw datan INVx1_ASAP7_75t_R
circbyline Xdata_b 0 vddb datan dbuf INVx2_ASAP7_75t_R
circbyline Bpod pod 0 V = $&vdd_c*(0.4 + 0.6*u(v(dbuf) - $&vh))
circbyline Rpod pod pad 27
circbyline Xpad pad pad
circbyline Xeven pad vref ck_even lo lo lo lo lo lo lo lo q_even qb_even vdds 0 slicer
circbyline Xodd pad vref ck_odd lo lo lo lo lo lo lo lo q_odd qb_odd vdds 0 slicer
circbyline Xload_even 0 vddb q_even ql_even INVx2_ASAP7_75t_R
circbyline Xload_odd 0 vddb q_odd ql_odd INVx2_ASAP7_75t_R
circbyline .end
tran 1p 1.2n 0 1p uic
let ripple_hi = -1
let ripple_lo = -1
meas tran ripple_hi max v(vref) from=0.5n to=1.2n
meas tran ripple_lo min v(vref) from=0.5n to=1.2n
let kickback_mv = (ripple_hi - ripple_lo)*1e3
echo "fig kickback_ripple_mv = $&kickback_mv"
.endc
.end
