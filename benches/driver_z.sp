* driver impedance and edges
.include header.spice
.include cells.spice
.include kitcells.spice
.include circuits/driver.sp

.param code_pd=24 code_pu=18
.param bit0_pd='code_pd-2*floor(code_pd/2)' bit1_pd='floor(code_pd/2)-2*floor(code_pd/4)'
.param bit2_pd='floor(code_pd/4)-2*floor(code_pd/8)' bit3_pd='floor(code_pd/8)-2*floor(code_pd/16)'
.param bit4_pd='floor(code_pd/16)-2*floor(code_pd/32)' bit5_pd='floor(code_pd/32)-2*floor(code_pd/64)'
.param bit0_pu='code_pu-2*floor(code_pu/2)' bit1_pu='floor(code_pu/2)-2*floor(code_pu/4)'
.param bit2_pu='floor(code_pu/4)-2*floor(code_pu/8)' bit3_pu='floor(code_pu/8)-2*floor(code_pu/16)'
.param bit4_pu='floor(code_pu/16)-2*floor(code_pu/32)' bit5_pu='floor(code_pu/32)-2*floor(code_pu/64)'
.param ui=83.333p

* supplies, the predriver on its own source
Vvddq vddq 0 'vdd'
Vvdd vdd 0 'vdd'
Vvdd_pre vdd_pre 0 'vdd'

* static register levels: pull-down code, then pull-up code inverted
Vpd0 cn0 0 'vdd*bit0_pd'
Vpd1 cn1 0 'vdd*bit1_pd'
Vpd2 cn2 0 'vdd*bit2_pd'
Vpd3 cn3 0 'vdd*bit3_pd'
Vpd4 cn4 0 'vdd*bit4_pd'
Vpd5 cn5 0 'vdd*bit5_pd'
Vpu0 cp0 0 'vdd*(1-bit0_pu)'
Vpu1 cp1 0 'vdd*(1-bit1_pu)'
Vpu2 cp2 0 'vdd*(1-bit2_pu)'
Vpu3 cp3 0 'vdd*(1-bit3_pu)'
Vpu4 cp4 0 'vdd*(1-bit4_pu)'
Vpu5 cp5 0 'vdd*(1-bit5_pu)'

* pull-down impedance: legs 0 to 5 on, pull-up legs off
Vfraction fraction 0 0.5
Bpad padsource 0 V='vdd*v(fraction)'
Vsense_pd padsource pad_pd 0
Vsense_odt padsource pad_odt 0
Xpulldown vddq vddq vddq vddq vddq vddq vddq vdd vdd vdd vdd vdd vdd 0
+ cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5 pad_pd vddq 0 driver

* termination: pull-up legs 0 to 3 on, everything else off
Xodt 0 0 0 0 vddq vddq vddq 0 0 0 0 0 0 0
+ cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5 pad_odt vddq 0 driver

* 1010 at 12 Gb/s through kit inverters, dpost one UI behind dmain
* The gate edges fall near 170 ps + k UI at every corner, so measurements start in the quiet gap at 640 ps.
* The kit's BUFx2 leaves this deck without an operating point, so pairs of INVx2 drive instead.
Vmain main_src 0 PULSE(0 'vdd' 100p 10p 10p 'ui-10p' '2*ui')
Vpost post_src 0 PULSE(0 'vdd' '100p+ui' 10p 10p 'ui-10p' '2*ui')
Xinv_main1 0 vdd main_src main_mid INVx2_ASAP7_75t_R
Xinv_main2 0 vdd main_mid main_out INVx2_ASAP7_75t_R
Xinv_post1 0 vdd post_src post_mid INVx2_ASAP7_75t_R
Xinv_post2 0 vdd post_mid post_out INVx2_ASAP7_75t_R
Vsense_main main_out dmain 0
Vsense_post post_out dpost 0

* enables from tie cells: legs 0 to 5 drive, leg 5 takes the post tap, leg 6 is spare
Xhi 0 vdd hi TIEHIx1_ASAP7_75t_R
Xlo 0 vdd lo TIELOx1_ASAP7_75t_R
Xpre dmain dpost hi hi hi hi hi hi lo hi hi hi hi hi hi lo lo lo lo lo lo hi lo
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd_pre 0 predriver
Xdrv gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5 pad vddq 0 driver

* pad, line and far-end termination
Xpad pad pad
Tline pad 0 far 0 z0=50 td=100p
Rterm far vddq '60*rscale'
Cfar far 0 '200f*cscale'

.control
save all
dc vfraction 0.2 0.8 0.01
let vq = v(vddq)
let r_pd = v(pad_pd)/i(vsense_pd)
let r_odt = (vq-v(pad_odt))/(-i(vsense_odt))
let pd_min = vecmin(r_pd)
let pd_max = vecmax(r_pd)
let pd_mid = r_pd[30]
let odt_min = vecmin(r_odt)
let odt_max = vecmax(r_odt)
let odt_mid = r_odt[30]
echo "fig pulldown_min_ohm = $&pd_min"
echo "fig pulldown_max_ohm = $&pd_max"
echo "fig pulldown_mid_ohm = $&pd_mid"
echo "fig odt_min_ohm = $&odt_min"
echo "fig odt_max_ohm = $&odt_max"
echo "fig odt_mid_ohm = $&odt_mid"

tran 1p 1.3n
let supply = v(vdd)[0]
let vh = 0.8*supply
let vl = 0.2*supply
let vm = 0.5*supply
let t0 = 0.64n
let slew_max = 0
let slew_min = 1
let skew_max = 0
let skew_min = 1
let failed = 0
foreach gate gn0 gn1 gn2 gn3 gn4 gn5 gp0 gp1 gp2 gp3 gp4 gp5
  meas tran rise_$gate trig v($gate) val=$&vl rise=1 from=$&t0 targ v($gate) val=$&vh rise=1 from=$&t0
  meas tran fall_$gate trig v($gate) val=$&vh fall=1 from=$&t0 targ v($gate) val=$&vl fall=1 from=$&t0
  if (rise_$gate > 0) & (rise_$gate < 50p) & (fall_$gate > 0) & (fall_$gate < 50p)
    let slew_max = max(slew_max, max(rise_$gate, fall_$gate))
    let slew_min = min(slew_min, min(rise_$gate, fall_$gate))
  else
    let failed = failed + 1
  end
end
let slew_max_ps = slew_max*1e12
let slew_min_ps = slew_min*1e12
let slew_spread_ps = (slew_max-slew_min)*1e12
if failed > 0
  let slew_spread_ps = 999
end
echo "fig gate_slew_max_ps = $&slew_max_ps"
echo "fig gate_slew_min_ps = $&slew_min_ps"
echo "fig gate_slew_spread_ps = $&slew_spread_ps"
echo "fig gate_slew_failed = $&failed"

meas tran main_to_gn trig v(dmain) val=$&vm rise=1 from=0.75n targ v(gn0) val=$&vm fall=1 from=0.75n
meas tran post_to_gn trig v(dpost) val=$&vm fall=1 from=0.75n targ v(gn5) val=$&vm fall=1 from=0.75n
meas tran pad_high max v(pad) from=0.9n to=1.3n
meas tran pad_low min v(pad) from=0.9n to=1.3n
meas tran e_pre integ i(vvdd_pre) from=0.6n to=1.26667n
meas tran q_main integ i(vsense_main) from=0.683333n to=0.766667n
meas tran q_post integ i(vsense_post) from=0.766667n to=0.85n
let delay_main_ps = main_to_gn*1e12
let delay_post_ps = post_to_gn*1e12
let energy_fj = -e_pre*supply*1e15/8
let cin_main_ff = abs(q_main)/supply*1e15
let cin_post_ff = abs(q_post)/supply*1e15
echo "fig predriver_delay_main_ps = $&delay_main_ps"
echo "fig predriver_delay_post_ps = $&delay_post_ps"
echo "fig pad_high_v = $&pad_high"
echo "fig pad_low_v = $&pad_low"
echo "fig predriver_energy_1010_fj_per_bit = $&energy_fj"
echo "fig dmain_cin_ff = $&cin_main_ff"
echo "fig dpost_cin_ff = $&cin_post_ff"
.endc
.end
