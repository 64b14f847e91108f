* ser2to1 behavioural
.subckt ser2to1 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb q0 q1 q2 q3 vdd vss

* clock as a level
Bhigh high vss V = 0.5 + 0.5*tanh((V(ck,vss) - V(vdd,vss)/2)/20m)

* capture all eight bits on the falling edge of ck
Bm0 vss m0 I = 1m*V(high,vss)*(V(d0,vss)-V(m0,vss))
Bm1 vss m1 I = 1m*V(high,vss)*(V(d1,vss)-V(m1,vss))
Bm2 vss m2 I = 1m*V(high,vss)*(V(d2,vss)-V(m2,vss))
Bm3 vss m3 I = 1m*V(high,vss)*(V(d3,vss)-V(m3,vss))
Bm4 vss m4 I = 1m*V(high,vss)*(V(d4,vss)-V(m4,vss))
Bm5 vss m5 I = 1m*V(high,vss)*(V(d5,vss)-V(m5,vss))
Bm6 vss m6 I = 1m*V(high,vss)*(V(d6,vss)-V(m6,vss))
Bm7 vss m7 I = 1m*V(high,vss)*(V(d7,vss)-V(m7,vss))
Bs0 vss s0 I = 1m*(1 - V(high,vss))*(V(m0,vss)-V(s0,vss))
Bs1 vss s1 I = 1m*(1 - V(high,vss))*(V(m1,vss)-V(s1,vss))
Bs2 vss s2 I = 1m*(1 - V(high,vss))*(V(m2,vss)-V(s2,vss))
Bs3 vss s3 I = 1m*(1 - V(high,vss))*(V(m3,vss)-V(s3,vss))
Bs4 vss s4 I = 1m*(1 - V(high,vss))*(V(m4,vss)-V(s4,vss))
Bs5 vss s5 I = 1m*(1 - V(high,vss))*(V(m5,vss)-V(s5,vss))
Bs6 vss s6 I = 1m*(1 - V(high,vss))*(V(m6,vss)-V(s6,vss))
Bs7 vss s7 I = 1m*(1 - V(high,vss))*(V(m7,vss)-V(s7,vss))

* hold the second half through the next ck high phase
Bl4 vss l4 I = 1m*V(high,vss)*(V(s4,vss)-V(l4,vss))
Bl5 vss l5 I = 1m*V(high,vss)*(V(s5,vss)-V(l5,vss))
Bl6 vss l6 I = 1m*V(high,vss)*(V(s6,vss)-V(l6,vss))
Bl7 vss l7 I = 1m*V(high,vss)*(V(s7,vss)-V(l7,vss))

* storage
Cm0 m0 vss 1f
Cm1 m1 vss 1f
Cm2 m2 vss 1f
Cm3 m3 vss 1f
Cm4 m4 vss 1f
Cm5 m5 vss 1f
Cm6 m6 vss 1f
Cm7 m7 vss 1f
Cs0 s0 vss 1f
Cs1 s1 vss 1f
Cs2 s2 vss 1f
Cs3 s3 vss 1f
Cs4 s4 vss 1f
Cs5 s5 vss 1f
Cs6 s6 vss 1f
Cs7 s7 vss 1f
Cl4 l4 vss 1f
Cl5 l5 vss 1f
Cl6 l6 vss 1f
Cl7 l7 vss 1f

* DC path for the held nodes
Rleak_m0 m0 vss 1g
Rleak_m1 m1 vss 1g
Rleak_m2 m2 vss 1g
Rleak_m3 m3 vss 1g
Rleak_m4 m4 vss 1g
Rleak_m5 m5 vss 1g
Rleak_m6 m6 vss 1g
Rleak_m7 m7 vss 1g
Rleak_s0 s0 vss 1g
Rleak_s1 s1 vss 1g
Rleak_s2 s2 vss 1g
Rleak_s3 s3 vss 1g
Rleak_s4 s4 vss 1g
Rleak_s5 s5 vss 1g
Rleak_s6 s6 vss 1g
Rleak_s7 s7 vss 1g
Rleak_l4 l4 vss 1g
Rleak_l5 l5 vss 1g
Rleak_l6 l6 vss 1g
Rleak_l7 l7 vss 1g

* select d0..d3 while ck is high and d4..d7 while it is low
* The bits are crossed (d0 to q2, d2 to q0) so that the 4:1 stage sends d0 first.
Bx0 x0 vss V = V(high,vss)*V(s2,vss) + (1 - V(high,vss))*V(l6,vss)
Bx1 x1 vss V = V(high,vss)*V(s3,vss) + (1 - V(high,vss))*V(l7,vss)
Bx2 x2 vss V = V(high,vss)*V(s0,vss) + (1 - V(high,vss))*V(l4,vss)
Bx3 x3 vss V = V(high,vss)*V(s1,vss) + (1 - V(high,vss))*V(l5,vss)

* shape the edges
Rx0 x0 y0 1k
Rx1 x1 y1 1k
Rx2 x2 y2 1k
Rx3 x3 y3 1k
Cy0 y0 vss 10f
Cy1 y1 vss 10f
Cy2 y2 vss 10f
Cy3 y3 vss 10f
Bq0 q0 vss V = V(y0,vss)
Bq1 q1 vss V = V(y1,vss)
Bq2 q2 vss V = V(y2,vss)
Bq3 q3 vss V = V(y3,vss)
.ends ser2to1
