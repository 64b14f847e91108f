* ser4to1
.subckt ser4to1 q0 q1 q2 q3 ph0 ph90 ph180 ph270 dout q1r vdd vss
.ends ser4to1
