* ser4to1 behavioural
.subckt ser4to1 q0 q1 q2 q3 ph0 ph90 ph180 ph270 dout q1r vdd vss

* phases as levels
Bp0 p0 vss V = 0.5 + 0.5*tanh((V(ph0,vss) - V(vdd,vss)/2)/20m)
Bp90 p90 vss V = 0.5 + 0.5*tanh((V(ph90,vss) - V(vdd,vss)/2)/20m)
Bp180 p180 vss V = 0.5 + 0.5*tanh((V(ph180,vss) - V(vdd,vss)/2)/20m)
Bp270 p270 vss V = 0.5 + 0.5*tanh((V(ph270,vss) - V(vdd,vss)/2)/20m)

* retime q0 and q1 on ph270, q2 and q3 on ph90
Bm0 vss m0 I = 1m*(1 - V(p270,vss))*(V(q0,vss)-V(m0,vss))
Bm1 vss m1 I = 1m*(1 - V(p270,vss))*(V(q1,vss)-V(m1,vss))
Bm2 vss m2 I = 1m*(1 - V(p90,vss))*(V(q2,vss)-V(m2,vss))
Bm3 vss m3 I = 1m*(1 - V(p90,vss))*(V(q3,vss)-V(m3,vss))
Br0 vss r0 I = 1m*V(p270,vss)*(V(m0,vss)-V(r0,vss))
Br1 vss r1 I = 1m*V(p270,vss)*(V(m1,vss)-V(r1,vss))
Br2 vss r2 I = 1m*V(p90,vss)*(V(m2,vss)-V(r2,vss))
Br3 vss r3 I = 1m*V(p90,vss)*(V(m3,vss)-V(r3,vss))
Cm0 m0 vss 1f
Cm1 m1 vss 1f
Cm2 m2 vss 1f
Cm3 m3 vss 1f
Cr0 r0 vss 1f
Cr1 r1 vss 1f
Cr2 r2 vss 1f
Cr3 r3 vss 1f

* DC path for the held nodes
Rleak_m0 m0 vss 1g
Rleak_m1 m1 vss 1g
Rleak_m2 m2 vss 1g
Rleak_m3 m3 vss 1g
Rleak_r0 r0 vss 1g
Rleak_r1 r1 vss 1g
Rleak_r2 r2 vss 1g
Rleak_r3 r3 vss 1g

* window j sends qj, opened by its own phase and closed by the next
Bx x vss V = V(p0,vss)*(1-V(p90,vss))*V(r0,vss) + V(p90,vss)*(1-V(p180,vss))*V(r1,vss)
+ + V(p180,vss)*(1-V(p270,vss))*V(r2,vss) + V(p270,vss)*(1-V(p0,vss))*V(r3,vss)

* shape the edges
Rx x y 1k
Cy y vss 5f
Bdout dout vss V = V(y,vss)
Bq1r q1r vss V = V(r1,vss)
.ends ser4to1
