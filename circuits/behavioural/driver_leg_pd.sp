* pull-down leg, behavioural
.subckt driver_leg_pd g code0 code1 code2 code3 code4 code5 pad vss

* logic levels of gate and code
Bon on vss V='0.5*(1+tanh((v(g,vss)-0.5*vdd)/0.02))'
Bfins fins vss V='20 + 1*0.5*(1+tanh((v(code0,vss)-0.5*vdd)/0.02))
+ + 2*0.5*(1+tanh((v(code1,vss)-0.5*vdd)/0.02)) + 4*0.5*(1+tanh((v(code2,vss)-0.5*vdd)/0.02))
+ + 8*0.5*(1+tanh((v(code3,vss)-0.5*vdd)/0.02)) + 16*0.5*(1+tanh((v(code4,vss)-0.5*vdd)/0.02))
+ + 32*0.5*(1+tanh((v(code5,vss)-0.5*vdd)/0.02))'

* Fit of the transistor leg at tt and 0.5 VDDQ (code 24 gives 240 ohm), linear in the pad voltage.
Bleg pad vss I='v(on,vss)*v(pad,vss)/(70.8*rscale + 1/(1.357e-3 + 1.027e-4*v(fins,vss)))'

* loads of the transistor leg
Cgate g vss '17f*cscale'
Cpad pad vss '3f*cscale'
Rfins fins vss 1g
Ron on vss 1g
.ends driver_leg_pd
