* driver leg I-V
.include header.spice
.include cells.spice

.param code_pd=24 code_pu=18
.param bit0_pd='code_pd-2*floor(code_pd/2)' bit1_pd='floor(code_pd/2)-2*floor(code_pd/4)'
.param bit2_pd='floor(code_pd/4)-2*floor(code_pd/8)' bit3_pd='floor(code_pd/8)-2*floor(code_pd/16)'
.param bit4_pd='floor(code_pd/16)-2*floor(code_pd/32)' bit5_pd='floor(code_pd/32)-2*floor(code_pd/64)'
.param bit0_pu='code_pu-2*floor(code_pu/2)' bit1_pu='floor(code_pu/2)-2*floor(code_pu/4)'
.param bit2_pu='floor(code_pu/4)-2*floor(code_pu/8)' bit3_pu='floor(code_pu/8)-2*floor(code_pu/16)'
.param bit4_pu='floor(code_pu/16)-2*floor(code_pu/32)' bit5_pu='floor(code_pu/32)-2*floor(code_pu/64)'

* legs with their diodes removed, otherwise the same as the cells
.subckt leg_pd_nodiode g code0 code1 code2 code3 code4 code5 pad vss
Rseries pad upper '80*rscale'
Nswitch upper g middle vss nmos_slvt l=20n nfin=240
Nbase middle g vss vss nmos_slvt l=20n nfin=20
Ntrim0 middle code0 vss vss nmos_slvt l=20n nfin=1
Ntrim1 middle code1 vss vss nmos_slvt l=20n nfin=2
Ntrim2 middle code2 vss vss nmos_slvt l=20n nfin=4
Ntrim3 middle code3 vss vss nmos_slvt l=20n nfin=8
Ntrim4 middle code4 vss vss nmos_slvt l=20n nfin=16
Ntrim5 middle code5 vss vss nmos_slvt l=20n nfin=32
.ends leg_pd_nodiode

.subckt leg_pu_nodiode g code0 code1 code2 code3 code4 code5 pad vddq
Rseries pad upper '95*rscale'
Nswitch upper g middle vddq pmos_slvt l=20n nfin=240
Nbase middle g vddq vddq pmos_slvt l=20n nfin=23
Ntrim0 middle code0 vddq vddq pmos_slvt l=20n nfin=2
Ntrim1 middle code1 vddq vddq pmos_slvt l=20n nfin=4
Ntrim2 middle code2 vddq vddq pmos_slvt l=20n nfin=8
Ntrim3 middle code3 vddq vddq pmos_slvt l=20n nfin=16
Ntrim4 middle code4 vddq vddq pmos_slvt l=20n nfin=32
Ntrim5 middle code5 vddq vddq pmos_slvt l=20n nfin=64
.ends leg_pu_nodiode

* supplies and static register levels
Vvddq vddq 0 'vdd'
Von_pd gn 0 'vdd'
Von_pu gp 0 0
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

* pad forced to a fraction of VDDQ
Vfraction fraction 0 0.5
Bpad padsource 0 V='vdd*v(fraction)'
Vsense_pd padsource pad_pd 0
Vsense_pu padsource pad_pu 0
Vsense_pdn padsource pad_pdn 0
Vsense_pun padsource pad_pun 0

Xpd gn cn0 cn1 cn2 cn3 cn4 cn5 pad_pd 0 driver_leg_pd
Xpu gp cp0 cp1 cp2 cp3 cp4 cp5 pad_pu vddq driver_leg_pu
Xpdn gn cn0 cn1 cn2 cn3 cn4 cn5 pad_pdn 0 leg_pd_nodiode
Xpun gp cp0 cp1 cp2 cp3 cp4 cp5 pad_pun vddq leg_pu_nodiode

.control
save all @n.xpd.ndiode[ids] @n.xpu.ndiode[ids]
dc vfraction 0.2 0.8 0.01
let vq = v(vddq)
let r_pd = v(pad_pd)/i(vsense_pd)
let r_pu = (vq-v(pad_pu))/(-i(vsense_pu))
let r_pdn = v(pad_pdn)/i(vsense_pdn)
let r_pun = (vq-v(pad_pun))/(-i(vsense_pun))
let share_pd = abs(@n.xpd.ndiode[ids]/i(vsense_pd))
let share_pu = abs(@n.xpu.ndiode[ids]/i(vsense_pu))
let pd_min = vecmin(r_pd)
let pd_max = vecmax(r_pd)
let pu_min = vecmin(r_pu)
let pu_max = vecmax(r_pu)
let pdn_min = vecmin(r_pdn)
let pdn_max = vecmax(r_pdn)
let pun_min = vecmin(r_pun)
let pun_max = vecmax(r_pun)
let pd_mid = r_pd[30]
let pu_mid = r_pu[30]
let pd_share = share_pd[25]
let pu_share = share_pu[25]
echo "fig leg_pd_min_ohm = $&pd_min"
echo "fig leg_pd_max_ohm = $&pd_max"
echo "fig leg_pd_mid_ohm = $&pd_mid"
echo "fig leg_pu_min_ohm = $&pu_min"
echo "fig leg_pu_max_ohm = $&pu_max"
echo "fig leg_pu_mid_ohm = $&pu_mid"
echo "fig leg_pd_nodiode_min_ohm = $&pdn_min"
echo "fig leg_pd_nodiode_max_ohm = $&pdn_max"
echo "fig leg_pu_nodiode_min_ohm = $&pun_min"
echo "fig leg_pu_nodiode_max_ohm = $&pun_max"
echo "fig leg_pd_diode_share_045 = $&pd_share"
echo "fig leg_pu_diode_share_045 = $&pu_share"
wrdata leg_iv.txt r_pd r_pu r_pdn r_pun
.endc
.end
