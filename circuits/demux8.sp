* demux8
.subckt demux8 d ck ck8 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
.ends demux8
