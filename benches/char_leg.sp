characterisation: one driver leg of each kind against code and pad voltage
.include header.spice
.include cells.spice

* supply and the leg's data switch held on
Vvddq vddq 0 {vdd}
Von_pd gn 0 {vdd}
Von_pu gp 0 0

* code register swept as one number; pull-up code bits are active low at the leg
Vcode code 0 0
Bpd0 cn0 0 V='vdd*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))'
Bpd1 cn1 0 V='vdd*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))'
Bpd2 cn2 0 V='vdd*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))'
Bpd3 cn3 0 V='vdd*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))'
Bpd4 cn4 0 V='vdd*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))'
Bpd5 cn5 0 V='vdd*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))'
Bpu0 cp0 0 V='vdd-v(cn0)'
Bpu1 cp1 0 V='vdd-v(cn1)'
Bpu2 cp2 0 V='vdd-v(cn2)'
Bpu3 cp3 0 V='vdd-v(cn3)'
Bpu4 cp4 0 V='vdd-v(cn4)'
Bpu5 cp5 0 V='vdd-v(cn5)'

* pad forced to a fraction of VDDQ
Vfraction fraction 0 0.5
Bpad padsource 0 V='vdd*v(fraction)'
Vsense_pd padsource pad_pd 0
Vsense_pu padsource pad_pu 0

Xpd gn cn0 cn1 cn2 cn3 cn4 cn5 pad_pd 0 driver_leg_pd
Xpu gp cp0 cp1 cp2 cp3 cp4 cp5 pad_pu vddq driver_leg_pu

.control
dc vfraction 0.2 0.8 0.01 vcode 0 63 1
wrdata leg.txt v(code) v(fraction) v(pad_pd) i(vsense_pd) v(pad_pu) i(vsense_pu) v(vddq)
rusage time
echo "fig leg_done = 1"
.endc
.end
