* driver
.subckt driver gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 code_pu0 code_pu1 code_pu2 code_pu3 code_pu4 code_pu5 code_pd0 code_pd1 code_pd2 code_pd3 code_pd4 code_pd5 pad vddq vss

* pull-up legs, 0 to 3 also terminate
* code_pu passes straight to the legs, so it is active low here too.
Xpu0 gp0 code_pu0 code_pu1 code_pu2 code_pu3 code_pu4 code_pu5 pad vddq driver_leg_pu
Xpu1 gp1 code_pu0 code_pu1 code_pu2 code_pu3 code_pu4 code_pu5 pad vddq driver_leg_pu
Xpu2 gp2 code_pu0 code_pu1 code_pu2 code_pu3 code_pu4 code_pu5 pad vddq driver_leg_pu
Xpu3 gp3 code_pu0 code_pu1 code_pu2 code_pu3 code_pu4 code_pu5 pad vddq driver_leg_pu
Xpu4 gp4 code_pu0 code_pu1 code_pu2 code_pu3 code_pu4 code_pu5 pad vddq driver_leg_pu
Xpu5 gp5 code_pu0 code_pu1 code_pu2 code_pu3 code_pu4 code_pu5 pad vddq driver_leg_pu
Xpu6 gp6 code_pu0 code_pu1 code_pu2 code_pu3 code_pu4 code_pu5 pad vddq driver_leg_pu

* pull-down legs, 6 is spare
Xpd0 gn0 code_pd0 code_pd1 code_pd2 code_pd3 code_pd4 code_pd5 pad vss driver_leg_pd
Xpd1 gn1 code_pd0 code_pd1 code_pd2 code_pd3 code_pd4 code_pd5 pad vss driver_leg_pd
Xpd2 gn2 code_pd0 code_pd1 code_pd2 code_pd3 code_pd4 code_pd5 pad vss driver_leg_pd
Xpd3 gn3 code_pd0 code_pd1 code_pd2 code_pd3 code_pd4 code_pd5 pad vss driver_leg_pd
Xpd4 gn4 code_pd0 code_pd1 code_pd2 code_pd3 code_pd4 code_pd5 pad vss driver_leg_pd
Xpd5 gn5 code_pd0 code_pd1 code_pd2 code_pd3 code_pd4 code_pd5 pad vss driver_leg_pd
Xpd6 gn6 code_pd0 code_pd1 code_pd2 code_pd3 code_pd4 code_pd5 pad vss driver_leg_pd
.ends driver
