* driver_leg_pu
.subckt driver_leg_pu g code0 code1 code2 code3 code4 code5 pad vddq
.ends driver_leg_pu
