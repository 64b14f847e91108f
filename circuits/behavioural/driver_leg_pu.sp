* pull-up leg, behavioural
.subckt driver_leg_pu g code0 code1 code2 code3 code4 code5 pad vddq

* logic levels of gate and code, both active low
Bon on vddq V='0.5*(1+tanh((-v(g,vddq)-0.5*vdd)/0.02))'
Bfins fins vddq V='24 + 2*0.5*(1-tanh((v(code0,vddq)+0.5*vdd)/0.02))
+ + 4*0.5*(1-tanh((v(code1,vddq)+0.5*vdd)/0.02)) + 8*0.5*(1-tanh((v(code2,vddq)+0.5*vdd)/0.02))
+ + 16*0.5*(1-tanh((v(code3,vddq)+0.5*vdd)/0.02)) + 32*0.5*(1-tanh((v(code4,vddq)+0.5*vdd)/0.02))
+ + 64*0.5*(1-tanh((v(code5,vddq)+0.5*vdd)/0.02))'

* Fit of the transistor leg at tt and 0.5 VDDQ (code 18 gives 240 ohm), linear in the pad voltage.
Bleg vddq pad I='v(on,vddq)*v(vddq,pad)/(90.7*rscale + 1/(1.395e-3 + 8.69e-5*v(fins,vddq)))'

* loads of the transistor leg
Cgate g vddq '17f*cscale'
Cpad pad vddq '3f*cscale'
Rfins fins vddq 1g
Ron on vddq 1g
.ends driver_leg_pu
