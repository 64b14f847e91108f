* driver_leg_pd
.subckt driver_leg_pd g code0 code1 code2 code3 code4 code5 pad vss
.ends driver_leg_pd
