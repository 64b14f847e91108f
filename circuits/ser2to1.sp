* ser2to1
.subckt ser2to1 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb q0 q1 q2 q3 vdd vss
.ends ser2to1
